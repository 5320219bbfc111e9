# OpenSTA delay calculation and written timing groups

import os
import re
import subprocess
from pathlib import Path

from . import config as cfg
from .kit import KitError, parse_library
from .writers.liberty import WriterError
from .writers.verilog import read_cell

DCALC_TCL = cfg.ROOT / "tcl" / "dcalc.tcl"
NUMBER = r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


class ReadError(Exception):
    pass


def unescape(name):
    return re.sub(r"\\(.)", r"\1", name)


def read_text(path):
    """A file's text; a missing file fails the check."""
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise ReadError(f"{path} not found") from None


# written timing groups

def read_library(path):
    """Every cell of a written Liberty file, as the Verilog writer reads it, from one parse."""
    try:
        library = parse_library(path)
        names = [str(group.args[0]).strip('"') for group in library.get_groups("cell")]
        cells = {name: read_cell(path, name, library) for name in names}
    except (KitError, WriterError) as err:
        raise ReadError(str(err)) from None
    if not cells:
        raise ReadError(f"{path} holds no cell")
    for data in cells.values():
        data["groups"] = groups_of(data)
    return str(library.args[0]).strip('"'), cells


def groups_of(data):
    """Every timing group of a cell with its output pin and its place in the cell."""
    groups = [dict(group, output=out["name"]) for out in data["outputs"] for group in out["timing"]]
    for index, group in enumerate(groups):
        group["index"] = index
    return groups


# report_dcalc

DCALC_LINES = [
    ("arc", re.compile(r"ARC (\S+) (\S+) (\S+) (min|max) role \{([^{}]*)\} when \{([^{}]*)\}")),
    ("library", re.compile(r"Library: (\S+)")),
    ("cell", re.compile(r"Cell: (\S+)")),
    ("sense", re.compile(r"Arc sense: (\S+)")),
    ("type", re.compile(r"Arc type: (.+)")),
    ("transition", re.compile(r"(\S+) (\^|v) -> (\S+) (\^|v|0Z|1Z|Z0|Z1)")),
    ("pvt", re.compile(rf"P = ({NUMBER}) V = ({NUMBER}) T = ({NUMBER})")),
    ("slew", re.compile(rf"------- input_net_transition = ({NUMBER})")),
    ("load", re.compile(rf"\|\s+total_output_net_capacitance = ({NUMBER})")),
    ("columns", re.compile(rf"\|\s+({NUMBER})\s+({NUMBER})")),
    ("rule", re.compile(r"v\s+-+")),
    ("row", re.compile(rf"({NUMBER}) \|\s+({NUMBER})\s+({NUMBER})")),
    ("table_value", re.compile(rf"Table value = ({NUMBER})")),
    ("constant", re.compile(rf"Table value constant = ({NUMBER})")),
    ("scale", re.compile(rf"PVT scale factor = ({NUMBER})")),
    ("delay", re.compile(rf"Delay = ({NUMBER})")),
    ("out_slew", re.compile(rf"Slew = ({NUMBER})")),
    ("driver_slew", re.compile(rf"Driver waveform slew = ({NUMBER})")),
    ("separator", re.compile(r"\.{20,}")),
    ("end", re.compile(r"END")),
]


def read_dcalc(path):
    """Every arc of the delay calculation report that tcl/dcalc.tcl writes.

    Each block is one timing arc set of one instance at min or max, with one entry for each output
    transition: the input slew, the load and the delay, the 2 x 2 part of the table that OpenSTA
    interpolated, and its scale factor. Any line that is not understood fails."""
    path = Path(path)
    lines = read_text(path).splitlines()
    blocks, block, arc, section, ended = [], None, None, None, False
    for number, raw in enumerate(lines, 1):
        line = raw.strip()
        where = f"{path}:{number}"
        if not line:
            continue
        if ended:
            raise ReadError(f"{where}: a line after END: {line!r}")
        kind, match = next(((k, p.fullmatch(line)) for k, p in DCALC_LINES if p.fullmatch(line)), (None, None))
        if kind is None:
            raise ReadError(f"{where}: report_dcalc line not understood: {line!r}")
        values = match.groups()
        if kind == "end":
            ended = True
        elif kind == "arc":
            block = {"instance": values[0], "from": values[1], "to": values[2], "min_max": values[3],
                     "role": values[4], "when": values[5], "arcs": [], "where": where}
            blocks.append(block)
            arc = section = None
        elif block is None:
            raise ReadError(f"{where}: report_dcalc text before the first ARC line")
        elif kind in ("library", "cell", "sense", "type"):
            if arc is not None or kind in block:
                raise ReadError(f"{where}: {line!r} out of place")
            block[kind] = values[0]
        elif kind == "transition":
            if values[0] != block["from"] or values[2] != block["to"]:
                raise ReadError(f"{where}: {line!r} is not an arc of {block['from']} to {block['to']}")
            arc = {"from_edge": values[1], "to_edge": values[3], "delay_table": None, "where": where}
            block["arcs"].append(arc)
            section = None
        elif arc is None:
            raise ReadError(f"{where}: {line!r} before the arc's transition line")
        elif kind == "pvt":
            arc["pvt"] = tuple(float(v) for v in values)
        elif kind == "slew":
            section = {"slew": (float(values[0]), values[0]), "rows": []}
        elif kind == "constant":
            section = {"constant": float(values[0])}
        elif section is None:
            raise ReadError(f"{where}: {line!r} outside a table")
        elif kind == "load":
            section["load"] = (float(values[0]), values[0])
        elif kind == "columns":
            section["columns"] = [float(v) for v in values]
        elif kind == "rule":
            pass
        elif kind == "row":
            section["rows"].append([float(v) for v in values])
        elif kind in ("table_value", "scale"):
            section[kind] = float(values[0])
        elif kind == "delay":
            if arc["delay_table"] is not None:
                raise ReadError(f"{where}: a second delay for one arc")
            _complete(section, where)
            section["delay"] = (float(values[0]), values[0])
            arc["delay_table"] = section
            section = None
        elif kind in ("out_slew", "driver_slew"):
            section[kind] = float(values[0])
        elif kind == "separator":
            if arc["delay_table"] is None:
                raise ReadError(f"{where}: the arc {block['from']} {arc['from_edge']} -> {block['to']} "
                                f"{arc['to_edge']} of {block['instance']} has no delay")
            arc = section = None
    if not ended:
        raise ReadError(f"{path}: the report ends without END, so the OpenSTA run did not finish")
    for block in blocks:
        for key in ("library", "cell", "type"):
            if key not in block:
                raise ReadError(f"{block['where']}: the block has no {key} line")
        if not block["arcs"]:
            raise ReadError(f"{block['where']}: the block has no arc")
        if block["type"] != block["role"]:
            raise ReadError(f"{block['where']}: arc type {block['type']} under role {block['role']}")
        if block["arcs"][-1]["delay_table"] is None:
            raise ReadError(f"{block['where']}: the last arc has no delay")
    return blocks


def _complete(section, where):
    for key in ("slew", "load", "columns", "table_value", "scale"):
        if key not in section:
            raise ReadError(f"{where}: the delay table has no {key} line")
    if len(section["rows"]) != 2:
        raise ReadError(f"{where}: the delay table has {len(section['rows'])} rows, not 2")


def run_dcalc(design, netlist, liberty, out_path):
    """One OpenSTA run of tcl/dcalc.tcl on a mapped design, its report written to out_path."""
    env = dict(os.environ, VIEWS_LIBERTY=str(liberty), VIEWS_NETLIST=str(netlist), VIEWS_DESIGN=design)
    try:
        result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(DCALC_TCL)], env=env,
                                capture_output=True, text=True)
    except FileNotFoundError:
        raise ReadError("OpenSTA (sta) is not on PATH") from None
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text(result.stdout)
    if result.returncode != 0 or result.stderr.strip():
        raise ReadError(f"OpenSTA on {design} ended with status {result.returncode}: "
                        f"{(result.stderr.strip() or result.stdout.strip()[-400:])}")
    return out_path
