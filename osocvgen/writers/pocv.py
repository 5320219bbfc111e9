# POCV writer

from .liberty import environment, write_atomic

EDGES = ("rise", "fall")


def render(cell, info, arcs, cell_table, digits=4):
    """POCV text: one lib_cell coefficient per edge, then every arc's coefficients as comment lines."""
    cell_entries = [{"edge": edge, "value": cell_table[edge]["coefficient"]} for edge in EDGES]
    arc_rows = [{"name": name, "entries": [{"edge": edge, "value": edges[edge]["coefficient"]}
                                           for edge in EDGES if edge in edges]}
                for name, edges in arcs.items()]
    return environment(digits).get_template("cell.pocv.j2").render(
        cell=cell, cell_entries=cell_entries, arcs=arc_rows, **info)


def write(path, text, max_bytes):
    return write_atomic(path, text, max_bytes)
