# osocvgen command line

import argparse
import sys
import time

from . import config as cfg
from . import extract, kit, logic, netlist, nominal, pool
from .writers import liberty, verilog

BUILD = cfg.ROOT / "build"


def run(corner_name, cells, config_path=None):
    config = cfg.load(config_path)
    corner = cfg.corner_by_name(config, corner_name)
    cells = cells or config["library"]["cells"]
    started = time.time()

    print(f"kit: corner {corner.name}, {len(cells)} cells", flush=True)
    prepared = kit.prepare(corner, cells, extracted=config["library"].get("extracted", []))
    header = prepared["liberty"]["header"]
    condition = header["operating_conditions"][header["default_operating_conditions"]]
    if abs(condition["voltage"] - corner.vdd) > 1e-9 or abs(condition["temperature"] - corner.temp) > 1e-9:
        raise cfg.ConfigError(f"corner {corner.name} ({corner.vdd} V, {corner.temp} C) differs from "
                              f"the shipped Liberty's operating condition {condition}")

    header_text = liberty.render_header(header, corner.lib_name, prepared["liberty"]["source"],
                                        config["writer"]["digits"])
    settings = config["verilog"]
    written, left_out = [], {}
    for number, cell in enumerate(cells, 1):
        print(f"cell {number}/{len(cells)}: {cell}", flush=True)
        netlist = prepared["netlists"][cell]
        kit_cell = prepared["liberty"]["cells"][cell]
        models = prepared["models"][cell]
        logic_result = logic.analyse(cell, kit_cell, header, netlist, models, corner,
                                     BUILD / "logic")
        area = kit.cell_area(cell)
        digits = config["writer"]["digits"]

        def size_of(data):
            body = liberty.render_cell(cell, data, logic_result, kit_cell, area, digits)
            return len((header_text + body + "}\n").encode())

        measured = nominal.characterise(cell, logic_result, prepared["liberty"], corner, netlist,
                                        models, config, BUILD / "nominal" / corner.name, size_of)
        path = BUILD / "cells" / corner.name / f"{cell}.lib"
        model = BUILD / "verilog" / f"{cell}.v"
        reason = None
        if measured["misses"]:
            worst = nominal.worst_miss(measured["misses"])
            ratio = nominal.miss_ratio(worst)
            stopped = measured["refinement"][-1]["stopped"] or "the last round"
            reason = (f"{len(measured['misses'])} centre points miss the refine bound, worst {ratio:.2f} times it "
                      f"({worst['arc']} {worst['table']} at slew {worst['centre'][0]:.4g}, "
                      f"load {worst['centre'][1]:.4g}); refinement stopped at {stopped}")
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
            for stale in (path, model):
                stale.unlink(missing_ok=True)
            continue
        print(f"  write {path} ({size} bytes)", flush=True)
        written.append(path)

        if corner.name == settings["corner"]:
            size = verilog.write_cell(path, cell, model, kit.kit_name(path), corner.name,
                                      settings["slew_ps"] * 1e-12, settings["load_ff"] * 1e-15,
                                      config["writer"]["digits"], config["writer"]["max_bytes"])
            print(f"  write {model} ({size} bytes)", flush=True)

    if left_out:
        print(f"left out of the library, to be listed in signoff/pending: {', '.join(left_out)}", flush=True)
    merged = BUILD / "lib" / f"{corner.lib_name}.lib"
    liberty.merge(written, merged, corner.lib_name)
    print(f"merged {len(written)} cells into {merged} "
          f"in {time.time() - started:.1f} s", flush=True)
    return merged


def main(argv=None):
    parser = argparse.ArgumentParser(prog="osocvgen", description="Characterise cells in ngspice.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--config", default=None)
    parser.add_argument("cells", nargs="*", help="cells to characterise (default: the configured list)")
    args = parser.parse_args(argv)
    try:
        run(args.corner, args.cells, args.config)
    except (cfg.ConfigError, extract.ExtractError, kit.KitError, netlist.NetlistError, logic.LogicError,
            nominal.NominalError, pool.SimError, liberty.WriterError) as err:
        print(f"osocvgen: error: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
