# AOCV and POCV file reader

import re
from pathlib import Path

ARC = r"^# arc (\S+)->(\S+) when (\S+)(?: (enable|disable) composed)? "
ARC_AOCV = re.compile(ARC + r"(rise|fall) (late|early): (.+)$")
ARC_POCV = re.compile(ARC + r"(rise|fall): (\S+)$")
AOCV_KEYS = ["version", "object_type", "rf_type", "delay_type", "derate_type", "object_spec", "depth", "table"]
POCV_KEYS = ["version", "ocvm_type", "object_type", "rf_type", "delay_type", "object_spec", "coefficient"]


class SideFileError(Exception):
    pass


def _number(path, number, text):
    try:
        value = float(text)
    except ValueError:
        raise SideFileError(f"{path} line {number}: {text!r} is not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise SideFileError(f"{path} line {number}: {text!r} is not finite")
    return value


def _blocks(path, keys):
    """Key: value blocks and arc comment lines. Any other line fails."""
    path = Path(path)
    if not path.exists():
        raise SideFileError(f"{path} not found")
    blocks, arcs, current = [], [], None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        stripped = line.strip()
        if not stripped:
            current = None
            continue
        if stripped.startswith("# arc "):
            arcs.append((number, stripped))
            continue
        if stripped.startswith("#"):
            continue
        key, colon, value = stripped.partition(":")
        key, value = key.strip(), value.strip()
        if not colon or key not in keys or not value:
            raise SideFileError(f"{path} line {number}: unparsed line {stripped!r}")
        if current is None:
            current = {"line": number}
            blocks.append(current)
        if key in current:
            raise SideFileError(f"{path} line {number}: {key} given twice in one block")
        current[key] = value
    for block in blocks:
        missing = [key for key in keys if key not in block]
        if missing:
            raise SideFileError(f"{path} block at line {block['line']}: no {', '.join(missing)}")
    return blocks, arcs


def _key(pin, output, when, kind):
    return f"{pin}:{output}:{'' if when == 'always' else when}" + (f":{kind}" if kind else "")


def read_aocv(path):
    """{'cell': {(edge, kind): [derate by depth]}, 'arcs': {(arc key, edge, kind): [...]}, 'depths': [...]}."""
    blocks, lines = _blocks(path, AOCV_KEYS)
    if not blocks:
        raise SideFileError(f"{path} holds no AOCV table")
    found = {"cell": {}, "arcs": {}, "depths": None, "specs": set()}
    for block in blocks:
        number = block["line"]
        if block["object_type"] != "lib_cell" or block["delay_type"] != "cell":
            raise SideFileError(f"{path} block at line {number}: not a lib_cell table of cell delays")
        if block["rf_type"] not in ("rise", "fall") or block["derate_type"] not in ("late", "early"):
            raise SideFileError(f"{path} block at line {number}: rf_type {block['rf_type']!r} or derate_type "
                                f"{block['derate_type']!r} is not one edge and one type")
        depths = [_number(path, number, item) for item in block["depth"].split()]
        values = [_number(path, number, item) for item in block["table"].split()]
        if found["depths"] is None:
            found["depths"] = depths
        if depths != found["depths"] or len(values) != len(depths):
            raise SideFileError(f"{path} block at line {number}: {len(values)} derates against depths {depths}")
        key = (block["rf_type"], block["derate_type"])
        if key in found["cell"]:
            raise SideFileError(f"{path} block at line {number}: a second {key[0]} {key[1]} table")
        found["cell"][key] = values
        found["specs"].add(block["object_spec"])
    for number, line in lines:
        match = ARC_AOCV.match(line)
        if not match:
            raise SideFileError(f"{path} line {number}: unparsed arc line {line!r}")
        pin, output, when, three_state, edge, kind, text = match.groups()
        values = [_number(path, number, item) for item in text.split()]
        if len(values) != len(found["depths"]):
            raise SideFileError(f"{path} line {number}: {len(values)} derates against {len(found['depths'])} depths")
        key = (_key(pin, output, when, three_state), edge, kind)
        if key in found["arcs"]:
            raise SideFileError(f"{path} line {number}: a second table for {key}")
        found["arcs"][key] = values
    if not found["arcs"]:
        raise SideFileError(f"{path} holds no arc table")
    return found


def read_pocv(path):
    """{'cell': {edge: coefficient}, 'arcs': {(arc key, edge): coefficient}}."""
    blocks, lines = _blocks(path, POCV_KEYS)
    if not blocks:
        raise SideFileError(f"{path} holds no POCV coefficient")
    found = {"cell": {}, "arcs": {}, "specs": set()}
    for block in blocks:
        number = block["line"]
        if block["ocvm_type"] != "pocvm" or block["object_type"] != "lib_cell" or block["delay_type"] != "cell":
            raise SideFileError(f"{path} block at line {number}: not a lib_cell POCV coefficient of cell delays")
        if block["rf_type"] not in ("rise", "fall") or block["rf_type"] in found["cell"]:
            raise SideFileError(f"{path} block at line {number}: rf_type {block['rf_type']!r} is not a new edge")
        found["cell"][block["rf_type"]] = _number(path, number, block["coefficient"])
        found["specs"].add(block["object_spec"])
    for number, line in lines:
        match = ARC_POCV.match(line)
        if not match:
            raise SideFileError(f"{path} line {number}: unparsed arc line {line!r}")
        pin, output, when, three_state, edge, text = match.groups()
        key = (_key(pin, output, when, three_state), edge)
        if key in found["arcs"]:
            raise SideFileError(f"{path} line {number}: a second coefficient for {key}")
        found["arcs"][key] = _number(path, number, text)
    if not found["arcs"]:
        raise SideFileError(f"{path} holds no arc coefficient")
    return found
