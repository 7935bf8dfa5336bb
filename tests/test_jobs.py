"""Tests of tools/jobs.py: choosing the count of simulations at a time from measured walls."""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import jobs  # noqa: E402


def walls(times):
    return {n: [t] * n for n, t in times.items()}


def test_memory_bound_machine_takes_four():
    # the trap's machine: 8 copies 5.6 times as slow as one, 4 copies 1.2 times
    best, rate = jobs.best_jobs(walls({1: 37.6, 2: 39.0, 4: 45.0, 8: 210.0}))
    assert best == 4
    assert rate[4] == pytest.approx(4 / 45.0)


def test_machine_without_slow_down_takes_eight():
    assert jobs.best_jobs(walls({1: 72.0, 2: 75.0, 4: 74.0, 8: 76.0}))[0] == 8


def test_order_of_the_counts_does_not_matter():
    a = {8: [210.0] * 8, 4: [45.0] * 4, 1: [37.6], 2: [39.0, 38.0]}
    assert jobs.best_jobs(a)[0] == 4
    b = {8: [70.0] * 8, 1: [72.0], 4: [74.0] * 4, 2: [75.0] * 2}
    assert jobs.best_jobs(b)[0] == 8


def test_slowest_copy_sets_the_batch():
    # seven fast copies and one at 200 s: the batch is as slow as its slowest copy
    w = walls({1: 40.0, 4: 44.0})
    w[8] = [50.0] * 7 + [200.0]
    assert jobs.best_jobs(w)[0] == 4


def test_a_small_gain_keeps_the_smaller_count():
    # 8 copies give 5% more runs an hour than 4: not enough
    assert jobs.best_jobs(walls({1: 40.0, 4: 40.0, 8: 40.0 * 2 / 1.05}))[0] == 4


def test_bad_timings_fail():
    with pytest.raises(jobs.JobsError):
        jobs.best_jobs({})
    with pytest.raises(jobs.JobsError):
        jobs.best_jobs({1: [10.0], 4: [10.0, 10.0]})          # three copies missing
    with pytest.raises(jobs.JobsError):
        jobs.best_jobs({1: [10.0], 2: [10.0, 0.0]})            # a copy that took no time
    with pytest.raises(jobs.JobsError):
        jobs.best_jobs({0: []})


def test_pace_deck_cuts_at_the_control_section():
    deck = "title\nv1 a 0 1\n.control\ntran 20n 62.7u\nwrdata x\n.endc\n.end\n"
    out = jobs.pace_deck(deck, 4)
    assert "v1 a 0 1" in out and "tran 20n 4u" in out
    assert "62.7u" not in out and "wrdata" not in out
    with pytest.raises(jobs.JobsError):
        jobs.pace_deck("title\nv1 a 0 1\n.end\n", 4)
