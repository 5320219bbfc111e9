# Three-state arc tests

import copy
import json
import math
import shutil

import pytest

from osocvgen import config as cfg
from osocvgen import kit, logic, nominal, pool
from osocvgen.qa import three_state_cap
from osocvgen.writers import liberty, verilog

CELL = "sky130_fd_sc_hd__ebufn_2"
CASES = cfg.ROOT / "tests" / "cases"
LEFT_OUT = CASES / "left_out" / f"{CELL}.lib"
LEFT_OUT_ROW = f"osocvgen:liberty:{CELL}/tt/present"
FF = 1e-15
ROWS = [{"inputs": {"A": 0, "TE_B": 0}, "Z": "0"}, {"inputs": {"A": 0, "TE_B": 1}, "Z": "Z"},
        {"inputs": {"A": 1, "TE_B": 0}, "Z": "1"}, {"inputs": {"A": 1, "TE_B": 1}, "Z": "Z"}]


@pytest.fixture(scope="module")
def prepared():
    config = cfg.load()
    corner = cfg.corner_by_name(config, "tt")
    data = kit.prepare(corner, config["library"]["cells"], extracted=config["library"]["extracted"])
    return config, corner, data


def ebufn_logic(data, corner, tmp_path):
    return logic.analyse(CELL, data["liberty"]["cells"][CELL], data["liberty"]["header"], data["netlists"][CELL],
                         data["models"][CELL], corner, tmp_path)


def test_enable_and_disable_arcs_from_the_truth_table():
    arcs = logic.derive_three_state_arcs(["A", "TE_B"], ["Z"], ROWS)
    found = {(a["type"], a["when"]): (a["edge"], a["sense"]) for a in arcs}
    print(f"three-state: {len(arcs)} arcs from the ebufn truth table: {found}")
    assert found == {
        ("three_state_enable", "!A"): ("fall", "negative_unate"),
        ("three_state_disable", "!A"): ("rise", "positive_unate"),
        ("three_state_enable", "A"): ("rise", "negative_unate"),
        ("three_state_disable", "A"): ("fall", "positive_unate"),
    }
    assert all(a["pin"] == "TE_B" for a in arcs)
    assert logic.derive_arcs(["A", "TE_B"], ["Z"], ROWS) == [
        {"pin": "A", "output": "Z", "state": {"TE_B": 0}, "when": "!TE_B", "sense": "positive_unate",
         "type": "combinational"}]


def test_function_treats_floating_rows_as_free():
    ones = [i for i, row in enumerate(ROWS) if row["Z"] == "1"]
    floats = [i for i, row in enumerate(ROWS) if row["Z"] == "Z"]
    text = logic.function_text(["A", "TE_B"], logic.minimise(["A", "TE_B"], ones, floats))
    fixed = logic.function_text(["A", "TE_B"], logic.minimise(["A", "TE_B"], ones))
    print(f"three-state: Z = {text} with the floating rows free, {fixed} without")
    assert text == "(A)"


@pytest.mark.parametrize("share, refused", [(0.99, False), (1.01, True)])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_settled_current_limit(prepared, tmp_path, monkeypatch, share, refused, edge):
    config, corner, data = prepared
    header, cell_data = data["liberty"]["header"], data["liberty"]["cells"][CELL]
    logic_result = ebufn_logic(data, corner, tmp_path)
    grids = {"Z": cell_data["grids"]["Z"]}
    charge = 5e-15 * corner.vdd
    held_s = nominal.LEAD_S + 4.0 * nominal.SETTLE_FLOOR_S
    settled = share * nominal.SETTLED_SHARE * charge / held_s

    # a floating state whose one edge still draws current at the end
    def fake_run(jobs, **_):
        results = []
        for _ in jobs:
            found = {"rise": {"charge": -charge, "settled": 1e-12}, "fall": {"charge": charge, "settled": -1e-12}}
            found[edge]["settled"] = settled if edge == "rise" else -settled
            results.append(found)
        return results

    monkeypatch.setattr(nominal.pool, "run_jobs", fake_run)
    state = [{"A": 0, "TE_B": 1}]
    print(f"three-state: {edge} settled current at {share:.2f} of the limit ({settled:.3g} A)")
    if refused:
        with pytest.raises(nominal.NominalError, match=f"\\({edge}\\) still draws"):
            nominal.output_capacitance(CELL, logic_result, header, corner, data["netlists"][CELL],
                                       data["models"][CELL], cell_data, grids, states=state)
    else:
        found = nominal.output_capacitance(CELL, logic_result, header, corner, data["netlists"][CELL],
                                           data["models"][CELL], cell_data, grids, states=state)["Z"]
        assert math.isclose(found[edge] * header["cap_scale"], 5e-15, rel_tol=1e-9)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_three_state_group_holds_the_slower_state(order):
    slow = {"cell_rise": [[2.0, 3.0]], "rise_transition": [[1.0, 1.5]]}
    fast = {"cell_rise": [[1.0, 3.5]], "rise_transition": [[0.5, 2.0]]}
    fall = {"cell_fall": [[4.0, 5.0]], "fall_transition": [[1.0, 1.0]]}
    arcs = [dict(pin="TE_B", output="Z", sense="negative_unate", type="three_state_enable", edge="rise",
                 state={"A": bit}, when="A" if bit else "!A", tables=tables)
            for bit, tables in zip((1, 1), (slow, fast))]
    arcs = [arcs[i] for i in order] + [dict(pin="TE_B", output="Z", sense="negative_unate", type="three_state_enable",
                                            edge="fall", state={"A": 0}, when="!A", tables=fall)]
    groups = nominal.merge_states(arcs, 2.0, 0.5, 1e-9)
    print(f"three-state: order {order} gives {len(groups)} group, cell_rise {groups[0]['tables']['cell_rise']}")
    assert len(groups) == 1
    assert groups[0]["tables"] == {"cell_rise": [[2.0, 3.5]], "cell_fall": [[4.0, 5.0]],
                                   "rise_transition": [[1.0, 2.0]], "fall_transition": [[1.0, 1.0]]}


def test_enable_deck_starts_at_the_other_rail_and_triggers(prepared, tmp_path):
    config, corner, data = prepared
    arcs = ebufn_logic(data, corner, tmp_path)["arcs"]
    arc = next(a for a in arcs if a["type"] == "three_state_enable" and a["edge"] == "rise")
    job, runs = nominal.arc_job(CELL, arc, [(0.0230506, 0.0040094)], data["liberty"]["header"], corner,
                                data["netlists"][CELL], data["models"][CELL], data["liberty"]["cells"][CELL], config)
    print(f"three-state: enable deck of {arc['when']}, {len(runs)} run, input {runs[0]['in_dir']}")
    assert ".ic v(Z)=0.000000e+00" in job.deck.splitlines()
    assert "rpull" not in job.deck
    result = pool.run_jobs([job], use_cache=False)[0]
    measured = result[runs[0]["label"]]
    print(f"three-state: Z rises {measured['delay'] * 1e12:.2f} ps after TE_B falls, "
          f"slew {measured['slew'] * 1e12:.2f} ps")
    assert measured["delay"] > 0.0 and measured["slew"] > 0.0
    values = nominal.point_values(job.name, runs, result, data["liberty"]["header"], corner.vdd, arc["type"])
    assert set(next(iter(values.values()))) == {"cell_rise", "rise_transition", "capacitance_fall"}


def test_disable_deck_pulls_to_the_other_rail_and_triggers(prepared, tmp_path):
    config, corner, data = prepared
    arcs = ebufn_logic(data, corner, tmp_path)["arcs"]
    arc = next(a for a in arcs if a["type"] == "three_state_disable" and a["edge"] == "rise")
    job, runs = nominal.arc_job(CELL, arc, [(0.0230506, 0.0040094)], data["liberty"]["header"], corner,
                                data["netlists"][CELL], data["models"][CELL], data["liberty"]["cells"][CELL], config)
    print(f"three-state: disable deck of {arc['when']} (Z driven low, pulled up)")
    assert "vpull pull_rail 0 dc 1.800000e+00" in job.deck
    assert "rpull Z pull_rail 1.000000e+05" in job.deck
    assert "let target = driven + 1.800000e-01" in job.deck
    result = pool.run_jobs([job], use_cache=False)[0]
    measured = result[runs[0]["label"]]
    print(f"three-state: Z leaves {measured['driven']:.4f} V, 10 % after {measured['delay'] * 1e12:.2f} ps")
    assert abs(measured["driven"]) < 0.05 and measured["delay"] > 0.0

    # a level that was never driven fails
    stray = copy.deepcopy(result)
    stray[runs[0]["label"]]["driven"] = 0.19
    with pytest.raises(nominal.NominalError, match="not driven"):
        nominal.point_values(job.name, runs, stray, data["liberty"]["header"], corner.vdd, arc["type"])


def test_disable_group_is_written_with_scalar_transitions():
    nominal_data = {
        "capacitance": {"A": {"capacitance": 0.001, "rise": 0.001, "fall": 0.0009},
                        "TE_B": {"capacitance": 0.003, "rise": 0.003, "fall": 0.002},
                        "Z": {"capacitance": 0.0031, "rise": 0.0031, "fall": 0.0029}},
        "kit_grids": {"Z": {"index_1": [0.01, 0.1], "index_2": [0.001, 0.01]}},
        "groups": [{"pin": "TE_B", "output": "Z", "sense": "positive_unate", "type": "three_state_disable",
                    "states": [{"A": 0}, {"A": 1}], "whens": ["!A", "A"],
                    "tables": {"cell_rise": [[0.1, 0.2], [0.3, 0.4]], "cell_fall": [[0.5, 0.6], [0.7, 0.8]]}}],
    }
    logic_result = {"inputs": ["A", "TE_B"], "outputs": ["Z"], "functions": {"Z": "(A)"},
                    "three_state": {"Z": "(TE_B)"}}
    kit_cell = {"pg_pins": {"VPWR": {"pg_type": "primary_power", "voltage_name": "VPWR"},
                            "VGND": {"pg_type": "primary_ground", "voltage_name": "VGND"}}}
    text = liberty.render_cell("tiny_ebufn", nominal_data, logic_result, kit_cell, 11.26)
    print(text)
    assert 'three_state : "(TE_B)";' in text and "capacitance : 0.0031;" in text
    assert "timing_type : three_state_disable;" in text and "when" not in text
    assert text.count('("scalar")') == 2 and 'values ("0");' in text


def test_verilog_three_state_path_order(tmp_path):
    data = {"cell": "tiny_ebufn", "time_unit": "1ns", "time_scale": 1e-9, "cap_scale": 1e-12, "inputs": ["A", "TE_B"],
            "outputs": [{"name": "Z", "function": "(A)", "three_state": "(TE_B)", "timing": []}]}
    grid = ([0.01, 0.1], [0.001, 0.01])

    def flat(value):
        return (*grid, [[value, value], [value, value]])

    enable = {"pin": "TE_B", "sense": "negative_unate", "type": "three_state_enable", "when": "",
              "tables": {"cell_rise": flat(0.011), "cell_fall": flat(0.012)}}
    disable = {"pin": "TE_B", "sense": "positive_unate", "type": "three_state_disable", "when": "",
               "tables": {"cell_rise": flat(0.013), "cell_fall": flat(0.014)}}
    data["outputs"][0]["timing"] = [disable, enable]
    paths = verilog.specify_paths(data, 40e-12, 6e-15)
    print(f"three-state: TE_B path (01, 10, 0z, z1, 1z, z0) = {paths[0]['delays']}")
    assert paths[0]["delays"] == ["0.011", "0.012", "0.013", "0.011", "0.014", "0.012"]
    text = verilog.render_cell(data, "tiny.lib", "tt", 40e-12, 6e-15)
    assert "assign Z = (TE_B) ? 1'bz : (A);" in text
    data["outputs"][0]["timing"] = [enable]
    with pytest.raises(verilog.WriterError, match="both an enable and a disable"):
        verilog.specify_paths(data, 40e-12, 6e-15)


def test_small_signal_capacitance_of_an_ideal_capacitor(prepared):
    config, corner, data = prepared
    cell_data = {"name": "capcell", "pg_pins": data["liberty"]["cells"][CELL]["pg_pins"],
                 "pins": {"A": {"direction": "inout"}, "Y": {"direction": "output"}}}
    job = three_state_cap.ac_job("capcell", "A", {}, str(CASES / "cap_cell.spice"), data["models"][CELL], cell_data,
                                 data["liberty"]["header"], corner)
    found = three_state_cap.average_capacitance(pool.run_jobs([job], use_cache=False)[0])
    print(f"three-state: a 2.5 fF capacitor reads {found / FF:.5f} fF, susceptance over 2 pi f")
    assert found == pytest.approx(2.5 * FF, rel=1e-4)


def test_small_signal_average_is_the_mean_over_the_swing():
    omega = 2.0 * math.pi * three_state_cap.FREQUENCY_HZ
    points = three_state_cap.biases(1.8)
    print(f"three-state: {len(points)} bias points from {points[0]:.3f} V to {points[-1]:.3f} V")
    assert points[0] == pytest.approx(0.05) and points[-1] == pytest.approx(1.75)
    result = {f"b{n}": {"conductance": 0.0, "susceptance": omega * (1.0 + n) * FF} for n in range(len(points))}
    assert three_state_cap.average_capacitance(result) == pytest.approx(9.5 * FF)


@pytest.mark.parametrize("conductance, passes", [(0.99, True), (1.0, False)])
def test_driven_output_is_refused(conductance, passes):
    result = {f"b{n}": {"conductance": 0.0, "susceptance": 1e-6} for n in range(three_state_cap.BIAS_POINTS)}
    result["b7"]["conductance"] = -conductance * 1e-6
    if passes:
        assert three_state_cap.average_capacitance(result) > 0.0
    else:
        with pytest.raises(three_state_cap.CheckError, match="driven at bias point 7"):
            three_state_cap.average_capacitance(result)
    del result["b3"]
    with pytest.raises(three_state_cap.CheckError, match="no 'b3'"):
        three_state_cap.average_capacitance(result)


@pytest.mark.parametrize("written, passes", [(1.0999, True), (1.1001, False), (0.9001, True), (0.8999, False)])
def test_bound_on_both_sides(written, passes):
    error, passed = three_state_cap.judge(written * FF, 1.0 * FF)
    print(f"three-state: written {written:.4f} against 1 fF is {error:+.2f} %, {'pass' if passed else 'fail'}")
    assert passed == passes


def test_written_output_capacitance(tmp_path):
    path = tmp_path / "tiny_ebufn.lib"
    lib = (CASES / "tiny_cap.lib").read_text().replace(
        '      function : "(!A)";', '      function : "(!A)";\n      three_state : "(A)";\n'
        '      capacitance : 0.0031;\n      rise_capacitance : 0.0031;\n      fall_capacitance : 0.0029;')
    path.write_text(lib)
    found = three_state_cap.written_output_capacitance(path, "tiny_inv")
    print(f"three-state: written Y capacitance {found}")
    assert found["Y"]["rise"] == pytest.approx(3.1 * FF) and found["Y"]["fall"] == pytest.approx(2.9 * FF)
    path.write_text(lib.replace("fall_capacitance : 0.0029;", "fall_capacitance : x;"))
    with pytest.raises(three_state_cap.CheckError, match="lacks a numeric"):
        three_state_cap.written_output_capacitance(path, "tiny_inv")
    with pytest.raises(three_state_cap.CheckError, match="not found"):
        three_state_cap.written_output_capacitance(tmp_path / "missing.lib", "tiny_inv")


def test_check_fails_when_the_driver_is_left_on(prepared, tmp_path):
    config, corner, data = prepared
    header, cell_data = data["liberty"]["header"], data["liberty"]["cells"][CELL]
    logic_result = ebufn_logic(data, corner, tmp_path)
    grids = {"Z": cell_data["grids"]["Z"]}
    off = nominal.output_capacitance(CELL, logic_result, header, corner, data["netlists"][CELL], data["models"][CELL],
                                     cell_data, grids)["Z"]
    jobs = [three_state_cap.ac_job(CELL, "Z", row["inputs"], data["netlists"][CELL], data["models"][CELL], cell_data,
                                   header, corner) for row in logic_result["rows"] if row["Z"] == "Z"]
    small_signal = max(three_state_cap.average_capacitance(result) for result in pool.run_jobs(jobs))
    judged = {edge: three_state_cap.judge(off[edge] * header["cap_scale"], small_signal) for edge in ("rise", "fall")}
    print(f"three-state: small-signal {small_signal / FF:.4f} fF; driver off: rise {off['rise'] * 1e3:.4f} fF "
          f"({judged['rise'][0]:+.1f} %), fall {off['fall'] * 1e3:.4f} fF ({judged['fall'][0]:+.1f} %)")
    assert all(passed for _, passed in judged.values())

    # a driver left on fights or helps the source, so one edge draws no charge
    for state in ({"A": 1, "TE_B": 0}, {"A": 0, "TE_B": 0}):
        with pytest.raises(nominal.NominalError, match="is not positive|after the swing, so it is driven"):
            nominal.output_capacitance(CELL, logic_result, header, corner, data["netlists"][CELL], data["models"][CELL],
                                       cell_data, grids, states=[state])
        print(f"three-state: the transient measure refuses Z with the driver on ({logic.state_text(state)})")

        # the small-signal deck refuses a driven output
        driven = three_state_cap.ac_job(CELL, "Z", state, data["netlists"][CELL], data["models"][CELL],
                                        cell_data, header, corner)
        with pytest.raises(three_state_cap.CheckError, match="driven"):
            three_state_cap.average_capacitance(pool.run_jobs([driven])[0])
        print(f"three-state: the small-signal check refuses Z with the driver on ({logic.state_text(state)})")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_largest_average_over_the_floating_states(order):
    omega = 2.0 * math.pi * three_state_cap.FREQUENCY_HZ
    results = [{f"b{n}": {"conductance": 0.0, "susceptance": omega * farads}
                for n in range(three_state_cap.BIAS_POINTS)} for farads in (2.0 * FF, 3.0 * FF)]
    found = three_state_cap.largest_average([results[i] for i in order])
    print(f"three-state: states in order {order} give {found / FF:.3f} fF")
    assert found == pytest.approx(3.0 * FF)
    with pytest.raises(three_state_cap.CheckError, match="no floating state"):
        three_state_cap.largest_average([])


def test_written_output_capacitance_must_be_the_larger(tmp_path):
    path = tmp_path / "tiny_ebufn.lib"
    path.write_text((CASES / "tiny_cap.lib").read_text().replace(
        '      function : "(!A)";', '      function : "(!A)";\n      three_state : "(A)";\n'
        '      capacitance : 0.0030;\n      rise_capacitance : 0.0031;\n      fall_capacitance : 0.0029;'))
    print("three-state: a written capacitance below the larger of rise and fall fails")
    with pytest.raises(three_state_cap.CheckError, match="not the larger"):
        three_state_cap.written_output_capacitance(path, "tiny_inv")


def without_cell(text, cell):
    """A merged library's text less one cell's block, when it holds the cell."""
    begin, end = f"/* begin cell {cell} */", f"/* end cell {cell} */"
    if begin not in text:
        return text
    return text[:text.index(begin)] + text[text.index(end) + len(end):]


def check_build(tmp_path, monkeypatch, listed, left_out_text=None, dropped=()):
    """A build folder with the built merged library less CELL and the dropped cells, the flow's logic results,
    a left-out file of CELL when given, and the committed pending list with CELL's row only when listed. The
    committed list names the cells that the built library leaves out."""
    monkeypatch.setattr(three_state_cap, "BUILD", tmp_path)
    corner = cfg.corner_by_name(cfg.load(), "tt")
    text = (cfg.ROOT / "build" / "lib" / f"{corner.lib_name}.lib").read_text()
    for cell in (CELL, *dropped):
        text = without_cell(text, cell)
    (tmp_path / "lib").mkdir()
    (tmp_path / "lib" / f"{corner.lib_name}.lib").write_text(text)
    (tmp_path / "logic").symlink_to(cfg.ROOT / "build" / "logic")
    if left_out_text is not None:
        (tmp_path / "left_out" / "tt").mkdir(parents=True)
        (tmp_path / "left_out" / "tt" / f"{CELL}.lib").write_text(left_out_text)
    rows = [line for line in (cfg.ROOT / "signoff" / "pending").read_text().splitlines()
            if not line.startswith(f"osocvgen:liberty:{CELL}/tt/present")]
    if listed:
        rows.append(f"{LEFT_OUT_ROW}  left out in this test")
    pending = tmp_path / "pending"
    pending.write_text("\n".join(rows) + "\n")
    return pending


def stop_before_simulating(monkeypatch):
    reached = []

    def stop(jobs, **kwargs):
        reached.extend(job.name for job in jobs)
        raise three_state_cap.CheckError("stopped before simulating")

    monkeypatch.setattr(three_state_cap.pool, "run_jobs", stop)
    return reached


def test_check_reads_every_cell_from_the_merged_library(tmp_path, monkeypatch):
    print("three-state: the check fails without a merged library, or on a cell it lacks that is not listed")
    pending = tmp_path / "pending"
    pending.write_text("")
    monkeypatch.setattr(three_state_cap, "BUILD", tmp_path)
    with pytest.raises(three_state_cap.CheckError, match="run make lib first"):
        three_state_cap.run("tt", pending_path=pending)

    # the merged library less nand2_1, listed and then not
    build = tmp_path / "build"
    build.mkdir()
    pending = check_build(build, monkeypatch, True, LEFT_OUT.read_text(), ["sky130_fd_sc_hd__nand2_1"])
    with pytest.raises(three_state_cap.CheckError, match="0 cells named sky130_fd_sc_hd__nand2_1"):
        three_state_cap.run("tt", pending_path=pending)
    with pending.open("a") as handle:
        handle.write("osocvgen:liberty:sky130_fd_sc_hd__nand2_1/tt/present  left out in this test\n")
    reached = stop_before_simulating(monkeypatch)
    with pytest.raises(three_state_cap.CheckError, match="stopped before simulating"):
        three_state_cap.run("tt", pending_path=pending)
    assert reached and all(name.startswith(CELL) for name in reached)


def test_listed_cell_is_judged_from_its_left_out_file(tmp_path, monkeypatch, capsys):
    pending = check_build(tmp_path, monkeypatch, True, LEFT_OUT.read_text())
    assert three_state_cap.run("tt", pending_path=pending)
    shown = capsys.readouterr().out
    print(shown)
    assert (f"three-state capacitance: {CELL} is left out of the library ({LEFT_OUT_ROW}); judging the file this "
            f"run wrote, {tmp_path / 'left_out' / 'tt' / f'{CELL}.lib'}") in shown

    # the rows hold the left-out file's values, which differ from the build's
    rows = json.loads((tmp_path / "qa" / "three_state_cap_tt.json").read_text())["rows"]
    found = {row["key"]: row["written"] for row in rows}
    print(f"three-state: written Z capacitance from {LEFT_OUT.name}: {found}")
    assert found == pytest.approx({f"{CELL}/Z/rise/tt": 5.1 * FF, f"{CELL}/Z/fall/tt": 4.7 * FF}, rel=1e-9)


def test_listed_cell_without_its_left_out_file_fails(tmp_path, monkeypatch):
    print("three-state: a listed three-state cell that this run did not write fails")
    pending = check_build(tmp_path, monkeypatch, True)
    reached = stop_before_simulating(monkeypatch)
    with pytest.raises(three_state_cap.CheckError, match="the run must characterise the cell"):
        three_state_cap.run("tt", pending_path=pending)
    assert not reached


def test_unlisted_cell_missing_from_the_library_fails(tmp_path, monkeypatch):
    print("three-state: an unlisted three-state cell that the merged library lacks fails, left-out file or not")
    pending = check_build(tmp_path, monkeypatch, False, LEFT_OUT.read_text())
    reached = stop_before_simulating(monkeypatch)
    with pytest.raises(three_state_cap.CheckError, match=f"0 cells named {CELL}"):
        three_state_cap.run("tt", pending_path=pending)
    assert not reached


def test_logic_result_without_three_state_entry_fails(tmp_path, monkeypatch):
    print("three-state: a logic result that does not say whether the cell has a three-state output fails")
    pending = check_build(tmp_path, monkeypatch, True, LEFT_OUT.read_text())
    (tmp_path / "logic").unlink()
    shutil.copytree(cfg.ROOT / "build" / "logic", tmp_path / "logic")
    data = json.loads((tmp_path / "logic" / f"{CELL}.json").read_text())
    del data["three_state"]
    (tmp_path / "logic" / f"{CELL}.json").write_text(json.dumps(data))
    with pytest.raises(three_state_cap.CheckError, match="has no three_state entry"):
        three_state_cap.run("tt", pending_path=pending)


@pytest.mark.parametrize("old, new, message", [
    ('      three_state : "(TE_B)";\n', "", "are not the logic step's"),
    ("fall_capacitance : 0.0047;", "fall_capacitance : x;", "lacks a numeric"),
    ('cell ("sky130_fd_sc_hd__ebufn_2")', 'cell ("sky130_fd_sc_hd__ebufn_1")', f"0 cells named {CELL}")])
def test_garbled_left_out_file_fails(tmp_path, monkeypatch, old, new, message):
    print(f"three-state: a left-out file with {old.strip()!r} as {new.strip()!r} fails")
    text = LEFT_OUT.read_text()
    assert text.count(old) == 1
    pending = check_build(tmp_path, monkeypatch, True, text.replace(old, new))
    reached = stop_before_simulating(monkeypatch)
    with pytest.raises(three_state_cap.CheckError, match=message):
        three_state_cap.run("tt", pending_path=pending)
    assert not reached
