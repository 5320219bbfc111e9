# Netlist reading

import re
from pathlib import Path

from . import config as cfg

KIT_DIR = cfg.ROOT / "build" / "kit"
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class NetlistError(Exception):
    pass


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.strip().lower())
    if not match:
        raise NetlistError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2) or "", 1.0)


def cut_netlist(cell, kit_dir=KIT_DIR, spice_path=None):
    """Copy one cell's subcircuit out of the kit netlist."""
    spice_path = Path(spice_path or cfg.pdk_root() / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    if not spice_path.exists():
        raise NetlistError(f"kit netlist {spice_path} not found")
    text = spice_path.read_text()
    match = re.search(r"^\.subckt\s+%s\s.*?^\.ends.*?$" % re.escape(cell), text, re.M | re.S | re.I)
    if not match:
        raise NetlistError(f"cell {cell} has no subcircuit in {spice_path}")
    out = Path(kit_dir) / "netlists" / f"{cell}.spice"
    out.parent.mkdir(parents=True, exist_ok=True)
    body = f"* {cell} cut from {cfg.kit_name(spice_path)}\n{match.group(0)}\n"
    if not out.exists() or out.read_text() != body:
        out.write_text(body)
    return out


def netlist_ports(path):
    text = Path(path).read_text()
    match = re.search(r"^\.subckt\s+(\S+)\s+(.*)$", text, re.M | re.I)
    if not match:
        raise NetlistError(f"{path} holds no subcircuit")
    return match.group(1), match.group(2).split()


def device_size(path, fields):
    """(model, w, l) of one device line's fields, in metres with the kit's 1u scale, or None for no transistor."""
    model = next((f for f in fields if f.startswith("sky130_fd_pr__")), None)
    if model is None:
        return None
    params = dict(f.split("=", 1) for f in fields if "=" in f)
    try:
        return model, spice_number(params["w"]) * 1e-6, spice_number(params["l"]) * 1e-6
    except KeyError:
        raise NetlistError(f"{path}: device without w or l: {' '.join(fields)}") from None
    except NetlistError as err:
        raise NetlistError(f"{path}: device {fields[0]}: {err}") from None


def netlist_devices(path):
    """(model, w, l) of each transistor, in metres, with the kit's 1u scale."""
    devices = []
    for line in Path(path).read_text().splitlines():
        if line[:1].upper() == "X":
            size = device_size(path, line.split())
            if size is not None:
                devices.append(size)
    return devices
