# Nominal release record

import csv
import io
import json
import shutil
import sys
from pathlib import Path

from .. import config as cfg
from .. import kit, nominal, pool, sources
from ..pending import left_out_cells
from ..records import (EDGES, HEADER_KEYS, RECORD, TABLES, TITLE, RecordError, decks_digest, git_state,
                       parse_record, read_record, state_fields)
from ..writers import liberty
from . import command

BUILD = cfg.ROOT / "build"
LIB = cfg.ROOT / "lib"
PENDING = cfg.ROOT / "signoff" / "pending"
PROG = "osocvgen.qa.nominal_record"


def rerun(corner):
    return f"make release must be run again, and its step python -m {PROG} write --corner {corner} records it"


def render_record(header, cells, found):
    out = io.StringIO()
    out.write(TITLE + "\n")
    for key in HEADER_KEYS:
        out.write(f"# {key}: {header[key]}\n")
    writer = csv.writer(out, lineterminator="\n")
    rows = {"cells": [], "decks": [], "capacitance": [], "sources": sorted(found.items())}
    for cell, row in cells.items():
        keys = [key for _, key in row["decks"]]
        rows["cells"].append([cell, row["commit"], row["tree"], row["liberty"], len(keys), decks_digest(keys)])
        rows["decks"] += [[cell, label, key] for label, key in row["decks"]]
        rows["capacitance"] += [[cell, pin, edge, source["when"], state_fields(source["state"]),
                                 repr(float(source["slew"])), repr(float(source["load"])), source["output"]]
                                for (pin, edge), source in row["capacitance"].items()]
    for table, columns in TABLES.items():
        out.write(f"[{table}]\n")
        writer.writerow(columns)
        writer.writerows(rows[table])
    return out.getvalue()


# first-round decks

def first_round_keys(config, corner, cells, build=BUILD):
    """{cell: [(deck label, cache key)]} of each cell's first-round decks as this checkout renders them. The kit
    step takes every configured cell, as the flow does, so that both share the kit's parsed Liberty."""
    prepared = kit.prepare(corner, config["library"]["cells"], extracted=config["library"].get("extracted", []))
    found = {}
    for cell in cells:
        path = Path(build) / "logic" / f"{cell}.json"
        if not path.exists():
            raise RecordError(f"{path} not found, so the first-round decks of {cell} cannot be rendered")
        jobs = nominal.first_round_jobs(cell, json.loads(path.read_text()), prepared["liberty"], corner,
                                        prepared["netlists"][cell], prepared["models"][cell], config)
        found[cell] = [(job.name, pool.cache_key(job)) for job in jobs]
        print(f"  {cell}: {len(jobs)} first-round decks rendered", flush=True)
    return found


def read_nominal(path, cell):
    """{(pin, edge): the side state, edge, slew, load and output that set the written capacitance} of a cell's
    nominal results, and the count of points they simulated."""
    if not path.exists():
        raise RecordError(f"{path} not found, so the nominal results of {cell} are missing")
    try:
        data = json.loads(path.read_text())
        found = {(pin, edge): {key: pin_data["sources"][edge][key]
                               for key in ("edge", "when", "state", "slew", "load", "output")}
                 for pin, pin_data in data["capacitance"].items() for edge in EDGES}
        points = sum(len(arc["simulated"]) for arc in data["arcs"])
    except (json.JSONDecodeError, KeyError, TypeError) as err:
        raise RecordError(f"{path}: the capacitance sources of {cell} are missing or garbled ({err!r})") from None
    if not found:
        raise RecordError(f"{path}: {cell} has no pin capacitance")
    return found, points


# write

def write(corner_name, config_path=None, pending=None, build=None, lib=None, repo=None):
    """Commit every Liberty file that the release wrote into the lib folder and record it."""
    build, lib, repo = Path(build or BUILD), Path(lib or LIB), Path(repo or cfg.ROOT)
    commit, tree = git_state(repo)
    config = cfg.load(config_path)
    corner = cfg.corner_by_name(config, corner_name)
    cells = config["library"]["cells"]
    pending = pending or PENDING
    listed = left_out_cells(pending, corner.name)
    print(f"nominal record: corner {corner.name}, {len(cells)} cells, commit {commit[:7]} ({tree})", flush=True)

    # require a written file or a pending row of every cell
    written = {cell: build / "cells" / corner.name / f"{cell}.lib" for cell in cells}
    both = [cell for cell, path in written.items() if path.exists() and cell in listed]
    neither = [cell for cell, path in written.items() if not path.exists() and cell not in listed]
    if both or neither:
        raise RecordError("; ".join([f"{cell}: written, though {pending} lists it as left out" for cell in both]
                                    + [f"{cell}: no {written[cell]} and no pending row "
                                       f"osocvgen:liberty:{cell}/{corner.name}/present" for cell in neither])
                          + ", so no record is written")
    written = {cell: path for cell, path in written.items() if cell not in listed}

    # gather the decks, capacitance sources and sources
    nominal_results = {cell: read_nominal(build / "nominal" / corner.name / f"{cell}.json", cell)
                       for cell in written}
    decks = first_round_keys(config, corner, list(written), build)
    found = sources.nominal_sources(repo)
    points = sum(count for _, count in nominal_results.values())
    header = {"corner": corner.name, "generator": f"python -m {PROG} write --corner {corner.name}",
              "run": f"python -m osocvgen --corner {corner.name}, {len(written)} of {len(cells)} cells written, "
                     f"{points} points simulated",
              "left_out": " ".join(cell for cell in cells if cell in listed) or "none"}
    rows = {cell: {"commit": commit, "tree": tree, "liberty": sources.digest(path.read_bytes()),
                   "decks": decks[cell], "capacitance": nominal_results[cell][0]} for cell, path in written.items()}
    text = render_record(header, rows, found)
    parse_record(text, lib / corner.name / RECORD)

    # commit the files, then the record
    out = lib / corner.name
    out.mkdir(parents=True, exist_ok=True)
    for cell, path in written.items():
        shutil.copyfile(path, out / path.name)
        print(f"  copy {path} to {out / path.name}", flush=True)
    for stale in sorted(out.glob("*.lib")):
        if stale.stem not in written:
            stale.unlink()
            print(f"  remove {stale}", flush=True)
    size = liberty.write_atomic(out / RECORD, text, float("inf"))
    print(f"nominal record: wrote {out / RECORD} ({size} bytes, {len(written)} cells, "
          f"{sum(len(keys) for keys in decks.values())} first-round decks, {len(found)} sources)", flush=True)
    return True


# check

def check(corner_name, config_path=None, pending=None, build=None, lib=None, repo=None, render=first_round_keys):
    """The committed Liberty files, the first-round decks and the sources against the record."""
    build, lib, repo = Path(build or BUILD), Path(lib or LIB), Path(repo or cfg.ROOT)
    config = cfg.load(config_path)
    corner = cfg.corner_by_name(config, corner_name)
    cells = config["library"]["cells"]
    path = lib / corner.name / RECORD
    try:
        record = read_record(path)
    except RecordError as err:
        raise RecordError(f"{err}; {rerun(corner.name)}") from None
    if record["header"]["corner"] != corner.name:
        raise RecordError(f"{path} is of corner {record['header']['corner']}; {rerun(corner.name)}")
    listed = left_out_cells(pending or PENDING, corner.name)
    recorded = record["cells"]
    print(f"nominal record: {path}, run {record['header']['run']}", flush=True)
    failures = []

    # compare the cells with the configuration and pending list
    failures += [f"{cell}: in the record, but not a configured cell" for cell in recorded if cell not in cells]
    failures += [f"{cell}: neither committed nor listed as left out (osocvgen:liberty:{cell}/{corner.name}/present)"
                 for cell in cells if cell not in recorded and cell not in listed]
    failures += [f"{cell}: committed, so its pending row osocvgen:liberty:{cell}/{corner.name}/present must go"
                 for cell in cells if cell in recorded and cell in listed]
    failures += [f"{stale}: committed, but the record holds no row of {stale.stem}"
                 for stale in sorted((lib / corner.name).glob("*.lib")) if stale.stem not in recorded]

    # compare the sources
    print("nominal record: hashing the sources that make a Liberty file", flush=True)
    changed = sources.differences(record["sources"], sources.nominal_sources(repo))
    failures += changed
    print(f"nominal record: {len(record['sources'])} recorded sources, {len(changed)} differ", flush=True)

    # compare the committed files and first-round decks
    print(f"nominal record: rendering the first-round decks of {len(recorded)} cells", flush=True)
    rendered = render(config, corner, [cell for cell in cells if cell in recorded], build)
    print("| cell | release commit | committed file | first-round decks | changed decks | verdict |")
    print("|---|---|---|---|---|---|")
    for cell, row in recorded.items():
        if cell not in cells:
            continue
        found = []
        committed = lib / corner.name / f"{cell}.lib"
        if not committed.exists():
            found.append(f"{cell}: {committed} not found, though the record holds it")
        elif sources.digest(committed.read_bytes()) != row["liberty"]:
            found.append(f"{cell}: {committed} differs from its recorded SHA-256")
        decks = dict(rendered.get(cell, []))
        was = dict(row["decks"])
        stale = [label for label, key in row["decks"] if decks.get(label) != key]
        found += [f"{cell}: first-round deck {label!r} " + ("differs" if label in decks else "is no longer rendered")
                  for label in stale]
        found += [f"{cell}: first-round deck {label!r} is not in the record" for label in decks if label not in was]
        keys = [key for _, key in rendered.get(cell, [])]
        if not stale and len(decks) == len(was) and decks_digest(keys) != row["digest"]:
            found.append(f"{cell}: the first-round decks are rendered in another order than recorded")

        # a cell made in this run must have set its capacitance as the release did
        fresh = build / "nominal" / corner.name / f"{cell}.json"
        if fresh.exists():
            made = read_nominal(fresh, cell)[0]
            found += [f"{cell}: the source of {pin} {edge} capacitance in this run, {made.get((pin, edge))}, is not "
                      f"the recorded {row['capacitance'].get((pin, edge))}"
                      for pin, edge in sorted(set(made) | set(row["capacitance"]))
                      if made.get((pin, edge)) != row["capacitance"].get((pin, edge))]
        failures += found
        print(f"| {cell} | {row['commit'][:7]} ({row['tree']}) | "
              f"{'missing' if not committed.exists() else 'present'} | {len(was)} | {len(stale)} | "
              f"{'FAIL' if found else 'pass'} |", flush=True)

    # report the verdict
    for line in failures:
        print(f"nominal record: {line}; {rerun(corner.name)}", flush=True)
    if failures:
        print(f"nominal record: FAILED, {len(failures)} findings", flush=True)
        return False
    print(f"nominal record: {len(recorded)} committed cells, their first-round decks and "
          f"{len(record['sources'])} sources equal the record", flush=True)
    return True


COMMANDS = {"write": (write, "nominal record write"), "check": (check, "nominal record")}
ERRORS = (RecordError, sources.SourceError, nominal.NominalError, liberty.WriterError)


def main(argv=None):
    return command.record_main(PROG, COMMANDS, ERRORS, argv, folders=("build", "lib", "repo"))

if __name__ == "__main__":
    sys.exit(main())
