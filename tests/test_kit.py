# Kit step tests

import re
import time
from pathlib import Path

import pytest

from osocvgen import config as cfg
from osocvgen import kit, netlist, nominal, pool

from device_decks import device_job

CASES = Path(__file__).resolve().parent / "cases"
INVERTER = "sky130_fd_sc_hd__clkinv_8"
TINY = cfg.Corner("tt", "tt", "tiny_kit.lib", 1.8, 25.0)


@pytest.fixture(scope="module")
def prepared():
    config = cfg.load()
    corner = cfg.corner_by_name(config, "tt")
    return corner, kit.prepare(corner, config["library"]["cells"])


def timed_run(job):
    started = time.time()
    result = pool.run_one(job, use_cache=False)
    return result, time.time() - started


def test_trimmed_models_match_whole_library(prepared):
    corner, data = prepared
    header = data["liberty"]["header"]
    cell_data = data["liberty"]["cells"][INVERTER]
    grid = cell_data["grids"]["Y"]
    points = [(grid["index_1"][1], grid["index_2"][1]),
              (grid["index_1"][4], grid["index_2"][3]),
              (grid["index_1"][-1], grid["index_2"][-2])]
    arc = {"pin": "A", "output": "Y", "state": {}, "when": "", "sense": "negative_unate"}
    trimmed_job, _ = nominal.arc_job(INVERTER, arc, points, header, corner,
                                     data["netlists"][INVERTER], data["models"][INVERTER], cell_data)

    # swap the trimmed include for the whole combined library
    include = f'.include "{pool.run_path(data["models"][INVERTER])}"'
    assert trimmed_job.deck.count(include) == 1
    whole_deck = trimmed_job.deck.replace(include, kit.whole_models(corner.process))
    whole_library = cfg.pdk_root() / "libs.tech/combined/sky130.lib.spice"
    whole_job = pool.Job(trimmed_job.name + " whole library", whole_deck,
                         [data["netlists"][INVERTER], whole_library], trimmed_job.expect)

    trimmed, trimmed_seconds = timed_run(trimmed_job)
    whole, whole_seconds = timed_run(whole_job)
    print(f"kit: {INVERTER} A->Y at {len(points)} points, trimmed models {trimmed_seconds:.2f} s, "
          f"whole library {whole_seconds:.2f} s")
    assert sorted(trimmed) == sorted(whole) == sorted(trimmed_job.expect)
    for label in trimmed_job.expect:
        for name in ("delay", "slew"):
            a, b = trimmed[label][name], whole[label][name]
            assert a > 0.0
            assert abs(a - b) <= 1e-4 * abs(b), f"{label} {name}: trimmed {a:g}, whole {b:g}"


def test_trimmed_models_match_whole_library_per_bin(prepared):
    corner, data = prepared
    whole_library = cfg.pdk_root() / "libs.tech/combined/sky130.lib.spice"
    bins = kit.used_bins(corner.process, data["netlists"].values())
    models = kit.models_for(data, data["netlists"])
    assert bins, "the configured cells use no model bin"
    trimmed_line = f'.include "{pool.run_path(models)}"'
    jobs = []
    for device, names, width, length in bins:
        jobs.append(device_job(device, names, width, length, trimmed_line, [models], corner, "trimmed"))
        jobs.append(device_job(device, names, width, length, kit.whole_models(corner.process),
                               [whole_library], corner, "whole library"))
    results = pool.run_jobs(jobs, progress="kit bins", use_cache=False)

    misses = []
    for number, (device, names, width, length) in enumerate(bins):
        trimmed, whole = results[2 * number], results[2 * number + 1]
        worst = 0.0
        for label, values in whole.items():
            for name, reference in values.items():
                assert reference != 0.0, f"{device} {label} {name} is zero"
                worst = max(worst, abs(trimmed[label][name] - reference) / abs(reference))
        print(f"kit: {device} bin {' '.join(names)} at W={width * 1e6:g}u L={length * 1e6:g}u, "
              f"{len(whole)} measures, worst {100 * worst:.2g} % against the whole library")
        if worst > 1e-4:
            misses.append(f"{device} {' '.join(names)}: {100 * worst:.3g} %")
    assert not misses, "trimmed models differ from the whole library: " + "; ".join(misses)


def test_size_outside_trimmed_bins_fails_the_deck(prepared):
    corner, data = prepared
    print("kit: a device size that no trimmed bin covers fails its deck")
    job = device_job("sky130_fd_pr__nfet_01v8", ("none",), 5e-6, 1e-6,
                     f'.include "{pool.run_path(data["models"][INVERTER])}"', [data["models"][INVERTER]], corner,
                     "trimmed")
    with pytest.raises(pool.SimError):
        pool.run_one(job, use_cache=False)


def test_kit_files_name_no_machine_path(prepared):
    corner, data = prepared
    print("kit: netlists, trimmed models and the Liberty source are named from the PDK root")
    assert data["liberty"]["source"] == f"sky130A/libs.ref/sky130_fd_sc_hd/lib/{corner.liberty}"
    machine = {str(cfg.pdk_root()), str(cfg.pdk_root().resolve()), str(cfg.ROOT)}
    for path in [*data["models"].values(), *data["netlists"].values()]:
        text = Path(path).read_text()
        assert "sky130A/libs." in text.splitlines()[0]
        assert not [name for name in machine if name in text], f"{path} names a machine path"


@pytest.mark.parametrize("case, attribute", [
    ("tiny_kit_garbled_derate.lib", "slew_derate_from_library"),
    ("tiny_kit_garbled_threshold.lib", "input_threshold_pct_rise"),
    ("tiny_kit_missing_derate.lib", "slew_derate_from_library"),
])
def test_bad_header_attribute_fails(tmp_path, case, attribute):
    print(f"kit: {case} is refused naming {attribute}")
    with pytest.raises(kit.KitError, match=attribute):
        kit.read_kit_liberty(TINY, ["tiny_inv"], kit_dir=tmp_path, liberty_path=CASES / case)


def test_unreadable_header_value_is_a_kit_error(tmp_path):
    # a value the Liberty parser itself rejects must still end as a KitError
    print("kit: a header value the parser cannot read is a KitError")
    with pytest.raises(kit.KitError):
        kit.read_kit_liberty(TINY, ["tiny_inv"], kit_dir=tmp_path,
                             liberty_path=CASES / "tiny_kit_unreadable_derate.lib")


def test_tiny_liberty_reads(tmp_path):
    print("kit: the unaltered tiny Liberty reads")
    data = kit.read_kit_liberty(TINY, ["tiny_inv"], kit_dir=tmp_path, liberty_path=CASES / "tiny_kit.lib")
    assert data["header"]["slew_derate_from_library"] == 1.0
    assert data["cells"]["tiny_inv"]["grids"]["Y"] == {"index_1": [0.01, 1.5], "index_2": [0.0005, 0.1]}


def test_missing_cell_netlist_fails(tmp_path):
    print("kit: a cell missing from the netlist is refused by name")
    assert netlist.cut_netlist("tiny_inv", kit_dir=tmp_path, spice_path=CASES / "tiny_cells.spice").exists()
    with pytest.raises(netlist.NetlistError, match="tiny_nand"):
        netlist.cut_netlist("tiny_nand", kit_dir=tmp_path, spice_path=CASES / "tiny_cells.spice")


def test_unknown_cell_fails_against_the_kit(tmp_path):
    print("kit: nokit is refused by the netlist cut and the Liberty read")
    with pytest.raises(netlist.NetlistError, match="nokit"):
        netlist.cut_netlist("nokit", kit_dir=tmp_path)
    with pytest.raises(kit.KitError, match="nokit"):
        kit.read_kit_liberty(cfg.load()["corners"][0], [INVERTER, "nokit"], kit_dir=tmp_path)
    assert not list(tmp_path.iterdir())


def test_device_outside_every_bin_fails():
    print("kit: a device size outside every model bin is refused")
    fets = (cfg.pdk_root() / "libs.tech/combined/continuous/models_fet.spice").read_text()
    block = kit._split_subckts(fets)["sky130_fd_pr__nfet_01v8"]
    narrowest = min(float(w) for w in re.findall(r"\bwmin\s*=\s*([-+\d.eE]+)", block))
    assert narrowest == pytest.approx(0.42e-6)

    trimmed = kit.trim_subckt(block, [(narrowest, 0.15e-6)])
    assert 1 <= trimmed.count(".model") < block.count(".model")
    with pytest.raises(kit.KitError, match="no model bin"):
        kit.trim_subckt(block, [(narrowest * 0.999, 0.15e-6)])
    with pytest.raises(kit.KitError, match="no model bin"):
        kit.trim_subckt(block, [(0.65e-6, 0.15e-6), (0.65e-6, 1e-3)])


def test_bin_edge_keeps_both_bins():
    print("kit: W on a bin edge keeps both bins, just inside either side keeps one")
    fets = (cfg.pdk_root() / "libs.tech/combined/continuous/models_fet.spice").read_text()
    block = kit._split_subckts(fets)["sky130_fd_pr__pfet_01v8_hvt"]

    def names(width):
        kept = kit.trim_subckt(block, [(width, 0.15e-6)])
        return {card.split()[1] for card in re.findall(r"^\.model \S+", kept, re.M)}

    edge = names(1e-6)
    assert len(edge) == 2
    below, above = names(0.999e-6), names(1.001e-6)
    assert len(below) == len(above) == 1 and below | above == edge and below != above


def test_kit_name_from_pdk_root_project_or_bare_name(tmp_path):
    print("kit: kit files are named from the PDK root, project files from the checkout, others by name")
    liberty = cfg.pdk_root() / "libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
    assert kit.kit_name(liberty) == "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
    assert kit.kit_name(CASES / "tiny_kit.lib") == "tests/cases/tiny_kit.lib"
    assert kit.kit_name(tmp_path / "nokit.lib") == "nokit.lib"


def write_config(folder, temp):
    path = folder / f"corner_{temp}.toml"
    path.write_text(f"""[library]
name = "tiny"
cells = ["tiny_inv"]

[[corner]]
name = "edge"
process = "tt"
liberty = "tiny_kit.lib"
vdd = 1.8
temp = {temp}
{SECTIONS}""")
    return path


SECTIONS = """
[merge]
rel_pct = 2.0
abs_ps = 0.5

[writer]
max_bytes = 50000
digits = 4

[verilog]
corner = "edge"
slew_ps = 40.0
load_ff = 6.0

[pincap]
driver = "tiny_inv"
slew_ps = 40.0
bound_pct = 5.0

[accuracy]
arc_error_pct = 5.0
arc_error_ps = 2.0

[refine]
share = 0.8
rounds = 3
max_added = 8

[three_state]
pull_ohms = 100e3
departure_pct = 10.0
"""


def test_config_without_a_section_is_refused(tmp_path):
    print("config: a configuration without its [verilog] section is refused naming it")
    path = write_config(tmp_path, "25")
    path.write_text(path.read_text().replace("[verilog]", "[unused]"))
    with pytest.raises(cfg.ConfigError, match="has no section verilog"):
        cfg.load(path)


@pytest.mark.parametrize("temp", ["125", "125.0", "-40", "-40.0", "25"])
def test_corner_temperature_inside_range(tmp_path, temp):
    print(f"kit: corner at {temp} C is accepted")
    assert cfg.load(write_config(tmp_path, temp))["corners"][0].temp == float(temp)


@pytest.mark.parametrize("temp", ["125.1", "-40.1", "150"])
def test_corner_temperature_outside_range(tmp_path, temp):
    print(f"kit: corner at {temp} C is refused naming the corner")
    with pytest.raises(cfg.ConfigError, match=f"corner edge: temperature {temp} C"):
        cfg.load(write_config(tmp_path, temp))


def test_changed_netlist_touches_only_its_own_copy(tmp_path):
    print("kit: doubling one nand2_1 channel length rewrites nand2_1's copy and the pair's, not clkinv_8's")
    cells = [INVERTER, "sky130_fd_sc_hd__nand2_1"]
    netlists = {cell: netlist.cut_netlist(cell, kit_dir=tmp_path) for cell in cells}
    copies = {cell: kit.trim_models("tt", {cell: netlists[cell]}, kit_dir=tmp_path) for cell in cells}
    pair = kit.trim_models("tt", netlists, kit_dir=tmp_path)
    assert pair.name == "clkinv_8+nand2_1.spice" and len({*copies.values(), pair}) == 3
    before = {path: path.read_text() for path in [*copies.values(), pair]}

    # lengthen one device of nand2_1
    text = netlists[cells[1]].read_text()
    changed = re.sub(r"\bl=150000u\b", "l=300000u", text, count=1)
    assert changed != text
    netlists[cells[1]].write_text(changed)
    for cell in cells:
        kit.trim_models("tt", {cell: netlists[cell]}, kit_dir=tmp_path)
    kit.trim_models("tt", netlists, kit_dir=tmp_path)
    after = {path: path.read_text() for path in before}
    print(f"kit: copies changed: {sorted(path.name for path in before if before[path] != after[path])}")
    assert after[copies[INVERTER]] == before[copies[INVERTER]]
    assert after[copies[cells[1]]] != before[copies[cells[1]]] and after[pair] != before[pair]
    with pytest.raises(kit.KitError, match="at least one cell"):
        kit.trim_models("tt", {}, kit_dir=tmp_path)
