# Verilog writer tests

import re
import subprocess

import pytest

from osocvgen.nominal import TABLES
from osocvgen.writers import liberty, verilog

HEADER = {
    "delay_model": "table_lookup", "time_unit": "1ns", "voltage_unit": "1V", "current_unit": "1mA",
    "leakage_power_unit": "1nW", "pulling_resistance_unit": "1kohm", "capacitive_load_unit": [1.0, "pf"],
    "input_threshold_pct_rise": 50.0, "input_threshold_pct_fall": 50.0,
    "output_threshold_pct_rise": 50.0, "output_threshold_pct_fall": 50.0,
    "slew_lower_threshold_pct_rise": 20.0, "slew_lower_threshold_pct_fall": 20.0,
    "slew_upper_threshold_pct_rise": 80.0, "slew_upper_threshold_pct_fall": 80.0,
    "slew_derate_from_library": 1.0, "nom_process": 1.0, "nom_temperature": 25.0, "nom_voltage": 1.8,
    "default_operating_conditions": "tt_025C_1v80",
    "operating_conditions": {"tt_025C_1v80": {"process": 1.0, "temperature": 25.0, "voltage": 1.8,
                                              "tree_type": "balanced_tree"}},
    "voltage_map": {"VPWR": 1.8, "VGND": 0.0},
}
KIT_CELL = {"pg_pins": {"VPWR": {"pg_type": "primary_power", "voltage_name": "VPWR"},
                        "VGND": {"pg_type": "primary_ground", "voltage_name": "VGND"}}}
# 40 ps and 6 fF lie in the last interval of both axes, a quarter and 0.4 of the way in
GRID = {"index_1": [0.01, 0.03, 0.07], "index_2": [0.001, 0.002, 0.012]}
RISE = [[0.010, 0.015, 0.040], [0.020, 0.030, 0.080], [0.050, 0.070, 0.150]]
FALL = [[0.012, 0.018, 0.035], [0.022, 0.026, 0.060], [0.045, 0.055, 0.110]]
SLEW, LOAD = 40e-12, 6e-15


def tiny_library(tmp_path, when="B", state=None):
    """A two-input cell whose A->Y group holds the tables above, written by the Liberty writer."""
    state = {"B": 1} if state is None else state
    tables = {"cell_rise": RISE, "cell_fall": FALL, "rise_transition": RISE, "fall_transition": FALL}
    nominal = {
        "capacitance": {pin: {"capacitance": 0.002, "rise": 0.002, "fall": 0.0019} for pin in "AB"},
        "kit_grids": {"Y": GRID},
        "groups": [{"pin": "A", "output": "Y", "sense": "negative_unate", "states": [state], "whens": [when],
                    "tables": {name: tables[name] for name in TABLES}}],
    }
    logic_result = {"inputs": ["A", "B"], "outputs": ["Y"], "functions": {"Y": "(!A&B)"}}
    header = liberty.render_header(HEADER, "tiny", "tests/test_verilog.py")
    body = liberty.render_cell("tiny_nand", nominal, logic_result, KIT_CELL, 3.75)
    path = tmp_path / "tiny_nand.lib"
    liberty.write_cell(path, header, body, 50000)
    return path


def test_specify_value_is_the_hand_lookup(tmp_path):
    # weights 0.45, 0.30, 0.15, 0.10 on the last rectangle's four corners
    rise = 0.45 * 0.030 + 0.30 * 0.080 + 0.15 * 0.070 + 0.10 * 0.150
    fall = 0.45 * 0.026 + 0.30 * 0.060 + 0.15 * 0.055 + 0.10 * 0.110
    print(f"verilog: A->Y at 40 ps and 6 fF, hand calculation: rise {rise:.5f} ns, fall {fall:.5f} ns")
    assert (round(rise, 6), round(fall, 6)) == (0.063, 0.04895)
    text = verilog.render_cell(verilog.read_cell(tiny_library(tmp_path), "tiny_nand"), "tiny_nand.lib", "tt",
                               SLEW, LOAD)
    print(text)
    assert "if (B) (A -=> Y) = (0.063, 0.04895);" in text
    assert "(0.04895, 0.063)" not in text and "0.126" not in text
    assert "`timescale 1ns / 1fs" in text and "input slew 40 ps and load 6 fF" in text


def test_specify_lookup_away_from_the_reference(tmp_path):
    # 20 ps and 1.5 fF: the first interval of both axes, half way in
    data = verilog.read_cell(tiny_library(tmp_path), "tiny_nand")
    path = verilog.specify_paths(data, 20e-12, 1.5e-15)[0]
    print(f"verilog: at 20 ps and 1.5 fF the path is ({', '.join(path['delays'])})")
    assert path["delays"] == ["0.01875", "0.0195"]


def test_function_and_condition_in_verilog(tmp_path):
    print("verilog: the function is an assign, the merged when a condition over both states")
    text = verilog.render_cell(verilog.read_cell(tiny_library(tmp_path, "(B&A)|(B&!A)", {"B": 1}), "tiny_nand"),
                               "tiny_nand.lib", "tt", SLEW, LOAD)
    assert "assign Y = (!A&B);" in text
    assert "if ((B&A)|(B&!A)) (A -=> Y)" in text


@pytest.mark.parametrize("when", ["B'", "B + C", "B&&C", "D"])
def test_unreadable_condition_is_refused(tmp_path, when):
    print(f"verilog: the when {when!r} is refused")
    with pytest.raises(liberty.WriterError):
        verilog.verilog_boolean(when, ["A", "B"])


def test_missing_and_garbled_liberty_are_refused(tmp_path):
    print("verilog: a missing file, a garbled file, a missing cell and a missing table are refused")
    with pytest.raises(liberty.WriterError, match="not found"):
        verilog.read_cell(tmp_path / "none.lib", "tiny_nand")
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(tiny_library(tmp_path).read_text().replace("cell (", "cell {", 1))
    with pytest.raises(liberty.WriterError):
        verilog.read_cell(garbled, "tiny_nand")
    with pytest.raises(liberty.WriterError, match="0 cells"):
        verilog.read_cell(tiny_library(tmp_path), "nokit_nand")
    without_fall = tmp_path / "without_fall.lib"
    without_fall.write_text(tiny_library(tmp_path).read_text().replace("cell_fall (", "cell_gone ("))
    with pytest.raises(liberty.WriterError, match="holds 0 cell_fall tables"):
        verilog.read_cell(without_fall, "tiny_nand")


def test_icarus_applies_rise_and_fall(tmp_path):
    print("verilog: Icarus delays Y by 63 ps on its rise and 48.95 ps on its fall")
    text = verilog.render_cell(verilog.read_cell(tiny_library(tmp_path), "tiny_nand"), "tiny_nand.lib", "tt",
                               SLEW, LOAD)
    (tmp_path / "tiny_nand.v").write_text(text)
    (tmp_path / "bench.v").write_text("""`timescale 1ns / 1fs
module bench;
  reg A = 1, B = 1;
  wire Y;
  tiny_nand dut (.Y(Y), .A(A), .B(B));
  initial begin
    #1 A = 0;
    #1 A = 1;
    #1 $finish;
  end
  always @(Y) $display("Y=%b at %.5f", Y, $realtime);
endmodule
""")
    subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", "bench.vvp", "bench.v", "tiny_nand.v"], cwd=tmp_path, check=True)
    out = subprocess.run(["vvp", "-n", "bench.vvp"], cwd=tmp_path, capture_output=True, text=True, check=True).stdout
    print(out)
    changes = re.findall(r"Y=([01]) at ([\d.]+)", out)
    assert ("1", "1.06300") in changes and ("0", "2.04895") in changes
