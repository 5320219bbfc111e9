# Derate plots

import argparse
import sys

from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from .. import config as cfg
from .. import derates, montecarlo
from .montecarlo_report import ReportError, run_text

BUILD = cfg.ROOT / "build"
COMMAND = "python -m osocvgen.qa.plots"
COLOURS = {"rise": "tab:red", "fall": "tab:blue"}
STYLES = {"late": "-", "early": "--"}


class PlotError(Exception):
    pass


def plot_name(corner, cell, arc):
    """derate-CORNER-CELL-PIN-OUTPUT[-TERM...][-KIND].png, with !X written as notX."""
    pin, output, when, kind = montecarlo.split_key(arc)
    terms = [term for term in when.split("&") if term]
    terms = ["not" + term[1:] if term.startswith("!") else term for term in terms]
    kinds = [] if kind == "combinational" else [kind.replace("three_state_", "")]
    return "-".join(["derate", corner, cell, pin, output, *terms, *kinds]) + ".png"


def draw(path, title, note, edges):
    depths = list(range(1, montecarlo.DEPTHS + 1))
    figure = Figure(figsize=(6.4, 4.4))
    canvas = FigureCanvasAgg(figure)
    axes = figure.add_subplot()
    for edge in [edge for edge in ("rise", "fall") if edge in edges]:
        for side in ("late", "early"):
            axes.plot(depths, edges[edge][side], STYLES[side], color=COLOURS[edge], marker="o", markersize=4,
                      label=f"{side} {edge}")
    axes.axhline(1.0, color="grey", linewidth=0.8)
    axes.set_xticks(depths)
    axes.set_xlabel("depth (stages from the driver's output)")
    axes.set_ylabel("derate")
    axes.set_title(title, fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(ncol=2, fontsize=8)
    figure.text(0.01, 0.01, note, fontsize=7, color="dimgrey")
    figure.tight_layout(rect=(0.0, 0.07, 1.0, 1.0))
    canvas.print_png(path)


def run(corner_name, config_path=None):
    config = cfg.load(config_path)
    corner = cfg.corner_by_name(config, corner_name)
    samples_dir = BUILD / "montecarlo" / corner.name
    if not samples_dir.is_dir():
        raise PlotError(f"samples directory {samples_dir} not found")
    files = sorted(samples_dir.glob("*.csv"))
    if not files:
        raise PlotError(f"no samples file in {samples_dir}")
    run = run_text()

    # derates of every arc
    plans = []
    for path in files:
        _, arcs = derates.derates_from_file(path, path.stem)
        for arc, edges in sorted(arcs.items()):
            plans.append((path.stem, arc, edges))
    names = [plot_name(corner.name, cell, arc) for cell, arc, _ in plans]
    if len(set(names)) != len(names):
        raise PlotError("two arcs give the same plot name")

    # one figure per arc
    out = BUILD / "plots"
    out.mkdir(parents=True, exist_ok=True)
    print(f"plots: {len(plans)} arcs from {len(files)} samples files in {samples_dir}", flush=True)
    for (cell, arc, edges), name in zip(plans, names):
        samples = " and ".join(sorted({f"{table['samples']} samples, seeds {table['seeds'][0]} to {table['seeds'][1]}"
                                       for table in edges.values()}))
        note = (f"{COMMAND} --corner {corner.name} on {run}, {samples}.\n"
                f"Late (mean + 3 sigma) / mean, early (mean - 3 sigma) / mean. Rise and fall name the output "
                f"edge of the first measured stage.")
        draw(out / name, f"{cell} {derates.describe(arc)} at {corner.name}", note, edges)
        print(f"  write {out / name}", flush=True)
    return [out / name for name in names]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="osocvgen.qa.plots", description="Derate against depth, one PNG per arc.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--config", default=None)
    args = parser.parse_args(argv)
    try:
        written = run(args.corner, args.config)
    except (PlotError, ReportError, cfg.ConfigError, derates.DerateError, montecarlo.MonteCarloError, OSError) as err:
        print(f"plots: error: {err}", file=sys.stderr)
        return 1
    print(f"plots: {len(written)} files written", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
