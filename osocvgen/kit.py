# Kit step

import hashlib
import json
import os
import re
from pathlib import Path

from liberty.parser import parse_liberty

from . import config as cfg
from .config import kit_name
from .extract import extract
from .netlist import cut_netlist, netlist_devices

BUILD = cfg.ROOT / "build"
KIT_DIR = BUILD / "kit"

HEADER_TEXT = [
    "delay_model", "time_unit", "voltage_unit", "current_unit", "leakage_power_unit",
    "pulling_resistance_unit", "default_operating_conditions",
]
HEADER_NUMBER = [
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library", "nom_process", "nom_temperature", "nom_voltage",
]
TIME_UNITS = {"1ps": 1e-12, "10ps": 1e-11, "100ps": 1e-10, "1ns": 1e-9}
CAP_UNITS = {"ff": 1e-15, "pf": 1e-12}
TABLES = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]


class KitError(Exception):
    pass


def _text(value):
    return str(value).strip().strip('"')


def _number(name, value):
    try:
        return float(_text(value))
    except (TypeError, ValueError):
        raise KitError(f"header attribute {name} is not a number: {value!r}") from None


def _index(values):
    text = " ".join(_text(item) for item in values)
    try:
        return [float(item) for item in re.split(r"[,\s]+", text) if item]
    except ValueError:
        raise KitError(f"index line is not numeric: {text!r}") from None


def _cut_liberty(text, cells):
    """Return the library header and the groups of the named cells."""
    first = re.search(r"^\s*cell\s*\(", text, re.M)
    if not first:
        raise KitError("the Liberty file holds no cell group")
    parts = [text[:first.start()]]
    for cell in cells:
        match = re.search(r'^\s*cell\s*\(\s*"?%s"?\s*\)' % re.escape(cell), text, re.M)
        if not match:
            raise KitError(f"cell {cell} is not in the kit's Liberty")
        depth, pos = 0, text.index("{", match.end())
        for pos in range(pos, len(text)):
            if text[pos] == "{":
                depth += 1
            elif text[pos] == "}":
                depth -= 1
                if depth == 0:
                    break
        parts.append(text[match.start():pos + 1])
    parts.append("}\n")
    return "\n".join(parts)


def parse_header(library):
    header = {}
    for name in HEADER_TEXT:
        if library[name] is None:
            raise KitError(f"header attribute {name} is missing")
        header[name] = _text(library[name])
    for name in HEADER_NUMBER:
        if library[name] is None:
            raise KitError(f"header attribute {name} is missing")
        header[name] = _number(name, library[name])
    for name in HEADER_NUMBER:
        if name.endswith("_pct_rise") or name.endswith("_pct_fall"):
            if not 0.0 < header[name] < 100.0:
                raise KitError(f"header attribute {name} = {header[name]} is not a percentage")
    if not header["slew_derate_from_library"] > 0.0:
        raise KitError("header attribute slew_derate_from_library must be positive")
    if header["time_unit"] not in TIME_UNITS:
        raise KitError(f"header attribute time_unit {header['time_unit']!r} is not understood")
    cap = library["capacitive_load_unit"]
    if not isinstance(cap, list) or len(cap) != 2 or _text(cap[1]).lower() not in CAP_UNITS:
        raise KitError(f"header attribute capacitive_load_unit {cap!r} is not understood")
    header["capacitive_load_unit"] = [_number("capacitive_load_unit", cap[0]), _text(cap[1])]
    header["time_scale"] = TIME_UNITS[header["time_unit"]]
    header["cap_scale"] = header["capacitive_load_unit"][0] * CAP_UNITS[_text(cap[1]).lower()]

    conditions = {}
    for group in library.get_groups("operating_conditions"):
        name = _text(group.args[0])
        conditions[name] = {key: _number(key, group[key]) for key in ("voltage", "process", "temperature")}
        conditions[name]["tree_type"] = _text(group["tree_type"] or "balanced_tree")
    if header["default_operating_conditions"] not in conditions:
        raise KitError("the default operating condition has no operating_conditions group")
    header["operating_conditions"] = conditions
    voltage_map = {}
    for attribute in library.attributes:
        if attribute.name == "voltage_map":
            args = attribute.value
            voltage_map[_text(args[0])] = _number("voltage_map", args[1])
    if not voltage_map:
        raise KitError("header attribute voltage_map is missing")
    header["voltage_map"] = voltage_map
    return header


def parse_cell(group):
    """Pins, directions and the index grids of each output pin."""
    cell = {"name": _text(group.args[0]), "pins": {}, "pg_pins": {}, "grids": {}}
    for pg in group.get_groups("pg_pin"):
        cell["pg_pins"][_text(pg.args[0])] = {
            "pg_type": _text(pg["pg_type"]), "voltage_name": _text(pg["voltage_name"])}
    for pin in group.get_groups("pin"):
        name = _text(pin.args[0])
        cell["pins"][name] = {"direction": _text(pin["direction"])}
        grids = {}
        for timing in pin.get_groups("timing"):
            related = _text(timing["related_pin"])
            for table in TABLES:
                for found in timing.get_groups(table):
                    # scalar tables (a disable arc's transitions) have no grid
                    if found["index_1"] is None and found["index_2"] is None:
                        continue
                    pair = (tuple(_index(found["index_1"])), tuple(_index(found["index_2"])))
                    grids.setdefault(related, set()).add(pair)
        if grids:
            all_pairs = set().union(*grids.values())
            if len(all_pairs) != 1:
                raise KitError(f"{cell['name']} pin {name}: tables disagree on their index grid")
            index_1, index_2 = next(iter(all_pairs))
            cell["grids"][name] = {"index_1": list(index_1), "index_2": list(index_2)}
    return cell


def parse_library(path):
    try:
        return parse_liberty(Path(path).read_text())
    except FileNotFoundError:
        raise KitError(f"{path} not found") from None
    except Exception as err:
        raise KitError(f"{path}: the Liberty parser failed: {err}") from None


def read_cell_group(path, cell, library=None):
    """One cell's group of a Liberty file, with the library, its time unit and its time and capacitance scales.

    A library that the caller has parsed already is passed as library, so that a file is parsed once for all
    of its cells."""
    if library is None:
        library = parse_library(path)
    time_unit = _text(library["time_unit"])
    cap = library["capacitive_load_unit"]
    try:
        scales = {"time": TIME_UNITS[time_unit], "cap": _number("capacitive_load_unit", cap[0])
                  * CAP_UNITS[_text(cap[1]).lower()]}
    except (TypeError, IndexError, KeyError, KitError):
        raise KitError(f"{path}: time_unit or capacitive_load_unit is missing or not understood") from None
    cells = [g for g in library.get_groups("cell") if _text(g.args[0]) == cell]
    if len(cells) != 1:
        raise KitError(f"{path} holds {len(cells)} cells named {cell}")
    return library, cells[0], time_unit, scales


def _file_key(*paths):
    digest = hashlib.sha256()
    for path in paths:
        stat = Path(path).stat()
        digest.update(f"{path}:{stat.st_size}:{stat.st_mtime_ns}".encode())
    return digest.hexdigest()


def read_kit_liberty(corner, cells, kit_dir=KIT_DIR, liberty_path=None):
    """Parse header and grids of the shipped Liberty, cached under build/kit."""
    liberty_path = Path(liberty_path or cfg.pdk_root() / "libs.ref/sky130_fd_sc_hd/lib" / corner.liberty)
    if not liberty_path.exists():
        raise KitError(f"shipped Liberty {liberty_path} not found")
    key = _file_key(liberty_path) + ":" + ",".join(sorted(cells))
    # one cache for each cell set, because the flow, the Monte Carlo step and the tests ask for different sets
    cells_tag = hashlib.sha256(",".join(sorted(cells)).encode()).hexdigest()[:12]
    cache = Path(kit_dir) / f"liberty_{corner.name}_{cells_tag}.json"
    if cache.exists():
        data = json.loads(cache.read_text())
        if data.get("key") == key:
            return dict(data, source=kit_name(liberty_path))
    text = liberty_path.read_text()
    try:
        library = parse_liberty(_cut_liberty(text, cells))
    except KitError:
        raise
    except Exception as err:
        raise KitError(f"{liberty_path}: the Liberty parser failed: {err}") from None
    header = parse_header(library)
    parsed = {}
    for group in library.get_groups("cell"):
        cell = parse_cell(group)
        parsed[cell["name"]] = cell
    data = {"key": key, "header": header, "cells": parsed}
    cache.parent.mkdir(parents=True, exist_ok=True)
    tmp = cache.with_name(f"{cache.name}.{os.getpid()}.tmp")
    tmp.write_text(json.dumps(data, indent=1))
    os.replace(tmp, cache)
    return dict(data, source=kit_name(liberty_path))


def cell_area(cell, lef_path=None):
    """Cell area from the kit's LEF SIZE line, in square microns."""
    lef_path = Path(lef_path or cfg.pdk_root() / "libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef")
    text = lef_path.read_text()
    match = re.search(r"^MACRO %s\s*$(.*?)^END %s" % (re.escape(cell), re.escape(cell)), text, re.M | re.S)
    if not match:
        raise KitError(f"cell {cell} is not in the kit's LEF")
    size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", match.group(1))
    if not size:
        raise KitError(f"cell {cell} has no SIZE in the kit's LEF")
    return round(float(size.group(1)) * float(size.group(2)), 6)


def _split_subckts(text):
    blocks = {}
    for match in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends[^\n]*\n", text, re.M | re.S):
        blocks[match.group(1)] = match.group(0)
    return blocks


def _bin_range(model_text):
    values = {}
    for key in ("lmin", "lmax", "wmin", "wmax"):
        match = re.search(r"\b%s\s*=\s*([-+\d.eE]+)" % key, model_text)
        if not match:
            return None
        values[key] = float(match.group(1))
    return values


def _covers(limits, width, length):
    slack = 1e-12
    return (limits["lmin"] - slack <= length <= limits["lmax"] + slack
            and limits["wmin"] - slack <= width <= limits["wmax"] + slack)


def _bins(block):
    """The .model cards of a device subcircuit, each with its name and size range."""
    cards = []
    for card in re.split(r"(?=^\.model\s)", block, flags=re.M)[1:]:
        end = re.search(r"^\.ends", card, re.M)
        if end:
            card = card[:end.start()]
        cards.append((card.split()[1], _bin_range(card), card))
    return cards


def _covering(cards, width, length):
    """Names of the bins that cover one W and L (two where it lies on a bin edge)."""
    names = tuple(name for name, limits, _ in cards if limits is not None and _covers(limits, width, length))
    if not names:
        raise KitError(f"no model bin covers W={width * 1e6:.3f}u L={length * 1e6:.3f}u")
    return names


def trim_subckt(block, sizes):
    """Keep only the .model bins of a device subcircuit that cover the sizes."""
    cards = _bins(block)
    keep = {name for width, length in sizes for name in _covering(cards, width, length)}
    head = re.split(r"(?=^\.model\s)", block, flags=re.M)[0]
    end = re.search(r"^\.ends[^\n]*\n?", block, re.M)
    tail = end.group(0) if end else ".ends\n"
    kept = [card for name, limits, card in cards if limits is None or name in keep]
    return head + "".join(kept) + tail


def _lib_section(text, section):
    match = re.search(r"^\.lib\s+%s\s*$(.*?)^\.endl" % re.escape(section), text, re.M | re.S)
    if not match:
        raise KitError(f"model library has no section {section}")
    return match.group(1)


def _combined(combined=None):
    combined = Path(combined or cfg.pdk_root() / "libs.tech/combined")
    library = combined / "sky130.lib.spice"
    if not library.exists():
        raise KitError(f"model library {library} not found")
    return combined, library


def _needed(netlists):
    needed = {}
    for netlist in netlists:
        for model, width, length in netlist_devices(netlist):
            needed.setdefault(model, set()).add((width, length))
    return needed


def _fet_blocks(section, combined):
    """Device subcircuits that one corner section of the combined library includes."""
    body = _lib_section((combined / "sky130.lib.spice").read_text(), section)
    params, fet_blocks = [], None
    for line in body.splitlines():
        stripped = line.strip()
        if stripped.startswith(".param"):
            params.append(stripped)
            continue
        match = re.match(r"\.include\s+\"?([^\"\s]+)\"?", stripped)
        if not match:
            continue
        include = match.group(1)
        if include.startswith("continuous/parameters_") or include == "continuous/models_global.spice":
            params.append((combined / include).read_text())
        elif include == "continuous/models_fet.spice":
            fet_blocks = _split_subckts((combined / include).read_text())
    if fet_blocks is None:
        raise KitError(f"section {section} includes no FET models")
    return params, fet_blocks


def _used_bins(needed, fet_blocks):
    found = {}
    for model, sizes in sorted(needed.items()):
        if model not in fet_blocks:
            raise KitError(f"device {model} is not in the FET models")
        cards = _bins(fet_blocks[model])
        for width, length in sorted(sizes):
            found.setdefault((model, _covering(cards, width, length)), (width, length))
    return [(model, names, width, length) for (model, names), (width, length) in sorted(found.items())]


def used_bins(section, netlists, combined=None):
    """(device, bins, W, L) for every set of model bins the netlists use, with the first size found in it."""
    combined, _ = _combined(combined)
    return _used_bins(_needed(netlists), _fet_blocks(section, combined)[1])


def short_name(cell):
    return cell.split("__", 1)[-1]


def trim_models(section, netlists, kit_dir=KIT_DIR, combined=None):
    """Write one corner's parameters and only the device bins that a set of cells needs.

    netlists maps each cell of the set to its netlist. The copy is named by the sorted cell names, so
    a deck that holds those cells includes exactly this one copy, and a change to one cell's devices
    touches only the copies of the sets that hold it.
    """
    if not netlists:
        raise KitError("a trimmed model copy needs at least one cell")
    combined, library = _combined(combined)
    needed = _needed(netlists.values())
    params, fet_blocks = _fet_blocks(section, combined)
    cells = sorted(netlists)

    lines = [f"* trimmed from {kit_name(library)} section {section}",
             "* cells: " + " ".join(cells),
             "* device subcircuits: " + " ".join(sorted(needed))]
    lines += [f"* bin {model} {' '.join(names)} W={width * 1e6:g}u L={length * 1e6:g}u"
              for model, names, width, length in _used_bins(needed, fet_blocks)]
    lines += params
    for model in sorted(needed):
        lines.append(trim_subckt(fet_blocks[model], sorted(needed[model])))

    out = Path(kit_dir) / "models" / section / ("+".join(short_name(cell) for cell in cells) + ".spice")
    out.parent.mkdir(parents=True, exist_ok=True)
    text = "\n".join(lines) + "\n"
    if not out.exists() or out.read_text() != text:
        out.write_text(text)
    return out


def whole_models(section, combined=None):
    combined = Path(combined or cfg.pdk_root() / "libs.tech/combined")
    return f'.lib "{combined / "sky130.lib.spice"}" {section}'


def prepare(corner, cells, kit_dir=KIT_DIR, extracted=()):
    """Run the kit step for one corner: Liberty data, netlists and one trimmed model copy per cell.

    The cells in extracted are simulated on the project's own extraction of their layout.
    """
    liberty = read_kit_liberty(corner, cells, kit_dir)
    netlists = {cell: extract(cell) if cell in extracted else cut_netlist(cell, kit_dir) for cell in cells}
    models = {cell: str(trim_models(corner.process, {cell: netlists[cell]}, kit_dir)) for cell in cells}
    return {"liberty": liberty, "netlists": {k: str(v) for k, v in netlists.items()}, "models": models,
            "section": corner.process, "kit_dir": str(kit_dir)}


def models_for(prepared, cells):
    """The one trimmed copy for a deck that holds several prepared cells."""
    cells = sorted(set(cells))
    if len(cells) == 1:
        return prepared["models"][cells[0]]
    netlists = {cell: prepared["netlists"][cell] for cell in cells}
    return str(trim_models(prepared["section"], netlists, prepared["kit_dir"]))
