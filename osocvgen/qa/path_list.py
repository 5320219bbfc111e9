# Chain list of the path check

import argparse
import math
import sys

from .. import config as cfg
from . import paths

# a final load above this needs tens of nanoseconds to settle in the deck, so such a last interval is left
# to a cell with a lighter load index
HEAVY_LOAD_PF = 0.5


def stage_items(groups, cells):
    """Every written side state as a stage, taken from the cells in turn so that neighbours differ."""
    queues = []
    for cell in cells:
        items = []
        for group in groups[cell]["groups"]:
            if group["type"] != "combinational":
                continue
            for state in group["states"]:
                items.append({"cell": cell, "input": group["pin"], "output": group["output"], "sides": state,
                              "group": group})
        queues.append(items)
    ordered = []
    while any(queues):
        for queue in queues:
            if queue:
                ordered.append(queue.pop(0))
    return ordered


def pick(group, axis, name, scale_to_unit):
    """A value strictly inside the named interval class of both delay tables, rounded to three digits."""
    indexes = [group["tables"][table][axis] for table in ("cell_rise", "cell_fall")]
    low, high = {"first": (max(i[0] for i in indexes), min(i[1] for i in indexes)),
                 "last": (max(i[-2] for i in indexes), min(i[-1] for i in indexes)),
                 "middle": (None, None)}[name]
    candidates = [math.sqrt(low * high)] if low is not None and low < high else []
    for index in indexes:
        middle = (len(index) - 2) / 2.0
        for number in sorted(range(len(index) - 1), key=lambda n: abs(n - middle)):
            candidates.append(math.sqrt(index[number] * index[number + 1]))
    for value in candidates:
        rounded = float(f"{value * scale_to_unit:.3g}")
        if paths.table_class(group, axis, rounded / scale_to_unit) == name:
            return rounded
    return None


def make_list(groups, cells):
    items = stage_items(groups, cells)
    count = max(len(cells), math.ceil(len(items) / paths.STAGES))
    chains = [[None] * paths.STAGES for _ in range(count)]

    # each cell a middle stage once, then the other states in turn
    for number, cell in enumerate(cells):
        first = next(item for item in items if item["cell"] == cell)
        chains[number][1] = first
        items.remove(first)
    spare = iter(items + stage_items(groups, cells))
    for chain in chains:
        for slot in range(paths.STAGES):
            if chain[slot] is None:
                chain[slot] = next(spare)

    listed = []
    for number, chain in enumerate(chains):
        slew_class = paths.CLASSES[number % 3]
        load_class = paths.CLASSES[(number + 1) % 3]
        last = chain[-1]["group"]
        if load_class == "last" and last["tables"]["cell_rise"][1][-2] > HEAVY_LOAD_PF:
            load_class = "middle"
        first_scale = groups[chain[0]["cell"]]
        last_scale = groups[chain[-1]["cell"]]
        slew = pick(chain[0]["group"], 0, slew_class, first_scale["time_scale"] / 1e-12)
        load = pick(last, 1, load_class, last_scale["cap_scale"] / 1e-15)
        if slew is None or load is None:
            raise paths.PathError(f"chain {number + 1}: no {slew_class} slew or {load_class} load lies inside "
                                  f"both delay tables")
        listed.append({"name": f"path{number + 1:02d}", "input_slew_ps": slew, "load_ff": load,
                       "stages": [{key: item[key] for key in ("cell", "input", "output", "sides")}
                                  for item in chain]})
    return listed


def toml_text(listed, left_out=()):
    lines = ["# Three-stage chains of the path check (python -m osocvgen.qa.paths), generated from the written",
             "# tt Liberty by python -m osocvgen.qa.path_list. Each stage is cell, input pin, output pin and",
             "# the level of every side input. Input slew in ps at stage 1, final load in fF on stage 3."]
    lines += [f"# {cell} is left out of the library (signoff/pending) and is at no stage." for cell in left_out]
    for path in listed:
        lines += ["", "[[path]]", f'name = "{path["name"]}"', f"input_slew_ps = {path['input_slew_ps']:g}",
                  f"load_ff = {path['load_ff']:g}", "stages = ["]
        for stage in path["stages"]:
            sides = ", ".join(f"{pin} = {bit}" for pin, bit in sorted(stage["sides"].items()))
            lines.append(f'  {{cell = "{stage["cell"]}", input = "{stage["input"]}", '
                         f'output = "{stage["output"]}", sides = {{{sides}}}}},')
        lines.append("]")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="osocvgen.qa.path_list")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)
    config = cfg.load()
    corner = cfg.corner_by_name(config, args.corner)

    # the list goes to stdout, so the skipped cells are reported on stderr
    try:
        cells, left_out = paths.library_cells(config, corner.name, stream=sys.stderr)
        groups = paths.read_groups(paths.merged_library(corner), cells)
        listed = make_list(groups, cells)
    except paths.PathError as err:
        print(f"path list: error: {err}", file=sys.stderr)
        return 1
    sys.stdout.write(toml_text(listed, sorted(left_out)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
