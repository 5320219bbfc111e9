# Monte Carlo report

import argparse
import json
import math
import subprocess
import sys

from .. import config as cfg
from .. import derates, montecarlo
from . import misses

BUILD = cfg.ROOT / "build"
REPORTS = cfg.ROOT / "reports"
COMMAND = "python -m osocvgen.qa.montecarlo_report"
# the depth-1 check must hold the moments that the samples give now
MATCH = 1e-9


class ReportError(Exception):
    pass


def run_text(root=cfg.ROOT):
    """The short commit, said to carry uncommitted changes when tracked files under osocvgen/ or config/ differ."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True,
                              check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", "osocvgen", "config"],
                                 cwd=root, capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as err:
        raise ReportError(f"cannot name the run: {err}") from None
    return f"commit {head}" + (" with uncommitted changes" if changed else "")


def same_arc(arc, pin, output, state, kind):
    """Whether a samples arc key is this arc, whatever the order of the side state's terms."""
    found_pin, found_output, when, found_kind = montecarlo.split_key(arc)
    return (found_pin, found_output, montecarlo.parse_when(when), found_kind) == (pin, output, state, kind)


def seed_range(rows, arc, run):
    seeds = sorted({row["seed"] for row in rows if row["run"] == run and row["arc"] == arc})
    if not seeds:
        raise ReportError(f"{arc}: the samples hold no {run} run")
    return len(seeds), seeds[0], seeds[-1]


def agrees(written, recomputed):
    return written["n"] == recomputed["n"] and abs(written["mean"] - recomputed["mean"]) <= MATCH * recomputed["mean"]


def read_json(path, command):
    if not path.exists():
        raise ReportError(f"{path} not found; run {command} first")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as err:
        raise ReportError(f"{path} is not a check result: {err}") from None


def read_check(path, corner):
    data = read_json(path, f"python -m osocvgen.qa.depth_one --corner {corner}")
    try:
        return (data["k"], data["comparisons"],
                {(row["cell"], row["arc"], row["edge"]): row for row in data["rows"]},
                {(row["cell"], row["arc"], row["edge"]): row for row in data["stage_rows"]},
                {"classes": {against: data["classes"][against] for against in ("single", "stage3")},
                 "limits": data["kurtosis_limits"]})
    except (KeyError, TypeError) as err:
        raise ReportError(f"{path} is not a depth-1 check: {err}") from None


def read_variation(path, corner, module, fields):
    """A sigma check or replay result, its rows keyed by the given fields."""
    data = read_json(path, f"python -m osocvgen.qa.{module} --corner {corner}")
    try:
        data["by_key"] = {tuple(row[field] for field in fields): row for row in data["rows"]}
        data["k"], data["comparisons"]
    except (KeyError, TypeError) as err:
        raise ReportError(f"{path} is not a {module} result: {err}") from None
    return data


def gather(corner, keys):
    """Derates, depth-1 figures and seed ranges of every arc of the CI sample. Anything missing fails."""
    samples_dir = BUILD / "montecarlo" / corner
    check_path = BUILD / "qa" / f"depth_one_{corner}.json"
    k, comparisons, check, stage_check, depth_one = read_check(check_path, corner)
    sigma_path, replay_path = BUILD / "qa" / f"sigma_check_{corner}.json", BUILD / "qa" / f"derate_replay_{corner}.json"
    sigma_check = read_variation(sigma_path, corner, "sigma_check", ("cell", "arc", "edge"))
    replay = read_variation(replay_path, corner, "derate_replay", ("cell", "arc", "edge", "kind"))
    run_path = samples_dir / "run.json"
    run_summary = read_json(run_path, f"python -m osocvgen.montecarlo --corner {corner}")

    # samples of each cell
    loaded = {}
    for key in keys:
        cell = montecarlo.parse_arc_key(key)[0]
        if cell not in loaded:
            loaded[cell] = derates.derates_from_file(samples_dir / f"{cell}.csv", cell)

    # each arc, its edges and their check rows
    arcs, runs, sampled = [], {run: set() for run in montecarlo.RUNS}, set()
    for key in keys:
        cell, pin, output, state, kind = montecarlo.parse_arc_key(key)
        rows, cell_arcs = loaded[cell]
        found = [arc for arc in cell_arcs if same_arc(arc, pin, output, state, kind)]
        if len(found) != 1:
            raise ReportError(f"{samples_dir / f'{cell}.csv'} holds no samples of the CI arc {key}")
        arc = found[0]
        sampled.add((cell, arc))
        for run in runs:
            runs[run].add(seed_range(rows, arc, run))
        chains, singles = derates.delays_by_arc(rows, "main"), derates.delays_by_arc(rows, "sigma")
        replays = derates.run_delays(rows, "replay", replay["depth"])
        edges = {}
        for edge, table in sorted(cell_arcs[arc].items()):
            what = f"{cell} {derates.describe(arc)} {edge}"
            row, stage_row = check.get((cell, arc, edge)), stage_check.get((cell, arc, edge))
            if row is None or stage_row is None:
                raise ReportError(f"{check_path} holds no row for {what}")
            if (arc, edge) not in singles:
                raise ReportError(f"the samples hold no single-stage run of {what}")
            chain = derates.moments(chains[(arc, edge)][1], f"{what} chain depth 1")
            single = derates.moments(singles[(arc, edge)][1], f"{what} single stage")
            by_depth = chains[(arc, edge)]
            stage3 = derates.moments(derates.stage_delays(by_depth, 3), f"{what} chain stage 3")
            if not (agrees(row["chain"], chain) and agrees(row["single"], single)
                    and agrees(stage_row["stage3"], stage3)):
                raise ReportError(f"{check_path} does not match the samples of {what}; "
                                  f"run python -m osocvgen.qa.depth_one --corner {corner} again")
            sigma_row = sigma_check["by_key"].get((cell, arc, edge))
            replay_rows = [replay["by_key"].get((cell, arc, edge, kind)) for kind in ("late", "early")]
            if sigma_row is None or None in replay_rows:
                raise ReportError(f"{sigma_path} or {replay_path} holds no row for {what}")
            replayed = derates.moments(replays[(arc, edge)][replay["depth"]], f"{what} replay")
            if not (agrees(sigma_row["main"], chain) and agrees(sigma_row["sigma"], single)
                    and all(agrees(item["replay"], replayed) for item in replay_rows)):
                raise ReportError(f"{sigma_path} or {replay_path} does not match the samples of {what}; run "
                                  f"python -m osocvgen.qa.sigma_check and derate_replay --corner {corner} again")
            edges[edge] = {"derates": table, "single": row, "stage3": stage_row, "sigma": sigma_row,
                           "replay": replay_rows}
        arcs.append({"cell": cell, "arc": arc, "edges": edges, "chains": chains_of(chains, arc),
                     "class": next(iter(edges.values()))["sigma"]["class"]})

    # any other arc in these files means the run covered every arc
    every = any((cell, arc) not in sampled for cell, (_, cell_arcs) in loaded.items() for arc in cell_arcs)
    if every != (run_summary.get("which") == "all"):
        raise ReportError(f"{run_path} names run {run_summary.get('which')!r}, but the samples hold "
                          f"{'every' if every else 'the CI sample'} arc")
    return {"k": k, "comparisons": comparisons, "arcs": arcs, "runs": runs, "every": every, "sigma": sigma_check,
            "replay": replay, "run": run_summary, "depth_one": depth_one,
            "depth_rows": list(check.values()) + list(stage_check.values())}


def sigma_count(data):
    return " or ".join(str(n) for n, _, _ in sorted(data["runs"]["sigma"]))


def chains_of(chains, arc):
    return {edge: by_depth for (name, edge), by_depth in chains.items() if name == arc}


def samples_text(runs):
    def counts(run, kind):
        return " or ".join(f"{n} {kind} samples with seeds {low} to {high}" for n, low, high in sorted(runs[run]))
    return (f"Each arc and edge has {counts('main', 'chain')}, {counts('sigma', 'single-stage')} "
            f"(the sigma run) and {counts('replay', 'replay chain')}.")


def derate_rows(arcs):
    last = montecarlo.DEPTHS - 1
    lines = []
    for entry in arcs:
        for edge, data in entry["edges"].items():
            table = data["derates"]
            lines.append(f"| {entry['cell']} | {derates.describe(entry['arc'])} | {edge} | "
                         f"{table['coefficient']:#.4g} | {table['late'][0]:.4f} | {table['late'][last]:.4f} | "
                         f"{table['early'][0]:.4f} | {table['early'][last]:.4f} |")
    return lines


def check_rows(arcs, against):
    lines = []
    for entry in arcs:
        for edge, data in entry["edges"].items():
            row = data[against]
            chain, single = row["chain"], row[against]
            bounds = {figure["figure"]: figure["bound"] * 1e12 for figure in row["figures"]}
            mean_bound = f"{bounds['mean']:.3f}" if "mean" in bounds else "-"
            sigma_bound = f"{bounds['sigma']:.4f}" if "sigma" in bounds else "-"
            verdict = row["verdict"] + (f": {row['error']}" if "error" in row else "")
            lines.append(f"| {entry['cell']} | {derates.describe(entry['arc'])} | {edge} | "
                         f"{chain['mean'] * 1e12:.3f} | {single['mean'] * 1e12:.3f} | {mean_bound} | "
                         f"{chain['sigma'] * 1e12:.4f} | {single['sigma'] * 1e12:.4f} | {sigma_bound} | "
                         f"{chain['kurtosis']:.2f} / {single['kurtosis']:.2f} | {verdict} |")
    return lines


def limits_text(limits):
    """The run's kurtosis limits as a sentence."""
    try:
        parts = [f"{float(figure['limit']):.2f} for its {int(figure['sets'])} sets of {int(size)} samples"
                 for size, figure in sorted(limits.items(), key=lambda item: int(item[0]))]
    except (KeyError, TypeError, ValueError) as err:
        raise ReportError(f"the depth-1 check holds no kurtosis limits: {err}") from None
    if not parts:
        raise ReportError("the depth-1 check holds no kurtosis limits")
    total = sum(int(figure["sets"]) for figure in limits.values())
    return (f"A set whose own kurtosis exceeds the limit for its size fails until its outliers are explained. The "
            f"limit is set for the run's {total} sets, so that clean lognormal sets of skewness "
            f"{derates.LIMIT_SKEWNESS:g} fail at most {derates.FALSE_FAILURE * 100:g} % of runs, and this run's "
            f"limit is {' and '.join(parts)}.")


def verdict_text(arcs):
    verdicts = [data[against]["verdict"] for entry in arcs for data in entry["edges"].values()
                for against in ("single", "stage3")]
    passed = verdicts.count("pass")
    if passed == len(verdicts):
        return f"All {len(verdicts)} pairs of sample sets of the CI sample pass."
    return (f"{passed} of the {len(verdicts)} pairs of sample sets of the CI sample pass. The verdict "
            f"columns name what each of the others needs.")


def class_rows(classes, other):
    lines = []
    for name, figure in classes.items():
        lines.append(f"| {name} | {figure['arcs']} | {figure['main_samples']} | {figure[other]} | "
                     f"{figure['kurtosis'][0]:.2f} / {figure['kurtosis'][1]:.2f} | {figure['k']:.3f} | "
                     f"{100 * figure['share']:.1f} % |")
    return lines


def ratio(row):
    return "-" if row["difference"] is None else f"{abs(row['difference']) / row['bound']:.2f}"


def sigma_rows(arcs):
    lines = []
    for entry in arcs:
        for edge, data in entry["edges"].items():
            row = data["sigma"]
            difference, bound = misses.compared(row)
            lines.append(f"| {entry['cell']} | {derates.describe(entry['arc'])} | {edge} | {row['class']} | "
                         f"{row['written']:.5f} | {row['sigma_coefficient']:.5f} | {difference} | {bound} | "
                         f"{ratio(row)} | {row['verdict']} |")
    return lines


def replay_rows(arcs):
    lines = []
    for entry in arcs:
        for edge, data in entry["edges"].items():
            for row in data["replay"]:
                difference, bound = misses.compared(row)
                lines.append(f"| {entry['cell']} | {derates.describe(entry['arc'])} | {edge} | {row['kind']} | "
                             f"{row['written']:.4f} | {row['replayed']:.5f} | {difference} | {bound} | "
                             f"{ratio(row)} | {row['verdict']} |")
    return lines


def path_sigma(entry, edge, inverting):
    """Root sum of the stage sigmas that the POCV coefficients give along the chain, against the chain's own
    sigma at the last depth: (from the coefficients, measured)."""
    by_depth, edges = entry["chains"][edge], entry["edges"]
    stage_edge, total = edge, 0.0
    for stage in range(1, montecarlo.DEPTHS + 1):
        delays = derates.stage_delays(by_depth, stage)
        mean = sum(delays) / len(delays)
        total += (edges[stage_edge]["derates"]["coefficient"] * mean) ** 2
        stage_edge = montecarlo.OTHER[stage_edge] if inverting else stage_edge
    measured = derates.moments(by_depth[montecarlo.DEPTHS], "chain")["sigma"]
    return math.sqrt(total), measured


def path_rows(arcs):
    lines = []
    for entry in arcs:
        inverting = entry["class"] == "inverting"
        for edge in entry["edges"]:
            summed, measured = path_sigma(entry, edge, inverting)
            lines.append(f"| {entry['cell']} | {derates.describe(entry['arc'])} | {edge} | {summed * 1e12:.3f} | "
                         f"{measured * 1e12:.3f} | {measured / summed:.2f} |")
    return lines


def passed_text(rows, what):
    failing = [row for row in rows if row["verdict"] != "pass"]
    if not failing:
        return f"All {len(rows)} {what} of the CI sample pass."
    return f"{len(rows) - len(failing)} of the {len(rows)} {what} of the CI sample pass."


def cpu_text(run):
    parts = ", ".join(f"{figures['decks']} decks of the {name} run in "
                      f"{(figures['cpu_seconds'] + figures['cached_cpu_seconds']) / 60:.1f} CPU-minutes"
                      for name, figures in run["runs"].items())
    unknown = sum(figures["cached_without_cpu"] for figures in run["runs"].values())
    cached = (f" {run['cached_decks']} of its decks came from the simulation cache, and their CPU time is the one "
              f"stored when they were simulated" + (f", except for {unknown} decks with none stored" if unknown else "")
              + "." if run["cached_decks"] else "")
    return (f"The Monte Carlo run that wrote these samples took {parts} in ngspice, on {run['workers']} workers in "
            f"{run['wall_seconds'] / 60:.1f} minutes.{cached}")


def depth_ratio(row):
    """Largest ratio of difference to bound over a depth-1 row's mean and sigma, or None where none was taken."""
    figures = row.get("figures") or []
    return max(abs(figure["difference"]) / figure["bound"] for figure in figures) if figures else None


def variation_ratio(row):
    return None if row["difference"] is None else abs(row["difference"]) / row["bound"]


def class_summary(name, rows, ratio, class_of, k, comparisons):
    """One line per arc class of a check: arcs and edges, the worst ratio to bound and where, and misses."""
    lines = []
    for group in misses.CLASSES:
        members = [row for row in rows if class_of[(row["cell"], row["arc"])] == group]
        if not members:
            continue
        judged = [(ratio(row), row) for row in members if ratio(row) is not None]
        value, where = max(judged, key=lambda item: item[0]) if judged else (None, None)
        place = "-" if where is None else (f"{where['cell'].split('__')[-1]} {derates.describe(where['arc'])} "
                                           f"{where['edge']}" + (f" {where['kind']}" if "kind" in where else "")
                                           + (f" against {where['against']}" if "against" in where else ""))
        failing = sum(row["verdict"] != "pass" for row in members)
        lines.append(f"| {name} | {group} | {len({(row['cell'], row['arc'], row['edge']) for row in members})} | "
                     f"{comparisons} | {k:.3f} | {'-' if value is None else f'{value:.2f}'} | {place} | {failing} |")
    return lines


def release_text(data):
    """The release run's summary, or a plain note that the samples hold the CI sample only."""
    if not data["every"]:
        return ["`make release` runs the three runs and every check on every arc of every characterised cell. "
                "These samples hold the CI sample only."]
    class_of = {(row["cell"], row["arc"]): row["class"] for row in data["sigma"]["rows"]}
    arcs = sorted(class_of)
    cells = sorted({cell for cell, _ in arcs})
    run = data["run"]
    cpu = sum(figures["cpu_seconds"] + figures.get("cached_cpu_seconds", 0.0) for figures in run["runs"].values())
    unknown = sum(figures.get("cached_without_cpu", 0) for figures in run["runs"].values())
    decks = sum(figures["decks"] for figures in run["runs"].values())
    limits = data["depth_one"]["limits"]
    sets = sum(int(figure["sets"]) for figure in limits.values())
    limits = " and ".join(f"{float(figure['limit']):.2f} for its {int(figure['sets'])} sets of {int(size)}"
                          for size, figure in sorted(limits.items(), key=lambda item: int(item[0])))
    lines = [f"These samples hold every arc of {len(cells)} cells, {len(arcs)} arcs in all "
             f"({', '.join(cell.split('__')[-1] for cell in cells)}). The table gives each check's worst ratio of "
             f"difference to bound in each arc class, with k set for the check's comparisons over the whole run.",
             "",
             "| check | class | arcs and edges | comparisons | k | worst ratio to bound | where | not passing |",
             "|---|---|---|---|---|---|---|---|",
             *class_summary("depth-1", data["depth_rows"], depth_ratio, class_of, data["k"], data["comparisons"]),
             *class_summary("sigma", data["sigma"]["rows"], variation_ratio, class_of, data["sigma"]["k"],
                            data["sigma"]["comparisons"]),
             *class_summary("replay", data["replay"]["rows"], variation_ratio, class_of, data["replay"]["k"],
                            data["replay"]["comparisons"]),
             "",
             f"The kurtosis limits of this run are {limits}, out of {sets} sets. "
             f"Its {decks} decks took {cpu / 3600:.1f} CPU-hours in ngspice as each was simulated"
             + (f", leaving out {unknown} decks whose CPU time was not stored" if unknown else "")
             + f". The pass that wrote these samples took {run['wall_seconds'] / 60:.1f} minutes on "
             f"{run['workers']} workers, and the rest of its decks came from the simulation cache."]
    return lines


def left_out_text(rows):
    """A sentence that names the cells left out of the library with their pending rows, or nothing."""
    if not rows:
        return []
    listed = ", ".join(f"{cell.split('__')[-1]} (`{row}`)" for cell, row in rows.items())
    return ["", f"No Monte Carlo run takes a cell that `signoff/pending` lists as left out of the library, so these "
                f"samples and the side files hold none of {listed}."]


def section_lines(path, lines, title, what):
    """The lines of a report section, from its title to the next section's."""
    try:
        start = lines.index(title) + 1
    except ValueError:
        raise ReportError(f"{path} holds no {what}") from None
    end = next((index for index in range(start, len(lines)) if lines[index].startswith("## ")), len(lines))
    return lines[start:end]


def settings_text(corner):
    """The candidates table of the settings study's committed report, with the line that names its run."""
    path = REPORTS / f"montecarlo-settings-{corner}.md"
    if not path.exists():
        raise ReportError(f"{path} not found; run bench/montecarlo_settings.py first")
    lines = path.read_text().splitlines()
    named = [line for line in lines if line.startswith("Generated by `bench/montecarlo_settings.py` on commit ")]
    candidates = section_lines(path, lines, "## Candidates", "candidates table")
    table = [line for line in candidates if line.startswith("|")]
    if not named or not table:
        raise ReportError(f"{path} names no run or holds no candidates table")
    commit = named[0].split(" on commit ")[1].split(".")[0]
    adopted = [line for line in candidates if line.startswith("Adopted: ") or line.startswith("No candidate")]
    cpu = [line for line in section_lines(path, lines, "## CPU per sample", "CPU table") if line.startswith("|")]
    if not cpu:
        raise ReportError(f"{path} holds no CPU table")
    return [f"The integration settings of the chain, single-stage and replay decks come from the settings study in "
            f"`reports/montecarlo-settings-{corner}.md`, generated by `bench/montecarlo_settings.py` on commit "
            f"{commit}, which also gives every mean shift.", "", *table, "", *adopted, "",
            f"CPU seconds per sample of each arc that the study ran (the CI sample of commit {commit}), before the "
            "time axis was rounded, with the present settings and with each candidate:", "", *cpu]


def render(corner, section, data, run):
    depths = montecarlo.DEPTHS
    montecarlo_command = f"python -m osocvgen.montecarlo --corner {corner}" + (" --all" if data["every"] else "")
    check_command = f"python -m osocvgen.qa.depth_one --corner {corner}"
    lines = [
        f"# Monte Carlo derates at {corner}",
        "",
        f"Each arc of the CI sample is simulated as a chain of copies of its cell with the kit's {section} mismatch "
        f"models. A pre-driver and a driver stage feed measured stages 1 to {depths}, and a load stage with one "
        f"more copy as its load ends the chain. Side inputs are tied to the rails as the arc's side state says. Depth n is timed "
        f"from the driver stage's output to the output of measured stage n, and the edge of a row is the output "
        f"edge of the first measured stage. In the chain of an inverting arc the stages alternate, so the rise "
        f"row at depth 2 also holds a falling stage.",
        "",
        f"This report is generated by `{COMMAND} --corner {corner}` on {run}. It reads the samples files in "
        f"`build/montecarlo/{corner}/`, which `{montecarlo_command}` writes, and `build/qa/depth_one_{corner}.json`, "
        f"which `{check_command}` writes. {samples_text(data['runs'])}",
        "",
        "## Derates",
        "",
        f"At each depth the late derate is (mean + 3 sigma) / mean of the delay and the early derate is "
        f"(mean - 3 sigma) / mean, with sigma taken over n - 1. The POCV coefficient is sigma / mean at depth 1. "
        f"These are the arc values that the AOCV and POCV files list as comments, and each file's lib_cell "
        f"entries take the worst of them over the cell's arcs.",
        "",
        f"| cell | arc | edge | POCV coefficient | late at depth 1 | late at depth {depths} | early at depth 1 "
        f"| early at depth {depths} |",
        "|---|---|---|---|---|---|---|---|",
        *derate_rows(data["arcs"]),
        "",
        "## Depth-1 check",
        "",
        f"At depth 1 the chain must agree with the separate single-stage deck of the sigma run, in which the "
        f"pre-driver, the driver, one measured stage and the load stage with its own load are simulated on other "
        f"seeds, and with "
        f"stage 3 of the same chains (the depth-3 delay less the depth-2 delay), whose input comes through two "
        f"measured stages and which drives the same output edge as stage 1. The difference of the means "
        f"and the difference of the sigmas must each lie within k times the combined sampling error of the two "
        f"sets. The sampling error of a mean is sigma / sqrt(n) and that of a sigma is "
        f"sigma sqrt((kurtosis - 1) / 4n). The kurtosis is one figure per arc class and run (chain depth 1, "
        f"single stage, stage 3), the greatest over the class's sample sets and never above "
        f"{derates.KURTOSIS_CAP:g}. {limits_text(data['depth_one']['limits'])} k = {data['k']:.3f} is set for a "
        f"{derates.FALSE_FAILURE * 100:g} % chance of any false failure over the check's {data['comparisons']} "
        f"comparisons. The class tables give the sigma bound as a share of sigma. {verdict_text(data['arcs'])}",
        "",
        "| class | arcs and edges | chain samples | single samples | kurtosis chain / single | k "
        "| sigma bound / sigma |",
        "|---|---|---|---|---|---|---|",
        *class_rows(data["depth_one"]["classes"]["single"], "single_samples"),
        "",
        "| class | arcs and edges | chain samples | stage 3 samples | kurtosis chain / stage 3 | k "
        "| sigma bound / sigma |",
        "|---|---|---|---|---|---|---|",
        *class_rows(data["depth_one"]["classes"]["stage3"], "stage3_samples"),
        "",
        "| cell | arc | edge | chain mean ps | single mean ps | mean bound ps | chain sigma ps | single sigma ps "
        "| sigma bound ps | kurtosis chain / single | verdict |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
        *check_rows(data["arcs"], "single"),
        "",
        "| cell | arc | edge | chain mean ps | stage 3 mean ps | mean bound ps | chain sigma ps | stage 3 sigma ps "
        "| sigma bound ps | kurtosis chain / stage 3 | verdict |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
        *check_rows(data["arcs"], "stage3"),
        "",
        "## Sigma check",
        "",
        f"Each POCV coefficient written for an arc and edge is compared with sigma / mean of the sigma run, "
        f"{sigma_count(data)} single-stage decks on seeds of their own. The difference must lie within k times the "
        f"root sum of both runs' sampling errors of sigma / mean, which is the coefficient times "
        f"sqrt((kurtosis - 1) / 4n) for each run. The kurtosis is one figure per arc class and run, the greatest "
        f"over the class's sample sets and never above {derates.KURTOSIS_CAP:g}, and a set past its kurtosis "
        f"limit fails, as in the depth-1 check. k = {data['sigma']['k']:.3f} keeps the chance of any false failure "
        f"over the check's {data['sigma']['comparisons']} comparisons at {derates.FALSE_FAILURE * 100:g} %. "
        f"Half a unit of the written coefficient's last digit is added to each bound. "
        f"The bound of each class, as a share of the coefficient, is given below. "
        f"{passed_text([d['sigma'] for e in data['arcs'] for d in e['edges'].values()], 'coefficients')}",
        "",
        "| class | arcs and edges | main samples | sigma samples | kurtosis main / sigma | k | bound |",
        "|---|---|---|---|---|---|---|",
        *class_rows(data["sigma"]["classes"], "sigma_samples"),
        "",
        "| cell | arc | edge | class | written | sigma run | difference | bound | ratio to bound | verdict |",
        "|---|---|---|---|---|---|---|---|---|---|",
        *sigma_rows(data["arcs"]),
        "",
        f"## Depth-{data['replay']['depth']} replay",
        "",
        f"No tool here reads the AOCV file, so its depth-{data['replay']['depth']} entries are played back in "
        f"ngspice on chains of depth {data['replay']['depth']} with seeds of their own. Each written late and "
        f"early derate must lie within k times the root sum of both runs' sampling errors of "
        f"(mean +- 3 sigma) / mean, whose derivation the README gives, plus half a unit of the written "
        f"derate's last digit. The kurtosis is one figure per arc class and run, as in the sigma check, taken over "
        f"the sets at depth {data['replay']['depth']}. k = {data['replay']['k']:.3f} is set for "
        f"the check's {data['replay']['comparisons']} comparisons. The class table gives the bound as a share of "
        f"the late derate's distance from 1, without the two small terms and the rounding. "
        f"{passed_text([r for e in data['arcs'] for d in e['edges'].values() for r in d['replay']], 'derates')}",
        "",
        "| class | arcs and edges | main samples | replay samples | kurtosis main / replay | k "
        "| bound / (late - 1) |",
        "|---|---|---|---|---|---|---|",
        *class_rows(data["replay"]["classes"], "replay_samples"),
        "",
        f"| cell | arc | edge | derate | table at depth {data['replay']['depth']} | replayed | difference | bound "
        f"| ratio to bound | verdict |",
        "|---|---|---|---|---|---|---|---|---|---|",
        *replay_rows(data["arcs"]),
        "",
        "## Path sigma from the coefficients",
        "",
        f"A timing tool that sums POCV sigmas along a path treats the stages as independent. In a chain they "
        f"are not, because a slow stage also slows the edge into the next one. The table sets the root sum of "
        f"the stage sigmas that the written coefficients give (each coefficient times that stage's mean delay, "
        f"with the edges alternating in an inverting chain) against the chain's own sigma at depth "
        f"{montecarlo.DEPTHS}. A ratio above 1 means that a path sigma built from the POCV file is optimistic "
        f"by that factor, which the AOCV derates, taken from the chains, do not share.",
        "",
        f"| cell | arc | edge | from the coefficients ps | chain at depth {montecarlo.DEPTHS} ps | ratio |",
        "|---|---|---|---|---|---|",
        *path_rows(data["arcs"]),
        "",
        "## Integration settings",
        "",
        *settings_text(corner),
        "",
        "## Run time and release",
        "",
        cpu_text(data["run"]),
        "",
        *release_text(data),
        *left_out_text(data["left_out"]),
        "",
        "## Making the figures again",
        "",
        "The samples files do not record the commit that made them, so after a change under `osocvgen/` or "
        "`config/` you run these commands again, in this order, from the repository root.",
        "",
        "```",
        f"build/venv/bin/{montecarlo_command}",
        f"build/venv/bin/python -m osocvgen.ocv --corner {corner}",
        f"build/venv/bin/{check_command}",
        f"build/venv/bin/python -m osocvgen.qa.sigma_check --corner {corner}",
        f"build/venv/bin/python -m osocvgen.qa.derate_replay --corner {corner}",
        f"build/venv/bin/{COMMAND} --corner {corner}",
        "```",
        "",
        f"`python -m osocvgen.qa.plots --corner {corner}` draws the late and early derates of every arc in the "
        f"samples files against depth, one PNG per arc in `build/plots/`.",
        "",
    ]
    return "\n".join(lines)


def run(corner_name, config_path=None, pending=None):
    config = cfg.load(config_path)
    corner = cfg.corner_by_name(config, corner_name)
    keys = config.get("ci", {}).get("montecarlo_arcs")
    if not keys:
        raise ReportError("the configuration lists no [ci] montecarlo_arcs")
    left_out = montecarlo.skip_left_out(corner.name, BUILD, "montecarlo report", pending)
    data = gather(corner.name, keys)
    data["left_out"] = left_out
    text = render(corner.name, f"{corner.process}_mm", data, run_text())

    # written whole, then moved into place
    out = REPORTS / f"montecarlo-{corner.name}.md"
    out.parent.mkdir(parents=True, exist_ok=True)
    partial = out.with_suffix(".tmp")
    partial.write_text(text)
    partial.replace(out)
    print(f"montecarlo report: {len(data['arcs'])} arcs of the CI sample written to {out}", flush=True)
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="osocvgen.qa.montecarlo_report")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--config", default=None)
    parser.add_argument("--pending", default=None)
    args = parser.parse_args(argv)
    try:
        run(args.corner, args.config, args.pending)
    except (ReportError, cfg.ConfigError, derates.DerateError, montecarlo.MonteCarloError, OSError) as err:
        print(f"montecarlo report: error: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
