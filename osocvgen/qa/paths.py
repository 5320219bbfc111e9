# Three-stage path check

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from .. import config as cfg
from .. import kit, logic, nominal, pool
from ..lookup import TableError, bilinear
from ..map import PENDING
from ..montecarlo import MonteCarloError, SUPPLY_PORTS
from ..montecarlo import when_states as montecarlo_when_states
from ..pending import PendingError, read_left_out
from ..writers.liberty import WriterError
from ..writers.verilog import read_cell
from .pincap import CheckError, written_capacitance
from .refinement import run_name

BUILD = cfg.ROOT / "build"
REPORTS = cfg.ROOT / "reports"
SCRIPT = cfg.ROOT / "tcl" / "paths.tcl"
BOUND_PCT = 10.0
STAGES = 3
EDGES = ("rise", "fall")
OTHER = {"rise": "fall", "fall": "rise"}
MARK = {"^": "rise", "v": "fall"}
CLASSES = ("first", "middle", "last")
THREE_STATE = ("three_state_enable", "three_state_disable")
# OpenSTA prints six decimals, so a stage delay may differ from the project's lookup by the rounding of its
# input slew and load through the table's slopes, and by the rounding of the delay itself
DIGIT = 0.5e-6
# The nominal decks' step rule gives 0.1 ps at a pin load. 1 ps moved path01's delay by 0.002 % against
# 0.1 ps and ran ten times faster, so a path deck takes the rule at its input ramp and final load, at most 1 ps.
PATH_STEP_S = 1e-12


class PathError(Exception):
    pass


ERRORS = (PathError, cfg.ConfigError, kit.KitError, logic.LogicError, pool.SimError, OSError, json.JSONDecodeError)


# chain list

def _number(path, key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0.0:
        raise PathError(f"path {path}: {key} must be a positive number, not {value!r}")
    return float(value)


def library_cells(config, corner_name, pending=PENDING, stream=None):
    """The configured cells that the corner's library holds, and the pending row of each cell left out of it."""
    try:
        listed = read_left_out(pending, corner_name)
    except PendingError as err:
        raise PathError(str(err)) from None
    cells = config["library"]["cells"]
    rows = {cell: listed[cell] for cell in cells if cell in listed}
    for cell, row in rows.items():
        print(f"paths: skip {cell}, left out of the library by {row}", file=stream, flush=True)
    return [cell for cell in cells if cell not in rows], rows


def read_paths(config, left_out=None):
    """The [[path]] tables of the configuration, checked for shape. A stage may not name a cell that left_out
    ({cell: pending row}) holds."""
    left_out = left_out or {}
    entries = config.get("path")
    if not isinstance(entries, list) or not entries:
        raise PathError("the configuration lists no [[path]]")
    cells = config["library"]["cells"]
    paths, names = [], set()
    for entry in entries:
        if not isinstance(entry, dict) or not isinstance(entry.get("name"), str) \
                or not re.fullmatch(r"[A-Za-z]\w*", entry["name"]):
            raise PathError(f"path entry {entry!r} has no plain name")
        name = entry["name"]
        if name in names:
            raise PathError(f"path {name} is listed twice")
        names.add(name)
        unknown = set(entry) - {"name", "input_slew_ps", "load_ff", "stages"}
        if unknown:
            raise PathError(f"path {name}: unknown keys {sorted(unknown)}")
        stages = entry.get("stages")
        if not isinstance(stages, list) or len(stages) != STAGES:
            raise PathError(f"path {name} must have {STAGES} stages")
        checked = []
        for number, stage in enumerate(stages, 1):
            if not isinstance(stage, dict) or set(stage) != {"cell", "input", "output", "sides"}:
                raise PathError(f"path {name} stage {number} must name cell, input, output and sides")
            if stage["cell"] not in cells:
                raise PathError(f"path {name} stage {number}: {stage['cell']} is not a configured cell")
            if stage["cell"] in left_out:
                raise PathError(f"path {name} stage {number}: {stage['cell']} is left out of the library by "
                                f"{left_out[stage['cell']]}; write the list again with python -m "
                                f"osocvgen.qa.path_list")
            sides = stage["sides"]
            if not isinstance(sides, dict) or any(bit not in (0, 1) or isinstance(bit, bool)
                                                  for bit in sides.values()):
                raise PathError(f"path {name} stage {number}: sides must give each side input 0 or 1")
            checked.append({"cell": stage["cell"], "input": stage["input"], "output": stage["output"],
                            "sides": dict(sides)})
        paths.append({"name": name, "input_slew_ps": _number(name, "input_slew_ps", entry.get("input_slew_ps")),
                      "load_ff": _number(name, "load_ff", entry.get("load_ff")), "stages": checked})
    return paths


# written timing groups

def when_states(when):
    """The side states that a written when allows, one for each term of a sum."""
    try:
        return montecarlo_when_states(when)
    except MonteCarloError as err:
        raise PathError(f"cannot read the when {when!r}: {err}") from None


def merged_library(corner):
    return BUILD / "lib" / f"{corner.lib_name}.lib"


def parse_merged(path):
    """The parsed merged library, which holds every cell, sample or taken from the release."""
    if not Path(path).exists():
        raise PathError(f"{path} not found; run make lib first")
    try:
        return kit.parse_library(path)
    except kit.KitError as err:
        raise PathError(str(err)) from None


def read_groups(path, cells):
    """Each cell's inputs and written timing groups in the merged library, each group with the side states
    that its when allows."""
    library = parse_merged(path)
    found = {}
    for cell in cells:
        try:
            data = read_cell(path, cell, library)
        except WriterError as err:
            raise PathError(str(err)) from None
        groups = []
        for out in data["outputs"]:
            for group in out["timing"]:
                groups.append(dict(group, output=out["name"], states=when_states(group["when"])))
        found[cell] = {"inputs": data["inputs"], "outputs": [o["name"] for o in data["outputs"]],
                       "groups": groups, "time_scale": data["time_scale"], "cap_scale": data["cap_scale"]}
    return found


def read_logic(logic_dir, cells):
    """The side states of each cell's arcs, as the logic step found them."""
    found = {}
    for cell in cells:
        path = Path(logic_dir) / f"{cell}.json"
        if not path.exists():
            raise PathError(f"{path} not found; run make lib first")
        try:
            arcs = json.loads(path.read_text())["arcs"]
            found[cell] = {(arc["pin"], arc["output"], tuple(sorted(arc["state"].items())),
                            arc.get("type", "combinational")) for arc in arcs}
        except (json.JSONDecodeError, KeyError, TypeError) as err:
            raise PathError(f"{path} is not a logic result: {err}") from None
    return found


def stage_group(groups, stage, where):
    """The one combinational group of a stage's cell whose when allows the stage's side state."""
    cell = groups[stage["cell"]]
    if stage["input"] not in cell["inputs"] or stage["output"] not in cell["outputs"]:
        raise PathError(f"{where}: {stage['cell']} has no pin pair {stage['input']}->{stage['output']}")
    others = set(cell["inputs"]) - {stage["input"]}
    if set(stage["sides"]) != others:
        raise PathError(f"{where}: {stage['cell']} {stage['input']} needs the side inputs {sorted(others)}, "
                        f"not {sorted(stage['sides'])}")
    found = [group for group in cell["groups"]
             if group["pin"] == stage["input"] and group["output"] == stage["output"]
             and group["type"] == "combinational" and stage["sides"] in group["states"]]
    if len(found) != 1:
        raise PathError(f"{where}: {len(found)} written timing groups of {stage['cell']} "
                        f"{stage['input']}->{stage['output']} allow {state_label(stage['sides'])}")
    return found[0]


def state_label(state):
    return "&".join(pin if bit else f"!{pin}" for pin, bit in sorted(state.items())) or "always"


def interval_class(index, value):
    """first, middle or last interval of an index that holds value strictly inside, or None."""
    for number, (low, high) in enumerate(zip(index, index[1:])):
        # a value converted from ps or fF may sit a rounding error off a grid point, which counts as on it
        slack = 1e-9 * max(abs(low), abs(high))
        if low + slack < value < high - slack:
            if number == 0:
                return "first"
            return "last" if number == len(index) - 2 else "middle"
    return None


def table_class(group, axis, value):
    """The interval class of value in both delay tables of a group, or None where they differ."""
    found = {interval_class(group["tables"][table][axis], value) for table in ("cell_rise", "cell_fall")}
    return found.pop() if len(found) == 1 else None


def coverage(paths, groups, logic_states, cells):
    """What the chain list fails to cover: a cell never a middle stage, a written side state at no stage,
    and an interval class that no chain's input slew or final load falls in."""
    missing, notes = [], []
    covered, middles, slews, loads = set(), set(), set(), set()
    for path in paths:
        chosen = []
        for number, stage in enumerate(path["stages"], 1):
            group = stage_group(groups, stage, f"path {path['name']} stage {number}")
            chosen.append(group)
            covered.add((stage["cell"], stage["input"], stage["output"], tuple(sorted(stage["sides"].items()))))
        middles.add(path["stages"][1]["cell"])
        scale = groups[path["stages"][0]["cell"]]
        slews.add(table_class(chosen[0], 0, path["input_slew_ps"] * 1e-12 / scale["time_scale"]))
        scale = groups[path["stages"][-1]["cell"]]
        loads.add(table_class(chosen[-1], 1, path["load_ff"] * 1e-15 / scale["cap_scale"]))

    for cell in cells:
        if cell not in middles:
            missing.append(f"{cell} is never a middle stage")
        for group in groups[cell]["groups"]:
            arc = f"{cell} {group['pin']}->{group['output']}"
            if group["type"] in THREE_STATE:
                notes.append(f"{arc} {group['type']} is not a stage, because a path cannot time it")
                continue
            for state in group["states"]:
                key = (group["pin"], group["output"], tuple(sorted(state.items())), group["type"])
                if key not in logic_states[cell]:
                    raise PathError(f"{arc}: the when {group['when']!r} allows {state_label(state)}, "
                                    f"which the logic step has no arc for")
                if (cell, *key[:3]) not in covered:
                    missing.append(f"{arc} when {state_label(state)} is at no stage")
    for kind, found, axis in (("input slew", slews, "the first stage's slew index"),
                              ("final load", loads, "the last stage's load index")):
        for name in CLASSES:
            if name not in found:
                missing.append(f"no {kind} lies in the {name} interval of {axis}")
    return missing, notes


# OpenSTA

def side_port(number, pin):
    return f"s{number}_{pin}"


def chain_nodes(number, count=STAGES):
    """Input and output node of stage number (1 to count)."""
    node_in = "path_in" if number == 1 else f"n{number - 1}"
    node_out = "path_out" if number == count else f"n{number}"
    return node_in, node_out


def chain_verilog(path):
    """A netlist of one chain: its input, a port for every side input, three instances and its output."""
    sides = [side_port(number, pin) for number, stage in enumerate(path["stages"], 1)
             for pin in sorted(stage["sides"])]
    ports = ["path_in", *sides, "path_out"]
    lines = [f"module {path['name']} ({', '.join(ports)});", "  input path_in;"]
    lines += [f"  input {port};" for port in sides]
    count = len(path["stages"])
    lines += ["  output path_out;", "  wire " + ", ".join(f"n{n}" for n in range(1, count)) + ";"]
    for number, stage in enumerate(path["stages"], 1):
        node_in, node_out = chain_nodes(number, count)
        pins = [f".{stage['input']}({node_in})"]
        pins += [f".{pin}({side_port(number, pin)})" for pin in sorted(stage["sides"])]
        pins.append(f".{stage['output']}({node_out})")
        lines.append(f"  {stage['cell']} stage{number} ({', '.join(pins)});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def write_sta_inputs(paths, out_dir, library, header):
    """One netlist per chain and the list that tcl/paths.tcl reads."""
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    entries = []
    for path in paths:
        netlist = out_dir / f"{path['name']}.v"
        netlist.write_text(chain_verilog(path))
        cases = " ".join(f"{side_port(number, pin)} {bit}" for number, stage in enumerate(path["stages"], 1)
                         for pin, bit in sorted(stage["sides"].items()))
        quiet = " ".join(f"stage{number} {pin} {stage['output']}" for number, stage in enumerate(path["stages"], 1)
                         for pin in sorted(stage["sides"]))
        slew = path["input_slew_ps"] * 1e-12 / header["time_scale"]
        load = path["load_ff"] * 1e-15 / header["cap_scale"]
        entries.append(f"  {{{path['name']} {{{netlist.resolve()}}} {slew!r} {load!r} {{{cases}}} {{{quiet}}}}}")
    listing = out_dir / "chains.tcl"
    listing.write_text(f"set library {{{Path(library).resolve()}}}\nset chains {{\n" + "\n".join(entries) + "\n}\n")
    return listing


def run_sta(listing, script=SCRIPT):
    """OpenSTA's text for every chain and edge."""
    sta = shutil.which("sta")
    if sta is None:
        raise PathError("OpenSTA (sta) is not on PATH")
    if not Path(script).exists():
        raise PathError(f"{script} not found")
    env = dict(os.environ, OSOCVGEN_PATH_LIST=str(Path(listing).resolve()))
    found = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                           env=env, check=False)
    text = found.stdout + found.stderr
    (Path(listing).parent / "sta.log").write_text(text)
    if found.returncode != 0:
        raise PathError(f"OpenSTA exited with {found.returncode}: {text.strip().splitlines()[-1:] or ''}")
    return text


NUMBER = r"-?\d+\.\d+"
ROW = re.compile(rf"^\s*(?:({NUMBER})\s+)?(?:({NUMBER})\s+)?({NUMBER})\s+({NUMBER})\s+([v^])\s+(\S+)\s+\((\S+)\)$")
EXTERNAL = re.compile(rf"^\s*({NUMBER})\s+({NUMBER})\s+([v^])\s+input external delay$")
ARRIVAL = re.compile(rf"^\s*({NUMBER})\s+data arrival time$")
FIXED = ("Path Group: unconstrained", "Path Type: max", "(Path is unconstrained)",
         "Cap        Slew       Delay        Time   Description")


def parse_report(lines, path, edge):
    """A path's delay and each stage's input slew, load, delay and output slew from one report."""
    where = f"OpenSTA report of {path['name']} ({edge} input)"
    rows, arrival = [], None
    for line in lines:
        text = line.strip()
        if not text or set(text) == {"-"} or text in FIXED:
            continue
        if text == "Startpoint: path_in (input port)" or text == "Endpoint: path_out (output port)":
            continue
        if text.startswith("Startpoint:") or text.startswith("Endpoint:"):
            raise PathError(f"{where}: unexpected {text!r}")
        match = EXTERNAL.match(line)
        if match:
            if float(match.group(2)) != 0.0 or MARK[match.group(3)] != edge:
                raise PathError(f"{where}: unexpected input external delay {text!r}")
            continue
        match = ARRIVAL.match(line)
        if match:
            arrival = float(match.group(1))
            continue
        match = ROW.match(line)
        if not match:
            raise PathError(f"{where}: unparsed line {text!r}")
        cap, slew, delay, time, mark, pin, kind = match.groups()
        if slew is None and cap is not None:
            cap, slew = None, cap
        rows.append({"cap": float(cap) if cap else None, "slew": float(slew), "delay": float(delay),
                     "time": float(time), "edge": MARK[mark], "pin": pin, "kind": kind})
    if arrival is None:
        raise PathError(f"{where}: no data arrival time")

    expected = [("path_in", "in")]
    for number, stage in enumerate(path["stages"], 1):
        expected += [(f"stage{number}/{stage['input']}", stage["cell"]),
                     (f"stage{number}/{stage['output']}", stage["cell"])]
    expected.append(("path_out", "out"))
    if [(row["pin"], row["kind"]) for row in rows] != expected:
        raise PathError(f"{where}: the path runs through {[row['pin'] for row in rows]}, "
                        f"not {[pin for pin, _ in expected]}")
    if rows[0]["edge"] != edge or rows[-1]["time"] != arrival:
        raise PathError(f"{where}: the path does not start with a {edge} input or end at its arrival time")
    stages = []
    for number in range(len(path["stages"])):
        pin_row, out_row = rows[1 + 2 * number], rows[2 + 2 * number]
        if out_row["cap"] is None:
            raise PathError(f"{where}: stage {number + 1} output has no load")
        stages.append({"in_edge": pin_row["edge"], "out_edge": out_row["edge"], "slew_in": pin_row["slew"],
                       "load": out_row["cap"], "delay": out_row["delay"], "slew_out": out_row["slew"]})
    return {"delay": arrival, "stages": stages}


def parse_sta(text, paths):
    """Every chain's report for both edges. A line outside a report, a warning or a missing report fails."""
    sections, current = {}, None
    for line in text.splitlines():
        if line.startswith("OSOC-PATH "):
            parts = line.split()
            if len(parts) != 3 or parts[2] not in EDGES:
                raise PathError(f"OpenSTA: garbled marker {line!r}")
            current = (parts[1], parts[2])
            if current in sections:
                raise PathError(f"OpenSTA: {parts[1]} {parts[2]} reported twice")
            sections[current] = []
            continue
        if line.strip() == "OSOC-END":
            current = "end"
            continue
        if current is None or current == "end":
            if line.strip():
                raise PathError(f"OpenSTA: unexpected line {line.strip()!r}")
            continue
        sections[current].append(line)
    if current != "end":
        raise PathError("OpenSTA stopped before the end of the chain list")
    wanted = {(path["name"], edge) for path in paths for edge in EDGES}
    extra = set(sections) - wanted
    if extra:
        raise PathError(f"OpenSTA reported chains that are not in the list: {sorted(extra)}")
    found = {}
    for path in paths:
        for edge in EDGES:
            if (path["name"], edge) not in sections:
                raise PathError(f"OpenSTA: no report for {path['name']} ({edge} input)")
            found[path["name"], edge] = parse_report(sections[path["name"], edge], path, edge)
    return found


def check_lookups(path, edge, report, groups):
    """Each stage's delay is its own group's table at the slew and load that OpenSTA reports, which shows
    that case analysis picked the group of the stage's side state."""
    for number, (stage, figures) in enumerate(zip(path["stages"], report["stages"]), 1):
        group = stage_group(groups, stage, f"path {path['name']} stage {number}")
        table = group["tables"][f"cell_{figures['out_edge']}"]
        try:
            value = bilinear(*table, figures["slew_in"], figures["load"])
            slopes = (abs(bilinear(*table, figures["slew_in"] + 1e-3, figures["load"]) - value) / 1e-3
                      + abs(bilinear(*table, figures["slew_in"], figures["load"] + 1e-4) - value) / 1e-4)
        except TableError as err:
            raise PathError(f"path {path['name']} stage {number}: {err}") from None
        if abs(value - figures["delay"]) > DIGIT * (1.0 + slopes) + 1e-12:
            raise PathError(f"path {path['name']} ({edge} input) stage {number}: OpenSTA's delay "
                            f"{figures['delay']:.6f} is not the {group['when'] or 'always'} group's "
                            f"{value:.6f} at slew {figures['slew_in']:.6f} and load {figures['load']:.6f}")


# ngspice

def path_job(path, edge, prepared, corner, settings, ideal_caps=None):
    """One deck of a chain and input edge. With ideal_caps, each stage's load is an ideal capacitor of the
    next stage's written pin capacitance, and the next stage is driven by a copy of that node."""
    header = prepared["liberty"]["header"]
    vdd = corner.vdd
    cells = [stage["cell"] for stage in path["stages"]]
    models = kit.models_for(prepared, cells)
    netlists = sorted({prepared["netlists"][cell] for cell in cells})

    def level(name, direction):
        return header[f"{name}_{direction}"] / 100.0 * vdd

    ramp = nominal._ramp(path["input_slew_ps"] * 1e-12 / header["time_scale"], header, edge)
    load = path["load_ff"] * 1e-15
    supplies, sides, stages = {}, {}, []
    settle = 2.0 * ramp
    in_dir = edge
    for number, stage in enumerate(path["stages"], 1):
        cell_data = prepared["liberty"]["cells"][stage["cell"]]
        supplies.update(logic.supplies(cell_data, header))
        ports = logic.signal_pins(cell_data, prepared["netlists"][stage["cell"]])[0]
        arc = [a for a in read_logic_arcs(stage["cell"])
               if a["pin"] == stage["input"] and a["output"] == stage["output"] and a["state"] == stage["sides"]
               and a.get("type", "combinational") == "combinational"]
        if len(arc) != 1:
            raise PathError(f"path {path['name']} stage {number}: the logic step has {len(arc)} arcs for it")
        out_dir = in_dir if arc[0]["sense"] == "positive_unate" else OTHER[in_dir]
        node_in, node_out = chain_nodes(number)
        if ideal_caps and number > 1:
            node_in = f"{node_in}_copy"
        wired = []
        for port in ports:
            if port == stage["input"]:
                wired.append(node_in)
            elif port == stage["output"]:
                wired.append(node_out)
            elif port in stage["sides"]:
                wired.append(side_port(number, port))
                sides[side_port(number, port)] = stage["sides"][port] * vdd
            elif port in cell_data["pg_pins"] and port in SUPPLY_PORTS:
                wired.append(port)
            elif cell_data["pins"].get(port, {}).get("direction") == "output":
                wired.append(f"s{number}_open_{port}")
            else:
                raise PathError(f"path {path['name']} stage {number}: port {port} of {stage['cell']} has no net")
        first, last = ("lower", "upper") if out_dir == "rise" else ("upper", "lower")
        stage_load = load if number == STAGES else None
        ideal = ""
        if ideal_caps and number < STAGES:
            stage_load = ideal_caps[number - 1]
            ideal = nominal._fmt(stage_load)
        stages.append({
            "name": f"stage{number}", "cell": stage["cell"], "ports": wired, "node": node_out, "from_node": node_in,
            "ideal": ideal, "in_dir": in_dir, "out_dir": out_dir,
            "in_volts": nominal._fmt(level("input_threshold_pct", in_dir)),
            "out_volts": nominal._fmt(level("output_threshold_pct", out_dir)),
            "slew_from": nominal._fmt(level(f"slew_{first}_threshold_pct", out_dir)),
            "slew_to": nominal._fmt(level(f"slew_{last}_threshold_pct", out_dir))})
        floor = nominal.settle_floor(stage["cell"], settings)
        # a pin load is not known before the run, so its settling takes the largest written capacitance
        pin_load = stage_load if stage_load is not None else max_pin_capacitance(corner, path, number)
        settle += 4.0 * (floor + pin_load * nominal.SETTLE_OHMS)
        in_dir = out_dir

    start, stop = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    tstop = nominal.LEAD_S + ramp + settle
    pwl = [0.0, start, nominal.LEAD_S, start, nominal.LEAD_S + ramp, stop, tstop, stop]
    tmax = max(1e-13, min(PATH_STEP_S, (ramp + load * nominal.STEP_OHMS) / 20.0))
    deck = logic.deck_env().get_template("path.sp.j2").render(
        name=path["name"], in_dir=edge, ideal=bool(ideal_caps), models=pool.run_path(models),
        netlists=[pool.run_path(n) for n in netlists], temp=corner.temp, options=logic.SIM_OPTIONS,
        supplies=supplies, sides=sides, pwl=[nominal._fmt(v) for v in pwl], stages=stages,
        load=nominal._fmt(load), tstep=nominal._fmt(tmax), tstop=nominal._fmt(tstop), tmax=nominal._fmt(tmax),
        in_volts=nominal._fmt(level("input_threshold_pct", edge)),
        out_volts=nominal._fmt(level("output_threshold_pct", in_dir)), out_dir=in_dir,
        final=nominal._fmt(tstop - 0.01 * settle))
    label = f"path {path['name']} {edge}" + (" ideal" if ideal_caps else "")
    job = pool.Job(label, deck, [models, *netlists], ["path"])
    return job, {"out_dir": in_dir, "final_volts": vdd if in_dir == "rise" else 0.0}


_LOGIC = {}


def read_logic_arcs(cell):
    if cell not in _LOGIC:
        path = BUILD / "logic" / f"{cell}.json"
        if not path.exists():
            raise PathError(f"{path} not found; run make lib first")
        _LOGIC[cell] = json.loads(path.read_text())["arcs"]
    return _LOGIC[cell]


def max_pin_capacitance(corner, path, number):
    """The next stage's input pin capacitance as written, in farads."""
    stage = path["stages"][number]
    written = written_pin_caps(stage["cell"], merged_library(corner))
    return max(written[stage["input"]].values())


_CAPS = {}
_PARSED = {}


def written_pin_caps(cell, library):
    """rise and fall capacitance of every input pin of a cell in the merged library, in farads."""
    key = (cell, str(library))
    if key not in _CAPS:
        if str(library) not in _PARSED:
            _PARSED[str(library)] = parse_merged(library)
        try:
            _CAPS[key] = written_capacitance(library, cell, library=_PARSED[str(library)])
        except CheckError as err:
            raise PathError(str(err)) from None
    return _CAPS[key]


def spice_figures(name, result, plan, header, vdd):
    """Path delay and each stage's delay and output slew, in library time units, from one deck."""
    try:
        values = result["path"]
        delay = values["delay"]
        stages = [{"delay": values[f"d{n}"], "slew_out": values[f"s{n}"] / header["slew_derate_from_library"]}
                  for n in range(1, STAGES + 1)]
        settle = values["settle"]
    except (KeyError, TypeError) as err:
        raise PathError(f"{name}: the deck gave no measure {err}") from None
    if abs(settle - plan["final_volts"]) > nominal.SETTLE_BAND * vdd:
        raise PathError(f"{name}: the output did not settle ({settle:.3f} V)")
    if not delay > 0.0 or any(not s["delay"] > 0.0 or not s["slew_out"] > 0.0 for s in stages):
        raise PathError(f"{name}: a delay or slew is not positive")
    scale = header["time_scale"]
    return {"delay": delay / scale,
            "stages": [{"delay": s["delay"] / scale, "slew_out": s["slew_out"] / scale} for s in stages]}


def deck_seconds():
    """CPU seconds of the last pool run's decks as each was simulated, None where a cached deck has none."""
    spent = [stored if cached else seconds for seconds, stored, cached in
             zip(pool.run_jobs.job_seconds, pool.run_jobs.stored_seconds, pool.run_jobs.from_cache)]
    return None if None in spent else sum(spent)


# gate

def error_pct(sta, spice):
    if not spice > 0.0 or not sta > 0.0:
        raise PathError(f"path delays must be positive (OpenSTA {sta}, ngspice {spice})")
    return (sta - spice) / spice * 100.0


def judge(sta, spice, bound_pct=BOUND_PCT):
    error = error_pct(sta, spice)
    return error, abs(error) <= bound_pct


def prepare(corner_name, config_path=None):
    config = cfg.load(config_path)
    corner = cfg.corner_by_name(config, corner_name)
    cells, left_out = library_cells(config, corner.name)
    paths = read_paths(config, left_out)
    groups = read_groups(merged_library(corner), cells)
    missing, notes = coverage(paths, groups, read_logic(BUILD / "logic", cells), cells)
    for note in notes:
        print(f"paths: {note}", flush=True)
    if missing:
        for item in missing:
            print(f"paths: coverage: {item}", flush=True)
        raise PathError(f"the chain list misses {len(missing)} coverage items")
    print(f"paths: {len(paths)} chains cover each of the {len(cells)} cells of the library as a middle stage, "
          f"every written side state and the first, a middle and the last interval of slew and load", flush=True)
    prepared = kit.prepare(corner, cells, extracted=config["library"].get("extracted", []))
    return config, corner, paths, groups, prepared


def run(corner_name, config_path=None):
    config, corner, paths, groups, prepared = prepare(corner_name, config_path)
    header = prepared["liberty"]["header"]
    out_dir = BUILD / "paths"
    library = merged_library(corner)

    # OpenSTA, one run for every chain
    print(f"paths: OpenSTA on {len(paths)} chains, both input edges", flush=True)
    listing = write_sta_inputs(paths, out_dir / corner.name, library, header)
    sta = parse_sta(run_sta(listing), paths)
    to_ps = header["time_scale"] / 1e-12
    for path in paths:
        for edge in EDGES:
            report = sta[path["name"], edge]
            check_lookups(path, edge, report, groups)
            print(f"paths: {path['name']} {edge} input: OpenSTA {report['delay'] * to_ps:.2f} ps, stages "
                  + ", ".join(f"{stage['delay'] * to_ps:.2f}" for stage in report["stages"]) + " ps", flush=True)

    # ngspice, one deck per chain and edge
    jobs, plans = [], []
    for path in paths:
        for edge in EDGES:
            job, plan = path_job(path, edge, prepared, corner, config)
            jobs.append(job)
            plans.append((path, edge, plan))
    results = pool.run_jobs(jobs, progress="paths")

    rows, failed = [], []
    for job, (path, edge, plan), result in zip(jobs, plans, results):
        try:
            spice = spice_figures(job.name, result, plan, header, corner.vdd)
            error, passed = judge(sta[path["name"], edge]["delay"], spice["delay"])
        except PathError as err:
            print(f"paths: FAIL {path['name']} {edge}: {err}", flush=True)
            failed.append(f"{path['name']} {edge}")
            continue
        row = {"path": path["name"], "edge": edge, "sta": sta[path["name"], edge], "spice": spice,
               "error_pct": error, "passed": passed}
        rows.append(row)
        verdict = "pass" if passed else "FAIL"
        stages = ", ".join(f"{stage['delay'] * to_ps:.2f}" for stage in spice["stages"])
        print(f"paths: {path['name']} {edge} input: OpenSTA {row['sta']['delay'] * to_ps:.2f} ps, ngspice "
              f"{spice['delay'] * to_ps:.2f} ps (stages {stages} ps), error {error:+.2f} %, {verdict}", flush=True)
        if not passed:
            failed.append(f"{path['name']} {edge} ({error:+.2f} %)")

    out = out_dir / f"{corner.name}.json"
    out.write_text(json.dumps({"run": run_name(), "bound_pct": BOUND_PCT, "time_scale": header["time_scale"],
                               "deck_cpu_seconds": deck_seconds(), "paths": paths, "rows": rows,
                               "failed": failed}, indent=1))
    worst = max(rows, key=lambda r: abs(r["error_pct"]), default=None)
    if worst:
        print(f"paths: worst {worst['path']} {worst['edge']} {worst['error_pct']:+.2f} % against {BOUND_PCT:g} %",
              flush=True)
    if failed:
        print(f"paths: {len(failed)} of {2 * len(paths)} chain edges miss: {', '.join(failed)}", flush=True)
        return False
    print(f"paths: all {len(rows)} chain edges within {BOUND_PCT:g} %", flush=True)
    return True


def main(argv=None):
    parser = argparse.ArgumentParser(prog="osocvgen.qa.paths")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--config", default=None)
    args = parser.parse_args(argv)
    try:
        return 0 if run(args.corner, args.config) else 1
    except ERRORS as err:
        print(f"paths: error: {err}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
