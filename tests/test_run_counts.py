"""Tests of tools/run_counts.py: a transient's counts from run.log, by corner."""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import run_counts as rc  # noqa: E402

NAMES = ["tt", "ss_hot", "ss_cold", "ff_cold"]
LOG = """Total iterations = {tot}
Transient iterations = {it}
Circuit Equations = 1000
Transient timepoints = {pts}
Accepted timepoints = 1
Rejected timepoints = 2
Transient iterations for the last time point = 0
"""


def run(spec, name, it, pts, start=100.0, end=160.0, text=None):
    d = os.path.join(spec, "mod_dc", name)
    os.makedirs(d)
    for n, body, t in (("run.log.cmd", "", start),
                       ("run.log", LOG.format(tot=it, it=it, pts=pts) if text is None else text, end)):
        p = os.path.join(d, n)
        with open(p, "w") as f:
            f.write(body)
        os.utime(p, (t, t))


def test_counts_known_log():
    c = rc.counts(LOG.format(tot=66936, it=66850, pts=12520), "x")
    assert c == {"iterations": 66850, "points": 12520}


def test_corner_longest_name_first():
    assert rc.corner_of("ss_cold_fsr_1.0_vdd_1.62", NAMES) == "ss_cold"
    assert rc.corner_of("tt", NAMES) == "tt"
    assert rc.corner_of("ff_cold_x", ["ff", "ff_cold"]) == "ff_cold"
    with pytest.raises(rc.CountError):
        rc.corner_of("nokit_fsr_0", NAMES)


@pytest.mark.parametrize("order", [(70000, 90000), (90000, 70000)])
def test_least_and_greatest_both_orders(tmp_path, order):
    spec = str(tmp_path)
    run(spec, "tt_fsr_0.0_vin_fs_0.9", order[0], 12000, end=150.0)
    run(spec, "tt_fsr_0.0_vin_fs_-0.9", order[1], 13000, end=220.0)
    run(spec, "ss_hot_fsr_0.0", 80000, 14000)
    t = rc.table(spec, ["mod_dc"], NAMES)
    assert "| mod_dc | tt | 2 | 70,000 | 90,000 | 13,000 | 120 |" in t
    assert "| mod_dc | ss_hot | 1 | 80,000 | 80,000 | 14,000 | 60 |" in t
    assert t.index("| tt |") < t.index("| ss_hot |")


@pytest.mark.parametrize("text", [
    "",                                                       # no counts
    LOG.format(tot=1, it=5, pts=6) * 2,                      # two transients
    LOG.format(tot=1, it="5e4", pts=6),                      # not a count
    LOG.format(tot=1, it=5, pts=6).replace("timepoints", "points"),
])
def test_bad_logs_fail(tmp_path, text):
    spec = str(tmp_path)
    run(spec, "tt_a", 1, 1, text=text)
    with pytest.raises(rc.CountError):
        rc.table(spec, ["mod_dc"], NAMES)


def test_missing_bench_or_log_fails(tmp_path):
    spec = str(tmp_path)
    with pytest.raises(rc.CountError):
        rc.table(spec, ["mod_dc"], NAMES)
    os.makedirs(os.path.join(spec, "mod_dc", "tt_a"))
    with pytest.raises(rc.CountError):
        rc.table(spec, ["mod_dc"], NAMES)


def test_corner_names_from_the_limits():
    os.chdir(ROOT)
    assert rc.corner_names() == NAMES


def test_agreement_bench_log(tmp_path):
    spec = str(tmp_path)
    d = os.path.join(spec, "agree", "ff_cold_fsr_0_vin_fs_0.9")
    os.makedirs(d)
    for n, body in (("command.log.cmd", ""), ("agree_mod.log", LOG.format(tot=9, it=91234, pts=17001))):
        with open(os.path.join(d, n), "w") as f:
            f.write(body)
    assert "| agree | ff_cold | 1 | 91,234 | 91,234 | 17,001 |" in rc.table(spec, ["agree"], NAMES)
    with open(os.path.join(d, "run.log"), "w") as f:
        f.write(LOG.format(tot=9, it=5, pts=6))
    with pytest.raises(rc.CountError):
        rc.table(spec, ["agree"], NAMES)
