# Depth-1 check against the single-stage deck

import json
import sys
from collections import Counter

from .. import config as cfg
from .. import derates, montecarlo
from . import command, misses
from .pincap import verdict

BUILD = cfg.ROOT / "build"


class CheckError(Exception):
    pass


AGAINST = {"single": "single-stage deck", "stage3": "chain stage 3"}


def pairs(cell, rows):
    """(arc, edge, chain depth-1 delays, single-stage delays, chain stage-3 delays) for every arc and edge.
    The single-stage delays are the sigma run's.

    Stage 3 drives the same output edge as stage 1 in an inverting and a non-inverting chain, and its
    input comes through two measured stages, so it shows whether stage 1's input is as clean as theirs."""
    tables = {key: by_depth for key, by_depth in derates.delays_by_arc(rows, "main").items()
              if not montecarlo.composed(key[0])}
    single = {key: by_depth[1] for key, by_depth in derates.delays_by_arc(rows, "sigma").items()
              if not montecarlo.composed(key[0])}
    if set(tables) != set(single):
        raise CheckError(f"{cell}: the chain run holds {sorted(tables)} and the single-stage run {sorted(single)}")
    found = []
    for arc, edge in sorted(tables):
        by_depth = tables[(arc, edge)]
        found.append((arc, edge, by_depth[1], single[(arc, edge)], derates.stage_delays(by_depth, 3)))
    return found


def cell_plans(cell, rows, logic_result):
    """Every plain arc and edge with its class and the moments of its chain depth-1, single-stage and chain
    stage-3 sets."""
    plans = []
    for arc, edge, chain, single, stage3 in pairs(cell, rows):
        what = f"{cell} {derates.describe(arc)} {edge}"
        plans.append({"cell": cell, "arc": arc, "edge": edge, "what": what,
                      "class": misses.arc_class(cell, arc, logic_result, CheckError),
                      "main": derates.moments(chain, f"{what} chain depth 1"),
                      "single": derates.moments(single, f"{what} {AGAINST['single']}"),
                      "stage3": derates.moments(stage3, f"{what} {AGAINST['stage3']}")})
    return plans


def judge(plan, against, k, kurtosis, limits):
    """One arc and edge against one other set: both sets' figures, the bounds at the class kurtosis of each
    set's run and whether each figure lies inside. A set past its kurtosis limit fails."""
    first, second = plan["main"], plan[against]
    row = {"cell": plan["cell"], "arc": plan["arc"], "edge": plan["edge"], "against": against, "chain": first,
           against: second, "k": k, "kurtosis": list(kurtosis)}
    try:
        derates.check_kurtosis(first, limits, f"{plan['what']} chain depth 1")
        derates.check_kurtosis(second, limits, f"{plan['what']} {AGAINST[against]}")
    except derates.DerateError as err:
        row.update(figures=[], error=str(err), passed=False)
        return row
    row["figures"] = derates.compare(first, second, k, kurtosis)
    row["passed"] = all(figure["passes"] for figure in row["figures"])
    return row


def print_rows(rows, against):
    print(f"| cell | arc | edge | chain mean ps | {AGAINST[against]} mean ps | bound ps | chain sigma ps "
          f"| {AGAINST[against]} sigma ps | bound ps | kurtosis | verdict |")
    print("|---|---|---|---|---|---|---|---|---|---|---|")
    for row in rows:
        first, second = row["chain"], row[against]
        bounds = {figure["figure"]: f"{figure['bound'] * 1e12:.3f}" for figure in row["figures"]}
        text = row["verdict"] + (f": {row['error']}" if "error" in row else "")
        print(f"| {row['cell']} | {derates.describe(row['arc'])} | {row['edge']} | {first['mean'] * 1e12:.3f} | "
              f"{second['mean'] * 1e12:.3f} | {bounds.get('mean', '-')} | {first['sigma'] * 1e12:.4f} | "
              f"{second['sigma'] * 1e12:.4f} | {bounds.get('sigma', '-')} | "
              f"{first['kurtosis']:.2f} / {second['kurtosis']:.2f} | {text} |", flush=True)


def run(corner_name, config_path=None, pending=None):
    config = cfg.load(config_path)
    corner = cfg.corner_by_name(config, corner_name)
    montecarlo.skip_left_out(corner.name, BUILD, "depth-1 check", pending)
    files = sorted((BUILD / "montecarlo" / corner.name).glob("*.csv"))
    if not files:
        raise CheckError(f"no samples file in build/montecarlo/{corner.name}")
    listed = command.own_rows(pending or cfg.ROOT / "signoff" / "pending", "depth_one", corner.name)
    depth = config["montecarlo"]["replay_depth"]

    # every arc and edge against both, two figures each
    plans, skipped, counts = [], set(), Counter()
    for path in files:
        rows = montecarlo.read_samples(path)
        logic_result = json.loads((BUILD / "logic" / f"{path.stem}.json").read_text())
        plans += cell_plans(path.stem, rows, logic_result)
        counts.update(misses.set_sizes(path.stem, rows, depth, CheckError))
        skipped |= {(path.stem, row["arc"]) for row in rows if montecarlo.composed(row["arc"])}
    for cell, arc in sorted(skipped):
        print(f"depth-1 check: {cell} {derates.describe(arc)} has no chain, and its depth 1 is the single-stage "
              f"deck itself", flush=True)
    if not plans:
        raise CheckError("the samples hold no arc")
    comparisons = 4 * len(plans)
    k = derates.multiplier(comparisons)

    results, failed = {"single": [], "stage3": []}, []
    print(f"depth-1 check: {len(plans)} arcs and edges against the single-stage deck and against stage 3 of "
          f"the chain, {comparisons} comparisons, k = {k:.3f}", flush=True)
    limits, limit_record = misses.kurtosis_limits(counts, BUILD, "depth-1 check")

    # one kurtosis per arc class and run in the sigma bounds
    figures = {against: misses.class_figures(plans, k, against, CheckError) for against in AGAINST}
    for against in AGAINST:
        misses.print_figures(figures[against], against, "sigma bound / sigma")

    for plan in plans:
        for against in AGAINST:
            row = judge(plan, against, k, figures[against][plan["class"]]["kurtosis"], limits)
            row["key"] = derates.miss_key(plan["cell"], plan["arc"], plan["edge"], corner.name, against)
            row["verdict"], fails = verdict(row["passed"], row["key"] in listed)
            if fails:
                failed.append(row["key"])
            results[against].append(row)
    for against in ("single", "stage3"):
        print_rows(results[against], against)
    judged = results["single"] + results["stage3"]
    failed += command.stale_rows(listed, judged, "depth-1 check", "arc",
                                 {derates.arc_prefix(plan["cell"], plan["arc"]) for plan in plans},
                                 misses.known_prefixes(BUILD, listed))

    out = BUILD / "qa" / f"depth_one_{corner.name}.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps({"k": k, "comparisons": comparisons, "classes": figures,
                               "kurtosis_limits": limit_record, "rows": results["single"],
                               "stage_rows": results["stage3"]}, indent=1))
    if failed:
        print(f"depth-1 check: FAILED, {len(failed)} of {len(judged)} comparisons of arcs and edges", flush=True)
        return False
    print(f"depth-1 check: {len(plans)} arcs and edges agree with the single-stage deck and with stage 3 of the "
          f"chain within k = {k:.3f} times the combined sampling error at the class kurtosis", flush=True)
    return True


def main(argv=None):
    return command.main("osocvgen.qa.depth_one", "depth-1 check", run,
                        (CheckError, derates.DerateError, montecarlo.MonteCarloError), argv)


if __name__ == "__main__":
    sys.exit(main())
