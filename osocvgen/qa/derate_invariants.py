# Derate invariant check

import sys

from .. import config as cfg
from .. import montecarlo
from . import command
from .side_files import SideFileError, read_aocv

BUILD = cfg.ROOT / "build"


class CheckError(Exception):
    pass


def violations(name, edge, kind, values):
    """Depths where a late derate is below 1 or an early derate above 1."""
    found = []
    for depth, value in enumerate(values, 1):
        if (kind == "late" and value < 1.0) or (kind == "early" and value > 1.0):
            found.append(f"{name} {edge} {kind} at depth {depth} is {value:g}")
    return found


def check_file(path):
    data = read_aocv(path)
    found = []
    for (edge, kind), values in data["cell"].items():
        found += violations(f"{path.stem} lib_cell", edge, kind, values)
    for (arc, edge, kind), values in data["arcs"].items():
        found += violations(f"{path.stem} {arc}", edge, kind, values)
    tables = len(data["cell"]) + len(data["arcs"])
    lates = [v for (_, kind), values in data["cell"].items() if kind == "late" for v in values]
    earlies = [v for (_, kind), values in data["cell"].items() if kind == "early" for v in values]
    return found, tables, min(lates, default=None), max(earlies, default=None)


def run(corner_name, config_path=None, pending=None):
    config = cfg.load(config_path)
    corner = cfg.corner_by_name(config, corner_name)
    montecarlo.skip_left_out(corner.name, BUILD, "derate invariants", pending)
    files = sorted((BUILD / "aocv" / corner.name).glob("*.aocv"))
    if not files:
        raise CheckError(f"no AOCV file in build/aocv/{corner.name}")
    failed = []
    print("| cell | tables | least late | greatest early | verdict |")
    print("|---|---|---|---|---|")
    for path in files:
        found, tables, least_late, greatest_early = check_file(path)
        if least_late is None or greatest_early is None:
            raise CheckError(f"{path} lacks a late or an early lib_cell table")
        failed += found
        print(f"| {path.stem} | {tables} | {least_late:.4g} | {greatest_early:.4g} | "
              f"{'FAIL' if found else 'pass'} |", flush=True)
    for line in failed:
        print(f"derate invariants: {line}", flush=True)
    if failed:
        print(f"derate invariants: FAILED, {len(failed)} entries with late below 1 or early above 1 "
              f"in {len(files)} AOCV files", flush=True)
        return False
    print(f"derate invariants: {len(files)} AOCV files, every late derate at least 1 and every early one at most 1",
          flush=True)
    return True


def main(argv=None):
    return command.main("osocvgen.qa.derate_invariants", "derate invariants", run,
                        (CheckError, SideFileError, montecarlo.MonteCarloError), argv)


if __name__ == "__main__":
    sys.exit(main())
