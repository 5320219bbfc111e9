# Three-state output capacitance check

import json
import math
import sys

from .. import config as cfg
from .. import kit, logic, nominal, pool
from ..pending import PendingError, read_left_out
from . import command, pincap
from .pincap import verdict

BUILD = cfg.ROOT / "build"
BIAS_POINTS = 18
FREQUENCY_HZ = 100e6
BOUND_PCT = 10.0


class CheckError(Exception):
    pass


def written_output_capacitance(lib_path, cell, library=None):
    """Each three-state output's rise_capacitance and fall_capacitance as written, in farads."""
    try:
        return pincap.written_capacitance(lib_path, cell, three_state=True, library=library)
    except pincap.CheckError as err:
        raise CheckError(str(err)) from None


def biases(vdd, count=BIAS_POINTS):
    """Midpoints of equal steps over the swing, so their mean is the average over the swing."""
    return [vdd * (step + 0.5) / count for step in range(count)]


def ac_job(cell, output, state, netlist, models, cell_data, header, corner):
    points = [{"label": f"b{number}", "volts": nominal._fmt(volts)} for number, volts in enumerate(biases(corner.vdd))]
    deck = logic.deck_env().get_template("output_ac.sp.j2").render(
        cell=cell, output=output, state_text=logic.state_text(state), models=pool.run_path(models),
        netlist=pool.run_path(netlist), temp=corner.temp, ports=logic.signal_pins(cell_data, netlist)[0],
        supplies=logic.supplies(cell_data, header), sides={pin: bit * corner.vdd for pin, bit in state.items()},
        options=logic.SIM_OPTIONS, biases=points, frequency=nominal._fmt(FREQUENCY_HZ))
    return pool.Job(f"{cell} {output} admittance when {logic.state_text(state)}", deck, [models, netlist],
                    [point["label"] for point in points])


def average_capacitance(result, count=BIAS_POINTS, frequency=FREQUENCY_HZ):
    """Mean small-signal capacitance over the bias points. A conductance as large as the susceptance
    means that something drives the output, so the capacitance would be meaningless."""
    omega = 2.0 * math.pi * frequency
    values = []
    for number in range(count):
        try:
            point = result[f"b{number}"]
            conductance, susceptance = point["conductance"], point["susceptance"]
        except KeyError as err:
            raise CheckError(f"the admittance deck gave no {err} at bias point {number}") from None
        if susceptance <= 0.0:
            raise CheckError(f"the output is not capacitive at bias point {number} (susceptance {susceptance:g} S)")
        if abs(conductance) >= susceptance:
            raise CheckError(f"the output is driven at bias point {number}: conductance {conductance:g} S "
                             f"against susceptance {susceptance:g} S at {frequency:g} Hz")
        values.append(susceptance / omega)
    return sum(values) / len(values)


def largest_average(results):
    """The largest mean capacitance over the floating states, as the written value is the largest."""
    if not results:
        raise CheckError("no floating state was simulated")
    return max(average_capacitance(result) for result in results)


def error_pct(written, measured):
    if not written > 0.0 or not measured > 0.0:
        raise CheckError(f"capacitances must be positive (written {written}, small-signal {measured})")
    return (written / measured - 1.0) * 100.0


def judge(written, measured, bound_pct=BOUND_PCT):
    error = error_pct(written, measured)
    return error, abs(error) <= bound_pct


def pending_rows(path, corner):
    return command.own_rows(path, "three_state_capacitance", corner)


def run(corner_name, config_path=None, pending_path=None):
    config = cfg.load(config_path)
    corner = cfg.corner_by_name(config, corner_name)
    cells = config["library"]["cells"]
    prepared = kit.prepare(corner, cells, extracted=config["library"].get("extracted", []))
    header = prepared["liberty"]["header"]
    pending_path = pending_path or cfg.ROOT / "signoff" / "pending"
    listed = pending_rows(pending_path, corner.name)
    try:
        absent = read_left_out(pending_path, corner.name)
    except PendingError as err:
        raise CheckError(str(err)) from None

    # every cell of the merged library, made in this run or released
    lib_path = BUILD / "lib" / f"{corner.lib_name}.lib"
    try:
        library = kit.parse_library(lib_path)
    except kit.KitError as err:
        raise CheckError(f"{err}; run make lib first") from None
    jobs, plans = [], []
    for cell in cells:
        logic_path = BUILD / "logic" / f"{cell}.json"
        logic_data = command.logic_result(cell, BUILD, CheckError)
        three_state = sorted(logic_data["three_state"])
        if cell in absent and not three_state:
            print(f"three-state capacitance: {cell} is left out of the library and has no three-state output",
                  flush=True)
            continue

        # read a left-out three-state cell from the file that this run wrote
        try:
            path = command.written_liberty(cell, corner.name, absent, lib_path, BUILD, "three-state capacitance")
        except command.LeftOutError as err:
            raise CheckError(str(err)) from None
        written = written_output_capacitance(path, cell, library if path == lib_path else None)
        if sorted(written) != three_state:
            raise CheckError(f"{path}: {cell} three-state pins {sorted(written)} are not the logic step's "
                             f"{three_state}")
        rows = logic_data["rows"]
        for pin, edges in sorted(written.items()):
            floating = [row["inputs"] for row in rows if row[pin] == "Z"]
            if not floating:
                raise CheckError(f"{cell} {pin} has a three_state condition and never floats in {logic_path}")
            for state in floating:
                jobs.append(ac_job(cell, pin, state, prepared["netlists"][cell], prepared["models"][cell],
                                   prepared["liberty"]["cells"][cell], header, corner))
            plans.append((cell, pin, edges, len(floating)))
    if not jobs:
        raise CheckError("no written cell has a three-state output")
    print(f"three-state capacitance: {len(plans)} outputs, {len(jobs)} floating states, "
          f"{BIAS_POINTS} bias points at {FREQUENCY_HZ / 1e6:g} MHz", flush=True)
    results = iter(pool.run_jobs(jobs, progress="three-state capacitance"))

    rows, failed = [], []
    for cell, pin, edges, count in plans:
        try:
            measured = largest_average([next(results) for _ in range(count)])
        except CheckError as err:
            measured, problem = None, str(err)
        for edge, value in edges.items():
            key = f"{cell}/{pin}/{edge}/{corner.name}"
            row = {"key": key, "written": value, "small_signal": measured}
            if measured is None:
                row.update(error=problem, passed=False)
            else:
                row["error_pct"], row["passed"] = judge(value, measured)
            row["verdict"], fails = verdict(row["passed"], key in listed)
            if fails:
                failed.append(key)
            rows.append(row)
    failed += command.stale_rows(listed, rows, "three-state capacitance", "output")

    print("| cell/pin/edge/corner | written fF | small-signal fF | error % | verdict |")
    print("|---|---|---|---|---|")
    for row in rows:
        if "error" in row:
            print(f"| {row['key']} | {row['written'] * 1e15:.4f} | - | - | {row['verdict']}: {row['error']} |")
        else:
            print(f"| {row['key']} | {row['written'] * 1e15:.4f} | {row['small_signal'] * 1e15:.4f} | "
                  f"{row['error_pct']:+.2f} | {row['verdict']} |")
    out = BUILD / "qa" / f"three_state_cap_{corner.name}.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps({"bound_pct": BOUND_PCT, "frequency_hz": FREQUENCY_HZ, "rows": rows}, indent=1))
    print(f"three-state capacitance: {len(rows)} output edges, {len(failed)} failed, bound {BOUND_PCT:g} %",
          flush=True)
    return not failed


def main(argv=None):
    return command.main("osocvgen.qa.three_state_cap", "three-state capacitance", run, CheckError, argv)


if __name__ == "__main__":
    sys.exit(main())
