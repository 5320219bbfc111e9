# Map step summary

import json
from pathlib import Path

from .pending import PendingError, read_left_out


class SummaryError(Exception):
    pass


def not_mapped_text(design, rows):
    """A design that the map step did not map, with the cells and rows that left it out."""
    verb = "is" if len(rows) == 1 else "are"
    return (f"{design} is not mapped while {' and '.join(rows)} {verb} left out of the library "
            f"({', '.join(rows.values())})")


def read_not_mapped(summary, library, pending, corner):
    """{design: {cell: pending row}} of the designs that the map step's summary reports as not mapped onto the
    library (its file stem) while cells are left out of it. A missing or garbled summary fails, and so does a
    row that the pending list no longer holds, because the map step must then run again."""
    summary = Path(summary)
    try:
        results = json.loads(summary.read_text())["results"]
        if not isinstance(results, dict) or not all(isinstance(found, dict) for found in results.values()):
            raise TypeError("results must be a table of tables")
    except (OSError, json.JSONDecodeError, KeyError, TypeError) as err:
        raise SummaryError(f"{summary}: no readable map summary ({err}); run make map first") from None
    try:
        listed = read_left_out(pending, corner)
    except PendingError as err:
        raise SummaryError(str(err)) from None

    # check each left-out record against the pending list
    found = {}
    for key, result in sorted(results.items()):
        owner, _, design = key.partition("/")
        if not owner or not design:
            raise SummaryError(f"{summary}: result {key!r} is not named LIBRARY/DESIGN")
        if owner != library or "left_out" not in result:
            continue
        rows = result["left_out"]
        if set(result) != {"left_out"} or not isinstance(rows, dict) or not rows \
                or not all(isinstance(row, str) for row in rows.values()):
            raise SummaryError(f"{summary}: {key} has a garbled record of cells left out {result!r}")
        stale = [f"{cell} ({row})" for cell, row in rows.items() if listed.get(cell) != row]
        if stale:
            raise SummaryError(f"{summary}: {design} is not mapped while {', '.join(stale)} is left out, which "
                           f"{Path(pending).name} no longer lists; run make map again")
        found[design] = rows
    return found
