"""Import order of the package."""

import ast
import sys
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parents[1] / "src" / "zarc"

# floors from the bottom up; a module imports from its own package or from a lower floor
FLOORS = [
    ["zarc.thresholds", "zarc.raw", "zarc.cells"],
    ["zarc.kit", "zarc.runner"],
    ["zarc.config", "zarc.stimulus"],
    ["zarc.pending", "zarc.measure"],
    ["zarc.wire"],
    ["zarc.cases"],
    ["zarc.csm", "zarc.liberty"],
    ["zarc.baseline", "zarc.export", "zarc.report", "zarc.yosys"],
    ["zarc.ring"],
    ["zarc.bench"],
    ["zarc.cli"],
]


def unit(module: str) -> str:
    """The floor entry that holds a module: its package below zarc, or the module itself."""
    parts = module.split(".")
    return ".".join(parts[:2])


def floor(module: str) -> int:
    name = unit(module)
    for number, names in enumerate(FLOORS):
        if name in names:
            return number
    raise LookupError(f"{module} stands on no floor of the layout")


def module_name(path: Path) -> str:
    parts = path.relative_to(PACKAGE.parent).with_suffix("").parts
    if parts[-1] == "__init__":
        parts = parts[:-1]
    return ".".join(parts)


def imports(path: Path) -> list[tuple[int, str]]:
    """Every zarc module that a file imports, with its line, at any depth of the file."""
    found = []
    for node in ast.walk(ast.parse(path.read_text(), str(path))):
        if isinstance(node, ast.ImportFrom) and node.module and node.module.split(".")[0] == "zarc":
            if node.module == "zarc" or len(node.module.split(".")) == 2 and (PACKAGE / node.module.split(".")[1]).is_dir():
                found += [(node.lineno, f"{node.module}.{alias.name}") for alias in node.names]
            else:
                found.append((node.lineno, node.module))
        elif isinstance(node, ast.Import):
            found += [(node.lineno, alias.name) for alias in node.names if alias.name.split(".")[0] == "zarc"]
    return found


def upward_imports(path: Path) -> list[str]:
    """Imports of a file that reach a higher floor, or a package of its own floor other than its own."""
    source = module_name(path)
    problems = []
    for line, target in imports(path):
        if unit(target) == unit(source):
            continue
        if floor(target) >= floor(source):
            problems.append(f"{path.relative_to(PACKAGE.parent)}:{line} {source} imports {target}, which sits at floor {floor(target)}, not below its own {floor(source)}")
    return problems


def package_files() -> list[Path]:
    return sorted(path for path in PACKAGE.rglob("*.py") if path.name != "__init__.py" or path.parent != PACKAGE)


def test_every_module_stands_on_a_floor():
    for path in package_files():
        name = module_name(path)
        print(name, floor(name))


def test_no_module_imports_one_above_it():
    problems = [problem for path in package_files() for problem in upward_imports(path)]
    print("\n".join(problems) or f"{len(package_files())} modules import downward only")
    assert not problems


def test_an_upward_import_is_found(tmp_path, monkeypatch):
    monkeypatch.setattr(sys.modules[__name__], "PACKAGE", tmp_path / "zarc")
    (tmp_path / "zarc" / "csm").mkdir(parents=True)
    (tmp_path / "zarc" / "bench").mkdir()
    upward = tmp_path / "zarc" / "csm" / "middle.py"
    upward.write_text('"""A middle."""\n\nfrom zarc.bench.stages import run_stages\n')
    downward = tmp_path / "zarc" / "bench" / "stages.py"
    downward.write_text('"""A bench."""\n\nfrom zarc.csm.middle import middle_table\n')
    problems = upward_imports(upward)
    print(problems)
    assert len(problems) == 1 and "zarc.csm.middle imports zarc.bench.stages" in problems[0]
    assert upward_imports(downward) == []


def test_an_import_across_one_floor_is_found(tmp_path, monkeypatch):
    monkeypatch.setattr(sys.modules[__name__], "PACKAGE", tmp_path / "zarc")
    (tmp_path / "zarc" / "csm").mkdir(parents=True)
    across = tmp_path / "zarc" / "csm" / "fit.py"
    across.write_text('"""A fit."""\n\ndef ramps():\n    from zarc.liberty.stimulus import arc_decks\n')
    problems = upward_imports(across)
    print(problems)
    assert len(problems) == 1 and ":4 " in problems[0]


def test_a_module_on_no_floor_fails():
    with pytest.raises(LookupError, match="zarc.nokit"):
        floor("zarc.nokit.reader")
