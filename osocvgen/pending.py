# Pending list guard

import re
import sys
from pathlib import Path

NAME = "osocvgen"
SIGNOFF_CHECKS = {"lock", "logic", "liberty", "arcs", "reference", "spec", "rebuilt", "goals", "faults"}
ACCURACY_SIGNOFF = {"arcs", "reference"}
# own checks whose misses are accuracy gates
ACCURACY_OWN = {"kit_median", "unseen_points", "paths", "design_paths"}
OWN_PREFIXES = {"plan", "fault", "own"}
ROW = re.compile(r"^(\S+)\s+(\S.*)$")


class PendingError(Exception):
    pass


def tool_capacitance(parts, reason):
    """A rough capacitance item of signoff's arcs whose definition the design cannot serve ('tool:' row)."""
    return (parts[1] == "arcs" and len(parts) == 3 and re.fullmatch(r"[^/]+/[^/]+/capacitance/[^/]+", parts[2])
            and reason.startswith("tool:"))


def check_row(line):
    """Return (key, reason) of a row, or raise PendingError when it is garbled or an accuracy row."""
    match = ROW.match(line)
    if not match:
        raise PendingError(f"garbled row (a key and a reason are needed): {line!r}")
    key, reason = match.groups()
    if "*" in key or "?" in key:
        raise PendingError(f"{key}: a wildcard key could hide a cell or item that was built and lost")
    parts = key.split(":")
    if len(parts) < 2 or any(not part for part in parts):
        raise PendingError(f"{key}: a key is NAME:CHECK or NAME:CHECK:ITEM")
    owner, check = parts[0], parts[1]
    if owner == NAME:
        if check not in SIGNOFF_CHECKS:
            raise PendingError(f"{key}: {check} is not a signoff check")
        if check in ACCURACY_SIGNOFF and not tool_capacitance(parts, reason):
            raise PendingError(f"{key}: an accuracy check of signoff can not stand on the pending list")
    elif owner in OWN_PREFIXES:
        if owner == "own" and check in ACCURACY_OWN:
            raise PendingError(f"{key}: an own accuracy gate can not stand on the pending list")
    else:
        raise PendingError(f"{key}: unknown owner {owner}")
    return key, reason


def check_file(path):
    path = Path(path)
    if not path.exists():
        raise PendingError(f"{path} not found")
    rows, seen = [], set()
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            key, reason = check_row(line)
        except PendingError as err:
            raise PendingError(f"{path}:{number}: {err}") from None
        if key in seen:
            raise PendingError(f"{path}:{number}: {key} is listed twice")
        seen.add(key)
        rows.append((key, reason))
    return rows


def left_out_key(cell, corner):
    return f"{NAME}:liberty:{cell}/{corner}/present"


def read_left_out(path, corner):
    """{cell: key} of the cells that the list holds as left out of the corner's library, by cell name."""
    suffix = f"/{corner}/present"
    found = {}
    for key, _ in check_file(path):
        parts = key.split(":")
        if parts[:2] == [NAME, "liberty"] and len(parts) == 3 and parts[2].endswith(suffix):
            found[parts[2][:-len(suffix)]] = key
    return dict(sorted(found.items()))


def left_out_cells(path, corner):
    return set(read_left_out(path, corner))


def main(argv):
    path = argv[0] if argv else "signoff/pending"
    try:
        rows = check_file(path)
    except PendingError as err:
        print(f"pending guard: FAIL {err}")
        return 1
    print(f"pending guard: {len(rows)} rows, none for an accuracy check")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
