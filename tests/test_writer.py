# Liberty writer tests

import itertools
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from osocvgen import config as cfg
from osocvgen import kit, logic
from osocvgen.nominal import TABLES
from osocvgen.writers import liberty

CASES = Path(__file__).resolve().parent / "cases"
LIMIT = 50000
KIT_CELL = {"pg_pins": {"VPWR": {"pg_type": "primary_power", "voltage_name": "VPWR"},
                        "VGND": {"pg_type": "primary_ground", "voltage_name": "VGND"},
                        "VPB": {"pg_type": "nwell", "voltage_name": "VPB"},
                        "VNB": {"pg_type": "pwell", "voltage_name": "VNB"}}}


def test_write_at_the_limit(tmp_path):
    print("writer: a file of exactly 50000 bytes is written, one byte more is refused")
    path = tmp_path / "cell.lib"
    text = "/* " + "x" * (LIMIT - 7) + " */\n"
    assert len(text.encode()) == LIMIT
    assert liberty.write_atomic(path, text, LIMIT) == LIMIT
    with pytest.raises(liberty.WriterError, match="50001 bytes is over the 50000-byte limit"):
        liberty.write_atomic(path, text + "\n", LIMIT)
    assert path.read_text() == text


def test_write_limit_against_length(tmp_path):
    print("writer: max_bytes one below the length is refused, equal to it is written")
    path = tmp_path / "cell.lib"
    text = "library (\"tiny\") {\n  /* one cell */\n}\n"
    size = len(text.encode())
    with pytest.raises(liberty.WriterError):
        liberty.write_atomic(path, text, size - 1)
    assert not path.exists()
    assert liberty.write_atomic(path, text, size) == size
    assert path.read_text() == text


def test_refused_write_keeps_the_previous_file(tmp_path):
    print("writer: a refused write leaves the previous file byte-identical")
    path = tmp_path / "cell.lib"
    liberty.write_atomic(path, "old contents\n", LIMIT)
    before = path.read_bytes()
    with pytest.raises(liberty.WriterError):
        liberty.write_atomic(path, "y" * (LIMIT + 1), LIMIT)
    assert path.read_bytes() == before
    assert [p.name for p in tmp_path.iterdir()] == ["cell.lib"]


def tiny_cell(name, kit_cell):
    grid = {"index_1": [0.01, 1.5], "index_2": [0.0005, 0.1]}
    nominal = {
        "capacitance": {"A": {"capacitance": 0.0024, "rise": 0.0023, "fall": 0.0024}},
        "kit_grids": {"Y": grid},
        "groups": [{"pin": "A", "output": "Y", "sense": "negative_unate", "states": [{}], "whens": [""],
                    "tables": {table: [[0.02, 0.3], [0.2, 0.6]] for table in TABLES}}],
    }
    logic_result = {"inputs": ["A"], "outputs": ["Y"], "functions": {"Y": "(!A)"}}
    return liberty.render_cell(name, nominal, logic_result, kit_cell, 3.7536)


@pytest.fixture
def cell_files(tmp_path):
    corner = cfg.Corner("tt", "tt", "tiny_kit.lib", 1.8, 25.0)
    data = kit.read_kit_liberty(corner, ["tiny_inv"], kit_dir=tmp_path / "kit",
                                liberty_path=CASES / "tiny_kit.lib")
    header_text = liberty.render_header(data["header"], "tiny__tt_025C_1v80", data["source"])
    paths = []
    for name in ("tiny_inv", "tiny_inv_2"):
        path = tmp_path / "cells" / f"{name}.lib"
        liberty.write_cell(path, header_text, tiny_cell(name, data["cells"]["tiny_inv"]), LIMIT)
        paths.append(path)
    return data, paths


def test_merge_writes_one_library(tmp_path, cell_files):
    print("writer: two per-cell files merge into one readable library")
    _, paths = cell_files
    merged = tmp_path / "lib" / "tiny.lib"
    liberty.merge(paths, merged, "tiny_merged")
    library = parse_liberty(merged.read_text())
    assert str(library.args[0]).strip('"') == "tiny_merged"
    assert [str(c.args[0]).strip('"') for c in library.get_groups("cell")] == ["tiny_inv", "tiny_inv_2"]


def test_failed_merge_keeps_the_last_good_library(tmp_path, cell_files):
    print("writer: a failed merge leaves the last good merged library byte-identical")
    data, paths = cell_files
    merged = tmp_path / "lib" / "tiny.lib"
    liberty.merge(paths, merged, "tiny_merged")
    good = merged.read_bytes()

    # another header
    other = tmp_path / "cells" / "other.lib"
    other_header = liberty.render_header(data["header"], "tiny__tt_025C_1v80", "another source")
    liberty.write_cell(other, other_header, tiny_cell("tiny_inv_3", data["cells"]["tiny_inv"]), LIMIT)
    with pytest.raises(liberty.WriterError, match="another header"):
        liberty.merge(paths + [other], merged, "tiny_merged")
    assert merged.read_bytes() == good

    # garbled cell file
    garbled = tmp_path / "cells" / "garbled.lib"
    garbled.write_text(paths[1].read_text().replace("/* end cell tiny_inv_2 */", ""))
    with pytest.raises(liberty.WriterError, match="not a per-cell Liberty file"):
        liberty.merge([paths[0], garbled], merged, "tiny_merged")
    assert merged.read_bytes() == good

    # no cell file
    with pytest.raises(liberty.WriterError):
        liberty.merge([], merged, "tiny_merged")
    assert merged.read_bytes() == good
    assert [p.name for p in merged.parent.iterdir()] == ["tiny.lib"]


def test_when_text():
    print("writer: when text for one and two side states")
    assert liberty.when_text(["!A1&!S"]) == "!A1&!S"
    assert liberty.when_text(["!A1&!S", "A1&!S"]) == "(!A1&!S) | (A1&!S)"


def test_sdf_cond_text():
    print("writer: sdf_cond text for one and two side states")
    assert liberty.sdf_cond_text([{"A1": 0, "S": 0}]) == "A1 == 1'b0 && S == 1'b0"
    assert liberty.sdf_cond_text([{"A1": 0, "S": 0}, {"A1": 1, "S": 0}]) == \
        "(A1 == 1'b0 && S == 1'b0) || (A1 == 1'b1 && S == 1'b0)"


# o311ai_4: 17 side states in 15 timing groups, as the nominal step merged them
O311AI_INPUTS = ["A1", "A2", "A3", "B1", "C1"]
O311AI_MERGED = {"!A1&A2&A3&C1": "A1&!A2&A3&C1", "!A1&A2&A3&B1": "A1&!A2&A3&B1"}
O311AI_KIT_GRID = {"index_1": [0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5],
                   "index_2": [0.0005, 0.00128316, 0.00329298, 0.00845081, 0.0216874, 0.0556566, 0.142832]}
# the tables that the refinement gave grids of their own, by pin and first side state, with the slews and
# loads added to the kit grid, as reports/refinement-tt.md lists them
SLOW = [0.466527, 1.0753715]
ALL_SLOW = [0.2023925, 0.466527, 1.0753715]
HEAVY = [0.0992443]
O311AI_REFINED = {
    ("A1", "!A2&!A3&B1&C1"): {"cell_fall": ([1.0753715], [])},
    ("A2", "!A1&!A3&B1&C1"): {"cell_fall": ([1.0753715], [])},
    ("A3", "!A1&!A2&B1&C1"): {"cell_fall": (SLOW, [])},
    ("B1", "!A1&!A2&A3&C1"): {"cell_fall": (SLOW, HEAVY)},
    ("B1", "!A1&A2&!A3&C1"): {"cell_fall": ([1.0753715], [])},
    ("B1", "!A1&A2&A3&C1"): {"cell_fall": (SLOW, HEAVY)},
    ("B1", "A1&!A2&!A3&C1"): {"cell_fall": ([1.0753715], [])},
    ("B1", "A1&A2&!A3&C1"): {"cell_fall": ([1.0753715], [])},
    ("B1", "A1&A2&A3&C1"): {"cell_fall": (SLOW, HEAVY)},
    ("C1", "!A1&!A2&A3&B1"): {"cell_rise": ([], HEAVY), "cell_fall": (ALL_SLOW, HEAVY)},
    ("C1", "!A1&A2&!A3&B1"): {"cell_rise": ([], HEAVY), "cell_fall": (SLOW, [])},
    ("C1", "!A1&A2&A3&B1"): {"cell_rise": ([], HEAVY),
                            "cell_fall": (ALL_SLOW, [0.005871895, 0.015069105, 0.038672, 0.0992443])},
    ("C1", "A1&!A2&!A3&B1"): {"cell_rise": ([], HEAVY), "cell_fall": (SLOW, [])},
    ("C1", "A1&A2&!A3&B1"): {"cell_fall": (SLOW, [])},
    ("C1", "A1&A2&A3&B1"): {"cell_rise": ([], HEAVY),
                           "cell_fall": (ALL_SLOW, [0.005871895, 0.015069105, 0.038672, 0.0992443])},
}


def o311ai_4_grids(pin, when):
    """Each table's grid: the kit grid, or the kit grid with the refinement's slews and loads."""
    grids = {}
    for table, (slews, loads) in O311AI_REFINED.get((pin, when), {}).items():
        grids[table] = {"index_1": sorted(O311AI_KIT_GRID["index_1"] + slews),
                        "index_2": sorted(O311AI_KIT_GRID["index_2"] + loads)}
    return grids


def o311ai_4_text(header, refined=False):
    """o311ai_4's Liberty file with its groups and pins, on the kit grid or on each table's refined grid,
    with values of its range (-27 ps to 1.5 ns)."""
    rows = []
    for bits in itertools.product((0, 1), repeat=5):
        state = dict(zip(O311AI_INPUTS, bits))
        driven = (state["A1"] or state["A2"] or state["A3"]) and state["B1"] and state["C1"]
        rows.append({"inputs": state, "Y": "0" if driven else "1"})
    arcs = logic.derive_arcs(O311AI_INPUTS, ["Y"], rows)
    assert len(arcs) == 17
    groups = []
    for number, arc in enumerate(a for a in arcs if a["when"] not in O311AI_MERGED.values()):
        whens = [arc["when"]] + ([O311AI_MERGED[arc["when"]]] if arc["when"] in O311AI_MERGED else [])
        grids = o311ai_4_grids(arc["pin"], arc["when"]) if refined else {}
        tables = {}
        for k, name in enumerate(TABLES):
            grid = grids.get(name, O311AI_KIT_GRID)
            tables[name] = [[-0.027 + 0.95 * s + 9.5 * l + 0.0031 * number + 0.0007 * k for l in grid["index_2"]]
                            for s in grid["index_1"]]
        groups.append({"pin": arc["pin"], "output": "Y", "sense": arc["sense"], "tables": tables, "grids": grids,
                       "states": [arc["state"]] * len(whens), "whens": whens})
    assert len(groups) == 15
    nominal = {"capacitance": {pin: {"capacitance": 0.004562, "rise": 0.004562, "fall": 0.004388}
                               for pin in O311AI_INPUTS},
               "kit_grids": {"Y": O311AI_KIT_GRID}, "groups": groups}
    logic_result = {"inputs": O311AI_INPUTS, "outputs": ["Y"], "functions": {"Y": "(!C1) | (!B1) | (!A1&!A2&!A3)"}}
    body = liberty.render_cell("sky130_fd_sc_hd__o311ai_4", nominal, logic_result, KIT_CELL, 23.7728)
    return header + body + "}\n"


@pytest.fixture
def header(tmp_path):
    corner = cfg.Corner("tt", "tt", "tiny_kit.lib", 1.8, 25.0)
    data = kit.read_kit_liberty(corner, ["tiny_inv"], kit_dir=tmp_path / "kit", liberty_path=CASES / "tiny_kit.lib")
    return liberty.render_header(data["header"], "osocvgen__tt_025C_1v80",
                                 "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib")


def test_o311ai_4_fits_at_the_kit_grid(header):
    size = len(o311ai_4_text(header).encode())
    print(f"writer: o311ai_4 at the kit's 7 x 7 grid comes to {size} bytes")
    assert size <= LIMIT


def test_o311ai_4_fits_at_the_grid_its_bound_needs(header, tmp_path):
    text = o311ai_4_text(header, refined=True)
    templates = text.count("lu_table_template")
    print(f"writer: o311ai_4 with {sum(len(t) for t in O311AI_REFINED.values())} refined tables on "
          f"{templates} templates comes to {len(text.encode())} bytes")
    assert templates == 1 + len({tuple(map(tuple, grid)) for tables in O311AI_REFINED.values()
                                 for grid in tables.values()})
    assert "index_1" not in text.split("cell (")[1]
    assert liberty.write_atomic(tmp_path / "sky130_fd_sc_hd__o311ai_4.lib", text, LIMIT)


# fa_1: 18 side states, none of which merge, on the kit's 7 x 7 grids of COUT and SUM
FA1_INPUTS = ["A", "B", "CIN"]
FA1_GRIDS = {"COUT": {"index_1": [0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5],
                      "index_2": [0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565]},
             "SUM": {"index_1": [0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5],
                     "index_2": [0.0005, 0.00130167, 0.00338867, 0.00882184, 0.0229662, 0.0597886, 0.15565]}}


def fa1_text(header):
    """fa_1's Liberty file with its 18 groups and pins, with four-digit values of its range (0.1 to 2 ns)."""
    rows = []
    for bits in itertools.product((0, 1), repeat=3):
        state = dict(zip(FA1_INPUTS, bits))
        total = sum(bits)
        rows.append({"inputs": state, "COUT": str(int(total >= 2)), "SUM": str(total % 2)})
    arcs = logic.derive_arcs(FA1_INPUTS, ["COUT", "SUM"], rows)
    assert len(arcs) == 18
    groups = []
    for number, arc in enumerate(arcs):
        grid = FA1_GRIDS[arc["output"]]
        tables = {name: [[0.1013 + 0.61 * s + 9.7 * l + 0.0031 * number + 0.0007 * k for l in grid["index_2"]]
                         for s in grid["index_1"]] for k, name in enumerate(TABLES)}
        groups.append({"pin": arc["pin"], "output": arc["output"], "sense": arc["sense"], "tables": tables,
                       "states": [arc["state"]], "whens": [arc["when"]]})
    nominal = {"capacitance": {pin: {"capacitance": 0.003562, "rise": 0.003562, "fall": 0.003388}
                               for pin in FA1_INPUTS},
               "kit_grids": FA1_GRIDS, "groups": groups}
    logic_result = {"inputs": FA1_INPUTS, "outputs": ["COUT", "SUM"],
                    "functions": {"COUT": "(A&B) | (A&CIN) | (B&CIN)",
                                  "SUM": "(!A&!B&CIN) | (!A&B&!CIN) | (A&!B&!CIN) | (A&B&CIN)"}}
    body = liberty.render_cell("sky130_fd_sc_hd__fa_1", nominal, logic_result, KIT_CELL, 20.0192)
    return header + body + "}\n"


def test_fa_1_fits_at_the_kit_grid(header):
    size = len(fa1_text(header).encode())
    print(f"writer: fa_1 with 18 timing groups at the kit's 7 x 7 grids comes to {size} bytes")
    assert size <= LIMIT


def test_rows_that_do_not_fit_their_grid_are_refused():
    print("writer: a table of two rows on a grid of three slews is a writer error naming the table")
    nominal = {"capacitance": {"A": {"capacitance": 0.0024, "rise": 0.0023, "fall": 0.0024}},
               "kit_grids": {"Y": {"index_1": [0.01, 1.5], "index_2": [0.0005, 0.1]}},
               "groups": [{"pin": "A", "output": "Y", "sense": "negative_unate", "states": [{}], "whens": [""],
                           "tables": {table: [[0.02, 0.3], [0.2, 0.6]] for table in TABLES},
                           "grids": {"cell_fall": {"index_1": [0.01, 0.2, 1.5], "index_2": [0.0005, 0.1]}}}]}
    logic_result = {"inputs": ["A"], "outputs": ["Y"], "functions": {"Y": "(!A)"}}
    with pytest.raises(liberty.WriterError, match="A->Y cell_fall has 2 rows that do not fit its 3 x 2 grid"):
        liberty.render_cell("tiny_inv", nominal, logic_result, KIT_CELL, 3.7536)


def test_merge_notes_each_cell_or_fails(tmp_path, cell_files):
    print("writer: a merge writes one note line above each cell, and refuses a note that cannot be a comment")
    _, paths = cell_files
    merged = tmp_path / "lib" / "tiny.lib"
    liberty.merge(paths, merged, "tiny_merged", ["characterised in this run", "taken from lib/tt/tiny_inv_2.lib"])
    text = merged.read_text()
    assert "  /* tiny_inv: characterised in this run */\n  /* begin cell tiny_inv */" in text
    assert "  /* tiny_inv_2: taken from lib/tt/tiny_inv_2.lib */\n  /* begin cell tiny_inv_2 */" in text
    assert [str(c.args[0]).strip('"') for c in parse_liberty(text).get_groups("cell")] == ["tiny_inv", "tiny_inv_2"]
    good = merged.read_bytes()
    for notes, message in ((["one"], "1 notes for 2"), (["fine", "ends */ early"], "cannot stand"),
                           (["fine", "two\nlines"], "cannot stand"), (["fine", " "], "cannot stand")):
        with pytest.raises(liberty.WriterError, match=message):
            liberty.merge(paths, merged, "tiny_merged", notes)
    assert merged.read_bytes() == good
