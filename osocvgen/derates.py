# Derates and sampling errors

import hashlib
import json
import math
import os
from collections import Counter
from concurrent.futures import ThreadPoolExecutor

import numpy as np
from scipy.optimize import brentq
from scipy.stats import norm

from .montecarlo import DEPTHS, OTHER, arc_name, composed, read_samples, split_key
from .pending import check_file

SIGMAS = 3.0
# kurtosis in the sigma error is capped here
KURTOSIS_CAP = 4.0
FALSE_FAILURE = 0.01

# outlier limit from clean lognormal sets as skewed as the stored ones, simulated in chunks from one seed
LIMIT_SKEWNESS = 0.4
LIMIT_SETS = 500_000
LIMIT_CHUNK = 10_000
LIMIT_SEED = 20261224
# half of the simulated sets carry one sample moved this many log sigmas up (see simulated_limit)
LIMIT_SHIFT = 4.5
LIMIT_SHARE = 0.5
_limits = {}


class DerateError(Exception):
    pass


def moments(delays, what):
    """Count, mean, sigma (n - 1), skewness and kurtosis (normal: 0 and 3) of one set of delays."""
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
    skewness = float(np.mean(central ** 3)) / second ** 1.5
    return {"n": int(len(values)), "mean": mean, "sigma": sigma, "skewness": skewness, "kurtosis": kurtosis}


def late(stats):
    return (stats["mean"] + SIGMAS * stats["sigma"]) / stats["mean"]


def early(stats):
    return (stats["mean"] - SIGMAS * stats["sigma"]) / stats["mean"]


def coefficient(stats):
    return stats["sigma"] / stats["mean"]


def mean_error(stats):
    return stats["sigma"] / math.sqrt(stats["n"])


def check_kurtosis(stats, limits, what=""):
    """A set whose own kurtosis passes the run's limit for its size holds outliers and fails."""
    limit = limits.get(stats["n"])
    if limit is None:
        raise DerateError(f"{what}: no kurtosis limit was set for sets of {stats['n']} samples")
    if stats["kurtosis"] > limit:
        raise DerateError(f"{what}: kurtosis {stats['kurtosis']:.2f} exceeds the limit {limit:.2f} for sets of "
                          f"{stats['n']}, so the samples hold outliers that must be explained before sigma is "
                          f"compared")


def relative_sigma_error(kurtosis, count):
    """Sampling error of sigma over sigma at this count, with the kurtosis capped."""
    return math.sqrt((min(kurtosis, KURTOSIS_CAP) - 1.0) / (4.0 * count))


def sigma_error(stats, kurtosis=None):
    """Sampling error of sigma at the set's kurtosis or a class's, capped."""
    kurtosis = stats["kurtosis"] if kurtosis is None else kurtosis
    return stats["sigma"] * relative_sigma_error(kurtosis, stats["n"])


def class_kurtosis(sets):
    """One kurtosis for a class of arcs: the greatest of its sample sets, capped."""
    if not sets:
        raise DerateError("no sample set to take a class kurtosis over")
    return min(max(stats["kurtosis"] for stats in sets), KURTOSIS_CAP)


def coefficient_bound(first, second, k, kurtosis):
    """k times the root sum of both sets' sampling errors of sigma / mean, at the given kurtosis of each."""
    errors = [coefficient(stats) * relative_sigma_error(value, stats["n"])
              for stats, value in zip((first, second), kurtosis)]
    return k * math.hypot(*errors)


def derate_error(stats, what="", kurtosis=None):
    """Sampling error of (mean +- 3 sigma) / mean to first order, at the set's kurtosis or a class's, capped.

    With v = sigma / mean, var = 9 v^2 ((K - 1) / 4n + v^2 / n - skewness v / n), from the variances of the
    sample sigma and mean and their covariance."""
    ratio, count = coefficient(stats), stats["n"]
    kurtosis = stats["kurtosis"] if kurtosis is None else kurtosis
    share = ((min(kurtosis, KURTOSIS_CAP) - 1.0) / (4.0 * count) + ratio ** 2 / count
             - stats["skewness"] * ratio / count)
    if not share > 0.0:
        raise DerateError(f"{what}: the sampling error of the derate is not positive (skewness "
                          f"{stats['skewness']:.2f}, sigma / mean {ratio:.4f})")
    return SIGMAS * ratio * math.sqrt(share)


def multiplier(comparisons):
    """k that keeps the chance of any false failure over the comparisons at 1 %."""
    if not isinstance(comparisons, int) or comparisons < 1:
        raise DerateError(f"the number of comparisons must be a whole number of 1 or more, not {comparisons!r}")
    return float(norm.isf(FALSE_FAILURE / (2.0 * comparisons)))


def compare(first, second, k, kurtosis):
    """Mean and sigma of two sample sets against k times their combined sampling errors, the sigma errors at
    the given kurtosis of each set's class."""
    rows = []
    errors = {"mean": (mean_error(first), mean_error(second)),
              "sigma": (sigma_error(first, kurtosis[0]), sigma_error(second, kurtosis[1]))}
    for name, pair in errors.items():
        bound = k * math.hypot(*pair)
        difference = first[name] - second[name]
        rows.append({"figure": name, "first": first[name], "second": second[name], "difference": difference,
                     "bound": bound, "passes": abs(difference) <= bound})
    return rows


def whole(value):
    return isinstance(value, int) and not isinstance(value, bool)


def log_sigma(skewness):
    """Sigma of the log of a lognormal delay of this skewness, from (e^v + 2) sqrt(e^v - 1) = skewness."""
    if not 0.0 < skewness < 6.0:
        raise DerateError(f"a lognormal skewness of {skewness!r} is outside 0 to 6")
    return math.sqrt(brentq(lambda v: (math.exp(v) + 2.0) * math.sqrt(math.expm1(v)) - skewness, 1e-12, 1.0))


def simulated_limit(size, exceedance, skewness=LIMIT_SKEWNESS, sets=LIMIT_SETS, seed=LIMIT_SEED):
    """The kurtosis (m4 / m2^2, as moments takes it) that clean lognormal sets of this size and skewness pass
    with the given chance.

    So rare a kurtosis comes from one far sample, which plain draws seldom hold: from 2,000,000 plain sets the
    limit for sets of 100 in a run of 600 sets moved by 0.3 between seeds. Half of the simulated sets therefore
    get one sample moved LIMIT_SHIFT log sigmas up, and each set is weighted by its density among clean sets
    over its density as drawn. The estimate stays unbiased, and from 500,000 sets it moved by 0.035."""
    if not 0.0 < exceedance < 1.0:
        raise DerateError(f"a chance of {exceedance!r} to pass the kurtosis limit is outside 0 to 1")
    width = log_sigma(skewness)
    streams = np.random.SeedSequence(seed).spawn(-(-sets // LIMIT_CHUNK))
    counts = [min(LIMIT_CHUNK, sets - start) for start in range(0, sets, LIMIT_CHUNK)]
    with ThreadPoolExecutor(max(1, len(os.sched_getaffinity(0)))) as threads:
        chunks = list(threads.map(lambda stream, count: _chunk(stream, count, size, width), streams, counts))

    # the least kurtosis that the weighted share above it keeps within the chance
    kurtosis, weights = (np.concatenate(parts) for parts in zip(*chunks))
    order = np.argsort(kurtosis)[::-1]
    index = int(np.searchsorted(np.cumsum(weights[order]) / sets, exceedance))
    if index == 0 or index >= sets:
        raise DerateError(f"{sets} simulated sets of {size} cannot resolve a chance of {exceedance:.3g}")
    return float(kurtosis[order][index])


def _chunk(stream, count, size, width):
    """Kurtosis and weight of each of count simulated sets."""
    rng = np.random.default_rng(stream)
    draws = rng.standard_normal((count, size))

    # move one sample of the chosen sets and weight every set
    moved = np.flatnonzero(rng.random(count) < LIMIT_SHARE)
    draws[moved, rng.integers(0, size, moved.size)] += LIMIT_SHIFT
    ratio = np.exp(LIMIT_SHIFT * draws - LIMIT_SHIFT ** 2 / 2.0).mean(axis=1)
    weights = 1.0 / (1.0 - LIMIT_SHARE + LIMIT_SHARE * ratio)

    # biased sample kurtosis of each set
    values = np.exp(width * draws)
    values -= values.mean(axis=1, keepdims=True)
    np.square(values, out=values)
    second = values.mean(axis=1)
    np.square(values, out=values)
    return values.mean(axis=1) / second ** 2, weights


def kurtosis_limits(counts, cache=None):
    """{size: limit} for a run that judges counts[size] sample sets of each size. Each set passes its limit by
    chance with 1 % over the run's number of sets, so that clean sets of skewness LIMIT_SKEWNESS fail at most
    1 % of runs. Each limit is kept in a file under cache, named by its inputs."""
    if not isinstance(counts, dict) or not counts:
        raise DerateError(f"no count of sample sets to set a kurtosis limit for: {counts!r}")
    for size, number in counts.items():
        if not whole(size) or size < 4:
            raise DerateError(f"a sample set size must be a whole number of 4 or more, not {size!r}")
        if not whole(number) or number < 1:
            raise DerateError(f"the number of sets of {size} must be a whole number of 1 or more, not {number!r}")
    total = sum(counts.values())
    return {size: _limit(size, total, cache) for size in sorted(counts)}


def _limit(size, total, cache):
    inputs = {"size": size, "run_sets": total, "false_failure": FALSE_FAILURE, "skewness": LIMIT_SKEWNESS,
              "sets": LIMIT_SETS, "chunk": LIMIT_CHUNK, "seed": LIMIT_SEED, "shift": LIMIT_SHIFT,
              "share": LIMIT_SHARE}
    key = json.dumps(inputs, sort_keys=True)
    if key in _limits:
        return _limits[key]
    path = None
    if cache is not None:
        path = cache / f"kurtosis_limit_{size}_{total}_{hashlib.sha256(key.encode()).hexdigest()[:12]}.json"
    if path is not None and path.exists():
        try:
            stored = json.loads(path.read_text())
            limit = stored["limit"] if stored["inputs"] == inputs else None
        except (json.JSONDecodeError, KeyError, TypeError):
            limit = None
        if not isinstance(limit, float) or not math.isfinite(limit):
            raise DerateError(f"{path} holds no kurtosis limit of these inputs; remove it")
    else:
        limit = simulated_limit(size, FALSE_FAILURE / total)
        if path is not None:
            # written whole, then moved into place
            path.parent.mkdir(parents=True, exist_ok=True)
            partial = path.with_name(f"{path.name}.{os.getpid()}.tmp")
            partial.write_text(json.dumps({"inputs": inputs, "limit": limit}, indent=1))
            os.replace(partial, path)
    _limits[key] = limit
    return limit


def set_sizes(rows, depth):
    """{size: count} of the sample sets of one samples file that the variation checks judge. A plain arc and
    edge has the main run's depth-1, stage-3 and depth-`depth` sets, the sigma run's set and the replay's
    depth-`depth` set. A composed arc has no stage 3."""
    runs = {"main": run_delays(rows, "main", DEPTHS), "sigma": run_delays(rows, "sigma", 1),
            "replay": run_delays(rows, "replay", depth)}
    keys = set().union(*runs.values())
    sizes = Counter()
    for arc, edge in sorted(keys):
        missing = [run for run, tables in runs.items() if (arc, edge) not in tables]
        if missing:
            raise DerateError(f"{arc} {edge}: the samples hold no {' or '.join(missing)} run")
        main = runs["main"][(arc, edge)]
        sets = [main[1], main[depth], runs["sigma"][(arc, edge)][1], runs["replay"][(arc, edge)][depth]]
        if not composed(arc):
            sets.append(stage_delays(main, 3))
        sizes.update(len(delays) for delays in sets)
    return dict(sizes)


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


def run_delays(rows, run, depths):
    """{(arc, edge): {depth: delays}} of one run at depths 1 to depths, a composed arc's summed from its stages."""
    tables = {}
    for (arc, edge), by_depth in sorted(delays_by_arc(rows, run).items()):
        if composed(arc):
            if sorted(by_depth) != [1]:
                raise DerateError(f"{arc} {edge}: a composed arc stores depth 1 only, not {sorted(by_depth)}")
            by_depth = compose(by_depth[1], depths)
        elif sorted(by_depth) != list(range(1, depths + 1)):
            raise DerateError(f"{arc} {edge}: run {run} holds depths {sorted(by_depth)}, not 1 to {depths}")
        tables[(arc, edge)] = by_depth
    return tables


def arc_derates(cell, rows, depths=DEPTHS):
    """Late and early derate at depth 1 to depths and the POCV coefficient, per arc and edge."""
    try:
        tables = run_delays(rows, "main", depths)
    except DerateError as err:
        raise DerateError(f"{cell} {err}") from None
    if not tables:
        raise DerateError(f"{cell}: the samples hold no main run")
    arcs = {}
    for (arc, edge), by_depth in tables.items():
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


def miss_key(cell, arc, edge, corner, derate=None):
    """Pending key of one arc and edge of the sigma check, of one derate of the replay (derate late or early),
    or of one comparison of the depth-1 check (derate single or stage3)."""
    pin, output, when, kind = split_key(arc)
    parts = [cell, f"{pin}->{output}", when or "always"]
    if kind != "combinational":
        parts.append(kind.replace("three_state_", ""))
    parts += [edge] + ([derate] if derate else []) + [corner]
    return "/".join(parts)


def arc_prefix(cell, arc):
    """The part of an arc's pending keys ahead of the edge, with its closing slash."""
    pin, output, when, kind = split_key(arc)
    parts = [cell, f"{pin}->{output}", when or "always"]
    if kind != "combinational":
        parts.append(kind.replace("three_state_", ""))
    return "/".join(parts) + "/"


MISS_CHECKS = ("sigma_check", "derate_replay", "depth_one")


def listed_misses(pending, corner):
    """{check: {key: reason}} of the pending rows of the sigma check, the replay and the depth-1 check."""
    found = {check: {} for check in MISS_CHECKS}
    for key, reason in check_file(pending):
        parts = key.split(":")
        if parts[0] == "own" and len(parts) == 3 and parts[1] in found and parts[2].endswith(f"/{corner}"):
            found[parts[1]][parts[2]] = reason
    return found


def no_misses():
    return {check: {} for check in MISS_CHECKS}


def holding_rows(cell, arcs, corner, listed):
    """The pending keys own:CHECK:KEY that list a miss of the cell's arcs in the sigma check, the replay or the
    depth-1 check, whose single-stage deck the sigma check trusts, by arc."""
    suffixes = {"sigma_check": [None], "derate_replay": ["late", "early"], "depth_one": ["single", "stage3"]}
    found = {}
    for arc, edges in arcs.items():
        for check, names in suffixes.items():
            for suffix in names:
                for edge in edges:
                    key = miss_key(cell, arc, edge, corner, suffix)
                    if key in listed[check]:
                        found.setdefault(arc, []).append(f"own:{check}:{key}")
    return found


def left_out(cell, arcs, corner, listed):
    """Arcs of a cell that stand in the pending list as a miss, so that its side files are held back."""
    return set(holding_rows(cell, arcs, corner, listed))
