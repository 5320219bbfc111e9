# Monte Carlo step

import argparse
import csv
import hashlib
import json
import math
import sys
import time
from pathlib import Path

from . import config as cfg
from . import kit, logic, pool
from .lookup import bilinear
from .nominal import SETTLE_BAND, _fmt, _ramp
from .pending import PendingError, read_left_out
from .writers.liberty import WriterError
from .writers.verilog import read_cell

BUILD = cfg.ROOT / "build"
PENDING = cfg.ROOT / "signoff" / "pending"
DEPTHS = 8
OTHER = {"rise": "fall", "fall": "rise"}
KINDS = ("enable", "disable")
# a deck settles in this many nominal stage delays per copy of the cell
SETTLE_SHARE = 1.0
# half periods are whole steps of this, so that a small change of a nominal delay leaves the deck text alone
TIME_GRAIN = 100e-12
# pre-driver, driver, measured stage, load stage and its load
SINGLE_STAGES = 5
COLUMNS = ["cell", "arc", "run", "edge", "depth", "seed", "delay"]
# main chains, the independent depth-1 decks of the sigma check, and the depth-4 replay
RUNS = ("main", "sigma", "replay")


class MonteCarloError(Exception):
    pass


def parse_when(when):
    """A side state from a Liberty condition such as !S&!A1."""
    state = {}
    for term in filter(None, (part.strip() for part in when.split("&"))):
        pin, bit = (term[1:], 0) if term.startswith("!") else (term, 1)
        if not pin.replace("_", "").isalnum() or pin in state:
            raise MonteCarloError(f"side state {when!r} is not a product of pins")
        state[pin] = bit
    return state


def split_key(key):
    """Pin, output, when and kind of a samples arc key pin:output:when, or pin:output:when:kind for a
    three-state arc (kind enable or disable)."""
    parts = key.split(":")
    if len(parts) not in (3, 4) or not all(parts[:2]) or (len(parts) == 4 and parts[3] not in KINDS):
        raise MonteCarloError(f"arc key {key!r} is not pin:output:when or pin:output:when:kind")
    kind = f"three_state_{parts[3]}" if len(parts) == 4 else "combinational"
    return parts[0], parts[1], parts[2], kind


def parse_arc_key(key):
    """cell, pin, output, side state and kind of a configured key cell:pin:output:when[:kind]."""
    cell, _, arc = key.partition(":")
    if not cell:
        raise MonteCarloError(f"arc key {key!r} names no cell")
    pin, output, when, kind = split_key(arc)
    return cell, pin, output, parse_when(when), kind


def arc_kind(arc):
    return arc.get("type", "combinational")


def arc_name(arc):
    kind = arc_kind(arc)
    suffix = "" if kind == "combinational" else " " + kind.replace("three_state_", "")
    return f"{arc['pin']}->{arc['output']} when {arc['when'] or 'always'}{suffix}"


def find_arc(logic_result, pin, output, state, kind="combinational"):
    found = [arc for arc in logic_result["arcs"]
             if arc["pin"] == pin and arc["output"] == output and arc["state"] == state and arc_kind(arc) == kind]
    if len(found) != 1:
        wanted = "&".join(("" if bit else "!") + name for name, bit in sorted(state.items())) or "always"
        raise MonteCarloError(f"{logic_result['cell']} has {len(found)} {kind} arcs {pin}->{output} when {wanted}")
    return found[0]


def composed(key):
    """A three-state arc's depth-n delay is composed from n single-stage samples."""
    return split_key(key)[3] != "combinational"


def node_edges(sense, first, count):
    """The edge at nodes 0 to count when the source makes its first edge. The source drives a pre-driver
    copy, whose output drives the driver stage, whose output is node 0."""
    edges = [first]
    for _ in range(count + 2):
        edges.append(edges[-1] if sense == "positive_unate" else OTHER[edges[-1]])
    return edges[2:]


def stage_ports(ports, arc, state, node_in, node_out, spare, side="side"):
    """One copy of the cell: the arc's pin and output on chain nodes, side inputs on their sources."""
    wired = []
    for port in ports:
        if port == arc["pin"]:
            wired.append(node_in)
        elif port == arc["output"]:
            wired.append(node_out)
        elif port in state:
            wired.append(f"{side}_{port}")
        else:
            wired.append(f"{spare}_{port}" if port not in SUPPLY_PORTS else port)
    return wired


SUPPLY_PORTS = ("VPWR", "VGND", "VPB", "VNB")


def when_states(when):
    """The side states that a written when allows, one for each term of a sum."""
    if not when:
        return [{}]
    states = []
    for term in when.split("|"):
        term = term.strip()
        if term.startswith("(") and term.endswith(")"):
            term = term[1:-1]
        states.append(parse_when(term))
    return states


def written_cells(lib_path, cells):
    """Each cell's timing groups and input capacitances as a Liberty file writes them."""
    library = kit.parse_library(lib_path)
    found = {}
    for cell in cells:
        try:
            found[cell] = read_cell(lib_path, cell, library)
        except WriterError as err:
            raise MonteCarloError(str(err)) from None
    return found


def written_group(written, arc):
    """The written timing group that holds the arc's side state. An enable or disable group has no when,
    so it is found by its pins and type."""
    kind = arc_kind(arc)
    found = []
    for out in written["outputs"]:
        if out["name"] != arc["output"]:
            continue
        for group in out["timing"]:
            if group["pin"] != arc["pin"] or group["type"] != kind:
                continue
            if kind != "combinational" or arc["state"] in when_states(group["when"]):
                found.append(group)
    if len(found) != 1:
        raise MonteCarloError(f"{written['cell']}: {len(found)} written timing groups hold {arc_name(arc)}")
    return found[0]


def stage_delay(settings, written, arc, header):
    """The delay of the arc's written timing group in seconds at twice the input slew and twice the pin's
    written capacitance, the larger of rise and fall. An enable or disable arc takes its own edge's table,
    because the group's other table comes from another side state."""
    group = written_group(written, arc)
    if written["time_scale"] != header["time_scale"]:
        raise MonteCarloError(f"{written['cell']}: the written time unit {written['time_unit']} is not the kit's")
    try:
        load = 2.0 * written["capacitance"][arc["pin"]]
    except KeyError:
        raise MonteCarloError(f"{written['cell']}: input {arc['pin']} has no written capacitance") from None
    slew = 2.0 * settings["input_slew_ps"] * 1e-12 / header["time_scale"]
    tables = ("cell_rise", "cell_fall") if arc_kind(arc) == "combinational" else (f"cell_{arc['edge']}",)
    stage = 0.0
    for table in tables:
        index_1, index_2, values = group["tables"][table]
        stage = max(stage, bilinear(index_1, index_2, values, slew, load))
    if not stage > 0.0:
        raise MonteCarloError(f"{written['cell']} {arc_name(arc)}: no positive written delay to time the chain by")
    return stage * header["time_scale"]


def whole_grain(seconds):
    """Seconds rounded up to a whole time grain, one grain at least."""
    return max(1, math.ceil(round(seconds / TIME_GRAIN, 6))) * TIME_GRAIN


def half_period(settings, written, arc, header, copies):
    """The arc's written stage delay for every copy of the cell in the deck, rounded up to a whole grain."""
    return whole_grain(SETTLE_SHARE * copies * stage_delay(settings, written, arc, header))


def deck_times(settings, written, arc, header, copies):
    """Half period and tail of a chain, single-stage or replay deck with this many copies of the cell.

    Every deck of an arc takes the main chain's half period, because a shorter one moved the single-stage
    deck's second-edge delay on mux2i_2 by 0.2 ps against the chain's, five times the settings study's limit.
    The run then ends the deck's own settling time after the second edge."""
    half = half_period(settings, written, arc, header, DEPTHS + 4)
    return half, min(half, half_period(settings, written, arc, header, copies))


def options(settings):
    """Simulator options of the chain, single-stage and replay decks."""
    trtol = settings["trtol"]
    if isinstance(trtol, bool) or not isinstance(trtol, (int, float)) or not trtol > 0:
        raise MonteCarloError(f"[montecarlo] trtol must be a positive number, not {trtol!r}")
    return f"method=gear reltol=1e-4 trtol={trtol:g}"


def timing(header, vdd, settings, half, tail_time=None):
    """Pulse and transient settings shared by the chain and single-stage decks. The run ends tail_time,
    by default a half period, after the second edge."""
    lead = settings["lead_ps"] * 1e-12
    tail_time = tail_time or half
    slew_index = settings["input_slew_ps"] * 1e-12 / header["time_scale"]
    rise, fall = _ramp(slew_index, header, "rise"), _ramp(slew_index, header, "fall")
    pwl = [0.0, 0.0, lead, 0.0, lead + rise, vdd, lead + half, vdd, lead + half + fall, 0.0,
           lead + 2 * half, 0.0]
    tmax = settings["max_step_ps"] * 1e-12
    return {"pwl": [_fmt(v) for v in pwl], "tstop": _fmt(lead + half + tail_time), "tstep": _fmt(tmax),
            "tmax": _fmt(tmax), "settle_at": [_fmt(lead + 0.98 * half), _fmt(lead + half + 0.98 * tail_time)],
            "lead": _fmt(lead), "half": half}


def _level(header, name, vdd):
    return _fmt(header[name] / 100.0 * vdd)


def _common(cell, arc, cell_data, corner, netlist):
    ports = logic.signal_pins(cell_data, netlist)[0]
    for port in ports:
        if port in cell_data["pg_pins"] and port not in SUPPLY_PORTS:
            raise MonteCarloError(f"{cell}: supply port {port} is not one the chain wires")
    return ports, {pin: bit * corner.vdd for pin, bit in arc["state"].items()}


def chain_job(cell, arc, seed, header, corner, netlist, models, cell_data, settings, half, depths=DEPTHS,
              tail_time=None):
    """One sample of an arc's chain: a pre-driver, the driver, measured stages 1 to depths, a load stage and
    its own load."""
    ports, sides = _common(cell, arc, cell_data, corner, netlist)
    vdd = corner.vdd
    plan = timing(header, vdd, settings, half, tail_time)
    stages = [{"name": "xpre", "ports": stage_ports(ports, arc, arc["state"], "chain_in", "pre_out", "xpre")}]
    for number in range(depths + 3):
        node_in = "pre_out" if number == 0 else f"n{number - 1}"
        stages.append({"name": f"x{number}",
                       "ports": stage_ports(ports, arc, arc["state"], node_in, f"n{number}", f"x{number}")})
    edges = []
    for launch, settle_at in zip(("rise", "fall"), plan["settle_at"]):
        nodes = node_edges(arc["sense"], launch, depths)
        edges.append({
            "name": nodes[1], "start_dir": nodes[0],
            "start_volts": _level(header, f"input_threshold_pct_{nodes[0]}", vdd),
            "depths": [{"number": n, "dir": nodes[n],
                        "volts": _level(header, f"output_threshold_pct_{nodes[n]}", vdd)}
                       for n in range(1, depths + 1)],
            "settle_at": settle_at, "settled": vdd if nodes[depths] == "rise" else 0.0})
    deck = logic.deck_env().get_template("chain.sp.j2").render(
        cell=cell, pin=arc["pin"], output=arc["output"], when=arc["when"], seed=seed,
        models=pool.run_path(models), netlist=pool.run_path(netlist), temp=corner.temp,
        options=options(settings), supplies=logic.supplies(cell_data, header), sides=sides,
        launch=("rise", "fall"), stages=stages, depths=depths, edges=edges, **plan)
    name = f"{cell} {arc_name(arc)} seed {seed}"
    return pool.Job(name, deck, [models, netlist], [edge["name"] for edge in edges]), edges


def single_job(cell, arc, seed, header, corner, netlist, models, cell_data, settings, half, tail_time=None):
    """One sample of the separate single-stage deck: pre-driver, driver, one measured stage, load stage and
    its own load."""
    ports, sides = _common(cell, arc, cell_data, corner, netlist)
    vdd = corner.vdd
    plan = timing(header, vdd, settings, half, tail_time)
    edges = []
    for launch, settle_at in zip(("rise", "fall"), plan["settle_at"]):
        nodes = node_edges(arc["sense"], launch, 1)
        edges.append({
            "name": nodes[1], "start_dir": nodes[0], "end_dir": nodes[1],
            "start_volts": _level(header, f"input_threshold_pct_{nodes[0]}", vdd),
            "end_volts": _level(header, f"output_threshold_pct_{nodes[1]}", vdd),
            "settle_at": settle_at, "settled": vdd if nodes[1] == "rise" else 0.0})
    state = arc["state"]
    deck = logic.deck_env().get_template("single_stage.sp.j2").render(
        cell=cell, pin=arc["pin"], output=arc["output"], when=arc["when"], seed=seed,
        models=pool.run_path(models), netlist=pool.run_path(netlist), temp=corner.temp,
        options=options(settings), supplies=logic.supplies(cell_data, header), sides=sides,
        pre=stage_ports(ports, arc, state, "chain_in", "pre_out", "xpre"),
        driver=stage_ports(ports, arc, state, "pre_out", "stage_in", "xdriver"),
        stage=stage_ports(ports, arc, state, "stage_in", "stage_out", "xstage"),
        load=stage_ports(ports, arc, state, "stage_out", "load_out", "xload"),
        end=stage_ports(ports, arc, state, "load_out", "end_out", "xend"),
        edges=edges, **plan)
    name = f"{cell} {arc_name(arc)} single stage seed {seed}"
    return pool.Job(name, deck, [models, netlist], [edge["name"] for edge in edges]), edges


def data_arc(logic_result, arc):
    """The combinational arc of the same output that drives the three-state stage's neighbours."""
    found = [item for item in logic_result["arcs"] if item["output"] == arc["output"]
             and arc_kind(item) == "combinational" and item["sense"] == "positive_unate"]
    if not found:
        raise MonteCarloError(f"{logic_result['cell']} has no non-inverting arc to {arc['output']} to drive "
                              f"a three-state stage with")
    return found[0]


def three_state_job(cell, arc, seed, header, corner, netlist, models, cell_data, settings, logic_result,
                    three_state, half):
    """One sample of an enable or disable arc: a driver copy sets the enable pin, and the measured stage's
    output starts at the other rail (enable) or is pulled towards it (disable)."""
    ports, sides = _common(cell, arc, cell_data, corner, netlist)
    vdd, edge = corner.vdd, arc["edge"]
    driving = data_arc(logic_result, arc)
    disable = arc_kind(arc) == "three_state_disable"
    # three-state stages keep the settings that the nominal decks use, which the settings study did not cover
    plan = timing(header, vdd, dict(settings, max_step_ps=settings["three_state_max_step_ps"]), half)
    lead = settings["lead_ps"] * 1e-12

    # one edge at the enable pin, from a source that rests at the other level
    in_dir = "rise" if arc["sense"] == "positive_unate" else "fall"
    ramp = _ramp(settings["input_slew_ps"] * 1e-12 / header["time_scale"], header, in_dir)
    start, stop = (0.0, vdd) if in_dir == "rise" else (vdd, 0.0)
    pwl = [0.0, start, lead, start, lead + ramp, stop, lead + half, stop]
    other = 0.0 if edge == "rise" else vdd
    if disable:
        other = vdd if edge == "rise" else 0.0
    departure = three_state["departure_pct"] / 100.0 * vdd

    sources = {f"side_{pin}": volts for pin, volts in sides.items()}
    sources.update({f"data_{pin}": bit * vdd for pin, bit in driving["state"].items()})
    deck = logic.deck_env().get_template("three_state_stage.sp.j2").render(
        cell=cell, pin=arc["pin"], output=arc["output"], kind=arc_kind(arc).replace("three_state_", ""),
        when=arc["when"], seed=seed, models=pool.run_path(models), netlist=pool.run_path(netlist),
        temp=corner.temp, options=logic.SIM_OPTIONS, supplies=logic.supplies(cell_data, header), sources=sources,
        pwl=[_fmt(v) for v in pwl], tstep=plan["tstep"], tstop=_fmt(lead + half), tmax=plan["tmax"],
        pre=stage_ports(ports, driving, driving["state"], "chain_in", "pre_out", "xpre", "data"),
        driver=stage_ports(ports, driving, driving["state"], "pre_out", "stage_in", "xdriver", "data"),
        stage=stage_ports(ports, arc, arc["state"], "stage_in", "stage_out", "xstage"),
        load=stage_ports(ports, driving, driving["state"], "stage_out", "load_out", "xload", "data"),
        end=stage_ports(ports, driving, driving["state"], "load_out", "end_out", "xend", "data"),
        disable=disable, rail=_fmt(other), pull_ohms=_fmt(three_state["pull_ohms"]),
        departure=_fmt(departure if edge == "rise" else -departure), lead=_fmt(lead), edge=edge,
        start_dir=in_dir, start_volts=_level(header, f"input_threshold_pct_{in_dir}", vdd),
        end_volts=_level(header, f"output_threshold_pct_{edge}", vdd), settle_at=_fmt(lead + 0.98 * half))
    # a released output is judged against its driven level as the nominal step does, with a 10 % band,
    # because the pull resistor draws that level some way from the rail through the stacked output device
    settled = (vdd if edge == "fall" else 0.0) if disable else (vdd if edge == "rise" else 0.0)
    band = logic.RAIL_FRACTION if disable else SETTLE_BAND
    name = f"{cell} {arc_name(arc)} stage seed {seed}"
    return pool.Job(name, deck, [models, netlist], [edge]), [{"name": edge, "settled": settled, "band": band}]


def deck_hashes(jobs, plans, keys=None):
    """{cell:arc key: {run: SHA-256 over the cache keys of the run's decks in seed order}}, which changes with
    a deck's text, an included file or the ngspice version. keys, where given, are the jobs' cache keys."""
    found = {}
    for job, key, (cell, arc, run_name, seed, _, _) in zip(jobs, keys or map(pool.cache_key, jobs), plans):
        found.setdefault(f"{cell}:{arc_key(arc)}", {}).setdefault(run_name, []).append((seed, key))
    return {arc: {run_name: hashlib.sha256("\n".join(key for _, key in sorted(seeds)).encode()).hexdigest()
                  for run_name, seeds in runs.items()}
            for arc, runs in found.items()}


def sample_rows(cell, arc, run, seed, job, edges, result, vdd, depths):
    """Rows of the samples file from one deck, after its settle and sign checks."""
    rows = []
    for edge in edges:
        values = result[edge["name"]]
        if abs(values["settle"] - edge["settled"]) > edge.get("band", SETTLE_BAND) * vdd:
            raise MonteCarloError(f"{job.name}: the last stage did not settle before the next edge "
                                  f"({edge['name']}, {values['settle']:.3f} V)")
        for depth in range(1, depths + 1):
            key = f"d{depth}"
            if key not in values:
                raise MonteCarloError(f"{job.name}: no {edge['name']} delay at depth {depth}")
            if values[key] <= 0.0:
                raise MonteCarloError(f"{job.name}: {edge['name']} delay at depth {depth} is not positive "
                                      f"({values[key]:g} s)")
            rows.append({"cell": cell, "arc": arc_key(arc), "run": run, "edge": edge["name"],
                         "depth": depth, "seed": seed, "delay": repr(values[key])})
    return rows


def arc_key(arc):
    kind = arc_kind(arc)
    suffix = "" if kind == "combinational" else ":" + kind.replace("three_state_", "")
    return f"{arc['pin']}:{arc['output']}:{arc['when']}{suffix}"


def seeds(config, run, count):
    table = config["seeds"]
    base, span = table[run], table["span"]
    if count > span:
        raise MonteCarloError(f"{count} samples exceed the seed span {span}")
    return [base + index for index in range(count)]


def check_seed_ranges(config):
    """The runs' seed ranges may not overlap."""
    table = config["seeds"]
    span = table["span"]
    ranges = sorted((table[name], name) for name in table if name != "span")
    for (low, name), (high, other) in zip(ranges, ranges[1:]):
        if low + span > high:
            raise MonteCarloError(f"seed ranges {name} ({low}) and {other} ({high}) overlap within span {span}")


def write_samples(path, rows):
    """The samples file, written whole and then moved into place."""
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(".tmp")
    with open(tmp, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        writer.writerows(rows)
    tmp.replace(path)


def read_samples(path):
    """Rows of a samples file. A missing file, column or value fails."""
    path = Path(path)
    if not path.exists():
        raise MonteCarloError(f"samples file {path} not found")
    rows = []
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != COLUMNS:
            raise MonteCarloError(f"{path}: columns {reader.fieldnames} are not {COLUMNS}")
        for number, row in enumerate(reader, 2):
            try:
                row["depth"] = int(row["depth"])
                row["seed"] = int(row["seed"])
                row["delay"] = float(row["delay"])
            except (TypeError, ValueError):
                raise MonteCarloError(f"{path} line {number}: unparsed row {row}") from None
            if row["edge"] not in OTHER or row["run"] not in RUNS or None in row or None in row.values():
                raise MonteCarloError(f"{path} line {number}: unparsed row {row}")
            if not 0.0 < row["delay"] < float("inf"):
                raise MonteCarloError(f"{path} line {number}: delay {row['delay']!r} is not a positive time")
            rows.append(row)
    if not rows:
        raise MonteCarloError(f"{path} holds no sample")
    return rows


def sample_arcs(config, names):
    """Arc keys of the run: the CI sample, or every arc of the named cells."""
    if names == "ci":
        return list(config["ci"]["montecarlo_arcs"])
    keys = []
    for cell in names:
        logic_result = json.loads((BUILD / "logic" / f"{cell}.json").read_text())
        keys += [f"{cell}:{arc_key(arc)}" for arc in logic_result["arcs"]]
    return keys


def release_order(config):
    """The configured cells in the order a release runs them, so that whole cells finish early."""
    order = config["montecarlo"].get("release_order")
    cells = config["library"]["cells"]
    if not isinstance(order, list) or sorted(order) != sorted(cells) or len(set(order)) != len(order):
        raise MonteCarloError(f"[montecarlo] release_order {order!r} does not name every configured cell once")
    return order


def left_out_rows(corner, pending=None):
    """{cell: pending row} of the cells that the pending list holds as left out of the corner's library."""
    try:
        return read_left_out(pending or PENDING, corner)
    except PendingError as err:
        raise MonteCarloError(str(err)) from None


def print_skipped(label, cell, row):
    print(f"{label}: skip {cell}, left out of the library and listed as {row}", flush=True)


def skip_left_out(corner, build, label, pending=None, side_files=True):
    """{cell: pending row} of the cells left out of the corner's library, each printed as skipped. A left-out
    cell with a samples file in build, or with an AOCV or POCV file there where side_files is set, fails."""
    rows = left_out_rows(corner, pending)
    found = []
    for cell, row in rows.items():
        paths = [build / "montecarlo" / corner / f"{cell}.csv"]
        if side_files:
            paths += [build / kind / corner / f"{cell}.{kind}" for kind in ("aocv", "pocv")]
        present = [path for path in paths if path.exists()]
        found += [f"{path} ({row})" for path in present]
        if not present:
            print_skipped(label, cell, row)
    if found:
        raise MonteCarloError(f"cells left out of the library have Monte Carlo results in the build: "
                              f"{'; '.join(found)}")
    return rows


def run_cells(config, corner, which, cells=None, pending=None):
    """'ci', or the cells of an --all run: the named ones, or the release order less the cells left out of the
    library. A left-out cell that is named or holds a CI sample arc fails."""
    left_out = left_out_rows(corner, pending)
    if which == "ci":
        sample = sorted({parse_arc_key(key)[0] for key in config["ci"]["montecarlo_arcs"]} & set(left_out))
        if sample:
            raise MonteCarloError(f"the CI sample ([ci] montecarlo_arcs) holds arcs of cells left out of the "
                                  f"library: {', '.join(left_out[cell] for cell in sample)}")
        return "ci"
    named = [cell for cell in cells or [] if cell in left_out]
    if named:
        raise MonteCarloError(f"cells {', '.join(named)} are left out of the library "
                              f"({', '.join(left_out[cell] for cell in named)}), so no release runs them")
    if cells:
        return list(cells)

    # take the release order less the listed cells
    order = release_order(config)
    for cell in order:
        if cell in left_out:
            print_skipped("montecarlo", cell, left_out[cell])
    chosen = [cell for cell in order if cell not in left_out]
    if not chosen:
        raise MonteCarloError("every configured cell is left out of the library, so the release has no cell")
    return chosen


def build_jobs(config, corner, keys, first_only=False):
    """Decks of every sample of every arc, with their plans (cell, arc, run, seed, edges, depths). With
    first_only, only the deck of each run's first seed, as the release record's check renders them."""
    settings = config["montecarlo"]
    count, sigma_count = settings["samples"], settings["sigma_samples"]
    replay_count, replay_depth = settings["replay_samples"], settings["replay_depth"]
    cells = sorted({key.split(":")[0] for key in keys})

    # kit data and one mismatch model copy per cell
    section = f"{corner.process}_mm"
    prepared = kit.prepare(corner, cells, extracted=config["library"].get("extracted", []))
    header = prepared["liberty"]["header"]
    models = {cell: str(kit.trim_models(section, {cell: prepared["netlists"][cell]})) for cell in cells}
    written = written_cells(BUILD / "lib" / f"{corner.lib_name}.lib", cells)

    def chosen(run_name, total):
        return seeds(config, run_name, total)[:1] if first_only else seeds(config, run_name, total)

    # decks for every sample of every arc
    jobs, plans = [], []
    for key in keys:
        cell, pin, output, state, kind = parse_arc_key(key)
        logic_result = json.loads((BUILD / "logic" / f"{cell}.json").read_text())
        arc = find_arc(logic_result, pin, output, state, kind)
        cell_data = prepared["liberty"]["cells"][cell]
        netlist = prepared["netlists"][cell]
        common = (header, corner, netlist, models[cell], cell_data, settings)
        if kind != "combinational":
            half = half_period(settings, written[cell], arc, header, SINGLE_STAGES)
            for run_name, total in (("main", count * DEPTHS), ("sigma", sigma_count),
                                    ("replay", replay_count * replay_depth)):
                for seed in chosen(run_name, total):
                    job, edges = three_state_job(cell, arc, seed, *common, logic_result, config["three_state"],
                                                 half)
                    jobs.append(job)
                    plans.append((cell, arc, run_name, seed, edges, 1))
            continue
        half, chain_tail = deck_times(settings, written[cell], arc, header, DEPTHS + 4)
        for seed in chosen("main", count):
            job, edges = chain_job(cell, arc, seed, *common, half, tail_time=chain_tail)
            jobs.append(job)
            plans.append((cell, arc, "main", seed, edges, DEPTHS))
        half, single_tail = deck_times(settings, written[cell], arc, header, SINGLE_STAGES)
        for seed in chosen("sigma", sigma_count):
            job, edges = single_job(cell, arc, seed, *common, half, tail_time=single_tail)
            jobs.append(job)
            plans.append((cell, arc, "sigma", seed, edges, 1))
        half, replay_tail = deck_times(settings, written[cell], arc, header, replay_depth + 4)
        for seed in chosen("replay", replay_count):
            job, edges = chain_job(cell, arc, seed, *common, half, depths=replay_depth, tail_time=replay_tail)
            jobs.append(job)
            plans.append((cell, arc, "replay", seed, edges, replay_depth))
    return jobs, plans


def first_decks(jobs, plans, keys=None):
    """{cell:arc key: SHA-256 over the cache keys of the first seed's deck of each run}, which changes when any
    deck of the arc would, because a run's decks differ only in their seed. keys, where given, are the jobs'
    cache keys."""
    first = {}
    for job, key, (cell, arc, run_name, seed, _, _) in zip(jobs, keys or map(pool.cache_key, jobs), plans):
        found = first.setdefault(f"{cell}:{arc_key(arc)}", {})
        if run_name not in found or seed < found[run_name][0]:
            found[run_name] = (seed, key)
    return {arc: hashlib.sha256("\n".join(found[run_name][1] for run_name in RUNS).encode()).hexdigest()
            for arc, found in first.items()}


def run(corner_name, which="ci", config_path=None, cells=None, pending=None):
    config = cfg.load(config_path)
    corner = cfg.corner_by_name(config, corner_name)
    settings = config["montecarlo"]
    check_seed_ranges(config)
    count, sigma_count = settings["samples"], settings["sigma_samples"]
    replay_count, replay_depth = settings["replay_samples"], settings["replay_depth"]
    if not 1 <= replay_depth <= DEPTHS:
        raise MonteCarloError(f"the replay depth {replay_depth} is not one of the chain's depths 1 to {DEPTHS}")
    unknown = sorted(set(cells or []) - set(config["library"]["cells"]))
    if unknown:
        raise MonteCarloError(f"cells {', '.join(unknown)} are not in the configured list")
    names = run_cells(config, corner.name, which, cells, pending)
    keys = sample_arcs(config, names)
    cells = sorted({key.split(":")[0] for key in keys})
    started = time.time()

    print(f"montecarlo: corner {corner.name} ({corner.process}_mm), {len(keys)} arcs, {count} chains of depth "
          f"{DEPTHS}, {sigma_count} depth-1 decks and {replay_count} replay chains of depth {replay_depth} each, "
          f"{pool.worker_count(config)} workers", flush=True)
    jobs, plans = build_jobs(config, corner, keys)
    cache_keys = [pool.cache_key(job) for job in jobs]
    hashes = deck_hashes(jobs, plans, cache_keys)
    results = pool.run_jobs(jobs, progress="montecarlo", keys=cache_keys)
    spent = {}
    for run_name in RUNS:
        mine = [index for index, plan in enumerate(plans) if plan[2] == run_name]
        earlier = [pool.run_jobs.stored_seconds[index] for index in mine if pool.run_jobs.from_cache[index]]
        spent[run_name] = {
            "decks": len(mine), "cpu_seconds": sum(pool.run_jobs.job_seconds[index] for index in mine),
            "cached_cpu_seconds": sum(value for value in earlier if value is not None),
            "cached_without_cpu": sum(value is None for value in earlier)}
        print(f"montecarlo: run {run_name}, {spent[run_name]['decks']} decks, "
              f"{spent[run_name]['cpu_seconds']:.1f} CPU-s in ngspice, and {spent[run_name]['cached_cpu_seconds']:.1f} "
              f"CPU-s when the cached decks ran", flush=True)

    # samples files, one per cell
    rows = {cell: [] for cell in cells}
    for job, (cell, arc, run_name, seed, edges, depths), result in zip(jobs, plans, results):
        rows[cell] += sample_rows(cell, arc, run_name, seed, job, edges, result, corner.vdd, depths)
    out = BUILD / "montecarlo" / corner.name
    for stale in out.glob("*.csv"):
        if stale.stem not in cells:
            stale.unlink()
    for cell in cells:
        write_samples(out / f"{cell}.csv", rows[cell])
        print(f"  write {out / f'{cell}.csv'} ({len(rows[cell])} delays)", flush=True)

    wall = time.time() - started
    summary = {"which": which, "arcs": keys, "workers": pool.worker_count(config), "wall_seconds": wall,
               "runs": spent, "cached_decks": pool.run_jobs.cached, "deck_hashes": hashes,
               "first_decks": first_decks(jobs, plans, cache_keys)}
    (out / "run.json").write_text(json.dumps(summary, indent=1))
    print(f"montecarlo: {len(jobs)} decks in {wall:.1f} s wall, "
          f"{pool.run_jobs.cpu_seconds:.1f} CPU-s in ngspice", flush=True)
    return out, keys


def main(argv=None):
    parser = argparse.ArgumentParser(prog="osocvgen.montecarlo", description="Mismatch chains in ngspice.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--config", default=None)
    parser.add_argument("--all", action="store_true", help="every arc, not the CI sample")
    parser.add_argument("--pending", default=None)
    parser.add_argument("cells", nargs="*", help="with --all, these cells only (default: every configured cell "
                                                 "not left out of the library)")
    args = parser.parse_args(argv)
    if args.cells and not args.all:
        parser.error("cells are named only with --all")
    try:
        run(args.corner, "all" if args.all else "ci", args.config, args.cells, args.pending)
    except (cfg.ConfigError, kit.KitError, pool.SimError, MonteCarloError) as err:
        print(f"osocvgen.montecarlo: error: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
