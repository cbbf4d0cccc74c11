"""Binary raw file reader tests."""

import re
import shutil
import subprocess
from pathlib import Path

import numpy
import pytest
from spicelib import RawRead

from zarc.raw import RawError, read_raw

CASES = Path(__file__).resolve().parent / "cases"
DECK = "raw_rc.sp"
RAW = "raw_rc.raw"
ASCII_RAW = "raw_rc_ascii.raw"
PLOT_NAMES = ["Transient Analysis", "Transient Analysis", "AC Analysis"]
TRACES = ["v(in)", "v(mid)", "v(out)", "v(sense)", "i(vin)", "i(vsense)"]


@pytest.fixture(scope="module")
def simulation(tmp_path_factory):
    """Run the RC deck once; return the directory holding its raw files."""
    directory = tmp_path_factory.mktemp("raw_rc")
    shutil.copy(CASES / DECK, directory / DECK)

    # run ngspice in the deck's directory
    result = subprocess.run(
        ["ngspice", "-b", DECK],
        cwd=directory,
        capture_output=True,
        text=True,
        timeout=60,
    )
    assert result.returncode == 0, f"ngspice failed:\n{result.stdout}\n{result.stderr}"
    for name in (RAW, ASCII_RAW):
        assert (directory / name).is_file(), f"ngspice wrote no {name}:\n{result.stdout}"
    return directory


@pytest.fixture
def raw_bytes(simulation):
    """Return the bytes of the binary raw file."""
    return (simulation / RAW).read_bytes()


def write_variant(tmp_path, content):
    """Write edited raw bytes to a file of their own; return its path."""
    path = tmp_path / "edited.raw"
    path.write_bytes(content)
    return path


def replace_first(content, old, new):
    """Replace the first occurrence of old in content, which must hold it."""
    assert old in content, f"{old!r} not found"
    return content.replace(old, new, 1)


def change_points(content, plot, change):
    """Change the 'No. Points' count of one plot (0 based, -1 for the last)."""
    match = list(re.finditer(rb"No\. Points: (\d+)\n", content))[plot]
    points = int(match.group(1)) + change
    edited = content[: match.start()] + b"No. Points: %d\n" % points + content[match.end() :]
    return edited, points


def expect_error(path, *fragments):
    """Check read_raw fails on path with a message naming the file and fragments."""
    with pytest.raises(RawError) as caught:
        read_raw(path)
    message = str(caught.value)
    assert str(path) in message, message
    for fragment in fragments:
        assert fragment in message, message
    print(f"  {message}")


def test_plots_match_spicelib(simulation):
    path = simulation / RAW
    plots = read_raw(path)
    reference = RawRead(str(path), dialect="ngspice", verbose=False)

    # compare plot by plot
    assert len(plots) == reference.get_nr_plots() == 3
    for plot, expected in zip(plots, reference.plots):
        assert plot.name == expected.get_plot_name()
        assert plot.title == "rc network for the raw reader test"
        assert sorted(plot.flags) == sorted(expected.flags)
        assert [name for name, _ in plot.variables] == expected.get_trace_names()
        assert list(plot.data) == expected.get_trace_names()

        # compare every trace
        for name, values in plot.data.items():
            wanted = expected.get_wave(name)
            assert values.dtype == wanted.dtype, name
            assert values.shape == wanted.shape, name
            numpy.testing.assert_allclose(values, wanted, rtol=1e-15, atol=0, err_msg=name)
        print(f"  {plot.name}: {len(plot.data)} traces of {len(plot.data['v(out)'])} points")


def test_names_and_types_as_ngspice_writes_them(simulation):
    transient, _, ac = read_raw(simulation / RAW)

    # check the transient plot
    assert transient.flags == frozenset({"real"})
    assert transient.variables == [("time", "time")] + [
        (name, "voltage" if name.startswith("v(") else "current") for name in TRACES
    ]
    assert all(values.dtype == numpy.float64 for values in transient.data.values())

    # check the AC plot
    assert ac.flags == frozenset({"complex"})
    assert ac.variables[0] == ("frequency", "frequency")
    assert [name for name, _ in ac.variables[1:]] == TRACES
    assert all(values.dtype == numpy.complex128 for values in ac.data.values())
    numpy.testing.assert_array_equal(ac.data["frequency"].imag, 0.0)
    numpy.testing.assert_allclose(ac.data["frequency"].real[[0, -1]], [1e6, 1e11])


def test_appended_plots_in_order(simulation):
    plots = read_raw(simulation / RAW)
    assert [plot.name for plot in plots] == PLOT_NAMES

    # both transient runs span the same time
    first, second = plots[0], plots[1]
    for plot in (first, second):
        assert plot.data["time"][0] == 0.0
        numpy.testing.assert_allclose(plot.data["time"][-1], 2e-9, rtol=1e-9)

    # the second run has the larger c2, so its output rises later
    first_out = numpy.interp(0.5e-9, first.data["time"], first.data["v(out)"])
    second_out = numpy.interp(0.5e-9, second.data["time"], second.data["v(out)"])
    print(f"  v(out) at 0.5 ns: {first_out:.4f} V with 50 fF, {second_out:.4f} V with 200 fF")
    assert first_out > second_out + 0.1


def test_source_current_sign(simulation):
    transient = read_raw(simulation / RAW)[0]
    vin = transient.trace("v(in)")
    mid = transient.trace("v(mid)")
    sense = transient.trace("v(sense)")

    # current into a source's positive node is positive, so a driving source reads negative
    numpy.testing.assert_allclose(transient.trace("i(vin)"), -(vin - mid) / 1e3, rtol=1e-6, atol=1e-12)
    numpy.testing.assert_allclose(transient.trace("i(vsense)"), sense / 100e3, rtol=1e-6, atol=1e-12)
    assert transient.trace("i(vin)")[-1] < 0.0


def test_trace_ignores_case(simulation):
    transient = read_raw(simulation / RAW)[0]
    assert transient.trace("V(OUT)") is transient.data["v(out)"]
    assert transient.trace("I(Vsense)") is transient.data["i(vsense)"]
    assert transient.trace("TIME") is transient.data["time"]


def test_missing_trace_fails(simulation):
    path = simulation / RAW
    transient = read_raw(path)[0]
    with pytest.raises(RawError) as caught:
        transient.trace("v(nowhere)")
    message = str(caught.value)
    assert str(path) in message
    assert "v(nowhere)" in message
    assert "Transient Analysis" in message


@pytest.mark.parametrize(
    "cut",
    [
        pytest.param(lambda content: len(content) - 1, id="last-byte"),
        pytest.param(lambda content: len(content) - 16 * 7, id="last-point"),
        pytest.param(lambda content: content.index(b"Binary:\n") + 100, id="first-data"),
        pytest.param(lambda content: content.index(b"Title:", 10) + 20, id="second-header"),
        pytest.param(lambda content: content.index(b"Binary:"), id="before-binary"),
    ],
)
def test_truncated_file_fails(tmp_path, raw_bytes, cut):
    path = write_variant(tmp_path, raw_bytes[: cut(raw_bytes)])
    expect_error(path, "truncated")


@pytest.mark.parametrize("plot", [0, -1], ids=["first-plot", "last-plot"])
@pytest.mark.parametrize("change", [-1, 1], ids=["one-fewer", "one-more"])
def test_wrong_point_count_fails(tmp_path, raw_bytes, plot, change):
    edited, points = change_points(raw_bytes, plot, change)
    expect_error(write_variant(tmp_path, edited), f"'No. Points: {points}'", "wrong point count")


def test_extra_bytes_fail(tmp_path, raw_bytes):
    path = write_variant(tmp_path, raw_bytes + bytes(8))
    expect_error(path, "extra bytes", "AC Analysis")


@pytest.mark.parametrize(
    "old, new, fragment",
    [
        (b"Flags: real\n", b"Flags: real forward\n", "unknown flag 'forward'"),
        (b"Flags: complex\n", b"Flags: complex log\n", "unknown flag 'log'"),
        (b"Flags: real\n", b"Flags: double\n", "unknown flag 'double'"),
        (b"Flags: real\n", b"Flags: padded real\n", "unknown flag 'padded'"),
        (b"Flags: real\n", b"Flags: real complex\n", "exactly one of real, complex"),
        (b"Flags: real\n", b"Flags: real real\n", "exactly one of real, complex"),
        (b"Flags: real\n", b"Flags: unpadded\n", "exactly one of real, complex"),
        (b"Flags: real\n", b"Flags:\n", "exactly one of real, complex"),
    ],
    ids=["forward", "log", "double", "padded", "real-and-complex", "real-twice", "no-data-flag", "empty"],
)
def test_unknown_flag_fails(tmp_path, raw_bytes, old, new, fragment):
    path = write_variant(tmp_path, replace_first(raw_bytes, old, new))
    expect_error(path, fragment)


def test_unpadded_flag_reads(tmp_path, raw_bytes, simulation):
    # every vector of an analysis plot has the full length, so unpadded data keep the layout
    edited = replace_first(raw_bytes, b"Flags: real\n", b"Flags: real unpadded\n")
    plot = read_raw(write_variant(tmp_path, edited))[0]
    assert plot.flags == frozenset({"real", "unpadded"})
    expected = read_raw(simulation / RAW)[0]
    for name, values in expected.data.items():
        numpy.testing.assert_array_equal(plot.data[name], values)


@pytest.mark.parametrize(
    "pattern, fragment",
    [
        (rb"No\. Points:[^\n]*\n", "no 'No. Points' line"),
        (rb"No\. Variables:[^\n]*\n", "before 'No. Variables'"),
        (rb"Flags:[^\n]*\n", "no 'Flags' line"),
        (rb"Plotname:[^\n]*\n", "no 'Plotname' line"),
        (rb"Title:[^\n]*\n", "does not begin with a Title line"),
        (rb"Variables:\n", "unexpected header line"),
    ],
    ids=["points", "variables-count", "flags", "plotname", "title", "variables"],
)
def test_missing_header_line_fails(tmp_path, raw_bytes, pattern, fragment):
    edited = re.sub(pattern, b"", raw_bytes, count=1)
    assert edited != raw_bytes
    expect_error(write_variant(tmp_path, edited), fragment)


@pytest.mark.parametrize(
    "old, new, fragment",
    [
        (b"No. Points: ", b"No. Points: 2x", "unreadable number in 'No. Points: 2x"),
        (b"No. Variables: 7", b"No. Variables: seven", "unreadable number in 'No. Variables: seven'"),
        (b"No. Points: ", b"No. Points: -", "must be at least 1"),
        (b"\t1\tv(in)\tvoltage\n", b"\t1 v(in)\n", "variable 1 line is garbled"),
        (b"\t2\tv(mid)", b"\t7\tv(mid)", "variable 2 line is garbled"),
        (b"\t3\tv(out)", b"\t3\tv(in)", "trace 'v(in)' appears twice"),
        (b"\tv(out)\tvoltage", b"\tv(out)\tvoltage dims=3", "unsupported attribute 'dims=3'"),
        (b"Date:", b"Data:", "unexpected header line 'Data:"),
        (b"Plotname: Transient", b"Plotname: \xff", "is not text"),
        (b"Plotname:", b"Title:", "'Title' appears twice"),
    ],
    ids=[
        "points-text",
        "variables-text",
        "points-negative",
        "variable-fields",
        "variable-index",
        "duplicate-trace",
        "variable-dims",
        "unknown-key",
        "not-text",
        "repeated-key",
    ],
)
def test_garbled_header_fails(tmp_path, raw_bytes, old, new, fragment):
    path = write_variant(tmp_path, replace_first(raw_bytes, old, new))
    expect_error(path, fragment)


def test_non_finite_value_fails(tmp_path, raw_bytes):
    # the second value of the first point is v(in)
    start = raw_bytes.index(b"Binary:\n") + len(b"Binary:\n") + 8
    nan = numpy.array([numpy.nan]).tobytes()
    edited = raw_bytes[:start] + nan + raw_bytes[start + 8 :]
    expect_error(write_variant(tmp_path, edited), "trace 'v(in)' holds non-finite values")


def test_ascii_raw_file_fails(simulation):
    expect_error(simulation / ASCII_RAW, "ASCII raw file")


def test_missing_file_fails(tmp_path):
    expect_error(tmp_path / "absent.raw", "cannot read raw file")


def test_empty_file_fails(tmp_path):
    expect_error(write_variant(tmp_path, b""), "empty")


def test_not_a_raw_file_fails(tmp_path):
    expect_error(write_variant(tmp_path, b"* a deck, not a raw file\n"), "Title line")
