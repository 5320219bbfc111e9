# Kit correlation report

import argparse
import csv
import json
import math
import re
import shlex
import sys
from collections import namedtuple
from pathlib import Path

from .. import config as cfg
from ..pending import PendingError, left_out_cells
from ..writers.liberty import table_grid, when_text
from .kit_error import figures, signed_error
from .kit_hypothesis import HypothesisError, read_result
from .refinement import run_name

BUILD = cfg.ROOT / "build"
SIGNOFF = BUILD / "signoff" / "osocvgen"
REPORTS = cfg.ROOT / "reports"
PENDING = cfg.ROOT / "signoff" / "pending"
COLUMNS = ["cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps"]
SUMMARY_COLUMNS = ["run", "cell", "netlist", "table", "part", "entries", "signed_pct", "absolute_pct"]
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
FALL_TABLES = ("cell_fall", "fall_transition")
KINDS = ("plain", "extracted")
ALL = "all"
POOLED = "pooled"
PART = re.compile(r"^(all|slew \d+|load \d+|arc .+)$")
# bound on the pooled median of the extracted cells, in %
EXTRACTED_BOUND = 10.0
# cells whose grid and side states the report studies
STUDIED = 2

Entry = namedtuple("Entry", "cell arc kind table slew load own kit")


class ReportError(Exception):
    pass


def grid_index(text):
    """The kit table's slew and load index of an entry, from "i j"."""
    parts = text.split()
    if len(parts) != 2 or not all(part.isdigit() for part in parts):
        raise ValueError(text)
    return int(parts[0]), int(parts[1])


def read_entries(path):
    """Every entry that signoff compared with the kit's tables."""
    path = Path(path)
    if not path.exists():
        raise ReportError(f"{path} not found; run signoff first")
    with open(path, newline="") as stream:
        rows = list(csv.reader(stream))
    if not rows or rows[0] != COLUMNS:
        raise ReportError(f"{path}: the header is not {','.join(COLUMNS)}")
    entries = []
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(COLUMNS):
            raise ReportError(f"{path}:{number}: {len(row)} fields where {len(COLUMNS)} are needed")
        cell, arc, kind, table, index, own, kit = row
        if table not in TABLES:
            raise ReportError(f"{path}:{number}: unknown table kind {table!r}")
        try:
            slew, load = grid_index(index)
        except ValueError:
            raise ReportError(f"{path}:{number}: the index {index!r} is not two whole numbers") from None
        try:
            entries.append(Entry(cell, arc, kind, table, slew, load, float(own), float(kit)))
        except ValueError:
            raise ReportError(f"{path}:{number}: own_ps or kit_ps is not a number") from None
    if not entries:
        raise ReportError(f"{path} holds no compared entry")
    return entries


def furthest(absolute, count=STUDIED):
    """The cells with the largest absolute medians, furthest first; ties go to the first name."""
    return sorted(absolute, key=lambda cell: (-absolute[cell], cell))[:count]


def kit_positions(data):
    """For every timing group and table of a cell's nominal result, keyed as signoff names the arc, the kit's
    index of each written slew and load, or None where refinement added the value."""
    def position(value, kit):
        return next((n for n, known in enumerate(kit) if math.isclose(value, known, rel_tol=1e-6)), None)

    found = {}
    for group in data["groups"]:
        kind = group.get("type", "combinational")
        kit = data["kit_grids"][group["output"]]
        label = f"{group['pin']}-{group['output']}"
        if any(group["states"]) and kind == "combinational":
            label += "@" + when_text(group["whens"]).replace(" ", "")
        for table in group["tables"]:
            grid = table_grid(group, table, kit)
            found[(label, kind, table)] = tuple([position(v, kit[axis]) for v in grid[axis]]
                                                for axis in ("index_1", "index_2"))
    return found


def read_positions(folder, cell):
    path = Path(folder) / f"{cell}.json"
    if not path.exists():
        raise ReportError(f"{path} not found; the grid study needs the cell's nominal result")
    try:
        return kit_positions(json.loads(path.read_text()))
    except (json.JSONDecodeError, KeyError, TypeError) as err:
        raise ReportError(f"{path} is garbled: {type(err).__name__} {err}") from None


def on_kit_grid(entries, positions):
    """(entry, kit slew index, kit load index) of each entry, None on an axis where refinement added the value.
    signoff compares every written point of a table, so each table must hold its whole written grid."""
    points = {}
    for e in entries:
        points.setdefault((e.arc, e.kind, e.table), set()).add((e.slew, e.load))
    for (arc, kind, table), found in points.items():
        if (arc, kind, table) not in positions:
            raise ReportError(f"{entries[0].cell}: no written {table} table of {arc} ({kind})")
        slews, loads = positions[(arc, kind, table)]
        if found != {(i, j) for i in range(len(slews)) for j in range(len(loads))}:
            raise ReportError(f"{entries[0].cell}: signoff compared {len(found)} points of {arc} {table} where the "
                              f"nominal result writes {len(slews)} x {len(loads)}, so it is not this run's")
    return [(e, *(axis[n] for axis, n in zip(positions[(e.arc, e.kind, e.table)], (e.slew, e.load))))
            for e in entries]


def summarise(entries, extracted, run, positions, studied=STUDIED):
    """Medians per cell and table kind, per kit grid index and arc of the furthest cells, and pooled per netlist.
    positions(cell) gives a studied cell's kit_positions."""
    netlist = {e.cell: "extracted" if e.cell in extracted else "plain" for e in entries}
    errors = {}

    # gather errors by cell, table kind and netlist
    for e in entries:
        error = signed_error(e.own, e.kit)
        for key in ((e.cell, ALL, ALL), (e.cell, e.table, ALL)):
            errors.setdefault(key, []).append(error)
        errors.setdefault((POOLED, netlist[e.cell]), []).append(error)
    cells = sorted(netlist)
    found = {}
    for cell in cells:
        for table in (ALL, *TABLES):
            if (cell, table, ALL) in errors:
                found[(cell, table, ALL)] = figures(errors[(cell, table, ALL)])

    # split the furthest cells by grid index and arc
    for cell in furthest({cell: found[(cell, ALL, ALL)]["absolute"] for cell in cells}, studied):
        mine = on_kit_grid([e for e in entries if e.cell == cell], positions(cell))
        for table in TABLES:
            rows = [(e, i, j) for e, i, j in mine if e.table == table]
            slews = sorted({i for _, i, _ in rows if i is not None})
            loads = sorted({j for _, _, j in rows if j is not None})
            arcs = sorted({e.arc for e, _, _ in rows})
            parts = ([(f"slew {i}", [e for e, slew, _ in rows if slew == i]) for i in slews]
                     + [(f"load {j}", [e for e, _, load in rows if load == j]) for j in loads]
                     + [(f"arc {a}", [e for e, _, _ in rows if e.arc == a]) for a in arcs])
            for part, chosen in parts:
                found[(cell, table, part)] = figures([signed_error(e.own, e.kit) for e in chosen])

    pools = {kind: figures(errors[(POOLED, kind)]) for kind in KINDS if (POOLED, kind) in errors}
    return {"run": run, "netlist": netlist, "figures": found, "pools": pools}


def summary_comment(command, run, note, netlist):
    plain = sorted(cell for cell, kind in netlist.items() if kind == "plain")
    extracted = sorted(cell for cell, kind in netlist.items() if kind == "extracted")
    if not plain:
        kinds = "every cell extracted"
    elif not extracted:
        kinds = "every cell plain"
    else:
        kinds = f"every cell plain except {', '.join(extracted)} (extracted)"
    where = f" ({note})" if note else ""
    return (f"# Generated by `{command}` from signoff's reference CSV of the run on commit {run}{where}, "
            f"with {kinds}.")


def write_summary(summary, path, comment):
    def number(value):
        return f"{value:.4f}"

    rows = [[summary["run"], cell, summary["netlist"][cell], table, part, str(f["entries"]),
             number(f["signed"]), number(f["absolute"])] for (cell, table, part), f in summary["figures"].items()]
    rows += [[summary["run"], POOLED, kind, ALL, ALL, str(f["entries"]), number(f["signed"]),
              number(f["absolute"])] for kind, f in summary["pools"].items()]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        stream.write(comment.rstrip() + "\n")
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(SUMMARY_COLUMNS)
        writer.writerows(rows)


def read_summary(path):
    """A summary written by the summary command, checked row by row."""
    path = Path(path)
    if not path.exists():
        raise ReportError(f"{path} not found; generate it with `python -m osocvgen.qa.kit_correlation summary`")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("#"):
        raise ReportError(f"{path}: the first line is not the comment that names its generator")
    rows = [None, *csv.reader(lines[1:])]
    if len(rows) < 2 or rows[1] != SUMMARY_COLUMNS:
        raise ReportError(f"{path}: the header is not {','.join(SUMMARY_COLUMNS)}")
    runs, netlist, found, pools = set(), {}, {}, {}
    for number, row in enumerate(rows[2:], 3):
        where = f"{path}:{number}"
        if len(row) != len(SUMMARY_COLUMNS):
            raise ReportError(f"{where}: {len(row)} fields where {len(SUMMARY_COLUMNS)} are needed")
        run, cell, kind, table, part, entries, signed, absolute = row
        if kind not in KINDS:
            raise ReportError(f"{where}: unknown netlist kind {kind!r}")
        if table not in (ALL, *TABLES) or not PART.match(part):
            raise ReportError(f"{where}: unknown table {table!r} or part {part!r}")
        try:
            figure = {"entries": int(entries), "signed": float(signed), "absolute": float(absolute)}
        except ValueError:
            raise ReportError(f"{where}: entries, signed_pct or absolute_pct is not a number") from None
        if figure["entries"] < 1 or figure["absolute"] < 0:
            raise ReportError(f"{where}: {entries} entries with an absolute median of {absolute}")
        runs.add(run)
        if cell == POOLED:
            if (table, part) != (ALL, ALL) or kind in pools:
                raise ReportError(f"{where}: a pooled row is one per netlist kind, over all entries")
            pools[kind] = figure
            continue
        if netlist.setdefault(cell, kind) != kind:
            raise ReportError(f"{where}: {cell} is {netlist[cell]} on an earlier row")
        if (cell, table, part) in found:
            raise ReportError(f"{where}: {cell} {table} {part} is listed twice")
        found[(cell, table, part)] = figure
    if not found:
        raise ReportError(f"{path} holds no cell")
    if len(runs) != 1:
        raise ReportError(f"{path} names {len(runs)} runs where one is needed")
    whole = [cell for cell in netlist if (cell, ALL, ALL) not in found]
    if whole:
        raise ReportError(f"{path}: {whole[0]} has no row over all its entries")
    return {"run": runs.pop(), "netlist": netlist, "figures": found, "pools": pools}


def pooled(report_path, corner):
    """signoff's pooled medians and its reference items, by netlist kind."""
    path = Path(report_path)
    if not path.exists():
        raise ReportError(f"{path} not found; run signoff first")
    try:
        report = json.loads(path.read_text())
        check = report["checks"]["reference"]
    except (json.JSONDecodeError, KeyError, TypeError):
        raise ReportError(f"{path} has no reference check") from None
    found = {}
    for kind in KINDS:
        figure = report.get("figures", {}).get(f"kit_median_error_{corner}_{kind}_pct")
        item = next((i for i in check.get("items", []) if i.get("name") == f"{corner}/{kind}"), None)
        if figure is None and item is None:
            continue
        if figure is None or item is None:
            raise ReportError(f"{path}: the {kind} median of {corner} lacks its figure or its item")
        found[kind] = {"median": float(figure), "status": item["status"], "text": item["text"]}
    if not found:
        raise ReportError(f"{path}: signoff reported no pooled median at {corner}")
    return found


def read_hypothesis(path):
    """The second simulation's result, each point with the kit's, the extracted and the hypothesis netlist's value."""
    try:
        return read_result(path)
    except HypothesisError as err:
        raise ReportError(str(err)) from None


def fmt(value):
    return "-" if value is None else f"{value:.1f}"


def signed(value):
    return "-" if value is None else f"{value:+.1f}"


def escape(text):
    return text.replace("|", "\\|")


def figure_fields(figure):
    if figure is None:
        return ["-", "-", "-"]
    return [str(figure["entries"]), signed(figure["signed"]), fmt(figure["absolute"])]


def row(fields):
    return "| " + " | ".join(fields) + " |"


def cell_table(cells, plain, extracted, left_out):
    rows = [row(["cell", "table", "plain entries", "plain signed %", "plain absolute %", "extracted entries",
                 "extracted signed %", "extracted absolute %"]), "|---" * 8 + "|"]
    for cell in cells:
        name = f"{cell} (left out)" if cell in left_out else cell
        for table in (ALL, *TABLES):
            before = plain["figures"].get((cell, table, ALL)) if plain["netlist"].get(cell) == "plain" else None
            after = extracted["figures"].get((cell, table, ALL))
            if before or after:
                rows.append(row([name, table, *figure_fields(before), *figure_fields(after)]))
    return rows


def grid_tables(summary, cell):
    """Signed medians by slew index and by load index, one row per table kind, and where each is largest."""
    lines, worst = [], []
    for axis in ("slew", "load"):
        parts = {table: {int(part.split()[1]): f["signed"] for (c, t, part), f in summary["figures"].items()
                         if c == cell and t == table and part.split()[0] == axis} for table in TABLES}
        parts = {table: found for table, found in parts.items() if found}
        if not parts:
            raise ReportError(f"the summary of run {summary['run']} holds no {axis} rows of {cell}")
        indices = sorted({i for found in parts.values() for i in found})
        lines += [row(["table", *(f"{axis} {i}" for i in indices)]), "|---" * (len(indices) + 1) + "|"]
        lines += [row([table, *(signed(found.get(i)) for i in indices)]) for table, found in parts.items()]
        lines.append("")
        table, index = max(((t, i) for t, found in parts.items() for i in found),
                           key=lambda key: abs(parts[key[0]][key[1]]))
        worst.append(f"{table} at index {index} ({signed(parts[table][index])} %)")
    lines.append(f"By input slew the error of {cell} is largest in {worst[0]}, and by load in {worst[1]}.")
    return lines


def state_table(summary, cell):
    """The fall tables of a cell by arc and side state."""
    arcs = sorted({part[4:] for (c, t, part) in summary["figures"] if c == cell and t in FALL_TABLES
                   and part.startswith("arc ")})
    if not arcs:
        raise ReportError(f"the summary of run {summary['run']} holds no arc rows of {cell}")
    lines = [row(["arc and side state", *(f"{t} {what}" for t in FALL_TABLES
                                          for what in ("entries", "signed %", "absolute %"))]),
             "|---" * 7 + "|"]
    for arc in arcs:
        found = [summary["figures"].get((cell, t, f"arc {arc}")) for t in FALL_TABLES]
        lines.append(row([escape(arc), *(field for figure in found for field in figure_fields(figure))]))
    worst = max(((arc, t) for arc in arcs for t in FALL_TABLES if (cell, t, f"arc {arc}") in summary["figures"]),
                key=lambda key: abs(summary["figures"][(cell, key[1], f"arc {key[0]}")]["signed"]))
    figure = summary["figures"][(cell, worst[1], f"arc {worst[0]}")]
    lines += ["", f"The fall error is largest in {worst[1]} of {escape(worst[0])}, at {signed(figure['signed'])} %."]
    return lines


def hypothesis_lines(hypothesis):
    if hypothesis is None:
        return ["The second simulation has not run, so this section holds no result yet."]
    groups = {}
    for point in hypothesis["points"]:
        arc = f"{point['arc']} when {point['state']}" if point["state"] else point["arc"]
        groups.setdefault((arc, point["table"]), []).append(point)
    groups[(ALL, ALL)] = hypothesis["points"]
    lines = [f"Hypothesis: {hypothesis['hypothesis']}", "",
             f"The run on commit {hypothesis['run']} simulated {len(hypothesis['points'])} points of "
             f"{hypothesis['cell']} twice, once on the project's extracted netlist and once on the netlist of the "
             "hypothesis, with every other setting the same. The hypothesis is taken to explain the fast fall "
             f"tables when its absolute median over all points lies within the {EXTRACTED_BOUND:g} % bound of "
             "the extracted cells.", "",
             row(["arc", "table", "points", "extracted signed %", "extracted absolute %", "hypothesis signed %",
                  "hypothesis absolute %"]), "|---" * 7 + "|"]
    for (arc, table), points in groups.items():
        before = figures([signed_error(p["extracted_ps"], p["kit_ps"]) for p in points])
        after = figures([signed_error(p["hypothesis_ps"], p["kit_ps"]) for p in points])
        lines.append(row([escape(arc), table, str(len(points)), signed(before["signed"]), fmt(before["absolute"]),
                          signed(after["signed"]), fmt(after["absolute"])]))
    verdict = "explains" if after["absolute"] <= EXTRACTED_BOUND else "does not explain"
    lines += ["", f"The hypothesis netlist lies {fmt(after['absolute'])} % from the kit against "
                  f"{fmt(before['absolute'])} % for the extracted one, so the hypothesis {verdict} the fast fall "
                  "tables."]
    return lines


def render(corner, run, current, study, plain, pools, left_out, hypothesis):
    cells = sorted({*current["netlist"], *left_out})
    absolute = {cell: study["figures"][(cell, ALL, ALL)]["absolute"] for cell in study["netlist"]}
    studied = furthest(absolute)
    no_plain = [cell for cell in cells if plain["netlist"].get(cell) != "plain"]
    notes = [f"{cell} has no plain figures, because the plain run on commit {plain['run']} already "
             "characterised it on its extraction." if plain["netlist"].get(cell) == "extracted" else
             f"{cell} has no plain figures, because the plain run on commit {plain['run']} did not hold it."
             for cell in no_plain]
    notes += [f"{cell} is left out of the library and stands in signoff/pending, so its extracted figures come "
              f"from the summary of the run on commit {study['run']}, made before it was left out."
              for cell in left_out]
    lines = [
        f"# Kit correlation at {corner}",
        "",
        f"This report sets the library's delay and transition tables beside the kit's shipped {corner} tables, "
        "first on the plain netlists and then on the extracted ones. signoff's `reference` check compares every "
        "entry with the kit's table of the same arc wherever the entry lies inside the kit's slews and loads. "
        "The error of an entry is (own - kit) / kit, so a negative signed median means that the cell is faster "
        "than the kit. signoff pools the absolute errors of every extracted cell and judges their median "
        f"against {EXTRACTED_BOUND:g} %.",
        "",
        f"You can make it again with `python -m osocvgen.qa.kit_correlation` after `make` and "
        f"`signoff run signoff/osocvgen.toml`. This copy was made on commit {run} from signoff's "
        f"`models/reference.{corner}.csv` and `report.json` of that run, with every cell extracted. The plain "
        f"figures come from `reports/kit-correlation-plain-{corner}.csv`, the summary of the plain run on commit "
        f"{plain['run']}.",
        "",
        "## Cells and table kinds",
        "",
        *cell_table(cells, plain, {"figures": {**study["figures"], **current["figures"]}}, left_out),
        "",
        " ".join(notes),
        "",
        "## Where the error lies",
        "",
        f"The two cells furthest from the kit in the extracted run on commit {study['run']} are "
        f"{' and '.join(f'{cell} ({absolute[cell]:.1f} %)' for cell in studied)}. For each of them, the tables "
        "below give the signed median in % of every table kind by the kit's input-slew index (index_1) and by "
        "its load index (index_2). An entry at a slew or load that refinement added lies between two kit indices, "
        "so it is left out of that axis.",
        "",
    ]
    for cell in studied:
        lines += [f"### {cell}", "", *grid_tables(study, cell), ""]
    lines += [f"### Fall tables of {studied[0]} by side state", "", *state_table(study, studied[0]), "",
              "## Second simulation", "", *hypothesis_lines(hypothesis), "",
              "## Pooled medians", "",
              f"In the plain run on commit {plain['run']}, the entries of its summary pooled as follows.",
              "",
              "| netlist kind | entries | pooled median % |",
              "|---|---|---|",
              *(f"| {kind} | {p['entries']} | {p['absolute']:.2f} |" for kind, p in plain["pools"].items()),
              "",
              f"signoff judged the run on commit {run} as follows.",
              "",
              "| netlist kind | pooled median % | signoff | signoff's text |",
              "|---|---|---|---|",
              *(f"| {kind} | {p['median']:.2f} | {p['status']} | {p['text']} |" for kind, p in pools.items()),
              ""]
    return "\n".join(line.rstrip() for line in lines)


def summary_main(argv):
    parser = argparse.ArgumentParser(prog="osocvgen.qa.kit_correlation summary")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--reference", required=True, help="signoff's models/reference.CORNER.csv")
    parser.add_argument("--run", required=True, help="the commit of the signoff run")
    parser.add_argument("--note", default="", help="where the run was made")
    parser.add_argument("--extracted", nargs="+", default=None,
                        help="cells extracted in that run (default: [library] extracted)")
    parser.add_argument("--studied", type=int, default=STUDIED,
                        help="how many of the furthest cells get rows by grid index and arc")
    parser.add_argument("--nominal", default=None, help="nominal results of the run (default: build/nominal/CORNER)")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    extracted = args.extracted if args.extracted is not None else cfg.load()["library"].get("extracted", [])
    nominal = args.nominal or BUILD / "nominal" / args.corner
    try:
        entries = read_entries(args.reference)
        print(f"kit correlation: {len(entries)} entries read from {args.reference}")
        summary = summarise(entries, set(extracted), args.run, lambda cell: read_positions(nominal, cell),
                            args.studied)
    except ReportError as err:
        print(f"kit correlation: error: {err}", file=sys.stderr)
        return 1
    command = " ".join(["python -m osocvgen.qa.kit_correlation summary", *map(shlex.quote, argv)])
    write_summary(summary, args.out, summary_comment(command, args.run, args.note, summary["netlist"]))
    for kind, figure in summary["pools"].items():
        print(f"kit correlation: pooled {kind} median {figure['absolute']:.2f} % over {figure['entries']} entries")
    print(f"kit correlation: summary written to {args.out}")
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv[:1] == ["summary"]:
        return summary_main(argv[1:])
    parser = argparse.ArgumentParser(prog="osocvgen.qa.kit_correlation")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--signoff", default=str(SIGNOFF))
    parser.add_argument("--plain", default=None, help="summary of the last plain run")
    parser.add_argument("--extracted-summary", default=None,
                        help="summary of the extracted run made before any cell was left out")
    parser.add_argument("--nominal", default=None, help="nominal results of this run (default: build/nominal/CORNER)")
    parser.add_argument("--pending", default=str(PENDING))
    parser.add_argument("--hypothesis", default=None, help="result of the second simulation")
    parser.add_argument("--no-hypothesis", action="store_true", help="the second simulation has not run yet")
    parser.add_argument("--out", default=None)
    args = parser.parse_args(argv)
    folder = Path(args.signoff)
    nominal = args.nominal or BUILD / "nominal" / args.corner
    library = cfg.load()["library"]
    try:
        # check that every cell without entries is left out
        entries = read_entries(folder / "models" / f"reference.{args.corner}.csv")
        left_out = [cell for cell in library["cells"] if cell not in {e.cell for e in entries}]
        try:
            listed = left_out_cells(args.pending, args.corner)
        except PendingError as err:
            raise ReportError(str(err)) from None
        unlisted = [cell for cell in left_out if cell not in listed]
        if unlisted:
            raise ReportError(f"{unlisted[0]} has no entries and is not left out in {args.pending}")
        stale = sorted(listed & {e.cell for e in entries})
        if stale:
            raise ReportError(f"{stale[0]} is left out in {args.pending}, yet this run compared its tables")

        # summarise this run, every cell extracted, and study it unless a cell was left out
        current = summarise(entries, set(library.get("extracted", [])), run_name(),
                            lambda cell: read_positions(nominal, cell), 0 if left_out else STUDIED)
        plain_cells = [cell for cell, kind in current["netlist"].items() if kind != "extracted"]
        if plain_cells:
            raise ReportError(f"{plain_cells[0]} is plain in this run, and the report needs every cell extracted")
        pools = pooled(folder / "report.json", args.corner)
        plain = read_summary(args.plain or REPORTS / f"kit-correlation-plain-{args.corner}.csv")

        # take left-out cells and the study from the extracted run made before
        study = current
        if left_out:
            path = args.extracted_summary or REPORTS / f"kit-correlation-extracted-{args.corner}.csv"
            study = read_summary(path)
            missing = [cell for cell in left_out if study["netlist"].get(cell) != "extracted"]
            if missing:
                raise ReportError(f"{path} holds no extracted figures of {missing[0]}, which is left out")

        hypothesis = None
        if not args.no_hypothesis:
            hypothesis = read_hypothesis(args.hypothesis or BUILD / "qa" / f"kit_hypothesis.{args.corner}.json")
        text = render(args.corner, current["run"], current, study, plain, pools, left_out, hypothesis)
    except ReportError as err:
        print(f"kit correlation: error: {err}", file=sys.stderr)
        return 1

    out = Path(args.out or REPORTS / f"kit-correlation-{args.corner}.md")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    for cell in current["netlist"]:
        figure = current["figures"][(cell, ALL, ALL)]
        print(f"kit correlation: {cell} signed median {figure['signed']:+.1f} %, absolute "
              f"{figure['absolute']:.1f} % over {figure['entries']} entries")
    print(f"kit correlation: written to {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
