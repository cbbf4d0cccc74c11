"""Liberty views of the latch and the flip-flop."""

import re
from pathlib import Path

import numpy as np
import pytest

from zarc.cells import CellError, load_cells
from zarc.kit import KitArc, load_kit, read_kit_arc
from zarc.liberty import refine
from zarc.liberty.characterise import ArcRefiner, ArcResult, CellResult
from zarc.liberty.figures import TABLES, clocked_figures
from zarc.liberty.stimulus import clock_ramp, clock_schedule, clocked_arc_decks
from zarc.liberty.writer import sequential_function, write_liberty
from zarc.measure import MeasureError, delay, slew
from zarc.raw import Plot
from zarc.runner import Deck
from zarc.stimulus import Point
from zarc.thresholds import Thresholds

LATCH = "sky130_fd_sc_hd__dlxbn_1"
FLIP_FLOP = "sky130_fd_sc_hd__dfxtp_4"
VDD = 1.8
THRESHOLDS = Thresholds(50, 50, 50, 50, 20, 20, 80, 80, 1.0)
SLEWS = [0.01, 0.1, 1.5]
LOADS = [0.001, 0.01, 0.1, 0.15]

# the opening edge's grid point, and the D level and stored value of the plain
# transient of each output edge
OPENING_POINT = Point(0.1, 0.005)
PLAIN_LEVELS = {"rise": (1.8, 0.0), "fall": (0.0, 1.8)}


@pytest.fixture(scope="module")
def cells():
    return load_cells()


def plane(number: int):
    """A table value that bilinear interpolation gives exactly, with every corner of every cell unequal."""
    return lambda slew, load: 0.1 * (number + 1) + 2.0 * slew + 3.0 * load + 5.0 * slew * load


def cell_result(cell) -> CellResult:
    """A result of every arc of a cell, each table a different plane."""
    arcs = []
    for position, arc in enumerate(cell.arcs):
        tables = {name: np.array([[plane(4 * position + number)(slew, load) for load in LOADS] for slew in SLEWS]) for number, name in enumerate(TABLES)}
        arcs.append(ArcResult(cell, arc, KitArc(tuple(SLEWS), tuple(LOADS), 0.15, 1.5), list(SLEWS), list(LOADS), tables))
    leakage = [(state, 0.001 * (number + 1)) for number, state in enumerate(cell.states())]
    capacitance = {pin: (0.0013, 0.0012) for pin in cell.inputs}
    return CellResult(cell, 20.0, arcs, capacitance, leakage)


@pytest.fixture(scope="module")
def written(cells, tmp_path_factory):
    """The latch and the flip-flop written as the kit's library of a copy of the kit."""
    kit = load_kit("sky130hd", "tt")
    root = tmp_path_factory.mktemp("kit")
    folder = root / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    folder.mkdir(parents=True)
    text = write_liberty(kit, THRESHOLDS, [cell_result(cells[LATCH]), cell_result(cells[FLIP_FLOP])], "tests")
    (folder / f"{kit.corner.kit_liberty}.lib").write_text(text)
    return kit.__class__(kit.name, root / "sky130A", kit.library, kit.corner), text


def test_latch_and_flip_flop_groups_and_functions(written):
    _, text = written
    print("reading the latch and ff groups back")
    assert re.search(r'latch \("IQ", "IQ_N"\) \{\s*data_in : "D" ;\s*enable : "!GATE_N" ;', text)
    assert re.search(r'ff \("IQ", "IQ_N"\) \{\s*clocked_on : "CLK" ;\s*next_state : "D" ;', text)
    assert "statetable" not in text and "state_function" not in text
    outputs = dict(re.findall(r'pin \("(Q|Q_N)"\) \{\s*direction : output ;\s*function : "(\w+)"', text))
    assert outputs == {"Q": "IQ", "Q_N": "IQ_N"}

    # the opening edge and the clock edge are edge-triggered and non-unate
    timings = re.findall(r'related_pin : "(\w+)" ;\s*timing_sense : (\w+) ;\s*timing_type : (\w+) ;', text)
    assert ("GATE_N", "non_unate", "falling_edge") in timings and ("CLK", "non_unate", "rising_edge") in timings
    assert ("D", "negative_unate", "combinational") in timings and ("D", "positive_unate", "combinational") in timings


@pytest.mark.parametrize("cell, pin, related", [(LATCH, "Q", "GATE_N"), (LATCH, "Q_N", "GATE_N"), (FLIP_FLOP, "Q", "CLK")])
@pytest.mark.parametrize("slew, load", [(0.05, 0.004), (0.7, 0.12), (1.2, 0.005)], ids=["first intervals", "last intervals", "last slew, first load"])
def test_new_arc_tables_interpolate_off_the_grid(written, cells, cell, pin, related, slew, load):
    kit, text = written
    position = [arc.name for arc in cells[cell].arcs].index(f"{related}_to_{pin}")
    block = text[text.index(f'cell ("{cell}")') :]
    block = block[block.index(f'pin ("{pin}")') :]
    block = block[block.index(f'related_pin : "{related}"') :]
    for number, name in enumerate(TABLES):
        values = re.search(rf"{name} \(.*?values \( (.*?) \) ;", block, re.DOTALL).group(1)
        table = [[float(value) for value in row.split(",")] for row in re.findall(r'"([^"]+)"', values)]
        found = refine.bilinear(SLEWS, LOADS, table, slew, load)
        expected = plane(4 * position + number)(slew, load)
        print(f"{cell} {related} to {pin} {name} at ({slew}, {load}): {found:.6f}, by hand {expected:.6f}")
        assert found == pytest.approx(expected, abs=1e-9)
    assert read_kit_arc(kit, cell, pin, related).input_slews == tuple(SLEWS)


@pytest.mark.parametrize("order", [(0.30, 0.40), (0.40, 0.30)])
def test_latch_arc_takes_the_slower_side_state_in_either_order(cells, order):
    kit = load_kit("sky130hd", "tt")
    arc = next(arc for arc in cells[LATCH].arcs if arc.name == "D_to_Q")
    refiner = ArcRefiner(kit, cells[LATCH], arc)
    point = Point(0.1, 0.01)
    for value in order:
        refiner.accept(point, {name: value for name in TABLES})
    assert refiner.values[(0.1, 0.01)] == {name: 0.40 for name in TABLES}


def test_flip_flop_takes_each_output_edge_from_its_own_run(cells):
    kit = load_kit("sky130hd", "tt")
    refiner = ArcRefiner(kit, cells[FLIP_FLOP], cells[FLIP_FLOP].arcs[0])
    point = Point(0.1, 0.01)
    refiner.accept(point, {"cell_rise": 0.3, "rise_transition": 0.05})
    refiner.accept(point, {"cell_fall": 0.35, "fall_transition": 0.04})
    assert refiner.values[(0.1, 0.01)] == {"cell_rise": 0.3, "rise_transition": 0.05, "cell_fall": 0.35, "fall_transition": 0.04}


def clock_plot(arc, edge: str, times, output_delay: float, output_slew: float, start_level: float | None = None) -> Plot:
    """The clock's edge and an output edge at a delay and a 20-80% slew from it (ns)."""
    time = np.linspace(0.0, times.stop, 100001) * 1e-9
    ramp = clock_ramp(times, arc.clock_edge, VDD)
    clock = np.interp(time, np.array([moment for moment, _ in ramp]) * 1e-9, [level for _, level in ramp])
    rising = edge == "rise"
    centre = (times.rise_start + times.rise_end) / 2 + output_delay
    full = output_slew / 0.6
    before = (0.0 if rising else VDD) if start_level is None else start_level
    after = VDD if rising else 0.0
    output = np.interp(time, np.array([0, centre - full / 2, centre + full / 2, times.stop]) * 1e-9, [before, before, after, after])
    data = {"time": time, f"v({arc.related_pin.lower()})": clock, f"v({arc.pin.lower()})": output}
    return Plot("test", "transient", frozenset({"real"}), [(name, "voltage") for name in data], data, Path("synthetic.raw"))


@pytest.mark.parametrize("edge, output_delay, output_slew", [("rise", 0.25, 0.08), ("fall", 0.31, 0.05)])
def test_clocked_figures_time_the_output_from_the_clock_edge(cells, edge, output_delay, output_slew):
    arc = next(arc for arc in cells[LATCH].arcs if arc.name == "GATE_N_to_Q")
    times = clock_schedule(Point(0.1, 0.01), THRESHOLDS, arc.clock_edge)
    found = clocked_figures(clock_plot(arc, edge, times, output_delay, output_slew), arc, edge, times, THRESHOLDS, VDD, "synthetic")
    print(found)
    assert found == {f"cell_{edge}": pytest.approx(output_delay, abs=2e-4), f"{edge}_transition": pytest.approx(output_slew, abs=2e-4)}


def test_clocked_figures_fail_on_an_output_that_starts_at_its_end_rail(cells):
    arc = next(arc for arc in cells[LATCH].arcs if arc.name == "GATE_N_to_Q")
    times = clock_schedule(Point(0.1, 0.01), THRESHOLDS, arc.clock_edge)
    with pytest.raises(MeasureError, match="before the clock edge"):
        clocked_figures(clock_plot(arc, "rise", times, 0.25, 0.08, start_level=VDD), arc, "rise", times, THRESHOLDS, VDD, "synthetic")


def test_clocked_decks_set_each_output_edge_state(cells):
    kit = load_kit("sky130hd", "tt")
    arc = next(arc for arc in cells[LATCH].arcs if arc.name == "GATE_N_to_Q_N")
    (deck,) = clocked_arc_decks(kit, cells[LATCH], arc, "rise", [Point(0.1, 0.01)], THRESHOLDS, "test")
    print(deck.text)
    assert "vd d 0 0" in deck.text and ".ic v(xdut.a_560_47#)=1.8" in deck.text
    assert re.search(r"vstim gate_n 0 pwl\(0 1\.8 \S+ 1\.8 \S+ 0 ", deck.text)


def opening_edge_decks(build: Path) -> list[Deck]:
    """GATE_N to Q at one grid point through the characteriser's deck of each output edge, then a plain transient of both stored levels."""
    kit = load_kit("sky130hd", "tt")
    cells = load_cells()
    arc = next(arc for arc in cells[LATCH].arcs if arc.name == "GATE_N_to_Q")
    decks = [deck for edge in ("rise", "fall") for deck in clocked_arc_decks(kit, cells[LATCH], arc, edge, [OPENING_POINT], THRESHOLDS, "test")]

    # one plain transient with an instance of each stored level, as the characteriser
    # batches its circuits, GATE_N falling from 1.8 V in 0.1/0.6 ns
    instances = []
    for number, (d_level, stored) in enumerate(PLAIN_LEVELS.values(), start=1):
        instances += [
            f"vd{number} d{number} 0 {d_level}",
            f"x{number} d{number} g 0 0 vp vp q{number} qn{number} sky130_fd_sc_hd__dlxbn_1",
            f"cq{number} q{number} 0 5f",
            f".ic v(x{number}.a_560_47#)={stored}",
        ]
    plain = Deck(
        "plain",
        "\n".join(
            [
                "* dlxbn_1 opening edge, a plain transient apart from the deck template",
                f'.lib "{kit.models}" {kit.corner.process}',
                f'.include "{kit.netlist}"',
                ".option seed=1 itl1=200 itl2=100 itl4=50 reltol=1e-4",
                f".temp {kit.corner.temp:g}",
                "vp vp 0 1.8",
                "vg g 0 pwl(0 1.8 0.1n 1.8 0.266667n 0 2n 0)",
                *instances,
                ".control",
                "set num_threads=1",
                "tran 2p 2n 0 2p",
                f"write ${{raw}} v(g) {' '.join(f'v(q{number})' for number in range(1, len(PLAIN_LEVELS) + 1))}",
                ".endc",
                ".end",
            ]
        ),
    )
    return decks + [plain]


EARLY_DECKS = {"test_opening_edge_against_a_plain_transient": opening_edge_decks}


def test_opening_edge_against_a_plain_transient(cells, shared_build, shared_runner):
    """GATE_N to Q at one grid point through the characteriser's deck, and through a deck written here."""
    arc = next(arc for arc in cells[LATCH].arcs if arc.name == "GATE_N_to_Q")
    times = clock_schedule(OPENING_POINT, THRESHOLDS, "fall")
    found = {}
    results = shared_runner.run_many(opening_edge_decks(shared_build))
    for edge, result in zip(("rise", "fall"), results[:2]):
        found.update(clocked_figures(result.plots[0], arc, edge, times, THRESHOLDS, VDD, "characteriser"))
    plot = results[2].plots[0]
    for number, edge in enumerate(PLAIN_LEVELS, start=1):
        time, gate, q = plot.trace("time"), plot.trace("v(g)"), plot.trace(f"v(q{number})")
        hand = 1e9 * delay(time, gate, q, "fall", edge, THRESHOLDS, VDD, after=0.05e-9, before=2e-9)
        hand_slew = 1e9 * slew(time, q, edge, THRESHOLDS, VDD, after=0.05e-9, before=2e-9)
        print(f"Q {edge}: characteriser {found[f'cell_{edge}'] * 1e3:.2f} ps, plain deck {hand * 1e3:.2f} ps; slew {found[f'{edge}_transition'] * 1e3:.2f} and {hand_slew * 1e3:.2f} ps")
        assert found[f"cell_{edge}"] == pytest.approx(hand, abs=0.5e-3)
        assert found[f"{edge}_transition"] == pytest.approx(hand_slew, abs=0.5e-3)
    assert abs(found["cell_rise"] - found["cell_fall"]) > 5e-3


def test_sequential_function_takes_the_group_variables(cells):
    assert sequential_function(cells[LATCH], "IQ") == "IQ"
    assert sequential_function(cells[LATCH], "!IQ") == "IQ_N"
    with pytest.raises(ValueError, match="neither IQ nor its inverse"):
        sequential_function(cells[LATCH], "D&IQ")


def test_stored_levels_fill_in_the_complements(cells):
    flip_flop = cells[FLIP_FLOP]
    assert len(flip_flop.states()) == 8
    state = {"CLK": 1, "D": 0, "MASTER": 1, "IQ": 1}
    assert flip_flop.stored_levels(state) == {"MASTER_N": 0, "MASTER": 1, "IQ": 1, "IQ_N": 0}
    with pytest.raises(CellError, match="sets no level of the storage node MASTER_N"):
        flip_flop.stored_levels({"CLK": 1, "D": 0, "IQ": 1})
