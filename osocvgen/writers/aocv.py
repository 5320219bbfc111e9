# AOCV writer

from .liberty import environment, write_atomic

KINDS = ("late", "early")
EDGES = ("rise", "fall")


def render(cell, info, arcs, cell_table, digits=4):
    """AOCV text: the lib_cell tables, then every arc's tables as comment lines."""
    cell_tables = [{"edge": edge, "kind": kind, "values": cell_table[edge][kind]}
                   for edge in EDGES for kind in KINDS]
    arc_rows = [{"name": name, "tables": [{"edge": edge, "kind": kind, "values": edges[edge][kind]}
                                          for edge in EDGES if edge in edges for kind in KINDS]}
                for name, edges in arcs.items()]
    return environment(digits).get_template("cell.aocv.j2").render(
        cell=cell, cell_tables=cell_tables, arcs=arc_rows, **info)


def write(path, text, max_bytes):
    return write_atomic(path, text, max_bytes)
