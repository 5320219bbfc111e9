# Depth-4 derate replay

import sys
from collections import Counter

from .. import config as cfg
from .. import derates, montecarlo
from . import command, misses
from .derate_tables import half_unit
from .side_files import SideFileError, read_aocv

BUILD = cfg.ROOT / "build"
KINDS = {"late": derates.late, "early": derates.early}


class CheckError(Exception):
    pass


def judge(written, main, replay, kind, k, kurtosis, limits, what="", rounding=0.0):
    """A written derate against the replayed one, within k times the combined sampling error at the class
    kurtosis of each run, and the written rounding. A set past its kurtosis limit fails."""
    row = {"kind": kind, "written": written, "table": KINDS[kind](main), "replayed": KINDS[kind](replay)}
    try:
        derates.check_kurtosis(main, limits, f"{what} main run")
        derates.check_kurtosis(replay, limits, f"{what} replay")
        errors = [derates.derate_error(main, f"{what} main run", kurtosis[0]),
                  derates.derate_error(replay, f"{what} replay", kurtosis[1])]
    except derates.DerateError as err:
        row.update(difference=None, bound=None, passed=False, error=str(err))
        return row
    row["bound"] = k * (errors[0] ** 2 + errors[1] ** 2) ** 0.5 + rounding
    row["difference"] = written - row["replayed"]
    row["passed"] = abs(row["difference"]) <= row["bound"]
    return row


def at_depth(path, depth):
    """{'arcs': {(arc, edge, kind): written derate at depth}} of an AOCV file."""
    aocv = read_aocv(path)
    if depth not in aocv["depths"]:
        raise CheckError(f"{path} has no depth {depth} among {aocv['depths']}")
    index = aocv["depths"].index(depth)
    return {"arcs": {key: values[index] for key, values in aocv["arcs"].items()}}


def gather(corner, depth, listed, counts):
    """Every arc, edge and derate type of every samples file, with the written depth entry. The sizes of the
    run's sets are added to counts."""
    plans, failures = [], []
    for cell, rows, held, logic_result in misses.cells(BUILD, corner, listed, CheckError, depth, counts):
        aocv_path = BUILD / "aocv" / corner.name / f"{cell}.aocv"
        written, failure = misses.written_values(aocv_path, lambda path: at_depth(path, depth), held)
        failures += [failure] if failure else []
        for (arc, edge), (main, replay) in misses.sample_pairs(cell, rows, "replay", depth, CheckError).items():
            what = f"{cell} {derates.describe(arc)} {edge}"
            arc_class = misses.arc_class(cell, arc, logic_result, CheckError)
            main_stats = derates.moments(main, f"{what} main run depth {depth}")
            replay_stats = derates.moments(replay, f"{what} replay depth {depth}")
            for kind in KINDS:
                value, note, failure = misses.written_value(
                    f"{what} {kind} derate at depth {depth}", written, (arc, edge, kind), held,
                    KINDS[kind](main_stats))
                if failure:
                    failures.append(failure)
                plans.append({"cell": cell, "arc": arc, "edge": edge, "kind": kind, "what": f"{what} {kind}",
                              "class": arc_class, "main": main_stats, "replay": replay_stats, "written": value,
                              "note": note})
        known = {(plan["arc"], plan["edge"], plan["kind"]) for plan in plans if plan["cell"] == cell}
        failures += [f"{cell} {key}: written, but the samples hold no such arc" for key in sorted(set(written) - known)]
    return plans, failures


def print_rows(rows, depth):
    print(f"| cell | arc | edge | derate | table at depth {depth} | replayed | difference | bound | kurtosis "
          f"main / replay | verdict |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    for row in rows:
        difference, bound = misses.compared(row)
        print(f"| {row['cell']} | {derates.describe(row['arc'])} | {row['edge']} | {row['kind']} | "
              f"{row['written']:.5f} | {row['replayed']:.5f} | {difference} | {bound} | "
              f"{row['main']['kurtosis']:.2f} / {row['replay']['kurtosis']:.2f} | {misses.verdict_text(row)} |",
              flush=True)


def run(corner_name, config_path=None, pending=None):
    config = cfg.load(config_path)
    corner = cfg.corner_by_name(config, corner_name)
    depth = config["montecarlo"]["replay_depth"]
    listed = derates.listed_misses(pending or cfg.ROOT / "signoff" / "pending", corner.name)
    digits = config["writer"]["digits"]
    montecarlo.skip_left_out(corner.name, BUILD, "derate replay", pending)
    counts = Counter()
    plans, failures = gather(corner, depth, listed, counts)
    comparisons = len(plans)
    k = derates.multiplier(comparisons)
    figures = misses.class_figures([plan for plan in plans if plan["kind"] == "late"], k, "replay", CheckError)
    print(f"derate replay: {comparisons} written derates at depth {depth} against a replay in ngspice with other "
          f"seeds, k = {k:.3f}", flush=True)
    limits, limit_record = misses.kurtosis_limits(counts, BUILD, "derate replay")
    misses.print_figures(figures, "replay", "bound / (late - 1)")

    # each written derate against the replay
    ci = misses.ci_arcs(config)
    rows, own = [], listed["derate_replay"]
    for plan in plans:
        row = judge(plan["written"], plan["main"], plan["replay"], plan["kind"], k,
                    figures[plan["class"]]["kurtosis"], limits, plan["what"], half_unit(plan["written"], digits))
        key = derates.miss_key(plan["cell"], plan["arc"], plan["edge"], corner.name, plan["kind"])
        rows.append(misses.mark(row, plan, "replay", key, own, ci, failures))
    print_rows(rows, depth)
    failures += command.stale_rows(own, rows, "derate replay", "derate",
                                   {derates.arc_prefix(plan["cell"], plan["arc"]) for plan in plans},
                                   misses.known_prefixes(BUILD, own))
    return misses.finish("derate replay", BUILD / "qa" / f"derate_replay_{corner.name}.json",
                         {"k": k, "comparisons": comparisons, "depth": depth, "classes": figures,
                          "kurtosis_limits": limit_record, "rows": rows},
                         failures, f"{comparisons} written derates at depth {depth} agree with the replay within "
                         f"k times the combined sampling error")


def main(argv=None):
    return command.main("osocvgen.qa.derate_replay", "derate replay", run,
                        (CheckError, SideFileError, derates.DerateError, montecarlo.MonteCarloError), argv)


if __name__ == "__main__":
    sys.exit(main())
