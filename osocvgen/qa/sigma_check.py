# Sigma check against an independent run

import sys
from collections import Counter

from .. import config as cfg
from .. import derates, montecarlo
from . import command, misses
from .derate_tables import half_unit
from .side_files import SideFileError, read_pocv

BUILD = cfg.ROOT / "build"


class CheckError(Exception):
    pass


def judge(plan, k, kurtosis, limits, rounding=0.0):
    """The written coefficient against the sigma run's, within the class bound and the written rounding. A set
    past its kurtosis limit fails."""
    main, sigma = plan["main"], plan["sigma"]
    row = {"written": plan["written"], "main_coefficient": derates.coefficient(main),
           "sigma_coefficient": derates.coefficient(sigma)}
    try:
        derates.check_kurtosis(main, limits, f"{plan['what']} main run")
        derates.check_kurtosis(sigma, limits, f"{plan['what']} sigma run")
    except derates.DerateError as err:
        row.update(difference=None, bound=None, passed=False, error=str(err))
        return row
    row["bound"] = derates.coefficient_bound(main, sigma, k, kurtosis) + rounding
    row["difference"] = plan["written"] - row["sigma_coefficient"]
    row["passed"] = abs(row["difference"]) <= row["bound"]
    return row


def gather(corner, depth, listed, counts):
    """Every arc and edge of every samples file, with its written coefficient and class. The sizes of the
    run's sets are added to counts."""
    plans, failures = [], []
    for cell, rows, held, logic_result in misses.cells(BUILD, corner, listed, CheckError, depth, counts):
        written, failure = misses.written_values(BUILD / "pocv" / corner.name / f"{cell}.pocv", read_pocv, held)
        failures += [failure] if failure else []
        for (arc, edge), (main, sigma) in misses.sample_pairs(cell, rows, "sigma", 1, CheckError).items():
            what = f"{cell} {derates.describe(arc)} {edge}"
            plan = {"cell": cell, "arc": arc, "edge": edge, "what": what,
                    "class": misses.arc_class(cell, arc, logic_result, CheckError),
                    "main": derates.moments(main, f"{what} main run depth 1"),
                    "sigma": derates.moments(sigma, f"{what} sigma run")}
            value, note, failure = misses.written_value(
                f"{what} POCV coefficient", written, (arc, edge), held, derates.coefficient(plan["main"]))
            plan.update(written=value, note=note)
            if failure:
                failures.append(failure)
            plans.append(plan)
        extra = sorted(set(written) - {(plan["arc"], plan["edge"]) for plan in plans if plan["cell"] == cell})
        failures += [f"{cell} {arc} {edge}: written, but the samples hold no such arc" for arc, edge in extra]
    return plans, failures


def print_rows(rows):
    print("| cell | arc | edge | class | written | sigma run | difference | bound | verdict |")
    print("|---|---|---|---|---|---|---|---|---|")
    for row in rows:
        difference, bound = misses.compared(row)
        print(f"| {row['cell']} | {derates.describe(row['arc'])} | {row['edge']} | {row['class']} | "
              f"{row['written']:.5f} | {row['sigma_coefficient']:.5f} | {difference} | {bound} | "
              f"{misses.verdict_text(row)} |", flush=True)


def run(corner_name, config_path=None, pending=None):
    config = cfg.load(config_path)
    corner = cfg.corner_by_name(config, corner_name)
    listed = derates.listed_misses(pending or cfg.ROOT / "signoff" / "pending", corner.name)
    digits = config["writer"]["digits"]
    montecarlo.skip_left_out(corner.name, BUILD, "sigma check", pending)
    counts = Counter()
    plans, failures = gather(corner, config["montecarlo"]["replay_depth"], listed, counts)
    comparisons = len(plans)
    k = derates.multiplier(comparisons)
    figures = misses.class_figures(plans, k, "sigma", CheckError)
    print(f"sigma check: {comparisons} arcs and edges, written POCV coefficient against the sigma run, "
          f"k = {k:.3f}", flush=True)
    limits, limit_record = misses.kurtosis_limits(counts, BUILD, "sigma check")
    misses.print_figures(figures, "sigma", "bound")

    # each arc and edge against its class bound
    ci = misses.ci_arcs(config)
    rows, own = [], listed["sigma_check"]
    for plan in plans:
        row = judge(plan, k, figures[plan["class"]]["kurtosis"], limits, half_unit(plan["written"], digits))
        key = derates.miss_key(plan["cell"], plan["arc"], plan["edge"], corner.name)
        rows.append(misses.mark(row, plan, "sigma", key, own, ci, failures))
    print_rows(rows)
    failures += command.stale_rows(own, rows, "sigma check", "arc and edge",
                                   {derates.arc_prefix(plan["cell"], plan["arc"]) for plan in plans},
                                   misses.known_prefixes(BUILD, own))
    return misses.finish("sigma check", BUILD / "qa" / f"sigma_check_{corner.name}.json",
                         {"k": k, "comparisons": comparisons, "classes": figures, "kurtosis_limits": limit_record,
                          "rows": rows}, failures,
                         f"{comparisons} written POCV coefficients agree with the independent sigma run within "
                         f"the class bounds")


def main(argv=None):
    return command.main("osocvgen.qa.sigma_check", "sigma check", run,
                        (CheckError, SideFileError, derates.DerateError, montecarlo.MonteCarloError), argv)


if __name__ == "__main__":
    sys.exit(main())
