"""Tests of the first OTA's noise figures (estam/int1_noise.py, band_power and read_raw_ascii).

Known answers tight enough to catch a factor of 2, a swapped band or gain; missing and garbled
inputs fail. test_sim_gate_caps runs the simulator (select it with -m sim).
"""
import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from estam import int1_noise            # noqa: E402
from estam import measure as m          # noqa: E402

F = np.logspace(0, 9, 181)              # the bench's grid: dec 20, 1 Hz - 1 GHz
MODEL = "msky130_fd_pr__nfet_01v8"
KF = 2e-12                              # V^2, 1/f devices xm1 and xm2
SW = 1e-16                              # V^2/Hz, white devices xm3 ...


def write_raw(path, names, data):
    lines = ["Title: * test", "Date: Thu Jan  1 00:00:00  2026", "Command: ngspice-45",
             "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(data)}", "Variables:"]
    lines += [f"\t{k}\t{n}\t{'frequency grid=3' if k == 0 else 'voltage-density'}"
              for k, n in enumerate(names)]
    lines.append("Values:")
    for p, row in enumerate(data):
        lines.append(f" {p}\t{row[0]:.15e}")
        lines += [f"\t{v:.15e}" for v in row[1:]]
        lines.append("")
    path.write_text("\n".join(lines) + "\n")


def plot(ota=12, extra=()):
    cols = {"frequency": F, "inoise_spectrum": np.full_like(F, 1e-3)}
    for k in range(1, ota + 1):
        s = KF / F if k <= 2 else np.full_like(F, SW)
        cols[f"onoise.m.xdut.xm{k}.{MODEL}"] = np.sqrt(s)
        cols[f"onoise.m.xdut.xm{k}.{MODEL}.id"] = np.sqrt(s)      # a part: not counted again
    cols[f"onoise.m.xbias.xm1.{MODEL}"] = np.full_like(F, 1e-6)    # not the OTA
    for n in extra:
        cols[n] = np.full_like(F, 1e-9)
    return list(cols), np.column_stack(list(cols.values()))


# --- band_power -------------------------------------------------------------------------

def test_band_power_known_densities():
    k, s = 3e-12, 4e-17
    assert m.band_power(F, k / F, 1, 1e4) == pytest.approx(k * math.log(1e4), rel=1e-9)
    assert m.band_power(F, np.full_like(F, s), 1e4, 1e9) == pytest.approx(s * (1e9 - 1e4), rel=1e-9)
    # 3 kHz lies between grid points
    assert m.band_power(F, k / F, 1, 3e3) == pytest.approx(k * math.log(3e3), rel=1e-9)
    assert m.band_power(F, k / F, 3e3, 1e9) == pytest.approx(k * math.log(1e9 / 3e3), rel=1e-9)
    assert m.band_power(F, np.full_like(F, s), 3e3, 1e4) == pytest.approx(s * 7e3, rel=1e-9)


def test_band_power_rejects_bad_input():
    s = np.full_like(F, 1e-16)
    bad = [(F, s, 0.5, 1e4), (F, s, 1e4, 2e9), (F, s, 1e4, 1e4)]
    for v in (-1e-16, math.nan):
        s2 = s.copy()
        s2[90] = v
        bad.append((F, s2, 1, 1e9))
    falling = F.copy()
    falling[[90, 91]] = falling[[91, 90]]
    bad.append((falling, s, 1, 1e9))
    bad.append((F[:-1], s, 1, 1e4))
    for args in bad:
        with pytest.raises(m.MeasureError):
            m.band_power(*args)


# --- read_raw_ascii ---------------------------------------------------------------------

NAMES = ["frequency", "onoise.m.xdut.xm1.msky130_fd_pr__nfet_01v8", "onoise_spectrum"]
DATA = np.array([[1.0, 2.5e-8, 3e-7], [10.0, 1.25e-8, 1.5e-7], [100.0, 7e-9, 8.125e-8]])


def test_read_raw_ascii_exact(tmp_path):
    p = tmp_path / "noise.raw"
    write_raw(p, NAMES, DATA)
    names, data = m.read_raw_ascii(str(p))
    assert names == NAMES
    assert np.array_equal(data, DATA)


def test_read_raw_ascii_fails_on_bad_files(tmp_path):
    p = tmp_path / "noise.raw"
    write_raw(p, NAMES, DATA)
    good = p.read_text()
    cases = {"truncated": good[:good.rindex(" 2\t")] + " 2\t1.000000000000000e+02\n",
             "no_points": good.replace("No. Points: 3\n", ""),
             "garbled": good.replace("1.250000000000000e-08", "1.25O000000000000e-08"),
             "complex": good.replace("Flags: real", "Flags: complex")}
    for name, text in cases.items():
        f = tmp_path / f"{name}.raw"
        f.write_text(text)
        with pytest.raises(m.MeasureError):
            m.read_raw_ascii(str(f))
    with pytest.raises(m.MeasureError):
        m.read_raw_ascii(str(tmp_path / "missing.raw"))


# --- figures on a synthetic plot --------------------------------------------------------

@pytest.mark.parametrize("cs1,gain", [(0.5, 2.25), (0.25, 4.0)])
def test_figures_known_answer(cs1, gain):
    out, parts = int1_noise.figures(*plot(), cs1)
    assert out["noise_gain"] == gain
    # 1/f: K ln(1e4) in band, K ln(1e5)/128 folded; white: S (1e4 - 1), S (1e9 - 1e4)/128
    inband = gain * 1e9 * (2 * KF * math.log(1e4) + 10 * SW * (1e4 - 1))
    folded = gain * 1e9 * (2 * KF * math.log(1e5) + 10 * SW * (1e9 - 1e4)) / 128
    assert out["noise_inband_nv2"] == pytest.approx(inband, rel=1e-6)
    assert out["noise_folded_nv2"] == pytest.approx(folded, rel=1e-6)
    assert out["noise_ota_nv2"] == pytest.approx(inband + folded, rel=1e-6)
    assert parts["xm1"] == pytest.approx((gain * 1e9 * KF * math.log(1e4),
                                          gain * 1e9 * KF * math.log(1e5) / 128), rel=1e-6)
    assert parts["xm3"] == pytest.approx((gain * 1e9 * SW * (1e4 - 1),
                                          gain * 1e9 * SW * (1e9 - 1e4) / 128), rel=1e-6)
    assert len(parts) == 12


@pytest.mark.parametrize("extra", [("onoise_rfp",), ("onoise_rfn_1overf",), ("onoise_rbl_thermal",),
                                   ("onoise_rcmb",), ("onoise_r.xdut.xr1.rbody",),
                                   (f"onoise.m.xdut.xs1.xm1.{MODEL}.id",)])
def test_figures_fail_on_fixture_or_unknown_generator(extra):
    with pytest.raises(m.MeasureError):
        int1_noise.figures(*plot(extra=extra), 0.5)


def test_figures_fail_on_too_few_devices():
    with pytest.raises(m.MeasureError):
        int1_noise.figures(*plot(ota=9), 0.5)


def run_script(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), PYTHONPATH=ROOT)
    r = subprocess.run([sys.executable, "-m", "estam.int1_noise"], cwd=ROOT, env=env,
                       capture_output=True, text=True)
    figs = dict(ln.split(" = ") for ln in r.stdout.splitlines() if " = " in ln)
    return r, figs


def test_script_prints_figures_and_fails_without_caps(tmp_path):
    write_raw(tmp_path / "noise.raw", *plot())
    (tmp_path / "noise_caps.txt").write_text("cs1_pf = 0.25\n")
    r, figs = run_script(tmp_path)
    assert r.returncode == 0, r.stderr
    out, _ = int1_noise.figures(*plot(), 0.25)
    assert float(figs["noise_gain"]) == 4.0
    for k in ("noise_inband_nv2", "noise_folded_nv2", "noise_ota_nv2"):
        assert float(figs[k]) == pytest.approx(out[k], rel=1e-5)
    for text in ("cs1 = 0.25\n", "cs1_pf = quarter\n", "cs1_pf = 0..25\n", "cs1_pf = 0\n", ""):
        (tmp_path / "noise_caps.txt").write_text(text)
        r, figs = run_script(tmp_path)
        assert r.returncode != 0 and "noise_ota_nv2" not in figs, text
    (tmp_path / "noise_caps.txt").unlink()
    r, figs = run_script(tmp_path)
    assert r.returncode != 0 and "noise_ota_nv2" not in figs and "error" in r.stderr


# --- on the simulator -------------------------------------------------------------------

def copy_project(dest):
    files = subprocess.run(["git", "ls-files", "-z", "--cached", "--others", "--exclude-standard"],
                           cwd=ROOT, capture_output=True, text=True, check=True).stdout
    for f in filter(None, files.split("\0")):
        if os.path.isfile(os.path.join(ROOT, f)):
            os.makedirs(os.path.dirname(os.path.join(dest, f)), exist_ok=True)
            shutil.copy2(os.path.join(ROOT, f), os.path.join(dest, f))


def int1_ac(root, out):
    r = subprocess.run(["signoff", "sim", "signoff/estam.toml", "int1_ac", "--corner", "tt",
                        "--at", "fsr=0", "-j", "1", "--out", str(out)],
                       cwd=root, capture_output=True, text=True, timeout=600)
    line = [ln for ln in r.stdout.splitlines() if ln.startswith("int1_ac tt fsr=0.0: ")]
    assert r.returncode == 0 and len(line) == 1, r.stdout[-3000:] + r.stderr[-3000:]
    pairs = dict(p.split("=", 1) for p in line[0].split(": ", 1)[1].split(", "))
    keys = ("noise_inband_nv2", "noise_folded_nv2", "ugbw_mhz")
    assert all(k in pairs for k in keys), line[0]
    return {k: float(pairs[k]) for k in keys}


@pytest.mark.sim
def test_sim_gate_caps(tmp_path):
    # a check that cannot run fails: no skip without signoff or ngspice
    assert shutil.which("signoff") and shutil.which("ngspice"), "signoff or ngspice not on PATH"
    shared = os.path.join(os.path.dirname(ROOT), "shared")
    assert os.path.isdir(shared), f"no {shared}"
    os.symlink(shared, tmp_path / "shared")
    root = tmp_path / "estam"
    copy_project(root)
    a = int1_ac(root, tmp_path / "plain")
    # 0.5 pF on each summing node
    deck = root / "benches" / "int1_ac.sp"
    lines = deck.read_text().splitlines(keepends=True)
    at = [k for k, ln in enumerate(lines) if ln.startswith(".csparam cs1_pf")]
    assert len(at) == 1
    lines[at[0]:at[0]] = ["xgcp xp 0 sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81\n",
                          "xgcn xn 0 sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81\n"]
    deck.write_text("".join(lines))
    b = int1_ac(root, tmp_path / "patched")
    msg = (f"in-band {a['noise_inband_nv2']} -> {b['noise_inband_nv2']} nV^2, folded "
           f"{a['noise_folded_nv2']} -> {b['noise_folded_nv2']} nV^2, ugbw {a['ugbw_mhz']} -> "
           f"{b['ugbw_mhz']} MHz")
    assert b["ugbw_mhz"] < 0.95 * a["ugbw_mhz"], "the gate caps did not load the loop: " + msg
    assert b["noise_inband_nv2"] == pytest.approx(a["noise_inband_nv2"], rel=0.02), msg
    assert b["noise_folded_nv2"] / a["noise_folded_nv2"] == \
        pytest.approx(b["ugbw_mhz"] / a["ugbw_mhz"], rel=0.15), msg
