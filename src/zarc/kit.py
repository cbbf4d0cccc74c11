"""Process kit files and thresholds."""

import os
import re
from dataclasses import dataclass
from pathlib import Path

from zarc.thresholds import THRESHOLD_KEYS, Thresholds


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    kit_liberty: str

    @property
    def library_name(self) -> str:
        """Library name in the kit's pattern, e.g. tt_025C_1v80."""
        return self.kit_liberty.split("__", 1)[1]


# corners of the architecture's corner table
CORNERS = {
    "tt": Corner("tt", "tt", 1.80, 25.0, "sky130_fd_sc_hd__tt_025C_1v80"),
    "ss": Corner("ss", "ss", 1.60, 100.0, "sky130_fd_sc_hd__ss_100C_1v60"),
    "ff": Corner("ff", "ff", 1.95, -40.0, "sky130_fd_sc_hd__ff_n40C_1v95"),
}

KITS = {"sky130hd": ("sky130A", "sky130_fd_sc_hd")}


@dataclass(frozen=True)
class Kit:
    name: str
    root: Path
    library: str
    corner: Corner

    @property
    def models(self) -> Path:
        return self.root / "libs.tech" / "combined" / "sky130.lib.spice"

    @property
    def netlist(self) -> Path:
        return self.root / "libs.ref" / self.library / "spice" / f"{self.library}.spice"

    @property
    def liberty(self) -> Path:
        return self.root / "libs.ref" / self.library / "lib" / f"{self.corner.kit_liberty}.lib"

    @property
    def cell_lef(self) -> Path:
        return self.root / "libs.ref" / self.library / "lef" / f"{self.library}.lef"

    @property
    def technology_lef(self) -> Path:
        return self.root / "libs.ref" / self.library / "techlef" / f"{self.library}__nom.tlef"

    def thresholds(self) -> Thresholds:
        return read_thresholds(self.liberty)

    def model_lines(self) -> str:
        """The lines of the models file's section of this corner's process, each file by its absolute path."""
        return model_section(self.models, self.corner.process)


def load_kit(name: str = "sky130hd", corner: str = "tt", pdk_root: str | None = None) -> Kit:
    """Find the kit's files for a corner; every file must exist."""
    if name not in KITS:
        raise KitError(f"unknown kit '{name}': zarc knows {', '.join(sorted(KITS))}")
    if corner not in CORNERS:
        raise KitError(f"unknown corner '{corner}' of kit '{name}': zarc knows {', '.join(CORNERS)}")
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError(f"kit '{name}': PDK_ROOT is not set")

    variant, library = KITS[name]
    kit = Kit(name, Path(pdk_root) / variant, library, CORNERS[corner])

    # check every file
    for path in (kit.models, kit.netlist, kit.liberty, kit.cell_lef, kit.technology_lef):
        if not path.is_file():
            raise KitError(f"kit '{name}' at corner '{corner}': missing file {path}")
    return kit


# lines that a process section of the models file may hold
SECTION_LINE = re.compile(r"^\s*(\*.*|\+.*|\.param\b.*|\.options?\b.*|)$", re.IGNORECASE)
SECTION_INCLUDE = re.compile(r'^\s*\.inc(?:lude)?\s+"?([^"\s]+)"?\s*$', re.IGNORECASE)
_sections: dict[tuple[str, str], str] = {}


def model_section(path: Path | str, process: str) -> str:
    """The section of a process in a models file, its included files named by absolute path.

    ngspice 45 reads the files of every section of a .lib file before it takes the
    one named, about 10 s of a core for sky130's combined models, while the lines of
    one section alone load in under a second and give the same results. A section
    may hold only comments, parameters, options and includes.
    """
    path = Path(path)
    key = (str(path), process)
    if key in _sections:
        return _sections[key]
    if not path.is_file():
        raise KitError(f"models file {path} does not exist")

    # find the section
    lines = path.read_text().splitlines()
    opening = re.compile(r"^\s*\.lib\s+" + re.escape(process) + r"\s*$", re.IGNORECASE)
    closing = re.compile(r"^\s*\.endl\b", re.IGNORECASE)
    starts = [number for number, line in enumerate(lines) if opening.match(line)]
    if len(starts) != 1:
        raise KitError(f"{path}: {len(starts)} sections named {process}, where one was expected")
    ends = [number for number in range(starts[0] + 1, len(lines)) if closing.match(lines[number])]
    if not ends:
        raise KitError(f"{path}: the section {process} has no .endl")

    # name each included file by its absolute path
    kept = [f"* the {process} section of {path}"]
    for number in range(starts[0] + 1, ends[0]):
        line = lines[number]
        include = SECTION_INCLUDE.match(line)
        if include:
            included = Path(include.group(1))
            included = included if included.is_absolute() else path.parent / included
            if not included.is_file():
                raise KitError(f"{path}, line {number + 1}: the included file {included} does not exist")
            kept.append(f'.include "{included}"')
        elif SECTION_LINE.match(line):
            kept.append(line)
        else:
            raise KitError(f"{path}, line {number + 1}: the section {process} holds a line zarc cannot take: {line.strip()}")
    _sections[key] = "\n".join(kept)
    return _sections[key]


def liberty_header(text: str, source: str) -> dict[str, str]:
    """Simple attributes of the library group, up to its first cell."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    first_cell = re.search(r"^\s*cell\s*\(", text, re.MULTILINE)
    header = text[: first_cell.start()] if first_cell else text
    attributes: dict[str, str] = {}
    depth = 0
    for line in header.splitlines():
        stripped = line.strip()
        match = re.match(r"^([A-Za-z_][A-Za-z0-9_]*)\s*:\s*(.*?)\s*;?\s*$", stripped)
        if match and depth == 1:
            attributes[match.group(1)] = match.group(2).strip('"')
        depth += stripped.count("{") - stripped.count("}")
    if not attributes:
        raise KitError(f"{source}: no library header found")
    return attributes


def read_thresholds(liberty: Path | str) -> Thresholds:
    """The nine threshold keys from a Liberty header; a missing or garbled key is an error."""
    path = Path(liberty)
    if not path.is_file():
        raise KitError(f"Liberty file {path} does not exist")
    attributes = liberty_header(path.read_text(), str(path))

    values = {}
    for key in THRESHOLD_KEYS:
        if key not in attributes:
            raise KitError(f"{path}: header lacks {key}")
        try:
            value = float(attributes[key])
        except ValueError:
            raise KitError(f"{path}: {key} has the unreadable value '{attributes[key]}'") from None
        limit = 10.0 if key == "slew_derate_from_library" else 100.0
        if not 0.0 < value <= limit:
            raise KitError(f"{path}: {key} = {value} lies outside (0, {limit:g}]")
        values[key] = value

    for edge in ("rise", "fall"):
        lower, upper = values[f"slew_lower_threshold_pct_{edge}"], values[f"slew_upper_threshold_pct_{edge}"]
        if lower >= upper:
            raise KitError(f"{path}: slew_lower_threshold_pct_{edge} {lower} is not below the upper {upper}")
    return Thresholds(**values, source=str(path))


def cell_group(text: str, cell: str, source: str) -> str:
    """The text of one cell group of a Liberty file."""
    match = re.search(r'^\s*cell\s*\(\s*"?' + re.escape(cell) + r'"?\s*\)\s*\{', text, re.MULTILINE)
    if not match:
        raise KitError(f"{source}: no cell {cell}")
    return _group_body(text, match.end(), source)


def _group_body(text: str, start: int, source: str) -> str:
    depth = 1
    for position in range(start, len(text)):
        if text[position] == "{":
            depth += 1
        elif text[position] == "}":
            depth -= 1
            if depth == 0:
                return text[start:position]
    raise KitError(f"{source}: unbalanced braces after offset {start}")


def _subgroups(text: str, kind: str, source: str) -> list[tuple[str, str]]:
    """Name and body of each direct group of a kind, such as pin or timing."""
    groups = []
    for match in re.finditer(r"\b" + kind + r'\s*\(\s*"?([^")]*)"?\s*\)\s*\{', text):
        groups.append((match.group(1), _group_body(text, match.end(), source)))
    return groups


def _numbers(text: str, source: str) -> list[float]:
    try:
        return [float(value) for value in text.replace('"', "").split(",")]
    except ValueError:
        raise KitError(f"{source}: unreadable index '{text}'") from None


@dataclass(frozen=True)
class KitArc:
    """What the kit's Liberty says of an arc's index and its output pin's limits."""

    input_slews: tuple[float, ...]
    loads: tuple[float, ...]
    max_capacitance: float
    max_transition: float


def read_kit_arc(kit: Kit, cell: str, pin: str, related_pin: str) -> KitArc:
    """The index of the kit's cell_rise table of an arc, and its pin's limits."""
    source = str(kit.liberty)
    body = cell_group(kit.liberty.read_text(), cell, source)
    for name, pin_body in _subgroups(body, "pin", source):
        if name != pin:
            continue
        for _, timing in _subgroups(pin_body, "timing", source):
            if not re.search(r'related_pin\s*:\s*"' + re.escape(related_pin) + '"', timing):
                continue
            table = re.search(r"cell_rise\s*\([^)]*\)\s*\{", timing)
            if not table:
                continue
            table_body = _group_body(timing, table.end(), source)
            index_1 = re.search(r'index_1\s*\(\s*"([^"]*)"', table_body)
            index_2 = re.search(r'index_2\s*\(\s*"([^"]*)"', table_body)
            max_capacitance = re.search(r"max_capacitance\s*:\s*([0-9.eE+-]+)", pin_body)
            max_transition = re.search(r"max_transition\s*:\s*([0-9.eE+-]+)", pin_body)
            if not (index_1 and index_2 and max_capacitance and max_transition):
                raise KitError(f"{source}: {cell} {related_pin} to {pin} lacks an index or a pin limit")
            return KitArc(
                tuple(_numbers(index_1.group(1), source)),
                tuple(_numbers(index_2.group(1), source)),
                float(max_capacitance.group(1)),
                float(max_transition.group(1)),
            )
    raise KitError(f"{source}: {cell} has no timing arc {related_pin} to {pin}")


def read_constraint_index(kit: Kit) -> tuple[float, ...]:
    """The kit's 3-point constraint index, from its template."""
    text = kit.liberty.read_text()
    match = re.search(r'lu_table_template\s*\(\s*"?constraint_3_0_1"?\s*\)\s*\{', text)
    if not match:
        raise KitError(f"{kit.liberty}: no constraint template")
    body = _group_body(text, match.end(), str(kit.liberty))
    index = re.search(r'index_1\s*\(\s*"([^"]*)"', body)
    if not index:
        raise KitError(f"{kit.liberty}: constraint template lacks index_1")
    return tuple(_numbers(index.group(1), str(kit.liberty)))


def read_cell_size(kit: Kit, cell: str) -> tuple[float, float]:
    """Width and height of a cell's LEF macro, in um."""
    text = kit.cell_lef.read_text()
    match = re.search(r"^MACRO\s+" + re.escape(cell) + r"\s*$(.*?)^END\s+" + re.escape(cell), text, re.MULTILINE | re.DOTALL)
    if not match:
        raise KitError(f"{kit.cell_lef}: no macro {cell}")
    size = re.search(r"SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", match.group(1))
    if not size:
        raise KitError(f"{kit.cell_lef}: macro {cell} has no SIZE")
    return float(size.group(1)), float(size.group(2))


def read_subcircuit_ports(kit: Kit, cell: str) -> list[str]:
    """Port order of a cell's subcircuit in the kit's netlist."""
    for line in kit.netlist.read_text().splitlines():
        fields = line.split()
        if len(fields) > 2 and fields[0].lower() == ".subckt" and fields[1] == cell:
            return fields[2:]
    raise KitError(f"{kit.netlist}: no subcircuit {cell}")
