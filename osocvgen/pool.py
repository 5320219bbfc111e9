# Simulation job pool

import hashlib
import json
import os
import re
import resource
import subprocess
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from joblib import Parallel, delayed

from . import config as cfg

RUNS = cfg.ROOT / "build" / "runs"
CACHE = cfg.ROOT / "build" / "cache"
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\n"
RESULT = re.compile(r"^OSOC\s+(\S+)\s+(.*)$")
TROUBLE = re.compile(r"error|failed|no such vector|singular matrix|timestep too small|"
                     r"unknown subckt|could not find|not found|aborted", re.I)


class SimError(Exception):
    pass


@dataclass
class Job:
    """One ngspice deck. Its measures print as 'OSOC label name=value ...' lines."""
    name: str
    deck: str
    includes: list = field(default_factory=list)
    expect: list = field(default_factory=list)
    points: int = 1


@lru_cache(maxsize=1)
def ngspice_version():
    try:
        out = subprocess.run(["ngspice", "--version"], capture_output=True, text=True, check=False)
    except FileNotFoundError:
        raise SimError("ngspice is not installed") from None
    match = re.search(r"ngspice-\S+", out.stdout)
    if not match:
        raise SimError(f"cannot read the ngspice version from: {out.stdout.strip()!r}")
    return match.group(0)


def run_path(path):
    """A path as a deck in any worker folder sees it, so that decks do not name the checkout."""
    return os.path.relpath(Path(path).resolve(), RUNS / "worker")


def cache_key(job):
    digest = hashlib.sha256()
    digest.update(job.deck.encode())
    for include in job.includes:
        path = Path(include)
        if not path.exists():
            raise SimError(f"{job.name}: included file {path} not found")
        digest.update(path.read_bytes())
    digest.update(SPICEINIT.encode())
    digest.update(ngspice_version().encode())
    return digest.hexdigest()


def parse_output(name, text, expect):
    """Collect the OSOC lines. Any ngspice complaint or a missing label fails the deck."""
    results = {}
    point = ""
    for line in text.splitlines():
        if line.startswith("OSOC-AT "):
            point = " at " + line[len("OSOC-AT "):].strip()
            continue
        if TROUBLE.search(line) and not line.startswith("OSOC"):
            raise SimError(f"{name}{point}: ngspice reported: {line.strip()}")
        match = RESULT.match(line.strip())
        if not match:
            continue
        label, rest = match.groups()
        values = {}
        for item in rest.split():
            if "=" not in item:
                raise SimError(f"{name}: unparsed result {item!r} at {label}")
            key, value = item.split("=", 1)
            try:
                number = float(value)
            except ValueError:
                raise SimError(f"{name}: measure {key} at {label} did not give a number ({value!r})") from None
            if number != number or number in (float("inf"), float("-inf")):
                raise SimError(f"{name}: measure {key} at {label} is not finite")
            values[key] = number
        results[label] = values
    missing = [label for label in expect if label not in results]
    if missing:
        raise SimError(f"{name}: no result for {', '.join(missing[:5])}"
                       + (f" and {len(missing) - 5} more" if len(missing) > 5 else ""))
    return results


def cache_file(job, key=None):
    key = key or cache_key(job)
    return CACHE / key[:2] / f"{key}.json"


def write_atomic(path, text):
    """A cache file written whole and then moved into place, under a name of this process's own."""
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(f"{path.name}.{os.getpid()}.tmp")
    partial.write_text(text)
    partial.replace(path)


def run_one(job, use_cache=True):
    """A job's measures, from the cache or from a fresh ngspice run."""
    return _measure(job, use_cache, cache_file(job))[0]


def _measure(job, use_cache, cached):
    """A job's measures and whether ngspice ran for them, with its cache file given."""
    if use_cache and cached.exists():
        return json.loads(cached.read_text()), False
    folder = RUNS / f"worker-{os.getpid()}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / "deck.sp"
    deck.write_text(job.deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    proc = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, env=env, check=False)
    text = proc.stdout
    (folder / "last.log").write_text(text)
    if proc.returncode != 0:
        tail = [line for line in text.splitlines() if TROUBLE.search(line)][:3]
        raise SimError(f"{job.name}: ngspice exited with {proc.returncode}: {'; '.join(tail)}")
    results = parse_output(job.name, text, job.expect)
    write_atomic(cached, json.dumps(results))
    return results, True


def cpu_file(job, key=None):
    """The CPU seconds of a cached deck's run sit beside its measures."""
    return cache_file(job, key).with_suffix(".cpu")


def stored_cpu(job, key=None):
    """CPU seconds of the run that filled a deck's cache entry, or None where none were stored or the file
    does not hold a time (a run stopped while writing it)."""
    path = cpu_file(job, key)
    try:
        seconds = float(path.read_text())
    except (FileNotFoundError, ValueError):
        return None
    return seconds if seconds > 0.0 else None


def _run_counted(job, use_cache, key=None):
    """A job's measures and the CPU seconds its ngspice run took (0 from the cache)."""
    # key before the clock starts, because it asks the version
    cached = cache_file(job, key)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result, simulated = _measure(job, use_cache, cached)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if not simulated:
        return result, 0.0
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    write_atomic(cached.with_suffix(".cpu"), repr(seconds))
    return result, seconds


def worker_count(config=None):
    """Workers for the pool: [pool] workers of the configuration, or else one per core that this
    process may run on, which under taskset is fewer than the machine has."""
    configured = (config if config is not None else cfg.load()).get("pool", {}).get("workers", 0)
    if not isinstance(configured, int) or isinstance(configured, bool) or configured < 0:
        raise SimError(f"[pool] workers must be a whole number of 0 or more, not {configured!r}")
    return configured or len(os.sched_getaffinity(0))


def run_jobs(jobs, workers=None, progress=None, use_cache=True, keys=None):
    """Run every job, in order of the list, on one worker per core. keys, where given, are the jobs' cache keys."""
    workers = workers or worker_count()
    label = progress or "jobs"
    results = []
    total = sum(job.points for job in jobs)
    points = 0

    # name the decks that the cache holds, so that a log shows what was simulated
    keys = keys or [cache_key(job) for job in jobs]
    if len(keys) != len(jobs):
        raise SimError(f"{len(keys)} cache keys for {len(jobs)} jobs")
    cached = [use_cache and cache_file(job, key).exists() for job, key in zip(jobs, keys)]

    # fresh decks one at a time per worker, cached ones read here
    fresh = [index for index, hit in enumerate(cached) if not hit]
    ran = iter(())
    if fresh:
        runner = Parallel(n_jobs=min(workers, len(fresh)), return_as="generator", batch_size=1)
        ran = runner(delayed(_run_counted)(jobs[index], use_cache, keys[index]) for index in fresh)
    cpu, spent = 0.0, []
    for job, key, hit in zip(jobs, keys, cached):
        result, seconds = (json.loads(cache_file(job, key).read_text()), 0.0) if hit else next(ran)
        cpu += seconds
        spent.append(seconds)
        source = "cache" if hit else "simulated"
        results.append(result)
        points += job.points
        print(f"  {label}: {len(results)}/{len(jobs)} decks, {points}/{total} points done ({job.name}, {source})",
              flush=True)
    print(f"  {label}: {len(jobs) - sum(cached)} decks simulated, {sum(cached)} from the cache, "
          f"{cpu:.1f} CPU-s in ngspice", flush=True)
    # CPU time of the cached decks as their own runs took it
    earlier = [stored_cpu(job, key) if from_cache else None for job, key, from_cache in zip(jobs, keys, cached)]
    run_jobs.cpu_seconds = cpu
    run_jobs.job_seconds = spent
    run_jobs.cached = sum(cached)
    run_jobs.stored_seconds = earlier
    run_jobs.from_cache = cached
    return results
