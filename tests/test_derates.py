# Derate and side-file tests

import json
import math
import shutil

import numpy as np
import pytest

from osocvgen import config as cfg
from osocvgen import derates, montecarlo, ocv
from osocvgen.qa import depth_one, derate_invariants, derate_tables
from osocvgen.qa.side_files import SideFileError, read_aocv, read_pocv
from osocvgen.writers import aocv
from osocvgen.writers.liberty import WriterError

PS = 1e-12
CELL = "sky130_fd_sc_hd__mux2i_2"
# stage mean and sigma in ps of each arc and edge
ARCS = {"A0:Y:!A1&!S": {"rise": (20.0, 1.0), "fall": (15.0, 1.2)},
        "S:Y:A0&!A1": {"rise": (25.0, 1.1), "fall": (12.0, 0.6)}}
SAMPLES, SIGMA_SAMPLES = 100, 200
MAIN, SIGMA, REPLAY = 1000, 500000, 900000
REPLAY_DEPTH = 4
# mux2i_2's arcs: A0 to Y inverts, S to Y with A0 high and A1 low follows S
LOGIC = {"cell": CELL, "arcs": [
    {"pin": "A0", "output": "Y", "state": {"A1": 0, "S": 0}, "when": "!A1&!S", "sense": "negative_unate"},
    {"pin": "S", "output": "Y", "state": {"A0": 1, "A1": 0}, "when": "A0&!A1", "sense": "positive_unate"},
    {"pin": "A1", "output": "Y", "state": {"A0": 0, "S": 1}, "when": "!A0&S", "sense": "negative_unate"},
    {"pin": "S", "output": "Y", "state": {"A0": 0, "A1": 1}, "when": "!A0&A1", "sense": "negative_unate"},
    {"pin": "A0", "output": "Y", "state": {"A1": 1, "S": 0}, "when": "A1&!S", "sense": "negative_unate"},
    {"pin": "A1", "output": "Y", "state": {"A0": 1, "S": 1}, "when": "A0&S", "sense": "negative_unate"}]}
# sets of each size in a CI run of the three-arc sample
CI_COUNTS = {100: 24, 200: 6}


def synthetic_rows(shift=0.0, first_stage_shift=0.0, sigma_scale=1.0, replay_scale=1.0):
    """Main chains at depth 1 to 8, the sigma run's single-stage decks at depth 1 and the replay's chains at
    depth 1 to 4, with normal stage delays. The first stage shift moves stage 1 of every main chain alone; the
    scales widen the sigma run's and the replay's spread."""
    rng = np.random.default_rng(130)
    rows = []
    for arc, edges in ARCS.items():
        for edge, (mean, sigma) in edges.items():
            for seed in range(MAIN, MAIN + SAMPLES):
                stages = rng.normal(mean, sigma, montecarlo.DEPTHS)
                stages[0] += first_stage_shift
                chain = np.cumsum(stages) * PS
                rows += [{"cell": CELL, "arc": arc, "run": "main", "edge": edge, "depth": depth, "seed": seed,
                          "delay": repr(float(delay))} for depth, delay in enumerate(chain, 1)]
            for seed in range(SIGMA, SIGMA + SIGMA_SAMPLES):
                delay = rng.normal(mean + shift, sigma * sigma_scale) * PS
                rows.append({"cell": CELL, "arc": arc, "run": "sigma", "edge": edge, "depth": 1, "seed": seed,
                             "delay": repr(float(delay))})
            for seed in range(REPLAY, REPLAY + SAMPLES):
                chain = np.cumsum(rng.normal(mean, sigma * replay_scale, REPLAY_DEPTH)) * PS
                rows += [{"cell": CELL, "arc": arc, "run": "replay", "edge": edge, "depth": depth, "seed": seed,
                          "delay": repr(float(delay))} for depth, delay in enumerate(chain, 1)]
    return rows


def half_unit(value):
    """Half a unit in the 4th significant digit."""
    return 0.5 * 10.0 ** (math.floor(math.log10(abs(value))) - 3)


@pytest.fixture
def written(tmp_path, monkeypatch):
    """Samples, logic result and both side files of CELL under a build folder in tmp_path."""
    for module in (ocv, derate_tables, derate_invariants, depth_one):
        monkeypatch.setattr(module, "BUILD", tmp_path)
    config = cfg.load()
    corner = cfg.corner_by_name(config, "tt")
    assert corner.lib_name == "osocvgen__tt_025C_1v80" and config["writer"]["digits"] == 4

    logic = tmp_path / "logic" / f"{CELL}.json"
    logic.parent.mkdir(parents=True)
    logic.write_text(json.dumps(LOGIC))
    samples = tmp_path / "montecarlo" / corner.name
    montecarlo.write_samples(samples / f"{CELL}.csv", synthetic_rows())
    aocv_path, pocv_path = ocv.write_cell(CELL, corner, config, samples, tmp_path)
    return {"config": config, "corner": corner, "samples": samples, "aocv": aocv_path, "pocv": pocv_path,
            "build": tmp_path}


def edit_block(path, where, key, position, text):
    """One number on the key line of the lib_cell block matching where, replaced; the old one is returned."""
    lines = path.read_text().splitlines()
    block = {}
    for index, line in enumerate(lines):
        name, _, value = line.partition(": ")
        if not line.strip():
            block = {}
            continue
        if line.startswith("#"):
            continue
        block[name] = value
        if name == key and all(block.get(k) == v for k, v in where.items()):
            values = value.split()
            old, values[position] = values[position], text
            lines[index] = f"{key}: {' '.join(values)}"
            path.write_text("\n".join(lines) + "\n")
            return old
    raise AssertionError(f"no {key} line in a block {where} of {path}")


def edit_comment(path, prefix, position, text):
    """One number on the arc comment line that starts with prefix, replaced; the old one is returned."""
    lines = path.read_text().splitlines()
    found = [index for index, line in enumerate(lines) if line.startswith(prefix)]
    assert len(found) == 1, f"{len(found)} lines start with {prefix!r}"
    values = lines[found[0]][len(prefix):].split()
    old, values[position] = values[position], text
    lines[found[0]] = prefix + " ".join(values)
    path.write_text("\n".join(lines) + "\n")
    return old


def recomputed(written):
    """Derates of every arc and the cell-level table from the samples file."""
    _, arcs = derates.derates_from_file(written["samples"] / f"{CELL}.csv", CELL)
    return arcs, derates.cell_derates(arcs)


# derates from moments

def test_derates_by_hand_from_five_delays():
    # mean 40 ps; deviations -3 -1 1 1 2 ps, squares sum to 16, sigma = sqrt(16 / 4) = 2 ps
    # late = 46 / 40, early = 34 / 40, coefficient = 2 / 40
    # kurtosis = (100 / 5) / (16 / 5) ** 2 = 20 / 10.24
    stats = derates.moments([37 * PS, 39 * PS, 41 * PS, 41 * PS, 42 * PS], "five delays")
    print(f"derates: five delays give mean {stats['mean'] / PS:.6g} ps, sigma {stats['sigma'] / PS:.6g} ps, "
          f"late {derates.late(stats):.6g}, early {derates.early(stats):.6g}, "
          f"coefficient {derates.coefficient(stats):.6g}")
    assert stats["n"] == 5
    assert stats["mean"] == pytest.approx(40.0 * PS, rel=1e-9)
    assert stats["sigma"] == pytest.approx(2.0 * PS, rel=1e-9)
    assert stats["kurtosis"] == pytest.approx(1.953125, rel=1e-9)
    assert derates.late(stats) == pytest.approx(1.15, rel=1e-9)
    assert derates.early(stats) == pytest.approx(0.85, rel=1e-9)
    assert derates.coefficient(stats) == pytest.approx(0.05, rel=1e-9)


@pytest.mark.parametrize("delays", [[-1 * PS, -2 * PS, -3 * PS, -4 * PS], [-2 * PS, -1 * PS, 1 * PS, 2 * PS]],
                         ids=["negative", "zero"])
def test_non_positive_mean_fails(delays):
    print(f"derates: delays {[d / PS for d in delays]} ps have a mean that is not positive and fail")
    with pytest.raises(derates.DerateError, match="not positive"):
        derates.moments(delays, "non-positive")


def test_too_few_or_unvarying_samples_fail():
    print("derates: three samples, four equal ones and a NaN among them fail")
    with pytest.raises(derates.DerateError, match="too few"):
        derates.moments([1 * PS, 2 * PS, 3 * PS], "three")
    with pytest.raises(derates.DerateError, match="do not vary"):
        derates.moments([2 * PS] * 4, "equal")
    with pytest.raises(derates.DerateError, match="not finite"):
        derates.moments([1 * PS, 2 * PS, float("nan"), 3 * PS], "nan")


# sampling bounds

FIRST = {"n": 50, "mean": 100.0 * PS, "sigma": 3.0 * PS, "kurtosis": 3.0}
SECOND = {"n": 50, "mean": 100.0 * PS, "sigma": 4.0 * PS, "kurtosis": 3.0}


@pytest.mark.parametrize("difference, passes", [(1.4142, True), (1.4143, False)])
def test_mean_bound_just_inside_and_past(difference, passes):
    # mean errors 3 / sqrt(50) and 4 / sqrt(50) ps combine to sqrt(0.5) ps; k = 2 gives sqrt(2) ps
    second = dict(SECOND, mean=(100.0 + difference) * PS)
    for one, other in ((FIRST, second), (second, FIRST)):
        row = derates.compare(one, other, 2.0, (3.0, 3.0))[0]
        assert row["figure"] == "mean"
        assert row["bound"] == pytest.approx(1.4142135623730951 * PS, rel=1e-9)
        assert row["passes"] is passes
    print(f"derates: means {difference} ps apart against a bound of 1.41421 ps, passes {passes}")


@pytest.mark.parametrize("k, passes", [(2.0001, True), (1.9999, False)])
def test_sigma_bound_just_inside_and_past(k, passes):
    # sigma errors at class kurtosis 3 are sigma * sqrt(2 / 200) = 0.3 and 0.4 ps, combined 0.5 ps, whatever
    # each set's own kurtosis
    for one, other in ((FIRST, SECOND), (SECOND, FIRST), (dict(FIRST, kurtosis=2.0), dict(SECOND, kurtosis=5.0))):
        row = derates.compare(one, other, k, (3.0, 3.0))[1]
        assert row["figure"] == "sigma"
        assert abs(row["difference"]) == pytest.approx(1.0 * PS, rel=1e-9)
        assert row["bound"] == pytest.approx(k * 0.5 * PS, rel=1e-9)
        assert row["passes"] is passes
    print(f"derates: sigmas 3 and 4 ps against k = {k} times 0.5 ps, passes {passes}")


@pytest.mark.parametrize("n, kurtosis", [(50, 3.0), (75, 4.0), (75, 5.0), (75, 6.0)])
def test_sigma_error_caps_the_kurtosis(n, kurtosis):
    # capped at 4: 2 ps * sqrt(3 / 300) = 0.2 ps; kurtosis 3: 2 ps * sqrt(2 / 200) = 0.2 ps
    stats = {"n": n, "mean": 50.0 * PS, "sigma": 2.0 * PS, "kurtosis": kurtosis}
    found = derates.sigma_error(stats)
    print(f"derates: n {n}, kurtosis {kurtosis} give a sigma error of {found / PS:.6g} ps")
    assert found == pytest.approx(0.2 * PS, rel=1e-9)
    assert derates.sigma_error(dict(stats, kurtosis=2.0), kurtosis) == pytest.approx(0.2 * PS, rel=1e-9)


def depth_one_plan(chain, single):
    what = f"{CELL} A->Y rise"
    return {"cell": CELL, "arc": "A:Y:", "edge": "rise", "what": what, "class": "inverting",
            "main": derates.moments(chain, f"{what} chain"), "single": derates.moments(single, f"{what} single")}


def test_samples_with_kurtosis_above_four_are_capped():
    rng = np.random.default_rng(7)
    delays = np.append(rng.normal(20.0, 1.0, 99), 24.0) * PS
    stats = derates.moments(delays, "one 4 sigma sample")
    limits = derates.kurtosis_limits(CI_COUNTS)
    found = derates.sigma_error(stats)
    print(f"derates: 99 normal samples and one 4 sigma high have kurtosis {stats['kurtosis']:.3f}, "
          f"sigma error {found / PS:.5f} ps, limit {limits[100]:.2f}")
    assert 4.0 < stats["kurtosis"] < limits[100]
    assert found == pytest.approx(stats["sigma"] * math.sqrt(3.0 / 400.0), rel=1e-9)
    plan = depth_one_plan(delays, rng.normal(20.0, 1.0, 200) * PS)
    row = depth_one.judge(plan, "single", 3.0, (derates.class_kurtosis([plan["main"]]), 3.0), limits)
    assert "error" not in row and len(row["figures"]) == 2
    assert row["figures"][1]["bound"] == pytest.approx(
        3.0 * math.hypot(stats["sigma"] * math.sqrt(3.0 / 400.0), plan["single"]["sigma"] * math.sqrt(2.0 / 800.0)),
        rel=1e-9)


def test_kurtosis_past_the_limit_fails():
    rng = np.random.default_rng(13)
    normal = rng.normal(20.0, 1.0, 99)
    outlier = np.append(normal, normal.mean() + 20.0 * normal.std(ddof=1)) * PS
    clean = rng.normal(20.0, 1.0, 100) * PS
    stats = derates.moments(outlier, "outlier")
    limits = derates.kurtosis_limits(CI_COUNTS)
    print(f"derates: 99 normal samples and one 20 sigma high have kurtosis {stats['kurtosis']:.1f} against the "
          f"limit {limits[100]:.2f}, which fails the set and the depth-1 row")
    assert stats["kurtosis"] > 20.0
    with pytest.raises(derates.DerateError, match="kurtosis"):
        derates.check_kurtosis(stats, limits, "outlier")
    with pytest.raises(derates.DerateError, match="exceeds the limit"):
        derates.check_kurtosis(dict(stats, kurtosis=limits[100] * (1.0 + 1e-9)), limits, "just past")
    derates.check_kurtosis(dict(stats, kurtosis=limits[100]), limits, "at the limit")
    for chain, single in ((outlier, clean), (clean, outlier)):
        plan = dict(depth_one_plan(chain, clean), single=derates.moments(single, "single"))
        row = depth_one.judge(plan, "single", 3.0, (4.0, 4.0), limits)
        assert row["passed"] is False and "kurtosis" in row["error"] and row["figures"] == []


@pytest.mark.parametrize("comparisons, k", [(20, 3.5), (114, 3.9)])
def test_multiplier_for_twenty_and_114_comparisons(comparisons, k):
    found = derates.multiplier(comparisons)
    print(f"derates: {comparisons} comparisons give k = {found:.4f}")
    assert found == pytest.approx(k, abs=0.05)
    assert derates.multiplier(comparisons + 1) > found


@pytest.mark.parametrize("comparisons", [0, -3, 2.5, 20.0, "20"])
def test_multiplier_refuses_a_count_that_is_not_whole(comparisons):
    print(f"derates: {comparisons!r} comparisons fail")
    with pytest.raises(derates.DerateError, match="whole number"):
        derates.multiplier(comparisons)


# cell-level table

ONE = {"rise": {"late": [1.20, 1.10], "early": [0.80, 0.95], "coefficient": 0.05},
       "fall": {"late": [1.05, 1.30], "early": [0.90, 0.70], "coefficient": 0.08}}
OTHER = {"rise": {"late": [1.10, 1.25], "early": [0.85, 0.75], "coefficient": 0.07},
         "fall": {"late": [1.15, 1.02], "early": [0.75, 0.92], "coefficient": 0.04}}


@pytest.mark.parametrize("order", ["one first", "other first"])
def test_cell_table_takes_greatest_late_least_early_greatest_coefficient(order):
    pairs = [("A:Y:", ONE), ("B:Y:", OTHER)]
    arcs = dict(pairs if order == "one first" else pairs[::-1])
    table = derates.cell_derates(arcs)
    print(f"derates: with {order}, rise {table['rise']}, fall {table['fall']}")
    assert table["rise"] == {"late": [1.20, 1.25], "early": [0.80, 0.75], "coefficient": 0.07}
    assert table["fall"] == {"late": [1.15, 1.30], "early": [0.75, 0.70], "coefficient": 0.08}
    with pytest.raises(derates.DerateError):
        derates.cell_derates({})


# samples by arc

def chain_rows(depths=(1, 2), seeds=range(1000, 1005)):
    return [{"cell": CELL, "arc": "A:Y:", "run": "main", "edge": "rise", "depth": depth, "seed": seed,
             "delay": (depth * 20.0 + seed - 1000) * PS} for depth in depths for seed in seeds]


def test_delays_by_arc_in_seed_order():
    rows = chain_rows()[::-1] + [dict(row, run="sigma", delay=1.0) for row in chain_rows(depths=(1,))]
    tables = derates.delays_by_arc(rows, "main")
    print(f"derates: reversed rows give {[round(d / PS, 3) for d in tables[('A:Y:', 'rise')][2]]} ps at depth 2")
    assert list(tables) == [("A:Y:", "rise")]
    assert tables[("A:Y:", "rise")][2] == pytest.approx([40.0 * PS, 41.0 * PS, 42.0 * PS, 43.0 * PS, 44.0 * PS])
    assert derates.delays_by_arc(rows, "sigma")[("A:Y:", "rise")][1] == [1.0] * 5


def test_seed_missing_at_one_depth_fails():
    rows = [row for row in chain_rows() if not (row["depth"] == 2 and row["seed"] == 1003)]
    print("derates: seed 1003 missing at depth 2 fails, and so does a seed given twice")
    with pytest.raises(derates.DerateError, match="each seed once"):
        derates.delays_by_arc(rows, "main")
    rows = chain_rows() + [row for row in chain_rows() if row["seed"] == 1002]
    with pytest.raises(derates.DerateError, match="each seed once"):
        derates.delays_by_arc(rows, "main")


def test_arc_derates_need_every_depth_and_both_edges():
    rows = [row for row in synthetic_rows() if row["arc"] == "A0:Y:!A1&!S"]
    for row in rows:
        row["delay"] = float(row["delay"])
    arcs = derates.arc_derates(CELL, rows)
    print(f"derates: A0 rise late {arcs['A0:Y:!A1&!S']['rise']['late'][0]:.4f} at depth 1, "
          f"{arcs['A0:Y:!A1&!S']['rise']['late'][-1]:.4f} at depth 8")
    assert arcs["A0:Y:!A1&!S"]["rise"]["samples"] == SAMPLES
    assert arcs["A0:Y:!A1&!S"]["rise"]["seeds"] == [MAIN, MAIN + SAMPLES - 1]
    with pytest.raises(derates.DerateError, match="depths"):
        derates.arc_derates(CELL, [row for row in rows if row["depth"] != montecarlo.DEPTHS])
    with pytest.raises(derates.DerateError, match="not rise and fall"):
        derates.arc_derates(CELL, [row for row in rows if row["edge"] == "rise"])


# samples file

GARBLED = {
    "non-numeric delay": ("1002,22e-12", "1002,22 ps"),
    "non-numeric depth": ("main,rise,1,1003", "main,rise,one,1003"),
    "unknown edge": ("rise,1,1001", "up,1,1001"),
    "wrong header": ("edge,depth,seed", "edge,seed,depth"),
    "short row": ("1,1004,24e-12", "1,1004"),
}


def samples_text():
    return ("cell,arc,run,edge,depth,seed,delay\n"
            + "".join(f"c,A:Y:,main,rise,1,{seed},{20 + seed - 1000}e-12\n" for seed in range(1000, 1005)))


@pytest.mark.parametrize("garble", list(GARBLED))
def test_garbled_samples_row_fails(tmp_path, garble):
    path = tmp_path / "samples.csv"
    path.write_text(samples_text())
    assert len(montecarlo.read_samples(path)) == 5
    old, new = GARBLED[garble]
    assert old in samples_text()
    path.write_text(samples_text().replace(old, new, 1))
    print(f"samples: a {garble} fails in read_samples")
    with pytest.raises(montecarlo.MonteCarloError):
        montecarlo.read_samples(path)


def test_samples_row_with_an_extra_value_fails(tmp_path):
    path = tmp_path / "samples.csv"
    path.write_text(samples_text().replace("1002,22e-12", "1002,22e-12,7"))
    print("samples: a row with eight values instead of seven fails in read_samples")
    with pytest.raises(montecarlo.MonteCarloError):
        montecarlo.read_samples(path)


@pytest.mark.parametrize("delay", ["-22e-12", "0", "inf", "nan"])
def test_samples_row_with_a_delay_that_is_no_positive_time_fails(tmp_path, delay):
    path = tmp_path / "samples.csv"
    path.write_text(samples_text().replace("1002,22e-12", f"1002,{delay}"))
    print(f"samples: a delay of {delay} fails in read_samples")
    with pytest.raises(montecarlo.MonteCarloError):
        montecarlo.read_samples(path)


def test_missing_samples_file_fails(tmp_path):
    print("samples: a missing samples file fails in read_samples and in the side-file writer")
    with pytest.raises(montecarlo.MonteCarloError, match="not found"):
        montecarlo.read_samples(tmp_path / "none.csv")
    config = cfg.load()
    with pytest.raises(montecarlo.MonteCarloError, match="not found"):
        ocv.write_cell(CELL, cfg.corner_by_name(config, "tt"), config, tmp_path, tmp_path)


def test_samples_round_trip(tmp_path):
    rows = synthetic_rows()
    path = tmp_path / "samples.csv"
    montecarlo.write_samples(path, rows)
    found = montecarlo.read_samples(path)
    print(f"samples: {len(found)} rows written and read back")
    assert len(found) == len(rows)
    assert found[0]["delay"] == float(rows[0]["delay"]) and found[0]["depth"] == 1
    assert not path.with_suffix(".tmp").exists()


# written side files

def test_written_files_hold_the_derates(written):
    arcs, table = recomputed(written)
    data, pocv = read_aocv(written["aocv"]), read_pocv(written["pocv"])
    print(f"side files: {len(data['cell'])} lib_cell tables, {len(data['arcs'])} arc tables, "
          f"rise late {data['cell'][('rise', 'late')]}")
    assert data["depths"] == list(range(1, montecarlo.DEPTHS + 1))
    assert data["specs"] == pocv["specs"] == {f"osocvgen__tt_025C_1v80/{CELL}"}
    assert len(data["arcs"]) == 2 * 2 * 2 and len(pocv["arcs"]) == 2 * 2
    for edge in ("rise", "fall"):
        for kind in ("late", "early"):
            assert data["cell"][(edge, kind)] == pytest.approx(table[edge][kind], rel=1e-3)
        assert pocv["cell"][edge] == pytest.approx(table[edge]["coefficient"], rel=1e-3)
    assert "arcs run: 2 of 6" in written["aocv"].read_text()


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("kind, text, passes", [("late", "0.9999", False), ("early", "1.0001", False),
                                                ("late", "1", True), ("early", "1", True)])
def test_invariant_check_on_late_and_early_around_one(written, edge, kind, text, passes):
    old = edit_block(written["aocv"], {"rf_type": edge, "derate_type": kind}, "table", 0, text)
    found, tables, least_late, greatest_early = derate_invariants.check_file(written["aocv"])
    print(f"invariants: {edge} {kind} at depth 1 changed from {old} to {text}, "
          f"least late {least_late:g}, greatest early {greatest_early:g}, {len(found)} violations")
    assert tables == 4 + 8
    assert (least_late if kind == "late" else greatest_early) == float(text)
    assert (found == []) is passes
    assert derate_invariants.run("tt") is passes


def test_invariant_check_reads_arc_lines(written):
    old = edit_comment(written["aocv"], "# arc S->Y when A0&!A1 fall late: ", montecarlo.DEPTHS - 1, "0.9999")
    found = derate_invariants.check_file(written["aocv"])[0]
    print(f"invariants: S fall late at depth 8 changed from {old} to 0.9999 gives {found}")
    assert len(found) == 1 and "depth 8" in found[0]
    assert derate_invariants.run("tt") is False


def test_table_check_passes_the_written_files(written):
    print("tables: the side files as written agree with their samples")
    assert derate_tables.run("tt") is True


@pytest.mark.parametrize("depth", [1, montecarlo.DEPTHS])
@pytest.mark.parametrize("factor, passes", [(0.99, True), (1.01, False), (-0.99, True), (-1.01, False)])
def test_table_check_holds_lib_cell_entries_to_the_rounding(written, depth, factor, passes):
    target = recomputed(written)[1]["rise"]["late"][depth - 1]
    value = target + factor * half_unit(target)
    old = edit_block(written["aocv"], {"rf_type": "rise", "derate_type": "late"}, "table", depth - 1,
                     f"{value:.12g}")
    found = derate_tables.run("tt")
    print(f"tables: rise late at depth {depth} written {value:.8g} for {target:.8g} (was {old}), passes {found}")
    assert found is passes


@pytest.mark.parametrize("factor, passes", [(0.99, True), (1.01, False)])
def test_table_check_holds_arc_lines_and_coefficients_to_the_rounding(written, factor, passes):
    arcs, table = recomputed(written)
    original = written["aocv"].read_text()

    # arc line of the last depth
    target = arcs["S:Y:A0&!A1"]["fall"]["early"][-1]
    edit_comment(written["aocv"], "# arc S->Y when A0&!A1 fall early: ", montecarlo.DEPTHS - 1,
                 f"{target + factor * half_unit(target):.12g}")
    arc_passes = derate_tables.run("tt")
    written["aocv"].write_text(original)

    # lib_cell coefficient below the recomputed one
    coefficient = table["fall"]["coefficient"]
    edit_block(written["pocv"], {"rf_type": "fall"}, "coefficient", 0,
               f"{coefficient - factor * half_unit(coefficient):.12g}")
    coefficient_passes = derate_tables.run("tt")
    print(f"tables: S fall early at depth 8 and the fall coefficient off by {factor} half units, "
          f"pass {arc_passes} and {coefficient_passes}")
    assert arc_passes is passes and coefficient_passes is passes


def test_table_check_fails_a_missing_arc_table(written):
    lines = written["aocv"].read_text().splitlines()
    kept = [line for line in lines if not line.startswith("# arc A0->Y when !A1&!S fall early: ")]
    assert len(kept) == len(lines) - 1
    written["aocv"].write_text("\n".join(kept) + "\n")
    print("tables: an AOCV file without the A0 fall early arc table fails")
    assert derate_tables.run("tt") is False


def test_table_check_fails_a_side_file_without_samples(written):
    shutil.copy(written["aocv"], written["aocv"].with_name("sky130_fd_sc_hd__buf_1.aocv"))
    print("tables: an AOCV file of a cell with no samples file fails")
    assert derate_tables.run("tt") is False


GARBLES = {
    "table entry that is no number": lambda path: edit_block(
        path, {"rf_type": "fall", "derate_type": "early"}, "table", 2, "0.9x"),
    "unknown key": lambda path: path.write_text(
        path.read_text().replace("delay_type: cell\n", "delay_type: cell\nslew_type: late\n", 1)),
    "arc line with a depth short": lambda path: edit_comment(
        path, "# arc A0->Y when !A1&!S rise late: ", 0, ""),
    "arc line with no number": lambda path: edit_comment(
        path, "# arc A0->Y when !A1&!S rise late: ", 4, "late"),
}


@pytest.mark.parametrize("garble", list(GARBLES))
def test_garbled_side_file_fails(written, garble):
    GARBLES[garble](written["aocv"])
    print(f"side files: an AOCV file with a {garble} fails to read and stops both checks")
    with pytest.raises(SideFileError):
        read_aocv(written["aocv"])
    with pytest.raises(SideFileError):
        derate_invariants.run("tt")
    with pytest.raises(SideFileError):
        derate_tables.run("tt")


def test_table_check_without_samples_fails(written):
    (written["samples"] / f"{CELL}.csv").unlink()
    print("tables: side files with no samples file behind them stop the check")
    with pytest.raises(derate_tables.CheckError, match="no samples file"):
        derate_tables.run("tt")


# command line of the checks

def garble_aocv(written):
    GARBLES["unknown key"](written["aocv"])


def drop_samples(written):
    (written["samples"] / f"{CELL}.csv").unlink()


COMMANDS = {"invariants on a garbled file": (derate_invariants, garble_aocv),
            "tables on a garbled file": (derate_tables, garble_aocv),
            "tables without samples": (derate_tables, drop_samples),
            "depth one without samples": (depth_one, drop_samples)}


@pytest.mark.parametrize("case", list(COMMANDS))
def test_check_command_exits_one_on_an_error(written, case):
    module, spoil = COMMANDS[case]
    spoil(written)
    print(f"command: {case} exits 1")
    assert module.main(["--corner", "tt", "--pending", str(written["build"] / "pending")]) == 1


def test_side_file_over_the_byte_limit_is_refused(written, tmp_path):
    size = written["aocv"].stat().st_size
    writer = written["config"]["writer"]
    out = tmp_path / "refused"
    config = dict(written["config"], writer=dict(writer, max_bytes=size - 1))
    print(f"side files: a {size}-byte AOCV file is refused at a {size - 1}-byte limit and written at {size}")
    with pytest.raises(WriterError, match="over the"):
        ocv.write_cell(CELL, written["corner"], config, written["samples"], out)
    assert not out.exists() or list(out.rglob("*")) == []
    config = dict(written["config"], writer=dict(writer, max_bytes=size))
    paths = ocv.write_cell(CELL, written["corner"], config, written["samples"], out)
    assert paths[0].stat().st_size == size and paths[1].exists()

    # the writer alone
    path = tmp_path / "alone" / "cell.aocv"
    text = written["aocv"].read_text()
    with pytest.raises(WriterError):
        aocv.write(path, text, len(text.encode()) - 1)
    assert not path.exists() and not path.with_name("cell.aocv.tmp").exists()


# depth-1 check

@pytest.mark.parametrize("shift, passes", [(0.0, True), (5.0, False)])
def test_depth_one_check_passes_equal_runs_and_fails_a_shifted_one(written, tmp_path, shift, passes):
    montecarlo.write_samples(written["samples"] / f"{CELL}.csv", synthetic_rows(shift))
    pending = tmp_path / "pending"
    pending.write_text("")
    found = depth_one.run("tt", None, pending)
    report = json.loads((tmp_path / "qa" / "depth_one_tt.json").read_text())
    print(f"depth one: single stage {shift} ps off the chain gives {found}, k = {report['k']:.3f} "
          f"over {report['comparisons']} comparisons, limits {report['kurtosis_limits']}")
    assert found is passes
    assert report["comparisons"] == 4 * 2 * 2
    assert report["k"] == pytest.approx(derates.multiplier(16), rel=1e-12)

    # two arcs and edges of each class; 16 sets of 100 and 4 of 200 in the run
    limits = derates.kurtosis_limits({100: 16, 200: 4})
    assert report["kurtosis_limits"] == {str(size): {"sets": {100: 16, 200: 4}[size], "limit": limit}
                                         for size, limit in limits.items()}
    for against, count in (("single", SIGMA_SAMPLES), ("stage3", SAMPLES)):
        for name, figure in report["classes"][against].items():
            rows = [row for row in report["rows" if against == "single" else "stage_rows"]
                    if row["arc"] == {"inverting": "A0:Y:!A1&!S", "non-inverting": "S:Y:A0&!A1"}[name]]
            expected = [min(max(row[key]["kurtosis"] for row in rows), derates.KURTOSIS_CAP)
                        for key in ("chain", against)]
            assert (figure["arcs"], figure["main_samples"], figure[f"{against}_samples"]) == (2, SAMPLES, count)
            assert figure["kurtosis"] == pytest.approx(expected, rel=1e-12)
            assert all(row["kurtosis"] == figure["kurtosis"] for row in rows)


@pytest.mark.parametrize("stage_shift, passes", [(0.0, True), (5.0, False)])
def test_depth_one_check_fails_a_first_stage_unlike_stage_three(written, tmp_path, stage_shift, passes):
    # stage 1 and the single-stage deck move together, so only the stage-3 comparison can see it
    montecarlo.write_samples(written["samples"] / f"{CELL}.csv", synthetic_rows(stage_shift, stage_shift))
    pending = tmp_path / "pending"
    pending.write_text("")
    found = depth_one.run("tt", None, pending)
    report = json.loads((tmp_path / "qa" / "depth_one_tt.json").read_text())
    single = [row["passed"] for row in report["rows"]]
    stage3 = [row["passed"] for row in report["stage_rows"]]
    print(f"depth one: stage 1 {stage_shift} ps off the others gives {found}, single-stage rows {single}, "
          f"stage-3 rows {stage3}")
    assert found is passes
    assert all(single)
    assert all(stage3) is passes
