"""Wire class ladder tests."""

from pathlib import Path
from string import Template

import numpy as np
import pytest

from zarc.kit import load_kit
from zarc.measure import crossing
from zarc.runner import Deck, Runner
from zarc.wire.ladder import MIN_SEGMENTS, WIRE_CLASSES, Layer, WireError, ladder, read_layer

CASES = Path(__file__).resolve().parent / "cases"
STEP_DECK = (CASES / "ladder_step.sp").read_text()

# the layer as the nominal technology LEF writes it, with a spacing table whose
# WIDTH rows must not be taken for the layer's width
TEST_LEF = """\
LAYER li1
  TYPE ROUTING ;
  WIDTH 0.17 ;          # LI 1
  SPACINGTABLE
     PARALLELRUNLENGTH 0
     WIDTH 0 0.17 ;
  EDGECAPACITANCE 40.697E-6 ;
  CAPACITANCE CPERSQDIST 36.9866E-6 ;
  RESISTANCE RPERSQ 12.8 ;
END li1
"""


@pytest.fixture(scope="module")
def technology_lef():
    return load_kit("sky130hd", "tt").technology_lef


def write_lef(tmp_path, text=TEST_LEF):
    path = tmp_path / "test.tlef"
    path.write_text(text)
    return path


def parse_elements(text):
    """Resistor and capacitor values of SPICE element lines, by kind."""
    values = {"r": [], "c": []}
    for line in text.splitlines():
        name, _, _, value = line.split()
        values[name[0]].append(float(value))
    return values


@pytest.mark.parametrize(
    "wire_class, length, rpersq, width, cpersqdist, edge",
    [
        ("resistive", 200, 12.8, 0.17, 36.9866e-6, 40.697e-6),
        ("intermediate", 1000, 0.125, 0.14, 25.7784e-6, 40.567e-6),
    ],
    ids=["li1", "met1"],
)
def test_totals_match_a_hand_calculation(technology_lef, wire_class, length, rpersq, width, cpersqdist, edge):
    wire = ladder(technology_lef, wire_class, length)

    assert wire.resistance == pytest.approx(rpersq / width * length, rel=1e-9)
    assert wire.capacitance == pytest.approx((cpersqdist * width + 2 * edge) * length * 1e-12, rel=1e-9)
    assert wire.layer == WIRE_CLASSES[wire_class].layer
    assert wire.segments == 16


@pytest.mark.parametrize(
    "name, ohm_per_um, femtofarad_per_um",
    [("li1", 75.3, 0.088), ("met1", 0.893, 0.085), ("met3", 0.157, 0.086)],
)
def test_kit_layers_per_um(technology_lef, name, ohm_per_um, femtofarad_per_um):
    layer = read_layer(technology_lef, name)

    assert layer.resistance_per_um == pytest.approx(ohm_per_um, rel=0.01)
    assert layer.capacitance_per_um * 1e15 == pytest.approx(femtofarad_per_um, rel=0.01)


def test_layer_reads_each_key(tmp_path):
    assert read_layer(write_lef(tmp_path), "li1") == Layer("li1", 0.17, 12.8, 36.9866e-6, 40.697e-6)


def test_missing_layer_fails(tmp_path):
    with pytest.raises(WireError, match="test.tlef: no layer nolayer"):
        read_layer(write_lef(tmp_path), "nolayer")


@pytest.mark.parametrize(
    "line, key",
    [
        ("  WIDTH 0.17 ;          # LI 1\n", "WIDTH"),
        ("  RESISTANCE RPERSQ 12.8 ;\n", "RESISTANCE RPERSQ"),
        ("  CAPACITANCE CPERSQDIST 36.9866E-6 ;\n", "CAPACITANCE CPERSQDIST"),
        ("  EDGECAPACITANCE 40.697E-6 ;\n", "EDGECAPACITANCE"),
    ],
    ids=["width", "rpersq", "cpersqdist", "edgecapacitance"],
)
def test_layer_lacking_a_key_fails(tmp_path, line, key):
    assert line in TEST_LEF
    path = write_lef(tmp_path, TEST_LEF.replace(line, ""))

    with pytest.raises(WireError, match=f"test.tlef: layer li1 lacks {key}$"):
        read_layer(path, "li1")


@pytest.mark.parametrize(
    "value, reason",
    [
        ("12,8", "has the unreadable value '12,8'"),
        ("high", "has the unreadable value 'high'"),
        ("12.8 13", "has the unreadable value '12.8 13'"),
        ("0", "= 0.0 is not a positive number"),
    ],
    ids=["comma", "word", "two_values", "zero"],
)
def test_garbled_number_fails(tmp_path, value, reason):
    path = write_lef(tmp_path, TEST_LEF.replace("RPERSQ 12.8", f"RPERSQ {value}"))

    with pytest.raises(WireError, match=f"test.tlef: layer li1 RESISTANCE RPERSQ {reason}"):
        read_layer(path, "li1")


def test_missing_lef_file_fails(tmp_path):
    with pytest.raises(WireError, match="absent.tlef does not exist"):
        read_layer(tmp_path / "absent.tlef", "li1")


@pytest.mark.parametrize("wire_class", WIRE_CLASSES)
def test_class_range_ends(technology_lef, wire_class):
    shortest, longest = WIRE_CLASSES[wire_class].shortest_um, WIRE_CLASSES[wire_class].longest_um

    # accept the ends
    for length in (shortest, longest):
        assert ladder(technology_lef, wire_class, length).length_um == length

    # refuse just past the ends
    for length in (shortest - 0.001, longest + 0.001):
        with pytest.raises(WireError, match="lies outside the class range"):
            ladder(technology_lef, wire_class, length)


@pytest.mark.parametrize("length", [float("nan"), float("inf")])
def test_length_not_finite_fails(technology_lef, length):
    with pytest.raises(WireError, match="is not finite"):
        ladder(technology_lef, "resistive", length)


def test_segment_count(technology_lef):
    assert ladder(technology_lef, "resistive", 100, MIN_SEGMENTS).segments == 8

    with pytest.raises(WireError, match="7 segments are fewer than the least of 8"):
        ladder(technology_lef, "resistive", 100, 7)
    with pytest.raises(WireError, match="not a whole number"):
        ladder(technology_lef, "resistive", 100, 16.0)


def test_unknown_class_fails(technology_lef):
    with pytest.raises(WireError, match="unknown wire class 'nokit'"):
        ladder(technology_lef, "nokit", 100)


def test_node_capacitances_split_the_total(technology_lef):
    wire = ladder(technology_lef, "intermediate", 1000, 10)
    values = wire.node_capacitances()

    assert len(values) == 11
    assert values.sum() == pytest.approx(wire.capacitance, rel=1e-12)
    assert np.allclose(values[1:-1], wire.capacitance / 10, rtol=1e-12)
    assert values[0] == values[-1] == pytest.approx(values[1] / 2, rel=1e-12)


def test_elements_sum_to_the_totals(technology_lef):
    wire = ladder(technology_lef, "capacitive", 800, 12)
    text = wire.elements("w1", "drive", "load")
    values = parse_elements(text)

    assert len(values["r"]) == 12
    assert len(values["c"]) == 13
    assert sum(values["r"]) == pytest.approx(wire.resistance, rel=1e-8)
    assert sum(values["c"]) == pytest.approx(wire.capacitance, rel=1e-8)

    # check the chain of nodes
    lines = text.splitlines()
    assert lines[0].split()[:3] == ["rw1_1", "drive", "w1_1"]
    assert lines[11].split()[:3] == ["rw1_12", "w1_11", "load"]
    assert lines[12].split()[:3] == ["cw1_0", "drive", "0"]
    assert lines[-1].split()[:3] == ["cw1_12", "load", "0"]


@pytest.mark.parametrize("prefix, near, far", [("", "a", "b"), ("w 1", "a", "b"), ("w1", "", "b"), ("w1", "a", "b\t")])
def test_bad_element_names_fail(technology_lef, prefix, near, far):
    wire = ladder(technology_lef, "resistive", 100)

    with pytest.raises(WireError, match="is empty or holds whitespace"):
        wire.elements(prefix, near, far)


def test_step_reaches_half_at_0_38_rc(technology_lef, tmp_path):
    wire = ladder(technology_lef, "resistive", 300, 64)
    rc = wire.resistance * wire.capacitance
    text = Template(STEP_DECK).safe_substitute(elements=wire.elements("w", "near", "far"), step="1p", stop="2n")

    # run the deck
    result = Runner(tmp_path / "build", jobs=1).run(Deck("ladder_step", text))
    plot = result.plots[0]
    time = plot.trace("time")

    # measure the far end's 50% time
    start = crossing(time, plot.trace("v(near)"), 0.5, "rise")
    ratio = (crossing(time, plot.trace("v(far)"), 0.5, "rise") - start) / rc
    assert ratio == pytest.approx(0.38, rel=0.03), f"t50 / (R C) = {ratio:.4f} with R C = {rc * 1e9:.4f} ns"
