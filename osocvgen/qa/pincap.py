# Tight pin capacitance check

import json
import math
import sys
from pathlib import Path

from .. import config as cfg
from .. import kit, logic, nominal, pool
from ..netlist import netlist_ports
from ..pending import left_out_cells
from . import command, nominal_record

BUILD = cfg.ROOT / "build"
LIB = cfg.ROOT / "lib"


class CheckError(Exception):
    pass


def error_pct(written, delivered):
    if not delivered > 0.0 or not written > 0.0:
        raise CheckError(f"capacitances must be positive (written {written}, delivered {delivered})")
    return (written / delivered - 1.0) * 100.0


def written_capacitance(lib_path, cell, three_state=False, library=None):
    """Each input pin's rise_capacitance and fall_capacitance as the Liberty file writes them, in farads,
    or each three-state output's. library is the file already parsed, where the caller has it."""
    try:
        _, group, _, scales = kit.read_cell_group(lib_path, cell, library)
    except kit.KitError as err:
        raise CheckError(str(err)) from None
    scale = scales["cap"]
    found = {}
    for pin in group.get_groups("pin"):
        if (pin["three_state"] is None) if three_state else (str(pin["direction"]).strip('"') != "input"):
            continue
        name = str(pin.args[0]).strip('"')
        try:
            values = {key: float(str(pin[f"{key}_capacitance" if key != "pin" else "capacitance"])) * scale
                      for key in ("rise", "fall", "pin")}
        except (TypeError, ValueError):
            raise CheckError(f"{lib_path}: {cell} pin {name} lacks a numeric capacitance, "
                             f"rise_capacitance or fall_capacitance") from None
        if values["pin"] != max(values["rise"], values["fall"]):
            raise CheckError(f"{lib_path}: {cell} pin {name} capacitance is not the larger of rise and fall")
        found[name] = {"rise": values["rise"], "fall": values["fall"]}
    if not found and not three_state:
        raise CheckError(f"{lib_path}: {cell} has no input pin")
    return found


def port_line(netlist, cell_data, nets):
    """Instance nodes in the netlist's port order: supplies by name, signals as nets says."""
    _, ports = netlist_ports(netlist)
    line = []
    for port in ports:
        if port in cell_data["pg_pins"]:
            line.append(port)
        elif port in nets:
            line.append(nets[port])
        else:
            raise CheckError(f"{cell_data['name']}: port {port} has no net in the check deck")
    return " ".join(line)


def driver_arc(driver, build=BUILD):
    path = Path(build) / "logic" / f"{driver}.json"
    if not path.exists():
        raise CheckError(f"{path} not found; the driver must be one of the characterised cells")
    arcs = json.loads(path.read_text())["arcs"]
    if len(arcs) != 1 or arcs[0]["state"]:
        raise CheckError(f"driver {driver} must have one arc with no side input")
    return arcs[0]


def edge_thresholds(header, edge, vdd):
    """The pin's slew thresholds in volts, in the edge's order, and the time constant per second of slew of a
    single-pole edge between them."""
    low = header[f"slew_lower_threshold_pct_{edge}"] / 100.0
    high = header[f"slew_upper_threshold_pct_{edge}"] / 100.0
    if not 0.0 < low < high < 1.0:
        raise CheckError(f"the {edge} slew thresholds {low * 100:g} % and {high * 100:g} % are not in order")
    # v = V (1 - exp(-t/tau)) rising, V exp(-t/tau) falling
    steps = math.log((1.0 - low) / (1.0 - high)) if edge == "rise" else math.log(high / low)
    volts = (low * vdd, high * vdd) if edge == "rise" else (high * vdd, low * vdd)
    return volts, 1.0 / steps


def series_resistance(written, slew_seconds, header, edge):
    """The resistor that gives the written capacitance a single-pole edge of the given slew, so that the pin
    swings as slowly as it did where the written value was taken."""
    if not written > 0.0 or not slew_seconds > 0.0:
        raise CheckError(f"the series resistor needs a positive capacitance and slew ({written}, {slew_seconds})")
    _, per_slew = edge_thresholds(header, edge, 1.0)
    return slew_seconds * per_slew / written


def check_job(cell, pin, source, prepared, corner, driver, arc, slew_seconds, written, settings=None):
    """One deck: the driver, its input at the slew, into the pin through the resistor that gives the written
    value that slew and through a sense source, with the cell's outputs loaded as in the side state and load
    that set the written value, run until every node has settled."""
    header = prepared["liberty"]["header"]
    series = series_resistance(written, slew_seconds, header, source["edge"])
    cell_data = prepared["liberty"]["cells"][cell]
    driver_data = prepared["liberty"]["cells"][driver]
    other = {"rise": "fall", "fall": "rise"}
    edge = source["edge"]
    in_dir = edge if arc["sense"] == "positive_unate" else other[edge]
    plan = nominal.run_plan("pincap", slew_seconds / header["time_scale"], source["load"], header, corner.vdd,
                            arc["sense"], in_dir, floor=nominal.settle_floor(cell, settings) + series * written)
    (pin_from, pin_to), _ = edge_thresholds(header, edge, corner.vdd)
    _, inputs, outputs = logic.signal_pins(cell_data, prepared["netlists"][cell])
    dut_nets = {name: f"side_{name}" for name in inputs if name != pin}
    dut_nets.update({name: f"out_{name}" for name in outputs}, **{pin: "pin"})
    models = kit.models_for(prepared, [driver, cell])
    deck = logic.deck_env().get_template("pincap.sp.j2").render(
        cell=cell, pin=pin, edge=edge, when=source["when"], models=pool.run_path(models),
        driver_netlist=pool.run_path(prepared["netlists"][driver]), netlist=pool.run_path(prepared["netlists"][cell]),
        temp=corner.temp, options=logic.SIM_OPTIONS, supplies=logic.supplies(cell_data, header),
        sides={name: bit * corner.vdd for name, bit in source["state"].items()}, pwl=plan["pwl"], driver=driver,
        driver_ports=port_line(prepared["netlists"][driver], driver_data,
                               {arc["pin"]: "drive", arc["output"]: "driven"}),
        dut_ports=port_line(prepared["netlists"][cell], cell_data, dut_nets), outputs=outputs,
        series=f"{series:.6g}", pin_from=f"{pin_from:.6g}", pin_to=f"{pin_to:.6g}",
        load=plan["load_farad"], tstep=plan["tstep"], tstop=plan["tstop"], tmax=plan["tmax"], final=plan["final"])
    netlists = [models, prepared["netlists"][driver], prepared["netlists"][cell]]
    return pool.Job(f"{cell} {pin} capacitance", deck, netlists, ["pincap"])


def judge_result(result, edge, written, vdd, bound_pct):
    """The voltage-weighted capacitance that the driver delivered, 2/V^2 times the integral of the charge drawn
    since the start over the pin's own voltage, against the written value. The whole charge must have the edge's
    sign, and the pin and every output must have settled at a rail."""
    try:
        measured = result["pincap"]
        charge, area, pin_end, pin_slew = (measured[key] for key in ("charge", "area", "pin_end", "pin_slew"))
        ends = {name[4:]: value for name, value in measured.items() if name.startswith("end_")}
    except KeyError as err:
        raise CheckError(f"the check deck gave no measure {err}") from None
    if not ends:
        raise CheckError("the check deck gave no output level")
    band = nominal.SETTLE_BAND * vdd
    rail = vdd if edge == "rise" else 0.0
    if abs(pin_end - rail) > band:
        raise CheckError(f"the pin ended at {pin_end:.3f} V, not at the {edge} edge's rail")
    for name, value in sorted(ends.items()):
        if min(abs(value), abs(value - vdd)) > band:
            raise CheckError(f"output {name} had not settled at the end ({value:.3f} V)")
    if not (charge if edge == "rise" else -charge) > 0.0:
        raise CheckError(f"the driver delivered no positive charge on the {edge} edge ({charge:.4g} C)")
    delivered = 2.0 * area / vdd ** 2
    if not delivered > 0.0:
        raise CheckError(f"the weighted charge on the {edge} edge is not positive ({area:.4g} C V)")
    error = error_pct(written, delivered)
    # the whole-swing charge over the supply, for the report
    whole = abs(charge) / vdd
    return {"delivered": delivered, "written": written, "error_pct": error, "pin_slew": pin_slew, "whole": whole,
            "passed": abs(error) <= bound_pct}


def verdict(passed, listed):
    """The row's verdict, and whether it fails the run: a listed miss does not, a listed pass does."""
    if passed:
        return ("passes, remove its pending row", True) if listed else ("pass", False)
    return ("listed miss", False) if listed else ("FAIL", True)


def pending_rows(path, corner):
    """Known misses of this check at this corner, and the cells listed as left out of the library."""
    return command.own_rows(path, "pin_capacitance", corner), left_out_cells(path, corner)


def pin_edges(record, merged, library, cells, absent):
    """(cell, pin, written value, source) of every input pin edge of the merged library, each with the side
    state, edge and load that set it from the nominal record, and the cells that are missing unlisted."""
    in_library = {str(group.args[0]).strip('"') for group in library.get_groups("cell")}
    found, failed = [], []
    for cell in cells:
        if cell not in in_library and cell in absent:
            print(f"pin capacitance: {cell} is left out of the library and listed in the pending list", flush=True)
            continue
        if cell not in in_library:
            print(f"pin capacitance: FAIL {cell} is not in {merged} and has no pending row", flush=True)
            failed.append(cell)
            continue
        if cell not in record["cells"]:
            raise CheckError(f"{record['path']} holds no row of {cell}, so the side states and loads that set its "
                             "pin capacitance are unknown")
        recorded = record["cells"][cell]["capacitance"]
        for pin, edges in sorted(written_capacitance(merged, cell, library=library).items()):
            for edge, value in edges.items():
                if (pin, edge) not in recorded:
                    raise CheckError(f"{record['path']}: {cell} pin {pin} has no {edge} capacitance row")
                found.append((cell, pin, value, recorded[(pin, edge)]))
    return found, failed


def run(corner_name, config_path=None, pending_path=None, build=None, lib=None):
    build, lib = Path(build or BUILD), Path(lib or LIB)
    config = cfg.load(config_path)
    corner = cfg.corner_by_name(config, corner_name)
    settings = config["pincap"]
    cells = config["library"]["cells"]
    driver = settings["driver"]
    if driver not in cells:
        raise CheckError(f"driver {driver} is not a characterised cell")

    # read the written values from the merged library and their sources from the record
    record = nominal_record.read_record(lib / corner.name / nominal_record.RECORD)
    merged = build / "lib" / f"{corner.lib_name}.lib"
    listed, absent = pending_rows(pending_path or cfg.ROOT / "signoff" / "pending", corner.name)
    edges, failed = pin_edges(record, merged, kit.parse_library(merged), cells, absent)

    # render one deck per pin edge
    prepared = kit.prepare(corner, cells, extracted=config["library"].get("extracted", []))
    arc = driver_arc(driver, build)
    jobs, plans = [], []
    for cell, pin, value, source in edges:
        jobs.append(check_job(cell, pin, source, prepared, corner, driver, arc, settings["slew_ps"] * 1e-12, value,
                              config))
        plans.append((cell, pin, value, source))
    if not jobs:
        raise CheckError("no written cell to check")
    print(f"pin capacitance: {len(jobs)} pin edges of {merged.name}, sources from {record['path']}, driver {driver}, "
          f"input slew {settings['slew_ps']:g} ps, each pin through a resistor that gives its written value that "
          "slew", flush=True)
    results = pool.run_jobs(jobs, progress="pin capacitance")

    rows = []
    for (cell, pin, written, source), result in zip(plans, results):
        try:
            row = judge_result(result, source["edge"], written, corner.vdd, settings["bound_pct"])
        except CheckError as err:
            row = {"written": written, "error": str(err), "passed": False}
        key = f"{cell}/{pin}/{source['edge']}/{corner.name}"
        row.update(key=key, edge=source["edge"], when=source["when"], load=source["load"])
        row["verdict"], fails = verdict(row["passed"], key in listed)
        if fails:
            failed.append(key)
        rows.append(row)
    failed += command.stale_rows(listed, rows, "pin capacitance", "pin")

    print("| cell/pin/edge/corner | when | load pF | written fF | pin slew ps | delivered fF | error % | "
          "whole swing fF | verdict |")
    print("|---|---|---|---|---|---|---|---|---|")
    for row in rows:
        if "error" in row:
            print(f"| {row['key']} | {row['when'] or '-'} | {row['load']:.4g} | {row['written'] * 1e15:.4f} | "
                  f"- | - | - | - | {row['verdict']}: {row['error']} |")
        else:
            print(f"| {row['key']} | {row['when'] or '-'} | {row['load']:.4g} | {row['written'] * 1e15:.4f} | "
                  f"{row['pin_slew'] * 1e12:.1f} | {row['delivered'] * 1e15:.4f} | {row['error_pct']:+.2f} | "
                  f"{row['whole'] * 1e15:.4f} | {row['verdict']} |")
    out = build / "qa" / f"pincap_{corner.name}.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps({"bound_pct": settings["bound_pct"], "driver": driver, "rows": rows}, indent=1))
    print(f"pin capacitance: {len(rows)} pin edges, {len(failed)} failed, bound {settings['bound_pct']:g} %", flush=True)
    return not failed


def main(argv=None):
    return command.main("osocvgen.qa.pincap", "pin capacitance", run, (CheckError, nominal_record.RecordError),
                        argv)


if __name__ == "__main__":
    sys.exit(main())
