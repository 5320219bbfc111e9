# Monte Carlo release record

import csv
import io
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from .. import config as cfg
from .. import derates, montecarlo
from ..pending import check_file
from ..writers import liberty
from . import command
from .side_files import SideFileError, read_aocv, read_pocv

BUILD = cfg.ROOT / "build"
LIB = cfg.ROOT / "lib"
RECORD = "montecarlo_record.csv"
PROG = "osocvgen.qa.release_record"
TITLE = "# osocvgen Monte Carlo release record"
HEADER_KEYS = ("corner", "generator", "run", "commit", "tree", "digits", "not_run", "values", "hashes", "decks")
TREES = ("clean", "uncommitted changes")
EDGES = ("rise", "fall")
KINDS = ("late", "early")
DEPTHS = range(1, montecarlo.DEPTHS + 1)
VALUE_COLUMNS = [f"{kind}_{depth}" for kind in KINDS for depth in DEPTHS] + ["coefficient"]
HASH_COLUMNS = [f"{run}_hash" for run in montecarlo.RUNS]
COLUMNS = ["cell", "arc", "edge", "status", "pending", "samples", "seeds"] + VALUE_COLUMNS + HASH_COLUMNS + ["decks"]
COMMITTED, HELD_BACK = "committed", "held back"
DECKS = {"main": "main chain decks", "sigma": "sigma single-stage decks", "replay": "replay decks"}
DIGEST = re.compile(r"[0-9a-f]{64}")
HEADER_LINE = re.compile(r"# (\w+): (\S.*)")
PENDING_KEY = re.compile(r"own:(\w+):\S+")


class RecordError(Exception):
    pass


def rerun(corner):
    return (f"run the release again: make release (with RELEASE_CELLS naming the cells of the record where a "
            f"release stops short), which ends with python -m {PROG} write --corner {corner}")


def identity(key):
    """Cell, pin, output, side state and kind of CELL:PIN:OUTPUT:WHEN[:KIND], whatever the order of the side
    pins in WHEN."""
    cell, pin, output, state, kind = montecarlo.parse_arc_key(key)
    return cell, pin, output, tuple(sorted(state.items())), kind


def ci_arcs(config):
    """{identity: key} of the configured CI sample."""
    keys = config.get("ci", {}).get("montecarlo_arcs", [])
    if not keys:
        raise RecordError("the configuration names no CI sample arc ([ci] montecarlo_arcs)")
    return {identity(key): key for key in keys}


def not_run(pending, corner, cells):
    """Cells that stand in the pending list as not yet run in a release, plan:montecarlo_release:CELL/CORNER.
    A row that names no configured cell fails."""
    found = set()
    for key, _ in check_file(pending):
        parts = key.split(":")
        if parts[:2] == ["plan", "montecarlo_release"] and len(parts) == 3 and parts[2].endswith(f"/{corner}"):
            found.add(parts[2][:-len(corner) - 1])
    unknown = sorted(found - set(cells))
    if unknown:
        raise RecordError(f"{pending}: plan:montecarlo_release rows name cells that are not configured: "
                          f"{', '.join(unknown)}")
    return found


def git_state(repo):
    """The checkout's commit and whether its tree holds changes besides the committed samples and reports."""
    try:
        head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=repo, capture_output=True, text=True,
                              check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".",
                                  ":(exclude)lib", ":(exclude)reports"], cwd=repo, capture_output=True, text=True,
                                 check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as err:
        raise RecordError(f"cannot name the commit of the release in {repo}: {err}") from None
    if not re.fullmatch(r"[0-9a-f]{40}", head):
        raise RecordError(f"git rev-parse HEAD gave {head!r}, not a commit")
    return head, TREES[1] if changed else TREES[0]


# run summary

def read_run(path):
    """The Monte Carlo step's run.json, with its deck hashes by arc identity under 'hashes'."""
    path = Path(path)
    if not path.exists():
        raise RecordError(f"{path} not found, so the deck hashes of the Monte Carlo run are unknown")
    try:
        summary = json.loads(path.read_text())
    except json.JSONDecodeError as err:
        raise RecordError(f"{path} is not JSON: {err}") from None
    if not isinstance(summary, dict) or "deck_hashes" not in summary:
        raise RecordError(f"{path} holds no deck_hashes key, which the Monte Carlo step writes")
    table = summary["deck_hashes"]
    if not isinstance(table, dict) or not table:
        raise RecordError(f"{path}: deck_hashes is not a table of arcs")
    hashes = {}
    for key, runs in table.items():
        try:
            arc = identity(key)
        except montecarlo.MonteCarloError as err:
            raise RecordError(f"{path}: deck_hashes: {err}") from None
        if (not isinstance(runs, dict) or sorted(runs) != sorted(montecarlo.RUNS)
                or not all(isinstance(value, str) and DIGEST.fullmatch(value) for value in runs.values())):
            raise RecordError(f"{path}: the deck hashes of {key} are not one SHA-256 hex digest for each of the "
                              f"runs {', '.join(montecarlo.RUNS)}: {runs!r}")
        if arc in hashes:
            raise RecordError(f"{path}: deck_hashes names the arc {key} twice")
        hashes[arc] = dict(runs)
    summary["hashes"] = hashes
    return summary


def run_text(summary, path):
    """The release run as the record's header names it."""
    try:
        runs = ", ".join(f"{name} {summary['runs'][name]['decks']} decks "
                         f"{summary['runs'][name]['cpu_seconds'] + summary['runs'][name]['cached_cpu_seconds']:.0f} "
                         f"CPU-s" for name in montecarlo.RUNS)
        cells = {key.split(":")[0] for key in summary["arcs"]}
        unknown = sum(summary["runs"][name]["cached_without_cpu"] for name in montecarlo.RUNS)
        return (f"osocvgen.montecarlo --{summary['which']}, {len(summary['arcs'])} arcs of {len(cells)} cells, "
                f"{runs} as each deck was simulated" + (f", {unknown} decks without a stored time" if unknown else ""))
    except (KeyError, TypeError, ValueError, AttributeError) as err:
        raise RecordError(f"{path}: the run's arcs, decks or CPU time are garbled ({err!r})") from None


# record file

def _value(path, number, column, text, digits):
    try:
        value = float(text)
    except ValueError:
        raise RecordError(f"{path} line {number}: {column} {text!r} is not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise RecordError(f"{path} line {number}: {column} {text!r} is not finite")
    if liberty.number(value, digits) != text:
        raise RecordError(f"{path} line {number}: {column} {text!r} is not written as the side-file writers "
                          f"write it with {digits} digits ({liberty.number(value, digits)})")
    return value


def _row(path, number, fields, digits):
    """One record row: texts as written, the values parsed."""
    if len(fields) != len(COLUMNS):
        raise RecordError(f"{path} line {number}: unparsed row of {len(fields)} columns, not the "
                          f"{len(COLUMNS)} of the column line")
    texts = dict(zip(COLUMNS, fields))
    try:
        montecarlo.parse_when(montecarlo.split_key(texts["arc"])[2])
    except montecarlo.MonteCarloError as err:
        raise RecordError(f"{path} line {number}: {err}") from None
    if not texts["cell"] or texts["edge"] not in EDGES or texts["status"] not in (COMMITTED, HELD_BACK):
        raise RecordError(f"{path} line {number}: unparsed cell, edge or status in {fields}")
    pending = texts["pending"].split()
    checks = [PENDING_KEY.fullmatch(key) for key in pending]
    if (texts["status"] == HELD_BACK) != bool(pending) or not all(
            match and match[1] in derates.MISS_CHECKS for match in checks):
        raise RecordError(f"{path} line {number}: status {texts['status']!r} with pending keys {pending}; a held-back "
                          f"cell names the own:CHECK:KEY rows that hold it and a committed one names none")
    seeds = re.fullmatch(r"(\d+)-(\d+)", texts["seeds"])
    if not texts["samples"].isdigit() or int(texts["samples"]) < 1 or not seeds or int(seeds[1]) > int(seeds[2]):
        raise RecordError(f"{path} line {number}: samples {texts['samples']!r} or seeds {texts['seeds']!r} "
                          f"unparsed")
    hashes = {run: texts[f"{run}_hash"] for run in montecarlo.RUNS}
    if any(hashes.values()) and not all(DIGEST.fullmatch(value) for value in hashes.values()):
        raise RecordError(f"{path} line {number}: the deck hashes are neither empty nor three SHA-256 hex digests")
    if not DIGEST.fullmatch(texts["decks"]):
        raise RecordError(f"{path} line {number}: decks {texts['decks']!r} is not a SHA-256 hex digest")
    values = {column: _value(path, number, column, texts[column], digits) for column in VALUE_COLUMNS}
    return {"line": number, "cell": texts["cell"], "arc": texts["arc"], "edge": texts["edge"],
            "status": texts["status"], "pending": pending, "samples": int(texts["samples"]), "seeds": texts["seeds"],
            "texts": texts, "late": [values[f"late_{depth}"] for depth in DEPTHS],
            "early": [values[f"early_{depth}"] for depth in DEPTHS], "coefficient": values["coefficient"],
            "hashes": hashes if any(hashes.values()) else {}, "decks": texts["decks"]}


def read_record(path):
    """{'header': {key: value}, 'rows': [...], 'cells': {cell: [rows]}} of a record. Any line that does not
    parse, a missing header key or column, a bad number or a row given twice fails."""
    path = Path(path)
    if not path.exists():
        raise RecordError(f"{path} not found")
    lines = path.read_text().splitlines()
    if not lines or lines[0] != TITLE:
        raise RecordError(f"{path} line 1: not the title line {TITLE!r}")

    # header lines
    header, index = {}, 1
    while index < len(lines) and lines[index].startswith("#"):
        match = HEADER_LINE.fullmatch(lines[index])
        if not match or match[1] not in HEADER_KEYS or match[1] in header:
            raise RecordError(f"{path} line {index + 1}: unparsed header line {lines[index]!r}")
        header[match[1]] = match[2]
        index += 1
    missing = [key for key in HEADER_KEYS if key not in header]
    if missing:
        raise RecordError(f"{path}: no header line {', '.join(missing)}")
    if not re.fullmatch(r"[0-9a-f]{40}", header["commit"]) or header["tree"] not in TREES:
        raise RecordError(f"{path}: commit {header['commit']!r} or tree {header['tree']!r} unparsed")
    if not header["digits"].isdigit() or int(header["digits"]) < 1:
        raise RecordError(f"{path}: digits {header['digits']!r} is not a count")
    digits = int(header["digits"])

    # column line and rows
    if index == len(lines) or lines[index] != ",".join(COLUMNS):
        raise RecordError(f"{path} line {index + 1}: not the column line {','.join(COLUMNS)}")
    rows, seen = [], {}
    for number, line in enumerate(lines[index + 1:], index + 2):
        if not line.strip() or line.startswith("#"):
            raise RecordError(f"{path} line {number}: unparsed line {line!r}")
        row = _row(path, number, next(csv.reader([line])), digits)
        key = (row["cell"], row["arc"], row["edge"])
        if key in seen:
            raise RecordError(f"{path} line {number}: {' '.join(key)} given again (line {seen[key]})")
        seen[key] = number
        rows.append(row)
    if not rows:
        raise RecordError(f"{path} holds no row")

    # one status per cell and one set of hashes per arc
    cells = {}
    for row in rows:
        cells.setdefault(row["cell"], []).append(row)
    for cell, members in cells.items():
        if len({(row["status"], tuple(row["pending"])) for row in members}) != 1:
            raise RecordError(f"{path}: the rows of {cell} give different statuses or pending keys")
        for row in members:
            if row["hashes"] != next(other["hashes"] for other in members if other["arc"] == row["arc"]):
                raise RecordError(f"{path} line {row['line']}: the edges of {cell} {row['arc']} give different "
                                  f"deck hashes")
    return {"path": path, "header": header, "digits": digits, "rows": rows, "cells": cells}


def render_record(header, rows):
    out = io.StringIO()
    out.write(TITLE + "\n")
    for key in HEADER_KEYS:
        out.write(f"# {key}: {header[key]}\n")
    writer = csv.writer(out, lineterminator="\n")
    writer.writerow(COLUMNS)
    writer.writerows([row[column] for column in COLUMNS] for row in rows)
    return out.getvalue()


def record_rows(cell, arcs, holding, hashes, digits, first):
    """Rows of one cell's arcs and edges, each value written as the side-file writers write it."""
    keys = sorted({key for found in holding.values() for key in found})
    rows = []
    for arc, edges in sorted(arcs.items()):
        arc_hashes = hashes.get(identity(f"{cell}:{arc}"), {})
        for edge in EDGES:
            if edge not in edges:
                continue
            table = edges[edge]
            row = {"cell": cell, "arc": arc, "edge": edge, "status": HELD_BACK if keys else COMMITTED,
                   "pending": " ".join(keys), "samples": str(table["samples"]),
                   "seeds": f"{table['seeds'][0]}-{table['seeds'][1]}",
                   "coefficient": liberty.number(table["coefficient"], digits)}
            for kind in KINDS:
                row.update({f"{kind}_{depth}": liberty.number(value, digits)
                            for depth, value in zip(DEPTHS, table[kind])})
            row.update({f"{run}_hash": arc_hashes.get(run, "") for run in montecarlo.RUNS})
            row["decks"] = first[f"{cell}:{arc}"]
            rows.append(row)
    return rows


# side files against the record

def worst(rows, edge):
    """The lib_cell late and early tables and coefficient of one edge: the greatest late, the least early and
    the greatest coefficient over the arcs. Rounding keeps the order, so the worst of the written values is the
    written worst."""
    tables = [row for row in rows if row["edge"] == edge]
    if not tables:
        raise RecordError(f"no arc of {rows[0]['cell'] if rows else 'the cell'} has a {edge} edge")
    return {"late": [max(values) for values in zip(*(row["late"] for row in tables))],
            "early": [min(values) for values in zip(*(row["early"] for row in tables))],
            "coefficient": max(row["coefficient"] for row in tables)}


def side_file_failures(cell, rows, aocv_path, pocv_path, lib_name, max_bytes):
    """Failures of a cell's AOCV and POCV files against its record rows: size, depths, object_spec, every arc
    line and the lib_cell tables."""
    failures = []
    for path in (aocv_path, pocv_path):
        if not path.exists():
            failures.append(f"{path}: not found, though the record lists {cell} as committed")
        elif path.stat().st_size > max_bytes:
            failures.append(f"{path}: {path.stat().st_size} bytes is over the {max_bytes}-byte limit")
    if failures:
        return failures
    try:
        aocv, pocv = read_aocv(aocv_path), read_pocv(pocv_path)
    except SideFileError as err:
        return [str(err)]
    if aocv["depths"] != list(DEPTHS):
        failures.append(f"{aocv_path}: depths {aocv['depths']} are not {list(DEPTHS)}")
    for path, data in ((aocv_path, aocv), (pocv_path, pocv)):
        if data["specs"] != {f"{lib_name}/{cell}"}:
            failures.append(f"{path}: object_spec {sorted(data['specs'])} is not {lib_name}/{cell}")

    # arc lines
    wanted_aocv = {(row["arc"], row["edge"], kind): row for row in rows for kind in KINDS}
    wanted_pocv = {(row["arc"], row["edge"]): row for row in rows}
    for path, written, wanted in ((aocv_path, aocv["arcs"], wanted_aocv), (pocv_path, pocv["arcs"], wanted_pocv)):
        failures += [f"{path}: arc line {' '.join(key)} is not in the record"
                     for key in sorted(set(written) - set(wanted))]
        failures += [f"{path}: no arc line {' '.join(key)}" for key in sorted(set(wanted) - set(written))]
    for (arc, edge, kind), row in sorted(wanted_aocv.items()):
        if (arc, edge, kind) not in aocv["arcs"]:
            continue
        for depth, value, recorded in zip(DEPTHS, aocv["arcs"][(arc, edge, kind)], row[kind]):
            if value != recorded:
                failures.append(f"{aocv_path}: arc {derates.describe(arc)} {edge} {kind} depth {depth} is "
                                f"{value:.12g}, the record {row['texts'][f'{kind}_{depth}']}")
    for (arc, edge), row in sorted(wanted_pocv.items()):
        value = pocv["arcs"].get((arc, edge))
        if value is not None and value != row["coefficient"]:
            failures.append(f"{pocv_path}: arc {derates.describe(arc)} {edge} coefficient is {value:.12g}, the "
                            f"record {row['texts']['coefficient']}")

    # lib_cell tables
    for edge in EDGES:
        table = worst(rows, edge)
        for kind in KINDS:
            if aocv["cell"].get((edge, kind)) != table[kind]:
                failures.append(f"{aocv_path}: lib_cell {edge} {kind} {aocv['cell'].get((edge, kind))} is not the "
                                f"worst over the record's arcs {table[kind]}")
        if pocv["cell"].get(edge) != table["coefficient"]:
            failures.append(f"{pocv_path}: lib_cell {edge} coefficient {pocv['cell'].get(edge)} is not the "
                            f"greatest over the record's arcs {table['coefficient']:.12g}")
    return failures


def side_paths(folder, corner, cell):
    return folder / "aocv" / corner / f"{cell}.aocv", folder / "pocv" / corner / f"{cell}.pocv"


def committed_paths(lib, corner, cell):
    return lib / corner / f"{cell}.aocv", lib / corner / f"{cell}.pocv"


def parsed(rows):
    """Record rows as read_record gives them, from the rows that write renders."""
    out = []
    for row in rows:
        out.append({**{key: row[key] for key in ("cell", "arc", "edge", "status")}, "texts": row,
                    "late": [float(row[f"late_{depth}"]) for depth in DEPTHS],
                    "early": [float(row[f"early_{depth}"]) for depth in DEPTHS],
                    "coefficient": float(row["coefficient"])})
    return out


# write

def whole_release(config, corner, build, unrun=frozenset()):
    """{cell: arcs} of every configured cell but those listed as not run. A samples file or arc that the
    release lacks fails, named, and so does a listed cell that the samples hold."""
    samples = build / "montecarlo" / corner.name
    cells = config["library"]["cells"]
    missing, extra, found = [], [], {}
    extra += [f"{path.stem} (not a configured cell)" for path in sorted(samples.glob("*.csv"))
              if path.stem not in cells]
    extra += [f"{cell} (listed as not run, so its pending row must go)" for cell in sorted(unrun)
              if (samples / f"{cell}.csv").exists()]
    for cell in cells:
        if cell in unrun:
            continue
        logic_path = build / "logic" / f"{cell}.json"
        if not logic_path.exists():
            raise RecordError(f"{logic_path} not found, so the arcs of {cell} are unknown")
        wanted = {montecarlo.arc_key(arc) for arc in json.loads(logic_path.read_text())["arcs"]}
        path = samples / f"{cell}.csv"
        if not path.exists():
            missing.append(f"{cell} (no samples file)")
            continue
        _, arcs = derates.derates_from_file(path, cell)
        missing += [f"{cell} {derates.describe(arc)}" for arc in sorted(wanted - set(arcs))]
        extra += [f"{cell} {derates.describe(arc)}" for arc in sorted(set(arcs) - wanted)]
        found[cell] = arcs
    if missing:
        raise RecordError(f"the samples in {samples} are not a whole release, so no record is written. "
                          f"Missing: {'; '.join(missing)}")
    if extra:
        raise RecordError(f"the samples in {samples} hold what the configuration and the logic step do not "
                          f"list: {'; '.join(extra)}")
    if not found:
        raise RecordError(f"the samples in {samples} hold no cell of the release")
    return found


def copy_atomic(source, target):
    target.parent.mkdir(parents=True, exist_ok=True)
    tmp = target.with_name(target.name + ".tmp")
    shutil.copyfile(source, tmp)
    os.replace(tmp, target)


def write(corner_name, config_path=None, pending=None, build=None, lib=None, repo=None):
    """Write the record of a whole release and commit its side files into the lib folder."""
    build, lib, repo = Path(build or BUILD), Path(lib or LIB), Path(repo or cfg.ROOT)
    config = cfg.load(config_path)
    corner = cfg.corner_by_name(config, corner_name)
    digits, max_bytes = config["writer"]["digits"], config["writer"]["max_bytes"]
    pending = pending or cfg.ROOT / "signoff" / "pending"
    listed = derates.listed_misses(pending, corner.name)
    unrun = not_run(pending, corner.name, config["library"]["cells"])
    ci = ci_arcs(config)

    # every arc of every configured cell not listed as not run, and the run that made them
    cells = whole_release(config, corner, build, unrun)
    run_path = build / "montecarlo" / corner.name / "run.json"
    summary = read_run(run_path)
    keys = {identity(f"{cell}:{arc}"): f"{cell}:{arc}" for cell, arcs in cells.items() for arc in arcs}
    try:
        run_arcs = {identity(key) for key in summary["arcs"]} if summary.get("which") == "all" else None
    except (TypeError, montecarlo.MonteCarloError) as err:
        raise RecordError(f"{run_path}: arcs unparsed ({err})") from None
    if run_arcs != set(keys):
        raise RecordError(f"{run_path} is not the run of these samples (which {summary.get('which')!r}, "
                          f"{len(summary.get('arcs') or [])} arcs against the samples' {len(keys)})")
    absent = [key for arc, key in ci.items() if arc not in keys]
    if absent:
        raise RecordError(f"CI sample arcs {', '.join(absent)} are not arcs of the release")
    absent = [ci[arc] for arc in ci if arc not in summary["hashes"]]
    if absent:
        raise RecordError(f"{run_path}: no deck hashes of the CI sample arcs {', '.join(absent)}")
    ci_hashes = {arc: summary["hashes"][arc] for arc in ci}
    first = summary.get("first_decks")
    if not isinstance(first, dict) or sorted(first) != sorted(keys.values()):
        raise RecordError(f"{run_path}: first_decks does not name every arc of the release once")
    commit, tree = git_state(repo)

    # record rows, cell by cell
    print(f"release record: corner {corner.name}, {len(keys)} arcs of {len(cells)} cells, commit {commit[:7]} "
          f"({tree})", flush=True)
    print("| cell | arcs | edges | status | pending rows |")
    print("|---|---|---|---|---|")
    rows, held, failures = [], {}, []
    for cell, arcs in cells.items():
        holding = derates.holding_rows(cell, arcs, corner.name, listed)
        found = record_rows(cell, arcs, holding, ci_hashes, digits, first)
        rows += found
        keys_text = found[0]["pending"] or "-"
        held[cell] = bool(holding)
        print(f"| {cell} | {len(arcs)} | {len(found)} | {found[0]['status']} | {keys_text} |", flush=True)

        # the release's side files must hold exactly these values
        aocv_path, pocv_path = side_paths(build, corner.name, cell)
        if holding:
            failures += [f"{path}: written, though a pending row holds {cell} back" for path in (aocv_path, pocv_path)
                         if path.exists()]
        else:
            failures += side_file_failures(cell, parsed(found), aocv_path, pocv_path, corner.lib_name, max_bytes)
    if failures:
        for line in failures:
            print(f"release record: {line}", flush=True)
        raise RecordError(f"{len(failures)} findings on the release's side files, so no record is written")

    # record, committed side files, stale side files
    header = {"corner": corner.name, "generator": f"python -m {PROG} write --corner {corner.name}",
              "run": run_text(summary, run_path), "commit": commit, "tree": tree, "digits": str(digits),
              "not_run": " ".join(sorted(unrun)) or "none",
              "values": f"late and early derates at depth 1 to {montecarlo.DEPTHS} and the POCV coefficient of "
                        f"each arc and edge, written as the AOCV and POCV writers write them",
              "hashes": "SHA-256 over the cache keys of each CI sample arc's main, sigma and replay decks in "
                        "seed order, from run.json",
              "decks": "SHA-256 over the cache keys of the first seed's main, sigma and replay decks of every "
                       "arc, from run.json"}
    out = lib / corner.name
    path = out / RECORD
    size = liberty.write_atomic(path, render_record(header, rows), float("inf"))
    print(f"  write {path} ({size} bytes, {len(rows)} arcs and edges)", flush=True)
    for cell in cells:
        if held[cell]:
            continue
        for source, target in zip(side_paths(build, corner.name, cell), committed_paths(lib, corner.name, cell)):
            copy_atomic(source, target)
            print(f"  copy {source.name} to {target} ({target.stat().st_size} bytes)", flush=True)
    for kind in ("aocv", "pocv"):
        for stale in sorted(out.glob(f"*.{kind}")):
            if stale.stem not in cells or held[stale.stem]:
                stale.unlink()
                print(f"  remove {stale}", flush=True)
    return True


# check

def ci_side_files(build, corner, cell, cache):
    """CI's AOCV and POCV tables of a cell, or None where CI wrote neither file."""
    if cell not in cache:
        aocv_path, pocv_path = side_paths(build, corner, cell)
        if not aocv_path.exists() and not pocv_path.exists():
            cache[cell] = None
        else:
            cache[cell] = read_aocv(aocv_path)["arcs"], read_pocv(pocv_path)["arcs"]
    return cache[cell]


def compare_arc(rows, tables):
    """Differences (label, CI's value, the record's) of an arc's record rows against CI's side files, and the
    count of values compared."""
    aocv, pocv = tables
    differences, count = [], 0
    for row in rows:
        for kind in KINDS:
            values = aocv.get((row["arc"], row["edge"], kind))
            if values is None or len(values) != len(row[kind]):
                written = "no table" if values is None else f"{len(values)} depths"
                differences.append((f"{row['edge']} {kind}", written, f"{len(row[kind])} depths"))
                continue
            for depth, value, recorded in zip(DEPTHS, values, row[kind]):
                count += 1
                if value != recorded:
                    differences.append((f"{row['edge']} {kind} depth {depth}", f"{value:.12g}",
                                        row["texts"][f"{kind}_{depth}"]))
        value = pocv.get((row["arc"], row["edge"]))
        count += 1
        if value != row["coefficient"]:
            written = "no coefficient" if value is None else f"{value:.12g}"
            differences.append((f"{row['edge']} coefficient", written, row["texts"]["coefficient"]))
    edges = {row["edge"] for row in rows}
    extra = sorted({edge for arc, edge in pocv if arc == rows[0]["arc"]} - edges)
    differences += [(f"{edge} coefficient", "a coefficient", "no such edge") for edge in extra]
    return differences, count


def rendered_decks(config, corner, keys):
    """{cell:arc key: the first-deck hash} of each arc's decks as this checkout renders them, simulating none."""
    jobs, plans = montecarlo.build_jobs(config, corner, keys, first_only=True)
    return montecarlo.first_decks(jobs, plans)


def check(corner_name, config_path=None, pending=None, build=None, lib=None, render=rendered_decks):
    """CI's values and deck hashes of the CI sample arcs against the record, the decks of every recorded arc
    against this checkout's, and the committed side files."""
    build, lib = Path(build or BUILD), Path(lib or LIB)
    config = cfg.load(config_path)
    corner = cfg.corner_by_name(config, corner_name)
    max_bytes = config["writer"]["max_bytes"]
    path = lib / corner.name / RECORD
    if not path.exists():
        raise RecordError(f"{path} not found; {rerun(corner.name)}")
    record = read_record(path)
    header = record["header"]
    if header["corner"] != corner.name or record["digits"] != config["writer"]["digits"]:
        raise RecordError(f"{path} is of corner {header['corner']} with {record['digits']} digits, not corner "
                          f"{corner.name} with {config['writer']['digits']}; {rerun(corner.name)}")
    ci = ci_arcs(config)
    summary = read_run(build / "montecarlo" / corner.name / "run.json")
    by_arc = {}
    for row in record["rows"]:
        by_arc.setdefault(identity(f"{row['cell']}:{row['arc']}"), []).append(row)
    print(f"release record: {path}, corner {corner.name}, commit {header['commit'][:7]} ({header['tree']}), "
          f"run {header['run']}", flush=True)
    failures, changed, value_failures = [], {}, []
    names = {arc: derates.describe(key.partition(":")[2]) for arc, key in ci.items()}
    named = {arc: f"{arc[0]} {names[arc]}" for arc in ci}

    # deck hashes of the CI sample arcs
    print("| cell | CI arc | run | CI deck hash | record deck hash | verdict |")
    print("|---|---|---|---|---|---|")
    for arc, key in ci.items():
        recorded = by_arc.get(arc, [{}])[0].get("hashes")
        found = summary["hashes"].get(arc)
        if not recorded or not found:
            where = "the record" if not recorded else "CI's run.json"
            failures.append(f"{named[arc]}: {where} holds no deck hashes of this CI sample arc")
            print(f"| {arc[0]} | {names[arc]} | - | - | - | FAIL: no hashes in {where} |", flush=True)
            continue
        for run in montecarlo.RUNS:
            same = found[run] == recorded[run]
            if not same:
                changed.setdefault(arc, []).append(run)
                failures.append(f"{named[arc]}: the {DECKS[run]} changed, CI {found[run]}, record {recorded[run]}")
            print(f"| {arc[0]} | {names[arc]} | {run} | {found[run][:12]} | {recorded[run][:12]} | "
                  f"{'pass' if same else 'FAIL'} |", flush=True)

    # CI's values against the record
    print("| cell | arc | edge | status | values | differences | verdict |")
    print("|---|---|---|---|---|---|---|")
    cache = {}
    for arc, key in ci.items():
        rows = by_arc.get(arc)
        if not rows:
            failures.append(f"{named[arc]}: the CI sample arc is not in the record")
            print(f"| {arc[0]} | {names[arc]} | - | - | - | - | FAIL: not in the record |", flush=True)
            continue
        cell, name, held = rows[0]["cell"], derates.describe(rows[0]["arc"]), rows[0]["status"] == HELD_BACK
        try:
            tables = ci_side_files(build, corner.name, cell, cache)
        except SideFileError as err:
            failures.append(str(err))
            print(f"| {cell} | {name} | - | {rows[0]['status']} | - | - | FAIL: {err} |", flush=True)
            continue
        if tables is None:
            if not held:
                failures.append(f"{cell}: CI wrote no AOCV or POCV file in {build / 'aocv' / corner.name}")
            print(f"| {cell} | {name} | - | {rows[0]['status']} | - | - | "
                  f"{'held back, CI wrote no side files' if held else 'FAIL: no CI side files'} |", flush=True)
            continue
        differences, count = compare_arc(rows, tables)
        hashes = (", ".join(DECKS[run] for run in changed[arc]) + " changed" if arc in changed
                  else "no deck hash changed")
        for label, value, recorded in differences:
            value_failures.append(f"{cell} {name} {label}: CI {value}, record {recorded}; {hashes}")
        for row in rows:
            mine = [item for item in differences if item[0].startswith(row["edge"])]
            verdict = ("FAIL" if mine else "pass") + (", held back" if held else "")
            print(f"| {cell} | {name} | {row['edge']} | {row['status']} | {count // len(rows)} | {len(mine)} | "
                  f"{verdict} |", flush=True)

    # committed side files
    print("| cell | status | arcs and edges | committed AOCV and POCV | verdict |")
    print("|---|---|---|---|---|")
    cells = config["library"]["cells"]
    unrun = not_run(pending or cfg.ROOT / "signoff" / "pending", corner.name, cells)
    failures += [f"{cell}: configured, but the record holds no row of it" for cell in cells
                 if cell not in record["cells"] and cell not in unrun]
    failures += [f"{cell}: in the record, so its pending row plan:montecarlo_release:{cell}/{corner.name} must go"
                 for cell in sorted(unrun) if cell in record["cells"]]
    for cell in sorted(unrun):
        if cell not in record["cells"]:
            print(f"| {cell} | not run in a release, listed | 0 | none | listed |", flush=True)
    failures += [f"{cell}: in the record, but not a configured cell" for cell in record["cells"] if cell not in cells]
    for kind in ("aocv", "pocv"):
        failures += [f"{stale}: committed, but the record holds no row of {stale.stem}"
                     for stale in sorted((lib / corner.name).glob(f"*.{kind}")) if stale.stem not in record["cells"]]
    for cell, rows in record["cells"].items():
        paths = committed_paths(lib, corner.name, cell)
        if rows[0]["status"] == HELD_BACK:
            found = [f"{file}: committed, though the record holds {cell} back ({' '.join(rows[0]['pending'])})"
                     for file in paths if file.exists()]
            files = "none" if not found else "present"
        else:
            found = side_file_failures(cell, rows, *paths, corner.lib_name, max_bytes)
            files = " and ".join(f"{file.stat().st_size} bytes" if file.exists() else "missing" for file in paths)
        failures += found
        print(f"| {cell} | {rows[0]['status']} | {len(rows)} | {files} | {'FAIL' if found else 'pass'} |",
              flush=True)

    # decks of every recorded arc, rendered again
    arcs = {f"{row['cell']}:{row['arc']}": row["decks"] for row in record["rows"]}
    found = render(config, corner, sorted(arcs))
    stale = sorted(key for key, digest in arcs.items() if found.get(key) != digest)
    print(f"release record: the first decks of {len(arcs) - len(stale)} of the {len(arcs)} recorded arcs are the "
          f"ones this checkout renders", flush=True)
    failures += [f"{key.replace(':', ' ', 1)}: its decks changed since the release, so its record rows and "
                 f"committed side files are stale" for key in stale]

    # verdict
    failures = value_failures + failures
    for line in failures:
        print(f"release record: {line}", flush=True)
    if failures:
        if not changed:
            print("release record: no deck hash changed", flush=True)
        for arc, runs in changed.items():
            print(f"release record: {named[arc]}: the {', '.join(DECKS[run] for run in runs)} changed", flush=True)
        print(f"release record: FAILED, {len(failures)} findings; {rerun(corner.name)}", flush=True)
        return False
    held = sorted(cell for cell, rows in record["cells"].items() if rows[0]["status"] == HELD_BACK)
    print(f"release record: the {len(ci)} CI sample arcs equal the record digit for digit with the same deck "
          f"hashes, and lib/{corner.name} holds the side files of every committed cell"
          + (f"; held back: {', '.join(held)}" if held else ""), flush=True)
    return True


COMMANDS = {"write": (write, "release record write"), "check": (check, "release record")}
ERRORS = (RecordError, SideFileError, derates.DerateError, montecarlo.MonteCarloError, liberty.WriterError)


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    if not argv or argv[0] not in COMMANDS:
        print(f"{PROG}: error: give write or check first, then --corner CORNER", file=sys.stderr)
        return 1
    run, label = COMMANDS[argv[0]]
    return command.main(f"{PROG} {argv[0]}", label, run, ERRORS, argv[1:])


if __name__ == "__main__":
    sys.exit(main())
