# Refined table tests

import os
import re
import shutil
import subprocess
from pathlib import Path

from liberty.parser import parse_liberty

from osocvgen import config as cfg
from osocvgen import kit
from osocvgen.lookup import bilinear
from osocvgen.nominal import TABLES
from osocvgen.writers import liberty, verilog

CASES = Path(__file__).resolve().parent / "cases"
LIMIT = 50000
KIT_GRID = {"index_1": [0.01, 1.5], "index_2": [0.0005, 0.1]}

# The added slew and load lie a quarter and 0.4 of the way across the kit grid.
SLEW, LOAD = 0.3825, 0.0403
REFINED_GRID = {"index_1": [0.01, SLEW, 1.5], "index_2": [0.0005, LOAD, 0.1]}

# Keep the inverter tables in ns to four significant digits, so that the file holds them exactly.
RISE = [[0.0312, 0.4127], [0.2586, 0.8843]]
FALL = [[0.0213, 0.0958, 0.2871], [0.0846, 0.1537, 0.3462], [0.2179, 0.2894, 0.5718]]
RISE_TRANSITION = [[0.0281, 0.6119], [0.3347, 0.9126]]
FALL_TRANSITION = [[0.0194, 0.3305], [0.2412, 0.5168]]
FALL_AT_ADDED_POINT = 0.1537


def kit_header(tmp_path):
    """The tiny_kit header text and tiny_inv's kit data, as the writer tests make them."""
    corner = cfg.Corner("tt", "tt", "tiny_kit.lib", 1.8, 25.0)
    data = kit.read_kit_liberty(corner, ["tiny_inv"], kit_dir=tmp_path / "kit", liberty_path=CASES / "tiny_kit.lib")
    text = liberty.render_header(data["header"], "refined__tt_025C_1v80", data["source"])
    return text, data["cells"]["tiny_inv"]


def run(words, cwd, env=None):
    print("run:", " ".join(str(w) for w in words))
    found = subprocess.run([str(w) for w in words], cwd=cwd, env=env, capture_output=True, text=True, timeout=300)
    return found.returncode, found.stdout + found.stderr


def table_index_lines(library):
    """Every index attribute written inside a timing table rather than a template."""
    found = []
    for cell in library.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                for table in TABLES:
                    for group in timing.get_groups(table):
                        found += [f"{cell.args[0]} {table} {name}" for name in ("index_1", "index_2")
                                  if group[name] is not None]
    return found


def templates_of(library):
    return {str(group.args[0]).strip('"'): tuple([float(v) for v in group.get_array(name)[0]]
                                                 for name in ("index_1", "index_2"))
            for group in library.get_groups("lu_table_template")}


def test_refined_table_reads_back_in_the_project_reader_and_opensta(tmp_path):
    sta = shutil.which("sta")
    assert sta, "OpenSTA (sta) is not on PATH"

    # render the inverter with a refined cell_fall
    header, kit_cell = kit_header(tmp_path)
    nominal = {
        "capacitance": {"A": {"capacitance": 0.0024, "rise": 0.0023, "fall": 0.0024}},
        "kit_grids": {"Y": KIT_GRID},
        "groups": [{"pin": "A", "output": "Y", "sense": "negative_unate", "states": [{}], "whens": [""],
                    "tables": {"cell_rise": RISE, "cell_fall": FALL, "rise_transition": RISE_TRANSITION,
                               "fall_transition": FALL_TRANSITION},
                    "grids": {"cell_fall": REFINED_GRID}}],
    }
    logic_result = {"inputs": ["A"], "outputs": ["Y"], "functions": {"Y": "(!A)"}}
    path = tmp_path / "tiny_inv.lib"
    liberty.write_cell(path, header, liberty.render_cell("tiny_inv", nominal, logic_result, kit_cell, 3.7536), LIMIT)
    text = path.read_text()
    print(f"refined: wrote {path.name}, {len(text.encode())} bytes")

    # check templates and index lines
    library = parse_liberty(text)
    templates = templates_of(library)
    print(f"refined: templates {templates}")
    assert len(library.get_groups("lu_table_template")) == 2
    assert templates == {"tiny_inv_Y": (KIT_GRID["index_1"], KIT_GRID["index_2"]),
                         "tiny_inv_Y_1": (REFINED_GRID["index_1"], REFINED_GRID["index_2"])}
    assert table_index_lines(library) == []
    assert len(re.findall(r"^\s*index_1\s*\(", text, re.M)) == 2
    assert 'cell_fall ("tiny_inv_Y_1")' in text and 'cell_rise ("tiny_inv_Y")' in text

    # read back cell_fall in the project reader
    data = verilog.read_cell(path, "tiny_inv")
    group = data["outputs"][0]["timing"][0]
    index_1, index_2, values = group["tables"]["cell_fall"]
    print(f"refined: read back cell_fall on {[float(v) for v in index_1]} x {[float(v) for v in index_2]}")
    assert (index_1, index_2) == (REFINED_GRID["index_1"], REFINED_GRID["index_2"])
    assert group["tables"]["cell_rise"][:2] == (KIT_GRID["index_1"], KIT_GRID["index_2"])
    fall = bilinear(index_1, index_2, values, SLEW, LOAD)

    # weights 0.45, 0.30, 0.15, 0.10 on the kit grid's corners at a quarter and 0.4 of the way
    fall_on_kit_grid = 0.45 * 0.0213 + 0.30 * 0.2871 + 0.15 * 0.2179 + 0.10 * 0.5718
    rise = 0.45 * 0.0312 + 0.30 * 0.4127 + 0.15 * 0.2586 + 0.10 * 0.8843
    print(f"refined: cell_fall at {SLEW} ns and {LOAD} pF is {fall:.6f} ns, written {FALL_AT_ADDED_POINT} ns, "
          f"the kit grid's corners would give {fall_on_kit_grid:.6f} ns")
    assert abs(fall - FALL_AT_ADDED_POINT) < 1e-12
    assert abs(fall_on_kit_grid - FALL_AT_ADDED_POINT) > 0.01
    assert abs(rise - bilinear(KIT_GRID["index_1"], KIT_GRID["index_2"], RISE, SLEW, LOAD)) < 1e-12
    print(f"refined: cell_rise at the same point, hand calculation {rise:.6f} ns")

    # time OpenSTA through the one inverter
    (tmp_path / "top.v").write_text("module top(a, y);\n  input a;\n  output y;\n\n"
                                    "  tiny_inv u1 (.A(a), .Y(y));\nendmodule\n")
    lines = [
        f"read_liberty {path}",
        "read_verilog top.v",
        "link_design top",
        f"set_input_transition {SLEW} [get_ports a]",
        f"set_load {LOAD} [get_ports y]",
        "report_net -digits 6 y",
    ]
    for edge, start in (("fall", "-rise_from"), ("rise", "-fall_from")):
        lines += [f'puts "edge {edge}"',
                  f"report_checks -unconstrained {start} [get_ports a] -to [get_ports y] "
                  "-fields {cap slew} -digits 6"]
    (tmp_path / "time.tcl").write_text("\n".join(lines) + "\n")
    code, output = run([sta, "-no_init", "-no_splash", "-exit", "time.tcl"], tmp_path)
    print(output)
    assert code == 0, f"sta exited with {code}"
    complaints = [line for line in output.splitlines() if "Warning" in line or "Error" in line]
    assert complaints == [], f"OpenSTA complained: {complaints}"

    # check the load OpenSTA uses
    total = re.search(r"Total capacitance:\s*([-\d.]+)", output)
    pins = re.search(r"Pin capacitance:\s*([-\d.]+)", output)
    assert total and pins, "report_net printed no capacitance"
    print(f"refined: OpenSTA's net y has pin capacitance {pins.group(1)} and total {total.group(1)} pF")
    assert abs(float(total.group(1)) - LOAD) < 1e-9

    # compare u1's delays with the tables
    slews = re.findall(r"^\s*[-\d.]+\s+([-\d.]+)\s+[-\d.]+\s+[-\d.]+\s+[v^]\s+a \(in\)", output, re.M)
    print(f"refined: OpenSTA's input slew at a {slews}, set {SLEW} ns")
    assert len(slews) == 2 and all(abs(float(slew) - SLEW) < 1e-9 for slew in slews)
    expected = {"fall": (FALL_AT_ADDED_POINT, "v"), "rise": (rise, "^")}
    for edge, report in zip(("fall", "rise"), output.split("edge ")[1:]):
        assert report.startswith(edge)
        line = re.search(r"^\s*([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s+([v^])\s+u1/Y \(tiny_inv\)",
                         report, re.M)
        assert line, f"no u1/Y line in the {edge} report"
        cap, delay, sense = float(line.group(1)), float(line.group(3)), line.group(5)
        value, arrow = expected[edge]
        print(f"refined: OpenSTA {edge} delay of u1 {delay:.6f} ns at {cap:.6f} pF, table {value:.6f} ns")
        assert sense == arrow
        assert abs(cap - LOAD) < 1e-9
        assert abs(delay - value) <= 0.00005


def cell_tables(grid, base, slope):
    """Four tables on a grid, with a slew and load product so that no table is a plane."""
    return {table: [[round(base + 0.0011 * k + slope * (0.6 * s + 7.5 * l + 9.0 * s * l), 4)
                     for l in grid["index_2"]] for s in grid["index_1"]]
            for k, table in enumerate(TABLES)}


def test_yosys_maps_onto_a_library_with_a_refined_table(tmp_path):
    yosys = shutil.which("yosys")
    assert yosys, "Yosys is not on PATH"

    # render the three cells
    header, kit_cell = kit_header(tmp_path)
    slews = {"index_1": [0.01, 0.2, 0.6, 1.5], "index_2": KIT_GRID["index_2"]}
    pin_cap = {"capacitance": 0.0024, "rise": 0.0023, "fall": 0.0024}
    nand_groups = []
    for pin, slope in (("A", 1.0), ("B", 1.1)):
        tables = cell_tables(KIT_GRID, 0.021, slope)
        tables["cell_fall"] = cell_tables(slews, 0.019, slope)["cell_fall"]
        nand_groups.append({"pin": pin, "output": "Y", "sense": "negative_unate", "states": [{}], "whens": [""],
                            "tables": tables, "grids": {"cell_fall": slews}})
    cells = {
        "tiny_inv": ({"inputs": ["A"], "outputs": ["Y"], "functions": {"Y": "(!A)"}},
                     [{"pin": "A", "output": "Y", "sense": "negative_unate", "states": [{}], "whens": [""],
                       "tables": cell_tables(KIT_GRID, 0.018, 0.9)}], 3.7536),
        "tiny_buf": ({"inputs": ["A"], "outputs": ["Y"], "functions": {"Y": "(A)"}},
                     [{"pin": "A", "output": "Y", "sense": "positive_unate", "states": [{}], "whens": [""],
                       "tables": cell_tables(KIT_GRID, 0.052, 0.8)}], 3.7536),
        "tiny_nand2": ({"inputs": ["A", "B"], "outputs": ["Y"], "functions": {"Y": "(!(A&B))"}},
                       nand_groups, 3.7536),
    }
    paths = []
    for name, (logic_result, groups, area) in cells.items():
        nominal = {"capacitance": {pin: pin_cap for pin in logic_result["inputs"]},
                   "kit_grids": {"Y": KIT_GRID}, "groups": groups}
        path = tmp_path / "cells" / f"{name}.lib"
        liberty.write_cell(path, header, liberty.render_cell(name, nominal, logic_result, kit_cell, area), LIMIT)
        paths.append(path)
        print(f"yosys: wrote {path.name}")

    # merge into one library
    merged = tmp_path / "refined.lib"
    liberty.merge(paths, merged, "refined__tt_025C_1v80")
    text = merged.read_text()
    library = parse_liberty(text)
    templates = templates_of(library)
    print(f"yosys: merged library holds templates {sorted(templates)}")

    # check the refined template and index lines
    kit_length, refined_length = len(templates["tiny_nand2_Y"][0]), len(templates["tiny_nand2_Y_1"][0])
    print(f"yosys: tiny_nand2_Y_1 has {refined_length} slews, the kit template tiny_nand2_Y {kit_length}")
    assert refined_length > kit_length
    assert sorted(templates) == ["tiny_buf_Y", "tiny_inv_Y", "tiny_nand2_Y", "tiny_nand2_Y_1"]
    assert text.count('cell_fall ("tiny_nand2_Y_1")') == 2
    assert table_index_lines(library) == []
    assert len(re.findall(r"^\s*index_[12]\s*\(", text, re.M)) == 2 * len(templates)

    # map the adder with Yosys and ABC
    netlist, log = tmp_path / "mapped.v", tmp_path / "yosys.log"
    design = cfg.ROOT / "designs" / "adder4.v"
    script = (f"read_verilog {design}; synth -flatten -top adder4; abc -liberty {merged}; "
              f"opt_clean; stat -liberty {merged}; write_verilog -noattr {netlist}")
    # Run with a short TMPDIR because Yosys's abc hangs when the temporary path is long.
    env = dict(os.environ, TMPDIR="/tmp")
    code, output = run([yosys, "-q", "-l", log, "-p", script], tmp_path, env)
    print(output)
    assert code == 0, f"yosys exited with {code}"
    assert "ABC failed" not in output and "ERROR" not in output
    complaints = [line for line in output.splitlines() if "Warning" in line]
    assert complaints == [], f"Yosys warned: {complaints}"
    assert "ABC failed" not in log.read_text()
    area = re.search(r"Chip area for module '\\adder4':\s*([\d.]+)", log.read_text())
    print(f"yosys: chip area {area.group(1) if area else 'not reported'}")

    # check the mapped cells
    instances = re.findall(r"^\s+(\\?[\w$]+)\s+(\\?[\w$\[\].]+)\s*\($", netlist.read_text(), re.M)
    counts = {}
    for cell, _ in instances:
        counts[cell] = counts.get(cell, 0) + 1
    print(f"yosys: mapped netlist instantiates {counts}")
    assert instances
    assert all(cell.startswith("tiny_") for cell in counts)
