# Liberty, specify and SDF agreement

import itertools
import re
import sys
from pathlib import Path

from .. import config as cfg
from ..dcalc import NUMBER, read_dcalc, read_library, read_text, run_dcalc, unescape
from ..dcalc import ReadError as CheckError
from ..lookup import TableError, _interval, bilinear
from ..map_summary import SummaryError, not_mapped_text, read_not_mapped
from ..writers.verilog import POLARITY
from . import command
from .derate_tables import half_unit

BUILD = cfg.ROOT / "build"
PENDING = cfg.ROOT / "signoff" / "pending"
EDGES = ("rise", "fall")
# OpenSTA writes SDF delays with write_sdf -digits 6, so every delay carries six decimals
SDF_DECIMALS = 6
# OpenSTA interpolates and stores delays in single precision. Its arithmetic is allowed this many
# units in the last place of the largest table corner, scaled by the weights' sum when it extrapolates.
FLOAT_ULPS = 8
FLOAT_EPSILON = 2.0 ** -24
ROLES = {"combinational": "combinational", "three_state_enable": "tristate enable",
         "three_state_disable": "tristate disable"}
# a transition of report_dcalc, as the output edge of its timing group's table
TO_EDGES = {"^": "rise", "v": "fall", "Z1": "rise", "Z0": "fall", "0Z": "rise", "1Z": "fall"}
TIME_UNITS = {"1fs": 1e-15, "10fs": 1e-14, "100fs": 1e-13, "1ps": 1e-12, "10ps": 1e-11, "100ps": 1e-10,
              "1ns": 1e-9, "10ns": 1e-8, "100ns": 1e-7, "1us": 1e-6, "10us": 1e-5, "100us": 1e-4}


# Boolean conditions

CONDITION_TOKEN = re.compile(r"\s*(1'b[01]|==|&&|\|\||[A-Za-z_]\w*|[01]|[!~&*|+^()'])")


def _tokens(text):
    tokens, position = [], 0
    while position < len(text):
        match = CONDITION_TOKEN.match(text, position)
        if not match:
            if text[position:].strip() == "":
                break
            raise CheckError(f"cannot read the condition {text!r} at {text[position:]!r}")
        tokens.append(match.group(1))
        position = match.end()
    return tokens


def condition_states(text, pins):
    """The input states (tuples of 0 and 1 over pins) in which a condition holds.

    Reads the Liberty form (A&!B, A*B', A|B), OpenSTA's (A*!B+C) and the SDF and Verilog forms
    (A == 1'b1 && B == 1'b0, !A&B). An empty condition holds in every state."""
    if not text.strip():
        return frozenset(itertools.product((0, 1), repeat=len(pins)))
    tokens = _tokens(text)
    names = {t for t in tokens if re.match(r"[A-Za-z_]", t)}
    unknown = sorted(names - set(pins))
    if unknown:
        raise CheckError(f"the condition {text!r} names {', '.join(unknown)}, which are not input pins")
    states = set()
    for state in itertools.product((0, 1), repeat=len(pins)):
        values = dict(zip(pins, state))
        position, value = _either(tokens, 0, values, text)
        if position != len(tokens):
            raise CheckError(f"cannot read the condition {text!r} past {' '.join(tokens[:position])!r}")
        if value:
            states.add(state)
    return frozenset(states)


def _either(tokens, position, values, text):
    position, value = _exclusive(tokens, position, values, text)
    while position < len(tokens) and tokens[position] in ("|", "||", "+"):
        position, right = _exclusive(tokens, position + 1, values, text)
        value = value | right
    return position, value


def _exclusive(tokens, position, values, text):
    position, value = _both(tokens, position, values, text)
    while position < len(tokens) and tokens[position] == "^":
        position, right = _both(tokens, position + 1, values, text)
        value = value ^ right
    return position, value


def _both(tokens, position, values, text):
    position, value = _unary(tokens, position, values, text)
    while position < len(tokens) and tokens[position] in ("&", "&&", "*"):
        position, right = _unary(tokens, position + 1, values, text)
        value = value & right
    return position, value


def _unary(tokens, position, values, text):
    if position >= len(tokens):
        raise CheckError(f"the condition {text!r} ends early")
    token = tokens[position]
    if token in ("!", "~"):
        position, value = _unary(tokens, position + 1, values, text)
        return position, 1 - value
    if token == "(":
        position, value = _either(tokens, position + 1, values, text)
        if position >= len(tokens) or tokens[position] != ")":
            raise CheckError(f"the condition {text!r} has an unclosed bracket")
        position += 1
    elif token in ("0", "1", "1'b0", "1'b1"):
        value, position = int(token[-1]), position + 1
    elif re.match(r"[A-Za-z_]", token):
        value, position = values[token], position + 1
        if position < len(tokens) and tokens[position] == "==":
            if position + 1 >= len(tokens) or tokens[position + 1] not in ("1'b0", "1'b1", "0", "1"):
                raise CheckError(f"the condition {text!r} compares {token} with no constant")
            value = int(value == int(tokens[position + 1][-1]))
            position += 2
    else:
        raise CheckError(f"cannot read the condition {text!r} at {token!r}")
    while position < len(tokens) and tokens[position] == "'":
        value, position = 1 - value, position + 1
    return position, value


# Liberty

def group_label(cell, group):
    condition = f" when {group['when']}" if group["when"] else ""
    kind = "" if group["type"] == "combinational" else f" {group['type']}"
    return f"{cell} {group['pin']}->{group['output']}{condition}{kind}"


def lookup_range(table, slew, load, slew_half, load_half):
    """Least and greatest bilinear value over the box slew +- slew_half, load +- load_half.

    The lookup is bilinear on each rectangle of the grid, so its extremes over the box lie on the box
    corners or where a grid line crosses the box edges."""
    index_1, index_2, values = table
    slews = {slew - slew_half, slew + slew_half} | {x for x in index_1 if slew - slew_half < x < slew + slew_half}
    loads = {load - load_half, load + load_half} | {y for y in index_2 if load - load_half < y < load + load_half}
    found = [bilinear(index_1, index_2, values, x, y) for x in slews for y in loads]
    return min(found), max(found)


def float_allowance(table, slew, load):
    """OpenSTA's single-precision error bound at one point of a table."""
    index_1, index_2, values = table
    i, j = _interval(index_1, slew), _interval(index_2, load)
    u = (slew - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (load - index_2[j]) / (index_2[j + 1] - index_2[j])
    weights = abs(1 - u) * abs(1 - v) + abs(1 - u) * abs(v) + abs(u) * abs(1 - v) + abs(u) * abs(v)
    corners = [values[i][j], values[i][j + 1], values[i + 1][j], values[i + 1][j + 1]]
    return FLOAT_ULPS * FLOAT_EPSILON * weights * max(abs(c) for c in corners)


def worse(worst, entry):
    """The entry of the two, each (difference, bound, label), that lies nearer its bound."""
    if not worst[2] or abs(entry[0]) / entry[1] > abs(worst[0]) / worst[1]:
        return entry
    return worst


def decimals_unit(text):
    """A unit of the last written digit of a fixed-point number."""
    if re.search(r"[eE]", text):
        raise CheckError(f"{text} is not written in fixed point")
    return 10.0 ** -len(text.split(".")[1]) if "." in text else 1.0


# SDF

TUPLE = re.compile(rf"\((?:(?P<min>{NUMBER})?(?::(?P<typ>{NUMBER})?:(?P<max>{NUMBER})?)?)\)")
SDF_HEADER = re.compile(r"\((SDFVERSION|DESIGN|DATE|VENDOR|PROGRAM|VERSION|DIVIDER|VOLTAGE|PROCESS|TEMPERATURE"
                        r"|TIMESCALE)\s+(.*)\)")
SDF_PATH = re.compile(r"\(IOPATH\s+(\S+)\s+(\S+)\s+((?:\([^()]*\)\s*)+)\)(\)?)")
SDF_INTERCONNECT = re.compile(r"\(INTERCONNECT\s+(\S+)\s+(\S+)\s+((?:\([^()]*\)\s*)+)\)")
SDF_COND = re.compile(r"\(COND\s+(.+)")
# the map step's note on the IOPATHs that it completed to six values, each CELL FROM TO
SDF_NOTE = re.compile(r"// osocvgen completed these IOPATHs to six values \(01 10 0Z Z1 1Z Z0\), 0Z and 1Z from "
                      r"OpenSTA's delay calculation of the three_state_disable arc, rounded half up, and 01 and 10 "
                      r"repeating Z1 and Z0: ([^\s,]+ [^\s,]+ [^\s,]+(?:, [^\s,]+ [^\s,]+ [^\s,]+)*)")


def _tuples(text, where):
    """(min, max) pairs of the SDF value list of one entry, with their texts; None for an empty ()."""
    found, position = [], 0
    for match in TUPLE.finditer(text):
        if text[position:match.start()].strip():
            raise CheckError(f"{where}: cannot read the values {text!r}")
        position = match.end()
        if match.group("min") is None and match.group("max") is None and match.group("typ") is None:
            found.append(None)
            continue
        low = match.group("min")
        high = match.group("max") if ":" in match.group(0) else low
        if low is None or high is None:
            raise CheckError(f"{where}: the value {match.group(0)} has no minimum or no maximum")
        found.append(((float(low), low), (float(high), high)))
    if text[position:].strip() or not found:
        raise CheckError(f"{where}: cannot read the values {text!r}")
    return found


def read_sdf(path):
    """The header, the IOPATH entries by instance and the INTERCONNECT entries of an SDF file.

    Reads the subset that OpenSTA's write_sdf writes, line by line, and fails on any other line."""
    path = Path(path)
    lines = read_text(path).splitlines()
    header, cells, interconnects, note = {}, [], [], None
    stack, cell, condition = [], None, None
    for number, raw in enumerate(lines, 1):
        line = raw.strip()
        where = f"{path}:{number}"
        if not line:
            continue
        context = stack[-1] if stack else None
        if condition is not None:
            match = SDF_PATH.fullmatch(line)
            if not match or match.group(4) != ")":
                raise CheckError(f"{where}: a COND must be followed by one IOPATH that closes it: {line!r}")
            cell["paths"].append(_path(match, condition, where))
            condition = None
            continue
        if line == "(DELAYFILE" and not stack and not header and not cells:
            stack.append("DELAYFILE")
        elif context == "DELAYFILE" and SDF_HEADER.fullmatch(line):
            key, value = SDF_HEADER.fullmatch(line).groups()
            if key in header:
                raise CheckError(f"{where}: a second {key}")
            header[key] = value.strip().strip('"')
        elif context == "DELAYFILE" and SDF_NOTE.fullmatch(line) and note is None and not cells:
            note = SDF_NOTE.fullmatch(line).group(1).split(", ")
        elif context == "DELAYFILE" and line == "(CELL":
            cell = {"celltype": None, "instance": None, "paths": [], "line": number}
            cells.append(cell)
            stack.append("CELL")
        elif context == "CELL" and re.fullmatch(r'\(CELLTYPE\s+"([^"]+)"\)', line) and cell["celltype"] is None:
            cell["celltype"] = re.fullmatch(r'\(CELLTYPE\s+"([^"]+)"\)', line).group(1)
        elif context == "CELL" and re.fullmatch(r"\(INSTANCE(\s+\S+)?\)", line) and cell["instance"] is None:
            name = re.fullmatch(r"\(INSTANCE(\s+\S+)?\)", line).group(1)
            cell["instance"] = unescape(name.strip()) if name else ""
        elif context == "CELL" and line == "(DELAY":
            stack.append("DELAY")
        elif context == "DELAY" and line == "(ABSOLUTE":
            stack.append("ABSOLUTE")
        elif context == "ABSOLUTE" and SDF_PATH.fullmatch(line) and not SDF_PATH.fullmatch(line).group(4):
            cell["paths"].append(_path(SDF_PATH.fullmatch(line), "", where))
        elif context == "ABSOLUTE" and SDF_COND.fullmatch(line):
            condition = " ".join(SDF_COND.fullmatch(line).group(1).split())
        elif context == "ABSOLUTE" and SDF_INTERCONNECT.fullmatch(line):
            source, load, values = SDF_INTERCONNECT.fullmatch(line).groups()
            interconnects.append({"from": source, "to": load, "values": _tuples(values, where), "line": number})
        elif line == ")" and stack:
            closed = stack.pop()
            if closed == "CELL" and (cell["celltype"] is None or cell["instance"] is None):
                raise CheckError(f"{where}: a CELL without CELLTYPE or INSTANCE")
        else:
            raise CheckError(f"{where}: SDF line not understood: {line!r}")
    if stack or condition is not None or not header:
        raise CheckError(f"{path}: the file ends inside {stack[-1] if stack else 'a COND'}" if header
                         else f"{path}: no DELAYFILE")
    for key in ("DESIGN", "TIMESCALE", "DIVIDER"):
        if key not in header:
            raise CheckError(f"{path}: no {key} in the header")
    if header["TIMESCALE"].replace(" ", "") not in TIME_UNITS:
        raise CheckError(f"{path}: TIMESCALE {header['TIMESCALE']} not understood")
    return {"header": header, "cells": cells, "interconnects": interconnects, "note": note,
            "timescale": TIME_UNITS[header["TIMESCALE"].replace(" ", "")]}


def _path(match, condition, where):
    source, sink, values = match.group(1), match.group(2), match.group(3)
    tuples = _tuples(values, where)
    disable = repeats = None
    if len(tuples) == 1:
        delays = {"rise": tuples[0], "fall": tuples[0]}
    elif len(tuples) == 2:
        delays = dict(zip(EDGES, tuples))
    elif len(tuples) == 6:
        # the map step's three-state form: 01 10 0Z Z1 1Z Z0
        repeats = dict(zip(EDGES, tuples[0:2]))
        delays = {"rise": tuples[3], "fall": tuples[5]}
        disable = {"rise": tuples[2], "fall": tuples[4]}
    else:
        raise CheckError(f"{where}: IOPATH {source} {sink} with {len(tuples)} values, which neither OpenSTA nor "
                         "the map step writes")
    return {"from": source, "to": sink, "cond": condition, "delays": delays, "disable": disable,
            "repeats": repeats, "where": where}


# Mapped netlist

KEYWORDS = {"module", "endmodule", "input", "output", "inout", "wire", "reg", "assign", "supply0", "supply1", "tri",
            "parameter", "localparam", "always", "initial", "specify", "endspecify", "generate", "endgenerate"}
INSTANCE = re.compile(r"\s*(\\\S+|[A-Za-z_][\w$]*)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\(")


def read_instances(path):
    """Instance name to cell name of every instance in a Verilog netlist."""
    path = Path(path)
    text = read_text(path)
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    instances = {}
    for line in text.splitlines():
        line = line.split("//")[0]
        match = INSTANCE.match(line)
        if not match or match.group(1) in KEYWORDS:
            continue
        cell, name = unescape(match.group(1)), unescape(match.group(2))
        if name in instances:
            raise CheckError(f"{path}: instance {name} appears twice")
        instances[name] = cell
    if not instances:
        raise CheckError(f"{path}: no instance found")
    return instances


# SDF against the Liberty

def _group_of_path(cell, data, path, conditions):
    """The one timing group that an IOPATH names, by pins and COND."""
    if path["from"] not in data["inputs"]:
        raise CheckError(f"{path['where']}: {path['from']} is not an input of {cell}")
    if path["to"] not in [out["name"] for out in data["outputs"]]:
        raise CheckError(f"{path['where']}: {path['to']} is not an output of {cell}")
    candidates = [g for g in data["groups"] if g["pin"] == path["from"] and g["output"] == path["to"]]
    if path["cond"]:
        found = [g for g in candidates if " ".join(g["sdf_cond"].split()) == path["cond"]]
    else:
        found = [g for g in candidates if not g["sdf_cond"] and g["type"] in ("combinational", "three_state_enable")]
    if len(found) != 1:
        what = f"COND {path['cond']}" if path["cond"] else "no COND"
        raise CheckError(f"{path['where']}: IOPATH {path['from']} {path['to']} with {what} matches "
                         f"{len(found)} timing groups of {cell}")
    group = found[0]
    if path["cond"]:
        if conditions(path["cond"]) != conditions(group["when"]):
            raise CheckError(f"{path['where']}: COND {path['cond']} does not select the states of "
                             f"when {group['when']}")
    return group


def _dcalc_arc(blocks, instance, group, min_max, edge, conditions, where):
    """The one report_dcalc arc of an instance's timing group at min or max that ends in this edge."""
    found = [b for b in blocks.get((instance, group["pin"], group["output"], min_max), [])
             if b["role"] == ROLES[group["type"]] and conditions(b["when"]) == conditions(group["when"])]
    if len(found) != 1:
        raise CheckError(f"{where}: {len(found)} report_dcalc blocks of {instance} {group['pin']}->"
                         f"{group['output']} {min_max} match when {group['when'] or '(none)'}")
    arcs = [a for a in found[0]["arcs"] if TO_EDGES[a["to_edge"]] == edge]
    if len(arcs) != 1:
        raise CheckError(f"{where}: {len(arcs)} report_dcalc arcs of {instance} {group['pin']}->"
                         f"{group['output']} {min_max} end in a {edge} edge")
    return found[0], arcs[0]


def _same_table_part(table, part):
    """Whether the 2 x 2 part that report_dcalc printed is a part of this table, at the printed point."""
    index_1, index_2, values = table
    slew, load = part["slew"][0], part["load"][0]
    rows = {_interval(index_1, slew - 5e-7), _interval(index_1, slew + 5e-7)}
    columns = {_interval(index_2, load - 5e-7), _interval(index_2, load + 5e-7)}
    for i in rows:
        for j in columns:
            expected = [[index_2[j], index_2[j + 1]],
                        [index_1[i], values[i][j], values[i][j + 1]],
                        [index_1[i + 1], values[i + 1][j], values[i + 1][j + 1]]]
            printed = [part["columns"], *part["rows"]]
            if all(abs(a - b) <= 5e-7 + 1e-6 * abs(a) for want, got in zip(expected, printed) for a, b in zip(want, got)):
                return True
    return False


def compare_design(design, sdf, instances, blocks, library_name, cells, corner=None):
    """Every IOPATH value of one design's SDF against the Liberty lookup and OpenSTA's own delay.

    Returns the entries compared, the worst difference and its bound (in the Liberty time unit),
    the failures and the groups that the SDF does not carry."""
    failures, entries, worst = [], 0, (0.0, 0.0, "")
    header = sdf["header"]
    if header["DESIGN"] != design:
        failures.append(f"{design}: the SDF names design {header['DESIGN']}")
    if corner is not None:
        for key, value in (("VOLTAGE", corner.vdd), ("TEMPERATURE", corner.temp)):
            written = [float(v) for v in header.get(key, "").split(":") if v.strip()]
            if not written or any(abs(v - value) > 5e-4 for v in written):
                failures.append(f"{design}: SDF {key} {header.get(key)} is not the corner's {value:g}")
    by_arc = {}
    for block in blocks:
        by_arc.setdefault((block["instance"], block["from"], block["to"], block["min_max"]), []).append(block)
        if block["library"] != library_name:
            failures.append(f"{block['where']}: report_dcalc read library {block['library']}")
    for link in sdf["interconnects"]:
        for pair in link["values"]:
            if pair is not None and any(value != 0.0 for value, _ in pair):
                failures.append(f"{design}: INTERCONNECT {link['from']} {link['to']} carries "
                                f"{pair[0][1]}::{pair[1][1]}, but the designs have no wire model or parasitics")
    seen_instances, carried, completed = {}, set(), set()
    for entry in sdf["cells"]:
        instance, celltype = entry["instance"], entry["celltype"]
        where = f"{design}: CELL {celltype} INSTANCE {instance or '(top)'}"
        if instance == "":
            if celltype != design or entry["paths"]:
                failures.append(f"{where}: the top-level entry must name the design and hold no IOPATH")
            continue
        if instance in seen_instances:
            failures.append(f"{where}: the instance appears twice")
            continue
        seen_instances[instance] = celltype
        if instance not in instances:
            failures.append(f"{where}: the instance is not in the netlist")
            continue
        if instances[instance] != celltype:
            failures.append(f"{where}: the netlist gives the instance cell {instances[instance]}")
            continue
        if celltype not in cells:
            failures.append(f"{where}: the cell is not in the Liberty")
            continue
        data = cells[celltype]
        memo = {}

        def conditions(text, data=data, memo=memo):
            if text not in memo:
                memo[text] = condition_states(text, data["inputs"])
            return memo[text]

        for path in entry["paths"]:
            try:
                group = _group_of_path(celltype, data, path, conditions)
                judged = [(group, path["delays"])]
                if path["disable"] is not None:
                    judged.append((_disable_group(celltype, data, path, group), path["disable"]))
                    _check_repeats(path)
                    completed.add(f"{celltype} {path['from']} {path['to']}")
                for found, _ in judged:
                    key = (instance, found["index"])
                    if key in carried:
                        raise CheckError(f"{path['where']}: a second IOPATH for {group_label(celltype, found)}")
                    carried.add(key)
            except CheckError as err:
                failures.append(str(err))
                continue
            for group, delays in judged:
                for edge in EDGES:
                    pair = delays[edge]
                    if pair is None:
                        failures.append(f"{path['where']}: no {edge} value for {group_label(celltype, group)}")
                        continue
                    for min_max, (value, text) in zip(("min", "max"), pair):
                        entries += 1
                        try:
                            difference, bound = _judge(instance, celltype, group, edge, min_max, value, text,
                                                       sdf["timescale"] / data["time_scale"], by_arc, conditions,
                                                       path["where"])
                        except CheckError as err:
                            failures.append(str(err))
                            continue
                        worst = worse(worst, (difference, bound, f"{instance} {group_label(celltype, group)} "
                                                                 f"{edge} {min_max}"))

    # the note must name exactly the completed IOPATHs
    noted = set(sdf.get("note") or ())
    if sdf.get("note") is not None and len(noted) != len(sdf["note"]):
        failures.append(f"{design}: the SDF note names an IOPATH twice: {sdf['note']}")
    if noted != completed:
        failures.append(f"{design}: the SDF note names the six-value IOPATHs {sorted(noted)}, the file holds "
                        f"{sorted(completed)}")
    for instance, celltype in sorted(instances.items()):
        data = cells.get(celltype)
        if data is None:
            failures.append(f"{design}: netlist instance {instance} has cell {celltype}, which is not in the Liberty")
            continue
        groups = data["groups"]
        if groups and instance not in seen_instances:
            failures.append(f"{design}: netlist instance {instance} ({celltype}) has timing arcs but is not in the SDF")
            continue
        for group in groups:
            if (instance, group["index"]) not in carried:
                failures.append(f"{design}: no IOPATH for {instance} {group_label(celltype, group)}")
    return {"design": design, "entries": entries, "worst": worst, "failures": failures,
            "instances": len(seen_instances)}


def _disable_group(cell, data, path, enable):
    """The three_state_disable group that a six-value IOPATH carries beside its enable group."""
    found = [g for g in data["groups"] if g["pin"] == path["from"] and g["output"] == path["to"]
             and g["type"] == "three_state_disable" and not g["when"]]
    if path["cond"] or enable["type"] != "three_state_enable" or len(found) != 1:
        raise CheckError(f"{path['where']}: a six-value IOPATH {path['from']} {path['to']} needs no COND, an "
                         f"enable group and one disable group, found a {enable['type']} group, "
                         f"{'a COND and ' if path['cond'] else ''}{len(found)} disable groups")
    return found[0]


def _check_repeats(path):
    """01 and 10 of a six-value IOPATH must be the texts of Z1 and Z0."""
    for edge, slot, repeated in (("rise", "01", "Z1"), ("fall", "10", "Z0")):
        written, expected = path["repeats"][edge], path["delays"][edge]
        texts = [None if pair is None else [text for _, text in pair] for pair in (written, expected)]
        if texts[0] != texts[1]:
            raise CheckError(f"{path['where']}: {slot} is {texts[0]}, where it must repeat {repeated} {texts[1]}")


def _judge(instance, cell, group, edge, min_max, value, text, sdf_scale, by_arc, conditions, where):
    """One SDF value against the lookup over the rounding box of report_dcalc's slew and load."""
    label = f"{where}: {instance} {group_label(cell, group)} {edge} {min_max}"
    if "." not in text or len(text.split(".")[1]) < SDF_DECIMALS:
        raise CheckError(f"{label}: SDF value {text} has fewer than {SDF_DECIMALS} decimals")
    block, arc = _dcalc_arc(by_arc, instance, group, min_max, edge, conditions, label)
    part = arc["delay_table"]
    table = group["tables"][f"cell_{edge}"]
    if part["scale"] != 1.0:
        raise CheckError(f"{label}: report_dcalc applies a PVT scale factor of {part['scale']:g}")
    if not _same_table_part(table, part):
        raise CheckError(f"{label}: the table part that report_dcalc printed ({arc['where']}) is not the "
                         f"Liberty's cell_{edge} table of this group")
    slew, load = part["slew"][0], part["load"][0]
    # the printed slew and load are OpenSTA's single-precision values, rounded once more to print
    slew_half = decimals_unit(part["slew"][1]) / 2 + 2 * FLOAT_EPSILON * abs(slew)
    load_half = decimals_unit(part["load"][1]) / 2 + 2 * FLOAT_EPSILON * abs(load)
    try:
        low, high = lookup_range(table, slew, load, slew_half, load_half)
        centre = bilinear(*table, slew, load)
        float_error = float_allowance(table, slew, load)
    except TableError as err:
        raise CheckError(f"{label}: {err}") from None
    sdf_value = value * sdf_scale
    sdf_half = decimals_unit(text) / 2 * sdf_scale
    dcalc_value, dcalc_text = part["delay"]
    if not low - sdf_half - float_error <= sdf_value <= high + sdf_half + float_error:
        raise CheckError(f"{label}: SDF {text} against the lookup {low:.9f} to {high:.9f} at slew {slew:g}, "
                         f"load {load:g} (allowed {sdf_half + float_error:.2e} outside)")
    if abs(dcalc_value - sdf_value) > decimals_unit(dcalc_text) / 2 + sdf_half + float_error:
        raise CheckError(f"{label}: SDF {text} against report_dcalc's delay {dcalc_text}")
    difference = sdf_value - centre
    bound = (high - centre if difference >= 0 else centre - low) + sdf_half + float_error
    return difference, bound


# Specify against the Liberty

SPECIFY_PATH = re.compile(r"(?:if \((?P<cond>.+)\) )?\((?P<from>\w+) (?P<polarity>[+-]?)=> (?P<to>\w+)\) = "
                          r"\((?P<delays>[^()]*)\);")
REFERENCE = re.compile(r"looked up at\s*\n// input slew (\S+) ps and load (\S+) fF")


def read_specify(path):
    """The module name, time unit, stated reference point and specify paths of a written Verilog model."""
    path = Path(path)
    text = read_text(path)
    timescale = re.search(r"^`timescale\s+(\d+\s*\w+)\s*/", text, re.M)
    module = re.search(r"^module\s+(\w+)", text, re.M)
    reference = REFERENCE.search(text)
    if not timescale or timescale.group(1).replace(" ", "") not in TIME_UNITS:
        raise CheckError(f"{path}: no `timescale that gives a time unit")
    if not module:
        raise CheckError(f"{path}: no module")
    if not reference:
        raise CheckError(f"{path}: the header does not state the reference slew and load")
    lines = text.splitlines()
    starts = [n for n, line in enumerate(lines) if line.strip() == "specify"]
    ends = [n for n, line in enumerate(lines) if line.strip() == "endspecify"]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise CheckError(f"{path}: needs exactly one specify block")
    paths = []
    for number in range(starts[0] + 1, ends[0]):
        line = lines[number].strip()
        if not line:
            continue
        match = SPECIFY_PATH.fullmatch(line)
        where = f"{path}:{number + 1}"
        if not match:
            raise CheckError(f"{where}: specify line not understood: {line!r}")
        texts = [t.strip() for t in match.group("delays").split(",")]
        try:
            delays = [float(t) for t in texts]
        except ValueError:
            raise CheckError(f"{where}: cannot read the delays {match.group('delays')!r}") from None
        if len(delays) not in (2, 6):
            raise CheckError(f"{where}: {len(delays)} delays, where the writer gives 2 or 6")
        paths.append({"cond": match.group("cond") or "", "from": match.group("from"), "to": match.group("to"),
                      "polarity": match.group("polarity"), "delays": delays, "texts": texts, "where": where})
    return {"module": module.group(1), "time_scale": TIME_UNITS[timescale.group(1).replace(" ", "")],
            "slew_ps": float(reference.group(1)), "load_ff": float(reference.group(2)), "paths": paths}


def compare_specify(cell, parsed, data, slew_ps, load_ff, digits):
    """Every specify delay of one cell against the lookup at the reference point, and every timing group
    against exactly one specify path. An enable and a disable group of one pin pair share one path."""
    failures, entries, worst = [], 0, (0.0, 0.0, "")
    if parsed["module"] != cell:
        failures.append(f"{cell}: the Verilog module is {parsed['module']}")
    if (parsed["slew_ps"], parsed["load_ff"]) != (slew_ps, load_ff):
        failures.append(f"{cell}: the header states {parsed['slew_ps']:g} ps and {parsed['load_ff']:g} fF, "
                        f"the configuration {slew_ps:g} ps and {load_ff:g} fF")
    slew = slew_ps * 1e-12 / data["time_scale"]
    load = load_ff * 1e-15 / data["cap_scale"]
    scale = parsed["time_scale"] / data["time_scale"]
    groups = data["groups"]
    used = {}
    memo = {}

    def conditions(text):
        if text not in memo:
            memo[text] = condition_states(text, data["inputs"])
        return memo[text]

    def lookup(group, edge):
        return bilinear(*group["tables"][f"cell_{edge}"], slew, load)

    for path in parsed["paths"]:
        try:
            candidates = [g for g in groups if g["pin"] == path["from"] and g["output"] == path["to"]]
            if len(path["delays"]) == 2:
                found = [g for g in candidates if g["type"] == "combinational"
                         and conditions(g["when"]) == conditions(path["cond"])
                         and bool(g["when"]) == bool(path["cond"])]
                if len(found) != 1:
                    raise CheckError(f"{path['where']}: {path['from']}->{path['to']} "
                                     f"{'if ' + path['cond'] if path['cond'] else 'unconditional'} matches "
                                     f"{len(found)} timing groups")
                group = found[0]
                if POLARITY.get(group["sense"]) != path["polarity"]:
                    raise CheckError(f"{path['where']}: polarity '{path['polarity']}' for {group['sense']}")
                matched = [group]
                expected = [lookup(group, "rise"), lookup(group, "fall")]
            else:
                enable = [g for g in candidates if g["type"] == "three_state_enable" and not g["when"]]
                disable = [g for g in candidates if g["type"] == "three_state_disable" and not g["when"]]
                if path["cond"] or path["polarity"] or len(enable) != 1 or len(disable) != 1:
                    raise CheckError(f"{path['where']}: a six-delay path needs no condition, no polarity and "
                                     f"one enable and one disable group, found {len(enable)} and {len(disable)}")
                matched = [enable[0], disable[0]]
                rise, fall = lookup(enable[0], "rise"), lookup(enable[0], "fall")
                expected = [rise, fall, lookup(disable[0], "rise"), rise, lookup(disable[0], "fall"), fall]
            for group in matched:
                if group["index"] in used:
                    raise CheckError(f"{path['where']}: {group_label(cell, group)} already has the path at "
                                     f"{used[group['index']]}")
                used[group["index"]] = path["where"]
            for position, (written, text, exact) in enumerate(zip(path["delays"], path["texts"], expected)):
                bound = half_unit(exact, digits) * (1.0 + 1e-9)
                difference = written * scale - exact
                entries += 1
                if abs(difference) > bound:
                    raise CheckError(f"{path['where']}: delay {position + 1} is {text}, the lookup "
                                     f"{exact:.7g} rounds to {exact:.{digits}g}")
                worst = worse(worst, (difference, bound, f"{path['where']} delay {position + 1}"))
        except (CheckError, TableError) as err:
            failures.append(str(err))
    for group in groups:
        if group["index"] not in used:
            failures.append(f"{cell}: no specify path for {group_label(cell, group)}")
    return {"cell": cell, "entries": entries, "worst": worst, "failures": failures}


# Command

def _worst_text(worst, time_unit):
    difference, bound, where = worst
    if not where:
        return "no entry"
    return f"worst {difference:+.3g} {time_unit[1:] if time_unit[0] == '1' else time_unit} " \
           f"against {bound:.3g} ({abs(difference) / bound:.2f} of the bound, {where})"


def not_mapped_designs(corner, map_dir, pending):
    """{design: {cell: pending row}} of the designs that the map step did not map onto the corner's library."""
    try:
        return read_not_mapped(Path(map_dir) / f"map_{corner.name}.json", corner.lib_name, pending, corner.name)
    except SummaryError as err:
        raise CheckError(str(err)) from None


def check_designs(corner, liberty, library_name, cells, sdf_dir, map_dir, work_dir, not_mapped=None):
    """Every SDF against the Liberty and OpenSTA. A design in not_mapped ({design: {cell: pending row}}) is
    skipped, and its netlist or SDF left in the build fails."""
    not_mapped = not_mapped or {}
    failures, total = [], 0

    # skip the designs that the map step did not map
    for design, rows in sorted(not_mapped.items()):
        stale = [str(path) for path in (Path(map_dir) / f"{design}.v", Path(sdf_dir) / f"{design}.sdf")
                 if path.exists()]
        if stale:
            failures.append(f"{design}: {', '.join(stale)} left in the build, though {not_mapped_text(design, rows)}")
        else:
            print(f"views: design {design} skipped: {not_mapped_text(design, rows)}", flush=True)

    sdf_files = [path for path in sorted(Path(sdf_dir).glob("*.sdf")) if path.stem not in not_mapped]
    netlists = [path for path in sorted(Path(map_dir).glob("*.v")) if path.stem not in not_mapped]
    if not sdf_files:
        return failures + [f"no SDF in {sdf_dir}"], 0
    for netlist in netlists:
        if not (Path(sdf_dir) / f"{netlist.stem}.sdf").exists():
            failures.append(f"{netlist.stem}: {netlist} has no SDF in {sdf_dir}")
    time_unit = next(iter(cells.values()))["time_unit"]
    for sdf_path in sdf_files:
        design = sdf_path.stem
        print(f"views: design {design}: OpenSTA delay calculation", flush=True)
        try:
            netlist = Path(map_dir) / f"{design}.v"
            instances = read_instances(netlist)
            sdf = read_sdf(sdf_path)
            dcalc = run_dcalc(design, netlist, liberty, Path(work_dir) / f"{design}.dcalc")
            result = compare_design(design, sdf, instances, read_dcalc(dcalc), library_name, cells, corner)
        except CheckError as err:
            failures.append(f"{design}: {err}")
            print(f"views: design {design}: FAIL, {err}", flush=True)
            continue
        total += result["entries"]
        failures += result["failures"]
        verdict = "FAIL" if result["failures"] else "pass"
        print(f"views: design {design}: {result['instances']} instances, {result['entries']} SDF values against "
              f"the Liberty lookup and report_dcalc, {_worst_text(result['worst'], time_unit)}, {verdict}",
              flush=True)
    return failures, total


def check_specify(cells, verilog_dir, slew_ps, load_ff, digits):
    files = sorted(Path(verilog_dir).glob("*.v"))
    failures, total = [], 0
    if not files:
        return [f"no Verilog model in {verilog_dir}"], 0
    for cell in sorted(set(cells) - {f.stem for f in files}):
        failures.append(f"{cell}: no Verilog model in {verilog_dir}")
    for path in files:
        cell = path.stem
        if cell not in cells:
            failures.append(f"{path}: {cell} is not in the Liberty")
            continue
        try:
            result = compare_specify(cell, read_specify(path), cells[cell], slew_ps, load_ff, digits)
        except CheckError as err:
            failures.append(str(err))
            print(f"views: cell {cell}: FAIL, {err}", flush=True)
            continue
        total += result["entries"]
        failures += result["failures"]
        print(f"views: cell {cell}: {result['entries']} specify delays against the lookup at {slew_ps:g} ps and "
              f"{load_ff:g} fF, {_worst_text(result['worst'], cells[cell]['time_unit'])}, "
              f"{'FAIL' if result['failures'] else 'pass'}", flush=True)
    return failures, total


def run(corner_name, config_path=None, pending=None):
    config = cfg.load(config_path)
    corner = cfg.corner_by_name(config, corner_name)
    liberty = BUILD / "lib" / f"{corner.lib_name}.lib"
    print(f"views: reading {liberty.relative_to(cfg.ROOT)}", flush=True)
    library_name, cells = read_library(liberty)
    not_mapped = not_mapped_designs(corner, BUILD / "map", pending or PENDING)
    failures, sdf_total = check_designs(corner, liberty, library_name, cells, BUILD / "sdf", BUILD / "map",
                                        BUILD / "views" / corner.name, not_mapped)
    reference = config["verilog"]
    if reference["corner"] == corner.name:
        found, specify_total = check_specify(cells, BUILD / "verilog", float(reference["slew_ps"]),
                                             float(reference["load_ff"]), int(config["writer"]["digits"]))
        failures += found
    else:
        specify_total = 0
        print(f"views: the specify delays are looked up at corner {reference['corner']}, so they are not "
              f"judged at {corner.name}", flush=True)
    for line in failures:
        print(f"views: {line}", flush=True)
    if failures:
        print(f"views: FAILED, {len(failures)} failures", flush=True)
        return False
    print(f"views: {sdf_total} SDF values and {specify_total} specify delays agree with the Liberty", flush=True)
    return True


def main(argv=None):
    return command.main("osocvgen.qa.views_agree", "views", run, CheckError, argv)


if __name__ == "__main__":
    sys.exit(main())
