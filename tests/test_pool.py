# Job pool tests

import os
import re
import subprocess
import sys

import pytest

from osocvgen import config as cfg
from osocvgen import kit, nominal, pool

INVERTER = "sky130_fd_sc_hd__clkinv_8"
ARC = {"pin": "A", "output": "Y", "state": {}, "when": "", "sense": "negative_unate"}


@pytest.fixture(scope="module")
def arc_deck():
    config = cfg.load()
    corner = cfg.corner_by_name(config, "tt")
    data = kit.prepare(corner, config["library"]["cells"])
    cell_data = data["liberty"]["cells"][INVERTER]
    grid = cell_data["grids"]["Y"]
    point = (grid["index_1"][1], grid["index_2"][1])
    job, _ = nominal.arc_job(INVERTER, ARC, [point], data["liberty"]["header"], corner,
                             data["netlists"][INVERTER], data["models"][INVERTER], cell_data)
    return job


def run_broken(job, old, new):
    assert job.deck.count(old) >= 1, f"deck holds no {old!r}"
    broken = pool.Job(job.name, job.deck.replace(old, new), job.includes, job.expect)
    with pytest.raises(pool.SimError) as caught:
        pool.run_one(broken, use_cache=False)
    key = pool.cache_key(broken)
    assert not (pool.CACHE / key[:2] / f"{key}.json").exists(), "a failed run was cached"
    return str(caught.value)


def test_unreachable_target_fails_the_deck(arc_deck):
    print("pool: a delay target above the supply fails the deck")
    message = run_broken(arc_deck, "targ v(Y) val=9.000000e-01", "targ v(Y) val=2.500000e+00")
    assert INVERTER in message and "A->Y" in message and "delay" in message


def test_silent_output_fails_the_deck(arc_deck):
    print("pool: a delay measured on a node that never switches fails the deck")
    message = run_broken(arc_deck, "targ v(Y) val=9.000000e-01", "targ v(VPWR) val=9.000000e-01")
    assert INVERTER in message and "A->Y" in message and "delay" in message


def test_unaltered_deck_runs(arc_deck):
    print("pool: the unaltered deck gives every measure")
    result = pool.run_one(arc_deck, use_cache=False)
    assert sorted(result) == sorted(arc_deck.expect)
    assert all(result[label]["delay"] > 0.0 for label in arc_deck.expect)


def test_parse_output_reads_clean_lines():
    print("pool: clean OSOC lines parse")
    text = "OSOC p0r delay=1.5e-11 slew=7e-12\nOSOC p0f delay=1.8e-11 slew=8e-12\n"
    result = pool.parse_output("deck", text, ["p0r", "p0f"])
    assert result["p0f"] == {"delay": 1.8e-11, "slew": 8e-12}


@pytest.mark.parametrize("line, words", [
    ("OSOC p0r delay=abc slew=7e-12", "delay at p0r"),
    ("OSOC p0r delay= slew=7e-12", "delay at p0r"),
    ("OSOC p0r delay=1e-11 slew", "p0r"),
    ("OSOC p0r delay=nan slew=7e-12", "delay at p0r"),
])
def test_parse_output_refuses_garbled_lines(line, words):
    print(f"pool: garbled line {line!r} is refused")
    with pytest.raises(pool.SimError, match=words):
        pool.parse_output("deck", line + "\n", ["p0r"])


def test_parse_output_refuses_missing_label():
    print("pool: a missing OSOC label is refused by name")
    with pytest.raises(pool.SimError, match="no result for p0f"):
        pool.parse_output("deck", "OSOC p0r delay=1.5e-11 slew=7e-12\n", ["p0r", "p0f"])


def test_workers_follow_the_affinity_mask():
    print("pool: under taskset -c 0,1 the pool runs 2 workers")
    code = "from osocvgen import pool; print(pool.worker_count())"
    found = subprocess.run(["taskset", "-c", "0,1", sys.executable, "-c", code], cwd=cfg.ROOT,
                           capture_output=True, text=True, check=True)
    print(f"pool: worker count under taskset -c 0,1: {found.stdout.strip()}")
    assert found.stdout.strip() == "2"


@pytest.mark.parametrize("workers, expected", [(3, 3), (0, None)])
def test_configured_workers(workers, expected):
    found = pool.worker_count({"pool": {"workers": workers}})
    print(f"pool: [pool] workers = {workers} gives {found} workers")
    assert found == (expected or len(os.sched_getaffinity(0)))


@pytest.mark.parametrize("workers", [-1, 1.5, "2", True])
def test_garbled_worker_count_fails(workers):
    print(f"pool: [pool] workers = {workers!r} is refused")
    with pytest.raises(pool.SimError, match="workers"):
        pool.worker_count({"pool": {"workers": workers}})


def test_log_names_simulated_and_cached_decks(arc_deck, tmp_path, monkeypatch, capsys):
    print("pool: the first run of a deck says simulated, the second says cache")
    monkeypatch.setattr(pool, "CACHE", tmp_path / "cache")
    first = pool.run_jobs([arc_deck], workers=1, progress="log test")
    second = pool.run_jobs([arc_deck], workers=1, progress="log test")
    out = capsys.readouterr().out
    assert first == second
    assert f"({arc_deck.name}, simulated)" in out and f"({arc_deck.name}, cache)" in out
    assert "log test: 1 decks simulated, 0 from the cache" in out
    assert "log test: 0 decks simulated, 1 from the cache" in out


def test_given_keys_name_the_cache_entries_and_a_short_list_fails(arc_deck, tmp_path, monkeypatch):
    monkeypatch.setattr(pool, "CACHE", tmp_path / "cache")
    key = pool.cache_key(arc_deck)
    print(f"pool: a run given the deck's key {key[:12]} fills that cache entry; a run given no key for it fails")
    pool.run_jobs([arc_deck], workers=1, progress="key test", keys=[key])
    assert pool.cache_file(arc_deck).exists() and pool.cpu_file(arc_deck, key).exists()
    with pytest.raises(pool.SimError, match="1 cache keys for 2 jobs"):
        pool.run_jobs([arc_deck, arc_deck], workers=1, progress="key test", keys=[key])


def test_cached_and_fresh_decks_come_back_in_order(arc_deck, tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(pool, "CACHE", tmp_path / "cache")
    jobs = [pool.Job(f"{arc_deck.name} copy {number}", arc_deck.deck + f"* copy {number}\n", arc_deck.includes,
                     arc_deck.expect) for number in range(4)]
    # one worker runs in this process, where the cache folder is the test's own
    first = pool.run_jobs([jobs[0], jobs[2]], workers=1, progress="order test")
    capsys.readouterr()
    print("pool: copies 0 and 2 cached, 1 and 3 fresh")
    found = pool.run_jobs(jobs, workers=1, progress="order test")
    out = capsys.readouterr().out
    print(out, end="")
    assert [found[0], found[2]] == first and found[1] == found[0] and found[3] == found[0]
    assert pool.run_jobs.from_cache == [True, False, True, False]
    assert pool.run_jobs.job_seconds[0] == 0.0 and pool.run_jobs.job_seconds[1] > 0.0
    sources = re.findall(r"\((.+ copy \d), (cache|simulated)\)", out)
    assert sources == [(job.name, source) for job, source in zip(jobs, ["cache", "simulated"] * 2)]


def test_cached_deck_reports_the_cpu_time_of_its_run(arc_deck, tmp_path, monkeypatch):
    monkeypatch.setattr(pool, "CACHE", tmp_path / "cache")
    pool.run_jobs([arc_deck], workers=1, progress="cpu test")
    ran = pool.run_jobs.job_seconds[0]
    pool.run_jobs([arc_deck], workers=1, progress="cpu test")
    print(f"pool: the deck ran in {ran:.3f} CPU-s, and the cached deck reports {pool.run_jobs.stored_seconds[0]} "
          f"CPU-s and {pool.run_jobs.job_seconds[0]} CPU-s now")
    assert ran > 0.0 and pool.run_jobs.from_cache == [True]
    assert pool.run_jobs.stored_seconds[0] == ran and pool.run_jobs.job_seconds[0] == 0.0

    # a cached deck without a stored time, and a garbled one
    pool.cpu_file(arc_deck).unlink()
    pool.run_jobs([arc_deck], workers=1, progress="cpu test")
    assert pool.run_jobs.stored_seconds == [None]
    for garbled in ("soon", ""):
        pool.cpu_file(arc_deck).write_text(garbled)
        pool.run_jobs([arc_deck], workers=1, progress="cpu test")
        print(f"pool: a CPU file holding {garbled!r} counts as no stored time")
        assert pool.run_jobs.stored_seconds == [None] and pool.cpu_file(arc_deck).read_text() == garbled
