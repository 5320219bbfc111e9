# Disable arc check

import json
import math
import re
import sys
from pathlib import Path

import numpy as np

from .. import config as cfg
from .. import kit, logic, lookup, nominal, pool
from ..netlist import netlist_ports
from ..pending import read_left_out
from . import command
from .pincap import verdict

BUILD = cfg.ROOT / "build"
MAX_STEP_S = 0.5e-12
TAIL_S = 200e-12
# Simulate half an RC of the pull past the ramp: the 10 % departure of a bare RC comes at 0.105 RC.
PULL_SPAN = 0.5
# The pull also charges the output's own and the off driver's capacitance, so count that in the window.
SPARE_F = 20e-15
RAIL_SHARE = 0.10
DRIVEN = {"cell_rise": "0", "cell_fall": "1"}
SENSE_EDGE = {"positive_unate": "rise", "negative_unate": "fall"}
VARIABLES = ("input_net_transition", "total_output_net_capacitance")
THRESHOLDS = [f"{kind}_pct_{edge}" for kind in ("input_threshold", "slew_lower_threshold", "slew_upper_threshold")
              for edge in ("rise", "fall")]


class CheckError(Exception):
    pass


def _text(value):
    return str(value).strip().strip('"')


def numbers(where, value):
    """The numbers of a Liberty value or of a list of quoted rows, each row a list."""
    rows = value if isinstance(value, list) else [value]
    found = []
    for row in rows:
        items = [item for item in re.split(r"[,\s]+", _text(row)) if item]
        try:
            parsed = [float(item) for item in items]
        except ValueError:
            raise CheckError(f"{where}: garbled value {_text(row)!r}") from None
        if not parsed or not all(math.isfinite(item) for item in parsed):
            raise CheckError(f"{where}: garbled value {_text(row)!r}")
        found.append(parsed)
    return found


def written_header(library, path):
    """Thresholds, slew derate and voltage map that the written Liberty states."""
    header = {}
    for name in THRESHOLDS + ["slew_derate_from_library"]:
        if library[name] is None:
            raise CheckError(f"{path}: header attribute {name} is missing")
        header[name] = numbers(f"{path}: {name}", library[name])[0][0]
    header["voltage_map"] = {}
    for attribute in library.attributes:
        if attribute.name == "voltage_map":
            if len(attribute.value) != 2:
                raise CheckError(f"{path}: garbled voltage_map {attribute.value!r}")
            name, volts = attribute.value
            header["voltage_map"][_text(name)] = numbers(f"{path}: voltage_map {name}", volts)[0][0]
    if not header["voltage_map"]:
        raise CheckError(f"{path}: header attribute voltage_map is missing")
    return header


def template_index(library, name, path):
    templates = [g for g in library.get_groups("lu_table_template") if _text(g.args[0]) == name]
    if len(templates) != 1:
        raise CheckError(f"{path}: {len(templates)} lu_table_template groups named {name}")
    template = templates[0]
    variables = tuple(_text(template[f"variable_{n}"]) for n in (1, 2))
    if variables != VARIABLES:
        raise CheckError(f"{path}: template {name} has variables {variables}, not {VARIABLES}")
    index = []
    for n in (1, 2):
        if template[f"index_{n}"] is None:
            raise CheckError(f"{path}: template {name} has no index_{n}")
        index.append(numbers(f"{path}: template {name} index_{n}", template[f"index_{n}"])[0])
    return index


def disable_tables(lib_path, cell):
    """The written cell's disable tables, with the header and scales that give them meaning."""
    try:
        library, group, _, scales = kit.read_cell_group(lib_path, cell)
    except kit.KitError as err:
        raise CheckError(str(err)) from None
    header = written_header(library, lib_path)
    supplies = {}
    for pg in group.get_groups("pg_pin"):
        name = _text(pg["voltage_name"])
        if name not in header["voltage_map"]:
            raise CheckError(f"{lib_path}: {cell} pg_pin {_text(pg.args[0])} has no voltage_map entry {name}")
        supplies[_text(pg.args[0])] = header["voltage_map"][name]

    tables, outputs = [], []
    for pin in group.get_groups("pin"):
        output = _text(pin.args[0])
        groups = [t for t in pin.get_groups("timing") if _text(t["timing_type"]) == "three_state_disable"]
        if pin["three_state"] is None:
            if groups:
                raise CheckError(f"{lib_path}: {cell} pin {output} has a disable group and no three_state")
            continue
        outputs.append(output)
        if not groups:
            raise CheckError(f"{lib_path}: {cell} three-state pin {output} has no three_state_disable group")
        for timing in groups:
            where = f"{lib_path}: {cell} {output} disable group"
            if timing["related_pin"] is None:
                raise CheckError(f"{where} has no related_pin")
            sense = _text(timing["timing_sense"])
            if sense not in SENSE_EDGE:
                raise CheckError(f"{where} has timing_sense {sense!r}")

            # refuse a when: it would narrow the side states, and this check simulates them all
            if timing["when"] is not None:
                raise CheckError(f"{where} has a when condition, and a conditional disable group is not checked")
            for table in DRIVEN:
                found = timing.get_groups(table)
                if len(found) != 1:
                    raise CheckError(f"{where} holds {len(found)} {table} tables, not one")
                index_1, index_2 = template_index(library, _text(found[0].args[0]), lib_path)
                if found[0]["index_1"] is not None:
                    index_1 = numbers(f"{where} {table} index_1", found[0]["index_1"])[0]
                if found[0]["index_2"] is not None:
                    index_2 = numbers(f"{where} {table} index_2", found[0]["index_2"])[0]
                if found[0]["values"] is None:
                    raise CheckError(f"{where} {table} has no values")
                values = numbers(f"{where} {table}", found[0]["values"])
                if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
                    raise CheckError(f"{where} {table}: {len(values)} rows do not fit a "
                                     f"{len(index_1)} x {len(index_2)} index")
                tables.append({"cell": cell, "output": output, "pin": _text(timing["related_pin"]),
                               "sense": sense, "edge": SENSE_EDGE[sense], "table": table,
                               "index_1": index_1, "index_2": index_2, "values": values})
    return {"header": header, "scales": scales, "supplies": supplies, "outputs": outputs, "tables": tables}


def check_points(index_1, index_2):
    """A point in the last interval of both axes and one in an inner rectangle, each a third or two
    thirds into its intervals, where no grid value or interval midpoint can lie."""
    for name, index in (("index_1", index_1), ("index_2", index_2)):
        if len(index) < 4:
            raise CheckError(f"{name} has {len(index)} values; an inner rectangle needs four")
        if any(b <= a for a, b in zip(index, index[1:])):
            raise CheckError(f"{name} {index} is not strictly increasing")

    def between(index, i, share):
        return index[i] + share * (index[i + 1] - index[i])

    last_1, last_2 = len(index_1) - 2, len(index_2) - 2
    inner_1, inner_2 = last_1 // 2, last_2 // 2
    return {"last": (between(index_1, last_1, 1.0 / 3.0), between(index_2, last_2, 1.0 / 3.0)),
            "inner": (between(index_1, inner_1, 1.0 / 3.0), between(index_2, inner_2, 2.0 / 3.0))}


def simulated_values(nominal_data, pin, output, table):
    """Every slew and every load that the flow simulated for the side states of a disable group, and
    the grid that the group's table was characterised on."""
    try:
        groups = [g for g in nominal_data["groups"] if (g["pin"], g["output"], g["type"]) ==
                  (pin, output, "three_state_disable")]
        if len(groups) != 1:
            raise CheckError(f"the nominal data holds {len(groups)} disable groups of {pin}->{output}, not one")
        final = groups[0]["grids"][table]
        points = [point for key in groups[0]["members"] for point in nominal_data["arcs"][key]["simulated"]]
    except (KeyError, IndexError, TypeError) as err:
        raise CheckError(f"the nominal data has no {err} to show which points were simulated") from None
    if not points:
        raise CheckError(f"the nominal data lists no simulated point of {pin}->{output}")
    return {"index_1": sorted({p[0] for p in points}), "index_2": sorted({p[1] for p in points})}, final


def unseen(point, simulated, final, index_1, index_2):
    """Fail when the written index is not the characterised grid or the point's slew or load was simulated."""
    for axis, written in (("index_1", index_1), ("index_2", index_2)):
        if len(written) != len(final[axis]) or not np.allclose(written, final[axis], rtol=1e-5):
            raise CheckError(f"the written {axis} {written} is not the characterised grid {final[axis]}")
    for axis, value in zip(("index_1", "index_2"), point):
        near = [v for v in simulated[axis] if math.isclose(v, value, rel_tol=1e-4)]
        if near:
            raise CheckError(f"{axis} value {value:.6g} lies on {near[0]:.6g}, which the flow simulated")


def disable_states(rows, pin, output, edge, driven):
    """Side states where the pin's edge moves the output from the driven level to Z."""
    before, after = (0, 1) if edge == "rise" else (1, 0)
    states = []
    for row in rows:
        if row["inputs"].get(pin) != before or row.get(output) != driven:
            continue
        flipped = dict(row["inputs"], **{pin: after})
        partners = [r for r in rows if r["inputs"] == flipped]
        if len(partners) == 1 and partners[0].get(output) == "Z":
            states.append({name: bit for name, bit in row["inputs"].items() if name != pin})
    return states


def crossing(times, volts, level, direction, start=0.0):
    """First time after start that the waveform passes level in the given direction, between samples."""
    past = volts >= level if direction == "rise" else volts <= level
    found = np.nonzero(past[1:] & ~past[:-1] & (times[1:] > start))[0]
    if not len(found):
        raise CheckError(f"the waveform never {direction}s through {level:.4f} V after {start * 1e12:.2f} ps")
    k = found[0]
    return times[k] + (level - volts[k]) / (volts[k + 1] - volts[k]) * (times[k + 1] - times[k])


def departure_delay(times, pin_volts, out_volts, plan):
    """From the pin's threshold crossing to the output's departure from the level it held at the edge."""
    driven = float(np.interp(plan["edge_start"], times, out_volts))
    if abs(driven - plan["driven_volts"]) > RAIL_SHARE * plan["vdd"]:
        raise CheckError(f"the output is at {driven:.3f} V before the edge, not driven to "
                         f"{plan['driven_volts']:.3f} V")
    at_input = crossing(times, pin_volts, plan["in_volts"], plan["in_dir"])
    pulled_up = plan["driven_volts"] < plan["vdd"] / 2.0
    target = driven + plan["departure_volts"] if pulled_up else driven - plan["departure_volts"]
    at_departure = crossing(times, out_volts, target, "rise" if pulled_up else "fall", plan["edge_start"])
    return {"delay": float(at_departure - at_input), "driven": driven, "at_input": float(at_input),
            "at_departure": float(at_departure)}


def read_wave(path, pin, output, samples):
    """Time, pin and output columns of a wrdata file, with the header and the count the deck gave."""
    path = Path(path)
    if not path.exists():
        raise CheckError(f"waveform file {path} not found")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    wanted = ["time", f"v({pin})".lower(), f"v({output})".lower()]
    if not lines or [name.lower() for name in lines[0]] != wanted:
        raise CheckError(f"{path}: header {lines[0] if lines else 'missing'}, not {wanted}")
    try:
        data = np.array([[float(item) for item in line] for line in lines[1:]])
    except ValueError:
        raise CheckError(f"{path}: unparsed sample line") from None
    if data.ndim != 2 or data.shape[1] != 3 or len(data) != samples:
        raise CheckError(f"{path}: {len(data)} samples of {data.shape[1] if data.ndim == 2 else 0} columns, "
                         f"not {samples:g} of 3")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0.0):
        raise CheckError(f"{path}: times do not increase or a sample is not finite")
    return data[:, 0], data[:, 1], data[:, 2]


def slowest(states):
    """The longest delay over the side states, which a table without a when must give."""
    if not states:
        raise CheckError("no side state was measured")
    return max(state["delay"] for state in states)


def judge(table_seconds, measured_seconds, rel_pct, abs_ps):
    bound = max(rel_pct / 100.0 * abs(measured_seconds), abs_ps * 1e-12)
    error = table_seconds - measured_seconds
    return {"error": error, "bound": bound, "passed": abs(error) <= bound}


def pending_rows(path, corner):
    return command.own_rows(path, "disable", corner)


def row_verdicts(rows, listed):
    """Set each point's verdict and return the failed ones. A listed table may miss at any of its points,
    and one that passes at all of them fails, so that its row is removed. A point that could not be
    measured fails even when its table is listed."""
    failed = []
    for row in rows:
        table_passed = all(r["passed"] for r in rows if r["key"] == row["key"])
        if "problem" in row:
            row["verdict"], fails = "FAIL", True
        else:
            listed_here = row["key"] in listed and (table_passed or not row["passed"])
            row["verdict"], fails = verdict(row["passed"], listed_here)
        if fails:
            failed.append(f"{row['key']} {row['point']}")
    return failed


def gather(cells, corner, left_out, build=BUILD):
    """The points to check in every written disable table, and the cells that fail before any simulation.
    left_out holds the pending row of each cell listed as left out of the library, by cell."""
    plans, failed = [], []
    for cell in cells:
        logic_path = build / "logic" / f"{cell}.json"
        nominal_path = build / "nominal" / corner.name / f"{cell}.json"
        try:
            logic_data = command.logic_result(cell, build, CheckError)
            three_state = sorted(logic_data["three_state"])
            if cell in left_out and not three_state:
                print(f"disable: {cell} is left out of the library and has no three-state output", flush=True)
                continue

            # read a left-out three-state cell from the file that this run wrote
            cell_path = build / "cells" / corner.name / f"{cell}.lib"
            lib_path = command.written_liberty(cell, corner.name, left_out, cell_path, build, "disable")
            if not lib_path.exists():
                if three_state:
                    raise CheckError(f"{cell} has three-state output {', '.join(three_state)} and no written "
                                     f"file {lib_path}")
                print(f"disable: {cell} has no three-state output and no written file", flush=True)
                continue
            written = disable_tables(lib_path, cell)
            if sorted(written["outputs"]) != three_state:
                raise CheckError(f"{lib_path}: three-state pins {written['outputs']} are not the logic step's "
                                 f"{three_state}")
            if not written["outputs"]:
                print(f"disable: {cell} has no three-state output", flush=True)
                continue
            if not nominal_path.exists():
                raise CheckError(f"{nominal_path} not found, so the points can not be shown unseen")
            nominal_data = json.loads(nominal_path.read_text())
            keys = [f"{cell}/{t['table']}/{corner.name}" for t in written["tables"]]
            if len(set(keys)) != len(keys):
                raise CheckError(f"{cell} holds more than one disable group, and the row key names no pin")

            for key, table in zip(keys, written["tables"]):
                simulated, final = simulated_values(nominal_data, table["pin"], table["output"], table["table"])
                states = disable_states(logic_data["rows"], table["pin"], table["output"], table["edge"],
                                        DRIVEN[table["table"]])
                if not states:
                    raise CheckError(f"{logic_path}: no side state moves {table['output']} from "
                                     f"{DRIVEN[table['table']]} to Z on a {table['edge']} of {table['pin']}")
                for name, (slew, load) in check_points(table["index_1"], table["index_2"]).items():
                    unseen((slew, load), simulated, final, table["index_1"], table["index_2"])
                    try:
                        value = lookup.bilinear(table["index_1"], table["index_2"], table["values"], slew, load)
                    except lookup.TableError as err:
                        raise CheckError(f"{lib_path} {table['table']}: {err}") from None
                    plans.append(dict(table, key=key, point=name, slew=slew, load=load, table_value=value,
                                      states=states, header=written["header"], scales=written["scales"],
                                      supplies=written["supplies"], inputs=logic_data["inputs"]))
            print(f"disable: {cell} holds {len(written['tables'])} disable tables", flush=True)
        except (CheckError, command.LeftOutError, OSError, json.JSONDecodeError, KeyError) as err:
            print(f"disable: FAIL {cell}: {err}", flush=True)
            failed.append(f"{cell}: {err}")
    return plans, failed


def wave_job(plan, state, label, wave, netlist, models, corner, settings):
    """One deck of one point and side state, and the plan that reads its waveform."""
    header, vdd, edge = plan["header"], corner.vdd, plan["edge"]
    if set(state) | {plan["pin"]} != set(plan["inputs"]):
        raise CheckError(f"{plan['cell']}: side state {state} and pin {plan['pin']} do not drive every input")
    span = (header[f"slew_upper_threshold_pct_{edge}"] - header[f"slew_lower_threshold_pct_{edge}"]) / 100.0
    ramp = plan["slew"] * plan["scales"]["time"] * header["slew_derate_from_library"] / span
    load = plan["load"] * plan["scales"]["cap"]
    driven_volts = 0.0 if DRIVEN[plan["table"]] == "0" else vdd
    pull_ohms = settings["three_state"]["pull_ohms"]
    start = nominal.LEAD_S
    tstop = start + ramp + TAIL_S + PULL_SPAN * pull_ohms * (load + SPARE_F)
    low, high = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    pwl = [0.0, low, start, low, start + ramp, high, tstop, high]
    fmt = nominal._fmt
    deck = logic.deck_env().get_template("disable_wave.sp.j2").render(
        cell=plan["cell"], pin=plan["pin"], output=plan["output"], table=plan["table"],
        slew=f"{plan['slew']:.6g}", load=f"{plan['load']:.6g}", models=pool.run_path(models),
        netlist=pool.run_path(netlist), temp=corner.temp, options=logic.SIM_OPTIONS, supplies=plan["supplies"],
        sides={name: bit * vdd for name, bit in state.items()}, pwl=[fmt(v) for v in pwl],
        ports=netlist_ports(netlist)[1], load_farad=fmt(load), rail=fmt(vdd - driven_volts),
        pull_ohms=fmt(pull_ohms), tstep=fmt(MAX_STEP_S), tstop=fmt(tstop), tmax=fmt(MAX_STEP_S),
        wave=pool.run_path(wave), label=label)
    job = pool.Job(f"{plan['cell']} {plan['table']} {plan['point']} when {logic.state_text(state) or 'always'}",
                   deck, [models, netlist], [label])
    reading = {"edge_start": start, "vdd": vdd, "driven_volts": driven_volts, "in_dir": edge,
               "in_volts": header[f"input_threshold_pct_{edge}"] / 100.0 * vdd,
               "departure_volts": settings["three_state"]["departure_pct"] / 100.0 * vdd}
    return job, reading


def measure(result, label, wave, plan, reading):
    samples = result.get(label, {}).get("samples")
    if samples is None:
        raise CheckError(f"the deck gave no sample count for {label}")
    times, pin_volts, out_volts = read_wave(wave, plan["pin"], plan["output"], samples)
    return departure_delay(times, pin_volts, out_volts, reading)


def run(corner_name, config_path=None, pending_path=None, build=BUILD):
    config = cfg.load(config_path)
    corner = cfg.corner_by_name(config, corner_name)
    accuracy = config["accuracy"]
    cells = config["library"]["cells"]
    pending_path = pending_path or cfg.ROOT / "signoff" / "pending"
    listed = pending_rows(pending_path, corner.name)
    plans, failed = gather(cells, corner, read_left_out(pending_path, corner.name), build)
    if not plans and not failed:
        raise CheckError("no written cell holds a three_state_disable group")

    # clear the last run's waveforms
    folder = build / "runs" / f"disable_{corner.name}"
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.txt"):
        stale.unlink()

    # build one deck per point and side state
    jobs, readings = [], []
    if plans:
        prepared = kit.prepare(corner, cells, extracted=config["library"].get("extracted", []))
        netlists, models = prepared["netlists"], prepared["models"]
        for number, plan in enumerate(plans):
            for state in plan["states"]:
                label = f"w{len(jobs)}"
                bits = "_".join(f"{name}{bit}" for name, bit in state.items()) or "always"
                wave = folder / f"{plan['cell']}_{plan['table']}_{plan['point']}_{bits}.txt".lower()
                job, reading = wave_job(plan, state, label, wave, netlists[plan["cell"]], models[plan["cell"]], corner,
                                        config)
                jobs.append(job)
                readings.append((number, state, label, wave, reading))
    print(f"disable: {len(plans)} points in {len(jobs)} decks, maximum step {MAX_STEP_S * 1e12:g} ps", flush=True)
    results = pool.run_jobs(jobs, workers=2, progress="disable", use_cache=False) if jobs else []

    # take the slowest side state of each point
    rows = [{"key": p["key"], "cell": p["cell"], "pin": p["pin"], "output": p["output"], "table": p["table"],
             "point": p["point"], "slew": p["slew"], "load": p["load"], "slew_s": p["slew"] * p["scales"]["time"],
             "load_farad": p["load"] * p["scales"]["cap"],
             "table_value": p["table_value"] * p["scales"]["time"], "states": []} for p in plans]
    for (number, state, label, wave, reading), result in zip(readings, results):
        entry = {"when": logic.state_text(state) or "always", "wave": str(wave)}
        try:
            entry.update(measure(result, label, wave, plans[number], reading))
        except CheckError as err:
            entry["problem"] = str(err)
        rows[number]["states"].append(entry)
    for row in rows:
        problems = [s["problem"] for s in row["states"] if "problem" in s]
        if problems:
            row.update(problem="; ".join(problems), passed=False)
            continue
        row["measured"] = slowest(row["states"])
        row.update(judge(row["table_value"], row["measured"], accuracy["arc_error_pct"], accuracy["arc_error_ps"]))

    failed += row_verdicts(rows, listed)
    failed += command.stale_rows(listed, rows, "disable", "table")

    print("| cell | table | slew ns | load pF | table ps | ngspice ps | error ps | bound ps | verdict |")
    print("|---|---|---|---|---|---|---|---|---|")
    for row in rows:
        head = f"| {row['cell']} | {row['table']} {row['point']} | {row['slew_s'] * 1e9:.5g} | " \
               f"{row['load_farad'] * 1e12:.5g} | " \
               f"{row['table_value'] * 1e12:.2f} |"
        if "problem" in row:
            print(f"{head} - | - | - | {row['verdict']}: {row['problem']} |")
        else:
            print(f"{head} {row['measured'] * 1e12:.2f} | {row['error'] * 1e12:+.2f} | {row['bound'] * 1e12:.2f} | "
                  f"{row['verdict']} |")
    out = build / "qa" / f"disable_{corner.name}.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps({"rel_pct": accuracy["arc_error_pct"], "abs_ps": accuracy["arc_error_ps"],
                               "pull_ohms": config["three_state"]["pull_ohms"],
                               "departure_pct": config["three_state"]["departure_pct"],
                               "max_step_s": MAX_STEP_S, "failed": failed, "rows": rows}, indent=1))
    print(f"disable: {len(rows)} points, {len(failed)} failed, bound {accuracy['arc_error_pct']:g} % or "
          f"{accuracy['arc_error_ps']:g} ps", flush=True)
    return not failed


def main(argv=None):
    return command.main("osocvgen.qa.disable", "disable", run, CheckError, argv)


if __name__ == "__main__":
    sys.exit(main())
