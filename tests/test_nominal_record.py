# Nominal release record tests

import re
import shutil

import pytest

from osocvgen import config as cfg
from osocvgen import records, sources
from osocvgen.qa import nominal_record
from osocvgen.qa.nominal_record import RecordError

CLKINV, MUX = "sky130_fd_sc_hd__clkinv_8", "sky130_fd_sc_hd__mux2i_2"
RECORDED = (CLKINV, MUX)
BUILD = cfg.ROOT / "build"
CONFIG = cfg.ROOT / "config" / "library.toml"
CLKINV_DECK = f"{CLKINV} A->Y when always"


def pending_text(cells):
    return "".join(f"osocvgen:liberty:{cell}/tt/present  left out of this test's release\n" for cell in cells)


@pytest.fixture(scope="module")
def release(tmp_path_factory):
    """A release of clkinv_8 and mux2i_2 written from the flow's results, every other cell listed as left
    out."""
    root = tmp_path_factory.mktemp("release")
    build = root / "build"
    for cell in RECORDED:
        for folder, suffix in (("cells/tt", ".lib"), ("nominal/tt", ".json")):
            (build / folder).mkdir(parents=True, exist_ok=True)
            shutil.copy(BUILD / folder / f"{cell}{suffix}", build / folder)
    shutil.copytree(BUILD / "logic", build / "logic")
    pending = root / "pending"
    pending.write_text(pending_text(cell for cell in cfg.load()["library"]["cells"] if cell not in RECORDED))
    lib = root / "lib"
    (lib / "tt").mkdir(parents=True)
    (lib / "tt" / "sky130_fd_sc_hd__fa_1.lib").write_text("a stale file of a cell left out\n")
    print("nominal record: writing the release of clkinv_8 and mux2i_2")
    assert nominal_record.write("tt", pending=pending, build=build, lib=lib)
    return {"root": root, "build": build, "pending": pending, "lib": lib}


@pytest.fixture
def copy(release, tmp_path):
    """The release's lib folder copied, so that a test may change it."""
    shutil.copytree(release["lib"], tmp_path / "lib")
    return dict(release, lib=tmp_path / "lib", record=tmp_path / "lib" / "tt" / nominal_record.RECORD)


@pytest.fixture(scope="module")
def rendered():
    """The first-round decks of the unchanged checkout, rendered once for the tests that change no deck."""
    config = cfg.load()
    keys = nominal_record.first_round_keys(config, cfg.corner_by_name(config, "tt"), list(RECORDED))
    return lambda config, corner, cells, build: {cell: keys[cell] for cell in cells}


def check(copy, capsys, **changes):
    options = {"pending": copy["pending"], "build": copy["build"], "lib": copy["lib"], **changes}
    passed = nominal_record.check("tt", **options)
    return passed, capsys.readouterr().out


def test_written_record_reads_back(release):
    print("nominal record: the record just written reads back as the files, decks and sources it was made from")
    out = release["lib"] / "tt"
    record = nominal_record.read_record(out / nominal_record.RECORD)
    assert sorted(record["cells"]) == sorted(RECORDED)
    assert sorted(path.name for path in out.glob("*.lib")) == sorted(f"{cell}.lib" for cell in RECORDED)
    decks = nominal_record.first_round_keys(cfg.load(), cfg.corner_by_name(cfg.load(), "tt"), list(RECORDED))
    for cell in RECORDED:
        row = record["cells"][cell]
        assert (out / f"{cell}.lib").read_bytes() == (BUILD / "cells" / "tt" / f"{cell}.lib").read_bytes()
        assert row["decks"] == decks[cell] and row["count"] == len(decks[cell])
        found, _ = nominal_record.read_nominal(BUILD / "nominal" / "tt" / f"{cell}.json", cell)
        assert row["capacitance"] == found
        assert len(row["commit"]) == 40
    assert len(record["cells"][MUX]["decks"]) == 6
    assert record["sources"] == sources.nominal_sources()
    assert record["left_out"] == [cell for cell in cfg.load()["library"]["cells"] if cell not in RECORDED]


def test_unchanged_copy_passes(copy, capsys):
    passed, out = check(copy, capsys)
    print(out)
    assert passed and "2 committed cells" in out


def test_command_line_exit_codes(copy, capsys):
    options = ["--corner", "tt", "--pending", str(copy["pending"]), "--build", str(copy["build"]), "--lib",
               str(copy["lib"])]
    assert nominal_record.main(["check", *options]) == 0
    copy["record"].write_text(copy["record"].read_text().replace("# run: ", "# ran: "))
    assert nominal_record.main(["check", *options]) == 1
    err = capsys.readouterr().err
    print(err)
    assert "make release must be run again" in err


def test_changed_committed_file_fails(copy, capsys, rendered):
    path = copy["lib"] / "tt" / f"{MUX}.lib"
    path.write_text(path.read_text().replace("capacitance : ", "capacitance :  ", 1))
    passed, out = check(copy, capsys, render=rendered)
    print(out)
    assert not passed
    assert f"{MUX}: {path} differs from its recorded SHA-256; make release must be run again" in out


def test_missing_committed_file_fails(copy, capsys, rendered):
    (copy["lib"] / "tt" / f"{CLKINV}.lib").unlink()
    passed, out = check(copy, capsys, render=rendered)
    print(out)
    assert not passed and "not found, though the record holds it; make release" in out


def test_changed_first_round_deck_fails(copy, capsys, tmp_path):
    # a longer settle floor for clkinv_8 changes its deck's stop time, and no source file
    config = tmp_path / "library.toml"
    config.write_text(CONFIG.read_text().replace("[settle_floor_ps]\n", f"[settle_floor_ps]\n{CLKINV} = 150.0\n"))
    passed, out = check(copy, capsys, config_path=config)
    print(out)
    assert not passed
    assert f"{CLKINV}: first-round deck '{CLKINV_DECK}' differs; make release must be run again" in out
    assert f"{MUX}: first-round deck" not in out


@pytest.mark.parametrize("field", ["load", "when"])
def test_capacitance_source_unlike_this_run_fails(copy, capsys, rendered, field):
    print(f"nominal record: a recorded capacitance {field} that this run's sample cell does not give fails")
    lines = copy["record"].read_text().splitlines(keepends=True)
    at = next(index for index, line in enumerate(lines) if line.startswith(f"{MUX},A0,rise,"))
    fields = lines[at].rstrip("\n").split(",")
    if field == "load":
        fields[6] = repr(float(fields[6]) * 1.001)
    else:
        state = {"A1": 1 - int(fields[4].split(" ")[0][-1]), "S": int(fields[4].split(" ")[1][-1])}
        fields[3] = "&".join(("" if bit else "!") + pin for pin, bit in state.items())
        fields[4] = " ".join(f"{pin}={bit}" for pin, bit in state.items())
    lines[at] = ",".join(fields) + "\n"
    copy["record"].write_text("".join(lines))
    passed, out = check(copy, capsys, render=rendered)
    print(out)
    assert not passed
    assert f"{MUX}: the source of A0 rise capacitance in this run" in out
    assert f"{CLKINV}: the source" not in out


def test_relabelled_deck_fails(copy, capsys):
    copy["record"].write_text(copy["record"].read_text().replace(f",{MUX} S->Y when A0&!A1,",
                                                                 f",{MUX} S->Y when A0&!A1&B,"))
    passed, out = check(copy, capsys)
    print(out)
    assert not passed
    assert f"first-round deck '{MUX} S->Y when A0&!A1&B' is no longer rendered" in out
    assert f"first-round deck '{MUX} S->Y when A0&!A1' is not in the record" in out


@pytest.mark.parametrize("edit,passes", [
    (("  \"sky130_fd_sc_hd__ebufn_2\",\n]\n# fixed Monte", "]\n# fixed Monte"), True),
    (("rel_pct = 2.0", "rel_pct = 2.5"), False),
    (("def number(value, digits=4):", "def number(value, digits=5):"), False),
])
def test_changed_source_fails(copy, capsys, rendered, tmp_path, edit, passes):
    repo = tmp_path / "repo"
    for folder in ("osocvgen", "config", "tcl"):
        shutil.copytree(cfg.ROOT / folder, repo / folder, ignore=shutil.ignore_patterns("__pycache__"))
    changed = []
    for path in (repo / "config" / "library.toml", repo / "osocvgen" / "writers" / "liberty.py"):
        text = path.read_text()
        if edit[0] in text:
            path.write_text(text.replace(edit[0], edit[1], 1))
            changed.append(path.relative_to(repo).as_posix())
    assert len(changed) == 1
    passed, out = check(copy, capsys, render=rendered, repo=repo)
    print(out)
    assert passed is passes
    if not passes:
        name = "config/library.toml less [ci] and [[path]]" if changed[0].startswith("config") else changed[0]
        assert f"{name} differs from the record; make release must be run again" in out


def test_configured_cell_neither_committed_nor_listed_fails(copy, capsys, rendered, tmp_path):
    pending = tmp_path / "pending"
    pending.write_text(copy["pending"].read_text().replace("osocvgen:liberty:sky130_fd_sc_hd__nand2_1/tt/present",
                                                           "osocvgen:liberty:sky130_fd_sc_hd__nand2_1/ss/present"))
    passed, out = check(copy, capsys, render=rendered, pending=pending)
    print(out)
    assert not passed
    assert "sky130_fd_sc_hd__nand2_1: neither committed nor listed as left out" in out

    # a committed cell that a pending row still lists
    pending.write_text(copy["pending"].read_text() + pending_text([CLKINV]))
    passed, out = check(copy, capsys, render=rendered, pending=pending)
    assert not passed and f"{CLKINV}: committed, so its pending row" in out


def test_unknown_cell_and_stray_file_fail(copy, capsys, rendered):
    copy["record"].write_text(copy["record"].read_text().replace(CLKINV, "sky130_fd_sc_hd__clkinv_16"))
    passed, out = check(copy, capsys, render=rendered)
    print(out)
    assert not passed
    assert "sky130_fd_sc_hd__clkinv_16: in the record, but not a configured cell" in out
    assert f"{CLKINV}: neither committed nor listed" in out
    assert f"{CLKINV}.lib: committed, but the record holds no row of {CLKINV}" in out


def test_missing_record_fails(copy):
    copy["record"].unlink()
    with pytest.raises(RecordError, match="not found; make release must be run again"):
        nominal_record.check("tt", pending=copy["pending"], build=copy["build"], lib=copy["lib"])


def field(line, index, value):
    fields = line.split(",")
    return ",".join(fields[:index] + [value] + fields[index + 1:])


def capacitance_row(text, cell=CLKINV, pin="A", edge="rise"):
    """The record's capacitance row of one pin edge, as the release wrote it."""
    found = [line for line in text.splitlines() if line.startswith(f"{cell},{pin},{edge},")]
    assert len(found) == 1, found
    return found[0]


def bad_state(line):
    """A capacitance row whose side state gives its first input the level 2."""
    return field(line, 4, re.sub(r"=[01]", "=2", line.split(",")[4], count=1))


def stated_row(text):
    """The first capacitance row with a side state."""
    rows = text[text.index("[capacitance]"):text.index("[sources]")].splitlines()[2:]
    return next(line for line in rows if line.split(",")[4])


GARBLED = {
    "title": lambda t: t.replace("# osocvgen nominal", "# osocvgen nominel"),
    "header key missing": lambda t: "".join(line for line in t.splitlines(True) if not line.startswith("# run: ")),
    "unparsed header line": lambda t: t.replace("# run: ", "#run: "),
    "unparsed row": lambda t: t.replace("[capacitance]\n", "not a row\n[capacitance]\n"),
    "short row": lambda t: t.replace(capacitance_row(t) + "\n", capacitance_row(t).rsplit(",", 1)[0] + "\n"),
    "missing column": lambda t: t.replace("slew,load,output", "slew,load"),
    "table missing": lambda t: t[:t.index("[sources]")],
    "blank line": lambda t: t.replace("[sources]\n", "\n[sources]\n"),
    "line after the tables": lambda t: t + "[extra]\n",
    "bad cache key": lambda t: t.replace(f"{CLKINV_DECK},", f"{CLKINV_DECK},x"),
    "bad commit": lambda t: t.replace(t.splitlines()[7], field(t.splitlines()[7], 1, "0" * 39)),
    "bad tree": lambda t: t.replace(",clean,", ",dirty,").replace(",uncommitted changes,", ",dirty,"),
    "bad source digest": lambda t: t.replace("osocvgen/pool.py,", "osocvgen/pool.py,0"),
    "duplicate cell": lambda t: t.replace("[decks]\n", t.splitlines()[7] + "\n[decks]\n"),
    "duplicate capacitance row": lambda t: t.replace("[sources]\n", capacitance_row(t) + "\n[sources]\n"),
    "duplicate source": lambda t: t + t.splitlines()[-1] + "\n",
    "deck count": lambda t: t.replace(t.splitlines()[7], field(t.splitlines()[7], 4, "7")),
    "row of no cell": lambda t: t.replace("slew,load,output\n",
                                          "slew,load,output\nsky130_fd_sc_hd__nand2_1,A,rise,B,B=1,0.01,0.1,Y\n"),
    "one edge of a pin": lambda t: t.replace(capacitance_row(t) + "\n", ""),
    "when against state": lambda t: t.replace(f"{CLKINV},A,rise,,,", f"{CLKINV},A,rise,!B,,"),
    "state": lambda t: t.replace(stated_row(t), bad_state(stated_row(t)), 1),
    "slew not as written": lambda t: t.replace(f"{CLKINV},A,rise,,,1.5,", f"{CLKINV},A,rise,,,1.50,"),
    "negative load": lambda t: t.replace(capacitance_row(t), field(capacitance_row(t), 6, "-" + capacitance_row(t).split(",")[6])),
    "left out and recorded": lambda t: t.replace("# left_out: ", f"# left_out: {CLKINV} "),
}


@pytest.mark.parametrize("case", list(GARBLED))
def test_garbled_record_fails(copy, case):
    text = copy["record"].read_text()
    garbled = GARBLED[case](text)
    assert garbled != text
    copy["record"].write_text(garbled)
    with pytest.raises(RecordError) as caught:
        nominal_record.read_record(copy["record"])
    print(f"nominal record: {case}: {caught.value}")


@pytest.mark.parametrize("fault", ["unlisted", "no nominal results", "written and listed"])
def test_write_fails_and_writes_nothing(release, tmp_path, fault):
    build, pending = tmp_path / "build", tmp_path / "pending"
    shutil.copytree(release["build"], build)
    pending.write_text(release["pending"].read_text())
    if fault == "unlisted":
        pending.write_text(pending_text([]))
    elif fault == "no nominal results":
        (build / "nominal" / "tt" / f"{MUX}.json").unlink()
    else:
        pending.write_text(release["pending"].read_text() + pending_text([MUX]))
    lib = tmp_path / "lib"
    with pytest.raises(RecordError) as caught:
        nominal_record.write("tt", pending=pending, build=build, lib=lib)
    print(f"nominal record: {fault}: {caught.value}")
    assert not lib.exists()


def test_write_removes_the_file_of_a_cell_left_out(release):
    print("nominal record: the committed file of a cell that the release left out is removed")
    assert not (release["lib"] / "tt" / "sky130_fd_sc_hd__fa_1.lib").exists()
    assert "sky130_fd_sc_hd__fa_1" in nominal_record.read_record(release["lib"] / "tt" / nominal_record.RECORD)[
        "left_out"]


def test_flow_names_the_release_of_each_cell(release):
    print("nominal record: the flow reads each released cell's commit from the record, and fails on one it lacks")
    corner = cfg.corner_by_name(cfg.load(), "tt")
    record = nominal_record.read_record(release["lib"] / "tt" / nominal_record.RECORD)
    commits = records.release_commits(corner, [MUX, CLKINV], lib=release["lib"])
    assert commits == {MUX: record["cells"][MUX]["commit"], CLKINV: record["cells"][CLKINV]["commit"]}
    assert records.release_commits(corner, [], lib=release["lib"] / "nokit") == {}
    with pytest.raises(cfg.ConfigError, match="no release of sky130_fd_sc_hd__fa_1"):
        records.release_commits(corner, [CLKINV, "sky130_fd_sc_hd__fa_1"], lib=release["lib"])
    with pytest.raises(RecordError, match="not found"):
        records.release_commits(corner, [CLKINV], lib=release["lib"] / "nokit")


@pytest.mark.parametrize("argv", [[], ["nokit", "--corner", "tt"], ["--corner", "tt"]])
def test_command_line_without_write_or_check_fails(argv, capsys):
    print(f"nominal record: the command line {argv} names no subcommand and fails")
    assert nominal_record.main(argv) == 1
    assert "give write or check first" in capsys.readouterr().err
