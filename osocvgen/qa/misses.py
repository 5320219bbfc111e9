# Listed misses of the variation checks

import json
import math

from .. import derates, montecarlo

CLASSES = ("inverting", "non-inverting", "three-state")
SENSES = {"negative_unate": "inverting", "positive_unate": "non-inverting"}


def arc_class(cell, arc, logic_result, error):
    """inverting, non-inverting or three-state, from the arc's sense in the logic step's result."""
    if montecarlo.composed(arc):
        return "three-state"
    pin, output, when, kind = montecarlo.split_key(arc)
    found = montecarlo.find_arc(logic_result, pin, output, montecarlo.parse_when(when), kind)
    if found.get("sense") not in SENSES:
        raise error(f"{cell} {derates.describe(arc)}: sense {found.get('sense')!r} is not unate")
    return SENSES[found["sense"]]


def cells(build, corner, listed, error, depth, counts):
    """(cell, samples rows, held back, logic result) of every samples file. The sizes of the sets that the
    variation checks judge in each file, with the replay at this depth, are added to counts."""
    files = sorted((build / "montecarlo" / corner.name).glob("*.csv"))
    if not files:
        raise error(f"no samples file in build/montecarlo/{corner.name}")
    for path in files:
        rows, arcs = derates.derates_from_file(path, path.stem)
        held = bool(derates.left_out(path.stem, arcs, corner.name, listed))
        counts.update(set_sizes(path.stem, rows, depth, error))
        yield path.stem, rows, held, json.loads((build / "logic" / f"{path.stem}.json").read_text())


def set_sizes(cell, rows, depth, error):
    try:
        return derates.set_sizes(rows, depth)
    except derates.DerateError as err:
        raise error(f"{cell} {err}") from None


def known_prefixes(build, keys):
    """Key prefixes of every arc of the cells that the pending keys name, from the logic step's results."""
    prefixes = set()
    for cell in sorted({key.split("/")[0] for key in keys}):
        path = build / "logic" / f"{cell}.json"
        if path.exists():
            prefixes |= {derates.arc_prefix(cell, montecarlo.arc_key(arc))
                         for arc in json.loads(path.read_text())["arcs"]}
    return prefixes


def sample_pairs(cell, rows, other, depth, error):
    """{(arc, edge): (main run delays, other run delays)} at one depth. Each arc and edge must be in both."""
    try:
        main = derates.run_delays(rows, "main", montecarlo.DEPTHS)
        found = derates.run_delays(rows, other, depth)
    except derates.DerateError as err:
        raise error(f"{cell} {err}") from None
    if set(main) != set(found):
        raise error(f"{cell}: the main run holds {sorted(main)} and the {other} run {sorted(found)}")
    return {key: (main[key][depth], found[key][depth]) for key in sorted(main)}


def compared(row):
    """Difference and bound of a check row as the tables print them."""
    if row["difference"] is None:
        return "-", "-"
    return f"{row['difference']:+.5f}", f"{row['bound']:.5f}"


def verdict_text(row):
    error = f": {row['error']}" if "error" in row else ""
    return row["verdict"] + error + (f" ({row['note']})" if row["note"] else "")


def ci_arcs(config):
    """(cell, pin, output, side state, kind) of every arc in the CI sample."""
    return {_arc_tuple(*montecarlo.parse_arc_key(key)) for key in config.get("ci", {}).get("montecarlo_arcs", [])}


def _arc_tuple(cell, pin, output, state, kind):
    return cell, pin, output, tuple(sorted(state.items())), kind


def in_ci(cell, arc, ci):
    pin, output, when, kind = montecarlo.split_key(arc)
    return _arc_tuple(cell, pin, output, montecarlo.parse_when(when), kind) in ci


def verdict(passed, listed, ci):
    """The row's verdict and whether it fails the run. A listed miss passes outside the CI sample only."""
    if passed:
        return ("passes, remove its pending row", True) if listed else ("pass", False)
    if listed and ci:
        return "FAIL: a CI sample arc may not stand in the pending list", True
    return ("listed miss", False) if listed else ("FAIL", True)


def written_values(path, reader, held):
    """The table of a side file, or none for a cell held back by a pending row, whose file must be absent.

    Returns (table, failure)."""
    if held:
        return {}, (f"{path}: written, though a pending row holds the cell back" if path.exists() else None)
    return reader(path)["arcs"], None


def written_value(label, table, key, held, recomputed):
    """The written value of an arc, or for a held-back cell the recomputed one. Returns (value, note, failure)."""
    if held:
        return recomputed, "held back", None
    if key not in table:
        return recomputed, "not written", f"{label}: not written"
    return table[key], "", None


def kurtosis_limits(counts, build, label):
    """The outlier limit for each set size of the run, printed. Returns the limits and their record for the
    check's result."""
    limits = derates.kurtosis_limits(dict(counts), build / "qa")
    sizes = " and ".join(f"{limit:.2f} for the {counts[size]} sets of {size} samples"
                         for size, limit in limits.items())
    print(f"{label}: kurtosis limit {sizes}, so that clean sets of skewness {derates.LIMIT_SKEWNESS:g} fail at "
          f"most {100 * derates.FALSE_FAILURE:g} % of runs of {sum(counts.values())} sets", flush=True)
    return limits, {str(size): {"sets": counts[size], "limit": limit} for size, limit in limits.items()}


def class_figures(plans, k, other, error):
    """One kurtosis per arc class and run over the plans' sets, and the bound as a share of the compared
    figure at that kurtosis: counts, both kurtoses, k and the share."""
    figures = {}
    for name in CLASSES:
        members = [plan for plan in plans if plan["class"] == name]
        if not members:
            continue
        counts = {(plan["main"]["n"], plan[other]["n"]) for plan in members}
        if len(counts) != 1:
            raise error(f"the {name} arcs hold different sample counts {sorted(counts)}")
        main_count, other_count = counts.pop()
        kurtosis = [derates.class_kurtosis([plan[run] for plan in members]) for run in ("main", other)]
        share = k * math.hypot(derates.relative_sigma_error(kurtosis[0], main_count),
                               derates.relative_sigma_error(kurtosis[1], other_count))
        figures[name] = {"arcs": len(members), "main_samples": main_count, f"{other}_samples": other_count,
                         "kurtosis": kurtosis, "k": k, "share": share}
    return figures


def print_figures(figures, other, bound):
    print(f"| class | arcs and edges | main samples | {other} samples | kurtosis main / {other} | k | {bound} |")
    print("|---|---|---|---|---|---|---|")
    for name, figure in figures.items():
        print(f"| {name} | {figure['arcs']} | {figure['main_samples']} | {figure[f'{other}_samples']} | "
              f"{figure['kurtosis'][0]:.2f} / {figure['kurtosis'][1]:.2f} | {figure['k']:.3f} | "
              f"{100 * figure['share']:.1f} % |", flush=True)


def failure_text(row):
    if row.get("difference") is None:
        return f"{row['what']}: {row['verdict']}: {row.get('error', 'not compared')}"
    return (f"{row['what']}: {row['verdict']}, difference {row['difference']:+.5f} "
            f"{'outside' if not row['passed'] else 'inside'} the bound {row['bound']:.5f}")


def mark(row, plan, other, key, own, ci, failures):
    """The row named after its plan, with its verdict; a failing verdict joins the failures."""
    row.update(cell=plan["cell"], arc=plan["arc"], edge=plan["edge"], what=plan["what"], note=plan["note"],
               key=key, main=plan["main"], **{"class": plan["class"], other: plan[other]})
    row["verdict"], fails = verdict(row["passed"], key in own, in_ci(plan["cell"], plan["arc"], ci))
    if fails:
        failures.append(failure_text(row))
    return row


def finish(label, out, result, failures, summary):
    """The result written to out, the failures printed, and the check's verdict."""
    out.parent.mkdir(parents=True, exist_ok=True)
    result["rows"] = [{key: value for key, value in row.items() if key != "what"} for row in result["rows"]]
    out.write_text(json.dumps(result, indent=1))
    for line in failures:
        print(f"{label}: {line}", flush=True)
    if failures:
        print(f"{label}: FAILED, {len(failures)} findings over {result['comparisons']} comparisons", flush=True)
        return False
    print(f"{label}: {summary}", flush=True)
    return True
