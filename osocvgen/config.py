# Library configuration

import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TEMP_RANGE = (-40.0, 125.0)
SECTIONS = ("merge", "writer", "verilog", "pincap", "accuracy", "refine", "three_state")


class ConfigError(Exception):
    pass


@dataclass
class Corner:
    name: str
    process: str
    liberty: str
    vdd: float
    temp: float

    @property
    def lib_name(self):
        return f"osocvgen__{self.name}_{_temp_tag(self.temp)}_{_volt_tag(self.vdd)}"


def _temp_tag(temp):
    value = int(round(temp))
    return f"n{abs(value):02d}C" if value < 0 else f"{value:03d}C"


def _volt_tag(vdd):
    whole = int(vdd)
    return f"{whole}v{int(round((vdd - whole) * 100)):02d}"


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")


def kit_name(path):
    """A kit file named from the PDK root (sky130A/libs.ref/...), so no view carries this machine's layout."""
    path = Path(path).resolve()
    for base in (pdk_root().resolve().parent, ROOT):
        try:
            return path.relative_to(base).as_posix()
        except ValueError:
            continue
    return path.name


def load(path=None):
    path = Path(path or ROOT / "config" / "library.toml")
    if not path.exists():
        raise ConfigError(f"configuration {path} not found")
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    corners = []
    for entry in data.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], entry["liberty"],
                            float(entry["vdd"]), float(entry["temp"]))
        except (KeyError, ValueError, TypeError) as err:
            raise ConfigError(f"corner entry {entry!r} is incomplete: {err}") from err
        if not TEMP_RANGE[0] <= corner.temp <= TEMP_RANGE[1]:
            raise ConfigError(
                f"corner {corner.name}: temperature {corner.temp:g} C lies outside "
                f"{TEMP_RANGE[0]:g} to {TEMP_RANGE[1]:g} C")
        corners.append(corner)
    if not corners:
        raise ConfigError(f"{path} lists no corner")
    data["corners"] = corners
    if not data.get("library", {}).get("cells"):
        raise ConfigError(f"{path} lists no cell")
    missing = [name for name in SECTIONS if not isinstance(data.get(name), dict)]
    if missing:
        raise ConfigError(f"{path} has no section {', '.join(missing)}")
    return data


def ci_cells(config):
    """The nominal sample that CI characterises afresh. Each must be a configured cell, and each cell of the
    Monte Carlo sample must be one of them, so that CI renders those decks from tables it made."""
    cells = config.get("ci", {}).get("cells")
    configured = config["library"]["cells"]
    if not isinstance(cells, list) or not cells or not all(isinstance(cell, str) for cell in cells):
        raise ConfigError("[ci] cells must list the cells that CI characterises")
    if len(set(cells)) != len(cells):
        raise ConfigError(f"[ci] cells names a cell twice: {cells}")
    unknown = sorted(set(cells) - set(configured))
    if unknown:
        raise ConfigError(f"[ci] cells names cells that are not configured: {', '.join(unknown)}")
    arcs = config.get("ci", {}).get("montecarlo_arcs", [])
    outside = sorted({str(key).split(":")[0] for key in arcs} - set(cells))
    if outside:
        raise ConfigError(f"[ci] montecarlo_arcs names cells outside [ci] cells: {', '.join(outside)}")
    return [cell for cell in configured if cell in cells]


def corner_by_name(config, name):
    for corner in config["corners"]:
        if corner.name == name:
            return corner
    raise ConfigError(f"corner {name} is not in the configuration")
