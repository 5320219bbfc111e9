# AOCV and POCV side files

import argparse
import json
import sys

from . import config as cfg
from . import derates, montecarlo
from .pending import PendingError
from .writers import aocv, liberty, pocv

BUILD = cfg.ROOT / "build"


def side_info(cell, corner, rows, arcs):
    seeds = sorted({row["seed"] for row in rows if row["run"] == "main"})
    counts = {edges[edge]["samples"] for edges in arcs.values() for edge in edges}
    if len(counts) != 1:
        raise derates.DerateError(f"{cell}: arcs hold different sample counts {sorted(counts)}")
    logic_result = json.loads((BUILD / "logic" / f"{cell}.json").read_text())
    return {"corner": corner.name, "library": corner.lib_name, "section": f"{corner.process}_mm",
            "source": f"build/montecarlo/{corner.name}/{cell}.csv", "samples": counts.pop(),
            "seeds": f"{seeds[0]} to {seeds[-1]}", "depths": list(range(1, montecarlo.DEPTHS + 1)),
            "arc_count": len(logic_result["arcs"]), "composed": any(montecarlo.composed(key) for key in arcs)}


def named(arcs):
    return {derates.describe(key): edges for key, edges in sorted(arcs.items())}


def held_back(cell, corner, arcs, listed):
    """Names of the cell's arcs that stand in the pending list as a miss. The lib_cell entries must cover
    every arc, so a cell with such an arc gets no side files until the miss is resolved."""
    return [derates.describe(arc) for arc in sorted(derates.left_out(cell, arcs, corner.name,
                                                                     listed or derates.no_misses()))]


def write_cell(cell, corner, config, samples_dir, out_dir, listed=None):
    """Derates of one cell from its samples file, written as its AOCV and POCV files."""
    rows, arcs = derates.derates_from_file(samples_dir / f"{cell}.csv", cell)
    info = side_info(cell, corner, rows, arcs)
    paths = [out_dir / kind / corner.name / f"{cell}.{kind}" for kind in ("aocv", "pocv")]
    missed = held_back(cell, corner, arcs, listed)
    if missed:
        for path in paths:
            path.unlink(missing_ok=True)
        print(f"  hold back the side files of {cell}: {', '.join(missed)} stand in the pending list", flush=True)
        return []
    cell_table = derates.cell_derates(arcs)
    digits, max_bytes = config["writer"]["digits"], config["writer"]["max_bytes"]
    for path, writer in zip(paths, (aocv, pocv)):
        size = writer.write(path, writer.render(cell, info, named(arcs), cell_table, digits), max_bytes)
        print(f"  write {path} ({size} bytes, {len(arcs)} arcs)", flush=True)
    return paths


def run(corner_name, config_path=None, pending=None):
    config = cfg.load(config_path)
    listed = derates.listed_misses(pending or cfg.ROOT / "signoff" / "pending", corner_name)
    corner = cfg.corner_by_name(config, corner_name)
    samples_dir = BUILD / "montecarlo" / corner.name
    montecarlo.skip_left_out(corner.name, BUILD, "ocv", pending, side_files=False)
    files = sorted(samples_dir.glob("*.csv"))
    if not files:
        raise montecarlo.MonteCarloError(f"no samples file in {samples_dir}")

    # drop side files of cells with no samples
    cells = [path.stem for path in files]
    for kind in ("aocv", "pocv"):
        for stale in sorted((BUILD / kind / corner.name).glob(f"*.{kind}")):
            if stale.stem not in cells:
                stale.unlink()
                print(f"  remove {stale}", flush=True)
    print(f"ocv: corner {corner.name}, {len(cells)} cells with samples", flush=True)
    for cell in cells:
        write_cell(cell, corner, config, samples_dir, BUILD, listed)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="osocvgen.ocv", description="Write AOCV and POCV files from samples.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--config", default=None)
    parser.add_argument("--pending", default=None)
    args = parser.parse_args(argv)
    try:
        run(args.corner, args.config, args.pending)
    except (cfg.ConfigError, montecarlo.MonteCarloError, derates.DerateError, liberty.WriterError,
            PendingError) as err:
        print(f"osocvgen.ocv: error: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
