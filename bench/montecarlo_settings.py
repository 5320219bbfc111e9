# Monte Carlo settings study

import argparse
import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from osocvgen import config as cfg  # noqa: E402
from osocvgen import derates, kit, montecarlo, pool  # noqa: E402

BUILD = cfg.ROOT / "build"
OUT = BUILD / "bench" / "montecarlo_settings.json"
CPU_STORE = BUILD / "bench" / "deck_cpu.json"
REPORT = cfg.ROOT / "reports" / "montecarlo-settings-tt.md"
KINDS = ("chain", "single", "replay")
RUN_OF = {"chain": "main", "single": "sigma", "replay": "replay"}

# decks as they were before the time axis was rounded: a 2.5 ns floor under the half period
BEFORE = {"name": "before", "axis": "floor", "trtol": 0.15, "max_step_ps": 10.0}
FLOOR_HALF_S = 2500e-12
FLOOR_TAIL_SHARE = 2.0
# the present integration settings on the rounded time axis, against which the candidates are judged
PRESENT = {"name": "present", "axis": "grain", "trtol": 0.15, "max_step_ps": 10.0}
CANDIDATES = [
    {"name": "20 ps", "axis": "grain", "trtol": 0.15, "max_step_ps": 20.0},
    {"name": "50 ps", "axis": "grain", "trtol": 0.15, "max_step_ps": 50.0},
    {"name": "trtol 0.3", "axis": "grain", "trtol": 0.3, "max_step_ps": 10.0},
    {"name": "trtol 0.5", "axis": "grain", "trtol": 0.5, "max_step_ps": 10.0},
    {"name": "trtol 1", "axis": "grain", "trtol": 1.0, "max_step_ps": 10.0},
    {"name": "trtol 1, 20 ps", "axis": "grain", "trtol": 1.0, "max_step_ps": 20.0},
]
SETTINGS = [BEFORE, PRESENT] + CANDIDATES
# paired sigma ratio within this of 1, with a paired standard error below the second figure
RATIO_LIMIT = 0.01
ERROR_LIMIT = 0.005
# the depth-1 mean shifts of chain and single stage may differ by this share of the depth-1 check's mean bound
SHIFT_SHARE = 0.1
# seeds are added in steps until every candidate's errors are small enough, up to a count
FIRST_SEEDS = 20
SEED_STEP = 20
MAX_SEEDS = 40


class StudyError(Exception):
    pass


def sigma_ratio(present, candidate):
    """Paired ratio of the candidate's sigma to the present one and its standard error.

    The error is the delta method's: each seed's influence on the log of the ratio is half the difference of
    its squared deviations, each over its own variance."""
    x, y = np.asarray(present, dtype=float), np.asarray(candidate, dtype=float)
    if x.shape != y.shape or x.ndim != 1 or len(x) < 4:
        raise StudyError(f"paired sets of {x.shape} and {y.shape} samples cannot be compared")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise StudyError("a paired sample is not finite")
    dx, dy = x - x.mean(), y - y.mean()
    vx, vy = float(np.mean(dx ** 2)), float(np.mean(dy ** 2))
    if not (vx > 0.0 and vy > 0.0):
        raise StudyError("a paired set does not vary")
    ratio = float(np.std(y, ddof=1) / np.std(x, ddof=1))
    influence = 0.5 * (dy ** 2 / vy - dx ** 2 / vx)
    return ratio, ratio * float(np.std(influence, ddof=1)) / math.sqrt(len(x))


def mean_shift(present, candidate):
    """Mean of the paired differences and its standard error."""
    difference = np.asarray(candidate, dtype=float) - np.asarray(present, dtype=float)
    return float(difference.mean()), float(difference.std(ddof=1)) / math.sqrt(len(difference))


def depth_one_mean_bound(chain_sigma, single_sigma, config):
    """The depth-1 check's mean bound in CI: k for its comparisons times the sets' combined errors."""
    arcs = len(config["ci"]["montecarlo_arcs"])
    k = derates.multiplier(4 * 2 * arcs)
    settings = config["montecarlo"]
    return k * math.hypot(chain_sigma / math.sqrt(settings["samples"]),
                          single_sigma / math.sqrt(settings["sigma_samples"]))


def judge(results, config, reference="present", names=None):
    """Every candidate against the reference settings: ratio rows, shift rows and a verdict."""
    verdicts = {}
    for name in names or [setting["name"] for setting in CANDIDATES]:
        ratios, shifts, misses = [], [], []
        for arc, kinds in results.items():
            for kind, by_setting in kinds.items():
                present, candidate = by_setting[reference], by_setting[name]
                for edge in present:
                    for depth in present[edge]:
                        x, y = present[edge][depth], candidate[edge][depth]
                        ratio, error = sigma_ratio(x, y)
                        shift, shift_error = mean_shift(x, y)
                        row = {"arc": arc, "kind": kind, "edge": edge, "depth": int(depth), "seeds": len(x),
                               "ratio": ratio, "error": error, "shift": shift, "shift_error": shift_error,
                               "mean": float(np.mean(x))}
                        ratios.append(row)
                        if abs(ratio - 1.0) > RATIO_LIMIT:
                            misses.append(f"{arc} {kind} {edge} depth {depth}: sigma ratio {ratio:.4f}")
                        if error >= ERROR_LIMIT:
                            misses.append(f"{arc} {kind} {edge} depth {depth}: ratio error {error:.4f}")
            for edge in kinds["chain"][reference]:
                chain = mean_shift(kinds["chain"][reference][edge]["1"], kinds["chain"][name][edge]["1"])
                single = mean_shift(kinds["single"][reference][edge]["1"], kinds["single"][name][edge]["1"])
                bound = depth_one_mean_bound(float(np.std(kinds["chain"][reference][edge]["1"], ddof=1)),
                                             float(np.std(kinds["single"][reference][edge]["1"], ddof=1)), config)
                row = {"arc": arc, "edge": edge, "chain": chain[0], "single": single[0],
                       "difference": chain[0] - single[0], "error": math.hypot(chain[1], single[1]),
                       "bound": bound, "limit": SHIFT_SHARE * bound,
                       "mean": float(np.mean(kinds["chain"][reference][edge]["1"]))}
                shifts.append(row)
                if abs(row["difference"]) >= row["limit"]:
                    misses.append(f"{arc} {edge}: depth-1 mean shifts differ by {row['difference'] * 1e12:+.4f} ps "
                                  f"against {row['limit'] * 1e12:.4f} ps")
        verdicts[name] = {"ratios": ratios, "shifts": shifts, "misses": misses, "passes": not misses}
    return verdicts


def adopt(verdicts, hours):
    """The cheapest passing candidate that costs less than the present settings, or None."""
    passing = [name for name, verdict in verdicts.items() if verdict["passes"] and hours[name] < hours["present"]]
    return min(passing, key=lambda name: hours[name]) if passing else None


def floor_times(settings, written, arc, header, copies):
    """Half period and tail as the decks had them before the study. The single-stage deck shared the
    chain's half period."""
    stage = montecarlo.stage_delay(settings, written, arc, header)
    timed = montecarlo.DEPTHS + 4 if copies == montecarlo.SINGLE_STAGES else copies
    half = max(FLOOR_HALF_S, montecarlo.SETTLE_SHARE * timed * stage)
    return half, min(half, FLOOR_TAIL_SHARE * copies * stage)


def arc_jobs(key, setting, seeds_by_kind, context):
    """Jobs of one arc under one setting for the given seeds of each kind of deck."""
    config, corner, prepared, models = context["config"], context["corner"], context["prepared"], context["models"]
    cell, pin, output, state, kind = montecarlo.parse_arc_key(key)
    if kind != "combinational":
        raise StudyError(f"{key}: the study covers chain decks, not {kind} stages")
    logic_result = json.loads((BUILD / "logic" / f"{cell}.json").read_text())
    written = context["written"][cell]
    arc = montecarlo.find_arc(logic_result, pin, output, state, kind)
    header = prepared["liberty"]["header"]
    settings = dict(config["montecarlo"], trtol=setting["trtol"], max_step_ps=setting["max_step_ps"])
    common = (header, corner, prepared["netlists"][cell], models[cell], prepared["liberty"]["cells"][cell], settings)
    replay_depth = settings["replay_depth"]
    copies = {"chain": montecarlo.DEPTHS + 4, "single": montecarlo.SINGLE_STAGES, "replay": replay_depth + 4}
    jobs = []
    for deck_kind, seeds in seeds_by_kind.items():
        if setting["axis"] == "floor":
            half, tail = floor_times(settings, written, arc, header, copies[deck_kind])
        else:
            half, tail = montecarlo.deck_times(settings, written, arc, header, copies[deck_kind])
        for seed in seeds:
            if deck_kind == "single":
                depths = 1
                job, edges = montecarlo.single_job(cell, arc, seed, *common, half, tail_time=tail)
            else:
                depths = montecarlo.DEPTHS if deck_kind == "chain" else replay_depth
                job, edges = montecarlo.chain_job(cell, arc, seed, *common, half, depths=depths, tail_time=tail)
            jobs.append({"kind": deck_kind, "seed": seed, "job": job, "edges": edges, "depths": depths,
                         "cell": cell, "arc": arc})
    return jobs


def simulate(context, counts):
    """Delays and CPU seconds of every arc, setting and kind of deck for seed indices counts[0] to counts[1]."""
    config = context["config"]
    plans, jobs = [], []
    for key in config["ci"]["montecarlo_arcs"]:
        seeds_by_kind = {kind: montecarlo.seeds(config, RUN_OF[kind], counts[1])[counts[0]:] for kind in KINDS}
        for setting in SETTINGS:
            for plan in arc_jobs(key, setting, seeds_by_kind, context):
                plans.append(dict(plan, key=key, name=setting["name"]))
                jobs.append(plan["job"])

    # simulate each deck whose CPU time the study has not stored, and take the rest from the cache
    # A deck run here still goes to the flow's cache, so the adopted setting's decks serve the flow.
    stored = json.loads(CPU_STORE.read_text()) if CPU_STORE.exists() else {}
    keys = [pool.cache_key(job) for job in jobs]
    fresh = [index for index, key in enumerate(keys) if key not in stored or not pool.cache_file(jobs[index], key).exists()]
    print(f"bench: {len(fresh)} of {len(jobs)} decks to simulate, the rest from the cache with stored CPU times",
          flush=True)
    found = [None] * len(jobs)
    seconds_of = [stored.get(key) for key in keys]
    simulated = pool.run_jobs([jobs[index] for index in fresh], progress="settings study", use_cache=False)
    for index, result, seconds in zip(fresh, simulated, pool.run_jobs.job_seconds):
        found[index], seconds_of[index] = result, seconds
        stored[keys[index]] = seconds
    for index in set(range(len(jobs))) - set(fresh):
        found[index] = pool.run_one(jobs[index])
    CPU_STORE.parent.mkdir(parents=True, exist_ok=True)
    CPU_STORE.write_text(json.dumps(stored))
    for plan, result, seconds in zip(plans, found, seconds_of):
        rows = montecarlo.sample_rows(plan["cell"], plan["arc"], RUN_OF[plan["kind"]], plan["seed"], plan["job"],
                                      plan["edges"], result, context["corner"].vdd, plan["depths"])
        store = context["results"].setdefault(plan["key"], {}).setdefault(plan["kind"], {}).setdefault(
            plan["name"], {})
        for row in rows:
            store.setdefault(row["edge"], {}).setdefault(str(row["depth"]), []).append(
                (plan["seed"], float(row["delay"])))
        context["cpu"].setdefault(plan["key"], {}).setdefault(plan["kind"], {}).setdefault(plan["name"], []).append(
            seconds)


def ordered(results):
    """Delays in seed order, without the seeds."""
    return {key: {kind: {name: {edge: {depth: [value for _, value in sorted(pairs)]
                                       for depth, pairs in depths.items()}
                                for edge, depths in edges.items()}
                         for name, edges in settings.items()}
                  for kind, settings in kinds.items()}
            for key, kinds in results.items()}


def commit():
    found = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=cfg.ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".", ":(exclude)reports",
                            ":(exclude)lib"], cwd=cfg.ROOT, capture_output=True, text=True).stdout.strip()
    return found.stdout.strip() + (" with uncommitted changes" if dirty else "")


def release_cost(cpu, key, name, config):
    """CPU seconds of one arc's three runs in a release under one setting."""
    settings = config["montecarlo"]
    counts = {"chain": settings["samples"], "single": settings["sigma_samples"], "replay": settings["replay_samples"]}
    return sum(counts[kind] * float(np.mean(cpu[key][kind][name])) for kind in KINDS)


def short(arc):
    return arc.split("__")[1]


def shift_rows(rows):
    lines = ["| arc | deck | edge | depth | seeds | mean shift % | its error % | sigma ratio | its error |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {short(row['arc'])} | {row['kind']} | {row['edge']} | {row['depth']} | {row['seeds']} | "
                     f"{100 * row['shift'] / row['mean']:+.4f} | {100 * row['shift_error'] / row['mean']:.4f} | "
                     f"{row['ratio']:.4f} | {row['error']:.4f} |")
    return lines


def depth_one_rows(rows):
    lines = ["| arc | edge | chain shift ps | single-stage shift ps | difference ps | its error ps | limit ps |",
             "|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {short(row['arc'])} | {row['edge']} | {row['chain'] * 1e12:+.4f} | "
                     f"{row['single'] * 1e12:+.4f} | {row['difference'] * 1e12:+.4f} | {row['error'] * 1e12:.4f} | "
                     f"{row['limit'] * 1e12:.4f} |")
    return lines


def write_report(data):
    verdicts, hours = data["verdicts"], data["release_hours"]
    lines = [
        "# Monte Carlo settings study at tt",
        "",
        f"Generated by `bench/montecarlo_settings.py` on commit {data['commit']}. Each deck was simulated once in "
        f"one ngspice thread, on 8 workers that shared the host with other jobs, and its CPU time is that "
        f"child's user and system time, which the study stores in `build/bench/deck_cpu.json` so that a later "
        f"run of the study takes the deck and its time from there. The decks of every setting ran side by side, "
        f"so each setting saw the same load.",
        "",
        "Every setting runs the three CI arcs' chain (depth 8), single-stage and replay (depth 4) decks on the "
        "same seeds as the flow's main, sigma and replay runs, so that each pair of settings shares its mismatch "
        "draws. The present settings time each deck from the arc's nominal stage delay, one delay per copy of "
        "the cell in the main chain, rounded up to a whole 100 ps, with `trtol=0.15` and a largest step of "
        "10 ps. A candidate passes where, at every depth and edge of every deck, its paired sigma ratio to the "
        f"present settings lies within {100 * RATIO_LIMIT:g} % of 1 with a paired standard error below "
        f"{100 * ERROR_LIMIT:g} %, and where the chain's and the single-stage deck's depth-1 mean shifts differ by "
        f"less than {SHIFT_SHARE:g} of the depth-1 check's mean bound in CI. The error of the ratio is the delta "
        f"method's over the paired seeds. Seeds are added {SEED_STEP} at a time while a candidate's ratio errors "
        f"are too wide, up to {MAX_SEEDS}.",
        "",
        "## Candidates",
        "",
        "| setting | trtol | largest step ps | seeds | worst sigma ratio | largest ratio error | largest mean shift "
        "| depth-1 shift difference / limit | CI arcs' release CPU-h | verdict |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for setting in [PRESENT] + CANDIDATES:
        name = setting["name"]
        if name == "present":
            lines.append(f"| present | {setting['trtol']:g} | {setting['max_step_ps']:g} | - | - | - | - | - | "
                         f"{hours[name]:.2f} | reference |")
            continue
        verdict = verdicts[name]
        worst = max(verdict["ratios"], key=lambda row: abs(row["ratio"] - 1.0))
        error = max(row["error"] for row in verdict["ratios"])
        moved = max(verdict["ratios"], key=lambda row: abs(row["shift"] / row["mean"]))
        shift = max(verdict["shifts"], key=lambda row: abs(row["difference"]) / row["limit"])
        lines.append(
            f"| {name} | {setting['trtol']:g} | {setting['max_step_ps']:g} | {worst['seeds']} | {worst['ratio']:.4f} "
            f"({short(worst['arc'])} {worst['kind']} {worst['edge']} depth {worst['depth']}) | {100 * error:.2f} % | "
            f"{100 * moved['shift'] / moved['mean']:+.3f} % | {abs(shift['difference']) / shift['limit']:.2f} | "
            f"{hours[name]:.2f} | {'pass' if verdict['passes'] else 'miss'} |")
    adopted = data["adopted"]
    lines += ["", f"Adopted: {adopted}." if adopted else
              "No candidate passes, so the present settings stay.", ""]
    for setting in CANDIDATES:
        misses = verdicts[setting["name"]]["misses"]
        if misses:
            lines.append(f"- {setting['name']}: {len(misses)} misses, for example {misses[0]}.")
    lines += ["", "## CPU per sample", "",
              "CPU seconds per deck, the mean over the seeds run.", "",
              "| arc | deck | " + " | ".join(setting["name"] for setting in SETTINGS) + " |",
              "|---|---|" + "---|" * len(SETTINGS)]
    for key, kinds in data["cpu"].items():
        for kind in KINDS:
            lines.append(f"| {short(key)} | {kind} | " + " | ".join(
                f"{np.mean(kinds[kind][setting['name']]):.2f}" for setting in SETTINGS) + " |")
    lines += ["", f"The CI arcs' three runs in a release (100 chains, 200 single stages and 100 replay chains each) "
              f"come to {hours['before']:.2f} CPU-hours before the time axis was rounded and {hours['present']:.2f} "
              f"with the present settings, at these CPU times.", ""]
    effect = data["axis"]
    lines += ["## The rounded time axis against the decks before it", "",
              "Before the time axis was rounded, each half period was 2.5 ns or twelve nominal stage delays, "
              "whichever was longer, the single-stage deck shared the chain's half period and each deck ended a "
              "tail of twice its copies' stage delays after the second edge. The rounding is part of the plan and "
              "is not judged by the study's limits. The table gives what it moves, present against before, at "
              "every depth. The first edge of every deck is the same in both, so its delays do not move.", "",
              *shift_rows(effect["ratios"]), "", *depth_one_rows(effect["shifts"]), ""]
    shown = adopted or "20 ps"
    lines += [f"## Mean shifts of {'the adopted setting' if adopted else 'the 20 ps candidate'}", "",
              "Every shift is the mean of the paired differences, candidate less present, as a share of the "
              "present mean.", "", *shift_rows(verdicts[shown]["ratios"]), "",
              *depth_one_rows(verdicts[shown]["shifts"]), ""]
    REPORT.write_text("\n".join(lines))
    print(f"bench: wrote {REPORT}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bench/montecarlo_settings.py")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)
    config = cfg.load()
    corner = cfg.corner_by_name(config, args.corner)
    cells = sorted({key.split(":")[0] for key in config["ci"]["montecarlo_arcs"]})
    prepared = kit.prepare(corner, cells, extracted=config["library"].get("extracted", []))
    section = f"{corner.process}_mm"
    models = {cell: str(kit.trim_models(section, {cell: prepared["netlists"][cell]})) for cell in cells}
    written = montecarlo.written_cells(BUILD / "lib" / f"{corner.lib_name}.lib", cells)
    context = {"config": config, "corner": corner, "prepared": prepared, "models": models, "written": written,
               "results": {}, "cpu": {}}

    # add seeds until every candidate's ratio errors are small enough
    done, count = 0, FIRST_SEEDS
    while True:
        print(f"bench: seeds {done} to {count - 1} of each run", flush=True)
        simulate(context, (done, count))
        done = count
        verdicts = judge(ordered(context["results"]), config)
        wide = [name for name, verdict in verdicts.items()
                if any(row["error"] >= ERROR_LIMIT for row in verdict["ratios"])]
        for name, verdict in verdicts.items():
            print(f"bench: {name}: {'pass' if verdict['passes'] else 'miss'} at {done} seeds"
                  + (f", {len(verdict['misses'])} misses, first {verdict['misses'][0]}" if verdict["misses"] else ""),
                  flush=True)
        if not wide or done >= MAX_SEEDS:
            break
        print(f"bench: ratio errors still too wide for {', '.join(wide)}", flush=True)
        count = min(MAX_SEEDS, done + SEED_STEP)

    # adopt the cheapest passing candidate that costs less than the present settings
    hours = {setting["name"]: sum(release_cost(context["cpu"], key, setting["name"], config)
                                  for key in config["ci"]["montecarlo_arcs"]) / 3600.0 for setting in SETTINGS}
    adopted = adopt(verdicts, hours)
    axis = judge(ordered(context["results"]), config, reference="before", names=["present"])["present"]
    data = {"commit": commit(), "workers": pool.worker_count(config), "seeds": done, "verdicts": verdicts,
            "axis": axis, "cpu": context["cpu"], "release_hours": hours, "adopted": adopted, "settings": SETTINGS}
    OUT.parent.mkdir(parents=True, exist_ok=True)
    OUT.write_text(json.dumps(data, indent=1))
    write_report(data)
    print(f"bench: adopted {adopted or 'nothing, the present settings stay'}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
