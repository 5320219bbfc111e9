# Release records

import csv
import re
import subprocess
from pathlib import Path

from . import config as cfg
from . import logic, sources

LIB = cfg.ROOT / "lib"
TREES = ("clean", "uncommitted changes")
DIGEST = re.compile(r"[0-9a-f]{64}")
HEADER_LINE = re.compile(r"# (\w+): (\S.*)")
RECORD = "nominal_record.csv"
TITLE = "# osocvgen nominal release record"
HEADER_KEYS = ("corner", "generator", "run", "left_out")
EDGES = ("rise", "fall")
TABLES = {
    "cells": ["cell", "commit", "tree", "liberty_sha256", "decks", "decks_sha256"],
    "decks": ["cell", "label", "cache_key"],
    "capacitance": ["cell", "pin", "edge", "when", "state", "slew", "load", "output"],
    "sources": ["path", "sha256"],
}
NAME = re.compile(r"[A-Za-z_]\w*")
COMMIT = re.compile(r"[0-9a-f]{40}")
STATE_ITEM = re.compile(r"([A-Za-z_]\w*)=([01])")


class RecordError(Exception):
    pass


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


# nominal record

def decks_digest(keys):
    return sources.digest("\n".join(keys).encode())


def state_fields(state):
    return " ".join(f"{pin}={bit}" for pin, bit in state.items())


def parse_state(text):
    """{pin: bit} of 'A1=0 S=1', in the written order; None where the text does not parse."""
    state = {}
    for item in text.split(" ") if text else []:
        match = STATE_ITEM.fullmatch(item)
        if not match or match[1] in state:
            return None
        state[match[1]] = int(match[2])
    return state


# record file

def _number(text):
    """A slew or load as written, which must read back to the same text."""
    try:
        value = float(text)
    except ValueError:
        return None
    if value != value or value in (float("inf"), float("-inf")) or value < 0.0 or repr(value) != text:
        return None
    return value


def _cell_row(fields):
    row = dict(zip(TABLES["cells"], fields))
    if (not NAME.fullmatch(row["cell"]) or not COMMIT.fullmatch(row["commit"]) or row["tree"] not in TREES
            or not DIGEST.fullmatch(row["liberty_sha256"]) or not row["decks"].isdigit() or int(row["decks"]) < 1
            or not DIGEST.fullmatch(row["decks_sha256"])):
        return None
    return {"commit": row["commit"], "tree": row["tree"], "liberty": row["liberty_sha256"],
            "count": int(row["decks"]), "digest": row["decks_sha256"], "decks": [], "capacitance": {}}


def _capacitance_row(fields):
    row = dict(zip(TABLES["capacitance"], fields))
    state = parse_state(row["state"])
    slew, load = _number(row["slew"]), _number(row["load"])
    if (not NAME.fullmatch(row["pin"]) or row["edge"] not in EDGES or state is None
            or row["when"] != logic.state_text(state) or slew is None or load is None
            or not NAME.fullmatch(row["output"])):
        return None
    return {"edge": row["edge"], "when": row["when"], "state": state, "slew": slew, "load": load,
            "output": row["output"]}


def read_record(path):
    """{'header', 'cells': {cell: {...}}, 'sources': {path: SHA-256}} of a record. A line that does not parse,
    a missing header key, table or column, a bad digest, a row given twice or one that names a cell without a
    cell row fails."""
    path = Path(path)
    if not path.exists():
        raise RecordError(f"{path} not found")
    return parse_record(path.read_text(), path)


def parse_record(text, path):
    lines = text.splitlines()
    if not lines or lines[0] != TITLE:
        raise RecordError(f"{path} line 1: not the title line {TITLE!r}")

    # read the header lines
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
    listed = [] if header["left_out"] == "none" else header["left_out"].split(" ")
    if not all(NAME.fullmatch(cell) for cell in listed):
        raise RecordError(f"{path}: left_out {header['left_out']!r} is neither none nor a list of cells")

    # read each table under its name and column line
    cells, found, seen = {}, {}, set()
    for table, columns in TABLES.items():
        if lines[index:index + 2] != [f"[{table}]", ",".join(columns)]:
            raise RecordError(f"{path} line {index + 1}: not the table line [{table}] and its column line "
                              f"{','.join(columns)}")
        index += 2
        count = 0
        while index < len(lines) and not lines[index].startswith("["):
            number, line = index + 1, lines[index]
            index += 1
            fields = next(csv.reader([line]), [])
            if len(fields) != len(columns):
                raise RecordError(f"{path} line {number}: unparsed {table} row of {len(fields)} columns, not "
                                  f"{len(columns)}: {line!r}")
            count += 1
            if table == "sources":
                if not fields[0] or not DIGEST.fullmatch(fields[1]) or fields[0] in found:
                    raise RecordError(f"{path} line {number}: a source path given twice or a bad SHA-256: {line!r}")
                found[fields[0]] = fields[1]
                continue
            cell = fields[0]
            if table == "cells":
                row = _cell_row(fields)
                if row is None or cell in cells:
                    raise RecordError(f"{path} line {number}: unparsed or repeated cell row {line!r}")
                cells[cell] = dict(row, line=number)
                continue
            if cell not in cells:
                raise RecordError(f"{path} line {number}: {table} row of {cell!r}, which has no cell row")
            if table == "decks":
                label, key = fields[1], fields[2]
                if not label.startswith(f"{cell} ") or not DIGEST.fullmatch(key) or (cell, label) in seen:
                    raise RecordError(f"{path} line {number}: unparsed or repeated deck row {line!r}")
                seen.add((cell, label))
                cells[cell]["decks"].append((label, key))
                continue
            source = _capacitance_row(fields)
            pin_edge = (fields[1], fields[2])
            if source is None or pin_edge in cells[cell]["capacitance"]:
                raise RecordError(f"{path} line {number}: unparsed or repeated capacitance row {line!r}")
            cells[cell]["capacitance"][pin_edge] = source
        if not count:
            raise RecordError(f"{path}: the table [{table}] holds no row")
    if index != len(lines):
        raise RecordError(f"{path} line {index + 1}: unparsed line {lines[index]!r} after the last table")

    # check each cell whole
    for cell, row in cells.items():
        keys = [key for _, key in row["decks"]]
        if len(keys) != row["count"] or decks_digest(keys) != row["digest"]:
            raise RecordError(f"{path} line {row['line']}: {cell} lists {len(keys)} deck rows whose digest is "
                              f"{decks_digest(keys)}, not the {row['count']} decks and digest of its cell row")
        pins = {pin for pin, _ in row["capacitance"]}
        lacking = sorted(f"{pin} {edge}" for pin in pins for edge in EDGES if (pin, edge) not in row["capacitance"])
        if not pins or lacking:
            raise RecordError(f"{path}: {cell} has no capacitance row" + (f" for {', '.join(lacking)}" if lacking
                                                                          else ""))
    both = sorted(set(listed) & set(cells))
    if both:
        raise RecordError(f"{path}: {', '.join(both)} both left out and recorded")
    return {"path": path, "header": header, "left_out": listed, "cells": cells, "sources": found}


def release_commits(corner, cells, lib=None):
    """{cell: commit} of the nominal release that committed each cell's Liberty file."""
    if not cells:
        return {}
    record = read_record(Path(lib or LIB) / corner.name / RECORD)
    missing = sorted(set(cells) - set(record["cells"]))
    if missing:
        raise cfg.ConfigError(f"the nominal record holds no release of {', '.join(missing)}; run make release")
    return {cell: record["cells"][cell]["commit"] for cell in cells}
