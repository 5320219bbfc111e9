# Liberty writer

import os
import re
from pathlib import Path

from jinja2 import Environment, FileSystemLoader, StrictUndefined

from .. import __version__
from ..nominal import TABLES

TEMPLATES = Path(__file__).resolve().parent.parent / "templates"
THRESHOLDS = [
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
]
BEGIN = "/* begin cell %s */"
END = "/* end cell %s */"


class WriterError(Exception):
    pass


def number(value, digits=4):
    text = f"{float(value):.{digits}g}"
    return "0" if text == "-0" else text


def environment(digits):
    env = Environment(loader=FileSystemLoader(str(TEMPLATES)), undefined=StrictUndefined,
                      trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)
    env.filters["num"] = lambda v: number(v, digits)
    env.filters["nums"] = lambda values: ", ".join(number(v, digits) for v in values)
    env.filters["num7"] = lambda v: number(v, 7)
    env.filters["nums7"] = lambda values: ", ".join(number(v, 7) for v in values)
    return env


def when_text(whens):
    if len(whens) == 1:
        return whens[0]
    return " | ".join(f"({w})" for w in whens)


def sdf_cond_text(states):
    terms = [" && ".join(f"{pin} == 1'b{bit}" for pin, bit in state.items()) for state in states]
    if len(terms) == 1:
        return terms[0]
    return " || ".join(f"({t})" for t in terms)


def template_name(cell, pin):
    return f"{cell.replace('sky130_fd_sc_hd__', 'hd_')}_{pin}"


def grid_key(grid):
    return tuple(grid["index_1"]), tuple(grid["index_2"])


def table_grid(group, table, kit):
    """A group's grid of one table: its own where it was refined, else the pin's kit grid."""
    return group.get("grids", {}).get(table, kit)


def table_templates(cell, nominal, outputs):
    """A named template for every grid that a table of the cell is written on, in order of first use.

    A pin's kit grid takes the pin's template name, and each refined grid that name and a number, so
    that every table with the same grid shares one template. Table-level index lines are never
    written, because ABC's Liberty reader asserts on an index longer than its template's.
    """
    names, templates = {}, []
    for out in outputs:
        base = template_name(cell, out)
        kit = nominal["kit_grids"][out]
        refined = 0
        for group in nominal["groups"]:
            if group["output"] != out:
                continue
            for table in TABLES:
                if table not in group["tables"]:
                    continue
                grid = table_grid(group, table, kit)
                key = grid_key(grid)
                if key in names:
                    continue
                if key == grid_key(kit):
                    names[key] = base
                else:
                    refined += 1
                    names[key] = f"{base}_{refined}"
                templates.append({"name": names[key], "index_1": list(grid["index_1"]),
                                  "index_2": list(grid["index_2"])})
    return names, templates


def write_atomic(path, text, max_bytes):
    size = len(text.encode())
    if size > max_bytes:
        raise WriterError(f"{path}: {size} bytes is over the {max_bytes}-byte limit, not written")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(path.name + ".tmp")
    tmp.write_text(text, encoding="utf-8")
    os.replace(tmp, path)
    return size


def render_header(header, library, source, digits=4):
    return environment(digits).get_template("liberty_header.lib.j2").render(
        h=header, library=library, source=source, version=__version__, thresholds=THRESHOLDS)


def render_cell(cell, nominal, logic_result, kit_cell, area, digits=4):
    pg_pins = kit_cell["pg_pins"]
    power = [n for n, p in pg_pins.items() if p["pg_type"] == "primary_power"]
    ground = [n for n, p in pg_pins.items() if p["pg_type"] == "primary_ground"]
    if len(power) != 1 or len(ground) != 1:
        raise WriterError(f"{cell}: needs one primary power and one primary ground pg_pin")
    inputs = []
    for pin in logic_result["inputs"]:
        cap = nominal["capacitance"][pin]
        inputs.append({"name": pin, "capacitance": cap["capacitance"], "rise": cap["rise"], "fall": cap["fall"]})
    names, templates = table_templates(cell, nominal, logic_result["outputs"])
    kit_grids = nominal["kit_grids"]
    outputs = []
    for out in logic_result["outputs"]:
        groups = []
        for group in nominal["groups"]:
            if group["output"] != out:
                continue
            kind = group.get("type", "combinational")
            state_given = any(group["states"]) and kind == "combinational"
            tables = {}
            for table in TABLES:
                if table in group["tables"]:
                    grid = table_grid(group, table, kit_grids[out])
                    rows = group["tables"][table]
                    if len(rows) != len(grid["index_1"]) or any(len(row) != len(grid["index_2"]) for row in rows):
                        raise WriterError(f"{cell}: {group['pin']}->{out} {table} has {len(rows)} rows that do not "
                                          f"fit its {len(grid['index_1'])} x {len(grid['index_2'])} grid")
                    tables[table] = {"template": names[grid_key(grid)], "values": rows}
            groups.append({
                "pin": group["pin"], "sense": group["sense"], "type": kind, "tables": tables,
                "when": when_text(group["whens"]) if state_given else "",
                "sdf_cond": sdf_cond_text(group["states"]) if state_given else "",
            })
        pin = {"name": out, "function": logic_result["functions"][out], "groups": groups,
               "three_state": logic_result.get("three_state", {}).get(out, "")}
        if pin["three_state"]:
            cap = nominal["capacitance"][out]
            pin.update(capacitance=cap["capacitance"], rise=cap["rise"], fall=cap["fall"])
        outputs.append(pin)
    body = environment(digits).get_template("liberty_cell.lib.j2").render(
        cell=cell, area=area, pg_pins=pg_pins, power_pin=power[0], ground_pin=ground[0],
        inputs=inputs, outputs=outputs, templates=templates)
    return f"  {BEGIN % cell}\n{body}  {END % cell}\n"


def write_cell(path, header_text, body, max_bytes):
    return write_atomic(path, header_text + body + "}\n", max_bytes)


def merge(paths, out_path, library, notes=None):
    """One library from per-cell files that share one header. notes, where given, holds one line for each
    file, written as a comment above its cell."""
    notes = list(notes) if notes is not None else [None] * len(paths)
    if len(notes) != len(paths):
        raise WriterError(f"{len(notes)} notes for {len(paths)} cell files")
    header, bodies, names = None, [], set()
    for path, note in zip(paths, notes):
        text = Path(path).read_text()
        match = re.search(r"^  /\* begin cell (\S+) \*/$", text, re.M)
        end = re.search(r"^  /\* end cell (\S+) \*/$", text, re.M)
        if not match or not end or match.group(1) != end.group(1):
            raise WriterError(f"{path} is not a per-cell Liberty file of this writer")
        if match.group(1) in names:
            raise WriterError(f"{path}: cell {match.group(1)} is merged twice")
        names.add(match.group(1))
        head = text[:match.start()]
        if header is None:
            header = head
        elif head != header:
            raise WriterError(f"{path} has another header than {paths[0]}")
        if note is not None:
            if "*/" in note or "\n" in note or not note.strip():
                raise WriterError(f"{path}: the note {note!r} cannot stand in a comment line")
            bodies.append(f"  /* {match.group(1)}: {note} */\n")
        bodies.append(text[match.start():end.end()] + "\n")
    if header is None:
        raise WriterError("no per-cell Liberty file to merge")
    header = re.sub(r'library \("[^"]*"\)', f'library ("{library}")', header, count=1)
    return write_atomic(out_path, header + "".join(bodies) + "}\n", float("inf"))
