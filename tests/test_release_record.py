# Release record tests

import hashlib
import json
import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from osocvgen import config as cfg
from osocvgen import derates, montecarlo, ocv, sources
from osocvgen.qa import release_record
from osocvgen.qa.release_record import RecordError
from osocvgen.writers import liberty

from test_derates import edit_comment

PS = 1e-12
CLKINV, MUX, EBUF = "sky130_fd_sc_hd__clkinv_8", "sky130_fd_sc_hd__mux2i_2", "sky130_fd_sc_hd__ebufn_2"
# stage mean and sigma in ps of each arc and edge of the synthetic release
ARCS = {
    CLKINV: {"A:Y:": {"rise": (20.0, 1.0), "fall": (16.0, 0.9)}},
    MUX: {"A0:Y:!A1&!S": {"rise": (30.0, 1.4), "fall": (24.0, 1.1)},
          "S:Y:A0&!A1": {"rise": (35.0, 1.2), "fall": (28.0, 0.7)},
          "A1:Y:!A0&S": {"rise": (31.0, 1.5), "fall": (25.0, 1.0)}},
    EBUF: {"A:Z:!TE_B": {"rise": (40.0, 1.6), "fall": (38.0, 1.3)},
           "TE_B:Z:A:enable": {"rise": (60.0, 3.0)}},
}
CI_CELLS = (CLKINV, MUX)
SAMPLES = 100
MAIN = 1000
# the CI sample of the project's configuration names the mux2i_2 side pins in another order than the logic step
CI_KEYS = {f"{CLKINV}:A:Y:", f"{MUX}:A0:Y:!A1&!S", f"{MUX}:S:Y:A0&!A1"}
A_RISE_LATE = "# arc A->Y when always rise late: "
S_FALL = "# arc S->Y when A0&!A1 fall: "
A1_MISS = f"own:sigma_check:{MUX}/A1->Y/!A0&S/rise/tt"


def logic_result(cell):
    arcs = []
    for key in ARCS[cell]:
        pin, output, when, kind = montecarlo.split_key(key)
        arcs.append({"pin": pin, "output": output, "when": when, "type": kind,
                     "state": montecarlo.parse_when(when)})
    return {"cell": cell, "arcs": arcs}


def sample_rows(cell, arcs):
    """Main-run chains at depth 1 to 8, or 800 single stages of a composed arc, with normal stage delays."""
    rng = np.random.default_rng(sum(map(ord, cell)))
    rows = []
    for arc in arcs:
        for edge, (mean, sigma) in ARCS[cell][arc].items():
            if montecarlo.composed(arc):
                rows += [{"cell": cell, "arc": arc, "run": "main", "edge": edge, "depth": 1, "seed": seed,
                          "delay": repr(float(rng.normal(mean, sigma) * PS))}
                         for seed in range(MAIN, MAIN + SAMPLES * montecarlo.DEPTHS)]
                continue
            for seed in range(MAIN, MAIN + SAMPLES):
                chain = np.cumsum(rng.normal(mean, sigma, montecarlo.DEPTHS)) * PS
                rows += [{"cell": cell, "arc": arc, "run": "main", "edge": edge, "depth": depth, "seed": seed,
                          "delay": repr(float(delay))} for depth, delay in enumerate(chain, 1)]
    return rows


def deck_hashes(keys, changed=()):
    return {key: {run: hashlib.sha256(f"{key} {run}{' changed' if (key, run) in changed else ''}".encode())
                  .hexdigest() for run in montecarlo.RUNS} for key in keys}


def first_deck(key):
    return hashlib.sha256(f"{key} first decks".encode()).hexdigest()


def run_summary(which, arcs, hashed):
    return {"which": which, "arcs": arcs, "workers": 2, "wall_seconds": 10.0, "cached_decks": 0,
            "first_decks": {key: first_deck(key) for key in hashed},
            "runs": {run: {"decks": 100, "cpu_seconds": 250.0, "cached_cpu_seconds": 50.0, "cached_without_cpu": 0}
                     for run in montecarlo.RUNS},
            "deck_hashes": deck_hashes(hashed)}


def config_file(tmp_path, cells, max_bytes=None):
    """The project's configuration with another cell list and the synthetic CI sample."""
    text = (cfg.ROOT / "config" / "library.toml").read_text()
    listed = ", ".join(f'"{cell}"' for cell in cells)
    # the [library] cell list comes first, ahead of the CI sample's
    text, count = re.subn(r"\ncells = \[[^\]]*\]", f"\ncells = [{listed}]", text, count=1)
    assert count == 1
    arcs = f'"{CLKINV}:A:Y:", "{MUX}:A0:Y:!S&!A1", "{MUX}:S:Y:A0&!A1"'
    text, count = re.subn(r"montecarlo_arcs = \[[^\]]*\]", f"montecarlo_arcs = [{arcs}]", text)
    assert count == 1
    if max_bytes is not None:
        text, count = re.subn(r"max_bytes = \d+", f"max_bytes = {max_bytes}", text)
        assert count == 1
    path = tmp_path / "library.toml"
    path.write_text(text)
    return path


def build_folder(root, config, cells, arcs_of, which, ci_keys, listed, monkeypatch):
    """Logic results, samples, run.json and side files of one Monte Carlo run under root."""
    corner = cfg.corner_by_name(config, "tt")
    samples = root / "montecarlo" / "tt"
    keys = []
    for cell in cells:
        logic = root / "logic" / f"{cell}.json"
        logic.parent.mkdir(parents=True, exist_ok=True)
        logic.write_text(json.dumps(logic_result(cell)))
        arcs = arcs_of(cell)
        if arcs:
            montecarlo.write_samples(samples / f"{cell}.csv", sample_rows(cell, arcs))
            keys += [f"{cell}:{arc}" for arc in arcs]
    run_keys = sorted(ci_keys) if which == "ci" else keys
    samples.mkdir(parents=True, exist_ok=True)
    (samples / "run.json").write_text(json.dumps(run_summary(which, run_keys, keys)))
    monkeypatch.setattr(ocv, "BUILD", root)
    for path in sorted(samples.glob("*.csv")):
        ocv.write_cell(path.stem, corner, config, samples, root, listed)
    return root


@pytest.fixture
def release(tmp_path, monkeypatch):
    """A synthetic release of three cells and a CI run of its three CI sample arcs, with the same samples."""
    config = config_file(tmp_path, ARCS)
    pending = tmp_path / "pending"
    lib = tmp_path / "lib"

    def make(listed="", drop=()):
        pending.write_text(listed)
        misses = derates.listed_misses(pending, "tt")
        for folder in ("release", "ci"):
            shutil.rmtree(tmp_path / folder, ignore_errors=True)
        settings = cfg.load(config)
        build_folder(tmp_path / "release", settings, ARCS,
                     lambda cell: [arc for arc in ARCS[cell] if (cell, arc) not in drop], "all", CI_KEYS, misses,
                     monkeypatch)
        build_folder(tmp_path / "ci", settings, CI_CELLS,
                     lambda cell: [arc for arc in ARCS[cell] if f"{cell}:{arc}" in CI_KEYS], "ci", CI_KEYS,
                     misses, monkeypatch)
        print(f"release record: synthetic release of {len(ARCS)} cells and a CI run of {len(CI_KEYS)} arcs "
              f"written under {tmp_path}" + (f", pending {listed.split()[0]}" if listed else ""))

    def write():
        return release_record.write("tt", config, pending, tmp_path / "release", lib)

    changed = set()

    def render(settings, corner, keys):
        return {key: first_deck(key + (" changed" if key in changed else "")) for key in keys}

    def check(root=None):
        return release_record.check("tt", config, pending, tmp_path / "ci", lib, render, root)

    return {"make": make, "write": write, "check": check, "config": config, "pending": pending, "lib": lib,
            "changed": changed,
            "record": lib / "tt" / release_record.RECORD, "release": tmp_path / "release", "ci": tmp_path / "ci",
            "tmp": tmp_path}


CHECKOUT_SOURCES = {}


@pytest.fixture(autouse=True)
def checkout_hashed_once(monkeypatch):
    """Hash this checkout's Monte Carlo sources once for the module, because each hashing imports the package
    in a fresh interpreter. A copy elsewhere is hashed on every call."""
    hash_sources = sources.montecarlo_sources

    def hashed(root=cfg.ROOT):
        if Path(root).resolve() != cfg.ROOT.resolve():
            return hash_sources(root)
        if not CHECKOUT_SOURCES:
            CHECKOUT_SOURCES.update(hash_sources(root))
        return dict(CHECKOUT_SOURCES)

    monkeypatch.setattr(sources, "montecarlo_sources", hashed)


def written(release):
    release["make"]()
    assert release["write"]() is True
    return release_record.read_record(release["record"])


def one_unit(text, step):
    """The value one unit of its 4th significant digit away, as the writer writes it."""
    value = float(text)
    return liberty.number(value + step * 10.0 ** (math.floor(math.log10(abs(value))) - 3), 4)


def replay_output(capsys):
    out = capsys.readouterr().out
    with capsys.disabled():
        print(out, end="")
    return out


# write

def test_clean_record_passes(release, capsys):
    record = written(release)
    rows = record["rows"]
    header = record["header"]
    print(f"release record: {len(rows)} rows, commit {header['commit'][:7]} ({header['tree']}), run {header['run']}")
    assert len(rows) == 11
    assert header["generator"] == "python -m osocvgen.qa.release_record write --corner tt"
    assert header["digits"] == "4" and header["corner"] == "tt"
    assert "main 100 decks 300 CPU-s, sigma 100 decks 300 CPU-s" in header["run"]

    # every value as the writers write it, from the samples
    for cell in ARCS:
        _, arcs = derates.derates_from_file(release["release"] / "montecarlo" / "tt" / f"{cell}.csv", cell)
        for row in record["cells"][cell]:
            table = arcs[row["arc"]][row["edge"]]
            assert row["texts"]["late_3"] == liberty.number(table["late"][2], 4)
            assert row["texts"]["early_8"] == liberty.number(table["early"][7], 4)
            assert row["texts"]["coefficient"] == liberty.number(table["coefficient"], 4)
            assert row["status"] == "committed" and row["pending"] == []
    composed = [row for row in rows if row["arc"] == "TE_B:Z:A:enable"]
    assert [(row["edge"], row["samples"], row["seeds"]) for row in composed] == [("rise", 100, "1000-1799")]
    aocv_text = (release["lib"] / "tt" / f"{CLKINV}.aocv").read_text()
    row = next(row for row in rows if row["cell"] == CLKINV and row["edge"] == "rise")
    assert A_RISE_LATE + " ".join(row["texts"][f"late_{depth}"] for depth in range(1, 9)) in aocv_text

    # hashes of the CI sample arcs only
    hashed = {f"{row['cell']}:{row['arc']}" for row in rows if row["hashes"]}
    print(f"release record: deck hashes of {sorted(hashed)}")
    assert hashed == CI_KEYS

    # SHA-256 of every Monte Carlo module and template
    print(f"release record: {len(record['sources'])} Monte Carlo sources")
    assert record["sources"] == sources.montecarlo_sources(cfg.ROOT)
    assert {"osocvgen/derates.py", "osocvgen/ocv.py", "osocvgen/writers/aocv.py",
            "osocvgen/decks/chain.sp.j2", "osocvgen/templates/cell.pocv.j2"} <= set(record["sources"])

    # committed side files, the release's with the line that names its run after the generator line
    named = (f"# release run on commit {header['commit']} ({header['tree']}), recorded in montecarlo_record.csv "
             f"beside this file")
    print(f"release record: committed side files name the run as {named!r}")
    assert re.fullmatch(r"[0-9a-f]{40}", header["commit"])
    for cell in ARCS:
        for kind in ("aocv", "pocv"):
            committed = (release["lib"] / "tt" / f"{cell}.{kind}").read_text().splitlines()
            source = (release["release"] / kind / "tt" / f"{cell}.{kind}").read_text().splitlines()
            assert committed[1].startswith("# generated by ") and committed[2] == named
            assert committed[:2] + committed[3:] == source
    assert release["check"]() is True
    out = replay_output(capsys)
    assert "release record: the 3 CI sample arcs equal the record digit for digit" in out


@pytest.mark.parametrize("step, run", [(1, "main"), (-1, "main"), (1, None), (-1, None), (0, "sigma"),
                                       (0, "replay"), (1, "replay")])
def test_changed_digit_or_hash_fails_and_names_the_deck(release, capsys, step, run):
    written(release)
    aocv = release["ci"] / "aocv" / "tt" / f"{CLKINV}.aocv"
    line = next(line for line in aocv.read_text().splitlines() if line.startswith(A_RISE_LATE))
    old = line[len(A_RISE_LATE):].split()[2]
    new = one_unit(old, step)
    edit_comment(aocv, A_RISE_LATE, 2, new)
    if run:
        path = release["ci"] / "montecarlo" / "tt" / "run.json"
        summary = json.loads(path.read_text())
        summary["deck_hashes"] = deck_hashes(summary["deck_hashes"], {(f"{CLKINV}:A:Y:", run)})
        path.write_text(json.dumps(summary))
    print(f"release record: CI's clkinv_8 rise late depth 3 {old} -> {new}, {run or 'no'} deck hash changed")
    assert release["check"]() is False
    out = replay_output(capsys)
    if step:
        hashes = f"{release_record.DECKS[run]} changed" if run else "no deck hash changed"
        assert f"{CLKINV} A->Y when always rise late depth 3: CI {new}, record {old}; {hashes}" in out
    if run:
        assert f"release record: {CLKINV} A->Y when always: the {release_record.DECKS[run]} changed" in out
    else:
        assert "release record: no deck hash changed" in out
    assert "run the release again: make release (with RELEASE_CELLS naming the cells of the record" in out


@pytest.mark.parametrize("step", [1, -1])
def test_changed_coefficient_fails(release, capsys, step):
    written(release)
    pocv = release["ci"] / "pocv" / "tt" / f"{MUX}.pocv"
    line = next(line for line in pocv.read_text().splitlines() if line.startswith(S_FALL))
    old = line[len(S_FALL):]
    new = one_unit(old, step)
    edit_comment(pocv, S_FALL, 0, new)
    print(f"release record: CI's mux2i_2 S fall coefficient {old} -> {new}")
    assert release["check"]() is False
    out = replay_output(capsys)
    assert f"{MUX} S->Y when A0&!A1 fall coefficient: CI {new}, record {old}; no deck hash changed" in out


def test_ci_arc_missing_from_record_fails(release, capsys):
    written(release)
    path = release["record"]
    lines = path.read_text().splitlines()
    kept = [line for line in lines if not line.startswith(f"{MUX},S:Y:A0&!A1,")]
    assert len(kept) == len(lines) - 2
    path.write_text("\n".join(kept) + "\n")
    print("release record: the record's rows of mux2i_2 S->Y when A0&!A1 removed")
    assert release["check"]() is False
    out = replay_output(capsys)
    assert f"{MUX} S->Y when A0&!A1: the CI sample arc is not in the record" in out
    assert f"{MUX} S->Y when A0&!A1: the record holds no deck hashes of this CI sample arc" in out


def test_configured_cell_missing_from_record_fails(release, capsys):
    written(release)
    path = release["record"]
    path.write_text("".join(line for line in path.read_text().splitlines(True) if not line.startswith(EBUF)))
    for kind in ("aocv", "pocv"):
        (release["lib"] / "tt" / f"{EBUF}.{kind}").unlink()
    print("release record: ebufn_2 removed from the record and from lib/tt")
    assert release["check"]() is False
    assert f"{EBUF}: configured, but the record holds no row of it" in replay_output(capsys)


def test_missing_record_fails(release, monkeypatch, capsys):
    release["make"]()
    monkeypatch.setattr(release_record, "BUILD", release["ci"])
    monkeypatch.setattr(release_record, "LIB", release["lib"])
    status = release_record.main(["check", "--corner", "tt", "--config", str(release["config"])])
    err = capsys.readouterr().err
    print(f"release record: no record, exit {status}: {err.strip()}")
    assert status == 1
    assert "montecarlo_record.csv not found; run the release again: make release" in err


def column_line(lines):
    return next(index for index, line in enumerate(lines) if line.startswith("cell,arc,edge"))


def _source_lines(lines):
    return [index for index, line in enumerate(lines) if line.startswith("# source: ")]


def _drop_sources(lines):
    for index in reversed(_source_lines(lines)):
        del lines[index]


def _short_source(lines):
    index = _source_lines(lines)[2]
    lines[index] = lines[index][:-1]


def _drop_last_column(lines):
    index = next(i for i, line in enumerate(lines) if line.startswith(EBUF))
    lines[index] = lines[index].rsplit(",", 1)[0]


def _bad_number(lines):
    index = next(i for i, line in enumerate(lines) if line.startswith(CLKINV))
    fields = lines[index].split(",")
    fields[7] = fields[7][:2] + "x" + fields[7][3:]
    lines[index] = ",".join(fields)


def _trailing_zero(lines):
    index = next(i for i, line in enumerate(lines) if line.startswith(MUX))
    fields = lines[index].split(",")
    fields[release_record.COLUMNS.index("coefficient")] += "0"
    lines[index] = ",".join(fields)


def _short_hash(lines, column="replay_hash"):
    index = next(i for i, line in enumerate(lines) if line.startswith(CLKINV))
    fields = lines[index].split(",")
    fields[release_record.COLUMNS.index(column)] = fields[release_record.COLUMNS.index(column)][:-1]
    lines[index] = ",".join(fields)


GARBLED = {
    "unparsed line": (lambda lines: lines.insert(column_line(lines) + 3, "garbage"), "unparsed row of 1 columns"),
    "blank line": (lambda lines: lines.insert(column_line(lines) + 4, ""), "unparsed line ''"),
    "missing column": (_drop_last_column, "unparsed row of 27 columns, not the 28"),
    "bad number": (_bad_number, "late_1 .* is not a number"),
    "number not as written": (_trailing_zero, "is not written as the side-file writers write it"),
    "short hash": (_short_hash, "deck hashes are neither empty nor three"),
    "short first-deck hash": (lambda lines: _short_hash(lines, "decks"), "is not a SHA-256 hex digest"),
    "missing header line": (lambda lines: lines.pop(4), "no header line commit"),
    "no left_out line": (lambda lines: lines.remove(next(line for line in lines if line.startswith("# left_out: "))),
                         "no header line left_out"),
    "unknown header line": (lambda lines: lines.insert(3, "# owner: osocvgen"), "unparsed header line"),
    "column line": (lambda lines: lines.__setitem__(column_line(lines), lines[column_line(lines)].replace(
        "late_1", "late1")), "not the column line"),
    "row given twice": (lambda lines: lines.append(lines[column_line(lines) + 1]), "given again"),
    "title": (lambda lines: lines.pop(0), "not the title line"),
    "no source line": (_drop_sources, "no source line"),
    "short source digest": (_short_source, "unparsed or repeated source line"),
    "source without a path": (lambda lines: lines.__setitem__(_source_lines(lines)[0], "# source: " + "0" * 64),
                              "unparsed or repeated source line"),
    "source given twice": (lambda lines: lines.insert(_source_lines(lines)[0], lines[_source_lines(lines)[1]]),
                           "unparsed or repeated source line"),
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_record_fails(release, monkeypatch, capsys, case):
    written(release)
    capsys.readouterr()
    edit, message = GARBLED[case]
    lines = release["record"].read_text().splitlines()
    edit(lines)
    release["record"].write_text("\n".join(lines) + "\n")
    with pytest.raises(RecordError, match=message):
        release["check"]()
    monkeypatch.setattr(release_record, "BUILD", release["ci"])
    monkeypatch.setattr(release_record, "LIB", release["lib"])
    status = release_record.main(["check", "--corner", "tt", "--config", str(release["config"])])
    err = capsys.readouterr().err
    print(f"release record: {case}, exit {status}: {err.strip()}")
    assert status == 1 and "release record: error:" in err


# Monte Carlo sources

OTHER_DIGEST = "0" * 64
SOURCES_EDITED = {
    "differs": (lambda lines: [lines.__setitem__(index, line.rsplit(" ", 1)[0] + " " + OTHER_DIGEST)
                               for index, line in enumerate(lines) if line.startswith("# source: osocvgen/ocv.py ")],
                "osocvgen/ocv.py differs from the record"),
    "gone": (lambda lines: lines.insert(_source_lines(lines)[0], f"# source: osocvgen/gone.py {OTHER_DIGEST}"),
             "osocvgen/gone.py is recorded but no longer a source"),
    "new": (lambda lines: lines.pop(next(index for index, line in enumerate(lines)
                                         if line.startswith("# source: osocvgen/writers/aocv.py "))),
            "osocvgen/writers/aocv.py is a source that the record does not hold"),
}


@pytest.mark.parametrize("case", sorted(SOURCES_EDITED))
def test_source_unlike_the_record_fails_and_is_named(release, capsys, case):
    written(release)
    edit, message = SOURCES_EDITED[case]
    lines = release["record"].read_text().splitlines()
    edit(lines)
    release["record"].write_text("\n".join(lines) + "\n")
    print(f"release record: a source that {case} in the record")
    assert release["check"]() is False
    out = replay_output(capsys)
    assert f"release record: Monte Carlo source {message}" in out
    assert "FAILED, 1 findings; run the release again: make release" in out


def package_copy(tmp_path):
    """The package and configuration copied to a folder of their own, as a checkout with changes would hold them."""
    root = tmp_path / "checkout"
    for folder in ("osocvgen", "config"):
        shutil.copytree(cfg.ROOT / folder, root / folder, ignore=shutil.ignore_patterns("__pycache__"))
    return root


def test_changed_compose_in_a_copy_fails(release, tmp_path, capsys):
    written(release)
    root = package_copy(tmp_path)
    assert release["check"](root) is True
    assert f"Monte Carlo sources in {root}, 0 unlike the record's" in replay_output(capsys)

    # stages shared between samples, one line of derates.compose
    path = root / "osocvgen" / "derates.py"
    old = "sum(delays[index * depth:(index + 1) * depth])"
    text = path.read_text()
    assert text.count(old) == 1
    path.write_text(text.replace(old, "sum(delays[index:index + depth])"))
    print(f"release record: derates.compose changed in {root}")
    assert release["check"](root) is False
    out = replay_output(capsys)
    assert "release record: Monte Carlo source osocvgen/derates.py differs from the record" in out
    assert "FAILED, 1 findings; run the release again: make release" in out


def test_copy_that_cannot_be_imported_fails(release, tmp_path):
    written(release)
    root = package_copy(tmp_path)
    path = root / "osocvgen" / "ocv.py"
    path.write_text(path.read_text() + "\nimport osocvgen.no_such_module\n")
    print(f"release record: osocvgen.ocv cannot be imported in {root}")
    with pytest.raises(RecordError, match="cannot hash the Monte Carlo sources of") as caught:
        release["check"](root)
    print(f"release record: {caught.value}")
    assert "No module named 'osocvgen.no_such_module'" in str(caught.value)


# held-back cells

def test_held_back_cell_passes(release, capsys):
    release["make"](f"{A1_MISS}  listed miss: coefficient 0.0612 against the sigma run's 0.0401\n")
    assert release["write"]() is True
    record = release_record.read_record(release["record"])
    statuses = {cell: (rows[0]["status"], rows[0]["pending"]) for cell, rows in record["cells"].items()}
    print(f"release record: statuses {statuses}")
    assert statuses[MUX] == ("held back", [A1_MISS])
    assert statuses[CLKINV] == ("committed", [])
    assert sorted(path.name for path in (release["lib"] / "tt").glob("*ocv")) == sorted(
        f"{cell}.{kind}" for cell in (EBUF, CLKINV) for kind in ("aocv", "pocv"))

    # CI writes the held-back cell's side files of its CI arcs, which equal the record
    assert (release["ci"] / "pocv" / "tt" / f"{MUX}.pocv").exists()
    assert release["check"]() is True
    out = replay_output(capsys)
    assert f"| {MUX} | A0->Y when !A1&!S | rise | held back | 17 | 0 | pass, held back |" in out
    assert f"| {MUX} | held back | 6 | none | pass |" in out

    # and where CI wrote none, the arcs are reported as held back
    for kind in ("aocv", "pocv"):
        (release["ci"] / kind / "tt" / f"{MUX}.{kind}").unlink()
    assert release["check"]() is True
    out = replay_output(capsys)
    assert "held back, CI wrote no side files" in out

    # a committed side file of a held-back cell fails
    shutil.copy(release["release"] / "aocv" / "tt" / f"{CLKINV}.aocv", release["lib"] / "tt" / f"{MUX}.aocv")
    assert release["check"]() is False
    assert f"committed, though the record holds {MUX} back ({A1_MISS})" in replay_output(capsys)


def test_write_removes_side_files_of_held_back_and_dropped_cells(release):
    written(release)
    out = release["lib"] / "tt"
    (out / "sky130_fd_sc_hd__inv_1.aocv").write_text("dropped\n")
    release["make"](f"{A1_MISS}  listed miss\n")
    assert release["write"]() is True
    left = sorted(path.name for path in out.iterdir())
    print(f"release record: lib/tt holds {left}")
    assert left == sorted([release_record.RECORD] + [f"{cell}.{kind}" for cell in (CLKINV, EBUF)
                                                     for kind in ("aocv", "pocv")])


# a whole release

@pytest.mark.parametrize("drop, message", [
    ({(EBUF, "TE_B:Z:A:enable")}, f"Missing: {EBUF} TE_B->Z when A enable composed$"),
    ({(CLKINV, "A:Y:")}, f"Missing: {CLKINV} \\(no samples file\\)$"),
    ({(MUX, "A1:Y:!A0&S"), (CLKINV, "A:Y:")}, f"Missing: {CLKINV} \\(no samples file\\); {MUX} A1->Y when !A0&S$")])
def test_write_refuses_a_partial_release(release, drop, message):
    release["make"](drop=drop)
    with pytest.raises(RecordError, match=message) as caught:
        release["write"]()
    print(f"release record: refused: {caught.value}")
    assert not release["record"].exists() and not release["lib"].exists()


def test_write_refuses_a_run_json_of_another_run(release):
    release["make"]()
    path = release["release"] / "montecarlo" / "tt" / "run.json"
    summary = json.loads(path.read_text())
    path.write_text(json.dumps(dict(summary, which="ci")))
    with pytest.raises(RecordError, match="is not the run of these samples") as caught:
        release["write"]()
    print(f"release record: refused: {caught.value}")
    assert not release["record"].exists()


@pytest.mark.parametrize("over", [0, 1])
def test_write_refuses_a_side_file_over_the_limit(release, tmp_path, capsys, over):
    release["make"]()
    largest = max(path.stat().st_size for kind in ("aocv", "pocv")
                  for path in (release["release"] / kind / "tt").glob(f"*.{kind}"))
    (tmp_path / "limit").mkdir()
    config = config_file(tmp_path / "limit", ARCS, largest - over)
    print(f"release record: largest side file {largest} bytes against a limit of {largest - over}")
    with pytest.raises(RecordError, match="findings on the release's side files" if over else
                       "bytes with the release line is over the"):
        release_record.write("tt", config, release["pending"], release["release"], release["lib"])
    assert not release["record"].exists()
    if over:
        assert f"bytes is over the {largest - 1}-byte limit" in replay_output(capsys)


@pytest.mark.parametrize("over", [0, 1])
def test_committed_side_file_with_its_release_line_against_the_limit(release, tmp_path, over):
    release["make"]()
    commit, tree = release_record.git_state(cfg.ROOT)
    line = len(release_record.release_line({"commit": commit, "tree": tree})) + 1
    largest = max(path.stat().st_size for kind in ("aocv", "pocv")
                  for path in (release["release"] / kind / "tt").glob(f"*.{kind}")) + line
    (tmp_path / "limit").mkdir()
    config = config_file(tmp_path / "limit", ARCS, largest - over)
    print(f"release record: largest committed side file {largest} bytes against a limit of {largest - over}")
    if over:
        with pytest.raises(RecordError, match=f"{largest} bytes with the release line is over the "
                                              f"{largest - 1}-byte limit"):
            release_record.write("tt", config, release["pending"], release["release"], release["lib"])
        assert not release["record"].exists()
    else:
        assert release_record.write("tt", config, release["pending"], release["release"], release["lib"]) is True


# run.json

RUNS_GARBLED = {
    "missing": (lambda path: path.unlink(), "run.json not found"),
    "not JSON": (lambda path: path.write_text("{"), "is not JSON"),
    "no key": (lambda path: path.write_text(json.dumps({"which": "ci"})), "holds no deck_hashes key"),
    "short digest": (lambda path: _edit_hashes(path, lambda runs: runs.update(main=runs["main"][:-1])),
                     "not one SHA-256 hex digest"),
    "no replay": (lambda path: _edit_hashes(path, lambda runs: runs.pop("replay")), "not one SHA-256 hex digest"),
    "garbled arc": (lambda path: path.write_text(json.dumps({"deck_hashes": {"cell:A": {}}})), "arc key"),
}


def _edit_hashes(path, edit):
    summary = json.loads(path.read_text())
    edit(summary["deck_hashes"][f"{CLKINV}:A:Y:"])
    path.write_text(json.dumps(summary))


@pytest.mark.parametrize("case", sorted(RUNS_GARBLED))
def test_missing_or_garbled_run_json_fails(release, case):
    written(release)
    edit, message = RUNS_GARBLED[case]
    edit(release["ci"] / "montecarlo" / "tt" / "run.json")
    with pytest.raises(RecordError, match=message) as caught:
        release["check"]()
    print(f"release record: CI's run.json {case}: {caught.value}")
    edit(release["release"] / "montecarlo" / "tt" / "run.json")
    with pytest.raises(RecordError, match=message):
        release["write"]()


def test_ci_arc_missing_from_run_json_fails(release, capsys):
    written(release)
    path = release["ci"] / "montecarlo" / "tt" / "run.json"
    summary = json.loads(path.read_text())
    del summary["deck_hashes"][f"{MUX}:A0:Y:!A1&!S"]
    path.write_text(json.dumps(summary))
    print("release record: CI's run.json without the hashes of mux2i_2 A0")
    assert release["check"]() is False
    assert f"{MUX} A0->Y when !S&!A1: CI's run.json holds no deck hashes of this CI sample arc" in replay_output(capsys)


# committed side files

COMMITTED = {
    "arc digit": (lambda lib: edit_comment(lib / f"{CLKINV}.aocv", A_RISE_LATE, 5,
                                           one_unit(_arc_value(lib / f"{CLKINV}.aocv", A_RISE_LATE, 5), 1)),
                  "arc A->Y when always rise late depth 6 is"),
    "missing file": (lambda lib: (lib / f"{MUX}.pocv").unlink(), f"{MUX}.pocv: not found, though the record"),
    "stale file": (lambda lib: shutil.copy(lib / f"{MUX}.pocv", lib / "sky130_fd_sc_hd__inv_1.pocv"),
                   "inv_1.pocv: committed, but the record holds no row"),
    "extra arc line": (lambda lib: lib.joinpath(f"{EBUF}.pocv").write_text(
        lib.joinpath(f"{EBUF}.pocv").read_text() + "# arc A->Z when TE_B rise: 0.04\n"),
        "arc line A:Z:TE_B rise is not in the record"),
    "release line of another commit": (lambda lib: lib.joinpath(f"{CLKINV}.aocv").write_text(
        re.sub(r"(# release run on commit )[0-9a-f]{40}", r"\g<1>" + "0" * 40,
               lib.joinpath(f"{CLKINV}.aocv").read_text())),
        f"{CLKINV}.aocv: its header names the release run as # release run on commit {'0' * 40}"),
    "no release line": (lambda lib: lib.joinpath(f"{EBUF}.pocv").write_text(
        re.sub(r"# release run on commit .*\n", "", lib.joinpath(f"{EBUF}.pocv").read_text())),
        f"{EBUF}.pocv: its header names the release run as nothing"),
    "second release line": (lambda lib: lib.joinpath(f"{MUX}.aocv").write_text(
        re.sub(r"(# release run on commit .*\n)", r"\1\1", lib.joinpath(f"{MUX}.aocv").read_text())),
        f"{MUX}.aocv: its header names the release run as # release run on commit"),
    "lib_cell table": (lambda lib: lib.joinpath(f"{MUX}.pocv").write_text(
        re.sub(r"coefficient: (\S+)", "coefficient: 0.5", lib.joinpath(f"{MUX}.pocv").read_text(), count=1)),
        "lib_cell rise coefficient 0.5 is not the greatest"),
}


def _arc_value(path, prefix, position):
    line = next(line for line in path.read_text().splitlines() if line.startswith(prefix))
    return line[len(prefix):].split()[position]


@pytest.mark.parametrize("case", sorted(COMMITTED))
def test_committed_side_files_against_the_record(release, capsys, case):
    written(release)
    edit, message = COMMITTED[case]
    edit(release["lib"] / "tt")
    print(f"release record: committed side files with a {case}")
    assert release["check"]() is False
    assert message in replay_output(capsys)


# worst over the arcs

ONE = {"cell": "c", "edge": "rise", "late": [1.05, 1.02], "early": [0.95, 0.97], "coefficient": 0.016}
OTHER = {"cell": "c", "edge": "rise", "late": [1.04, 1.03], "early": [0.96, 0.96], "coefficient": 0.017}


@pytest.mark.parametrize("order", ["one first", "other first"])
def test_worst_takes_greatest_late_least_early_greatest_coefficient(order):
    rows = [ONE, OTHER] if order == "one first" else [OTHER, ONE]
    found = release_record.worst(rows + [dict(ONE, edge="fall", late=[9.0, 9.0])], "rise")
    print(f"release record: with {order}, the worst rise tables are {found}")
    assert found == {"late": [1.05, 1.03], "early": [0.95, 0.96], "coefficient": 0.017}
    with pytest.raises(RecordError, match="no arc of c has a fall edge"):
        release_record.worst(rows, "fall")


# a release with cells listed as not run

NOT_RUN = f"plan:montecarlo_release:{EBUF}/tt  not run: the release run stopped before this cell\n"


def test_cell_listed_as_not_run_is_left_out_of_the_record(release, capsys):
    release["make"](listed=NOT_RUN, drop={(EBUF, arc) for arc in ARCS[EBUF]})
    assert release["write"]() is True
    record = release_record.read_record(release["record"])
    print(f"release record: ebufn_2 listed as not run, record cells {sorted(record['cells'])}, "
          f"not_run {record['header']['not_run']}")
    assert EBUF not in record["cells"] and record["header"]["not_run"] == EBUF
    assert not (release["lib"] / "tt" / f"{EBUF}.aocv").exists()
    assert release["check"]() is True
    assert f"| {EBUF} | not run in a release, listed |" in replay_output(capsys)


def test_cell_listed_as_not_run_that_was_run_fails(release, capsys):
    release["make"](listed=NOT_RUN)
    with pytest.raises(RecordError, match="listed as not run, so its pending row must go") as caught:
        release["write"]()
    print(f"release record: refused: {caught.value}")
    release["make"]()
    assert release["write"]() is True
    release["pending"].write_text(NOT_RUN)
    print("release record: ebufn_2 in the record and listed as not run")
    assert release["check"]() is False
    assert f"{EBUF}: in the record, so its pending row plan:montecarlo_release:{EBUF}/tt must go" in \
        replay_output(capsys)


def test_cell_neither_run_nor_listed_fails(release, capsys):
    release["make"](listed=NOT_RUN, drop={(EBUF, arc) for arc in ARCS[EBUF]})
    assert release["write"]() is True
    release["pending"].write_text("")
    print("release record: ebufn_2 neither in the record nor listed as not run")
    assert release["check"]() is False
    assert (f"{EBUF}: configured, but the record holds no row of it, and the pending list holds neither "
            f"plan:montecarlo_release:{EBUF}/tt (not run in a release) nor osocvgen:liberty:{EBUF}/tt/present (left "
            f"out of the library)") in replay_output(capsys)


def test_not_run_row_of_a_cell_that_is_not_configured_fails(release):
    release["make"](listed=NOT_RUN, drop={(EBUF, arc) for arc in ARCS[EBUF]})
    assert release["write"]() is True
    release["pending"].write_text(NOT_RUN + NOT_RUN.replace(EBUF, "sky130_fd_sc_hd__nokit_1"))
    print("release record: a not-run row for a cell that is not configured")
    with pytest.raises(RecordError, match="not configured: sky130_fd_sc_hd__nokit_1"):
        release["check"]()
    with pytest.raises(RecordError, match="not configured"):
        release["write"]()


def test_changed_decks_of_an_arc_outside_the_ci_sample_fail(release, capsys):
    written(release)
    release["changed"].add(f"{MUX}:A1:Y:!A0&S")
    print("release record: mux2i_2 A1->Y now renders other decks than the release's")
    assert release["check"]() is False
    out = replay_output(capsys)
    assert f"{MUX} A1:Y:!A0&S: its decks changed since the release, so its record rows and committed side files " \
           f"are stale" in out
    assert "the first decks of 5 of the 6 recorded arcs are the ones this checkout renders" in out


def test_write_refuses_a_run_json_without_first_decks(release):
    release["make"]()
    path = release["release"] / "montecarlo" / "tt" / "run.json"
    summary = json.loads(path.read_text())
    del summary["first_decks"][f"{MUX}:A1:Y:!A0&S"]
    path.write_text(json.dumps(summary))
    with pytest.raises(RecordError, match="first_decks does not name every arc") as caught:
        release["write"]()
    print(f"release record: refused: {caught.value}")


def test_write_refuses_a_side_file_without_its_generator_line(release):
    release["make"]()
    path = release["release"] / "pocv" / "tt" / f"{CLKINV}.pocv"
    path.write_text(re.sub(r"# generated by .*\n", "", path.read_text()))
    print(f"release record: {path.name} without its generator line")
    with pytest.raises(RecordError, match="no line starting '# generated by ' to put the release line after"):
        release["write"]()
    assert not release["record"].exists() and not list(release["lib"].glob("tt/*.?ocv"))


# a cell left out of the library

LEFT_OUT_ROW = f"osocvgen:liberty:{EBUF}/tt/present"
LEFT_OUT = f"{LEFT_OUT_ROW}  left out: median 18.7 % against the kit in this test\n"
NO_EBUF = {(EBUF, arc) for arc in ARCS[EBUF]}


def test_cell_left_out_of_the_library_has_no_record_rows(release, capsys):
    release["make"](listed=LEFT_OUT, drop=NO_EBUF)
    assert release["write"]() is True
    out = replay_output(capsys)
    record = release_record.read_record(release["record"])
    print(f"release record: ebufn_2 left out, record cells {sorted(record['cells'])}, not_run "
          f"{record['header']['not_run']}, left_out {record['header']['left_out']}")
    assert EBUF not in record["cells"]
    assert record["header"]["left_out"] == EBUF and record["header"]["not_run"] == "none"
    assert f"| {EBUF} | - | 0 | left out of the library, listed | {LEFT_OUT_ROW} |" in out
    assert not list((release["lib"] / "tt").glob(f"{EBUF}.*"))

    # the check lists it apart from a cell that no release has run
    assert release["check"]() is True
    out = replay_output(capsys)
    assert f"| {EBUF} | left out of the library, listed | 0 | none | listed |" in out
    assert f"; left out of the library: {EBUF}" in out
    assert "not run in a release" not in out


def test_cell_listed_as_not_run_is_not_called_left_out(release, capsys):
    release["make"](listed=NOT_RUN, drop=NO_EBUF)
    assert release["write"]() is True
    out = replay_output(capsys)
    assert f"| {EBUF} | - | 0 | not run in a release, listed | plan:montecarlo_release:{EBUF}/tt |" in out
    assert release_record.read_record(release["record"])["header"]["left_out"] == "none"
    assert release["check"]() is True
    out = replay_output(capsys)
    assert f"| {EBUF} | not run in a release, listed |" in out
    assert "left out of the library" not in out


def test_write_removes_committed_side_files_of_a_left_out_cell(release, capsys):
    written(release)
    assert (release["lib"] / "tt" / f"{EBUF}.aocv").exists()
    release["make"](listed=LEFT_OUT, drop=NO_EBUF)
    assert release["write"]() is True
    out = replay_output(capsys)
    for kind in ("aocv", "pocv"):
        path = release["lib"] / "tt" / f"{EBUF}.{kind}"
        assert not path.exists()
        assert f"  remove {path}, left out of the library ({LEFT_OUT_ROW})" in out
    assert release["check"]() is True


def test_write_refuses_samples_of_a_left_out_cell(release):
    release["make"](listed=LEFT_OUT)
    with pytest.raises(RecordError, match=f"{EBUF} \\(left out of the library, listed as {LEFT_OUT_ROW}, so no "
                                          f"release runs it\\)") as caught:
        release["write"]()
    print(f"release record: refused: {caught.value}")
    assert not release["record"].exists()


def test_left_out_cell_with_record_rows_fails(release, capsys):
    written(release)
    for kind in ("aocv", "pocv"):
        (release["lib"] / "tt" / f"{EBUF}.{kind}").unlink()
    release["pending"].write_text(LEFT_OUT)
    print("release record: ebufn_2 in the record and listed as left out of the library")
    assert release["check"]() is False
    out = replay_output(capsys)
    assert f"{EBUF}: 3 rows in the record, though it is left out of the library ({LEFT_OUT_ROW})" in out
    assert f"| {EBUF} | left out of the library, listed | 3 | none | FAIL |" in out
    assert "plan:montecarlo_release" not in out and "not found, though the record lists" not in out


@pytest.mark.parametrize("kind", ["aocv", "pocv"])
def test_left_out_cell_with_committed_side_files_fails(release, capsys, kind):
    release["make"](listed=LEFT_OUT, drop=NO_EBUF)
    assert release["write"]() is True
    path = release["lib"] / "tt" / f"{EBUF}.{kind}"
    shutil.copy(release["release"] / kind / "tt" / f"{CLKINV}.{kind}", path)
    print(f"release record: {path.name} committed for a cell left out of the library")
    assert release["check"]() is False
    out = replay_output(capsys)
    assert f"{path}: committed, though {EBUF} is left out of the library ({LEFT_OUT_ROW})" in out
    assert f"| {EBUF} | left out of the library, listed | 0 | present | FAIL |" in out
    assert "committed, but the record holds no row" not in out


def test_left_out_cell_listed_again_as_not_run_fails(release):
    release["make"](listed=LEFT_OUT, drop=NO_EBUF)
    assert release["write"]() is True
    release["pending"].write_text(LEFT_OUT + NOT_RUN)
    for action in ("check", "write"):
        with pytest.raises(RecordError, match=f"{EBUF} stand both as not run in a release "
                                              f"\\(plan:montecarlo_release\\) and as left out of the library"):
            release[action]()
    print("release record: a cell listed both as not run and as left out is refused by write and check")


def test_left_out_cell_of_the_ci_sample_fails(release):
    written(release)
    release["pending"].write_text(LEFT_OUT.replace(EBUF, MUX))
    for action in ("check", "write"):
        with pytest.raises(RecordError, match=f"CI sample .* osocvgen:liberty:{MUX}/tt/present") as caught:
            release[action]()
    print(f"release record: refused: {caught.value}")
