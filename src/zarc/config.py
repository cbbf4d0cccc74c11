"""Sign-off configurations."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

from zarc.kit import CORNERS


class ConfigError(Exception):
    pass


@dataclass(frozen=True)
class ConfigCorner:
    name: str
    process: str
    vdd: float
    temp: float
    lib: Path


@dataclass(frozen=True)
class Config:
    """What one signoff configuration judges: its cells, corners, limits, benches and rows."""

    name: str
    path: Path
    kit: str
    cells: tuple[str, ...]
    corners: tuple[ConfigCorner, ...]
    limits: dict
    benches: tuple[str, ...]
    specs: dict[str, dict]

    def corner(self, name: str) -> ConfigCorner:
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise ConfigError(f"{self.path}: configuration {self.name} has no corner '{name}'; it has {', '.join(c.name for c in self.corners)}")

    def bench_of(self, spec: str) -> str:
        """The bench whose figure a [[spec]] row judges."""
        return self.specs[spec]["figure"].split(".", 1)[0]


def _read_toml(path: Path) -> dict:
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise ConfigError(f"configuration file {path} does not exist") from None
    except tomllib.TOMLDecodeError as failure:
        raise ConfigError(f"{path}: {failure}") from None


def _merged(path: Path, root: Path) -> dict:
    """The file with every file it includes, lists of tables added together."""
    data = _read_toml(path)
    includes = data.pop("include", [])
    if isinstance(includes, str):
        includes = [includes]
    for name in includes:
        included = _merged(root / name, root)
        for key, value in included.items():
            if key not in data:
                data[key] = value
            elif isinstance(value, list) and isinstance(data[key], list):
                data[key] = value + data[key]
            else:
                raise ConfigError(f"{path}: key '{key}' is set both here and in {name}")
    return data


def load_config(path: Path | str, root: Path | str = ".") -> Config:
    """Read a configuration and its locked limits; paths are relative to the project's root."""
    root = Path(root)
    path = Path(path)
    data = _merged(root / path if not path.is_absolute() else path, root)

    # cells and corners
    try:
        cells = tuple(data["library"]["cells"])
        raw_corners = data["corner"]
        limits = dict(data["limits"])
    except KeyError as missing:
        raise ConfigError(f"{path}: no {missing} key") from None
    if not cells or len(set(cells)) != len(cells):
        raise ConfigError(f"{path}: [library] cells must name each cell once")

    corners = []
    for entry in raw_corners:
        name = entry.get("name")
        if name not in CORNERS:
            raise ConfigError(f"{path}: corner '{name}' is not one of zarc's corners {', '.join(CORNERS)}")
        libs = entry.get("lib", [])
        if len(libs) != 1:
            raise ConfigError(f"{path}: corner {name} names {len(libs)} lib files where zarc writes one")

        # the kit corner that zarc simulates must be the one that signoff simulates
        known = CORNERS[name]
        if (entry.get("process"), float(entry.get("vdd", -1)), float(entry.get("temp", -999))) != (known.process, known.vdd, known.temp):
            raise ConfigError(
                f"{path}: corner {name} is {entry.get('process')} {entry.get('vdd')} V {entry.get('temp')} C, "
                f"zarc's is {known.process} {known.vdd:g} V {known.temp:g} C"
            )
        corners.append(ConfigCorner(name, known.process, known.vdd, known.temp, Path(libs[0])))

    specs = {}
    for spec in data.get("spec", []):
        specs[spec["name"]] = spec
    benches = tuple(bench["name"] for bench in data.get("bench", []))
    return Config(data.get("name", path.stem), path, data.get("kit", ""), cells, tuple(corners), limits, benches, specs)
