# Flow tests

import importlib

from osocvgen import config as cfg
from osocvgen import nominal

flow = importlib.import_module("osocvgen.__main__")


def test_cell_that_misses_is_left_out(tmp_path, monkeypatch):
    print("flow: a cell whose centre points still miss is left out of the merged library")
    real = nominal.characterise

    def with_miss(cell, *args, **kwargs):
        data = real(cell, *args, **kwargs)
        if cell.endswith("mux2i_2"):
            data = dict(data, misses=[{"arc": f"{cell} A0->Y when !A1&!S", "table": "cell_fall",
                                       "centre": [1.0754, 0.0009], "table_value": 0.0152,
                                       "simulated": 0.0185, "bound": 0.0016}])
        return data

    monkeypatch.setattr(flow, "BUILD", tmp_path)
    monkeypatch.setattr(nominal, "characterise", with_miss)
    merged = flow.run("tt", ["sky130_fd_sc_hd__clkinv_8", "sky130_fd_sc_hd__mux2i_2"])
    text = merged.read_text()
    assert "Header values are copied from sky130A/libs.ref/" in text
    assert str(cfg.ROOT) not in text and str(cfg.pdk_root().resolve()) not in text
    assert 'cell ("sky130_fd_sc_hd__clkinv_8")' in text
    assert "mux2i_2" not in text
    assert not (tmp_path / "cells/tt/sky130_fd_sc_hd__mux2i_2.lib").exists()
    assert not (tmp_path / "verilog/sky130_fd_sc_hd__mux2i_2.v").exists()
    assert "module sky130_fd_sc_hd__clkinv_8" in (tmp_path / "verilog/sky130_fd_sc_hd__clkinv_8.v").read_text()


def test_unknown_corner_fails(capsys):
    print("flow: an unknown corner is an error")
    assert flow.main(["--corner", "nokit"]) == 1
    assert "corner nokit" in capsys.readouterr().err
