"""Tests of tools/crossings.py: reading signoff sim's lines and judging them against bounds."""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import crossings as x     # noqa: E402

OUT = """\
int1_ac ss_cold_nom fsr=0.0: ugbw_mhz=61.2, pm_deg=78.1, cm_pm_deg=95, ron_max_kohm=5.5, noise_ota_nv2=0.2
int1_ac tt_rc_low fsr=0.0: ugbw_mhz=24.0, pm_deg=61, cm_pm_deg=44.9, ron_max_kohm=10.5, noise_ota_nv2=0.51
row ota1_ugbw, met: 61.2 MHz
comp_tb ss_cold_nom: delay_1mv_ns=1.1, right_p1mv=4, right_m1mv=4
"""


def test_parse_reads_each_corner_of_its_bench_only():
    r = x.parse(OUT, "int1_ac")
    assert set(r) == {"ss_cold_nom", "tt_rc_low"}
    assert r["ss_cold_nom"]["ugbw_mhz"] == "61.2" and r["tt_rc_low"]["cm_pm_deg"] == "44.9"
    assert x.parse(OUT, "comp_tb")["ss_cold_nom"]["delay_1mv_ns"] == "1.1"
    assert x.parse(OUT, "det_mc") == {}


def test_parse_fails_on_garbled_figures():
    with pytest.raises(x.CrossingsError):
        x.parse("int1_ac tt: ugbw_mhz 30\n", "int1_ac")
    # a judged figure that is no number fails when the table reads it; one not judged may be a range
    r = {"int1_ac": x.parse("int1_ac tt: ugbw_mhz=fast, fud=1e8..2e8\n", "int1_ac")}
    with pytest.raises(x.CrossingsError, match="ugbw_mhz"):
        x.table(r, ["tt"])


@pytest.mark.parametrize("v,kind,bound,ok", [(25, "min", 25, True), (24.9, "min", 25, False),
                                             (0, "max", 0, True), (1, "max", 0, False)])
def test_judge_bounds_both_ways(v, kind, bound, ok):
    assert x.judge(v, kind, bound) is ok


def test_judge_rejects_unknown_kind():
    with pytest.raises(x.CrossingsError):
        x.judge(1, "equal", 1)


def test_table_marks_misses_and_missing_values():
    results = {"int1_ac": x.parse(OUT, "int1_ac")}
    rows, misses = x.table(results, ["ss_cold_nom", "tt_rc_low"])
    ugbw = next(r for r in rows if r.startswith("| int1_ac | ugbw_mhz"))
    assert "61.2" in ugbw and "**24 missed**" in ugbw
    assert any("tt_rc_low: 24 against min 25" in m for m in misses)
    assert any("cm_pm_deg at tt_rc_low" in m for m in misses)
    assert any("noise_ota_nv2 at tt_rc_low: 0.51 against max 0.5" in m for m in misses)
    assert not any("ss_cold_nom: " in m and "int1_ac" in m for m in misses)
    # a bench with no figures at all is a miss at every corner, never a pass
    assert sum("comp_tb.delay_1mv_ns" in m and "no value" in m for m in misses) == 2


def test_a_failed_run_is_a_miss_at_its_corner_only():
    text = ("int2_ac ss_cold_nom lowgain=2.0: the command of bench int2_ac exited with 1: error: loop gain "
            "-0.5 dB at 1e+03 Hz: no gain to cross from; see x/command.log\n"
            "int2_ac tt_rc_low lowgain=2.0: ugbw_mhz=27, pm_deg=70, cm_pm_deg=90\n")
    rows, misses = x.table({"int2_ac": x.parse(text, "int2_ac")}, ["ss_cold_nom", "tt_rc_low"])
    ugbw = next(r for r in rows if r.startswith("| int2_ac | ugbw_mhz"))
    assert "**run failed**" in ugbw and "| 27 |" in ugbw
    assert sum("at ss_cold_nom: run failed" in mm for mm in misses) == 3
    assert not any("tt_rc_low" in mm and "int2_ac" in mm for mm in misses)
    # a deck bench's post script that failed is read the same way
    r = x.parse("det_mc tt_rc_low: the post of bench det_mc exited with 1: error: no edge\n", "det_mc")
    assert x.ERROR in r["tt_rc_low"]


def test_corners_of_the_config():
    c = x.corners_of(os.path.join(ROOT, "tools", "crossings.toml"))
    assert "ff_hot_low_supply" in c and "ff_hot_low_supply_rc_low" in c and "int1_ac" not in c and len(c) == 7
