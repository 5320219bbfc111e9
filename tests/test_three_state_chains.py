# Composed three-state derate tests

import json

import pytest

from osocvgen import config as cfg
from osocvgen import derates, kit, montecarlo, ocv, pool
from osocvgen.qa import side_files

from flow_files import written_liberty

CELL = "sky130_fd_sc_hd__ebufn_2"


def test_arc_keys_with_and_without_a_kind():
    print("three-state chains: arc keys with and without a three-state kind")
    assert montecarlo.parse_arc_key("c:A:Y:") == ("c", "A", "Y", {}, "combinational")
    assert montecarlo.parse_arc_key("c:TE_B:Z:!A:enable") == ("c", "TE_B", "Z", {"A": 0}, "three_state_enable")
    for garbled in ("c:TE_B:Z:!A:enabled", "c:A:Y", "c::Y:", "c:A:Y:!S&!S", "c:A:Y:S|A1"):
        with pytest.raises(montecarlo.MonteCarloError):
            montecarlo.parse_arc_key(garbled)
    assert montecarlo.composed("TE_B:Z:!A:enable") and not montecarlo.composed("A:Y:!S")


def test_composed_depths_sum_disjoint_samples():
    delays = [float(2 ** power) for power in range(24)]
    depths = derates.compose(delays)
    print(f"three-state chains: 24 stage samples give {len(depths[1])} samples at each depth, "
          f"depth 8 of sample 2 is {depths[8][2]:g}")
    assert depths[1] == delays[:3]
    assert depths[2] == [3.0, 12.0, 48.0]
    assert depths[8][0] == 255.0
    assert depths[8][2] == sum(2.0 ** power for power in range(16, 24))
    assert all(len(values) == 3 for values in depths.values())
    with pytest.raises(derates.DerateError):
        derates.compose(delays[:23])
    with pytest.raises(derates.DerateError):
        derates.compose(delays[:7])


def test_composed_arc_in_the_side_files(tmp_path, monkeypatch):
    # a combinational arc with both edges and a composed enable arc with one
    rows = []
    for index in range(20):
        for edge in ("rise", "fall"):
            for depth in range(1, 9):
                rows.append({"cell": "tiny", "arc": "A:Z:!TE_B", "run": "main", "edge": edge, "depth": depth,
                             "seed": 1000 + index, "delay": repr(depth * (50e-12 + (index % 5) * 1e-12))})
    for index in range(160):
        rows.append({"cell": "tiny", "arc": "TE_B:Z:!A:enable", "run": "main", "edge": "fall", "depth": 1,
                     "seed": 1000 + index, "delay": repr(40e-12 + (index * 7 % 11) * 1e-12)})
    montecarlo.write_samples(tmp_path / "montecarlo" / "tt" / "tiny.csv", rows)
    (tmp_path / "logic").mkdir()
    (tmp_path / "logic" / "tiny.json").write_text(json.dumps({"arcs": [{}, {}, {}]}))
    monkeypatch.setattr(ocv, "BUILD", tmp_path)
    config = cfg.load()
    corner = cfg.corner_by_name(config, "tt")
    aocv_path, pocv_path = ocv.write_cell("tiny", corner, config, tmp_path / "montecarlo" / "tt", tmp_path)

    written = side_files.read_aocv(aocv_path)
    coefficients = side_files.read_pocv(pocv_path)
    print(f"three-state chains: {len(written['arcs'])} arc tables, {len(coefficients['arcs'])} coefficients")
    assert "composed" in aocv_path.read_text()
    assert sorted(written["arcs"]) == sorted(
        [("A:Z:!TE_B", edge, kind) for edge in ("rise", "fall") for kind in ("late", "early")]
        + [("TE_B:Z:!A:enable", "fall", kind) for kind in ("late", "early")])
    assert ("TE_B:Z:!A:enable", "rise") not in coefficients["arcs"]

    # depth 1 of the composed arc, recomputed here from its first 20 samples with n - 1
    values = [40.0 + (index * 7 % 11) for index in range(20)]
    mean = sum(values) / 20
    sigma = (sum((v - mean) ** 2 for v in values) / 19) ** 0.5
    assert coefficients["arcs"][("TE_B:Z:!A:enable", "fall")] == pytest.approx(sigma / mean, rel=5e-4)

    # the cell's fall table is the worst of both arcs and its rise table that of the one arc with a rise
    table = derates.cell_derates(derates.arc_derates("tiny", montecarlo.read_samples(
        tmp_path / "montecarlo" / "tt" / "tiny.csv")))
    assert written["cell"][("rise", "late")] == pytest.approx(table["rise"]["late"], rel=5e-4)
    assert written["cell"][("fall", "late")][0] == pytest.approx(1 + 3 * sigma / mean, rel=5e-4)


def test_three_state_stage_deck_runs():
    config = cfg.load()
    corner = cfg.corner_by_name(config, "tt")
    settings = config["montecarlo"]
    prepared = kit.prepare(corner, [CELL])
    header = prepared["liberty"]["header"]
    logic_result = json.loads((montecarlo.BUILD / "logic" / f"{CELL}.json").read_text())
    models = str(kit.trim_models(f"{corner.process}_mm", {CELL: prepared["netlists"][CELL]}))
    written = montecarlo.written_cells(written_liberty(CELL, "three-state chains"), [CELL])[CELL]
    seed = montecarlo.seeds(config, "main", 1)[0]
    found = {}
    for kind in ("three_state_enable", "three_state_disable"):
        arc = montecarlo.find_arc(logic_result, "TE_B", "Z", {"A": 1}, kind)
        half = montecarlo.half_period(settings, written, arc, header, montecarlo.SINGLE_STAGES)
        job, edges = montecarlo.three_state_job(
            CELL, arc, seed, header, corner, prepared["netlists"][CELL], models, prepared["liberty"]["cells"][CELL],
            settings, logic_result, config["three_state"], half)
        result = pool.run_jobs([job], progress="three-state stage")[0]
        rows = montecarlo.sample_rows(CELL, arc, "main", seed, job, edges, result, corner.vdd, 1)
        found[kind] = rows[0]
        print(f"three-state chains: {CELL} {montecarlo.arc_name(arc)} {rows[0]['edge']} "
              f"{float(rows[0]['delay']) * 1e12:.2f} ps")

    # enable with A high drives Z up, disable releases it downwards
    assert found["three_state_enable"]["edge"] == "rise"
    assert found["three_state_disable"]["edge"] == "fall"
    for row in found.values():
        assert 5e-12 < float(row["delay"]) < 1e-9
