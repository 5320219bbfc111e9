# Monte Carlo tests

import copy
import json
from unittest import mock

import pytest

from osocvgen import config as cfg
from osocvgen import kit, logic, lookup, montecarlo, pool
from osocvgen.pending import left_out_key

from device_decks import device_job

LIBRARY = cfg.ROOT / "build" / "lib" / "osocvgen__tt_025C_1v80.lib"
EDGE_ARC = "sky130_fd_sc_hd__mux2i_2:S:Y:A0&!A1"
# rise and fall of EDGE_ARC differ by about 45 %, so a swap misses one edge by 30 % or more
EDGE_TOLERANCE = 0.10
SHORT_HALF_PS = 100.0


@pytest.fixture(scope="module")
def ci():
    """Kit data of the CI sample's cells, prepared as the Monte Carlo step prepares them."""
    config = cfg.load()
    corner = cfg.corner_by_name(config, "tt")
    keys = montecarlo.sample_arcs(config, "ci")
    cells = sorted({key.split(":")[0] for key in keys})
    prepared = kit.prepare(corner, cells, extracted=config["library"].get("extracted", []))
    written = montecarlo.written_cells(montecarlo.BUILD / "lib" / f"{corner.lib_name}.lib", cells)
    return {"config": config, "corner": corner, "keys": keys, "prepared": prepared, "written": written}


class Captured(Exception):
    pass


@pytest.fixture(scope="module")
def flow_jobs():
    """Every deck of the CI Monte Carlo run by name, built by montecarlo.run itself and not run."""
    jobs = []

    def capture(batch, *args, **kwargs):
        jobs.extend(batch)
        raise Captured

    with mock.patch.object(pool, "run_jobs", capture), pytest.raises(Captured):
        montecarlo.run("tt")
    return {job.name: job for job in jobs}


def chain(ci, key, seed, models=None, half=None):
    """One arc's chain job, built with the flow's models and half period unless told otherwise.

    Other models replace the cell's mismatch copy, and another half period replaces the one from the
    arc's written delay.
    """
    config, corner, prepared = ci["config"], ci["corner"], ci["prepared"]
    cell, pin, output, state, kind = montecarlo.parse_arc_key(key)
    logic_result = json.loads((montecarlo.BUILD / "logic" / f"{cell}.json").read_text())
    arc = montecarlo.find_arc(logic_result, pin, output, state, kind)
    header = prepared["liberty"]["header"]
    netlist = prepared["netlists"][cell]
    settings = config["montecarlo"]
    if models is None:
        models = str(kit.trim_models(f"{corner.process}_mm", {cell: netlist}))
    if half is None:
        half = montecarlo.half_period(settings, ci["written"][cell], arc, header, montecarlo.DEPTHS + 4)
    job, edges = montecarlo.chain_job(cell, arc, seed, header, corner, netlist, models,
                                      prepared["liberty"]["cells"][cell], settings, half)
    return cell, arc, job, edges


def delays(result):
    return {(edge, key): value for edge, values in result.items() for key, value in values.items()
            if key.startswith("d")}


def test_trimmed_mismatch_models_match_whole_library_per_bin():
    config = cfg.load()
    corner = cfg.corner_by_name(config, "tt")
    section = f"{corner.process}_mm"
    seed = montecarlo.seeds(config, "main", 1)[0]
    data = kit.prepare(corner, config["library"]["cells"], extracted=config["library"].get("extracted", []))
    bins = kit.used_bins(section, data["netlists"].values())
    assert bins, "the configured cells use no model bin"
    models = kit.trim_models(section, data["netlists"])
    nominal = kit.models_for(data, data["netlists"])
    whole_library = cfg.pdk_root() / "libs.tech/combined/sky130.lib.spice"

    # trimmed mismatch and nominal copies
    trimmed_jobs, nominal_jobs, whole_jobs = [], [], []
    for device, names, width, length in bins:
        trimmed_jobs.append(device_job(device, names, width, length, f'.include "{pool.run_path(models)}"',
                                       [models], corner, "trimmed", seed))
        nominal_jobs.append(device_job(device, names, width, length, f'.include "{pool.run_path(nominal)}"',
                                       [nominal], corner, "nominal", seed))
        whole_jobs.append(device_job(device, names, width, length, kit.whole_models(section),
                                     [whole_library], corner, "whole library", seed))
    local = pool.run_jobs(trimmed_jobs + nominal_jobs, progress="mismatch bins")
    trimmed, nominal_results = local[:len(bins)], local[len(bins):]

    # whole library, fresh
    # The whole library's cache key covers sky130.lib.spice only, not the files its section includes.
    whole = pool.run_jobs(whole_jobs, progress="mismatch bins, whole library", use_cache=False)

    worst, shifts, misses = 0.0, [], []
    for (device, names, width, length), mine, reference, plain in zip(bins, trimmed, whole, nominal_results):
        assert sorted(mine) == sorted(reference) == sorted(trimmed_jobs[0].expect)
        for label, values in reference.items():
            for name, value in values.items():
                assert value != 0.0, f"{device} {label} {name} is zero"
                error = abs(mine[label][name] - value) / abs(value)
                worst = max(worst, error)
                if error > 1e-4:
                    misses.append(f"{device} {' '.join(names)} {label} {name}: {100 * error:.3g} %")
        shifts.append(abs(mine["sat"]["id"] / plain["sat"]["id"] - 1.0))
    print(f"montecarlo: {len(bins)} bins of {section} at seed {seed}, worst {100 * worst:.2g} % against the "
          f"whole library, saturation current {100 * min(shifts):.1f} to {100 * max(shifts):.1f} % off nominal")
    assert not misses, "trimmed mismatch models differ from the whole library: " + "; ".join(misses)

    # a deck that drew no mismatch would match trivially
    assert min(shifts) > 1e-3, "a bin's mismatch deck gives the nominal saturation current"


def test_sample_repeats_by_its_seed(ci, flow_jobs):
    first, second = montecarlo.seeds(ci["config"], "main", 2)
    cell, pin, output, state, kind = montecarlo.parse_arc_key(ci["keys"][0])
    logic_result = json.loads((montecarlo.BUILD / "logic" / f"{cell}.json").read_text())
    arc = montecarlo.find_arc(logic_result, pin, output, state, kind)
    names = [f"{cell} {montecarlo.arc_name(arc)} seed {seed}" for seed in (first, second)]
    assert all(name in flow_jobs for name in names), f"the flow builds no deck named {names[0]}"
    job, other_job = (flow_jobs[name] for name in names)
    held = pool.cache_file(job).exists()
    once = pool.run_one(job, use_cache=False)
    again = pool.run_one(job, use_cache=False)
    other = pool.run_one(other_job)

    ours, theirs = delays(once), delays(other)
    moved = [label for label in ours if ours[label] != theirs[label]]
    shift = max(abs(ours[label] - theirs[label]) / ours[label] for label in ours)
    print(f"montecarlo: {names[0]} gives the same {len(ours)} delays twice (flow cache entry "
          f"{'held' if held else 'not held'} before), seed {second} moves {len(moved)} of them, "
          f"by up to {100 * shift:.1f} %")
    assert len(ours) == 2 * montecarlo.DEPTHS
    assert once == again
    assert len(moved) == len(ours), f"seed {second} leaves {sorted(set(ours) - set(moved))} as seed {first}"


def test_measure_that_does_not_trigger_names_the_sample(ci):
    seed = montecarlo.seeds(ci["config"], "main", 1)[0]
    cell, arc, job, edges = chain(ci, EDGE_ARC, seed, half=SHORT_HALF_PS * 1e-12)
    with pytest.raises((pool.SimError, montecarlo.MonteCarloError)) as caught:
        result = pool.run_one(job, use_cache=False)
        montecarlo.sample_rows(cell, arc, "main", seed, job, edges, result, ci["corner"].vdd, montecarlo.DEPTHS)
    message = str(caught.value)
    print(f"montecarlo: a {SHORT_HALF_PS:g} ps half period fails the sample with: {message}")
    assert cell in message and f"{arc['pin']}->{arc['output']}" in message
    assert f"seed {seed}" in message and "depth" in message
    assert not pool.cache_file(job).exists(), "a failed sample was cached"


def _text(value):
    return str(value).strip().strip('"')


def liberty_tables(path, cell, pin, output, when):
    """Pin capacitances and the four tables of one timing group, from a written Liberty file."""
    library, group, _, scales = kit.read_cell_group(path, cell)
    templates = {_text(found.args[0]): found for found in library.get_groups("lu_table_template")}
    pins = {_text(found.args[0]): found for found in group.get_groups("pin")}
    timings = [found for found in pins[output].get_groups("timing")
               if _text(found["related_pin"]) == pin and _text(found["when"]) == when]
    assert len(timings) == 1, f"{path} holds {len(timings)} {cell} {pin}->{output} groups when {when}"
    tables = {}
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        found = timings[0].get_groups(name)
        assert len(found) == 1, f"{cell} {pin}->{output} when {when} holds {len(found)} {name} tables"
        source = found[0] if found[0]["index_1"] is not None else templates[_text(found[0].args[0])]
        tables[name] = (list(source.get_array("index_1")[0]), list(source.get_array("index_2")[0]),
                        found[0].get_array("values").tolist())
    capacitance = float(_text(pins[pin]["capacitance"]))
    return tables, capacitance, _text(timings[0]["timing_sense"]), scales


def stages_ahead(deck, prepared, cell, arc):
    """Copies of the cell that the deck places between the pulse source and node n0, n0's driver included."""
    ports = logic.signal_pins(prepared["liberty"]["cells"][cell], prepared["netlists"][cell])[0]
    pin, output = ports.index(arc["pin"]), ports.index(arc["output"])
    copies = {}
    for line in deck.splitlines():
        words = line.split()
        if len(words) == len(ports) + 2 and words[0].lower().startswith("x") and words[-1] == cell:
            copies[words[1:-1][pin]] = words[1:-1][output]
    node, count = "chain_in", 0
    while node != "n0":
        assert node in copies and count < len(copies), f"no copy of {cell} leads from the source to n0"
        node, count = copies[node], count + 1
    return count


def test_chain_edges_match_liberty_lookup(ci):
    assert LIBRARY.exists(), f"{LIBRARY} not found, make lib writes it"
    cell = EDGE_ARC.split(":")[0]
    assert cell in ci["prepared"]["netlists"], f"{cell} is not a cell of the CI sample"
    seed = montecarlo.seeds(ci["config"], "main", 1)[0]
    _, arc, job, edges = chain(ci, EDGE_ARC, seed, models=ci["prepared"]["models"][cell])
    measured = pool.run_one(job)
    tables, capacitance, sense, scales = liberty_tables(LIBRARY, cell, arc["pin"], arc["output"], arc["when"])
    assert sense == arc["sense"] == "positive_unate"

    # transitions of the copies ahead of stage 1, then stage 1 at that slew, each loaded by one S pin
    ahead = stages_ahead(job.deck, ci["prepared"], cell, arc)
    slew = ci["config"]["montecarlo"]["input_slew_ps"] * 1e-12 / scales["time"]
    estimate, error = {}, {}
    for edge in ("rise", "fall"):
        transition = slew
        for _ in range(ahead):
            transition = lookup.bilinear(*tables[f"{edge}_transition"], transition, capacitance)
        estimate[edge] = lookup.bilinear(*tables[f"cell_{edge}"], transition, capacitance) * scales["time"]
        error[edge] = measured[edge]["d1"] / estimate[edge] - 1.0
    gap = measured["rise"]["d1"] / measured["fall"]["d1"] - 1.0
    ratio = max(measured["rise"]["d1"], measured["fall"]["d1"]) / min(measured["rise"]["d1"], measured["fall"]["d1"])
    print(f"montecarlo: {cell} {montecarlo.arc_name(arc)} depth 1 nominal after {ahead} copies, rise "
          f"{measured['rise']['d1'] * 1e12:.1f} ps against {estimate['rise'] * 1e12:.1f} ps from the Liberty "
          f"({100 * error['rise']:+.1f} %), fall {measured['fall']['d1'] * 1e12:.1f} ps against "
          f"{estimate['fall'] * 1e12:.1f} ps ({100 * error['fall']:+.1f} %), rise above fall by {100 * gap:.0f} %")

    # a swap could pass only where the edges differ by less than (1 + t) / (1 - t), 22 % at 10 %
    assert ratio > (1 + EDGE_TOLERANCE) / (1 - EDGE_TOLERANCE), "rise and fall are too close to catch a swap"
    for edge in ("rise", "fall"):
        assert abs(error[edge]) <= EDGE_TOLERANCE, (
            f"{edge}: chain {measured[edge]['d1']:g} s, Liberty estimate {estimate[edge]:g} s")


@pytest.mark.parametrize("key", montecarlo.sample_arcs(cfg.load(), "ci"))
def test_small_table_change_leaves_the_chain_deck_alone(ci, key):
    config, corner, prepared = ci["config"], ci["corner"], ci["prepared"]
    header = prepared["liberty"]["header"]
    cell, pin, output, state, kind = montecarlo.parse_arc_key(key)
    logic_result = json.loads((montecarlo.BUILD / "logic" / f"{cell}.json").read_text())
    written = ci["written"][cell]
    arc = montecarlo.find_arc(logic_result, pin, output, state, kind)
    models = str(kit.trim_models(f"{corner.process}_mm", {cell: prepared["netlists"][cell]}))
    common = (header, corner, prepared["netlists"][cell], models, prepared["liberty"]["cells"][cell],
              config["montecarlo"])

    # both delay tables of the arc's written group 0.1 ps slower
    shifted = copy.deepcopy(written)
    step = 0.1e-12 / header["time_scale"]
    tables = montecarlo.written_group(shifted, arc)["tables"]
    for name in ("cell_rise", "cell_fall"):
        index_1, index_2, values = tables[name]
        tables[name] = (index_1, index_2, [[value + step for value in row] for row in values])
    before = montecarlo.stage_delay(config["montecarlo"], written, arc, header)
    after = montecarlo.stage_delay(config["montecarlo"], shifted, arc, header)
    for copies, depths in ((montecarlo.DEPTHS + 4, montecarlo.DEPTHS), (8, 4)):
        decks = []
        for data in (written, shifted):
            half, tail = montecarlo.deck_times(config["montecarlo"], data, arc, header, copies)
            decks.append(montecarlo.chain_job(cell, arc, 1000, *common, half, depths=depths,
                                              tail_time=tail)[0].deck)
        print(f"montecarlo: {key} stage delay {before * 1e12:.4f} ps and {after * 1e12:.4f} ps give "
              f"{'the same' if decks[0] == decks[1] else 'another'} depth-{depths} deck")
        assert after - before == pytest.approx(0.1e-12, rel=1e-3)
        assert decks[0] == decks[1]


@pytest.mark.xfail(strict=True, reason="with the adopted 20 ps largest step the cut tail moves clkinv_8's replay "
                                       "delays of seed 900000 by up to 2e-5 of their value (0.002 ps), where a 10 ps "
                                       "step left them the same to the last bit; the settings study ran the decks "
                                       "with their tails")
def test_tail_cut_leaves_every_delay_as_the_full_deck_gives_it(ci):
    # the flow's chain of depth 4 for clkinv_8 ends its own tail after the second edge
    config, corner, prepared = ci["config"], ci["corner"], ci["prepared"]
    cell, pin, output, state, kind = montecarlo.parse_arc_key(ci["keys"][0])
    logic_result = json.loads((montecarlo.BUILD / "logic" / f"{cell}.json").read_text())
    arc = montecarlo.find_arc(logic_result, pin, output, state, kind)
    settings, header = config["montecarlo"], prepared["liberty"]["header"]
    models = str(kit.trim_models(f"{corner.process}_mm", {cell: prepared["netlists"][cell]}))
    common = (header, corner, prepared["netlists"][cell], models, prepared["liberty"]["cells"][cell], settings)
    half, tail = montecarlo.deck_times(settings, ci["written"][cell], arc, header, 8)
    seed = montecarlo.seeds(config, "replay", 1)[0]
    full, _ = montecarlo.chain_job(cell, arc, seed, *common, half, depths=4)
    cut, _ = montecarlo.chain_job(cell, arc, seed, *common, half, depths=4, tail_time=tail)
    found = pool.run_jobs([full, cut], progress="tail cut", use_cache=False)
    print(f"montecarlo: tail {tail * 1e12:.0f} ps against a half period of {half * 1e12:.0f} ps, "
          f"{len(delays(found[0]))} delays")
    assert tail < half
    assert delays(found[0]) == delays(found[1])


def test_first_decks_of_a_first_only_build_equal_the_full_run(ci):
    config, corner = ci["config"], ci["corner"]
    jobs, plans = montecarlo.build_jobs(config, corner, ci["keys"])
    first_jobs, first_plans = montecarlo.build_jobs(config, corner, ci["keys"], first_only=True)
    full, first = montecarlo.first_decks(jobs, plans), montecarlo.first_decks(first_jobs, first_plans)
    print(f"montecarlo: {len(jobs)} decks of the CI sample and {len(first_jobs)} first decks give the same "
          f"first-deck hashes for {sorted(full) == sorted(first) and all(full[key] == first[key] for key in full)}")
    assert len(first_jobs) == 3 * len(ci["keys"])
    assert full == first

    # the keys the run hands over give the same hashes as keys made here
    keys = [pool.cache_key(job) for job in jobs]
    assert montecarlo.first_decks(jobs, plans, keys) == full
    assert montecarlo.deck_hashes(jobs, plans, keys) == montecarlo.deck_hashes(jobs, plans)

    # one changed sigma deck changes its arc's hash alone
    index = next(number for number, plan in enumerate(first_plans) if plan[2] == "sigma")
    changed = list(first_jobs)
    changed[index] = pool.Job(first_jobs[index].name, first_jobs[index].deck + "* changed\n",
                              first_jobs[index].includes, first_jobs[index].expect)
    moved = montecarlo.first_decks(changed, first_plans)
    key = f"{first_plans[index][0]}:{montecarlo.arc_key(first_plans[index][1])}"
    assert moved[key] != first[key]
    assert all(moved[other] == first[other] for other in first if other != key)


# cells left out of the library

O311, CLKINV = "sky130_fd_sc_hd__o311ai_4", "sky130_fd_sc_hd__clkinv_8"


def left_out_pending(tmp_path, *cells):
    path = tmp_path / "pending"
    path.write_text("".join(f"{left_out_key(cell, 'tt')}  left out in this test\n" for cell in cells))
    return path


def test_release_without_names_skips_a_left_out_cell(tmp_path, capsys):
    config = cfg.load()
    pending = left_out_pending(tmp_path, O311)
    chosen = montecarlo.run_cells(config, "tt", "all", None, pending)
    out = capsys.readouterr().out
    with capsys.disabled():
        print(out + f"montecarlo: the release runs {chosen}")
    assert chosen == [cell for cell in montecarlo.release_order(config) if cell != O311]
    assert f"montecarlo: skip {O311}, left out of the library and listed as osocvgen:liberty:{O311}/tt/present" in out

    # nothing listed, nothing skipped
    empty = tmp_path / "empty"
    empty.write_text("")
    assert montecarlo.run_cells(config, "tt", "all", None, empty) == montecarlo.release_order(config)
    assert "skip" not in capsys.readouterr().out


def test_left_out_cell_named_with_all_fails_and_names_its_row(tmp_path, capsys):
    pending = left_out_pending(tmp_path, O311)
    with (mock.patch.object(montecarlo, "build_jobs", side_effect=AssertionError("no deck may be built")),
          pytest.raises(montecarlo.MonteCarloError, match=f"osocvgen:liberty:{O311}/tt/present") as caught):
        montecarlo.run("tt", "all", None, [CLKINV, O311], pending)
    with capsys.disabled():
        print(f"montecarlo: refused: {caught.value}")
    assert montecarlo.run_cells(cfg.load(), "tt", "all", [CLKINV], pending) == [CLKINV]

    # and from the command line
    with mock.patch.object(montecarlo, "build_jobs", side_effect=AssertionError("no deck may be built")):
        status = montecarlo.main(["--corner", "tt", "--pending", str(pending), "--all", O311])
    err = capsys.readouterr().err
    print(f"montecarlo: exit {status}: {err.strip()}")
    assert status == 1 and f"osocvgen:liberty:{O311}/tt/present" in err


def test_ci_sample_with_a_left_out_cell_fails(tmp_path):
    pending = left_out_pending(tmp_path, CLKINV)
    row = f"osocvgen:liberty:{CLKINV}/tt/present"
    with pytest.raises(montecarlo.MonteCarloError, match=f"CI sample .* {row}") as caught:
        montecarlo.run_cells(cfg.load(), "tt", "ci", None, pending)
    print(f"montecarlo: refused: {caught.value}")
    assert montecarlo.run_cells(cfg.load(), "tt", "ci", None, left_out_pending(tmp_path, O311)) == "ci"


def test_every_cell_left_out_leaves_no_release(tmp_path):
    config = cfg.load()
    pending = left_out_pending(tmp_path, *config["library"]["cells"])
    with pytest.raises(montecarlo.MonteCarloError, match="every configured cell is left out"):
        montecarlo.run_cells(config, "tt", "all", None, pending)


def test_garbled_pending_list_stops_the_run(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("osocvgen:liberty:*/tt/present  wildcard\n")
    with pytest.raises(montecarlo.MonteCarloError, match="wildcard"):
        montecarlo.run_cells(cfg.load(), "tt", "all", None, pending)
    with pytest.raises(montecarlo.MonteCarloError, match="not found"):
        montecarlo.run_cells(cfg.load(), "tt", "all", None, tmp_path / "missing")


@pytest.mark.parametrize("found", [None, "montecarlo/tt/CELL.csv", "aocv/tt/CELL.aocv", "pocv/tt/CELL.pocv"])
def test_left_out_cell_with_results_in_the_build_fails(tmp_path, capsys, found):
    pending = left_out_pending(tmp_path, O311)
    build = tmp_path / "build"
    if found:
        path = build / found.replace("CELL", O311)
        path.parent.mkdir(parents=True)
        path.write_text("left over\n")
        with pytest.raises(montecarlo.MonteCarloError, match=f"{path.name} \\(osocvgen:liberty:{O311}/tt/present\\)"):
            montecarlo.skip_left_out("tt", build, "test", pending)
        print(f"montecarlo: {found} of a left-out cell fails")
    else:
        assert montecarlo.skip_left_out("tt", build, "test", pending) == {O311: f"osocvgen:liberty:{O311}/tt/present"}
        assert f"test: skip {O311}, left out of the library" in capsys.readouterr().out

    # the side-file writer removes stale side files itself, so it asks about samples alone
    if found and not found.endswith(".csv"):
        montecarlo.skip_left_out("tt", build, "test", pending, side_files=False)
