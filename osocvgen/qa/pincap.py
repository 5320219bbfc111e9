# Tight pin capacitance check

import json
import sys
from pathlib import Path

from .. import config as cfg
from .. import kit, logic, nominal, pool
from ..netlist import netlist_ports
from ..pending import left_out_cells
from . import command, nominal_record

BUILD = cfg.ROOT / "build"
LIB = cfg.ROOT / "lib"
LADDER = [round(0.5 + 0.05 * step, 2) for step in range(21)]
SETTLE_S = 200e-12
# The pin and the ladder share one transient, so its step errors cancel. On mux2i_2 A0, 0.5 ps moved
# the equivalent capacitor by less than 0.01 % against 0.1 ps and ran four times faster.
STEP_S = 0.5e-12


class CheckError(Exception):
    pass


def equivalent(pin_delay, ladder):
    """The ideal capacitor whose driver delay equals the pin's, interpolated on (farad, delay) pairs."""
    if len(ladder) < 2:
        raise CheckError("the capacitor ladder needs two steps")
    if any(b[0] <= a[0] or b[1] <= a[1] for a, b in zip(ladder, ladder[1:])):
        raise CheckError("the driver delay does not grow with the ideal capacitor")
    if not ladder[0][1] <= pin_delay <= ladder[-1][1]:
        raise CheckError(f"the pin's delay {pin_delay * 1e12:.3f} ps lies outside the ladder's "
                         f"{ladder[0][1] * 1e12:.3f} to {ladder[-1][1] * 1e12:.3f} ps")
    for (c0, d0), (c1, d1) in zip(ladder, ladder[1:]):
        if d0 <= pin_delay <= d1:
            return c0 + (pin_delay - d0) / (d1 - d0) * (c1 - c0)
    raise CheckError("no ladder interval holds the pin's delay")


def error_pct(written, ideal):
    if not ideal > 0.0 or not written > 0.0:
        raise CheckError(f"capacitances must be positive (written {written}, equivalent {ideal})")
    return (written / ideal - 1.0) * 100.0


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


def check_job(cell, pin, source, written, prepared, corner, driver, arc, slew_seconds):
    """One deck: the driver into the pin, and copies of it into a ladder of ideal capacitors."""
    header = prepared["liberty"]["header"]
    cell_data = prepared["liberty"]["cells"][cell]
    driver_data = prepared["liberty"]["cells"][driver]
    other = {"rise": "fall", "fall": "rise"}
    out_dir = source["edge"]
    in_dir = out_dir if arc["sense"] == "positive_unate" else other[out_dir]
    slew_index = slew_seconds / header["time_scale"]
    ramp = nominal._ramp(slew_index, header, in_dir)
    tstop = nominal.LEAD_S + 2.0 * ramp + SETTLE_S
    start, stop = (0.0, corner.vdd) if in_dir == "rise" else (corner.vdd, 0.0)
    pwl = [0.0, start, nominal.LEAD_S, start, nominal.LEAD_S + ramp, stop, tstop, stop]
    _, inputs, outputs = logic.signal_pins(cell_data, prepared["netlists"][cell])
    dut_nets = {name: f"side_{name}" for name in inputs if name != pin}
    dut_nets.update({name: f"out_{name}" for name in outputs}, **{pin: "pin"})
    ladder = [{"factor": factor, "farad": nominal._fmt(factor * written)} for factor in LADDER]
    models = kit.models_for(prepared, [driver, cell])
    deck = logic.deck_env().get_template("pincap.sp.j2").render(
        cell=cell, pin=pin, edge=out_dir, when=source["when"], models=pool.run_path(models),
        driver_netlist=pool.run_path(prepared["netlists"][driver]), netlist=pool.run_path(prepared["netlists"][cell]),
        temp=corner.temp, options=logic.SIM_OPTIONS, supplies=logic.supplies(cell_data, header),
        sides={name: bit * corner.vdd for name, bit in source["state"].items()},
        pwl=[nominal._fmt(v) for v in pwl], driver=driver,
        driver_ports=lambda net: port_line(prepared["netlists"][driver], driver_data,
                                           {arc["pin"]: "drive", arc["output"]: net}),
        dut_ports=port_line(prepared["netlists"][cell], cell_data, dut_nets), outputs=outputs,
        load=nominal._fmt(source["load"] * header["cap_scale"]), ladder=ladder,
        tstep=nominal._fmt(STEP_S), tstop=nominal._fmt(tstop), tmax=nominal._fmt(STEP_S),
        in_dir=in_dir, out_dir=out_dir,
        in_volts=nominal._fmt(header[f"input_threshold_pct_{in_dir}"] / 100.0 * corner.vdd),
        out_volts=nominal._fmt(header[f"output_threshold_pct_{out_dir}"] / 100.0 * corner.vdd))
    netlists = [models, prepared["netlists"][driver], prepared["netlists"][cell]]
    return pool.Job(f"{cell} {pin} capacitance", deck, netlists, ["pincap"]), ladder


def judge_result(result, ladder, written, bound_pct):
    try:
        measured = result["pincap"]
        steps = [(float(step["farad"]), measured[f"ideal_{number}"]) for number, step in enumerate(ladder, 1)]
        pin_delay = measured["pin"]
    except KeyError as err:
        raise CheckError(f"the check deck gave no delay {err}") from None
    ideal = equivalent(pin_delay, steps)
    error = error_pct(written, ideal)
    return {"pin_delay": pin_delay, "equivalent": ideal, "written": written,
            "error_pct": error, "passed": abs(error) <= bound_pct}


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
        job, ladder = check_job(cell, pin, source, value, prepared, corner, driver, arc, settings["slew_ps"] * 1e-12)
        jobs.append(job)
        plans.append((cell, pin, value, ladder, source))
    if not jobs:
        raise CheckError("no written cell to check")
    print(f"pin capacitance: {len(jobs)} pin edges of {merged.name}, sources from {record['path']}, driver {driver}, "
          f"input slew {settings['slew_ps']:g} ps", flush=True)
    results = pool.run_jobs(jobs, progress="pin capacitance")

    rows = []
    for (cell, pin, written, ladder, source), result in zip(plans, results):
        try:
            row = judge_result(result, ladder, written, settings["bound_pct"])
        except CheckError as err:
            row = {"written": written, "error": str(err), "passed": False}
        key = f"{cell}/{pin}/{source['edge']}/{corner.name}"
        row.update(key=key, edge=source["edge"], when=source["when"], load=source["load"])
        row["verdict"], fails = verdict(row["passed"], key in listed)
        if fails:
            failed.append(key)
        rows.append(row)
    failed += command.stale_rows(listed, rows, "pin capacitance", "pin")

    print("| cell/pin/edge/corner | when | load pF | written fF | equivalent fF | error % | verdict |")
    print("|---|---|---|---|---|---|---|")
    for row in rows:
        if "error" in row:
            print(f"| {row['key']} | {row['when'] or '-'} | {row['load']:.4g} | {row['written'] * 1e15:.4f} | "
                  f"- | - | {row['verdict']}: {row['error']} |")
        else:
            print(f"| {row['key']} | {row['when'] or '-'} | {row['load']:.4g} | {row['written'] * 1e15:.4f} | "
                  f"{row['equivalent'] * 1e15:.4f} | {row['error_pct']:+.2f} | {row['verdict']} |")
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
