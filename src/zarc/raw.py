"""Binary raw file reader."""

from dataclasses import dataclass
from pathlib import Path

import numpy

# The flags ngspice 45 writes: real or complex, and unpadded under `set nopadding`.
DATA_FLAGS = ("real", "complex")
LAYOUT_FLAGS = ("unpadded",)

# Header keys ngspice 45 writes; Command and Option may repeat.
HEADER_KEYS = (
    "Title",
    "Date",
    "Command",
    "Plotname",
    "Flags",
    "No. Variables",
    "No. Points",
    "Dimensions",
    "Option",
    "Variables",
)
REQUIRED_KEYS = ("Title", "Plotname", "Flags", "No. Variables", "No. Points")
REPEATED_KEYS = ("Command", "Option")

# Display attributes ngspice may append to a variable line.
VARIABLE_ATTRIBUTES = ("min", "max", "color", "grid", "plot")


class RawError(Exception):
    """A raw file that cannot be read, or a trace it does not hold."""


@dataclass
class Plot:
    """One plot of a raw file: its header and one array per trace.

    Real plots hold float64 arrays; complex plots hold complex128 arrays for
    every trace, the scale included (its imaginary part is zero in the file).
    """

    title: str
    name: str
    flags: frozenset[str]
    variables: list[tuple[str, str]]
    data: dict[str, numpy.ndarray]
    path: Path

    def trace(self, name: str) -> numpy.ndarray:
        """Return the trace called name, compared without regard to case."""
        wanted = name.lower()
        for trace_name, values in self.data.items():
            if trace_name.lower() == wanted:
                return values

        available = ", ".join(self.data)
        raise RawError(
            f"{self.path}: plot '{self.name}' has no trace '{name}' "
            f"(traces: {available})"
        )


def read_raw(path: str | Path) -> list[Plot]:
    """Read every plot of a binary ngspice raw file, in file order."""
    path = Path(path)

    # read the whole file
    try:
        content = path.read_bytes()
    except OSError as error:
        raise RawError(f"{path}: cannot read raw file: {error.strerror}") from error
    if not content:
        raise RawError(f"{path}: raw file is empty")

    # read plot after plot
    plots = []
    offset = 0
    while offset < len(content):
        plot, offset = _read_plot(path, content, offset, len(plots) + 1)
        plots.append(plot)
    return plots


def _read_plot(path: Path, content: bytes, offset: int, number: int) -> tuple[Plot, int]:
    """Read the plot that starts at offset; return it and the offset after it."""
    where = f"{path}: plot {number}"
    header: dict[str, str] = {}
    variables: list[tuple[str, str]] = []

    # read the header
    while True:
        line, offset = _read_line(content, offset, where)
        if line == "Binary:":
            break
        if line == "Values:":
            raise RawError(
                f"{where}: ASCII raw file (Values: section); "
                "only binary raw files are read (set filetype=binary)"
            )

        key, separator, value = line.partition(":")
        if not header and key != "Title":
            raise RawError(f"{where}: header does not begin with a Title line: {line!r}")
        if not separator or key not in HEADER_KEYS:
            raise RawError(f"{where}: unexpected header line {line!r}")
        if key in REPEATED_KEYS:
            continue
        if key in header:
            raise RawError(f"{where}: header line {key!r} appears twice")
        header[key] = value.strip()

        if key == "Variables":
            if "No. Variables" not in header:
                raise RawError(f"{where}: Variables section comes before 'No. Variables'")
            count = _read_count(header, "No. Variables", where)
            for index in range(count):
                line, offset = _read_line(content, offset, where)
                variables.append(_parse_variable(line, index, where))

    # check the header
    for key in REQUIRED_KEYS:
        if key not in header:
            raise RawError(f"{where}: header has no '{key}' line")
    if "Variables" not in header:
        raise RawError(f"{where}: header has no 'Variables' section")
    if header["Variables"]:
        raise RawError(f"{where}: unexpected text after 'Variables:': {header['Variables']!r}")

    name = header["Plotname"]
    where = f"{path}: plot {number} ({name})"
    flags = _parse_flags(header["Flags"], where)
    points = _read_count(header, "No. Points", where)

    # check trace names are unique
    seen: set[str] = set()
    for variable_name, _ in variables:
        if variable_name.lower() in seen:
            raise RawError(f"{where}: trace '{variable_name}' appears twice")
        seen.add(variable_name.lower())

    # read the data block
    dtype = numpy.dtype(numpy.complex128 if "complex" in flags else numpy.float64)
    values = points * len(variables)
    size = values * dtype.itemsize
    remaining = len(content) - offset
    if size > remaining:
        raise RawError(
            f"{where}: 'No. Points: {points}' needs {size} bytes of data but only "
            f"{remaining} remain (truncated file or wrong point count)"
        )
    # ngspice writes doubles in host byte order, point by point.
    block = numpy.frombuffer(content, dtype=dtype, count=values, offset=offset)
    columns = block.reshape(points, len(variables)).T.copy()
    offset += size

    # check the data ends where a header or the file ends
    if offset < len(content) and not content.startswith(b"Title:", offset):
        raise RawError(
            f"{where}: the data of 'No. Points: {points}' is not followed by a plot "
            f"header or the end of the file (wrong point count or extra bytes)"
        )

    # check every value is a number
    data = {}
    for (variable_name, _), column in zip(variables, columns):
        if not numpy.isfinite(column).all():
            raise RawError(f"{where}: trace '{variable_name}' holds non-finite values")
        data[variable_name] = column

    plot = Plot(
        title=header["Title"],
        name=name,
        flags=flags,
        variables=variables,
        data=data,
        path=path,
    )
    return plot, offset


def _read_line(content: bytes, offset: int, where: str) -> tuple[str, int]:
    """Return the header line at offset and the offset after its newline."""
    end = content.find(b"\n", offset)
    if end < 0:
        raise RawError(f"{where}: file ends inside the header (truncated file)")

    try:
        line = content[offset:end].decode("utf-8")
    except UnicodeDecodeError as error:
        raise RawError(f"{where}: header line at byte {offset} is not text") from error
    return line, end + 1


def _read_count(header: dict[str, str], key: str, where: str) -> int:
    """Return the positive whole number of a header line."""
    text = header[key]
    try:
        count = int(text)
    except ValueError as error:
        raise RawError(f"{where}: unreadable number in '{key}: {text}'") from error
    if count <= 0:
        raise RawError(f"{where}: '{key}: {text}' must be at least 1")
    return count


def _parse_flags(text: str, where: str) -> frozenset[str]:
    """Return the flags of a Flags line, checked against what ngspice writes."""
    flags = text.split()
    for flag in flags:
        if flag not in DATA_FLAGS + LAYOUT_FLAGS:
            raise RawError(
                f"{where}: unknown flag '{flag}' in 'Flags: {text}' "
                f"(ngspice 45 writes {', '.join(DATA_FLAGS + LAYOUT_FLAGS)})"
            )

    data_flags = [flag for flag in flags if flag in DATA_FLAGS]
    if len(data_flags) != 1 or len(set(flags)) != len(flags):
        raise RawError(f"{where}: 'Flags: {text}' must hold exactly one of real, complex")
    return frozenset(flags)


def _parse_variable(line: str, index: int, where: str) -> tuple[str, str]:
    """Return the name and type of one line of the Variables section."""
    fields = line.split()
    if len(fields) < 3 or fields[0] != str(index):
        raise RawError(f"{where}: variable {index} line is garbled: {line!r}")

    # A variable with its own dims is shorter than the plot and breaks the fixed layout.
    for attribute in fields[3:]:
        key, separator, _ = attribute.partition("=")
        if not separator or key not in VARIABLE_ATTRIBUTES:
            raise RawError(
                f"{where}: variable {index} line has an unsupported attribute "
                f"{attribute!r}: {line!r}"
            )
    return fields[1], fields[2]
