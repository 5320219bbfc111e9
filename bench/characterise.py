# Characterisation benchmark

import contextlib
import functools
import json
import os
import resource
import shutil
import statistics
import subprocess
import sys
import tempfile
import time
from pathlib import Path
from unittest import mock

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import joblib
from joblib.externals.loky import reusable_executor

from osocvgen import __main__ as flow
from osocvgen import config as cfg
from osocvgen import kit, logic, montecarlo, netlist, nominal, pool
from osocvgen.writers import liberty

CORNER = "tt"
CELLS = cfg.load()["library"]["cells"]
LOAD_CELL = "sky130_fd_sc_hd__clkinv_8"
LOAD_RUNS = 3
FAILURES = (cfg.ConfigError, kit.KitError, netlist.NetlistError, logic.LogicError, nominal.NominalError, pool.SimError,
            liberty.WriterError, montecarlo.MonteCarloError)


class BenchError(Exception):
    pass


def machine():
    for line in Path("/proc/cpuinfo").read_text().splitlines():
        if line.startswith("model name"):
            return line.split(":", 1)[1].strip()
    raise BenchError("/proc/cpuinfo names no CPU model")


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=cfg.ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        status = subprocess.run(["git", "status", "--porcelain"], cwd=cfg.ROOT, capture_output=True,
                                text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError) as err:
        raise BenchError(f"cannot read the git commit: {err}") from None
    return head, len(status.splitlines())


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def peak_mib():
    # Linux carries a process's high-water mark across exec, so a child started from a Python
    # process reports at least that process's size. The child figure is a floor set by Python.
    own = resource.getrusage(resource.RUSAGE_SELF).ru_maxrss / 1024.0
    children = resource.getrusage(resource.RUSAGE_CHILDREN).ru_maxrss / 1024.0
    return own, children


def reap_workers():
    """Stop joblib's worker processes and wait for them."""
    # A worker's CPU time, and that of the ngspice runs it waited for, reaches RUSAGE_CHILDREN only
    # once the worker has exited and been waited for. joblib keeps its loky workers alive between
    # calls and offers no public call to stop them, so this uses the private loky executor.
    if not hasattr(reusable_executor, "_executor"):
        raise BenchError("joblib's loky module has no _executor, so its workers cannot be counted")
    executor = reusable_executor._executor
    if executor is not None:
        executor.shutdown(wait=True)


def point_pool(cache, runs):
    pool.CACHE, pool.RUNS = Path(cache), Path(runs)


class Meter:
    """CPU time, wall time, decks and points of each phase of one flow run."""

    def __init__(self, first):
        self.phases = []
        self.name = first
        self.decks = 0
        self.points = 0
        self.cpu = cpu_seconds()
        self.clock = time.perf_counter()

    def count(self, jobs):
        self.decks += len(jobs)
        self.points += sum(len(job.expect) // 2 for job in jobs if not job.name.endswith(" logic"))

    def split(self, following):
        reap_workers()
        cpu, clock = cpu_seconds(), time.perf_counter()
        phase = {"name": self.name, "decks": self.decks, "points": self.points,
                 "cpu": cpu - self.cpu, "wall": clock - self.clock}
        self.phases.append(phase)
        print(f"bench: {phase['name']} took {phase['cpu']:.1f} s CPU, {phase['wall']:.1f} s wall, "
              f"{phase['decks']} decks", flush=True)
        self.name, self.decks, self.points, self.cpu, self.clock = following, 0, 0, cpu, clock


def characterise(scratch):
    """Run the flow on CELLS from an empty cache and measure each phase."""
    build, cache, runs = scratch / "build", scratch / "cache", scratch / "runs"
    meter = Meter("kit and logic steps")
    run_jobs, characterise_cell, merge = pool.run_jobs, nominal.characterise, liberty.merge

    def counted_run_jobs(jobs, *args, **kwargs):
        meter.count(jobs)
        return run_jobs(jobs, *args, **kwargs)

    def marked_characterise(cell, *args, **kwargs):
        meter.split(cell)
        return characterise_cell(cell, *args, **kwargs)

    def marked_merge(*args, **kwargs):
        meter.split("merge")
        return merge(*args, **kwargs)

    # Fresh cache and run folders
    # pool.run_one reads pool.CACHE and pool.RUNS when it runs, but the loky workers import
    # osocvgen.pool anew and would keep build/cache. The parent's values serve the decks joblib runs
    # in-process, and a loky initializer sets the same values in every worker. The check below
    # demands one new entry in the fresh cache for every deck.
    with contextlib.ExitStack() as stack:
        stack.enter_context(mock.patch.object(flow, "BUILD", build))
        stack.enter_context(mock.patch.object(kit, "prepare", functools.partial(kit.prepare, kit_dir=build / "kit")))
        stack.enter_context(mock.patch.object(pool, "CACHE", cache))
        stack.enter_context(mock.patch.object(pool, "RUNS", runs))
        stack.enter_context(mock.patch.object(pool, "run_jobs", counted_run_jobs))
        stack.enter_context(mock.patch.object(nominal, "characterise", marked_characterise))
        stack.enter_context(mock.patch.object(liberty, "merge", marked_merge))
        stack.enter_context(joblib.parallel_config(backend="loky", initializer=point_pool,
                                                   initargs=(str(cache), str(runs))))
        print(f"bench: characterising {', '.join(CELLS)} at {CORNER} in {scratch.relative_to(cfg.ROOT)}",
              flush=True)
        flow.run(CORNER, CELLS)
        meter.split(None)

    # Cache bypass check
    decks = sum(phase["decks"] for phase in meter.phases)
    entries = len(list(cache.rglob("*.json")))
    workers = {path.name for path in runs.iterdir() if path.name.startswith("worker-")} - {f"worker-{os.getpid()}"}
    print(f"bench: {decks} decks ran, {entries} new cache entries, {len(workers)} worker run folders", flush=True)
    if entries != decks:
        raise BenchError(f"{decks} decks ran but the fresh cache holds {entries} entries, "
                         f"so some decks read or wrote another cache")
    return meter.phases, peak_mib()


def time_ngspice(folder, name):
    """Wall time of one ngspice run of folder/deck.sp."""
    env = dict(os.environ, OMP_NUM_THREADS="1")
    started = time.perf_counter()
    proc = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env=env, check=False)
    wall = time.perf_counter() - started
    text = proc.stdout + "\n" + proc.stderr
    (folder / "last.log").write_text(text)
    if proc.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {proc.returncode}, see {folder / 'last.log'}")
    pool.parse_output(name, text, ["p0r"])
    return wall


def load_times(scratch):
    """Median wall time of one small deck with the trimmed and with the whole model library."""
    build = scratch / "build"
    config = cfg.load()
    corner = cfg.corner_by_name(config, CORNER)
    prepared = kit.prepare(corner, CELLS, kit_dir=build / "kit")
    header = prepared["liberty"]["header"]
    cell_data = prepared["liberty"]["cells"][LOAD_CELL]
    netlist = prepared["netlists"][LOAD_CELL]
    models = prepared["models"][LOAD_CELL]
    arc = json.loads((build / "logic" / f"{LOAD_CELL}.json").read_text())["arcs"][0]
    grid = cell_data["grids"][arc["output"]]

    # Smallest grid point, so that the run time is mostly model loading
    plan = nominal.run_plan("p0r", grid["index_1"][0], grid["index_2"][0], header, corner.vdd, arc["sense"],
                            "rise")
    trimmed = logic.deck_env().get_template("arc.sp.j2").render(
        cell=LOAD_CELL, pin=arc["pin"], output=arc["output"], when=arc["when"], models=models,
        netlist=netlist, temp=corner.temp, ports=logic.signal_pins(cell_data, netlist)[0],
        supplies=logic.supplies(cell_data, header),
        sides={pin: bit * corner.vdd for pin, bit in arc["state"].items()}, options=logic.SIM_OPTIONS,
        runs=[plan])
    include = f'.include "{models}"'
    if trimmed.count(include) != 1:
        raise BenchError(f"the {LOAD_CELL} deck does not include {models} once")
    decks = {"trimmed": trimmed, "whole": trimmed.replace(include, kit.whole_models(corner.process))}

    folders = {}
    for name, deck in decks.items():
        folder = scratch / f"load-{name}"
        folder.mkdir()
        (folder / ".spiceinit").write_text(pool.SPICEINIT)
        (folder / "deck.sp").write_text(deck)
        folders[name] = folder

    # Interleaved runs
    times = {name: [] for name in decks}
    for number in range(1, LOAD_RUNS + 1):
        for name, folder in folders.items():
            wall = time_ngspice(folder, f"{LOAD_CELL} {name} models run {number}")
            times[name].append(wall)
            print(f"bench: {name} models run {number}/{LOAD_RUNS}: {wall:.3f} s wall", flush=True)
    sources = {"trimmed": Path(models).relative_to(scratch), "whole": kit.whole_models(corner.process)}
    return [{"name": name, "source": str(sources[name]), "times": times[name],
             "median": statistics.median(times[name])} for name in decks]


def chain_times(scratch):
    """CPU time of one chain sample of each CI arc, with the trimmed mismatch copy and the whole library."""
    build = scratch / "build"
    config = cfg.load()
    corner = cfg.corner_by_name(config, CORNER)
    section = f"{corner.process}_mm"
    settings = config["montecarlo"]
    seed = montecarlo.seeds(config, "main", 1)[0]
    keys = montecarlo.sample_arcs(config, "ci")
    cells = sorted({key.split(":")[0] for key in keys})
    prepared = kit.prepare(corner, cells, kit_dir=build / "kit", extracted=config["library"].get("extracted", []))
    header = prepared["liberty"]["header"]
    written = montecarlo.written_cells(build / "lib" / f"{corner.lib_name}.lib", cells)
    whole_library = cfg.pdk_root() / "libs.tech/combined/sky130.lib.spice"

    # Decks as the Monte Carlo step builds them
    decks = []
    for key in keys:
        cell, pin, output, state, kind = montecarlo.parse_arc_key(key)
        if kind != "combinational":
            raise BenchError(f"{key}: the benchmark times chains only, not {kind} stages")
        logic_result = json.loads((build / "logic" / f"{cell}.json").read_text())
        arc = montecarlo.find_arc(logic_result, pin, output, state, kind)
        netlist = prepared["netlists"][cell]
        models = kit.trim_models(section, {cell: netlist}, kit_dir=build / "kit")
        half = montecarlo.half_period(settings, written[cell], arc, header, montecarlo.DEPTHS + 4)
        trimmed, _ = montecarlo.chain_job(cell, arc, seed, header, corner, netlist, str(models),
                                          prepared["liberty"]["cells"][cell], settings, half=half)
        include = f'.include "{pool.run_path(models)}"'
        if trimmed.deck.count(include) != 1:
            raise BenchError(f"the {trimmed.name} deck does not include {models} once")
        whole = pool.Job(trimmed.name + " whole library", trimmed.deck.replace(include, kit.whole_models(section)),
                         [whole_library, netlist], trimmed.expect)
        decks.append({"key": key, "cell": cell, "arc": arc, "jobs": {"trimmed": trimmed, "whole": whole},
                      "source": str(models.relative_to(scratch))})

    # One deck at a time, each in one ngspice thread
    # The decks write their results to a cache in the scratch folder, which nothing reads.
    with mock.patch.object(pool, "CACHE", scratch / "chain-cache"):
        for deck in decks:
            results = {}
            for name, job in deck["jobs"].items():
                started = time.perf_counter()
                results[name], deck[name] = pool._run_counted(job, False)
                print(f"bench: chain {deck['key']} seed {seed}, {name} models: {deck[name]:.2f} CPU-s, "
                      f"{time.perf_counter() - started:.2f} s wall", flush=True)
            trimmed, whole = results["trimmed"], results["whole"]
            deck["difference"] = max(abs(trimmed[edge][depth] - whole[edge][depth]) / abs(whole[edge][depth])
                                     for edge in whole for depth in whole[edge] if depth.startswith("d"))
    return {"seed": seed, "section": section, "whole": kit.kit_name(whole_library), "decks": decks}


def table(headings, rows):
    widths = [max(len(str(row[i])) for row in [headings] + rows) for i in range(len(headings))]
    for row in [headings, ["-" * width for width in widths]] + rows:
        cells = [str(row[0]).ljust(widths[0])] + [str(value).rjust(width) for value, width in zip(row[1:], widths[1:])]
        print("  ".join(cells).rstrip())


def report(phases, memory, loads, chains):
    print()
    print(f"Characterisation of {len(CELLS)} cells at {CORNER}, empty cache")
    rows = [[phase["name"], phase["decks"], phase["points"], f"{phase['cpu']:.1f}", f"{phase['cpu'] / 60:.2f}",
             f"{phase['wall']:.1f}"] for phase in phases]
    cpu = sum(p["cpu"] for p in phases)
    rows.append(["total", sum(p["decks"] for p in phases), sum(p["points"] for p in phases),
                 f"{cpu:.1f}", f"{cpu / 60:.2f}", f"{sum(p['wall'] for p in phases):.1f}"])
    table(["Phase", "Decks", "Points", "CPU s", "CPU min", "Wall s"], rows)
    print(f"Peak memory: this process {memory[0]:.0f} MiB, largest child process {memory[1]:.0f} MiB")
    print("CPU is user plus system time of this process and all its children. The workers stop at each "
          "cell boundary, so a cell's figure includes starting them.")
    print("Each point is one slew and load with a rising and a falling input. A child's peak memory "
          "includes the Python process it was started from.")

    print()
    print(f"Model load, {LOAD_CELL} at one point with one transient, {LOAD_RUNS} runs each")
    table(["Models", "Median s", "Runs s", "Source"],
          [[load["name"], f"{load['median']:.3f}", " ".join(f"{t:.3f}" for t in load["times"]), load["source"]]
           for load in loads])

    print()
    print(f"Monte Carlo chain sample of each CI arc, seed {chains['seed']}, section {chains['section']}, "
          f"one ngspice thread, no cache")
    table(["Arc", "Trimmed CPU s", "Whole CPU s", "Delay difference %", "Trimmed source"],
          [[f"{kit.short_name(deck['cell'])} {montecarlo.arc_name(deck['arc'])}", f"{deck['trimmed']:.2f}",
            f"{deck['whole']:.2f}", f"{100 * deck['difference']:.2g}", deck["source"]] for deck in chains["decks"]])
    print(f"The whole library is {chains['whole']}. The difference is the largest of the chain's "
          f"{2 * montecarlo.DEPTHS} delays between the two runs.")


def describe():
    model = machine()
    head, changed = commit()
    print("Characterisation benchmark")
    print(f"machine: {model}, nproc {len(os.sched_getaffinity(0))}, os.cpu_count {os.cpu_count()}")
    print(f"ngspice: {pool.ngspice_version()}")
    print(f"commit: {head}, " + (f"dirty tree, {changed} changed paths" if changed else "clean tree"),
          flush=True)


def main():
    try:
        describe()
    except FAILURES + (BenchError,) as err:
        print(f"bench: error: {err}", file=sys.stderr)
        return 1

    (cfg.ROOT / "build").mkdir(exist_ok=True)
    scratch = Path(tempfile.mkdtemp(prefix="bench-", dir=cfg.ROOT / "build"))
    try:
        phases, memory = characterise(scratch)
        loads = load_times(scratch)
        chains = chain_times(scratch)
    except (*FAILURES, BenchError, OSError) as err:
        print(f"bench: error: {err}", file=sys.stderr)
        print(f"bench: kept {scratch.relative_to(cfg.ROOT)} for inspection", file=sys.stderr)
        return 1
    shutil.rmtree(scratch)
    report(phases, memory, loads, chains)
    return 0


if __name__ == "__main__":
    sys.exit(main())
