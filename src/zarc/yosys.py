"""Yosys mapping check."""

import json
import os
import re
import shutil
import subprocess
from collections import Counter
from pathlib import Path
from string import Template

SCRIPT_NAME = "map.ys"
LOG_NAME = "yosys.log"
NETLIST_NAME = "mapped.json"

# the CI design maps in well under a second; a run this long has hung
TIMEOUT_SECONDS = 120

# The library is read with -lib, so that its cells are black boxes whose ports check
# knows. clockgate takes the enable off a register and puts the library's clock gate in
# front of it; techmap then splits the registers into one-bit cells, the only ones that
# dfflibmap maps.
SCRIPT = Template("""read_liberty -lib "$liberty"
read_verilog -icells "$design"
hierarchy -check -top $top
proc
opt
clockgate -liberty "$liberty"
techmap
opt_clean
dfflibmap -liberty "$liberty"
opt_clean
check -assert
write_json "$netlist"
""")

CELL_GROUP = re.compile(r'^\s*cell\s*\(\s*"?([^"\s)]+)"?\s*\)', re.MULTILINE)

# every Yosys warning, "Latch inferred" among them, starts with "Warning:"
FAILED_LINE = re.compile(r"Warning|ERROR")


class YosysError(Exception):
    pass


def library_cells(liberty: Path) -> set[str]:
    """The names of the cell groups of a Liberty file."""
    if not liberty.is_file():
        raise YosysError(f"{liberty}: no such Liberty file")
    cells = set(CELL_GROUP.findall(liberty.read_text()))
    if not cells:
        raise YosysError(f"{liberty}: no cell group found")
    return cells


def mapping_script(liberty: str, design: str, top: str) -> str:
    """The Yosys script that maps top of design onto the library's sequential cells."""
    return SCRIPT.substitute(liberty=liberty, design=design, top=top, netlist=NETLIST_NAME)


def check_log(text: str, source: str) -> None:
    """Fails on the first line of a Yosys log that holds a warning or an error."""
    for number, line in enumerate(text.splitlines(), start=1):
        if FAILED_LINE.search(line):
            raise YosysError(f"{source}:{number}: {line.strip()}")


def read_netlist(path: Path) -> dict:
    """A netlist that write_json wrote."""
    try:
        netlist = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as failure:
        raise YosysError(f"{path}: the mapped netlist cannot be read ({failure})") from failure
    if not isinstance(netlist, dict) or not isinstance(netlist.get("modules"), dict):
        raise YosysError(f"{path}: the mapped netlist has no modules")
    return netlist


def check_netlist(netlist: dict, cells: set[str], source: str) -> dict[str, int]:
    """Mapped cell counts by type; fails on an unmapped internal cell or a cell that the library does not define."""
    counts = Counter()
    for module_name, module in netlist["modules"].items():
        # the library's own cells are black-box modules of the netlist
        if module_name in cells:
            continue
        if not isinstance(module, dict) or not isinstance(module.get("cells"), dict):
            raise YosysError(f"{source}: module {module_name} has no cells list")

        for cell_name, cell in module["cells"].items():
            kind = cell.get("type") if isinstance(cell, dict) else None
            if not isinstance(kind, str):
                raise YosysError(f"{source}: cell {cell_name} of module {module_name} has no type")
            if kind.startswith("$"):
                raise YosysError(f"{source}: cell {cell_name} of module {module_name} is the unmapped internal cell {kind}")
            if kind not in cells:
                raise YosysError(f"{source}: cell {cell_name} of module {module_name} is {kind}, which the library does not define")
            counts[kind] += 1

    if not counts:
        raise YosysError(f"{source}: the mapped netlist holds no cell")
    return dict(sorted(counts.items()))


def first_error(text: str) -> str:
    """The first line of a Yosys output that holds ERROR, or its last line."""
    lines = text.splitlines()
    for number, line in enumerate(lines, start=1):
        if "ERROR" in line:
            return f"{number}: {line.strip()}"
    return lines[-1].strip() if lines else "no output"


def map_design(liberty: Path, design: Path, run: Path, top: str | None = None) -> dict[str, int]:
    """Map a design onto a library's cells in Yosys, in the folder run; returns the cell counts by type.

    top defaults to the design file's name without its suffix.
    """
    program = shutil.which("yosys")
    if program is None:
        raise YosysError("yosys is not on PATH")
    cells = library_cells(liberty)
    top = top or design.stem
    print(f"yosys: mapping {design} onto {liberty}", flush=True)

    # write the script with paths from the run folder
    run.mkdir(parents=True, exist_ok=True)
    folder = run.resolve()
    script = mapping_script(os.path.relpath(liberty.resolve(), folder), os.path.relpath(design.resolve(), folder), top)
    (run / SCRIPT_NAME).write_text(script)
    (run / NETLIST_NAME).unlink(missing_ok=True)
    (run / LOG_NAME).unlink(missing_ok=True)

    # run yosys
    log = run / LOG_NAME
    try:
        done = subprocess.run([program, "-q", "-l", LOG_NAME, SCRIPT_NAME], cwd=run, capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=TIMEOUT_SECONDS)
    except subprocess.TimeoutExpired as failure:
        raise YosysError(f"yosys on {run / SCRIPT_NAME} did not end within {TIMEOUT_SECONDS} s") from failure
    if done.returncode != 0:
        where = f"{log}:{first_error(log.read_text())}" if log.is_file() else f"its output: {first_error(done.stdout + done.stderr)}"
        raise YosysError(f"yosys on {run / SCRIPT_NAME} exited with {done.returncode}; {where}")

    # check the log and the mapped netlist
    if not log.is_file():
        raise YosysError(f"{log}: yosys wrote no log")
    check_log(log.read_text(), str(log))
    netlist_path = run / NETLIST_NAME
    counts = check_netlist(read_netlist(netlist_path), cells, str(netlist_path))
    print(f"yosys: wrote {netlist_path} and {log}", flush=True)
    return counts


def report_mapping(liberty: Path, design: Path, run: Path, top: str | None = None) -> int:
    """Map a design as map_design does and print its cell counts; the exit status of a command."""
    counts = map_design(liberty, design, run, top)
    for kind, count in counts.items():
        print(f"yosys: {count} {kind}")
    print(f"yosys: {sum(counts.values())} cells, every one a cell of {liberty}")
    return 0
