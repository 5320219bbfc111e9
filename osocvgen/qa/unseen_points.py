# Off-grid point check

import json
import math
import sys
from pathlib import Path

from .. import config as cfg
from .. import kit, lookup, nominal, pool
from ..montecarlo import MonteCarloError, parse_when, when_states
from ..pending import PendingError, read_left_out
from . import command
from .disable import THRESHOLDS, CheckError, numbers, template_index, written_header

BUILD = cfg.ROOT / "build"
ROWS = cfg.ROOT / "config" / "unseen_points.toml"
PENDING = cfg.ROOT / "signoff" / "pending"
KEYS = ("name", "cell", "pin", "output", "when", "table", "slew_ps", "load_ff")
# a value within this share of a grid value is taken as that grid value, since the written index has six digits
ON_GRID_SHARE = 1e-5


# point rows

def read_rows(path, cells, left_out):
    """The [[unseen_point]] rows, checked for shape. A row may not name a cell that left_out ({cell: pending row})
    holds, nor a cell outside cells."""
    path = Path(path)
    rows = []
    for name, entry in command.named_rows(path, "unseen_point", KEYS, CheckError):
        where = f"{path}: row {name}"
        for key in ("cell", "pin", "output", "when", "table"):
            if not isinstance(entry[key], str):
                raise CheckError(f"{where}: {key} must be a string, not {entry[key]!r}")
        for key in ("pin", "output"):
            if not command.PLAIN_NAME.match(entry[key]):
                raise CheckError(f"{where}: {key} {entry[key]!r} is not a pin name")
        if entry["table"] not in nominal.TABLES:
            raise CheckError(f"{where}: table must be one of {list(nominal.TABLES)}, not {entry['table']!r}")
        for key in ("slew_ps", "load_ff"):
            value = entry[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                    or value <= 0.0:
                raise CheckError(f"{where}: {key} must be a positive number, not {value!r}")
        if entry["cell"] not in cells:
            raise CheckError(f"{where}: {entry['cell']} is not a configured cell")
        if entry["cell"] in left_out:
            raise CheckError(f"{where}: {entry['cell']} is left out of the library by {left_out[entry['cell']]}")
        rows.append(dict(entry, state=row_state(entry, where), slew_ps=float(entry["slew_ps"]),
                         load_ff=float(entry["load_ff"])))
    return rows


def row_state(row, where):
    """The one side state that a row's when names, "" for none."""
    if "|" in row["when"]:
        raise CheckError(f"{where}: when {row['when']!r} names more than one side state")
    try:
        return parse_when(row["when"])
    except MonteCarloError as err:
        raise CheckError(f"{where}: {err}") from None


# written tables

def written_table(library, path, cell, row):
    """The row's table in the written group of its pin pair whose when allows its side state, with the index."""
    where = f"row {row['name']}: {path} {cell}"
    try:
        _, group, _, scales = kit.read_cell_group(path, cell, library)
    except kit.KitError as err:
        raise CheckError(f"row {row['name']}: {err}") from None
    found = []
    for pin in group.get_groups("pin"):
        if str(pin.args[0]).strip('"') != row["output"]:
            continue
        for timing in pin.get_groups("timing"):
            related = str(timing["related_pin"]).strip('"')
            kind = str(timing["timing_type"] or "combinational").strip('"')
            if related != row["pin"] or kind != "combinational":
                continue
            when = str(timing["when"] or "").strip('"')
            try:
                states = when_states(when)
            except MonteCarloError as err:
                raise CheckError(f"{where}: cannot read the when {when!r}: {err}") from None
            if row["state"] in states:
                found.append((timing, when))
    if len(found) != 1:
        raise CheckError(f"{where}: {len(found)} combinational timing groups of {row['pin']}->{row['output']} "
                         f"allow the side state {row['when'] or 'always'!r}, not one")
    timing, when = found[0]
    tables = timing.get_groups(row["table"])
    if len(tables) != 1:
        raise CheckError(f"{where}: the group holds {len(tables)} {row['table']} tables, not one")
    table = tables[0]
    index_1, index_2 = template_index(library, str(table.args[0]).strip('"'), path)
    if table["index_1"] is not None:
        index_1 = numbers(f"{where} {row['table']} index_1", table["index_1"])[0]
    if table["index_2"] is not None:
        index_2 = numbers(f"{where} {row['table']} index_2", table["index_2"])[0]
    if table["values"] is None:
        raise CheckError(f"{where}: {row['table']} has no values")
    values = numbers(f"{where} {row['table']}", table["values"])
    if len(values) != len(index_1) or any(len(line) != len(index_2) for line in values):
        raise CheckError(f"{where}: {row['table']} has {len(values)} rows that do not fit a "
                         f"{len(index_1)} x {len(index_2)} index")
    return {"index_1": index_1, "index_2": index_2, "values": values, "when": when, "scales": scales}


def on_grid(value, index):
    return any(math.isclose(value, point, rel_tol=ON_GRID_SHARE) for point in index)


def refuse_on_grid(name, slew, load, index_1, index_2):
    """Fail a point that lies on the written grid in both axes, where the table holds a simulated value."""
    if on_grid(slew, index_1) and on_grid(load, index_2):
        raise CheckError(f"row {name}: slew {slew:.6g} and load {load:.6g} lie on the written grid, so the point "
                         "is not unseen")


def table_value(name, table, slew, load):
    try:
        return lookup.bilinear(table["index_1"], table["index_2"], table["values"], slew, load)
    except lookup.TableError as err:
        raise CheckError(f"row {name}: {err}") from None


def same_thresholds(written, kit_header, path):
    """Fail a written library whose thresholds or slew derate differ from the kit's, which the deck measures with."""
    for name in THRESHOLDS + ["slew_derate_from_library"]:
        if not math.isclose(written[name], kit_header[name], rel_tol=1e-9):
            raise CheckError(f"{path}: {name} is {written[name]:g}, and the kit's is {kit_header[name]:g}")


# simulation

def logic_arc(logic_data, row):
    """The logic step's combinational arc of the row's pin pair and side state."""
    found = [arc for arc in logic_data["arcs"] if arc["pin"] == row["pin"] and arc["output"] == row["output"]
             and arc.get("type", "combinational") == "combinational" and arc["state"] == row["state"]]
    if len(found) != 1:
        raise CheckError(f"row {row['name']}: the logic step has {len(found)} combinational arcs of {row['cell']} "
                         f"{row['pin']}->{row['output']} when {row['when'] or 'always'}, not one")
    return found[0]


def point_job(row, arc, points, prepared, corner, config):
    """The nominal step's deck for one arc at the given (slew, load) points, in the kit's units."""
    cell = row["cell"]
    return nominal.arc_job(cell, arc, points, prepared["liberty"]["header"], corner,
                           prepared["netlists"][cell], prepared["models"][cell], prepared["liberty"]["cells"][cell],
                           config)


def measured_seconds(row, job, runs, result, header, vdd):
    """The row's table quantity from the deck's measures, in seconds."""
    values = nominal.point_values(job.name, runs, result, header, vdd)
    if len(values) != 1:
        raise CheckError(f"row {row['name']}: the deck gave {len(values)} points, not one")
    return next(iter(values.values()))[row["table"]] * header["time_scale"]


def judge(table_seconds, measured, rel_pct, abs_ps):
    """The table's error against ngspice and the arc bound, the larger of rel_pct and abs_ps."""
    if measured == 0.0:
        raise CheckError("ngspice gives zero, so the error has no share of it")
    bound = max(rel_pct / 100.0 * abs(measured), abs_ps * 1e-12)
    error = table_seconds - measured
    return {"error": error, "error_pct": 100.0 * error / abs(measured), "bound": bound, "passed": abs(error) <= bound}


def run(corner_name, config_path=None, pending_path=None, rows_path=ROWS, build=BUILD):
    config = cfg.load(config_path)
    corner = cfg.corner_by_name(config, corner_name)
    accuracy = config["accuracy"]
    try:
        left_out = read_left_out(pending_path or PENDING, corner.name)
    except PendingError as err:
        raise CheckError(str(err)) from None
    rows = read_rows(rows_path, config["library"]["cells"], left_out)
    print(f"unseen points: {len(rows)} rows from {rows_path}", flush=True)

    # read the merged library
    path = build / "lib" / f"{corner.lib_name}.lib"
    if not path.exists():
        raise CheckError(f"{path} not found; run make lib first")
    try:
        library = kit.parse_library(path)
    except kit.KitError as err:
        raise CheckError(str(err)) from None
    cells = sorted({row["cell"] for row in rows})
    prepared = kit.prepare(corner, cells, extracted=config["library"].get("extracted", []))
    header = prepared["liberty"]["header"]
    same_thresholds(written_header(library, path), header, path)

    # render each point's deck
    jobs, plans = [], []
    for row in rows:
        logic_path = build / "logic" / f"{row['cell']}.json"
        if not logic_path.exists():
            raise CheckError(f"row {row['name']}: {logic_path} not found; run make lib first")
        arc = logic_arc(json.loads(logic_path.read_text()), row)
        table = written_table(library, path, row["cell"], row)
        slew = row["slew_ps"] * 1e-12 / table["scales"]["time"]
        load = row["load_ff"] * 1e-15 / table["scales"]["cap"]
        refuse_on_grid(row["name"], slew, load, table["index_1"], table["index_2"])
        value = table_value(row["name"], table, slew, load) * table["scales"]["time"]
        point = (row["slew_ps"] * 1e-12 / header["time_scale"], row["load_ff"] * 1e-15 / header["cap_scale"])
        job, runs = point_job(row, arc, [point], prepared, corner, config)
        jobs.append(job)
        plans.append({"row": row, "runs": runs, "table_value": value, "group_when": table["when"]})

    # simulate and judge every point
    results = pool.run_jobs(jobs, progress="unseen points")
    report, failed = [], []
    for job, plan, result in zip(jobs, plans, results):
        row = plan["row"]
        entry = {key: row[key] for key in KEYS}
        entry.update(group_when=plan["group_when"], table_value=plan["table_value"])
        try:
            entry["measured"] = measured_seconds(row, job, plan["runs"], result, header, corner.vdd)
        except nominal.NominalError as err:
            entry.update(problem=str(err), passed=False)
        else:
            entry.update(judge(plan["table_value"], entry["measured"], accuracy["arc_error_pct"],
                               accuracy["arc_error_ps"]))
        entry["verdict"] = "pass" if entry["passed"] else "FAIL"
        if not entry["passed"]:
            failed.append(row["name"])
        report.append(entry)

    # print the rows and write the report
    print("| row | cell | arc | table | slew ps | load fF | table ps | ngspice ps | error ps | error % | bound ps | "
          "verdict |")
    print("|---|---|---|---|---|---|---|---|---|---|---|---|")
    for entry in report:
        head = (f"| {entry['name']} | {entry['cell']} | {entry['pin']}->{entry['output']} when "
                f"{entry['when'] or 'always'} | {entry['table']} | {entry['slew_ps']:g} | {entry['load_ff']:g} | "
                f"{entry['table_value'] * 1e12:.2f} |")
        if "problem" in entry:
            print(f"{head} - | - | - | - | FAIL: {entry['problem']} |")
        else:
            print(f"{head} {entry['measured'] * 1e12:.2f} | {entry['error'] * 1e12:+.2f} | "
                  f"{entry['error_pct']:+.2f} | {entry['bound'] * 1e12:.2f} | {entry['verdict']} |")
    out = build / "qa" / f"unseen_points_{corner.name}.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps({"library": str(path), "rel_pct": accuracy["arc_error_pct"],
                               "abs_ps": accuracy["arc_error_ps"], "failed": failed, "rows": report}, indent=1))
    print(f"unseen points: {len(report)} points, {len(failed)} failed, bound {accuracy['arc_error_pct']:g} % or "
          f"{accuracy['arc_error_ps']:g} ps", flush=True)
    return not failed


def main(argv=None):
    return command.main("osocvgen.qa.unseen_points", "unseen points", run, CheckError, argv)


if __name__ == "__main__":
    sys.exit(main())
