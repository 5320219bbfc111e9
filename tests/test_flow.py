# Flow tests

import importlib
import shutil

import pytest

from osocvgen import config as cfg
from osocvgen import nominal
from osocvgen.pending import left_out_cells

flow = importlib.import_module("osocvgen.__main__")

CELLS = cfg.load()["library"]["cells"]
COMMIT = "0123456789abcdef0123456789abcdef01234567"
PENDING = cfg.ROOT / "signoff" / "pending"
LISTED = left_out_cells(PENDING, "tt")
IN_LIBRARY = [cell for cell in CELLS if cell not in LISTED]


@pytest.fixture
def released(tmp_path, monkeypatch):
    """A build folder of its own, a lib folder holding the committed Liberty files, and a copy of the committed
    pending list, which names the cells that lib/ lacks."""
    lib = tmp_path / "lib"
    (lib / "tt").mkdir(parents=True)
    for path in (cfg.ROOT / "lib" / "tt").glob("*.lib"):
        shutil.copy(path, lib / "tt" / path.name)
    pending = tmp_path / "pending"
    shutil.copy(PENDING, pending)
    monkeypatch.setattr(flow, "BUILD", tmp_path / "build")
    monkeypatch.setattr(flow, "LIB", lib)
    monkeypatch.setattr(flow, "PENDING", pending)
    monkeypatch.setattr(flow, "release_commits", lambda corner, cells: {cell: COMMIT for cell in cells})
    return tmp_path


def test_cell_that_misses_is_left_out(released, monkeypatch):
    print("flow: a cell whose centre or boundary edge points still miss is left out of the merged library")
    real = nominal.characterise

    def with_miss(cell, *args, **kwargs):
        data = real(cell, *args, **kwargs)
        if cell.endswith("mux2i_2"):
            data = dict(data, misses=[{"arc": f"{cell} A0->Y when !A1&!S", "table": "cell_fall",
                                       "rectangle": [5, 0], "point": [1.0754, 0.0009], "table_value": 0.0152,
                                       "simulated": 0.0185, "bound": 0.0016}])
        return data

    monkeypatch.setattr(nominal, "characterise", with_miss)
    merged = flow.run("tt", ["sky130_fd_sc_hd__clkinv_8", "sky130_fd_sc_hd__mux2i_2"])
    text = merged.read_text()
    build = released / "build"
    assert "Header values are copied from sky130A/libs.ref/" in text
    assert str(cfg.ROOT) not in text and str(cfg.pdk_root().resolve()) not in text
    assert 'cell ("sky130_fd_sc_hd__clkinv_8")' in text
    assert 'cell ("sky130_fd_sc_hd__mux2i_2")' not in text
    assert not (build / "cells/tt/sky130_fd_sc_hd__mux2i_2.lib").exists()
    assert not (build / "verilog/sky130_fd_sc_hd__mux2i_2.v").exists()
    assert "module sky130_fd_sc_hd__clkinv_8" in (build / "verilog/sky130_fd_sc_hd__clkinv_8.v").read_text()


def test_named_cell_is_made_and_the_others_are_released(released):
    print(f"flow: one named cell is characterised, {len(IN_LIBRARY) - 1} come from lib/ with their release named "
          f"and {len(LISTED)} listed as left out are not merged")
    build = released / "build"
    (build / "cells" / "tt").mkdir(parents=True)
    (build / "cells" / "tt" / "sky130_fd_sc_hd__nand2_1.lib").write_text("stale\n")
    (build / "nominal" / "tt").mkdir(parents=True)
    (build / "nominal" / "tt" / "sky130_fd_sc_hd__nand2_1.json").write_text("{}\n")
    merged = flow.run("tt", ["sky130_fd_sc_hd__clkinv_8"])
    text = merged.read_text()

    # one comment line per cell
    assert "/* sky130_fd_sc_hd__clkinv_8: characterised in this run */" in text
    for cell in LISTED:
        assert f'cell ("{cell}")' not in text and f"/* {cell}:" not in text
    for cell in IN_LIBRARY:
        assert f'cell ("{cell}")' in text
        if cell != "sky130_fd_sc_hd__clkinv_8":
            # a folder outside the checkout is named by the file alone
            line = f"/* {cell}: taken from {cell}.lib, the release of commit {COMMIT} */"
            assert text.count(line) == 1, line

    # only this run's files, and every cell's model
    assert sorted(p.name for p in (build / "cells" / "tt").iterdir()) == ["sky130_fd_sc_hd__clkinv_8.lib"]
    assert sorted(p.name for p in (build / "nominal" / "tt").iterdir()) == ["sky130_fd_sc_hd__clkinv_8.json"]
    assert sorted(p.stem for p in (build / "verilog").glob("*.v")) == sorted(IN_LIBRARY)
    model = (build / "verilog" / "sky130_fd_sc_hd__nand2_1.v").read_text()
    assert "sky130_fd_sc_hd__nand2_1.lib" in model and "module sky130_fd_sc_hd__nand2_1" in model
    assert len(list((build / "logic").glob("*.json"))) == len(CELLS)


def test_cell_neither_made_nor_committed_fails(released):
    print("flow: a cell with no committed file and no pending row stops the run")
    (released / "lib" / "tt" / "sky130_fd_sc_hd__nand2_1.lib").unlink()
    with pytest.raises(cfg.ConfigError, match="sky130_fd_sc_hd__nand2_1: not characterised.*make release"):
        flow.run("tt", ["sky130_fd_sc_hd__clkinv_8"])


def test_cell_listed_as_left_out_is_skipped(released):
    print("flow: a cell listed as left out of the library is neither made nor merged")
    (released / "lib" / "tt" / "sky130_fd_sc_hd__nand2_1.lib").unlink()
    with (released / "pending").open("a") as handle:
        handle.write("osocvgen:liberty:sky130_fd_sc_hd__nand2_1/tt/present  median 31 % fast\n")
    text = flow.run("tt", ["sky130_fd_sc_hd__clkinv_8"]).read_text()
    assert "nand2_1" not in text
    assert text.count('cell ("') == len(IN_LIBRARY) - 1


def test_chosen_cell_listed_as_left_out_is_set_aside(released, monkeypatch, capsys):
    print("flow: a listed cell chosen in the run is written to build/left_out and kept out of the library, "
          "a listed cell not chosen is neither made nor needed in lib/")
    aside, skipped = "sky130_fd_sc_hd__clkinv_8", "sky130_fd_sc_hd__nand2_1"
    build = released / "build"
    (released / "lib" / "tt" / f"{skipped}.lib").unlink()
    with (released / "pending").open("a") as handle:
        handle.write(f"osocvgen:liberty:{aside}/tt/present  median 12 % slow\n"
                     f"osocvgen:liberty:{skipped}/tt/present  median 31 % fast\n")

    # stale views from a run that still held the cell in the library
    for folder, suffix in (("cells/tt", ".lib"), ("verilog", ".v")):
        (build / folder).mkdir(parents=True)
        (build / folder / f"{aside}{suffix}").write_text("stale\n")

    # record which cells are characterised
    made = []
    real = nominal.characterise

    def recorded(cell, *args, **kwargs):
        made.append(cell)
        return real(cell, *args, **kwargs)

    monkeypatch.setattr(nominal, "characterise", recorded)
    merged = flow.run("tt", [aside])
    out = capsys.readouterr().out
    text = merged.read_text()

    # the chosen cell is made and set aside
    assert made == [aside]
    assert f'cell ("{aside}")' in (build / "left_out" / "tt" / f"{aside}.lib").read_text()
    assert not (build / "cells" / "tt" / f"{aside}.lib").exists()
    assert not (build / "verilog" / f"{aside}.v").exists()
    assert f'cell ("{aside}")' not in text and f"/* {aside}:" not in text
    row = f"  {aside} stays out of the library: pending lists osocvgen:liberty:{aside}/tt/present\n"
    assert out.count(row) == 1, out
    print(f"flow: the run printed {row.strip()!r}")

    # the listed cell not chosen is neither made nor merged
    assert f'cell ("{skipped}")' not in text and not (build / "verilog" / f"{skipped}.v").exists()
    assert f"{skipped}: taken from" not in out
    kept = [cell for cell in IN_LIBRARY if cell not in (aside, skipped)]
    assert text.count('cell ("') == len(kept)
    assert sorted(p.stem for p in (build / "verilog").glob("*.v")) == sorted(kept)
    assert sorted(p.name for p in (build / "left_out" / "tt").iterdir()) == [f"{aside}.lib"]


def test_sample_and_named_cells_exclude_each_other():
    print("flow: --sample with named cells is an error, and the sample is the configured [ci] cells")
    config = cfg.load()
    with pytest.raises(cfg.ConfigError, match="not both"):
        flow.chosen_cells(config, ["sky130_fd_sc_hd__clkinv_8"], True)
    assert flow.chosen_cells(config, [], True) == cfg.ci_cells(config)
    assert flow.chosen_cells(config, [], False) == CELLS
    with pytest.raises(cfg.ConfigError, match="sky130_fd_sc_hd__nokit_1"):
        flow.chosen_cells(config, ["sky130_fd_sc_hd__nokit_1"], False)


@pytest.mark.parametrize("ci, message", [
    ({"montecarlo_arcs": []}, "must list"),
    ({"cells": [], "montecarlo_arcs": []}, "must list"),
    ({"cells": ["sky130_fd_sc_hd__clkinv_8", "sky130_fd_sc_hd__clkinv_8"], "montecarlo_arcs": []}, "twice"),
    ({"cells": ["sky130_fd_sc_hd__nokit_1"], "montecarlo_arcs": []}, "not configured"),
    ({"cells": ["sky130_fd_sc_hd__clkinv_8"], "montecarlo_arcs": ["sky130_fd_sc_hd__buf_1:A:X:"]},
     "outside"),
])
def test_ci_sample_is_checked(ci, message):
    print(f"flow: a [ci] table that fails with {message!r}")
    config = dict(cfg.load(), ci=ci)
    with pytest.raises(cfg.ConfigError, match=message):
        cfg.ci_cells(config)


def test_unknown_corner_fails(capsys):
    print("flow: an unknown corner is an error")
    assert flow.main(["--corner", "nokit"]) == 1
    assert "corner nokit" in capsys.readouterr().err


def test_listed_cell_with_a_committed_file_is_not_merged(released):
    # a committed file left behind by an older release must not bring a listed cell back into the library
    cell = "sky130_fd_sc_hd__nand2_1"
    pending = released / "pending"
    pending.write_text(pending.read_text() + f"osocvgen:liberty:{cell}/tt/present  left out for this test\n")
    print(f"flow: {cell} is listed as left out and keeps its committed file, which is not merged")
    assert (released / "lib" / "tt" / f"{cell}.lib").exists()
    text = flow.run("tt", ["sky130_fd_sc_hd__clkinv_8"]).read_text()
    assert f'cell ("{cell}")' not in text and f"/* {cell}:" not in text
    assert 'cell ("sky130_fd_sc_hd__clkinv_8")' in text
