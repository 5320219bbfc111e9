# Extraction step tests

import re
import subprocess
import sys
import time
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest
from jinja2 import ChoiceLoader, FileSystemLoader

from osocvgen import config as cfg
from osocvgen import extract, kit, logic, netlist, pool
from project_copy import apply_patch, copy_project

CASES = Path(__file__).resolve().parent / "cases"
CELL = "sky130_fd_sc_hd__fa_1"
TINY = "tiny_and2"
TINY_KIT = CASES / "extract" / "tiny_and2_kit.spice"
CARRY_FAULT = cfg.ROOT / "tests" / "faults" / "fa1_carry_pmos_length.patch"

# the five carry pull-ups in Magic's device order, which the carry fault lengthens
CARRY_PULLUPS = ["X5", "X7", "X9", "X13", "X14"]
VDD = 1.8
SUPPLIES = {"VGND": 0.0, "VNB": 0.0, "VPB": VDD, "VPWR": VDD}
PERIOD, SLEW = 2e-9, 40e-12

# one input changes per step; A falls with B high at the fourth step, so COUT falls there
VECTORS = [(0, 0, 0), (1, 0, 0), (1, 1, 0), (0, 1, 0), (0, 1, 1), (1, 1, 1), (1, 0, 1), (0, 0, 1)]


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    started = time.time()
    path = extract.extract(CELL, out_dir=tmp_path_factory.mktemp("extracted"))
    print(f"extract: {CELL} extracted in {time.time() - started:.2f} s")
    return path


def device_sizes(path):
    return Counter((model, round(width * 1e9), round(length * 1e9))
                   for model, width, length in netlist.netlist_devices(path))


def capacitors(path):
    return [line.split() for line in Path(path).read_text().splitlines() if line.startswith("C")]


def test_ports_in_kit_order(extracted):
    _, kit_ports = netlist.netlist_ports(netlist.cut_netlist(CELL))
    name, ports = netlist.netlist_ports(extracted)
    print(f"extract: ports {' '.join(ports)}")
    assert name == CELL
    assert ports == kit_ports


def test_devices_match_the_kit_netlist(extracted):
    found, expected = device_sizes(extracted), device_sizes(netlist.cut_netlist(CELL))
    print(f"extract: {sum(found.values())} devices, {len(found)} (model, W, L) kinds")
    assert sum(expected.values()) == 28
    assert found == expected


def test_capacitors_hold_a_positive_total(extracted):
    values = [netlist.spice_number(fields[3]) for fields in capacitors(extracted)]
    total = sum(values) * 1e15
    print(f"extract: {len(values)} capacitors, {total:.3f} fF in all")
    assert values and min(values) > 0.0
    assert total > 0.0


def test_model_bins_accept_the_extraction(extracted):
    bins = kit.used_bins("tt", [extracted])
    print(f"extract: {len(bins)} model bin sets cover the extracted devices")
    assert {device for device, _, _, _ in bins} == {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"}


def test_second_extraction_leaves_the_file(extracted):
    print("extract: a second extraction of the same layout leaves the netlist untouched")
    before = (extracted.read_text(), extracted.stat().st_mtime_ns)
    assert extract.extract(CELL, out_dir=extracted.parent) == extracted
    assert (extracted.read_text(), extracted.stat().st_mtime_ns) == before


def test_missing_layout_fails(tmp_path):
    print("extract: a layout missing from its folder fails naming the cell")
    with pytest.raises(extract.ExtractError, match=f"{CELL}: layout .* not found"):
        extract.extract(CELL, out_dir=tmp_path, mag_dir=tmp_path)
    assert not (tmp_path / f"{CELL}.spice").exists()


def test_magic_missing_fails(tmp_path, monkeypatch):
    print("extract: magic missing from PATH fails naming the cell")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(extract.ExtractError, match=f"{CELL}: magic is not on PATH"):
        extract.extract(CELL, out_dir=tmp_path)


def test_magic_failure_fails(tmp_path, monkeypatch):
    print("extract: a Magic script that exits 3 fails naming the cell and the status")
    script = tmp_path / "fails.tcl"
    script.write_text("puts stdout {nokit layout refused}\nexit 3\n")
    monkeypatch.setattr(extract, "SCRIPT", script)
    with pytest.raises(extract.ExtractError, match=f"{CELL}: magic exited with 3: .*nokit layout refused"):
        extract.extract(CELL, out_dir=tmp_path)
    assert not (tmp_path / f"{CELL}.spice").exists()


def waves(inputs):
    """A PWL wave per input that steps through VECTORS."""
    result = {}
    for column, pin in enumerate(inputs):
        points = [0.0, VECTORS[0][column] * VDD]
        for step in range(1, len(VECTORS)):
            before, after = VECTORS[step - 1][column], VECTORS[step][column]
            if before != after:
                start = step * PERIOD
                points += [start, before * VDD, start + SLEW, after * VDD]
        result[pin] = [f"{value:.6g}" for value in points]
    return result


def test_extracted_cell_adds(extracted, tmp_path):
    models = kit.trim_models("tt", {CELL: extracted}, kit_dir=tmp_path)
    _, ports = netlist.netlist_ports(extracted)
    inputs = ["A", "B", "CIN"]
    env = logic.deck_env().overlay(loader=ChoiceLoader([FileSystemLoader(str(CASES)),
                                                        FileSystemLoader(str(logic.DECKS))]))
    vectors = [{"bits": bits, "sample": f"{(step + 1) * PERIOD - 50e-12:.6g}"}
               for step, bits in enumerate(VECTORS)]
    deck = env.get_template("fa1_vectors.sp.j2").render(
        cell=CELL, models=pool.run_path(models), netlist=pool.run_path(extracted), temp=25.0,
        options=logic.SIM_OPTIONS, supplies=SUPPLIES, sides={}, ports=ports, waves=waves(inputs),
        outputs=["SUM", "COUT"], load="5f", period=f"{PERIOD:g}", step="1p",
        stop=f"{len(VECTORS) * PERIOD:g}", vectors=vectors, delay_pin="A", vdd=VDD)
    labels = [f"v{step}" for step in range(len(VECTORS))] + ["delay"]
    job = pool.Job(f"{CELL} extracted adder", deck, [models, extracted], labels)
    results = pool.run_one(job, use_cache=False)

    for step, (a, b, carry_in) in enumerate(VECTORS):
        total = a + b + carry_in
        values = results[f"v{step}"]
        print(f"extract: A={a} B={b} CIN={carry_in} gives SUM {values['SUM']:.3f} V, COUT {values['COUT']:.3f} V")
        for pin, bit in (("SUM", total % 2), ("COUT", total // 2)):
            assert abs(values[pin] - bit * VDD) < 0.1 * VDD, f"{pin} at A={a} B={b} CIN={carry_in}"
    fall = results["delay"]["cout_fall"]
    print(f"extract: COUT falls {fall * 1e12:.1f} ps after A falls (B=1, CIN=0, 40 ps slew, 5 fF)")
    assert 0.0 < fall < PERIOD


def test_concurrent_extractions_agree(tmp_path):
    # Under load Magic answers cellname list self with an empty name (10 of 12 runs at once on two cores),
    # and the script's cell check failed on it
    runs = 12
    print(f"extract: {runs} Magic runs of {CELL} at once all succeed and give one netlist")
    mag = cfg.pdk_root() / "libs.ref" / extract.LIBRARY / "mag" / f"{CELL}.mag"
    with ThreadPoolExecutor(max_workers=runs) as executor:
        texts = list(executor.map(lambda n: extract.run_magic(CELL, mag, tmp_path / f"run{n}"), range(runs)))
    netlists = set()
    for text in texts:
        ports, devices, capacitors = extract.parse_netlist(CELL, text)
        netlists.add(repr((ports, sorted(map(tuple, devices)), extract.merge_capacitors(capacitors))))
    print(f"extract: {runs} runs gave {len(netlists)} distinct netlist(s)")
    assert len(netlists) == 1


def tiny_case(name):
    return CASES / "extract" / f"{name}.spice"


def line_of(lines, device):
    return next(number for number, line in enumerate(lines) if line.startswith(f"{device} "))


def edited_case(tmp_path, edits, name="tiny_and2.spice"):
    """The unchanged tiny case with each (device, old field, new field) edit made on that device's line."""
    lines = tiny_case(TINY).read_text().splitlines()
    for device, old, new in edits:
        place = line_of(lines, device)
        assert f" {old}" in lines[place]
        lines[place] = lines[place].replace(f" {old}", f" {new}")
    path = tmp_path / name
    path.write_text("\n".join(lines) + "\n")
    return path


def test_unchanged_case_matches_the_kit():
    print("extract: the unchanged tiny case matches its kit netlist, 6 devices")
    assert extract.compare_with_kit(TINY, tiny_case(TINY), TINY_KIT) == 6


DIFFERENCES = {
    "ports": r"port 1 of tests/cases/extract/tiny_and2_ports.spice is B, which differs from the kit netlist's A ",
    "width": r"device X4 \(sky130_fd_pr__pfet_01v8_hvt, W 0.65 um, L 0.15 um\) in .* differs from the kit netlist\. "
             r"Written devices without a match: 1 of 6 \(X4\)\. The kit netlist has "
             r"1 sky130_fd_pr__pfet_01v8_hvt, W 0.42 um, L 0.15 um \(kit X1\) left without a match",
    "length": r"device X3 \(sky130_fd_pr__nfet_01v8, W 0.42 um, L 0.18 um\) in .* differs from the kit netlist\. "
              r".*has 1 sky130_fd_pr__nfet_01v8, W 0.42 um, L 0.15 um \(kit X3\) left without a match",
    "model": r"device X2 \(sky130_fd_pr__pfet_01v8, W 0.42 um, L 0.15 um\) in .* differs from the kit netlist\. "
             r".*has 1 sky130_fd_pr__pfet_01v8_hvt, W 0.42 um, L 0.15 um \(kit X1\) left without a match",
    "missing": r"tiny_and2_missing.spice holds 5 devices, which differs from the kit netlist's 6\. The kit netlist has "
               r"1 sky130_fd_pr__nfet_01v8, W 0.42 um, L 0.15 um \(kit X3\) left without a match",
    "extra": r"device X6 \(sky130_fd_pr__pfet_01v8_hvt, W 0.42 um, L 0.15 um\) in .* differs from the kit netlist\. "
             r"Written devices without a match: 1 of 7 \(X6\)\. The kit netlist has no device left without a match",
    "garbled": r"tiny_and2_garbled.spice: device X4: not a SPICE number: '0.42x'",
    "cut": r"tiny_and2_cut.spice ends inside the subcircuit, with no .ends after "
           r"X4 VPWR B a_59_47# VPB sky130_fd_pr__pf$",
}


@pytest.mark.parametrize("case", DIFFERENCES)
def test_difference_fails_naming_the_first(case):
    path = tiny_case(f"{TINY}_{case}")
    print(f"extract: {path.name} must fail: {path.read_text().splitlines()[0][2:]}")
    with pytest.raises(extract.ExtractError) as caught:
        extract.compare_with_kit(TINY, path, TINY_KIT)
    print(f"extract: {caught.value}")
    assert str(caught.value).startswith(f"{TINY}: ")
    assert re.search(DIFFERENCES[case], str(caught.value))


@pytest.mark.parametrize("field, value, passes", [
    ("w=0.42", "w=0.4200004", True), ("w=0.42", "w=0.4200005", False),
    ("w=0.42", "w=0.4199996", True), ("w=0.42", "w=0.4199995", False),
    ("l=0.15", "l=0.1500001", True), ("l=0.15", "l=0.1500002", False),
])
def test_sizes_agree_within_a_part_per_million(tmp_path, field, value, passes):
    print(f"extract: X4 written with {value} for the kit's {field} {'passes' if passes else 'fails'}")
    path = edited_case(tmp_path, [("X4", field, value)])
    if passes:
        assert extract.compare_with_kit(TINY, path, TINY_KIT) == 6
    else:
        with pytest.raises(extract.ExtractError, match=r"device X4 .* differs from the kit netlist"):
            extract.compare_with_kit(TINY, path, TINY_KIT)


def test_first_difference_follows_the_written_order(tmp_path):
    print("extract: with X2 and X4 both changed, the device written first is named, in either order")
    edits = [("X2", "sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__pfet_01v8"), ("X4", "w=0.42", "w=0.65")]
    path = edited_case(tmp_path, edits)
    with pytest.raises(extract.ExtractError, match=r"device X2 .* Written devices without a match: 2 of 6 \(X2 X4\)"):
        extract.compare_with_kit(TINY, path, TINY_KIT)

    # swap the two lines
    lines = path.read_text().splitlines()
    second, fourth = line_of(lines, "X2"), line_of(lines, "X4")
    lines[second], lines[fourth] = lines[fourth], lines[second]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(extract.ExtractError, match=r"device X4 .* Written devices without a match: 2 of 6 \(X4 X2\)"):
        extract.compare_with_kit(TINY, path, TINY_KIT)


def test_missing_kit_netlist_fails(tmp_path):
    print("extract: a kit netlist that is not there fails the comparison")
    with pytest.raises(extract.ExtractError, match=f"{TINY}: .*nokit.spice"):
        extract.compare_with_kit(TINY, tiny_case(TINY), tmp_path / "nokit.spice")


def test_carry_pullups_are_plain_in_the_clean_extraction(extracted):
    print(f"extract: {' '.join(CARRY_PULLUPS)} are 0.42 by 0.15 um hvt PMOS in the clean extraction of {CELL}")
    _, devices = extract.read_devices(CELL, extracted)
    sizes = {name: extract.describe((name, model, width, length)) for name, model, width, length in devices}
    for name in CARRY_PULLUPS:
        assert sizes[name] == f"{name} (sky130_fd_pr__pfet_01v8_hvt, W 0.42 um, L 0.15 um)"


def test_carry_fault_stops_the_extraction(tmp_path):
    print(f"extract: the carry fault, planted in a copy of the project, must stop the extraction of {CELL}")
    copy = copy_project(tmp_path / "copy")
    command = [sys.executable, "-m", "osocvgen.extract", CELL]
    written = copy / "build" / "extracted" / f"{CELL}.spice"

    # run the clean copy first
    clean = subprocess.run(command, cwd=copy, capture_output=True, text=True)
    print(clean.stdout.strip())
    assert clean.returncode == 0, clean.stderr
    assert "ports and devices as in the kit netlist" in clean.stdout
    assert written.exists()

    # plant the fault in the same copy
    applied = apply_patch(CARRY_FAULT, copy)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    faulted = subprocess.run(command, cwd=copy, capture_output=True, text=True)
    print(faulted.stderr.strip())
    assert faulted.returncode == 1
    assert (f"{CELL}: device {CARRY_PULLUPS[0]} (sky130_fd_pr__pfet_01v8_hvt, W 0.42 um, L 0.3 um) "
            f"in build/extracted/{CELL}.spice differs from the kit netlist") in faulted.stderr
    assert f"Written devices without a match: 5 of 28 ({' '.join(CARRY_PULLUPS)})" in faulted.stderr
    assert not written.exists()
