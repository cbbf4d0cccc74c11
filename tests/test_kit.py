"""Process kit and threshold tests."""

import os
from pathlib import Path

import pytest

from zarc.kit import (
    CORNERS,
    Kit,
    KitError,
    liberty_header,
    load_kit,
    model_section,
    read_cell_size,
    read_kit_arc,
    read_subcircuit_ports,
    read_thresholds,
)
from zarc.thresholds import THRESHOLD_KEYS

# each value distinct, so a key read into the wrong field shows
DISTINCT = {
    "input_threshold_pct_rise": "41",
    "input_threshold_pct_fall": "42",
    "output_threshold_pct_rise": "43",
    "output_threshold_pct_fall": "44",
    "slew_lower_threshold_pct_rise": "21",
    "slew_lower_threshold_pct_fall": "22",
    "slew_upper_threshold_pct_rise": "81",
    "slew_upper_threshold_pct_fall": "82",
    "slew_derate_from_library": "0.75",
}

CELL_GROUP = """\
  cell ("zarc_test_buf") {
    area : 3.75;
    input_threshold_pct_rise : 30;
    pin ("A") {
      direction : input;
    }
  }
"""

TEST_CELL = "zarc_test_gate_1"

TEST_LIBERTY = """\
library ("zarc_test") {
  delay_model : table_lookup;
  cell ("zarc_test_gate_1") {
    pin ("CLK") {
      direction : input;
      capacitance : 0.0017;
    }
    pin ("GCLK") {
      direction : output;
      max_capacitance : 0.15;
      max_transition : 1.49;
      timing () {
        related_pin : "GATE";
        cell_rise ("del_1_7_7") {
          index_1 ("0.02, 0.2");
          index_2 ("0.003, 0.03");
          values ("1, 2", "3, 4");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        cell_rise ("del_1_7_7") {
          index_1 ("0.01, 0.1, 1.5");
          index_2 ("0.0005, 0.005, 0.05, 0.15");
          values ("1, 2, 3, 4", "5, 6, 7, 8", "9, 10, 11, 12");
        }
      }
    }
  }
}
"""

TEST_LEF = """\
MACRO zarc_test_gate_12
  CLASS CORE ;
  SIZE 9.20 BY 2.72 ;
END zarc_test_gate_12
MACRO zarc_test_gate_1
  CLASS CORE ;
  SIZE 6.44 BY 2.72 ;
END zarc_test_gate_1
MACRO zarc_test_bare_1
  CLASS CORE ;
END zarc_test_bare_1
"""

TEST_NETLIST = """\
* test netlist
.subckt zarc_test_gate_12 A VGND VNB VPB VPWR Y
.ends
.subckt zarc_test_gate_1 CLK GATE VGND VNB VPB VPWR GCLK
.ends
"""


def header_text(values, extra=""):
    """A short Liberty library group with the given header attributes."""
    lines = ['library ("zarc_test") {', "  /* header of a test library */", "  delay_model : table_lookup;"]
    lines += [f"  {key} : {value};" for key, value in values.items()]
    lines += ["  operating_conditions (typical) {", "    voltage : 1.8;", "  }", extra, "}", ""]
    return "\n".join(lines)


def write_header(tmp_path, values, extra=""):
    path = tmp_path / "header.lib"
    path.write_text(header_text(values, extra))
    return path


def kit_files(kit):
    return (kit.models, kit.netlist, kit.liberty, kit.cell_lef, kit.technology_lef)


def test_header_reads_each_key(tmp_path):
    path = write_header(tmp_path, DISTINCT)

    thresholds = read_thresholds(path)

    for key in THRESHOLD_KEYS:
        assert getattr(thresholds, key) == float(DISTINCT[key]), key
    assert thresholds.source == str(path)


def test_header_reads_quoted_values(tmp_path):
    path = write_header(tmp_path, {key: f'"{value}"' for key, value in DISTINCT.items()})

    thresholds = read_thresholds(path)

    assert thresholds.output_threshold_pct_fall == 44.0
    assert thresholds.slew_derate_from_library == 0.75


@pytest.mark.parametrize("key", THRESHOLD_KEYS)
def test_header_lacking_a_key_fails(tmp_path, key):
    values = {name: value for name, value in DISTINCT.items() if name != key}
    path = write_header(tmp_path, values)

    with pytest.raises(KitError, match=f"lacks {key}$"):
        read_thresholds(path)


@pytest.mark.parametrize("value", ["fifty", "", "50%"])
def test_garbled_value_fails(tmp_path, value):
    path = write_header(tmp_path, {**DISTINCT, "output_threshold_pct_rise": value})

    with pytest.raises(KitError, match=f"output_threshold_pct_rise has the unreadable value '{value}'"):
        read_thresholds(path)


@pytest.mark.parametrize(
    "key, value",
    [
        ("input_threshold_pct_rise", "0"),
        ("input_threshold_pct_fall", "-1"),
        ("output_threshold_pct_fall", "100.5"),
        ("slew_upper_threshold_pct_rise", "100.5"),
        ("slew_derate_from_library", "0"),
        ("slew_derate_from_library", "10.5"),
    ],
)
def test_value_past_a_limit_fails(tmp_path, key, value):
    path = write_header(tmp_path, {**DISTINCT, key: value})

    with pytest.raises(KitError, match=f"{key} = .* lies outside"):
        read_thresholds(path)


@pytest.mark.parametrize(
    "key, value",
    [
        ("output_threshold_pct_fall", "100"),
        ("slew_upper_threshold_pct_fall", "100"),
        ("slew_lower_threshold_pct_rise", "0.001"),
        ("slew_derate_from_library", "10"),
        ("slew_derate_from_library", "0.001"),
    ],
)
def test_value_at_a_limit_passes(tmp_path, key, value):
    path = write_header(tmp_path, {**DISTINCT, key: value})

    thresholds = read_thresholds(path)

    assert getattr(thresholds, key) == float(value)


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("lower, upper", [("60", "40"), ("50", "50")])
def test_slew_lower_not_below_upper_fails(tmp_path, edge, lower, upper):
    values = {**DISTINCT, f"slew_lower_threshold_pct_{edge}": lower, f"slew_upper_threshold_pct_{edge}": upper}
    path = write_header(tmp_path, values)

    with pytest.raises(KitError, match=f"slew_lower_threshold_pct_{edge} .* is not below the upper"):
        read_thresholds(path)


def test_cell_group_thresholds_are_not_header(tmp_path):
    values = {key: value for key, value in DISTINCT.items() if key != "input_threshold_pct_rise"}
    path = write_header(tmp_path, values, CELL_GROUP)

    with pytest.raises(KitError, match="lacks input_threshold_pct_rise"):
        read_thresholds(path)


def test_cell_group_value_does_not_override_header(tmp_path):
    path = write_header(tmp_path, DISTINCT, CELL_GROUP)

    assert read_thresholds(path).input_threshold_pct_rise == 41.0


def test_nested_group_attributes_are_not_header(tmp_path):
    attributes = liberty_header(header_text(DISTINCT, CELL_GROUP), "test")

    assert attributes["delay_model"] == "table_lookup"
    assert "voltage" not in attributes
    assert "area" not in attributes


def test_text_without_header_fails():
    with pytest.raises(KitError, match="empty.lib: no library header found"):
        liberty_header("/* nothing */\n", "empty.lib")


def test_missing_liberty_file_fails(tmp_path):
    path = tmp_path / "absent.lib"

    with pytest.raises(KitError, match="absent.lib does not exist"):
        read_thresholds(path)


def test_unknown_kit_fails(tmp_path):
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        load_kit("nokit", "tt", str(tmp_path))


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(KitError, match="unknown corner 'nocorner'"):
        load_kit("sky130hd", "nocorner", str(tmp_path))


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)

    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        load_kit("sky130hd", "tt")


def test_empty_pdk_root_fails_naming_a_file(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))

    with pytest.raises(KitError, match="missing file .*sky130.lib.spice"):
        load_kit("sky130hd", "tt")


@pytest.mark.parametrize("missing", range(5))
def test_each_missing_kit_file_is_named(tmp_path, missing):
    kit = Kit("sky130hd", tmp_path / "sky130A", "sky130_fd_sc_hd", CORNERS["ss"])
    files = kit_files(kit)
    for index, path in enumerate(files):
        if index != missing:
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text("* test\n")

    with pytest.raises(KitError, match="corner 'ss': missing file") as failure:
        load_kit("sky130hd", "ss", str(tmp_path))

    assert str(files[missing]) in str(failure.value)


@pytest.fixture
def test_kit(tmp_path):
    """A kit tree in tmp_path holding short test files."""
    kit = Kit("sky130hd", tmp_path / "sky130A", "sky130_fd_sc_hd", CORNERS["tt"])
    for path in kit_files(kit):
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("* test\n")
    kit.liberty.write_text(TEST_LIBERTY)
    kit.cell_lef.write_text(TEST_LEF)
    kit.netlist.write_text(TEST_NETLIST)
    return load_kit("sky130hd", "tt", str(tmp_path))


def test_kit_arc_takes_the_related_pin(test_kit):
    arc = read_kit_arc(test_kit, TEST_CELL, "GCLK", "CLK")

    assert arc.input_slews == (0.01, 0.1, 1.5)
    assert arc.loads == (0.0005, 0.005, 0.05, 0.15)
    assert arc.max_capacitance == 0.15
    assert arc.max_transition == 1.49


def test_kit_arc_of_unknown_cell_fails(test_kit):
    with pytest.raises(KitError, match="no cell zarc_test_gate_2"):
        read_kit_arc(test_kit, "zarc_test_gate_2", "GCLK", "CLK")


def test_kit_arc_without_timing_fails(test_kit):
    with pytest.raises(KitError, match=f"{TEST_CELL} has no timing arc CLK to CLK"):
        read_kit_arc(test_kit, TEST_CELL, "CLK", "CLK")


def test_kit_arc_lacking_an_index_fails(test_kit):
    test_kit.liberty.write_text(TEST_LIBERTY.replace('index_2 ("0.0005, 0.005, 0.05, 0.15");', ""))

    with pytest.raises(KitError, match="CLK to GCLK lacks an index or a pin limit"):
        read_kit_arc(test_kit, TEST_CELL, "GCLK", "CLK")


def test_kit_arc_with_garbled_index_fails(test_kit):
    test_kit.liberty.write_text(TEST_LIBERTY.replace("0.01, 0.1, 1.5", "0.01, fast, 1.5"))

    with pytest.raises(KitError, match="unreadable index"):
        read_kit_arc(test_kit, TEST_CELL, "GCLK", "CLK")


def test_cell_size_takes_the_exact_macro(test_kit):
    assert read_cell_size(test_kit, TEST_CELL) == (6.44, 2.72)
    assert read_cell_size(test_kit, "zarc_test_gate_12") == (9.20, 2.72)


def test_cell_size_of_unknown_macro_fails(test_kit):
    with pytest.raises(KitError, match="no macro zarc_test_gate_2"):
        read_cell_size(test_kit, "zarc_test_gate_2")


def test_cell_size_without_size_fails(test_kit):
    with pytest.raises(KitError, match="macro zarc_test_bare_1 has no SIZE"):
        read_cell_size(test_kit, "zarc_test_bare_1")


def test_subcircuit_ports_take_the_exact_subcircuit(test_kit):
    assert read_subcircuit_ports(test_kit, TEST_CELL) == ["CLK", "GATE", "VGND", "VNB", "VPB", "VPWR", "GCLK"]


def test_subcircuit_ports_of_unknown_cell_fail(test_kit):
    with pytest.raises(KitError, match="no subcircuit zarc_test_gate_2"):
        read_subcircuit_ports(test_kit, "zarc_test_gate_2")


def test_real_kit_at_pdk_root():
    assert os.environ.get("PDK_ROOT"), "the real kit test needs PDK_ROOT"
    kit = load_kit("sky130hd", "tt")
    cell = "sky130_fd_sc_hd__dlclkp_1"

    # read the thresholds
    thresholds = kit.thresholds()
    assert [getattr(thresholds, key) for key in THRESHOLD_KEYS] == [50, 50, 50, 50, 20, 20, 80, 80, 1]
    assert Path(thresholds.source) == kit.liberty

    # read the clock-to-output arc
    arc = read_kit_arc(kit, cell, "GCLK", "CLK")
    assert len(arc.input_slews) == 7
    assert arc.input_slews[0] == pytest.approx(0.01)
    assert arc.input_slews[-1] == pytest.approx(1.5)
    assert len(arc.loads) == 7
    assert list(arc.input_slews) == sorted(arc.input_slews)
    assert list(arc.loads) == sorted(arc.loads)

    # read the macro and the subcircuit
    assert read_cell_size(kit, cell) == pytest.approx((6.44, 2.72))
    assert read_subcircuit_ports(kit, cell) == ["CLK", "GATE", "VGND", "VNB", "VPB", "VPWR", "GCLK"]


def models_file(folder: Path, sections: str) -> Path:
    """A models file of made-up sections beside two included files."""
    (folder / "corner").mkdir(exist_ok=True)
    (folder / "corner" / "fast.spice").write_text(".param speed=2\n")
    (folder / "shared.spice").write_text(".param shared=1\n")
    path = folder / "models.lib.spice"
    path.write_text(sections)
    return path


SECTIONS = """* made-up models
.lib slow
.param speed=1
.endl slow

.lib fast
* the fast corner
.param corner_factor=1
+ other_factor=2
.option scale=1.0u
.include corner/fast.spice
.include "{shared}"
.endl fast
"""


def test_model_section_takes_one_section_with_absolute_includes(tmp_path):
    path = models_file(tmp_path, SECTIONS.format(shared=tmp_path / "shared.spice"))
    text = model_section(path, "fast")
    print(text)
    lines = text.splitlines()
    assert lines[0] == f"* the fast section of {path}"
    assert lines[1:5] == ["* the fast corner", ".param corner_factor=1", "+ other_factor=2", ".option scale=1.0u"]
    assert lines[5:] == [f'.include "{tmp_path / "corner" / "fast.spice"}"', f'.include "{tmp_path / "shared.spice"}"']
    assert "speed=1" not in text


@pytest.mark.parametrize(
    "sections, message",
    [
        (".lib slow\n.endl slow\n", "0 sections named fast"),
        (".lib fast\n.endl fast\n.lib fast\n.endl fast\n", "2 sections named fast"),
        (".lib fast\n.param speed=2\n", "the section fast has no .endl"),
        (".lib fast\n.include corner/none.spice\n.endl fast\n", "none.spice does not exist"),
        (".lib fast\n.lib other.spice slow\n.endl fast\n", "line 2: the section fast holds a line zarc cannot take: .lib other.spice slow"),
        (".lib fast\nm1 d g s b nmos\n.endl fast\n", "line 2: the section fast holds a line zarc cannot take: m1 d g s b nmos"),
    ],
)
def test_model_section_refuses(tmp_path, sections, message):
    path = models_file(tmp_path, sections)
    with pytest.raises(KitError, match=message) as failure:
        model_section(path, "fast")
    print(failure.value)


def test_model_section_of_a_missing_file_fails(tmp_path):
    with pytest.raises(KitError, match="models file .*absent.spice does not exist"):
        model_section(tmp_path / "absent.spice", "tt")


def test_model_section_runs_as_the_library_section(tmp_path):
    from zarc.raw import read_raw
    from zarc.runner import Deck, Runner

    # the same inverter edge, its models read through .lib and as the section's lines
    kit = load_kit("sky130hd", "tt")
    body = [
        f'.include "{kit.netlist}"',
        ".option seed=1 itl1=200 itl2=100 itl4=50",
        ".temp 25",
        "vvpwr vpwr 0 1.8",
        "vin a 0 pwl(0 0 0.1n 0 0.2n 1.8)",
        "x1 a vgnd vgnd vpwr vpwr y sky130_fd_sc_hd__inv_1",
        "vvgnd vgnd 0 0",
        "cload y 0 5f",
        ".control",
        "set num_threads=1",
        "tran 2p 0.6n 0 2p",
        "write ${raw} v(y) i(vvpwr)",
        ".endc",
        ".end",
    ]
    through_library = Deck("library", "\n".join(["* inverter through .lib", f'.lib "{kit.models}" {kit.corner.process}', *body]))
    through_section = Deck("section", "\n".join(["* inverter through the section's lines", kit.model_lines(), *body]))
    results = Runner(tmp_path / "build").run_many([through_library, through_section], fresh=True)

    # compare every sample
    library, section = (result.plots[0] for result in results)
    print(f"CPU {results[0].cpu_seconds:.2f} s through .lib, {results[1].cpu_seconds:.2f} s through the section")
    for trace in ("time", "v(y)", "i(vvpwr)"):
        assert library.trace(trace).tolist() == section.trace(trace).tolist(), f"{trace} differs"
    assert library.trace("v(y)")[-1] < 0.1
