# Own check command line

import argparse
import functools
import json
import sys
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
