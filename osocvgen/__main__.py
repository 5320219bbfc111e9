# osocvgen command line

import argparse
import sys
import time

from . import config as cfg
from . import kit, logic, nominal, pool
from .writers import liberty

BUILD = cfg.ROOT / "build"


def run(corner_name, cells, config_path=None):
    config = cfg.load(config_path)
    corner = cfg.corner_by_name(config, corner_name)
    cells = cells or config["library"]["cells"]
    started = time.time()

    print(f"kit: corner {corner.name}, {len(cells)} cells", flush=True)
    prepared = kit.prepare(corner, cells)
    header = prepared["liberty"]["header"]
    condition = header["operating_conditions"][header["default_operating_conditions"]]
    if abs(condition["voltage"] - corner.vdd) > 1e-9 or abs(condition["temperature"] - corner.temp) > 1e-9:
        raise cfg.ConfigError(f"corner {corner.name} ({corner.vdd} V, {corner.temp} C) differs from "
                              f"the shipped Liberty's operating condition {condition}")

    header_text = liberty.render_header(header, corner.lib_name, prepared["liberty"]["source"],
                                        config["writer"]["digits"])
    written, left_out = [], {}
    for number, cell in enumerate(cells, 1):
        print(f"cell {number}/{len(cells)}: {cell}", flush=True)
        netlist = prepared["netlists"][cell]
        kit_cell = prepared["liberty"]["cells"][cell]
        logic_result = logic.analyse(cell, kit_cell, header, netlist, prepared["models"], corner,
                                     BUILD / "logic")
        measured = nominal.characterise(cell, logic_result, prepared["liberty"], corner, netlist,
                                        prepared["models"], config, BUILD / "nominal" / corner.name)
        if measured["misses"]:
            worst = max(measured["misses"], key=lambda m: abs(m["table_value"] - m["simulated"]) / m["bound"])
            left_out[cell] = (f"{len(measured['misses'])} centre points miss the refine bound after refinement, "
                              f"worst {worst['arc']} {worst['table']} at {worst['centre']}")
            print(f"  left out {cell}: {left_out[cell]}", flush=True)
            continue
        body = liberty.render_cell(cell, measured, logic_result, kit_cell, kit.cell_area(cell),
                                   config["writer"]["digits"])
        path = BUILD / "cells" / corner.name / f"{cell}.lib"
        try:
            size = liberty.write_cell(path, header_text, body, config["writer"]["max_bytes"])
        except liberty.WriterError as err:
            left_out[cell] = str(err)
            print(f"  left out {cell}: {err}", flush=True)
            continue
        print(f"  write {path} ({size} bytes)", flush=True)
        written.append(path)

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
    except (cfg.ConfigError, kit.KitError, logic.LogicError, nominal.NominalError,
            pool.SimError, liberty.WriterError) as err:
        print(f"osocvgen: error: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
