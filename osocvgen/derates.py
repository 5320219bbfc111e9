# Derates and sampling errors

import math

import numpy as np
from scipy.stats import norm

from .montecarlo import DEPTHS, OTHER, arc_name, composed, read_samples, split_key

SIGMAS = 3.0
# kurtosis in the sigma error is capped here, and a sample set past the limit fails
KURTOSIS_CAP = 4.0
KURTOSIS_LIMIT = 6.0
FALSE_FAILURE = 0.01


class DerateError(Exception):
    pass


def moments(delays, what):
    """Count, mean, sigma (n - 1) and kurtosis (normal: 3) of one set of delays."""
    values = np.asarray(delays, dtype=float)
    if values.ndim != 1 or len(values) < 4:
        raise DerateError(f"{what}: {values.size} samples are too few for a sigma and a kurtosis")
    if not np.all(np.isfinite(values)):
        raise DerateError(f"{what}: a sample is not finite")
    mean = float(values.mean())
    if not mean > 0.0:
        raise DerateError(f"{what}: the mean delay {mean:g} is not positive, so no ratio is taken of it")
    sigma = float(values.std(ddof=1))
    central = values - mean
    second = float(np.mean(central ** 2))
    if not second > 0.0:
        raise DerateError(f"{what}: the samples do not vary")
    kurtosis = float(np.mean(central ** 4)) / second ** 2
    return {"n": int(len(values)), "mean": mean, "sigma": sigma, "kurtosis": kurtosis}


def late(stats):
    return (stats["mean"] + SIGMAS * stats["sigma"]) / stats["mean"]


def early(stats):
    return (stats["mean"] - SIGMAS * stats["sigma"]) / stats["mean"]


def coefficient(stats):
    return stats["sigma"] / stats["mean"]


def mean_error(stats):
    return stats["sigma"] / math.sqrt(stats["n"])


def sigma_error(stats, what=""):
    """Sampling error of sigma, with the kurtosis capped. Past the limit the set fails."""
    if stats["kurtosis"] > KURTOSIS_LIMIT:
        raise DerateError(f"{what}: kurtosis {stats['kurtosis']:.2f} exceeds {KURTOSIS_LIMIT:g}, so the "
                          f"samples hold outliers that must be explained before sigma is compared")
    kurtosis = min(stats["kurtosis"], KURTOSIS_CAP)
    return stats["sigma"] * math.sqrt((kurtosis - 1.0) / (4.0 * stats["n"]))


def multiplier(comparisons):
    """k that keeps the chance of any false failure over the comparisons at 1 %."""
    if not isinstance(comparisons, int) or comparisons < 1:
        raise DerateError(f"the number of comparisons must be a whole number of 1 or more, not {comparisons!r}")
    return float(norm.isf(FALSE_FAILURE / (2.0 * comparisons)))


def compare(first, second, k, what=""):
    """Mean and sigma of two sample sets against k times their combined sampling errors."""
    rows = []
    for name, error in (("mean", mean_error), ("sigma", lambda s: sigma_error(s, what))):
        bound = k * math.hypot(error(first), error(second))
        difference = first[name] - second[name]
        rows.append({"figure": name, "first": first[name], "second": second[name], "difference": difference,
                     "bound": bound, "passes": abs(difference) <= bound})
    return rows


def delays_by_arc(rows, run):
    """{(arc, edge): {depth: [delay, ...]}} of one run, in seed order, with every seed at every depth."""
    found = {}
    for row in rows:
        if row["run"] != run:
            continue
        found.setdefault((row["arc"], row["edge"]), {}).setdefault(row["depth"], []).append(
            (row["seed"], row["delay"]))
    tables = {}
    for key, depths in found.items():
        seed_sets = {depth: sorted(seed for seed, _ in values) for depth, values in depths.items()}
        first = next(iter(seed_sets.values()))
        if any(seeds != first for seeds in seed_sets.values()) or len(set(first)) != len(first):
            raise DerateError(f"{key[0]} {key[1]}: run {run} does not hold each seed once at every depth")
        tables[key] = {depth: [delay for _, delay in sorted(values)] for depth, values in sorted(depths.items())}
    return tables


def stage_delays(by_depth, stage):
    """Each sample's delay of one measured stage: depth stage less depth stage - 1."""
    if stage == 1:
        return list(by_depth[1])
    return [last - before for before, last in zip(by_depth[stage - 1], by_depth[stage])]


def compose(delays, depths=DEPTHS):
    """Depth n of sample i as the sum of single-stage samples i n to i n + n - 1, so that no stage sample
    serves twice within a depth. The run holds depths times the composed sample count."""
    if len(delays) < depths or len(delays) % depths:
        raise DerateError(f"{len(delays)} single-stage samples are not a whole number of sets of {depths}")
    count = len(delays) // depths
    return {depth: [sum(delays[index * depth:(index + 1) * depth]) for index in range(count)]
            for depth in range(1, depths + 1)}


def arc_derates(cell, rows, depths=DEPTHS):
    """Late and early derate at depth 1 to depths and the POCV coefficient, per arc and edge."""
    tables = delays_by_arc(rows, "main")
    if not tables:
        raise DerateError(f"{cell}: the samples hold no main run")
    arcs = {}
    for (arc, edge), by_depth in sorted(tables.items()):
        if composed(arc):
            if sorted(by_depth) != [1]:
                raise DerateError(f"{cell} {arc} {edge}: a composed arc stores depth 1 only, not {sorted(by_depth)}")
            by_depth = compose(by_depth[1], depths)
        elif sorted(by_depth) != list(range(1, depths + 1)):
            raise DerateError(f"{cell} {arc} {edge}: depths {sorted(by_depth)} are not 1 to {depths}")
        stats = [moments(by_depth[depth], f"{cell} {arc} {edge} depth {depth}") for depth in range(1, depths + 1)]
        seeds = _seeds(rows, arc, edge)
        arcs.setdefault(arc, {})[edge] = {
            "late": [late(s) for s in stats], "early": [early(s) for s in stats],
            "coefficient": coefficient(stats[0]), "mean": [s["mean"] for s in stats],
            "sigma": [s["sigma"] for s in stats], "samples": stats[0]["n"], "seeds": [min(seeds), max(seeds)]}
    for arc, edges in arcs.items():
        if not composed(arc) and sorted(edges) != sorted(OTHER):
            raise DerateError(f"{cell} {arc}: the samples hold edges {sorted(edges)}, not rise and fall")
        if composed(arc) and len(edges) != 1:
            raise DerateError(f"{cell} {arc}: a three-state arc holds edges {sorted(edges)}, not one")
    return arcs


def _seeds(rows, arc, edge):
    return {row["seed"] for row in rows if row["run"] == "main" and row["arc"] == arc and row["edge"] == edge}


def cell_derates(arcs):
    """The cell-level table: greatest late, least early and greatest coefficient over the arcs."""
    if not arcs:
        raise DerateError("no arc to take the cell-level table over")
    cell = {}
    for edge in ("rise", "fall"):
        tables = [edges[edge] for edges in arcs.values() if edge in edges]
        if not tables:
            raise DerateError(f"no arc has a {edge} table to take the cell-level table over")
        cell[edge] = {
            "late": [max(values) for values in zip(*(t["late"] for t in tables))],
            "early": [min(values) for values in zip(*(t["early"] for t in tables))],
            "coefficient": max(t["coefficient"] for t in tables)}
    return cell


def derates_from_file(path, cell):
    rows = read_samples(path)
    others = {row["cell"] for row in rows} - {cell}
    if others:
        raise DerateError(f"{path} holds samples of other cells: {', '.join(sorted(others))}")
    return rows, arc_derates(cell, rows)


def describe(arc_key):
    """The arc as the side files name it; a three-state arc is marked composed."""
    pin, output, when, kind = split_key(arc_key)
    name = arc_name({"pin": pin, "output": output, "when": when, "type": kind})
    return name if kind == "combinational" else name + " composed"
