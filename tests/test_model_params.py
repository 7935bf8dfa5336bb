"""Tests of the model's parameter set (model/params.py) and of its command line. The parameter
file tests/cases/model_params_tt.json is an example made up from the project's typical figures,
not a simulation."""
import copy
import json
import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import ParamError, from_dict, load           # noqa: E402
from model.params import describe                        # noqa: E402

EXAMPLE = os.path.join(ROOT, "tests", "cases", "model_params_tt.json")
FIGURES = ["sndr_lo_db", "sndr_hi_db", "sndr_m1_db", "noise_folded_lo_nv2", "noise_folded_hi_nv2",
           "folded_meas_lo_nv2", "folded_ratio_lo", "folded_meas_hi_nv2", "folded_ratio_hi",
           "noise_ktc_lo_nv2", "noise_flicker_lo_nv2", "noise_closed_lo_nv2", "cycles_per_s"]


@pytest.fixture()
def good():
    with open(EXAMPLE) as f:
        return json.load(f)


def leaves(d, pre=""):
    for k, v in d.items():
        if isinstance(v, dict):
            yield from leaves(v, f"{pre}{k}.")
        else:
            yield f"{pre}{k}"


def test_example_loads(good):
    p = load(EXAMPLE)
    assert p.corner == "tt"
    assert p.full_scale_v(0) == pytest.approx(0.5) and p.full_scale_v(1) == pytest.approx(1.0)
    assert p.fc1_p2_hz == (52e6, 58e6) and p.slew1_v_per_s == 250e6
    assert p.vos_after_neg_v == pytest.approx(-1.1e-3) and p.vh_neg_v == pytest.approx(0.42)
    # every key of the file is printed with a unit
    text = "\n".join(describe(p))
    for key in leaves(good):
        assert re.search(rf"^{re.escape(key)} = ", text, re.M), key


def set_key(d, path, value):
    *head, last = path.split(".")
    for k in head:
        d = d[k]
    if value is DELETE:
        del d[last]
    else:
        d[last] = value


DELETE = object()


@pytest.mark.parametrize("path, value, words", [
    ("vref_v", DELETE, "missing key vref_v"),
    ("caps_pf.cd1", DELETE, "caps_pf: missing key cd1"),
    ("ota2.fc_lg2_mhz", DELETE, "ota2: missing key fc_lg2_mhz"),
    ("noise_fsr1", DELETE, "missing key noise_fsr1"),
    ("caps_pf.cf1", "1.75", "caps_pf.cf1: '1.75' is not a number"),
    ("temp_c", None, "temp_c: None is not a number"),
    ("caps_pf.cx", True, "caps_pf.cx: True is not a number"),
    ("caps_pf.cs2", -0.35, "caps_pf.cs2: -0.35 is outside"),
    ("caps_pf.cs1_fsr0", 0.0, "caps_pf.cs1_fsr0: 0 is outside"),
    ("caps_pf.cp2", -0.1, "caps_pf.cp2: -0.1 is outside"),
    ("ota1.slew_v_per_us", 0.0, "ota1.slew_v_per_us: 0 is outside"),
    ("comparator.vos_mv", float("nan"), "comparator.vos_mv: nan is not finite"),
    ("detector.vl_pos_mv", 450.0, "vl_pos_mv is not below vh_pos_mv"),
    ("ota1.extra", 1.0, "ota1: unknown key extra"),
    ("corner", "", "corner"),
    ("caps_pf", [0.5], "caps_pf: expected an object"),
])
def test_bad_entries_stop(good, path, value, words):
    set_key(good, path, value)
    with pytest.raises(ParamError, match=re.escape(words)):
        from_dict(good)


def test_bad_tables_stop(good):
    cases = []
    d = copy.deepcopy(good)
    d["ota1"]["vo_v"][40], d["ota1"]["vo_v"][41] = d["ota1"]["vo_v"][41], d["ota1"]["vo_v"][40]
    cases.append((d, "ota1.vo_v is not increasing"))
    d = copy.deepcopy(good)
    d["ota2"]["vo_v"] = d["ota2"]["vo_v"][:10]
    d["ota2"]["vsum_v"] = d["ota2"]["vsum_v"][:10]
    cases.append((d, "ota2.vo_v: 10 points, need at least 11"))
    d = copy.deepcopy(good)
    d["ota1"]["vsum_v"] = d["ota1"]["vsum_v"][:-1]
    cases.append((d, "ota1: vo_v has 101 points, vsum_v 100"))
    d = copy.deepcopy(good)
    d["ota1"]["vsum_v"] = [-v for v in d["ota1"]["vsum_v"]]
    cases.append((d, "ota1.vsum_v rises with vo"))
    d = copy.deepcopy(good)
    d["ota1"]["vsum_v"][7] = float("nan")
    cases.append((d, "ota1.vsum_v[7]: nan is not finite"))
    d = copy.deepcopy(good)
    d["ota2"]["vsum_v"][3] = "x"
    cases.append((d, "ota2.vsum_v[3]: 'x' is not a number"))
    d = copy.deepcopy(good)
    keep = [k for k, v in enumerate(d["ota1"]["vo_v"]) if abs(v) <= 0.5]
    for key in ("vo_v", "vsum_v"):
        d["ota1"][key] = [d["ota1"][key][k] for k in keep]
    cases.append((d, "ota1.vo_v ends at -0.5 V"))
    d = copy.deepcopy(good)
    d["noise_fsr0"]["f_hz"] = d["noise_fsr0"]["f_hz"][:-20]
    d["noise_fsr0"]["psd_v2_per_hz"] = d["noise_fsr0"]["psd_v2_per_hz"][:-20]
    cases.append((d, "noise_fsr0.f_hz spans"))
    d = copy.deepcopy(good)
    d["noise_fsr1"]["psd_v2_per_hz"][50] = -1e-16
    cases.append((d, "noise_fsr1.psd_v2_per_hz has a negative density"))
    d = copy.deepcopy(good)
    d["noise_fsr1"]["f_hz"][50] = d["noise_fsr1"]["f_hz"][49]
    cases.append((d, "noise_fsr1.f_hz is not positive and increasing"))
    d = copy.deepcopy(good)
    d["noise_fsr0"]["f_hz"] = d["noise_fsr0"]["f_hz"][::20]
    d["noise_fsr0"]["psd_v2_per_hz"] = d["noise_fsr0"]["psd_v2_per_hz"][::20]
    cases.append((d, "noise_fsr0.f_hz: 10 points, need at least 10"))
    for d, words in cases[:-1]:
        with pytest.raises(ParamError, match=re.escape(words)):
            from_dict(d)
    from_dict(cases[-1][0])                     # ten points span 1 Hz - 1 GHz: enough


def test_bad_files_stop(tmp_path):
    with pytest.raises(ParamError, match="cannot read"):
        load(tmp_path / "none.json")
    bad = tmp_path / "bad.json"
    bad.write_text('{"corner": "tt", ')
    with pytest.raises(ParamError, match="not JSON"):
        load(bad)
    text = open(EXAMPLE).read().replace('"temp_c": 27.0', '"temp_c": NaN')
    bad.write_text(text)
    with pytest.raises(ParamError, match="NaN is not a number"):
        load(bad)


# --- the command line ---------------------------------------------------------------------------

def run(*args):
    return subprocess.run([sys.executable, "-m", "model", *args], cwd=ROOT, capture_output=True,
                          text=True, timeout=300)


def test_cli_stops_on_bad_input(tmp_path, good):
    for args in ((), (str(tmp_path / "none.json"),), (EXAMPLE, EXAMPLE)):
        done = run(*args)
        assert done.returncode != 0 and done.stdout == ""
    del good["ota1"]["slew_v_per_us"]
    path = tmp_path / "p.json"
    path.write_text(json.dumps(good))
    done = run(str(path))
    assert done.returncode == 2 and done.stdout == ""
    assert "error: ota1: missing key slew_v_per_us" in done.stderr


def test_cli_prints_figures_only_on_stdout():
    done = run(EXAMPLE)
    assert done.returncode == 0, done.stderr
    figs = {}
    for line in done.stdout.splitlines():
        hit = re.fullmatch(r"([a-z0-9_]+) = (\S+)", line)
        assert hit, line
        figs[hit.group(1)] = float(hit.group(2))
    for name in FIGURES:
        assert math.isfinite(figs[name]), name
    assert figs["sndr_m1_db"] == min(figs["sndr_m1_lo_db"], figs["sndr_m1_hi_db"])
    assert 0.8 < figs["folded_ratio_lo"] < 1.2 and 0.8 < figs["folded_ratio_hi"] < 1.2
    # the example's peaks, near the 78-79 dB that its figures suggest
    assert 77.0 < figs["sndr_lo_db"] < 81.0 and 78.0 < figs["sndr_hi_db"] < 82.0
    assert "param caps_pf.cs1_fsr0 = 0.5 pF" in done.stderr
    assert "estimate from .noise" in done.stderr
