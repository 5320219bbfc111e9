# Own check command line

import argparse
import functools
import json
import re
import sys
import tomllib
from pathlib import Path

from .. import config as cfg
from .. import extract, kit, logic, netlist, pool
from ..pending import PendingError, check_file


class LeftOutError(Exception):
    pass


ERRORS = (PendingError, LeftOutError, cfg.ConfigError, extract.ExtractError, kit.KitError, netlist.NetlistError,
          logic.LogicError, pool.SimError, OSError, json.JSONDecodeError, KeyError)


def own_rows(path, check, corner):
    """The reasons of the pending rows own:CHECK:KEY/CORNER, by KEY/CORNER."""
    found = {}
    for key, reason in check_file(path):
        parts = key.split(":")
        if parts[:2] == ["own", check] and len(parts) == 3 and parts[2].endswith(f"/{corner}"):
            found[parts[2]] = reason
    return found


def shown(path):
    """A path inside the checkout relative to it, as the flow prints it."""
    try:
        return Path(path).resolve().relative_to(cfg.ROOT.resolve())
    except ValueError:
        return Path(path)


def written_liberty(cell, corner, left_out, unlisted, build, label):
    """The Liberty file that holds a cell as this run wrote it. A cell that left_out ({cell: pending row})
    holds is kept out of the library and written to build/left_out/CORNER/CELL.lib, and only by a run that
    characterises it; any other cell is read from unlisted."""
    row = left_out.get(cell)
    if row is None:
        return Path(unlisted)
    path = Path(build) / "left_out" / corner / f"{cell}.lib"
    if not path.exists():
        raise LeftOutError(f"{cell} is left out of the library ({row}) and {shown(path)} is not found; the run must "
                           "characterise the cell to write it (make lib with the CI sample does)")
    print(f"{label}: {cell} is left out of the library ({row}); judging the file this run wrote, {shown(path)}",
          flush=True)
    return path


PLAIN_NAME = re.compile(r"^[A-Za-z_]\w*$")


def named_rows(path, table, keys, error, optional=()):
    """(name, entry) of each [[table]] row of a TOML file that holds those rows and nothing else, each row with a
    plain name given once, every key given and no other but the optional ones. A missing or garbled file fails
    with error."""
    path = Path(path)
    if not path.exists():
        raise error(f"{path} not found")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as err:
        raise error(f"{path} is not TOML: {err}") from None
    if set(data) != {table} or not isinstance(data[table], list) or not data[table]:
        raise error(f"{path} must hold [[{table}]] rows and nothing else, not {sorted(data)}")
    found, names = [], set()
    for entry in data[table]:
        name = entry.get("name") if isinstance(entry, dict) else None
        if not isinstance(name, str) or not PLAIN_NAME.match(name):
            raise error(f"{path}: row {entry!r} has no plain name")
        if name in names:
            raise error(f"{path}: row {name} is listed twice")
        names.add(name)
        if not set(keys) <= set(entry) <= set(keys) | set(optional):
            missing = sorted(set(keys) - set(entry))
            unknown = sorted(set(entry) - set(keys) - set(optional))
            raise error(f"{path}: row {name} misses keys {missing} and has unknown keys {unknown}")
        found.append((name, entry))
    return found


def logic_result(cell, build, error):
    """The logic step's result of a cell, which must say which outputs can float. A missing result or one
    without its three_state entry fails with error."""
    path = Path(build) / "logic" / f"{cell}.json"
    if not path.exists():
        raise error(f"{path} not found, so it is unknown whether {cell} has a three-state output")
    data = json.loads(path.read_text())
    if "three_state" not in data:
        raise error(f"{path} has no three_state entry")
    return data


def stale_rows(listed, rows, label, what, simulated=(), known=()):
    """Pending rows that name nothing the check judged, which fail so that they are removed.

    A row of a known arc (known holds the key prefixes of the logic step's arcs) that the run did not simulate
    (simulated holds those of the run's samples) is printed and kept, because a CI run of three arcs must
    leave a release's listed misses standing."""
    stale = []
    for key in sorted(set(listed) - {row["key"] for row in rows}):
        if (any(key.startswith(prefix) for prefix in known)
                and not any(key.startswith(prefix) for prefix in simulated)):
            print(f"{label}: pending row for {key} names an arc that this run did not simulate, so it stands",
                  flush=True)
            continue
        print(f"{label}: pending row for {key} names no {what} that was checked", flush=True)
        stale.append(key)
    return stale


def main(prog, label, run, check_error, argv=None):
    """Run one own check on a corner: exit 0 when it passes, 1 when it fails or cannot run."""
    parser = argparse.ArgumentParser(prog=prog)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--config", default=None)
    parser.add_argument("--pending", default=None)
    args = parser.parse_args(argv)
    errors = check_error if isinstance(check_error, tuple) else (check_error,)
    try:
        passed = run(args.corner, args.config, args.pending)
    except (*errors, *ERRORS) as err:
        print(f"{label}: error: {err}", file=sys.stderr)
        return 1
    return 0 if passed else 1


def record_main(prog, commands, check_error, argv=None, folders=()):
    """A record's command line: write or check first, then the options of main, and options that name other
    folders than the checkout's own, for a trial away from lib/."""
    argv = list(sys.argv[1:] if argv is None else argv)
    if not argv or argv[0] not in commands:
        print(f"{prog}: error: give {' or '.join(commands)} first, then --corner CORNER", file=sys.stderr)
        return 1
    run, label = commands[argv[0]]
    rest = argv[1:]
    if folders:
        parser = argparse.ArgumentParser(add_help=False)
        for folder in folders:
            parser.add_argument(f"--{folder}", default=None)
        found, rest = parser.parse_known_args(rest)
        run = functools.partial(run, **{folder: getattr(found, folder) for folder in folders})
    return main(f"{prog} {argv[0]}", label, run, check_error, rest)
