"""Tests of tools/model_params.py: the model's parameters by corner from the model bench's runs."""
import json
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import model_params as mp  # noqa: E402

A0 = 1000.0                 # 60 dB


def ota(vk_neg, vk_pos, n=401):
    """A transfer whose incremental gain A0 / (1 + (vo/vk)^4) falls to 50 dB at a known vo."""
    vo = np.linspace(-1.5, 1.5, n)
    vk = np.where(vo < 0, vk_neg, vk_pos)
    g = A0 / (1 + (vo / vk) ** 4)
    vs = -np.concatenate([[0.0], np.cumsum(np.diff(vo) / (0.5 * (g[1:] + g[:-1])))])
    vs -= np.interp(0.0, vo, vs)
    return {"vo_v": vo.tolist(), "vsum_v": vs.tolist()}


def edge(vk):
    return vk * (A0 / 10 ** 2.5 - 1) ** 0.25


def test_mid_gain_and_both_edges_in_both_orders():
    for a, b in ((0.6, 0.8), (0.8, 0.6)):
        o = ota(a, b)
        assert mp.mid_gain_db(o) == pytest.approx(60.0, abs=0.05)
        lo, hi = mp.swing(o)
        assert lo == pytest.approx(-edge(a), abs=0.01)
        assert hi == pytest.approx(edge(b), abs=0.01)


def test_bad_tables_fail():
    o = ota(0.6, 0.6)
    with pytest.raises(mp.TableError):
        mp.mid_gain_db({"vo_v": o["vo_v"][::-1], "vsum_v": o["vsum_v"][::-1]})
    with pytest.raises(mp.TableError):
        mp.mid_gain_db({"vo_v": o["vo_v"], "vsum_v": [-x for x in o["vsum_v"]]})
    with pytest.raises(mp.TableError):
        mp.swing({"vo_v": o["vo_v"][150:250], "vsum_v": o["vsum_v"][150:250]})
    with pytest.raises(mp.TableError):
        mp.swing(o, limit_db=70.0)


def params(k):
    return {"caps_pf": {"cs1_fsr0": 0.5 * k, "cs1_fsr1": 0.25 * k, "cd1": 0.25 * k, "cf1": 1.75 * k,
                        "cs2": 0.35, "cd2": 0.1, "cf2": 0.6, "cx": 1.2, "cp1": 0.7, "cp2": 0.4},
            "ota1": {**ota(0.6, 0.7), "fc_p2_fsr0_mhz": 50.0, "fc_p2_fsr1_mhz": 55.0, "fc_p1_mhz": 67.0,
                     "slew_v_per_us": 47.0},
            "ota2": {**ota(0.65, 0.6), "fc_lg0_mhz": 78.0, "fc_lg1_mhz": 84.0, "fc_lg2_mhz": 37.0,
                     "slew_v_per_us": 126.0},
            "comparator": {"vos_mv": -0.17, "vos_after_neg_mv": -1.64, "vos_after_pos_mv": 1.02},
            "detector": {"vh_pos_mv": 425.6, "vh_neg_mv": 426.1, "vl_pos_mv": 93.3, "vl_neg_mv": 92.8}}


def write(spec, corners, k=1.0):
    for c in corners:
        d = os.path.join(spec, "model", c)
        os.makedirs(d)
        with open(os.path.join(d, "params.json"), "w") as f:
            json.dump(params(k), f)


def test_table_by_corner(tmp_path):
    write(str(tmp_path), mp.CORNERS)
    t = mp.table(mp.load(str(tmp_path)))
    assert t.splitlines()[0] == "| parameter | unit | tt | ss_hot | ss_cold | ff_cold |"
    assert "| comparator: static / after -400 mV / after +400 mV | mV | -0.17 / -1.64 / +1.02 |" in t
    assert "| first OTA: 50 dB swing, negative / positive | V | -%.2f / %.2f |" % (edge(0.6), edge(0.7)) in t
    assert "| second OTA: 50 dB swing, negative / positive | V | -%.2f / %.2f |" % (edge(0.65), edge(0.6)) in t


def test_missing_corner_or_entry_fails(tmp_path):
    write(str(tmp_path), mp.CORNERS[:3])
    with pytest.raises(mp.TableError):
        mp.load(str(tmp_path))
    p = {c: params(1.0) for c in mp.CORNERS}
    del p["ss_cold"]["detector"]["vl_neg_mv"]
    with pytest.raises(mp.TableError):
        mp.table(p)


def test_garbled_file_fails(tmp_path):
    write(str(tmp_path), mp.CORNERS)
    with open(os.path.join(str(tmp_path), "model", "tt", "params.json"), "w") as f:
        f.write("{not json")
    with pytest.raises(mp.TableError):
        mp.load(str(tmp_path))


MODEL_LOG = """param cs1 = 0.5 pF
sndr_lo_db = {lo}
peak_lo_dbfs = -3
sndr_m1_lo_db = 74.8
sndr_hi_db = 80.4
peak_hi_dbfs = -3.5
sndr_m1_hi_db = 75.1
noise_ktc_lo_nv2 = 0.389
noise_folded_lo_nv2 = 0.081
noise_flicker_lo_nv2 = 0.085
noise_quant_lo_nv2 = 0.216
noise_ktc_hi_nv2 = 1.036
noise_folded_hi_nv2 = 0.157
noise_flicker_hi_nv2 = 0.152
noise_quant_hi_nv2 = 0.914
noise_closed_lo_nv2 = 0.078
folded_ratio_lo = 0.998
folded_ratio_hi = 0.976
info: figures in 3.2 s
"""
AGREE_LOG = """decoded_fs = 0.90017
model_decoded_fs = 0.89952
diff_pct = {diff}
raw_fs = 0.89663
model_raw_fs = 0.89423
raw_diff_pct = 0.24
bits_differing = 8
spice_cycles_per_s = 1.06
model_cycles_per_s = 1.4e+06
speed_ratio = 1.32e+06
"""


def logs(spec, lo=(79.57, 79.16, 79.91, 79.78), diff=(0.064, 0.053, 0.049, 0.079)):
    for c, a, b in zip(mp.CORNERS, lo, diff):
        for bench, folder, text in (("model", c, MODEL_LOG.format(lo=a)),
                                    ("agree", f"{c}_fsr_0_vin_fs_0.9", AGREE_LOG.format(diff=b))):
            d = os.path.join(spec, bench, folder)
            os.makedirs(d)
            with open(os.path.join(d, "command.log"), "w") as f:
                f.write(text)


def test_figures_by_corner(tmp_path):
    logs(str(tmp_path))
    t = mp.figures_table(str(tmp_path))
    assert "| peak SNDR, +-0.5 V (at dBFS) | dB | 79.57 (-3) | 79.16 (-3) | 79.91 (-3) | 79.78 (-3) |" in t
    assert "| difference (row model_agreement) | % FS | 0.064 | 0.053 | 0.049 | 0.079 |" in t


def test_figures_missing_or_garbled_fail(tmp_path):
    spec = str(tmp_path)
    logs(spec)
    path = os.path.join(spec, "agree", "ss_cold_fsr_0_vin_fs_0.9", "command.log")
    with open(path, "w") as f:
        f.write(AGREE_LOG.format(diff=0.05).replace("speed_ratio", "speed"))
    with pytest.raises(mp.TableError):
        mp.figures_table(spec)
    with open(path, "w") as f:
        f.write(AGREE_LOG.format(diff="0.0x5"))
    with pytest.raises(mp.TableError):
        mp.figures_table(spec)
    os.remove(path)
    with pytest.raises(mp.TableError):
        mp.figures_table(spec)


def test_one_run_folder_a_corner(tmp_path):
    spec = str(tmp_path)
    logs(spec)
    os.makedirs(os.path.join(spec, "model", "tt_fsr_1"))
    with pytest.raises(mp.TableError):
        mp.figures_table(spec)
