"""Order of the playback's edge sample."""

from dataclasses import replace
from pathlib import Path

from zarc.bench.playback import edge_sample
from zarc.cases.stages import load_cases
from zarc.cells import load_cells
from zarc.kit import load_kit

CASES = Path(__file__).parent / "cases" / "stages"

# new names that put a clock gate's case between the two cases of a flip-flop
RENAMED = {
    "dfxtp_4_q_fall_li1_300": "case_1_flip_flop_fall",
    "dlclkp_1_li1_100": "case_2_clock_gate",
    "dfxtp_4_q_rise_li1_300": "case_3_flip_flop_rise",
}


def test_edge_sample_orders_arcs_by_their_first_case():
    cells = load_cells()
    cases = [replace(case, name=RENAMED[case.name]) for case in load_cases(CASES, cells) if case.name in RENAMED]
    assert len(cases) == len(RENAMED), f"found {[case.name for case in cases]}"

    # the flip-flop's first case leads, so both of its cases come before the clock gate's
    sample = [case.name for case in edge_sample(cases, cells, load_kit("sky130hd", "tt"))]
    print(sorted(case.name for case in cases), "->", sample)
    assert sample == ["case_1_flip_flop_fall", "case_3_flip_flop_rise", "case_2_clock_gate"]
