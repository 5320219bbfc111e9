# Liberty writer tests

from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from osocvgen import config as cfg
from osocvgen import kit
from osocvgen.nominal import TABLES
from osocvgen.writers import liberty

CASES = Path(__file__).resolve().parent / "cases"
LIMIT = 50000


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
        "grids": {"Y": grid},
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
