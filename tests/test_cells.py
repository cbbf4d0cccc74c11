"""Cell description and logic tests."""

import itertools

import pytest

from zarc.cells import Arc, CellError, evaluate, load_cells

CLOCK_GATES = ("sky130_fd_sc_hd__dlclkp_1", "sky130_fd_sc_hd__dlclkp_4")

TEST_CELLS = """\
[zarc_test_latch]
footprint = "zarc_test_latch"
inputs = ["D", "GATE"]
outputs = ["Q"]
clock_pins = ["GATE"]
statetable = { inputs = ["D", "GATE"], states = ["M0"], rows = ["L H : - : L", "H H : - : H", "- L : - : N"] }
functions = { Q = "M0" }
storage = { M0 = "a_100_100#" }
capacitance_states = { D = { GATE = 0 }, GATE = { D = 1 } }

[[zarc_test_latch.arc]]
related_pin = "GATE"
pin = "Q"
timing_sense = "non_unate"
timing_type = "rising_edge"
side_states = [{ rise = { D = 1 }, fall = { D = 0 } }]
held = { M0 = 0 }
"""


def truth_table(expression, names):
    """The expression's value for every input vector, in counting order."""
    return [evaluate(expression, dict(zip(names, vector))) for vector in itertools.product((0, 1), repeat=len(names))]


def write_cells(tmp_path, text):
    path = tmp_path / "cells.toml"
    path.write_text(text)
    return path


def drop_line(text, start):
    """The text without the one line that begins with start."""
    lines = text.splitlines(keepends=True)
    kept = [line for line in lines if not line.startswith(start)]
    assert len(kept) == len(lines) - 1, f"no single line begins with {start!r}"
    return "".join(kept)


def make_arc(timing_sense):
    return Arc("CLK", "GCLK", timing_sense, "combinational", ({"GATE": 1},), {"M0": 1})


@pytest.mark.parametrize(
    "expression, expected",
    [
        ("!A", [1, 1, 0, 0]),
        ("A'", [1, 1, 0, 0]),
        ("B'", [1, 0, 1, 0]),
        ("A & B", [0, 0, 0, 1]),
        ("A * B", [0, 0, 0, 1]),
        ("A | B", [0, 1, 1, 1]),
        ("A + B", [0, 1, 1, 1]),
        ("A ^ B", [0, 1, 1, 0]),
        ("!(A & B)", [1, 1, 1, 0]),
        ("(A | B)'", [1, 0, 0, 0]),
        ("!A & B", [0, 1, 0, 0]),
        ("A' | B", [1, 1, 0, 1]),
        ("!!A", [0, 0, 1, 1]),
        ("A''", [0, 0, 1, 1]),
        ("A&B", [0, 0, 0, 1]),
        ("A & 1", [0, 0, 1, 1]),
        ("A & 0", [0, 0, 0, 0]),
        ("B | 1", [1, 1, 1, 1]),
        ("B | 0", [0, 1, 0, 1]),
        ("0", [0, 0, 0, 0]),
        ("1", [1, 1, 1, 1]),
        ("1 ^ B", [1, 0, 1, 0]),
    ],
)
def test_two_input_truth_tables(expression, expected):
    assert truth_table(expression, ("A", "B")) == expected


# Liberty inverts first, then XOR, then AND, then OR
@pytest.mark.parametrize(
    "expression, expected",
    [
        ("A | B & C", [0, 0, 0, 1, 1, 1, 1, 1]),
        ("(A | B) & C", [0, 0, 0, 1, 0, 1, 0, 1]),
        ("A & B | C", [0, 1, 0, 1, 0, 1, 1, 1]),
        ("A & (B | C)", [0, 0, 0, 0, 0, 1, 1, 1]),
        ("A ^ B & C", [0, 0, 0, 1, 0, 1, 0, 0]),
        ("A ^ (B & C)", [0, 0, 0, 1, 1, 1, 1, 0]),
        ("A & B ^ C", [0, 0, 0, 0, 0, 1, 1, 0]),
        ("(A & B) ^ C", [0, 1, 0, 1, 0, 1, 1, 0]),
        ("A | B ^ C", [0, 1, 1, 0, 1, 1, 1, 1]),
        ("(A | B) ^ C", [0, 1, 1, 0, 1, 0, 1, 0]),
        ("!(A ^ B) + C'", [1, 1, 1, 0, 1, 0, 1, 1]),
        ("A * B + A * C", [0, 0, 0, 0, 0, 1, 1, 1]),
    ],
)
def test_three_input_truth_tables(expression, expected):
    assert truth_table(expression, ("A", "B", "C")) == expected


@pytest.mark.parametrize(
    "expression, message",
    [
        ("A $ B", "cannot read 'A \\$ B' at ' \\$ B'"),
        ("A B", "has extra text from 'B'"),
        ("A & B)", "has extra text from '\\)'"),
        ("A &", "ends early"),
        ("", "ends early"),
        ("A & & B", "names &"),
        ("!", "ends early"),
    ],
)
def test_garbled_expression_fails(expression, message):
    with pytest.raises(CellError, match=message):
        evaluate(expression, {"A": 1, "B": 0})


def test_unknown_name_fails():
    with pytest.raises(CellError, match="names Z, which has no value"):
        evaluate("A & Z", {"A": 1, "B": 0})


@pytest.mark.parametrize("expression", ["(A & B", "((A | B) & A", "!(A"])
def test_unclosed_parenthesis_fails(expression):
    with pytest.raises(CellError, match="lacks a closing parenthesis"):
        evaluate(expression, {"A": 1, "B": 0})


def test_shipped_cells_hold_both_clock_gates():
    cells = load_cells()

    for name in CLOCK_GATES:
        cell = cells[name]
        assert cell.inputs == ("CLK", "GATE")
        assert cell.outputs == ("GCLK",)
        assert cell.clock_pins == ("CLK",)
        assert cell.clock_gating["clock_gating_integrated_cell"] == "latch_posedge"
        assert cell.clock_gating["clock_gate_enable_pin"] == "GATE"
        assert [arc.name for arc in cell.arcs] == ["CLK_to_GCLK"]


@pytest.mark.parametrize("name", CLOCK_GATES)
def test_clock_gate_states(name):
    cell = load_cells()[name]

    states = cell.states()

    # the latch follows GATE while CLK is low and holds either value while it is high
    expected = [
        {"CLK": 0, "GATE": 0, "M0": 0},
        {"CLK": 0, "GATE": 1, "M0": 1},
        {"CLK": 1, "GATE": 0, "M0": 0},
        {"CLK": 1, "GATE": 0, "M0": 1},
        {"CLK": 1, "GATE": 1, "M0": 0},
        {"CLK": 1, "GATE": 1, "M0": 1},
    ]
    for state in expected:
        state["GCLK"] = state["CLK"] & state["M0"]
    assert len(states) == 6
    assert sorted(states, key=lambda state: sorted(state.items())) == sorted(expected, key=lambda state: sorted(state.items()))


def test_clock_gate_statetable_text():
    cell = load_cells()["sky130_fd_sc_hd__dlclkp_1"]

    assert cell.statetable.liberty_table() == "L L : - : L, L H : - : H, H - : - : N"


def test_test_cell_reads(tmp_path):
    cells = load_cells(write_cells(tmp_path, TEST_CELLS))

    cell = cells["zarc_test_latch"]
    assert cell.storage == {"M0": "a_100_100#"}
    assert cell.arcs[0].held == {"M0": 0}
    assert len(cell.states()) == 6


@pytest.mark.parametrize(
    "line",
    ["footprint", "inputs", "outputs", "functions", "capacitance_states", "related_pin", "pin", "timing_sense", "timing_type", "side_states"],
)
def test_cell_lacking_a_key_fails(tmp_path, line):
    path = write_cells(tmp_path, drop_line(TEST_CELLS, f"{line} ="))

    with pytest.raises(CellError, match=f"cell zarc_test_latch lacks '{line}'"):
        load_cells(path)


def test_side_state_is_read_for_each_edge(tmp_path):
    side = load_cells(write_cells(tmp_path, TEST_CELLS))["zarc_test_latch"].arcs[0].side_states[0]
    assert side.rise == {"D": 1}
    assert side.fall == {"D": 0}


@pytest.mark.parametrize(
    ("side", "reason"),
    [
        ("{ rise = { D = 1 }, fall = { } }", "other pins at the rise than at the fall"),
        ("{ rise = { GATE = 1 }, fall = { GATE = 1 } }", "sets GATE = 1, which is no other input"),
        ("{ rise = { D = 2 }, fall = { D = 1 } }", "sets D = 2"),
        ("{ rise = { Q = 1 }, fall = { Q = 1 } }", "sets Q = 1"),
    ],
)
def test_garbled_side_state_fails(tmp_path, side, reason):
    text = TEST_CELLS.replace("side_states = [{ rise = { D = 1 }, fall = { D = 0 } }]", f"side_states = [{side}]")
    with pytest.raises(CellError, match=f"zarc_test_latch arc GATE_to_Q side state .*{reason}"):
        load_cells(write_cells(tmp_path, text))


def test_side_state_lacking_an_edge_fails(tmp_path):
    text = TEST_CELLS.replace("side_states = [{ rise = { D = 1 }, fall = { D = 0 } }]", "side_states = [{ rise = { D = 1 } }]")
    with pytest.raises(CellError, match="cell zarc_test_latch lacks 'fall'"):
        load_cells(write_cells(tmp_path, text))


def test_cell_lacking_arcs_fails(tmp_path):
    text = TEST_CELLS.split("[[zarc_test_latch.arc]]")[0]

    with pytest.raises(CellError, match="cell zarc_test_latch lacks 'arc'"):
        load_cells(write_cells(tmp_path, text))


@pytest.mark.parametrize("old, new", [('related_pin = "GATE"', 'related_pin = "CLK"'), ('pin = "Q"', 'pin = "Q_N"')])
def test_arc_naming_a_pin_the_cell_lacks_fails(tmp_path, old, new):
    path = write_cells(tmp_path, TEST_CELLS.replace(old, new))

    with pytest.raises(CellError, match="zarc_test_latch arc .* names a pin the cell lacks"):
        load_cells(path)


def test_arc_holding_unknown_storage_fails(tmp_path):
    path = write_cells(tmp_path, TEST_CELLS.replace("held = { M0 = 0 }", "held = { M1 = 0 }"))

    with pytest.raises(CellError, match="zarc_test_latch arc GATE_to_Q holds M1, which is no storage node"):
        load_cells(path)


def test_missing_capacitance_state_fails(tmp_path):
    path = write_cells(tmp_path, TEST_CELLS.replace("D = { GATE = 0 }, ", ""))

    with pytest.raises(CellError, match="zarc_test_latch gives no capacitance state for D"):
        load_cells(path)


def test_statetable_row_that_does_not_fit_fails(tmp_path):
    path = write_cells(tmp_path, TEST_CELLS.replace('"L H : - : L"', '"L H : L"'))

    with pytest.raises(CellError, match="zarc_test_latch: statetable row 'L H : L' does not fit"):
        load_cells(path)


def test_garbled_cells_file_fails(tmp_path):
    path = write_cells(tmp_path, TEST_CELLS.replace('footprint = "zarc_test_latch"', 'footprint = "zarc_test_latch'))

    with pytest.raises(CellError, match="cells.toml"):
        load_cells(path)


def test_missing_cells_file_fails(tmp_path):
    with pytest.raises(CellError, match="absent.toml"):
        load_cells(tmp_path / "absent.toml")


@pytest.mark.parametrize(
    "timing_sense, input_edge, output_edge",
    [
        ("positive_unate", "rise", "rise"),
        ("positive_unate", "fall", "fall"),
        ("negative_unate", "rise", "fall"),
        ("negative_unate", "fall", "rise"),
    ],
)
def test_output_edge(timing_sense, input_edge, output_edge):
    assert make_arc(timing_sense).output_edge(input_edge) == output_edge


@pytest.mark.parametrize("input_edge", ["rise", "fall"])
def test_non_unate_output_edge_fails(input_edge):
    with pytest.raises(CellError, match="arc CLK_to_GCLK: timing_sense non_unate has no single output edge"):
        make_arc("non_unate").output_edge(input_edge)


TEST_FLOP = """\
[zarc_test_flop]
footprint = "zarc_test_flop"
inputs = ["CLK", "D"]
outputs = ["Q"]
clock_pins = ["CLK"]
functions = { Q = "IQ" }
storage = { IQ = "a_1_1#", IQ_N = "a_2_2#" }
capacitance_states = { CLK = { D = 0 }, D = { CLK = 0 } }

[[zarc_test_flop.arc]]
related_pin = "CLK"
pin = "Q"
timing_sense = "non_unate"
timing_type = "rising_edge"
side_states = [{ rise = {}, fall = {} }]
middle = { input = "a_3_3#", output = "a_1_1#" }

[zarc_test_flop.arc.edges.rise]
pins = { D = 1 }
held = { IQ = 0, IQ_N = 1 }

[zarc_test_flop.arc.edges.fall]
pins = { D = 0 }
held = { IQ = 1, IQ_N = 0 }
"""


def test_flip_flop_arc_reads_its_edges(tmp_path):
    arc = load_cells(write_cells(tmp_path, TEST_FLOP))["zarc_test_flop"].arcs[0]
    print(f"{arc.name}: edges {arc.edges}, middle {arc.middle}")
    assert arc.clocked and arc.clock_edge == "rise"
    assert arc.edges["rise"].pins == {"D": 1} and arc.edges["fall"].held == {"IQ": 1, "IQ_N": 0}
    assert arc.middle == {"input": "a_3_3#", "output": "a_1_1#"}
    assert not load_cells()["sky130_fd_sc_hd__dlclkp_1"].arcs[0].clocked


@pytest.mark.parametrize(
    "old, new, reason",
    [
        ('timing_type = "rising_edge"', 'timing_type = "combinational"', "timing_type combinational is not edge-triggered"),
        ("[zarc_test_flop.arc.edges.fall]\npins = { D = 0 }\nheld = { IQ = 1, IQ_N = 0 }\n", "", r"gives the output edges \['rise'\], not rise and fall"),
        ('middle = { input = "a_3_3#", output = "a_1_1#" }', 'middle = { input = "a_3_3#" }', "does not name its input and output nodes"),
        ('middle = { input = "a_3_3#", output = "a_1_1#" }', 'middle = { input = "a_3_3#", output = "" }', "does not name its input and output nodes"),
        ("pins = { D = 1 }", "pins = { CLK = 1 }", "rise edge sets CLK = 1, which is no other input"),
        ("pins = { D = 0 }", "pins = { D = 2 }", "fall edge sets D = 2"),
        ("held = { IQ = 0, IQ_N = 1 }", "held = { IQ = 0 }", r"rise edge sets the stored values of \[.IQ.\], not of every storage node"),
        ("held = { IQ = 1, IQ_N = 0 }", "held = { IQ = 1, IQ_N = 3 }", "fall edge sets a stored value other than 0 or 1"),
    ],
    ids=["combinational", "one_edge", "middle_without_output", "middle_empty_output", "clock_as_side_pin", "side_pin_level", "storage_missing", "stored_level"],
)
def test_garbled_flip_flop_arc_fails(tmp_path, old, new, reason):
    assert old in TEST_FLOP
    with pytest.raises(CellError, match=f"zarc_test_flop arc CLK_to_Q .*{reason}"):
        load_cells(write_cells(tmp_path, TEST_FLOP.replace(old, new)))


def test_clock_edge_of_a_combinational_arc_fails():
    with pytest.raises(CellError, match="is not edge-triggered"):
        make_arc("positive_unate").clock_edge


def test_scan_clock_gate_latches_gate_or_scan_enable():
    cell = load_cells()["sky130_fd_sc_hd__sdlclkp_2"]
    states = cell.states()

    # with CLK low M0 follows GATE | SCE; with CLK high it holds either value
    for state in states:
        if state["CLK"] == 0:
            assert state["M0"] == state["GATE"] | state["SCE"], state
        assert state["GCLK"] == state["CLK"] & state["M0"]
    print(f"{len(states)} stable states")
    assert len(states) == 4 + 2 * 4


def test_flip_flop_group_and_complements_are_read(tmp_path):
    text = TEST_FLOP.replace('footprint = "zarc_test_flop"', 'footprint = "zarc_test_flop"\nff = { variables = ["IQ", "IQ_N"], clocked_on = "CLK", next_state = "D" }\ncomplements = { IQ_N = "IQ" }')
    cell = load_cells(write_cells(tmp_path, text))["zarc_test_flop"]
    assert cell.sequential == {"ff": {"variables": ["IQ", "IQ_N"], "clocked_on": "CLK", "next_state": "D"}}
    assert cell.stored_levels({"IQ": 1}) == {"IQ": 1, "IQ_N": 0}


@pytest.mark.parametrize(
    "addition, reason",
    [
        ('ff = { variables = ["IQ"], clocked_on = "CLK", next_state = "D" }', "needs two state variables"),
        ('ff = { variables = ["IQ", "IQ_N"], clocked_on = "CLK" }', "ff group lacks next_state"),
        ('ff = { variables = ["IQ", "IQ_N"], clocked_on = "CLK", next_state = "D", clear = "R" }', "unknown key clear"),
        ('ff = { variables = ["IQ", "IQ_N"], clocked_on = "CLK", next_state = "D" }\nlatch = { variables = ["IQ", "IQ_N"], data_in = "D", enable = "CLK" }', "both a latch and an ff group"),
        ('complements = { IQ_N = "MASTER" }', "are not both storage nodes"),
    ],
    ids=["one variable", "missing attribute", "unknown attribute", "two groups", "foreign complement"],
)
def test_garbled_sequential_group_fails(tmp_path, addition, reason):
    text = TEST_FLOP.replace('footprint = "zarc_test_flop"', f'footprint = "zarc_test_flop"\n{addition}')
    with pytest.raises(CellError, match=reason):
        load_cells(write_cells(tmp_path, text))


def test_arc_without_a_model_needs_no_middle(tmp_path):
    text = TEST_FLOP.replace('middle = { input = "a_3_3#", output = "a_1_1#" }', "current_source = false")
    arc = load_cells(write_cells(tmp_path, text))["zarc_test_flop"].arcs[0]
    assert not arc.current_source and arc.clocked and not arc.middle
    with pytest.raises(CellError, match="does not name its input and output nodes"):
        load_cells(write_cells(tmp_path, TEST_FLOP.replace('middle = { input = "a_3_3#", output = "a_1_1#" }', "")))
