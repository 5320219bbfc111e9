# osocvgen command line

import argparse
import sys
import time
from pathlib import Path

from . import config as cfg
from . import extract, kit, logic, netlist, nominal, pool
from .pending import PendingError, read_left_out
from .records import RecordError, release_commits
from .writers import liberty, verilog

BUILD = cfg.ROOT / "build"
LIB = cfg.ROOT / "lib"
PENDING = cfg.ROOT / "signoff" / "pending"


def chosen_cells(config, cells, sample):
    """The cells that this run characterises: the CI sample, the named cells, or every configured cell."""
    configured = config["library"]["cells"]
    if sample and cells:
        raise cfg.ConfigError("name cells or the CI sample, not both")
    chosen = cfg.ci_cells(config) if sample else list(cells or configured)
    unknown = sorted(set(chosen) - set(configured))
    if unknown:
        raise cfg.ConfigError(f"cells {', '.join(unknown)} are not in the configured list")
    return [cell for cell in configured if cell in chosen]


def listed_cells(corner, pending=None):
    """{cell: pending row} of the cells that the pending list holds as left out of the corner's library."""
    try:
        return read_left_out(pending or PENDING, corner.name)
    except PendingError as err:
        raise cfg.ConfigError(str(err)) from None


def released_cells(config, corner, chosen, lib_dir=None, pending=None):
    """{cell: committed Liberty file} of every configured cell that this run does not characterise and that is
    not listed as left out of the library. A cell with no committed file must be listed."""
    lib_dir, pending = lib_dir or LIB, pending or PENDING
    found, missing = {}, []
    left_out = listed_cells(corner, pending)
    for cell in config["library"]["cells"]:
        if cell in chosen or cell in left_out:
            continue
        path = Path(lib_dir) / corner.name / f"{cell}.lib"
        if path.exists():
            found[cell] = path
        else:
            missing.append(cell)
    if missing:
        raise cfg.ConfigError(f"{', '.join(missing)}: not characterised in this run, not committed under "
                              f"{Path(lib_dir) / corner.name} and not listed as left out in {pending}; "
                              "run make release")
    return found


def drop_stale(folder, keep, suffix):
    """Remove files of cells that this run did not make, so that a folder holds only this run's results."""
    for path in Path(folder).glob(f"*{suffix}"):
        if path.name[:-len(suffix)] not in keep:
            path.unlink()


def run(corner_name, cells, config_path=None, sample=False):
    config = cfg.load(config_path)
    corner = cfg.corner_by_name(config, corner_name)
    configured = config["library"]["cells"]
    chosen = chosen_cells(config, cells, sample)
    released = released_cells(config, corner, chosen)
    commits = release_commits(corner, released)
    started = time.time()

    # kit and logic of every configured cell, because the checks render every cell's decks
    print(f"kit: corner {corner.name}, {len(configured)} cells, {len(chosen)} to characterise", flush=True)
    prepared = kit.prepare(corner, configured, extracted=config["library"].get("extracted", []))
    header = prepared["liberty"]["header"]
    condition = header["operating_conditions"][header["default_operating_conditions"]]
    if abs(condition["voltage"] - corner.vdd) > 1e-9 or abs(condition["temperature"] - corner.temp) > 1e-9:
        raise cfg.ConfigError(f"corner {corner.name} ({corner.vdd} V, {corner.temp} C) differs from "
                              f"the shipped Liberty's operating condition {condition}")
    results = {}
    for cell in configured:
        results[cell] = logic.analyse(cell, prepared["liberty"]["cells"][cell], header, prepared["netlists"][cell],
                                      prepared["models"][cell], corner, BUILD / "logic")

    header_text = liberty.render_header(header, corner.lib_name, prepared["liberty"]["source"],
                                        config["writer"]["digits"])
    settings = config["verilog"]
    cells_dir = BUILD / "cells" / corner.name
    aside_dir = BUILD / "left_out" / corner.name
    listed = listed_cells(corner)
    drop_stale(cells_dir, [cell for cell in chosen if cell not in listed], ".lib")
    drop_stale(aside_dir, [cell for cell in chosen if cell in listed], ".lib")
    drop_stale(BUILD / "nominal" / corner.name, chosen, ".json")
    written, left_out = {}, {}
    for number, cell in enumerate(chosen, 1):
        print(f"cell {number}/{len(chosen)}: {cell}", flush=True)
        netlist = prepared["netlists"][cell]
        kit_cell = prepared["liberty"]["cells"][cell]
        models = prepared["models"][cell]
        logic_result = results[cell]
        area = kit.cell_area(cell)
        digits = config["writer"]["digits"]

        def size_of(data):
            body = liberty.render_cell(cell, data, logic_result, kit_cell, area, digits)
            return len((header_text + body + "}\n").encode())

        measured = nominal.characterise(cell, logic_result, prepared["liberty"], corner, netlist,
                                        models, config, BUILD / "nominal" / corner.name, size_of)
        path = (aside_dir if cell in listed else cells_dir) / f"{cell}.lib"
        reason = None
        if measured["misses"]:
            worst = nominal.worst_miss(measured["misses"])
            ratio = nominal.miss_ratio(worst)
            stopped = measured["refinement"][-1]["stopped"] or "the last round"
            reason = (f"{len(measured['misses'])} centre and boundary edge points miss the refine bound, worst "
                      f"{ratio:.2f} times it ({worst['arc']} {worst['table']} at slew {worst['point'][0]:.4g}, "
                      f"load {worst['point'][1]:.4g}); refinement stopped at {stopped}")
        else:
            body = liberty.render_cell(cell, measured, logic_result, kit_cell, area, digits)
            try:
                size = liberty.write_cell(path, header_text, body, config["writer"]["max_bytes"])
            except liberty.WriterError as err:
                reason = str(err)

        # drop the stale views of a cell left out
        if reason:
            left_out[cell] = reason
            print(f"  left out {cell}: {reason}", flush=True)
            for stale in (path, BUILD / "verilog" / f"{cell}.v"):
                stale.unlink(missing_ok=True)
            continue
        print(f"  write {path} ({size} bytes)", flush=True)

        # keep a listed cell out of the library and the Verilog models
        if cell in listed:
            print(f"  {cell} stays out of the library: {PENDING.name} lists {listed[cell]}", flush=True)
            continue
        written[cell] = path

    # every cell's Verilog model from the file that the library holds
    sources = {**written, **released}
    notes = {cell: "characterised in this run" for cell in written}
    for cell, path in released.items():
        notes[cell] = f"taken from {kit.kit_name(path)}, the release of commit {commits[cell]}"
        print(f"cell {cell}: {notes[cell]}", flush=True)
    drop_stale(BUILD / "verilog", sources, ".v")
    if corner.name == settings["corner"]:
        for cell in configured:
            if cell not in sources:
                continue
            model = BUILD / "verilog" / f"{cell}.v"
            size = verilog.write_cell(sources[cell], cell, model, kit.kit_name(sources[cell]), corner.name,
                                      settings["slew_ps"] * 1e-12, settings["load_ff"] * 1e-15,
                                      config["writer"]["digits"], config["writer"]["max_bytes"])
            print(f"  write {model} ({size} bytes)", flush=True)

    if left_out:
        print(f"left out of the library, to be listed in signoff/pending: {', '.join(left_out)}", flush=True)
    merged = BUILD / "lib" / f"{corner.lib_name}.lib"
    order = [cell for cell in configured if cell in sources]
    liberty.merge([sources[cell] for cell in order], merged, corner.lib_name, [notes[cell] for cell in order])
    print(f"merged {len(written)} cells made in this run and {len(released)} released cells into {merged} "
          f"in {time.time() - started:.1f} s", flush=True)
    return merged


def main(argv=None):
    parser = argparse.ArgumentParser(prog="osocvgen", description="Characterise cells in ngspice.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--config", default=None)
    parser.add_argument("--sample", action="store_true",
                        help="characterise the CI sample ([ci] cells) and take every other cell from lib/")
    parser.add_argument("cells", nargs="*",
                        help="cells to characterise, the others taken from lib/ (default: every configured cell)")
    args = parser.parse_args(argv)
    try:
        run(args.corner, args.cells, args.config, args.sample)
    except (cfg.ConfigError, extract.ExtractError, kit.KitError, netlist.NetlistError, logic.LogicError,
            nominal.NominalError, pool.SimError, liberty.WriterError, RecordError) as err:
        print(f"osocvgen: error: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
