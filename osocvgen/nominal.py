# Nominal characterisation step

import itertools
import json
from pathlib import Path

from . import logic, pool

LEAD_S = 20e-12
# o311ai_4's three-PMOS stack creeps to the rail, 70 mV short after 200 ps at the lightest load
SETTLE_FLOOR_S = 100e-12
# A floating output's current at the end of its swing is the tail of the edge, at most 2.3 % of the swing charge
# when held over the lead-in and settle time on the extracted ebufn_2. A driver left on fights the source for that
# whole time, so its end current held that long is 0.91 to 0.96 of the charge. A limit of 10 % lies between the two.
SETTLED_SHARE = 0.1
SETTLE_OHMS = 20e3
STEP_OHMS = 2e3
SETTLE_BAND = 0.02
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
THREE_STATE = ("three_state_enable", "three_state_disable")
# room for the output's own capacitance when a pull resistor discharges it
PULL_SPARE_F = 10e-15


class NominalError(Exception):
    pass


def _fmt(value):
    return f"{value:.6e}"


def _ramp(slew_index, header, edge):
    """Full 0-100 % ramp time of an input edge whose slew is the index value."""
    seconds = slew_index * header["time_scale"] * header["slew_derate_from_library"]
    span = (header[f"slew_upper_threshold_pct_{edge}"] - header[f"slew_lower_threshold_pct_{edge}"]) / 100.0
    return seconds / span


def settle_floor(cell, settings):
    """The cell's own settle floor where the configuration gives one, in seconds."""
    floors = (settings or {}).get("settle_floor_ps", {})
    return floors[cell] * 1e-12 if cell in floors else SETTLE_FLOOR_S


def run_plan(label, slew_index, load_index, header, vdd, sense, in_dir, out_dir=None, pull_ohms=None,
             floor=SETTLE_FLOOR_S):
    """Stimulus and measures of one input edge at one (slew, load) point."""
    other = {"rise": "fall", "fall": "rise"}
    out_dir = out_dir or (in_dir if sense == "positive_unate" else other[in_dir])
    ramp = _ramp(slew_index, header, in_dir)
    load = load_index * header["cap_scale"]
    settle = 4.0 * (floor + load * SETTLE_OHMS) + 2.0 * ramp
    if pull_ohms:
        settle += pull_ohms * (load + PULL_SPARE_F) / 2.0
    start, stop = (0.0, vdd) if in_dir == "rise" else (vdd, 0.0)
    tstop = LEAD_S + ramp + settle
    tmax = max(1e-13, (ramp + load * STEP_OHMS) / 20.0)

    def level(name):
        return header[name] / 100.0 * vdd

    low = level(f"slew_lower_threshold_pct_{out_dir}")
    high = level(f"slew_upper_threshold_pct_{out_dir}")
    out_from, out_to = (low, high) if out_dir == "rise" else (high, low)
    pwl = [0.0, start, LEAD_S, start, LEAD_S + ramp, stop, tstop, stop]
    return {
        "label": label, "slew": slew_index, "load": load_index, "load_farad": _fmt(load),
        "pwl": [_fmt(v) for v in pwl], "tstep": _fmt(tmax), "tstop": _fmt(tstop), "tmax": _fmt(tmax),
        "final": _fmt(tstop - 0.01 * settle), "in_dir": in_dir, "out_dir": out_dir, "swing_volts": vdd,
        "in_volts": _fmt(level(f"input_threshold_pct_{in_dir}")),
        "out_volts": _fmt(level(f"output_threshold_pct_{out_dir}")),
        "out_from": _fmt(out_from), "out_to": _fmt(out_to), "lead": _fmt(LEAD_S),
        "ramp_end": _fmt(LEAD_S + ramp), "ramp_seconds": ramp,
    }


def arc_label(cell, arc):
    kind = arc.get("type", "combinational")
    kind = "" if kind == "combinational" else f" {kind.replace('three_state_', '')}"
    return f"{cell} {arc['pin']}->{arc['output']}{kind} when {arc['when'] or 'always'}"


def arc_tables(arc):
    """The tables that one arc and side state gives, in Liberty's order."""
    kind = arc.get("type", "combinational")
    if kind == "three_state_enable":
        return tuple(t for t in TABLES if t in (f"cell_{arc['edge']}", f"{arc['edge']}_transition"))
    if kind == "three_state_disable":
        return (f"cell_{arc['edge']}",)
    return TABLES


def three_state_job(cell, arc, points, header, corner, netlist, models, cell_data, settings):
    """One deck for an enable or a disable arc in one side state: the one input edge that makes it."""
    ports = logic.signal_pins(cell_data, netlist)[0]
    vdd, edge = corner.vdd, arc["edge"]
    in_dir = "rise" if arc["sense"] == "positive_unate" else "fall"
    disable = arc["type"] == "three_state_disable"
    pull_ohms = settings["three_state"]["pull_ohms"] if disable else None
    runs = [run_plan(f"p{number}{in_dir[0]}", slew, load, header, vdd, arc["sense"], in_dir, edge, pull_ohms,
                     settle_floor(cell, settings)) for number, (slew, load) in enumerate(points)]

    # start a disabled output at the other rail, or pull a released one towards it
    other_rail = 0.0 if edge == "rise" else vdd
    if disable:
        other_rail = vdd if edge == "rise" else 0.0
    departure = settings["three_state"]["departure_pct"] / 100.0 * vdd
    sides = {pin: bit * vdd for pin, bit in arc["state"].items()}
    deck = logic.deck_env().get_template("three_state.sp.j2").render(
        cell=cell, pin=arc["pin"], output=arc["output"], when=arc["when"], kind=arc["type"],
        models=pool.run_path(models), netlist=pool.run_path(netlist), temp=corner.temp, ports=ports,
        supplies=logic.supplies(cell_data, header), sides=sides, options=logic.SIM_OPTIONS, runs=runs,
        disable=disable, rail=_fmt(other_rail), pull_ohms=_fmt(pull_ohms or 0.0),
        departure=_fmt(departure if edge == "rise" else -departure))
    job = pool.Job(arc_label(cell, arc), deck, [models, netlist], [r["label"] for r in runs], len(points))
    return job, runs


def arc_job(cell, arc, points, header, corner, netlist, models, cell_data, settings=None):
    """One deck for one arc and side state over a list of (slew, load) points, both edges."""
    if arc.get("type", "combinational") in THREE_STATE:
        return three_state_job(cell, arc, points, header, corner, netlist, models, cell_data, settings)
    ports = logic.signal_pins(cell_data, netlist)[0]
    runs = []
    for number, (slew, load) in enumerate(points):
        for in_dir in ("rise", "fall"):
            runs.append(run_plan(f"p{number}{in_dir[0]}", slew, load, header, corner.vdd, arc["sense"], in_dir,
                                 floor=settle_floor(cell, settings)))
    sides = {pin: bit * corner.vdd for pin, bit in arc["state"].items()}
    deck = logic.deck_env().get_template("arc.sp.j2").render(
        cell=cell, pin=arc["pin"], output=arc["output"], when=arc["when"], models=pool.run_path(models),
        netlist=pool.run_path(netlist), temp=corner.temp, ports=ports, supplies=logic.supplies(cell_data, header),
        sides=sides, options=logic.SIM_OPTIONS, runs=runs)
    job = pool.Job(arc_label(cell, arc), deck, [models, netlist], [r["label"] for r in runs], len(points))
    return job, runs


def ramp_capacitance(name, run, measured, where):
    """The voltage-weighted capacitance of one input edge: twice the mean of the charge drawn since the start of
    the ramp, taken over the ramp, over the swing. For a straight ramp this is 2/V^2 times the integral of the
    charge over the input voltage, the ideal capacitor that a constant current takes across every level of the
    swing at the same mean time."""
    area = -measured["area"] if run["in_dir"] == "rise" else measured["area"]
    if not area > 0.0:
        raise NominalError(f"{name}: input charge at {where} is not positive")
    return 2.0 * area / (run["swing_volts"] * run["ramp_seconds"])


def point_values(name, runs, result, header, vdd, kind="combinational"):
    """Table entries and input capacitance per (slew, load) point from one deck's measures."""
    time_scale = header["time_scale"]
    derate = header["slew_derate_from_library"]
    finals = {"rise": vdd, "fall": 0.0}
    values = {}
    for run in runs:
        measured = result[run["label"]]
        where = f"{run['label']} (slew {run['slew']:g}, load {run['load']:g}, input {run['in_dir']})"

        # a disable arc leaves a driven level and gives a delay only
        if kind == "three_state_disable":
            driven = finals["fall" if run["out_dir"] == "rise" else "rise"]
            if abs(measured["driven"] - driven) > logic.RAIL_FRACTION * vdd:
                raise NominalError(f"{name}: output is not driven before the disable edge at {where}: "
                                   f"{measured['driven']:.3f} V")
            entry = values.setdefault((run["slew"], run["load"]), {})
            entry[f"cell_{run['out_dir']}"] = measured["delay"] / time_scale
            entry[f"capacitance_{run['in_dir']}"] = ramp_capacitance(name, run, measured, where)
            continue

        if abs(measured["settle"] - finals[run["out_dir"]]) > SETTLE_BAND * vdd:
            raise NominalError(f"{name}: output did not settle at {where}: {measured['settle']:.3f} V")
        if measured["slew"] <= 0.0:
            raise NominalError(f"{name}: output transition at {where} is not positive")
        entry = values.setdefault((run["slew"], run["load"]), {})
        entry[f"cell_{run['out_dir']}"] = measured["delay"] / time_scale
        entry[f"{run['out_dir']}_transition"] = measured["slew"] / derate / time_scale
        entry[f"capacitance_{run['in_dir']}"] = ramp_capacitance(name, run, measured, where)
    return values


def grid_tables(values, grid, tables=TABLES):
    return {table: [[values[(s, l)][table] for l in grid["index_2"]] for s in grid["index_1"]]
            for table in tables}


def pin_capacitance(values, header, slew, edges=("rise", "fall")):
    """Input capacitance per edge at one input slew, largest over the loads."""
    found = {}
    for edge in edges:
        points = sorted(p for p in values if p[0] == slew)
        if not points:
            raise NominalError(f"no point at input slew {slew:g} to measure the pin capacitance")
        point = max(points, key=lambda p: values[p][f"capacitance_{edge}"])
        found[edge] = values[point][f"capacitance_{edge}"] / header["cap_scale"]
        found[f"{edge}_point"] = list(point)
    return found


def written_capacitance(pin, states):
    """The pin's rise, fall and written capacitance, with the side state and point that set each edge's value."""
    if not states:
        raise NominalError(f"input {pin} has no arc, so no capacitance was measured")
    found = {"states": states, "sources": {}}
    for edge in ("rise", "fall"):
        measured = [s for s in states if edge in s]
        if not measured:
            raise NominalError(f"input {pin} has no arc with a {edge} input edge, so its {edge}_capacitance "
                               "was not measured")
        source = max(measured, key=lambda s: s[edge])
        found[edge] = source[edge]
        found["sources"][edge] = {"edge": edge, "when": source["when"], "state": source["state"],
                                  "slew": source[f"{edge}_point"][0], "load": source[f"{edge}_point"][1],
                                  "output": source["output"]}
    found["capacitance"] = max(found["rise"], found["fall"])
    return found


def output_capacitance(cell, logic_result, header, corner, netlist, models, cell_data, grids, states=None):
    """Each three-state output's rise and fall capacitance: the charge that a source draws to swing it
    from rail to rail, over the swing, in every input state that floats it (or in the given states)."""
    vdd = corner.vdd
    found = {}
    for out in logic_result.get("three_state", {}):
        floating = states or [row["inputs"] for row in logic_result["rows"] if row[out] == "Z"]
        slew = grids[out]["index_1"][0]
        jobs = []
        for state in floating:
            runs = []
            for edge in ("rise", "fall"):
                ramp = _ramp(slew, header, edge)
                settle_s = 4.0 * SETTLE_FLOOR_S
                tstop = LEAD_S + ramp + settle_s
                start, stop = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
                pwl = [0.0, start, LEAD_S, start, LEAD_S + ramp, stop, tstop, stop]
                tmax = max(1e-13, ramp / 20.0)
                runs.append({"label": edge, "dir": edge, "pwl": [_fmt(v) for v in pwl], "tstep": _fmt(tmax),
                             "tstop": _fmt(tstop), "tmax": _fmt(tmax)})
            deck = logic.deck_env().get_template("output_cap.sp.j2").render(
                cell=cell, output=out, state_text=logic.state_text(state), models=pool.run_path(models),
                netlist=pool.run_path(netlist), temp=corner.temp, ports=logic.signal_pins(cell_data, netlist)[0],
                supplies=logic.supplies(cell_data, header), sides={p: b * vdd for p, b in state.items()},
                options=logic.SIM_OPTIONS, runs=runs)
            jobs.append(pool.Job(f"{cell} {out} capacitance when {logic.state_text(state)}", deck,
                                 [models, netlist], ["rise", "fall"], 2))
        print(f"  nominal {cell}: {out} capacitance in {len(jobs)} input states", flush=True)
        results = pool.run_jobs(jobs, progress=f"output capacitance {cell}")
        measured = []
        for state, result in zip(floating, results):
            entry = {"state": state, "when": logic.state_text(state), "output": out}
            for edge in ("rise", "fall"):
                charge = -result[edge]["charge"] if edge == "rise" else result[edge]["charge"]
                if charge <= 0.0:
                    raise NominalError(f"{cell}: charge into {out} when {entry['when']} ({edge}) is not positive")

                # refuse an output that still draws current once the swing has settled
                held = abs(result[edge]["settled"]) * (settle_s + LEAD_S)
                if held > SETTLED_SHARE * charge:
                    raise NominalError(f"{cell}: {out} when {entry['when']} ({edge}) still draws "
                                       f"{abs(result[edge]['settled']):.3g} A after the swing, so it is driven")
                entry[edge] = charge / vdd / header["cap_scale"]
                entry[f"{edge}_point"] = [slew, 0.0]
            measured.append(entry)
        found[out] = written_capacitance(out, measured)
    return found


def centres(grid):
    slews, loads = grid["index_1"], grid["index_2"]
    return {(i, j): ((slews[i] + slews[i + 1]) / 2.0, (loads[j] + loads[j + 1]) / 2.0)
            for i in range(len(slews) - 1) for j in range(len(loads) - 1)}


def centre_misses(values, grid, share, rel_pct, abs_ps, time_scale, tables=TABLES):
    """Rectangles whose bilinear centre misses the simulated centre by more than share of the bound."""
    slews, loads = grid["index_1"], grid["index_2"]
    misses = []
    for (i, j), centre in centres(grid).items():
        for table in tables:
            corners = [values[(slews[a], loads[b])][table] for a in (i, i + 1) for b in (j, j + 1)]
            guess = sum(corners) / 4.0
            truth = values[centre][table]
            bound = share * max(rel_pct / 100.0 * abs(truth), abs_ps * 1e-12 / time_scale)
            if abs(guess - truth) > bound:
                misses.append({"rectangle": (i, j), "table": table, "point": centre,
                               "table_value": guess, "simulated": truth, "bound": bound})
    return misses


def boundary_edges(grid):
    """Each edge on the grid's boundary by (axis that its midpoint adds to, i, j): the midpoint and both ends.

    Interior edges are left to the centres of the two rectangles that share them."""
    slews, loads = grid["index_1"], grid["index_2"]
    edges = {}
    for i in sorted({0, len(slews) - 1}):
        for j in range(len(loads) - 1):
            edges[("index_2", i, j)] = ((slews[i], (loads[j] + loads[j + 1]) / 2.0),
                                        (slews[i], loads[j]), (slews[i], loads[j + 1]))
    for j in sorted({0, len(loads) - 1}):
        for i in range(len(slews) - 1):
            edges[("index_1", i, j)] = (((slews[i] + slews[i + 1]) / 2.0, loads[j]),
                                        (slews[i], loads[j]), (slews[i + 1], loads[j]))
    return edges


def edge_misses(values, grid, share, rel_pct, abs_ps, time_scale, tables=TABLES):
    """Boundary edges whose linear midpoint misses the simulated midpoint by more than share of the bound."""
    misses = []
    for edge, (point, low, high) in boundary_edges(grid).items():
        for table in tables:
            guess = (values[low][table] + values[high][table]) / 2.0
            truth = values[point][table]
            bound = share * max(rel_pct / 100.0 * abs(truth), abs_ps * 1e-12 / time_scale)
            if abs(guess - truth) > bound:
                misses.append({"edge": edge, "table": table, "point": point,
                               "table_value": guess, "simulated": truth, "bound": bound})
    return misses


def miss_ratio(miss):
    return abs(miss["table_value"] - miss["simulated"]) / miss["bound"]


def worst_miss(misses):
    """The miss furthest past its bound; ties go to the first arc and table by name."""
    return max(sorted(misses, key=lambda m: (m["arc"], m["table"])), key=miss_ratio)


def edge_midpoints(grid, i, j):
    slews, loads = grid["index_1"], grid["index_2"]
    mid_slew = (slews[i] + slews[i + 1]) / 2.0
    mid_load = (loads[j] + loads[j + 1]) / 2.0
    return {"slew_low": (mid_slew, loads[j]), "slew_high": (mid_slew, loads[j + 1]),
            "load_low": (slews[i], mid_load), "load_high": (slews[i + 1], mid_load)}


def axis_errors(values, grid, i, j, share, rel_pct, abs_ps, time_scale, tables=TABLES):
    """Worst linear-interpolation miss along the slew and the load edges of a rectangle, in bounds."""
    slews, loads = grid["index_1"], grid["index_2"]
    mids = edge_midpoints(grid, i, j)
    ends = {"slew_low": ((slews[i], loads[j]), (slews[i + 1], loads[j])),
            "slew_high": ((slews[i], loads[j + 1]), (slews[i + 1], loads[j + 1])),
            "load_low": ((slews[i], loads[j]), (slews[i], loads[j + 1])),
            "load_high": ((slews[i + 1], loads[j]), (slews[i + 1], loads[j + 1]))}
    worst = {"slew": 0.0, "load": 0.0}
    for name, point in mids.items():
        for table in tables:
            truth = values[point][table]
            guess = (values[ends[name][0]][table] + values[ends[name][1]][table]) / 2.0
            bound = share * max(rel_pct / 100.0 * abs(truth), abs_ps * 1e-12 / time_scale)
            axis = name.split("_")[0]
            worst[axis] = max(worst[axis], abs(guess - truth) / bound)
    return worst["slew"], worst["load"]


def agree(first, second, rel_pct, abs_ps, time_scale):
    """True when every entry of the tables agrees within rel_pct or abs_ps."""
    allowance_abs = abs_ps * 1e-12 / time_scale
    if set(first) != set(second):
        return False
    for table in first:
        for row_a, row_b in zip(first[table], second[table]):
            for a, b in zip(row_a, row_b):
                if abs(a - b) > max(rel_pct / 100.0 * max(abs(a), abs(b)), allowance_abs):
                    return False
    return True


def merge_states(arcs, rel_pct, abs_ps, time_scale, same=None):
    """Group the side states of each pin pair and sense whose tables all agree.

    The enable or disable states of one pin pair form one group with no condition. Each state gives
    the tables of its own output edge, and a table that several states give holds the slowest. same
    compares two side states where their tables lie on different grids.
    """
    same = same or (lambda first, second: agree(first["tables"], second["tables"], rel_pct, abs_ps, time_scale))
    groups = []
    for arc in arcs:
        kind = arc.get("type", "combinational")
        home = None
        for group in groups:
            lead = group["members"][0]
            if (lead["pin"], lead["output"], lead["sense"], lead.get("type", "combinational")) != (
                    arc["pin"], arc["output"], arc["sense"], kind):
                continue
            if kind in THREE_STATE or all(same(member, arc) for member in group["members"]):
                home = group
                break
        if home is None:
            groups.append({"members": [arc]})
        else:
            home["members"].append(arc)
    for group in groups:
        members = group["members"]
        lead = members[0]
        group.update(pin=lead["pin"], output=lead["output"], sense=lead["sense"],
                     type=lead.get("type", "combinational"),
                     states=[m["state"] for m in members], whens=[m["when"] for m in members])
        group["tables"] = {}
        for table in TABLES:
            given = [m["tables"][table] for m in members if table in m["tables"]]
            if given:
                group["tables"][table] = slowest(given)
    return groups


def slowest(tables):
    """The largest value at every point of tables on one grid."""
    return [[max(table[i][j] for table in tables) for j in range(len(row))] for i, row in enumerate(tables[0])]


def point_jobs(cell, arcs, wanted, header, corner, netlist, models, cell_data, measured, settings=None):
    """One deck for each arc that still lacks some of its wanted points, with the arc's position and runs."""
    jobs, plans = [], []
    for key, arc in enumerate(arcs):
        missing = [p for p in dict.fromkeys(wanted.get(key, [])) if p not in measured[key]]
        if not missing:
            continue
        job, runs = arc_job(cell, arc, missing, header, corner, netlist, models, cell_data, settings)
        jobs.append(job)
        plans.append((key, runs))
    return jobs, plans


def simulate(cell, arcs, wanted, header, corner, netlist, models, cell_data, measured, settings=None):
    """Simulate the points that each arc still lacks and add them to measured. wanted maps an arc's
    position in arcs to its points."""
    jobs, plans = point_jobs(cell, arcs, wanted, header, corner, netlist, models, cell_data, measured, settings)
    if not jobs:
        return
    total = sum(len({(r["slew"], r["load"]) for r in runs}) for _, runs in plans)
    print(f"  nominal {cell}: {len(jobs)} decks, {total} points", flush=True)
    results = pool.run_jobs(jobs, progress=f"nominal {cell}")
    for job, (key, runs), result in zip(jobs, plans, results):
        measured[key].update(point_values(job.name, runs, result, header, corner.vdd,
                                          arcs[key].get("type", "combinational")))


def grid_points(grid):
    return [(s, l) for s in grid["index_1"] for l in grid["index_2"]]


def union_grid(grids):
    """One grid holding every slew and every load of the given grids."""
    return {axis: sorted(set().union(*(grid[axis] for grid in grids))) for axis in ("index_1", "index_2")}


def arc_class(arc):
    return arc["pin"], arc["output"], arc["sense"], arc.get("type", "combinational")


def merge_partners(arcs, measured, kit_grids, settings, time_scale):
    """For each side state, the others of its pin pair, sense and type that it may merge with.

    Two combinational states must agree at every point of the union of their grids to merge, so a
    pair that already disagrees on the kit grid, which every table holds, is never compared further.
    Only partners are simulated on each other's added slews and loads. Enable and disable states
    share a group whatever their values.
    """
    rel_pct, abs_ps = settings["merge"]["rel_pct"], settings["merge"]["abs_ps"]
    partners = {key: set() for key in range(len(arcs))}
    for first, second in itertools.combinations(range(len(arcs)), 2):
        if arc_class(arcs[first]) != arc_class(arcs[second]):
            continue
        kind = arcs[first].get("type", "combinational")
        kit = kit_grids[arcs[first]["output"]]
        tables = [table for table in arc_tables(arcs[first]) if table in arc_tables(arcs[second])]
        if kind in THREE_STATE or agree(grid_tables(measured[first], kit, tables),
                                        grid_tables(measured[second], kit, tables), rel_pct, abs_ps, time_scale):
            partners[first].add(second)
            partners[second].add(first)
    return partners


def partner_grid(grids, key, table, partners):
    """The union of one table's grids over a side state and the partners that give that table."""
    return union_grid([grids[key][table]] + [grids[other][table] for other in partners[key] if table in grids[other]])


def table_points(grids, partners=None, with_checks=True):
    """Per arc: the points of its own table grids, the centres and boundary edge midpoints that refinement
    judges them by, and the union grids with its partners."""
    wanted = {}
    for key in grids:
        points = []
        for table, grid in grids[key].items():
            points += grid_points(grid)
            if partners:
                points += grid_points(partner_grid(grids, key, table, partners))
            if with_checks:
                points += list(centres(grid).values())
                points += [point for point, _, _ in boundary_edges(grid).values()]
        wanted[key] = points
    return wanted


def assemble(cell, arcs, measured, grids, inputs, header, corner, settings, floating=None, kit_grids=None,
             partners=None):
    """Tables on each arc's own grids, pin capacitance and merged timing groups from the measured points.

    grids maps an arc's position to its grid of each table, and partners to the side states it may merge
    with (every state of its class when not given). Two states are compared on the union of their grids,
    and a merged group writes each table on the union of its members' grids, with the slowest member at
    every point.
    """
    rel_pct, abs_ps, time_scale = settings["merge"]["rel_pct"], settings["merge"]["abs_ps"], header["time_scale"]
    if partners is None:
        partners = {key: {other for other in grids if other != key and arc_class(arcs[other]) == arc_class(arc)}
                    for key, arc in enumerate(arcs)}
    compared, caps = [], {}
    for key, arc in enumerate(arcs):
        compared.append(dict(arc, key=key, tables={}))
        edges = ("rise", "fall") if arc.get("type", "combinational") not in THREE_STATE else (
            ("rise",) if arc["sense"] == "positive_unate" else ("fall",))
        slowest_slew = max(grid["index_1"][-1] for grid in grids[key].values())
        pin_caps = pin_capacitance(measured[key], header, slowest_slew, edges)
        caps.setdefault(arc["pin"], []).append(
            dict(pin_caps, when=arc["when"], state=arc["state"], output=arc["output"]))
    try:
        capacitance = {pin: written_capacitance(pin, caps.get(pin)) for pin in inputs}
    except NominalError as err:
        raise NominalError(f"{cell}: {err}") from None
    capacitance.update(floating or {})

    def same(first, second):
        if second["key"] not in partners[first["key"]]:
            return False
        for table in grids[first["key"]]:
            union = union_grid([grids[first["key"]][table], grids[second["key"]][table]])
            if not agree(*(grid_tables(measured[m["key"]], union, (table,)) for m in (first, second)),
                         rel_pct, abs_ps, time_scale):
                return False
        return True

    groups = merge_states(compared, rel_pct, abs_ps, time_scale, same)
    for group in groups:
        keys = [m["key"] for m in group["members"]]
        group["grids"], group["tables"], group["members"] = {}, {}, keys
        for table in TABLES:
            members = [key for key in keys if table in grids[key]]
            if not members:
                continue
            grid = union_grid([grids[key][table] for key in members])
            group["grids"][table] = grid
            group["tables"][table] = slowest([grid_tables(measured[key], grid, (table,))[table] for key in members])

    results = [dict(arc, tables={table: grid_tables(measured[key], grid, (table,))[table]
                                 for table, grid in grids[key].items()},
                    grids=grids[key], simulated=sorted(measured[key]))
               for key, arc in enumerate(arcs)]
    return {"cell": cell, "corner": corner.name, "kit_grids": kit_grids, "arcs": results, "groups": groups,
            "capacitance": capacitance}


def table_misses(cell, arcs, measured, grids, refine, accuracy, time_scale):
    """Centre and boundary edge misses of every table on its own grid."""
    misses = []
    for key, arc in enumerate(arcs):
        for table, grid in grids[key].items():
            for judged in (centre_misses, edge_misses):
                for miss in judged(measured[key], grid, refine["share"], accuracy["arc_error_pct"],
                                   accuracy["arc_error_ps"], time_scale, (table,)):
                    misses.append(dict(miss, arc=arc_label(cell, arc), output=arc["output"], key=key))
    return misses


def table_additions(misses, measured, grids, refine, accuracy, time_scale):
    """The slews and loads that each missing table adds: a missed boundary edge's own midpoint, and for a
    missed centre the axis whose edge midpoints miss, or both."""
    additions = {}
    for key, table in sorted({(m["key"], m["table"]) for m in misses}):
        grid = grids[key][table]
        slews, loads = additions.setdefault((key, table), (set(), set()))
        own = [m for m in misses if (m["key"], m["table"]) == (key, table)]
        for miss in own:
            if "edge" in miss:
                if miss["edge"][0] == "index_1":
                    slews.add(miss["point"][0])
                else:
                    loads.add(miss["point"][1])
        for i, j in sorted({m["rectangle"] for m in own if "rectangle" in m}):
            slew_error, load_error = axis_errors(measured[key], grid, i, j, refine["share"],
                                                 accuracy["arc_error_pct"], accuracy["arc_error_ps"], time_scale,
                                                 (table,))
            if slew_error > 1.0 or slew_error >= load_error:
                slews.add((grid["index_1"][i] + grid["index_1"][i + 1]) / 2.0)
            if load_error > 1.0 or load_error > slew_error:
                loads.add((grid["index_2"][j] + grid["index_2"][j + 1]) / 2.0)
    return additions


def start_grids(cell, arcs, cell_data):
    """Each output pin's kit grid, and every table of every arc on its output's kit grid."""
    kit_grids = {}
    for arc in arcs:
        grid = cell_data["grids"].get(arc["output"])
        if grid is None:
            raise NominalError(f"{cell}: the kit has no index grid for output {arc['output']}")
        kit_grids[arc["output"]] = {"index_1": list(grid["index_1"]), "index_2": list(grid["index_2"])}
    grids = {key: {table: dict(kit_grids[arc["output"]]) for table in arc_tables(arc)} for key, arc in enumerate(arcs)}
    return kit_grids, grids


def first_round_jobs(cell, logic_result, kit_data, corner, netlist, models, settings):
    """The decks of the first refinement round, rendered and not simulated: one for each arc and side state,
    on its output's kit grid with the centres and boundary edge midpoints."""
    arcs = logic_result["arcs"]
    cell_data = kit_data["cells"][cell]
    _, grids = start_grids(cell, arcs, cell_data)
    measured = {key: {} for key in range(len(arcs))}
    jobs, _ = point_jobs(cell, arcs, table_points(grids), kit_data["header"], corner, netlist, models, cell_data,
                         measured, settings)
    return jobs


def characterise(cell, logic_result, kit_data, corner, netlist, models, settings, out_dir, size_of=None):
    """Characterise every arc and side state, and refine each table on its own where it is too coarse.

    Every table starts on its output pin's kit grid and gains slews or loads only where its own centre
    points or boundary edge midpoints miss. size_of gives the bytes of the cell's file for assembled data,
    and a refinement that would pass the writer's limit is not made.
    """
    header = kit_data["header"]
    cell_data = kit_data["cells"][cell]
    arcs = logic_result["arcs"]
    refine = settings["refine"]
    accuracy = settings["accuracy"]
    max_bytes = settings["writer"]["max_bytes"]
    time_scale = header["time_scale"]
    kit_grids, grids = start_grids(cell, arcs, cell_data)
    floating = output_capacitance(cell, logic_result, header, corner, netlist, models, cell_data, kit_grids)
    measured = {key: {} for key in range(len(arcs))}
    added = {key: {table: {"index_1": [], "index_2": []} for table in grids[key]} for key in grids}

    def run(wanted):
        simulate(cell, arcs, wanted, header, corner, netlist, models, cell_data, measured, settings)

    def build(trial):
        run(table_points(trial, with_checks=False))
        partners = merge_partners(arcs, measured, kit_grids, settings, time_scale)
        run(table_points(trial, partners, with_checks=False))
        return assemble(cell, arcs, measured, trial, logic_result["inputs"], header, corner, settings, floating,
                        kit_grids, partners)

    misses, history = [], []
    for round_number in range(refine["rounds"] + 1):
        run(table_points(grids))
        misses = table_misses(cell, arcs, measured, grids, refine, accuracy, time_scale)
        tables = len({(m["key"], m["table"]) for m in misses})
        data = build(grids)
        step = {"round": round_number + 1, "misses": misses, "tables": tables, "added": {}, "stopped": "",
                "bytes": size_of(data) if size_of is not None else None}
        history.append(step)
        edges = sum("edge" in miss for miss in misses)
        size = f", file {step['bytes']} bytes" if step["bytes"] is not None else ""
        print(f"  refine {cell} round {round_number + 1}: {len(misses) - edges} centre and {edges} boundary edge "
              f"points of {tables} tables miss{size}", flush=True)
        if not misses or round_number == refine["rounds"]:
            break

        # probe the edges of each missed rectangle
        probes = {}
        for miss in misses:
            if "rectangle" in miss:
                probes.setdefault(miss["key"], []).extend(
                    edge_midpoints(grids[miss["key"]][miss["table"]], *miss["rectangle"]).values())
        run(probes)
        additions = table_additions(misses, measured, grids, refine, accuracy, time_scale)
        if any(len(added[key][table]["index_1"]) + len(slews) > refine["max_added"]
               or len(added[key][table]["index_2"]) + len(loads) > refine["max_added"]
               for (key, table), (slews, loads) in additions.items()):
            step["stopped"] = f"the limit of {refine['max_added']} added values per index"
            print(f"  refine {cell}: stopped at {step['stopped']}", flush=True)
            break

        # count the file's bytes on the larger grids first
        trial = {key: dict(tables) for key, tables in grids.items()}
        for (key, table), (slews, loads) in additions.items():
            grid = grids[key][table]
            trial[key][table] = {"index_1": sorted(set(grid["index_1"]) | slews),
                                 "index_2": sorted(set(grid["index_2"]) | loads)}
        if size_of is not None:
            size = size_of(build(trial))
            if size > max_bytes:
                step["stopped"] = (f"the {max_bytes}-byte limit: the next grids ({len(additions)} tables refined) "
                                   f"come to {size} bytes")
                print(f"  refine {cell}: stopped at {step['stopped']}", flush=True)
                break

        grids = trial
        for (key, table), (slews, loads) in sorted(additions.items()):
            added[key][table]["index_1"] += sorted(slews)
            added[key][table]["index_2"] += sorted(loads)
            label = arc_label(cell, arcs[key])
            step["added"].setdefault(label, {})[table] = {"index_1": sorted(slews), "index_2": sorted(loads)}
            print(f"  refine {label} {table} round {round_number + 1}: adding slews "
                  f"{[round(s, 6) for s in sorted(slews)]} and loads {[round(l, 6) for l in sorted(loads)]}",
                  flush=True)

    # every round ends on the grids that it assembled, but a stopped round simulated probes and trial grids after
    for key, arc in enumerate(data["arcs"]):
        arc["simulated"] = sorted(measured[key])
    data.update(added={arc_label(cell, arcs[key]): tables for key, tables in added.items()}, misses=misses,
                refinement=history)
    out = Path(out_dir) / f"{cell}.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(data, indent=1))
    state = (f"{len(misses)} centre and boundary edge points still miss" if misses
             else "every centre and boundary edge point within the refine bound")
    print(f"  nominal {cell}: {len(data['arcs'])} side states in {len(data['groups'])} timing groups, {state}",
          flush=True)
    return data
