# Tight pin capacitance check tests

import copy
from pathlib import Path

import pytest

from osocvgen import config as cfg
from osocvgen import kit, pool
from osocvgen.pending import PendingError
from osocvgen.qa import nominal_record, pincap

CASES = Path(__file__).resolve().parent / "cases"
BUILD = cfg.ROOT / "build"
DRIVER = "sky130_fd_sc_hd__clkinv_8"
MUX = "sky130_fd_sc_hd__mux2i_2"
DRIVER_ARC = {"pin": "A", "output": "Y", "sense": "negative_unate", "state": {}, "when": ""}
FF, PS = 1e-15, 1e-12
VDD = 1.8


def check_result(charge, pin_end, ends, area=3.24 * FF):
    # an ideal 2 fF draws a weighted charge of 2 fF times (1.8 V)^2 / 2 on either edge
    return {"pincap": {"charge": charge, "area": area, "pin_end": pin_end, "pin_slew": 1500 * PS,
                       **{f"end_{name}": v for name, v in ends.items()}}}


@pytest.mark.parametrize("written,passed", [(2.0 * 1.0499, True), (2.0 * 1.0501, False),
                                            (2.0 * 0.9501, True), (2.0 * 0.9499, False)])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_bound_on_both_sides(written, passed, edge):
    # 3.6 fC over 1.8 V is 2 fF; a falling pin returns it through the sense source
    charge = 3.6 * FF if edge == "rise" else -3.6 * FF
    result = check_result(charge, VDD if edge == "rise" else 0.0, {"Y": 0.0 if edge == "rise" else VDD})
    row = pincap.judge_result(result, edge, written * FF, VDD, 5.0)
    print(f"pin capacitance: {written:.5f} fF written against 2 fF delivered on a {edge} edge is "
          f"{row['error_pct']:+.2f} %, passes {row['passed']}")
    assert row["delivered"] == pytest.approx(2.0 * FF, rel=1e-12)
    assert row["whole"] == pytest.approx(2.0 * FF, rel=1e-12)
    assert row["passed"] is passed


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_charge_of_the_other_edge_fails(edge):
    print(f"pin capacitance: a {edge} edge whose charge has the other edge's sign fails")
    charge = -3.6 * FF if edge == "rise" else 3.6 * FF
    result = check_result(charge, VDD if edge == "rise" else 0.0, {"Y": 0.0})
    with pytest.raises(pincap.CheckError, match="no positive charge"):
        pincap.judge_result(result, edge, 2.0 * FF, VDD, 5.0)


@pytest.mark.parametrize("pin_end, ends, match", [(1.7, {"Y": 0.0}, "pin ended at 1.700 V"),
                                                  (1.8, {"Y": 0.0, "Z": 0.9}, "output Z had not settled"),
                                                  (1.8, {}, "no output level")])
def test_unsettled_run_fails(pin_end, ends, match):
    print(f"pin capacitance: a run that ends with the pin at {pin_end} V and outputs {ends} fails")
    with pytest.raises(pincap.CheckError, match=match):
        pincap.judge_result(check_result(3.6 * FF, pin_end, ends), "rise", 2.0 * FF, VDD, 5.0)


def test_weighted_charge_of_a_nonlinear_pin():
    """A pin of 1 fF over the first half of its swing and 3 fF over the second draws Q(v) = v fF/V up to 0.9 V,
    then 0.9 + 3 (v - 0.9) fC. The integral of Q over v is 0.405 + 0.81 + 1.215 = 2.43 fC V, so the weighted
    value is 2 x 2.43 / 3.24 = 1.5 fF, where the whole charge over the swing gives 2 fF."""
    result = check_result(3.6 * FF, VDD, {"Y": 0.0}, area=2.43 * FF)
    row = pincap.judge_result(result, "rise", 1.5 * FF, VDD, 5.0)
    print(f"pin capacitance: the two-part pin gives {row['delivered'] / FF:.4f} fF", flush=True)
    assert row["delivered"] == pytest.approx(1.5 * FF, rel=1e-12) and row["passed"]


def test_negative_weighted_charge_fails():
    print("pin capacitance: a weighted charge below zero fails")
    with pytest.raises(pincap.CheckError, match="weighted charge on the rise edge is not positive"):
        pincap.judge_result(check_result(3.6 * FF, VDD, {"Y": 0.0}, area=-3.24 * FF), "rise", 2.0 * FF, VDD, 5.0)


@pytest.mark.parametrize("missing", ["charge", "area", "pin_end", "pin_slew"])
def test_missing_measure_in_the_result_fails(missing):
    print(f"pin capacitance: a result without {missing} fails")
    result = check_result(3.6 * FF, VDD, {"Y": 0.0})
    del result["pincap"][missing]
    with pytest.raises(pincap.CheckError, match="no measure"):
        pincap.judge_result(result, "rise", 2.0 * FF, VDD, 5.0)


THRESHOLDS = {"slew_lower_threshold_pct_rise": 20.0, "slew_upper_threshold_pct_rise": 80.0,
              "slew_lower_threshold_pct_fall": 10.0, "slew_upper_threshold_pct_fall": 90.0}


def test_series_resistor_by_hand():
    """A single-pole rise from 20 % to 80 % takes tau ln 4, so 1.5 ns on 2.5 fF needs tau = 1.0820 ns and
    R = 432.8 kohm; a fall from 90 % to 10 % takes tau ln 9, so 1.0 ns on 2 fF needs tau = 0.4551 ns and
    R = 227.6 kohm."""
    rise = pincap.series_resistance(2.5 * FF, 1500 * PS, THRESHOLDS, "rise")
    fall = pincap.series_resistance(2.0 * FF, 1000 * PS, THRESHOLDS, "fall")
    print(f"pin capacitance: {rise / 1e3:.1f} kohm for the rise, {fall / 1e3:.1f} kohm for the fall", flush=True)
    assert rise == pytest.approx(432.8e3, rel=1e-3) and fall == pytest.approx(227.6e3, rel=1e-3)
    volts, _ = pincap.edge_thresholds(THRESHOLDS, "fall", VDD)
    assert volts == pytest.approx((1.62, 0.18))


@pytest.mark.parametrize("written, slew, match", [(0.0, 1500 * PS, "positive"), (2.0 * FF, -1.0 * PS, "positive")])
def test_series_resistor_of_a_bad_value_fails(written, slew, match):
    print(f"pin capacitance: a series resistor for {written} F and {slew} s fails")
    with pytest.raises(pincap.CheckError, match=match):
        pincap.series_resistance(written, slew, THRESHOLDS, "rise")


def test_swapped_thresholds_fail():
    print("pin capacitance: slew thresholds out of order fail")
    swapped = dict(THRESHOLDS, slew_lower_threshold_pct_rise=80.0, slew_upper_threshold_pct_rise=20.0)
    with pytest.raises(pincap.CheckError, match="not in order"):
        pincap.series_resistance(2.0 * FF, 1500 * PS, swapped, "rise")
    with pytest.raises(KeyError):
        pincap.series_resistance(2.0 * FF, 1500 * PS, {}, "rise")


def test_verdicts():
    print("pin capacitance: a listed miss passes the run, a listed pass and an unlisted miss fail it")
    assert pincap.verdict(True, False) == ("pass", False)
    assert pincap.verdict(False, True) == ("listed miss", False)
    assert pincap.verdict(False, False)[1] is True
    assert pincap.verdict(True, True)[1] is True


def test_pending_rows(tmp_path):
    print("pin capacitance: listed misses and left-out cells are read from the pending list, a garbled row fails")
    path = tmp_path / "pending"
    path.write_text("own:pin_capacitance:inv/A/fall/tt  3 % short\n"
                    "own:pin_capacitance:inv/A/fall/ss  another corner\n"
                    "osocvgen:liberty:big_cell/tt/present  left out\n")
    assert pincap.pending_rows(path, "tt") == ({"inv/A/fall/tt": "3 % short"}, {"big_cell"})
    path.write_text("own:pin_capacitance:inv/A/fall/tt\n")
    with pytest.raises(PendingError):
        pincap.pending_rows(path, "tt")


def test_written_capacitance_from_liberty(tmp_path):
    print("pin capacitance: rise and fall are read from the Liberty, a missing or garbled file fails")
    assert pincap.written_capacitance(CASES / "tiny_cap.lib", "tiny_inv") == {
        "A": {"rise": pytest.approx(2.3 * FF), "fall": pytest.approx(2.1 * FF)}}
    with pytest.raises(pincap.CheckError, match="not found"):
        pincap.written_capacitance(tmp_path / "none.lib", "tiny_inv")
    garbled = tmp_path / "garbled.lib"
    garbled.write_text((CASES / "tiny_cap.lib").read_text().replace("fall_capacitance : 0.0021;",
                                                                    "fall_capacitance : x;"))
    with pytest.raises(pincap.CheckError, match="lacks a numeric"):
        pincap.written_capacitance(garbled, "tiny_inv")
    unequal = tmp_path / "unequal.lib"
    unequal.write_text((CASES / "tiny_cap.lib").read_text().replace("      capacitance : 0.0023;",
                                                                    "      capacitance : 0.0022;"))
    with pytest.raises(pincap.CheckError, match="not the larger"):
        pincap.written_capacitance(unequal, "tiny_inv")


@pytest.fixture(scope="module")
def prepared():
    config = cfg.load()
    corner = cfg.corner_by_name(config, "tt")
    data = kit.prepare(corner, config["library"]["cells"], extracted=config["library"]["extracted"])
    cells = copy.deepcopy(data["liberty"]["cells"])
    cells["capcell"] = {"name": "capcell", "pg_pins": cells[DRIVER]["pg_pins"],
                        "pins": {"A": {"direction": "input"}, "Y": {"direction": "output"}}}
    data = dict(data, liberty=dict(data["liberty"], cells=cells),
                netlists=dict(data["netlists"], capcell=str(CASES / "cap_cell.spice")))
    return corner, data


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_ideal_capacitor_cell(prepared, edge):
    corner, data = prepared
    source = {"edge": edge, "when": "", "state": {}, "slew": 0.04, "load": 0.005}
    job = pincap.check_job("capcell", "A", source, data, corner, DRIVER, DRIVER_ARC, 1500 * PS, 2.5 * FF)
    result = pool.run_jobs([job])[0]
    right, high = (pincap.judge_result(result, edge, written, corner.vdd, 5.0) for written in (2.5 * FF, 2.65 * FF))
    print(f"pin capacitance: a 2.5 fF capacitor on A ({edge}) takes {right['delivered'] / FF:.4f} fF of charge over "
          f"the swing, its edge {right['pin_slew'] / PS:.1f} ps through the resistor; written 6 % high it is "
          f"{high['error_pct']:+.2f} %")
    assert right["delivered"] == pytest.approx(2.5 * FF, rel=0.005)
    # the resistor sets the edge, the driver moves it a little
    assert 1450 * PS <= right["pin_slew"] <= 1700 * PS
    assert right["passed"] and not high["passed"]


def bins(path):
    return {line.split()[2] + " " + line.split()[3] for line in Path(path).read_text().splitlines()
            if line.startswith("* bin ")}


def test_two_cell_deck_includes_one_trimmed_copy(prepared):
    corner, data = prepared
    cell = "sky130_fd_sc_hd__mux2i_2"
    print(f"pin capacitance: {DRIVER} into {cell} A0 runs with one trimmed copy cut for both cells")
    written = pincap.written_capacitance(cfg.ROOT / "lib" / "tt" / f"{cell}.lib", cell)["A0"]["fall"]
    grid = data["liberty"]["cells"][cell]["grids"]["Y"]
    jobs = []
    # the lightest load, where the output switches earliest in the pin's edge
    for bit in (0, 1):
        source = {"edge": "fall", "when": f"{'' if bit else '!'}A1&!S", "state": {"A1": bit, "S": 0},
                  "slew": grid["index_1"][-1], "load": grid["index_2"][0]}
        jobs.append(pincap.check_job(cell, "A0", source, data, corner, DRIVER, DRIVER_ARC, 1500 * PS, written))

    # check the one copy and its bins
    for job in jobs:
        models = [line for line in job.deck.splitlines() if line.startswith(".include") and "/models/" in line]
        assert len(models) == 1 and models[0].endswith('/clkinv_8+mux2i_2.spice"'), models
    pair = kit.models_for(data, [cell, DRIVER])
    alone = {name: bins(data["models"][name]) for name in (DRIVER, cell)}
    print(f"pin capacitance: {len(bins(pair))} bin sets in the pair's copy, {len(alone[DRIVER])} in {DRIVER}'s, "
          f"{len(alone[cell])} in {cell}'s")
    assert bins(pair) == alone[DRIVER] | alone[cell] and bins(pair) - alone[DRIVER]
    assert "* cells: " + " ".join(sorted([DRIVER, cell])) in Path(pair).read_text()

    # run both side states through the cache, which make check shares; the written value is the larger
    rows = [pincap.judge_result(result, "fall", written, corner.vdd, 5.0) for result in pool.run_jobs(jobs)]
    largest = max(row["delivered"] for row in rows)
    print(f"pin capacitance: written {written / FF:.4f} fF, delivered {rows[0]['delivered'] / FF:.4f} fF with A1 "
          f"low and {rows[1]['delivered'] / FF:.4f} fF with A1 high, {(written / largest - 1) * 100:+.2f} % against "
          "the larger")
    assert abs(written / largest - 1.0) <= 0.05

    # two copies define the same devices twice
    twice = "\n".join(f'.include "{pool.run_path(data["models"][name])}"' for name in (DRIVER, cell))
    job = jobs[0]
    broken = pool.Job(job.name + " with two copies", job.deck.replace(models[0], twice), job.includes, job.expect)
    with pytest.raises(pool.SimError):
        pool.run_one(broken, use_cache=False)
    print("pin capacitance: the same deck with both cells' own copies fails in ngspice")


def sample_record(cells, tmp_path):
    """A nominal record of sample cells from the flow's results, written and read back."""
    rows = {cell: {"commit": "0" * 40, "tree": "clean", "liberty": "0" * 64, "decks": [(f"{cell} deck", "0" * 64)],
                   "capacitance": nominal_record.read_nominal(BUILD / "nominal" / "tt" / f"{cell}.json", cell)[0]}
            for cell in cells}
    header = {"corner": "tt", "generator": "a test", "run": "a test", "left_out": "none"}
    path = tmp_path / nominal_record.RECORD
    path.write_text(nominal_record.render_record(header, rows, {"osocvgen/pool.py": "0" * 64}))
    return nominal_record.read_record(path)


@pytest.fixture(scope="module")
def merged():
    config = cfg.load()
    path = BUILD / "lib" / f"{cfg.corner_by_name(config, 'tt').lib_name}.lib"
    return path, kit.parse_library(path)


def test_record_sources_give_the_decks_of_the_nominal_results(prepared, merged, tmp_path):
    corner, data = prepared
    path, library = merged
    record = sample_record([DRIVER, MUX], tmp_path)
    edges, failed = pincap.pin_edges(record, path, library, [DRIVER, MUX], set())
    print(f"pin capacitance: {len(edges)} pin edges of {DRIVER} and {MUX} from the merged library and the record")
    assert not failed and len(edges) == 2 + 6
    for cell, pin, value, source in edges:
        assert value == pincap.written_capacitance(path, cell, library=library)[pin][source["edge"]]
        results = nominal_record.read_nominal(BUILD / "nominal" / "tt" / f"{cell}.json", cell)[0]
        decks = [pincap.check_job(cell, pin, found, data, corner, DRIVER, DRIVER_ARC, 40 * PS, value).deck
                 for found in (source, results[(pin, source["edge"])])]
        assert decks[0] == decks[1]


def test_pin_edge_missing_from_the_record_fails(merged, tmp_path):
    path, library = merged
    record = sample_record([DRIVER, MUX], tmp_path)
    del record["cells"][MUX]["capacitance"][("S", "rise")]
    print("pin capacitance: a pin edge of the merged library that the record lacks fails")
    with pytest.raises(pincap.CheckError, match=f"{MUX} pin S has no rise capacitance row"):
        pincap.pin_edges(record, path, library, [DRIVER, MUX], set())
    with pytest.raises(pincap.CheckError, match=f"holds no row of {MUX}"):
        pincap.pin_edges(sample_record([DRIVER], tmp_path), path, library, [DRIVER, MUX], set())


def test_cell_missing_from_the_library(merged, tmp_path):
    path, library = merged
    record = sample_record([DRIVER], tmp_path)
    absent = "sky130_fd_sc_hd__inv_16"
    print("pin capacitance: a cell that the merged library lacks passes when listed as left out and fails otherwise")
    assert pincap.pin_edges(record, path, library, [DRIVER, absent], {absent})[1] == []
    assert pincap.pin_edges(record, path, library, [DRIVER, absent], set())[1] == [absent]


def test_missing_record_fails(tmp_path):
    print("pin capacitance: the check fails without the nominal record")
    with pytest.raises(nominal_record.RecordError, match="not found"):
        pincap.run("tt", lib=tmp_path)
