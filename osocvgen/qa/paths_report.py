# Path check report

import argparse
import json
import sys

from .. import pool
from ..kit import KitError, read_cell_group
from ..lookup import TableError, bilinear
from . import paths
from .refinement import run_name

COMMAND = "python -m osocvgen.qa.paths_report --corner {corner}"
TERMS = ("slew", "table", "capacitance")


def _text(value):
    return str(value).strip().strip('"') if value is not None else ""


def read_transitions(path, cell, library):
    """rise_transition and fall_transition tables of every timing group of a cell in the parsed merged library,
    by (pin, output, when)."""
    try:
        library, group, _, _ = read_cell_group(path, cell, library)
    except KitError as err:
        raise paths.PathError(str(err)) from None
    templates = {_text(t.args[0]): (list(t.get_array("index_1")[0]), list(t.get_array("index_2")[0]))
                 for t in library.get_groups("lu_table_template")}
    found = {}
    for pin in group.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            key = (_text(timing["related_pin"]), _text(pin.args[0]), _text(timing["when"]))
            for edge in paths.EDGES:
                tables = timing.get_groups(f"{edge}_transition")
                if len(tables) != 1 or tables[0]["index_1"] is not None:
                    continue
                template = _text(tables[0].args[0])
                # a disable arc's transitions are scalar zeros
                if template == "scalar":
                    continue
                if template not in templates:
                    raise paths.PathError(f"{cell} {key}: {edge}_transition has no template {template}")
                found.setdefault(key, {})[edge] = (*templates[template], tables[0].get_array("values").tolist())
    return found


def own_path(path, edge, report, groups, transitions):
    """The path delay from each stage's own group alone: its delay and transition at the slew that the stage
    before it gives by its own table, the first stage at the chain's input slew."""
    slew = path["input_slew_ps"] * 1e-12 / groups[path["stages"][0]["cell"]]["time_scale"]
    total, stages = 0.0, []
    for number, (stage, figures) in enumerate(zip(path["stages"], report["stages"]), 1):
        group = paths.stage_group(groups, stage, f"path {path['name']} stage {number}")
        edge_out = figures["out_edge"]
        key = (stage["input"], stage["output"], group["when"])
        try:
            delay = bilinear(*group["tables"][f"cell_{edge_out}"], slew, figures["load"])
            out = bilinear(*transitions[stage["cell"]][key][edge_out], slew, figures["load"])
        except (KeyError, TableError) as err:
            raise paths.PathError(f"path {path['name']} stage {number}: no {edge_out} table to look up: {err}") \
                from None
        stages.append({"delay": delay, "slew_in": slew, "slew_out": out})
        total += delay
        slew = out
    return total, stages


def decompose(path, report, spice, ideal, groups, ideal_slew_in):
    """Each stage's OpenSTA less ngspice delay, split into the input slew that OpenSTA propagates, the table
    against the stage driving an ideal capacitor, and the pin's charge against that capacitor."""
    found = []
    for number, (stage, figures) in enumerate(zip(path["stages"], report["stages"]), 1):
        group = paths.stage_group(groups, stage, f"path {path['name']} stage {number}")
        table = group["tables"][f"cell_{figures['out_edge']}"]
        own = bilinear(*table, ideal_slew_in[number - 1], figures["load"])
        found.append({"slew": figures["delay"] - own, "table": own - ideal["stages"][number - 1]["delay"],
                      "capacitance": ideal["stages"][number - 1]["delay"] - spice["stages"][number - 1]["delay"]})
    return found


def ideal_jobs(rows, by_name, prepared, corner, config, library):
    jobs, plans = [], []
    for row in rows:
        path = by_name[row["path"]]
        caps = []
        for number in range(1, paths.STAGES):
            following = path["stages"][number]
            edge = row["sta"]["stages"][number - 1]["out_edge"]
            caps.append(paths.written_pin_caps(following["cell"], library)[following["input"]][edge])
        job, plan = paths.path_job(path, row["edge"], prepared, corner, config, ideal_caps=caps)
        jobs.append(job)
        plans.append(plan)
    return jobs, plans


def sign_text(rows, mean):
    above = sum(1 for row in rows if row["error_pct"] > 0.0)
    below = len(rows) - above
    largest = max(TERMS, key=lambda term: abs(mean[term]))
    if above and below:
        return (f"OpenSTA lies above ngspice on {above} chain edges and below it on {below}, so it is neither "
                f"consistently pessimistic nor optimistic.")
    return (f"OpenSTA is {'pessimistic' if above else 'optimistic'} on every chain edge, and the {largest} term "
            f"contributes most on average.")


def stage_text(stage):
    name = stage["cell"].split("__", 1)[-1]
    return f"{name} {stage['input']}->{stage['output']} ({paths.state_label(stage['sides'])})"


def write_report(corner_name, config_path=None):
    config, corner, configured, groups, prepared = paths.prepare(corner_name, config_path)
    header = prepared["liberty"]["header"]
    source = paths.BUILD / "paths" / f"{corner.name}.json"
    if not source.exists():
        raise paths.PathError(f"{source} not found; run python -m osocvgen.qa.paths --corner {corner.name} first")
    try:
        result = json.loads(source.read_text())
        rows, made_by = result["rows"], result["run"]
    except (json.JSONDecodeError, KeyError) as err:
        raise paths.PathError(f"{source} is not a path check result: {err}") from None
    if made_by != run_name():
        raise paths.PathError(f"{source} was made on {made_by}, and the checkout is {run_name()}; run the check again")
    if result["paths"] != configured:
        raise paths.PathError(f"{source} holds another chain list than the configuration")
    expected = {(path["name"], edge) for path in configured for edge in paths.EDGES}
    if {(row["path"], row["edge"]) for row in rows} != expected:
        raise paths.PathError(f"{source} lacks a chain edge; the check failed to time it, so the report is not made")
    by_name = {path["name"]: path for path in configured}
    library = paths.merged_library(corner)
    parsed = paths.parse_merged(library)
    transitions = {cell: read_transitions(library, cell, parsed) for cell in groups}

    # stage loads as ideal capacitors, for the report only
    print(f"paths report: {len(rows)} decks with each stage load an ideal capacitor", flush=True)
    jobs, plans = ideal_jobs(rows, by_name, prepared, corner, config, library)
    results = pool.run_jobs(jobs, progress="paths ideal")
    ideal_cpu = paths.deck_seconds()

    to_ps = header["time_scale"] / 1e-12
    lines_rows, breakdown, totals, owns = [], [], {term: [] for term in TERMS}, []
    for row, job, plan, measured in zip(rows, jobs, plans, results):
        path = by_name[row["path"]]
        ideal = paths.spice_figures(job.name, measured, plan, header, corner.vdd)
        slews = [path["input_slew_ps"] * 1e-12 / header["time_scale"]] + [s["slew_out"] for s in ideal["stages"][:-1]]
        terms = decompose(path, row["sta"], row["spice"], ideal, groups, slews)
        own, _ = own_path(path, row["edge"], row["sta"], groups, transitions)
        own_error = paths.error_pct(own, row["spice"]["delay"])
        owns.append(own_error)
        summed = {term: sum(stage[term] for stage in terms) for term in TERMS}
        for term in TERMS:
            totals[term].append(summed[term] / row["spice"]["delay"] * 100.0)
        largest = max(((term, number) for number in range(paths.STAGES) for term in TERMS),
                      key=lambda item: abs(terms[item[1]][item[0]]))
        lines_rows.append((row, own_error, summed, largest, terms[largest[1]][largest[0]]))

    made = sorted(rows, key=lambda r: -abs(r["error_pct"]))
    worst = made[0]
    misses = [r for r in rows if not r["passed"]]
    mean = {term: sum(values) / len(values) for term, values in totals.items()}
    out = paths.REPORTS / f"paths-{corner.name}.md"
    text = [f"# Three-stage paths at {corner.name}", "",
            f"Each chain of `[[path]]` in `config/library.toml` is timed by OpenSTA on the merged library and by one "
            f"ngspice run of the same three cells, for a rising and a falling input. OpenSTA's path delay must lie "
            f"within {paths.BOUND_PCT:g} % of ngspice's for every chain and edge. The figures come from "
            f"`python -m osocvgen.qa.paths --corner {corner.name}` on commit {made_by.replace('-dirty', '')} "
            + ("(the tree held uncommitted changes)" if made_by.endswith("-dirty") else "(clean tree)")
            + f", and this report was written by `{COMMAND.format(corner=corner.name)}` on the same checkout.", "",
            "The list covers every cell of the merged library as a middle stage, every side state that a written "
            "`when` allows, and the first, a middle and the last interval of the first stage's slew index and of the "
            "last stage's load index, and the check fails when it stops doing so. "
            + "".join(f"{cell.split('__', 1)[-1]} is left out of the library and stands in `signoff/pending`, so no "
                      f"chain names it. " for cell in config["library"]["cells"] if cell not in groups)
            + "The enable and disable arcs of ebufn_2 "
            "are no stage. A disabled output cannot drive the next stage, and the enable arc was not tried as one, "
            "because it needs its output started at the other rail.", "",
            f"{len(configured)} chains give {len(rows)} chain edges. "
            + (f"{len(misses)} of them {'misses' if len(misses) == 1 else 'miss'} the bound: "
               + ", ".join(f"{r['path']} {r['edge']} ({r['error_pct']:+.2f} %)" for r in misses) + "."
               if misses else "Every chain edge lies within the bound.")
            + f" The largest error is {worst['error_pct']:+.2f} % ({worst['path']}, {worst['edge']} input).", ""]

    text += ["## Chains", "", "| chain | input slew ps | load fF | stage 1 | stage 2 | stage 3 |",
             "|---|---|---|---|---|---|"]
    for path in configured:
        text.append(f"| {path['name']} | {path['input_slew_ps']:g} | {path['load_ff']:g} | "
                    + " | ".join(stage_text(s) for s in path["stages"]) + " |")

    text += ["", "## Path delays", "",
             "The own lookup is the path delay from each stage's own timing group alone, its transition table giving "
             "the next stage's input slew (see OpenSTA's slew merge below).", "",
             "| chain | input | OpenSTA ps | ngspice ps | error % | verdict | own lookup error % |",
             "|---|---|---|---|---|---|---|"]
    for row, own_error, _, _, _ in lines_rows:
        text.append(f"| {row['path']} | {row['edge']} | {row['sta']['delay'] * to_ps:.2f} | "
                    f"{row['spice']['delay'] * to_ps:.2f} | {row['error_pct']:+.2f} | "
                    f"{'pass' if row['passed'] else 'miss'} | {own_error:+.2f} |")

    text += ["", "## Causes", "",
             "A second ngspice run of each chain and edge replaces the load of stages 1 and 2 (the next stage's pin) "
             "by an ideal capacitor of that pin's written capacitance for the edge, and drives the next stage from a "
             "copy of that node. Each stage's OpenSTA less ngspice delay then splits into three terms. The slew term "
             "is OpenSTA's delay less the stage's own table at the input slew of the ideal-capacitor run. The table "
             "term is that lookup less the stage's delay into the ideal capacitor, so it also holds the difference "
             "between the real input waveform and the ramp that the table was characterised with. The capacitance "
             "term is the delay into the ideal capacitor less the delay into the real pin. The terms below are "
             "summed over the three stages, in percent of ngspice's path delay, with the largest single stage "
             "term.", "",
             "| chain | input | error % | slew % | table % | capacitance % | largest stage term |",
             "|---|---|---|---|---|---|---|"]
    for row, _, summed, (term, number), value in lines_rows:
        scale = 100.0 / row["spice"]["delay"]
        text.append(f"| {row['path']} | {row['edge']} | {row['error_pct']:+.2f} | {summed['slew'] * scale:+.2f} | "
                    f"{summed['table'] * scale:+.2f} | {summed['capacitance'] * scale:+.2f} | "
                    f"{term}, stage {number + 1}, {value * to_ps:+.2f} ps |")
    average = sum(row["error_pct"] for row in rows) / len(rows)
    text += ["", f"Over the {len(rows)} chain edges the mean error is {average:+.2f} %, of which the slew term is "
             f"{mean['slew']:+.2f} %, "
             f"the table term {mean['table']:+.2f} % and the capacitance term {mean['capacitance']:+.2f} %. "
             f"The own lookup's errors lie between {min(owns):+.2f} % and {max(owns):+.2f} %. " + sign_text(rows, mean)]

    text += ["", "## OpenSTA's slew merge", "",
             "OpenSTA 3.1.0 gives an output pin the largest slew over every timing arc into it. That includes the "
             "arcs from side inputs that case analysis holds constant, taken at those inputs' zero slew, and the "
             "other timing groups of the same pin pair. Where a held side input's arc is slower, as on o311ai_4 where "
             "the A inputs switch through the PMOS stack, the next stage sees a slower input than the cell gives. "
             "In the chain list made before o311ai_4 was left out of the library, path10 ran from o311ai_4 B1 into "
             "fa_1's CIN. With a falling input this put 132.6 ps from the A1 arc on CIN where ngspice gave 30.6 ps, "
             "and the path came out 10.05 % above ngspice. Later OpenSTA versions leave held arcs out of the slew "
             "(The-OpenROAD-Project/OpenSTA pull request 401, \"dcalc: no slew merge for constant disabled arcs\"). "
             "`tcl/paths.tcl` therefore disables the side inputs' arcs of every stage with "
             "`set_disable_timing` beside the case analysis. The merge over the timing groups of the active pin "
             "pair remains, and it is the slew term above. Each stage delay is still the lookup of the stage's own "
             "timing group at OpenSTA's printed slew and load, which the check proves. The own lookup column gives "
             "the path delay with each stage's own transition table instead.", ""]
    text += ["## Cost", "",
             f"The check's {len(rows)} decks took {result['deck_cpu_seconds']:.0f} CPU-s in ngspice and the "
             f"{len(jobs)} decks of this report {ideal_cpu:.0f} CPU-s, as each was simulated."
             if result.get("deck_cpu_seconds") is not None and ideal_cpu is not None else
             "The CPU time of some decks was not stored with their cache entries.", ""]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(text))
    print(f"paths report: wrote {out}", flush=True)
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="osocvgen.qa.paths_report")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--config", default=None)
    args = parser.parse_args(argv)
    try:
        write_report(args.corner, args.config)
    except paths.ERRORS as err:
        print(f"paths report: error: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
