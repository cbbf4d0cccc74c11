"""Liberty figures, writer and command line."""

import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from zarc.cells import load_cells
from zarc.kit import KitArc, load_kit, read_kit_arc, read_thresholds
from zarc.liberty.characterise import ArcResult, CellResult
from zarc.liberty.figures import TABLES, arc_figures
from zarc.liberty.refine import Miss
from zarc.liberty.writer import write_liberty
from zarc.measure import MeasureError
from zarc.raw import Plot
from zarc.stimulus import Point, full_ramp, schedule
from zarc.thresholds import Thresholds

CELL = "sky130_fd_sc_hd__dlclkp_1"
VDD = 1.8
KIT_THRESHOLDS = Thresholds(50, 50, 50, 50, 20, 20, 80, 80, 1.0)

# distinct values, so that a swapped key shows
ODD_THRESHOLDS = Thresholds(45, 55, 48, 52, 10, 30, 90, 70, 1.0)


def ramp_plot(pin_in: str, pin_out: str, times, rise_delay: float, fall_delay: float, rise_slew: float, fall_slew: float, invert: bool = False) -> Plot:
    """Input ramps of the schedule and output ramps at given delays and 20-80% slews (ns)."""
    time = np.linspace(0.0, times.stop, 200001) * 1e-9
    input_wave = np.interp(time, np.array([0, times.rise_start, times.rise_end, times.fall_start, times.fall_end, times.stop]) * 1e-9, [0, 0, VDD, VDD, 0, 0])

    def edge(centre, slew, rising):
        full = slew / 0.6
        start, end = centre - full / 2, centre + full / 2
        levels = (0, VDD) if rising else (VDD, 0)
        return np.array([start, end]) * 1e-9, levels

    rise_mid = (times.rise_start + times.rise_end) / 2
    fall_mid = (times.fall_start + times.fall_end) / 2
    first_edge, first_levels = edge(rise_mid + rise_delay, rise_slew, not invert)
    second_edge, second_levels = edge(fall_mid + fall_delay, fall_slew, invert)
    output_wave = np.interp(time, np.concatenate([[0], first_edge, second_edge, [times.stop * 1e-9]]), [first_levels[0], *first_levels, *second_levels, second_levels[1]])
    data = {"time": time, f"v({pin_in})": input_wave, f"v({pin_out})": output_wave}
    return Plot("test", "transient", frozenset({"real"}), [(name, "voltage") for name in data], data, Path("synthetic.raw"))


def test_full_ramp_follows_thresholds():
    print("20-80% ramp of 0.1 ns spans 0.1/0.6 ns")
    assert full_ramp(0.1, KIT_THRESHOLDS, "rise") == pytest.approx(0.1 / 0.6)

    # a 10-90% rise and a 30-70% fall give other spans
    assert full_ramp(0.1, ODD_THRESHOLDS, "rise") == pytest.approx(0.1 / 0.8)
    assert full_ramp(0.1, ODD_THRESHOLDS, "fall") == pytest.approx(0.1 / 0.4)


def test_arc_figures_positive_unate():
    arc = load_cells()[CELL].arcs[0]
    times = schedule(Point(0.1, 0.01), KIT_THRESHOLDS)

    # unequal rise and fall figures, so a swap shows
    plot = ramp_plot("clk", "gclk", times, rise_delay=0.2, fall_delay=0.15, rise_slew=0.3, fall_slew=0.12)
    found = arc_figures(plot, arc, times, KIT_THRESHOLDS, VDD, "synthetic")
    print(found)
    assert found["cell_rise"] == pytest.approx(0.2, abs=2e-4)
    assert found["cell_fall"] == pytest.approx(0.15, abs=2e-4)
    assert found["rise_transition"] == pytest.approx(0.3, abs=2e-4)
    assert found["fall_transition"] == pytest.approx(0.12, abs=2e-4)
    assert set(found) == set(TABLES)


def test_arc_figures_unsettled_output_fails():
    arc = load_cells()[CELL].arcs[0]
    times = schedule(Point(0.1, 0.01), KIT_THRESHOLDS)

    # an output still moving at the next input edge
    settle_ns = times.fall_start - times.rise_end
    plot = ramp_plot("clk", "gclk", times, rise_delay=settle_ns, fall_delay=0.1, rise_slew=0.3, fall_slew=0.1)
    with pytest.raises(MeasureError, match="has not settled"):
        arc_figures(plot, arc, times, KIT_THRESHOLDS, VDD, "synthetic")


def test_arc_figures_missing_output_edge_fails():
    arc = load_cells()[CELL].arcs[0]
    times = schedule(Point(0.1, 0.01), KIT_THRESHOLDS)

    # an inverted output never rises after the input rises
    plot = ramp_plot("clk", "gclk", times, rise_delay=0.2, fall_delay=0.15, rise_slew=0.3, fall_slew=0.12, invert=True)
    with pytest.raises(MeasureError):
        arc_figures(plot, arc, times, KIT_THRESHOLDS, VDD, "synthetic")


def synthetic_cell_result(passed: bool = True) -> CellResult:
    """A dlclkp_1 result whose every table entry differs."""
    cell = load_cells()[CELL]
    slews = [0.01, 0.1, 1.5]
    loads = [0.001, 0.01, 0.1, 0.15]
    kit_arc = KitArc(tuple(slews), tuple(loads), 0.15, 1.5)
    tables = {name: np.arange(12, dtype=float).reshape(3, 4) * 0.01 + 0.1 * (number + 1) for number, name in enumerate(TABLES)}
    misses = [] if passed else [Miss(0, 0, "cell_rise", 0.11, 0.1)]
    arc = ArcResult(cell, cell.arcs[0], kit_arc, slews, loads, tables, misses)
    leakage = [(state, 0.001 * (number + 1)) for number, state in enumerate(cell.states())]
    return CellResult(cell, 17.5168, [arc], {"CLK": (0.0026, 0.0025), "GATE": (0.0013, 0.0012)}, leakage)


def test_writer_states_thresholds_and_functions(tmp_path):
    kit = load_kit("sky130hd", "tt")
    text = write_liberty(kit, ODD_THRESHOLDS, [synthetic_cell_result()], "tests")
    path = tmp_path / "zarc.lib"
    path.write_text(text)

    # the header states the thresholds it was given
    print("read back the header")
    assert read_thresholds(path) == Thresholds(**{**ODD_THRESHOLDS.__dict__, "source": str(path)})

    # the logic comes from cells.toml
    assert 'state_function : "(CLK*M0)"' in text
    assert 'table : "L L : - : L, L H : - : H, H - : - : N"' in text
    assert 'clock_gating_integrated_cell : "latch_posedge"' in text
    pins = dict(re.findall(r'pin \("(\w+)"\) \{(.*?)\n        \}', text, re.DOTALL))
    assert "clock_gate_clock_pin : true" in pins["CLK"]
    assert "clock_gate_enable_pin : true" in pins["GATE"]
    assert "clock_gate_out_pin : true" in pins["GCLK"]
    assert "rise_capacitance : 0.0026" in pins["CLK"] and "fall_capacitance : 0.0025" in pins["CLK"]

    # one leakage group for each of the six states, each condition once
    whens = re.findall(r'when : "([^"]+)"', text)
    assert len(whens) == 6 == len(set(whens))
    assert "CLK&!GATE&GCLK" in whens


def test_writer_tables_read_back(tmp_path, monkeypatch):
    kit = load_kit("sky130hd", "tt")
    result = synthetic_cell_result()
    path = tmp_path / "lib" / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    path.mkdir(parents=True)
    (path / f"{kit.corner.kit_liberty}.lib").write_text(write_liberty(kit, KIT_THRESHOLDS, [result], "tests"))

    # read the written library as the kit reader reads the kit's
    written = kit.__class__(kit.name, tmp_path / "lib" / "sky130A", kit.library, kit.corner)
    arc = read_kit_arc(written, CELL, "GCLK", "CLK")
    print(arc)
    assert arc.input_slews == (0.01, 0.1, 1.5)
    assert arc.loads == (0.001, 0.01, 0.1, 0.15)
    assert arc.max_capacitance == 0.15

    # the cell_fall rows are the table's rows in order
    text = (path / f"{kit.corner.kit_liberty}.lib").read_text()
    block = re.search(r"cell_fall \(.*?values \( (.*?) \) ;", text, re.DOTALL).group(1)
    rows = [[float(value) for value in row.split(",")] for row in re.findall(r'"([^"]+)"', block)]
    assert np.allclose(rows, result.arcs[0].tables["cell_fall"])


def test_cell_with_a_miss_is_not_passed():
    assert synthetic_cell_result(passed=True).passed
    assert not synthetic_cell_result(passed=False).passed


def test_schedule_starts_edges_on_the_step_grid():
    for load in (0.0005, 0.16, 0.5):
        times = schedule(Point(0.0230506, load), KIT_THRESHOLDS)
        print(load, times)
        for moment in (times.rise_start, times.fall_start, times.stop):
            assert moment / times.max_step == pytest.approx(round(moment / times.max_step), abs=1e-6)
        assert times.rise_end - times.rise_start == pytest.approx(0.0230506 / 0.6)


def test_max_step_grows_with_load_up_to_its_limit():
    from zarc import stimulus

    assert stimulus.max_step(0.0) == stimulus.MAX_STEP_NS
    limit_load = (stimulus.MAX_STEP_LIMIT_NS - stimulus.MAX_STEP_NS) / stimulus.MAX_STEP_NS_PER_PF
    assert stimulus.max_step(limit_load * 0.99) < stimulus.MAX_STEP_LIMIT_NS
    assert stimulus.max_step(limit_load * 1.01) == stimulus.MAX_STEP_LIMIT_NS


def test_arc_decks_move_only_changing_side_pins():
    from zarc.liberty import stimulus

    kit = load_kit("sky130hd", "tt")
    cell = load_cells()[CELL]
    arc = cell.arcs[0]
    points = [Point(0.01, 0.0005), Point(1.5, 0.15)]
    held, moving = arc.side_states

    # GATE held high is a plain source
    text = stimulus.arc_decks(kit, cell, arc, held, points, KIT_THRESHOLDS, "test")[0].text
    assert "vgate gate 0 1.8\n" in text
    assert "alter @vgate" not in text

    # GATE falling while CLK is high moves between the edges at every point
    text = stimulus.arc_decks(kit, cell, arc, moving, points, KIT_THRESHOLDS, "test")[0].text
    assert "vgate gate 0 pwl(" in text
    assert text.count("alter @vgate[pwl]") == len(points)
    for point in points:
        times = schedule(point, KIT_THRESHOLDS)
        steps = stimulus.side_steps(times, VDD, 0.0)
        assert times.rise_end < steps[1][0] < steps[2][0] < times.fall_start


def test_empty_library_reads_in_opensta(tmp_path):
    """A library whose every cell is left out still reads in OpenSTA with no warning or error."""
    kit = load_kit("sky130hd", "ss")
    library = tmp_path / "empty.lib"
    library.write_text(write_liberty(kit, kit.thresholds(), [], "tests"))
    script = tmp_path / "read.tcl"
    script.write_text(f'read_liberty "{library}"\nputs "libraries [llength [get_libs *]]"\nexit\n')

    done = subprocess.run(["sta", "-no_init", "-no_splash", str(script)], capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=60)
    print(done.stdout + done.stderr)
    assert done.returncode == 0
    assert "libraries 1" in done.stdout
    assert not re.search(r"warning|error", done.stdout + done.stderr, re.IGNORECASE)
