# Kit hypothesis study

import argparse
import hashlib
import json
import math
import sys
from pathlib import Path

from liberty.parser import parse_liberty

from .. import config as cfg
from .. import extract, kit, logic, netlist, nominal, pool
from ..montecarlo import MonteCarloError, written_cells, written_group
from ..pending import left_out_cells
from ..writers.liberty import WriterError
from ..writers.verilog import read_cell
from .kit_error import figures, signed_error
from .refinement import run_name

BUILD = cfg.ROOT / "build"
CELL = "sky130_fd_sc_hd__o311ai_4"
OUTPUT = "Y"
HYPOTHESIS = ("The kit's o311ai_4 fall tables were made on a netlist with wiring resistance, so on signoff's RC "
              "extraction of the same layout the fall delays come near the kit's.")
RC_NETLIST = cfg.ROOT / "tests" / "fixtures" / f"{CELL}.rc.spice"
# the A1 fall with A1 alone high, and the B1 fall with every A input high (three parallel pull-downs)
ARCS = (("A1", {"A2": 0, "A3": 0, "B1": 1, "C1": 1}), ("B1", {"A1": 1, "A2": 1, "A3": 1, "C1": 1}))
TABLES = ("cell_fall", "fall_transition")
NETLISTS = ("extracted", "hypothesis")
# the A1 fall point of the fifth review's model probe (0.1225 ns, 8.45 fF)
CHECK_ARC, CHECK_INDEX = "A1", (3, 3)
CHECK_PCT, CHECK_PS = 1.0, 0.5
# The RC netlist's output creeps to the upper rail more slowly (1.703 V at the end of the flow's window at the
# lightest load), so both netlists take a longer settle floor. The delays do not move with it (to 0.01 ps).
SETTLE_FLOOR_PS = 250.0
POINT_FIELDS = {"arc": str, "state": str, "table": str, "index": str, "slew_ps": float, "load_ff": float,
                "kit_ps": float, "extracted_ps": float, "hypothesis_ps": float}
PS, FF = 1e-12, 1e-15


class HypothesisError(Exception):
    pass


def file_sha256(path):
    try:
        return hashlib.sha256(Path(path).read_bytes()).hexdigest()
    except OSError as err:
        raise HypothesisError(f"cannot read {path}: {err}") from None


def read_transistors(cell, path):
    """(instance, model, w, l) of every transistor of a netlist that may also hold wiring elements."""
    source = cfg.kit_name(path)
    found = []
    for line in extract.logical_lines(cell, Path(path).read_text(), source):
        fields = line.split()
        size = netlist.device_size(source, fields) if fields[0][:1].lower() == "x" else None
        if size is not None:
            found.append((fields[0], *size))
    return found


def check_netlist(cell, path, reference):
    """A netlist that the decks may take in place of the extraction: the cell's subcircuit with the kit
    netlist's ports in order and the same transistors by model, W and L. Wiring elements may differ."""
    path = Path(path)
    if not path.exists():
        raise HypothesisError(f"netlist {path} not found")
    try:
        name, ports = netlist.netlist_ports(path)
        _, kit_ports = netlist.netlist_ports(reference)
        devices = read_transistors(cell, path)
        kit_devices = read_transistors(cell, reference)
    except (netlist.NetlistError, extract.ExtractError) as err:
        raise HypothesisError(str(err)) from None
    if name != cell:
        raise HypothesisError(f"{path} holds subcircuit {name}, not {cell}")
    if not any(line.strip().lower().startswith(".ends") for line in path.read_text().splitlines()):
        raise HypothesisError(f"{path} has no .ends line, so it may be cut short")
    try:
        return extract.match_kit(cell, cfg.kit_name(path), ports, devices, kit_ports, kit_devices)
    except extract.ExtractError as err:
        raise HypothesisError(str(err)) from None


def chosen_arcs(logic_result, output=OUTPUT, wanted=ARCS):
    """The logic step's arcs of the wanted pins and side states."""
    found = []
    for pin, state in wanted:
        matches = [arc for arc in logic_result["arcs"]
                   if arc["pin"] == pin and arc["output"] == output and arc["state"] == state]
        if len(matches) != 1:
            raise HypothesisError(f"{logic_result['cell']}: {len(matches)} arcs of {pin}->{output} "
                                  f"when {logic.state_text(state)}")
        found.append(matches[0])
    return found


def kit_tables(path, cell, output, pins, tables=TABLES):
    """The shipped Liberty's tables of one cell, by (pin, table), as (index_1, index_2, values), with its scales."""
    try:
        text = Path(path).read_text()
    except OSError as err:
        raise HypothesisError(f"cannot read the kit's Liberty {path}: {err}") from None
    try:
        read = read_cell(path, cell, parse_liberty(kit._cut_liberty(text, [cell])), tables)
    except (kit.KitError, WriterError) as err:
        raise HypothesisError(str(err)) from None
    except Exception as err:
        raise HypothesisError(f"{path}: {cell}: unreadable index or values: {err}") from None

    # one table of each kind for each related pin
    found = {}
    for group in (g for out in read["outputs"] if out["name"] == output for g in out["timing"]):
        if group["pin"] not in pins:
            continue
        for table in tables:
            where = f"{path}: {cell} {group['pin']}->{output} {table}"
            if (group["pin"], table) in found:
                raise HypothesisError(f"{where}: a second timing group of the same pins")
            index_1, index_2, values = group["tables"][table]
            try:
                index_1, index_2 = [float(v) for v in index_1], [float(v) for v in index_2]
                values = [[float(v) for v in row] for row in values]
            except (TypeError, ValueError) as err:
                raise HypothesisError(f"{where}: unreadable index or values: {err}") from None
            if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
                raise HypothesisError(f"{where}: {len(values)} rows do not fit a "
                                      f"{len(index_1)} x {len(index_2)} index")
            found[(group["pin"], table)] = (index_1, index_2, values)
    missing = [f"{pin} {table}" for pin in pins for table in tables if (pin, table) not in found]
    if missing:
        raise HypothesisError(f"{path}: {cell} has no {', '.join(missing)} table for output {output}")
    return found, {"time": read["time_scale"], "cap": read["cap_scale"]}


def medians(points):
    """Entries and the signed and absolute median error in % of each netlist against the kit, over every point,
    each table and each arc."""
    found = {}
    for name in NETLISTS:
        groups = {"all": points}
        for key in ("table", "arc"):
            for value in sorted({p[key] for p in points}):
                groups[value] = [p for p in points if p[key] == value]
        found[name] = {label: figures([signed_error(p[f"{name}_ps"], p["kit_ps"]) for p in chosen])
                       for label, chosen in groups.items()}
    return found


def judge_check(simulated_ps, written_ps, rel_pct=CHECK_PCT, abs_ps=CHECK_PS):
    """Whether a simulated delay equals the written one within rel_pct or abs_ps, and the allowance."""
    allowed = max(abs_ps, rel_pct / 100.0 * abs(written_ps))
    return abs(simulated_ps - written_ps) <= allowed, allowed


def written_delay(lib_path, cell, arc, table, slew, load):
    """The written Liberty's entry, in ps, of the timing group that holds the arc's side state at one grid point."""
    if not Path(lib_path).exists():
        raise HypothesisError(f"written Liberty {lib_path} not found")
    try:
        written = written_cells(lib_path, [cell])[cell]
        group = written_group(written, arc)
    except (kit.KitError, MonteCarloError) as err:
        raise HypothesisError(str(err)) from None
    if table not in group["tables"]:
        raise HypothesisError(f"{lib_path}: {cell} {arc['pin']}->{arc['output']} has no {table} table")
    index_1, index_2, values = group["tables"][table]
    try:
        i = next(n for n, value in enumerate(index_1) if math.isclose(value, slew, rel_tol=1e-5))
        j = next(n for n, value in enumerate(index_2) if math.isclose(value, load, rel_tol=1e-5))
    except StopIteration:
        raise HypothesisError(f"{lib_path}: {cell} {arc['pin']}->{arc['output']} {table} has no grid point at "
                              f"slew {slew:g}, load {load:g}") from None
    return values[i][j] * written["time_scale"] / PS


def write_result(path, data):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    pool.write_atomic(path, json.dumps(data, indent=1) + "\n")


def read_result(path):
    """A result file, refused whole when a field is missing or of the wrong kind, or its medians are not its points'."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise HypothesisError(f"{path} not found; run python -m osocvgen.qa.kit_hypothesis") from None
    except json.JSONDecodeError as err:
        raise HypothesisError(f"{path} is not JSON: {err}") from None
    if not isinstance(data, dict):
        raise HypothesisError(f"{path} holds no result")
    for key in ("hypothesis", "run", "cell", "corner"):
        if not isinstance(data.get(key), str) or not data[key]:
            raise HypothesisError(f"{path}: {key} is missing or not text")
    for key in ("netlist", "extracted_netlist"):
        entry = data.get(key)
        if not isinstance(entry, dict) or not all(isinstance(entry.get(f), str) for f in ("path", "sha256")):
            raise HypothesisError(f"{path}: {key} lacks its path or SHA-256")
    points = data.get("points")
    if not isinstance(points, list) or not points:
        raise HypothesisError(f"{path} holds no point")

    # every field of every point, numbers finite and times positive
    for number, point in enumerate(points, 1):
        for field, kind in POINT_FIELDS.items():
            value = point.get(field) if isinstance(point, dict) else None
            if kind is float and isinstance(value, int) and not isinstance(value, bool):
                value = float(value)
            if not isinstance(value, kind) or (kind is float and not math.isfinite(value)):
                raise HypothesisError(f"{path}: point {number} has no valid {field}")
        if len(point["index"].split()) != 2 or not all(part.isdigit() for part in point["index"].split()):
            raise HypothesisError(f"{path}: point {number} has index {point['index']!r}, not 'i j'")
        if point["kit_ps"] <= 0.0:
            raise HypothesisError(f"{path}: point {number} has a kit value of {point['kit_ps']} ps")
    if data.get("medians") != medians(points):
        raise HypothesisError(f"{path}: the medians are not those of its points")
    return data


def kit_points(arcs, tables, grid, measured, header, scales):
    """One row for every arc, table and kit grid point, in ps and fF."""
    time_scale = header["time_scale"]
    rows = []
    for key, arc in enumerate(arcs):
        for table in TABLES:
            index_1, index_2, values = tables[(arc["pin"], table)]
            if not (len(index_1) == len(grid["index_1"]) and len(index_2) == len(grid["index_2"])
                    and all(map(math.isclose, index_1, grid["index_1"]))
                    and all(map(math.isclose, index_2, grid["index_2"]))):
                raise HypothesisError(f"the kit's {arc['pin']}->{arc['output']} {table} index is not the pin's grid")
            for i, slew in enumerate(grid["index_1"]):
                for j, load in enumerate(grid["index_2"]):
                    row = {"arc": f"{arc['pin']}->{arc['output']}", "state": arc["when"], "table": table,
                           "index": f"{i} {j}", "slew_ps": slew * scales["time"] / PS,
                           "load_ff": load * scales["cap"] / FF, "kit_ps": values[i][j] * scales["time"] / PS}
                    for name in NETLISTS:
                        row[f"{name}_ps"] = measured[name][key][(slew, load)][table] * time_scale / PS
                    rows.append(row)
    return rows


def simulate(cell, arcs, netlists, models, kit_data, corner, settings, workers):
    """Each netlist's decks of the chosen arcs on the kit grid, its centres and its boundary edge midpoints,
    rendered as the first refinement round renders them and run through the pool, as {netlist: {arc position:
    {(slew, load): values}}}."""
    header, cell_data = kit_data["header"], kit_data["cells"][cell]
    _, grids = nominal.start_grids(cell, arcs, cell_data)
    wanted = nominal.table_points(grids)
    jobs, plans = [], []
    for name in NETLISTS:
        empty = {key: {} for key in range(len(arcs))}
        found, runs = nominal.point_jobs(cell, arcs, wanted, header, corner, str(netlists[name]), models, cell_data,
                                         empty, settings)
        for job in found:
            job.name = f"{job.name} ({name})"
        jobs += found
        plans += [(name, key, plan) for key, plan in runs]
    workers = workers or pool.worker_count(settings)
    print(f"kit hypothesis: {len(jobs)} decks, {sum(job.points for job in jobs)} points on {workers} workers",
          flush=True)
    results = pool.run_jobs(jobs, workers=workers, progress="kit hypothesis")
    measured = {name: {} for name in NETLISTS}
    for job, (name, key, plan), result in zip(jobs, plans, results):
        measured[name][key] = nominal.point_values(job.name, plan, result, header, corner.vdd)
    return measured


def run(corner_name="tt", rc_netlist=RC_NETLIST, workers=None, out=None, liberty=None, config_path=None):
    config = cfg.load(config_path)
    corner = cfg.corner_by_name(config, corner_name)
    folder = "left_out" if CELL in left_out_cells(cfg.ROOT / "signoff" / "pending", corner.name) else "cells"
    liberty = Path(liberty or BUILD / folder / corner.name / f"{CELL}.lib")
    out = Path(out or BUILD / "qa" / f"kit_hypothesis.{corner.name}.json")

    # kit data and the flow's arcs
    kit_data = kit.read_kit_liberty(corner, config["library"]["cells"])
    logic_path = BUILD / "logic" / f"{CELL}.json"
    if not logic_path.exists():
        raise HypothesisError(f"{logic_path} not found; run make lib first")
    arcs = chosen_arcs(json.loads(logic_path.read_text()))
    kit_path = cfg.pdk_root() / "libs.ref/sky130_fd_sc_hd/lib" / corner.liberty
    tables, scales = kit_tables(kit_path, CELL, OUTPUT, [arc["pin"] for arc in arcs])

    # both netlists against the kit's transistors
    reference = netlist.cut_netlist(CELL)
    netlists = {"extracted": BUILD / "extracted" / f"{CELL}.spice", "hypothesis": Path(rc_netlist)}
    for name, path in netlists.items():
        count = check_netlist(CELL, path, reference)
        print(f"kit hypothesis: {name} netlist {cfg.kit_name(path)}, {count} transistors as in the kit netlist",
              flush=True)
    models = str(kit.trim_models(corner.process, {CELL: str(netlists["extracted"])}))

    settings = dict(config, settle_floor_ps={**config.get("settle_floor_ps", {}), CELL: SETTLE_FLOOR_PS})
    measured = simulate(CELL, arcs, netlists, models, kit_data, corner, settings, workers)
    grid = kit_data["cells"][CELL]["grids"][OUTPUT]
    points = kit_points(arcs, tables, grid, measured, kit_data["header"], scales)

    # tie the extracted deck to the written Liberty at one point
    arc = next(arc for arc in arcs if arc["pin"] == CHECK_ARC)
    index = f"{CHECK_INDEX[0]} {CHECK_INDEX[1]}"
    point = next(p for p in points if p["arc"].startswith(f"{CHECK_ARC}->") and p["table"] == "cell_fall"
                 and p["index"] == index)
    slew, load = grid["index_1"][CHECK_INDEX[0]], grid["index_2"][CHECK_INDEX[1]]
    written = written_delay(liberty, CELL, arc, "cell_fall", slew, load)
    passed, allowed = judge_check(point["extracted_ps"], written)
    print(f"kit hypothesis: {point['arc']} cell_fall at {index} (slew {point['slew_ps']:.1f} ps, load "
          f"{point['load_ff']:.2f} fF): extracted deck {point['extracted_ps']:.2f} ps, {cfg.kit_name(liberty)} "
          f"{written:.2f} ps, allowed {allowed:.2f} ps", flush=True)
    if not passed:
        raise HypothesisError(f"the extracted deck gives {point['extracted_ps']:.2f} ps where the written Liberty "
                              f"holds {written:.2f} ps, more than {allowed:.2f} ps apart, so the decks are not "
                              "the flow's")

    data = {"hypothesis": HYPOTHESIS, "run": run_name(), "cell": CELL, "corner": corner.name,
            "netlist": {"path": cfg.kit_name(netlists["hypothesis"]), "sha256": file_sha256(netlists["hypothesis"])},
            "extracted_netlist": {"path": cfg.kit_name(netlists["extracted"]),
                                  "sha256": file_sha256(netlists["extracted"])},
            "liberty_check": {"arc": point["arc"], "state": point["state"], "table": "cell_fall", "index": index,
                              "liberty": cfg.kit_name(liberty), "extracted_ps": point["extracted_ps"],
                              "written_ps": written, "allowed_ps": allowed},
            "points": points, "medians": medians(points)}
    write_result(out, data)

    # summary
    for name in NETLISTS:
        found = data["medians"][name]
        parts = ", ".join(f"{label} {value['signed']:+.1f} %" for label, value in found.items() if label != "all")
        print(f"kit hypothesis: {name} netlist against the kit, median signed error {found['all']['signed']:+.1f} % "
              f"and absolute {found['all']['absolute']:.1f} % over {found['all']['entries']} entries ({parts})",
              flush=True)
    print(f"kit hypothesis: {len(points)} points written to {out}", flush=True)
    return data


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m osocvgen.qa.kit_hypothesis",
                                     description="Simulate o311ai_4's fall arcs on signoff's RC extraction and "
                                                 "compare both netlists with the kit's tables.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--netlist", default=str(RC_NETLIST), help="signoff's RC netlist of the cell")
    parser.add_argument("--workers", type=int, default=None,
                        help="ngspice runs at once (default: one per core of the affinity mask, or [pool] workers)")
    parser.add_argument("--liberty", default=None,
                        help="the cell's written Liberty for the tie to the flow (default build/cells/CORNER/CELL.lib, "
                             "or build/left_out/CORNER/CELL.lib while the cell is left out)")
    parser.add_argument("--out", default=None)
    args = parser.parse_args(argv)
    if args.workers is not None and args.workers < 1:
        parser.error("--workers must be 1 or more")
    try:
        run(args.corner, args.netlist, args.workers, args.out, args.liberty)
    except (HypothesisError, cfg.ConfigError, kit.KitError, netlist.NetlistError, nominal.NominalError,
            pool.SimError) as err:
        print(f"kit hypothesis: error: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
