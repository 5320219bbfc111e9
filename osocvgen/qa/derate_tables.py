# Derate table check

import math
import sys

from .. import config as cfg
from .. import derates, montecarlo, ocv
from . import command
from .side_files import SideFileError, read_aocv, read_pocv

BUILD = cfg.ROOT / "build"


class CheckError(Exception):
    pass


def half_unit(value, digits):
    """Half a unit in the last place of a value written with this many significant digits."""
    if value == 0.0:
        return 0.5 * 10.0 ** (-digits)
    return 0.5 * 10.0 ** (math.floor(math.log10(abs(value))) - digits + 1)


def compare(label, written, recomputed, digits):
    """A failure text when the written value is not the recomputed one rounded, else None."""
    if written is None:
        return f"{label}: not written"
    if abs(written - recomputed) > half_unit(recomputed, digits) * (1.0 + 1e-9):
        return f"{label}: written {written:g}, recomputed {recomputed:.6g}"
    return None


def expected(arcs):
    """Every entry the side files of a cell must hold, from the derates recomputed from its samples file."""
    table = derates.cell_derates(arcs)
    aocv_cell = {(edge, kind): table[edge][kind] for edge in ("rise", "fall") for kind in ("late", "early")}
    aocv_arcs = {(arc, edge, kind): edges[edge][kind]
                 for arc, edges in arcs.items() for edge in edges for kind in ("late", "early")}
    pocv_cell = {edge: table[edge]["coefficient"] for edge in ("rise", "fall")}
    pocv_arcs = {(arc, edge): edges[edge]["coefficient"] for arc, edges in arcs.items() for edge in edges}
    return aocv_cell, aocv_arcs, pocv_cell, pocv_arcs


def _tables(label, written, wanted, digits):
    """Failures of one group of tables: each key on both sides and each depth within the rounding."""
    failures = [f"{label} {key}: written, but the samples give no such table" for key in sorted(set(written) - set(wanted))]
    entries = 0
    for key, values in sorted(wanted.items()):
        got = written.get(key)
        if got is None:
            failures.append(f"{label} {key}: not written")
            continue
        if isinstance(values, list):
            if len(got) != len(values):
                failures.append(f"{label} {key}: {len(got)} depths written, {len(values)} recomputed")
                continue
            for depth, (value, target) in enumerate(zip(got, values), 1):
                entries += 1
                failures.append(compare(f"{label} {key} depth {depth}", value, target, digits))
        else:
            entries += 1
            failures.append(compare(f"{label} {key}", got, values, digits))
    return [f for f in failures if f], entries


def check_cell(cell, corner, digits, listed):
    aocv_path = BUILD / "aocv" / corner.name / f"{cell}.aocv"
    pocv_path = BUILD / "pocv" / corner.name / f"{cell}.pocv"
    _, arcs = derates.derates_from_file(BUILD / "montecarlo" / corner.name / f"{cell}.csv", cell)
    if ocv.held_back(cell, corner, arcs, listed):
        return [f"{path}: written, though a pending row holds the cell back"
                for path in (aocv_path, pocv_path) if path.exists()], 0
    aocv, pocv = read_aocv(aocv_path), read_pocv(pocv_path)
    aocv_cell, aocv_arcs, pocv_cell, pocv_arcs = expected(arcs)
    failures = []
    depths = list(range(1, montecarlo.DEPTHS + 1))
    if aocv["depths"] != depths:
        failures.append(f"{aocv_path.name}: depths {aocv['depths']} are not {depths}")
    spec = f"{corner.lib_name}/{cell}"
    for path, data in ((aocv_path, aocv), (pocv_path, pocv)):
        if data["specs"] != {spec}:
            failures.append(f"{path.name}: object_spec {sorted(data['specs'])} is not {spec}")
    counted = 0
    for label, written, wanted in ((f"{cell} AOCV lib_cell", aocv["cell"], aocv_cell),
                                   (f"{cell} AOCV arc", aocv["arcs"], aocv_arcs),
                                   (f"{cell} POCV lib_cell", pocv["cell"], pocv_cell),
                                   (f"{cell} POCV arc", pocv["arcs"], pocv_arcs)):
        found, entries = _tables(label, written, wanted, digits)
        failures += found
        counted += entries
    return failures, counted


def run(corner_name, config_path=None, pending=None):
    config = cfg.load(config_path)
    corner = cfg.corner_by_name(config, corner_name)
    digits = config["writer"]["digits"]
    montecarlo.skip_left_out(corner.name, BUILD, "derate tables", pending)
    samples = sorted((BUILD / "montecarlo" / corner.name).glob("*.csv"))
    if not samples:
        raise CheckError(f"no samples file in build/montecarlo/{corner.name}")
    cells = [path.stem for path in samples]
    listed = derates.listed_misses(pending or cfg.ROOT / "signoff" / "pending", corner.name)
    failures = []

    # side files with no samples behind them
    for kind in ("aocv", "pocv"):
        for path in sorted((BUILD / kind / corner.name).glob(f"*.{kind}")):
            if path.stem not in cells:
                failures.append(f"{path}: no samples file build/montecarlo/{corner.name}/{path.stem}.csv")

    print("| cell | entries | failures |")
    print("|---|---|---|")
    for cell in cells:
        found, entries = check_cell(cell, corner, digits, listed)
        failures += found
        print(f"| {cell} | {entries} | {len(found)} |", flush=True)
    for line in failures:
        print(f"derate tables: {line}", flush=True)
    if failures:
        print(f"derate tables: FAILED, {len(failures)} written entries differ from the recomputed derates",
              flush=True)
        return False
    print(f"derate tables: {len(cells)} cells, every written entry equals the one recomputed from the samples "
          f"to {digits} digits", flush=True)
    return True


def main(argv=None):
    return command.main("osocvgen.qa.derate_tables", "derate tables", run,
                        (CheckError, SideFileError, derates.DerateError, montecarlo.MonteCarloError), argv)


if __name__ == "__main__":
    sys.exit(main())
