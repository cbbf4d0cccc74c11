"""Measurement thresholds."""

from dataclasses import dataclass

THRESHOLD_KEYS = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
)


@dataclass(frozen=True)
class Thresholds:
    """The nine threshold keys of a Liberty header, in percent of the swing."""

    input_threshold_pct_rise: float
    input_threshold_pct_fall: float
    output_threshold_pct_rise: float
    output_threshold_pct_fall: float
    slew_lower_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_rise: float
    slew_upper_threshold_pct_fall: float
    slew_derate_from_library: float
    source: str = ""

    def input_pct(self, edge: str) -> float:
        return self.input_threshold_pct_rise if edge == "rise" else self.input_threshold_pct_fall

    def output_pct(self, edge: str) -> float:
        return self.output_threshold_pct_rise if edge == "rise" else self.output_threshold_pct_fall

    def slew_pct(self, edge: str) -> tuple[float, float]:
        """Lower and upper slew thresholds of an edge."""
        if edge == "rise":
            return self.slew_lower_threshold_pct_rise, self.slew_upper_threshold_pct_rise
        return self.slew_lower_threshold_pct_fall, self.slew_upper_threshold_pct_fall
