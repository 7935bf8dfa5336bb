import math
from pathlib import Path

import numpy as np
import pytest

from estam import int1_noise
from estam import measure as m
from estam import model_ota as mo

CASES = Path(__file__).parent / "cases" / "model_ota"
INT1 = (CASES / "int1_small.spice").read_text()
INT2 = (CASES / "int2_flat.spice").read_text()
U1 = (11.03, 11.03)
U2 = (4.85, 4.85)


# capacitors

def test_int1_groups_with_m():
    g = mo.cap_groups(INT1, "int1", mo.INT1_CAPS)
    assert g == {"cs1a": {U1: 1}, "cs1b": {U1: 1}, "cd1": {U1: 1}, "cf1": {U1: 7}}


def test_int2_groups_of_an_extracted_netlist():
    # plates in either order, a continuation line, parasitics and other mims left out
    g = mo.cap_groups(INT2, "int2", mo.INT2_CAPS)
    assert g == {"cs2": {U2: 3}, "cd2": {U2: 1}, "cf2": {U2: 4}, "cx": {U2: 2}}


def test_caps_from_units_and_summing_nodes():
    g1 = mo.cap_groups(INT1, "int1", mo.INT1_CAPS)
    g2 = mo.cap_groups(INT2, "int2", mo.INT2_CAPS)
    c = mo.caps_pf(g1, g2, {U1: 0.24, U2: 0.055}, (3.0, 1.0))
    want = {"cs1_fsr0": 0.48, "cs1_fsr1": 0.24, "cd1": 0.24, "cf1": 1.68, "cs2": 0.165,
            "cd2": 0.055, "cf2": 0.22, "cx": 0.11, "cp1": 3.0 - 0.48 - 0.24 - 1.68,
            "cp2": 1.0 - 0.165 - 0.055 - 0.22}
    assert c == pytest.approx(want, rel=1e-12)


def test_summing_node_below_its_mims_fails():
    g1 = mo.cap_groups(INT1, "int1", mo.INT1_CAPS)
    g2 = mo.cap_groups(INT2, "int2", mo.INT2_CAPS)
    with pytest.raises(mo.BenchError, match="cp1"):
        mo.caps_pf(g1, g2, {U1: 0.25, U2: 0.05}, (2.0, 1.0))
    with pytest.raises(mo.BenchError, match="no simulated value"):
        mo.caps_pf(g1, g2, {U1: 0.25}, (3.0, 1.0))


def test_missing_group_fails():
    text = "\n".join(ln for ln in INT2.splitlines() if not ln.startswith("X7 "))
    with pytest.raises(mo.BenchError, match="net dn is not in the netlist"):
        mo.cap_groups(text, "int2", mo.INT2_CAPS)
    # the nets are there, the units are not
    text = INT2.replace("X7 sn_n dn sky130_fd_pr__cap_mim_m3_1", "X7 sn_n dn sky130_fd_pr__nfet_01v8")
    with pytest.raises(mo.BenchError, match="no mim unit between sn_n and dn"):
        mo.cap_groups(text, "int2", mo.INT2_CAPS)


def test_unequal_sides_fail_either_way():
    more_n = INT2.replace("X18 cxsn cxon sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85",
                          "X18 cxsn cxon sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85\n"
                          "X99 cxsn cxon sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85")
    with pytest.raises(mo.BenchError, match="group cx differs between its sides: 2 x 4.85x4.85 against 3"):
        mo.cap_groups(more_n, "int2", mo.INT2_CAPS)
    more_p = INT1.replace("xcfp sp v1p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=7",
                          "xcfp sp v1p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=8")
    with pytest.raises(mo.BenchError, match="group cf1 differs between its sides: 8 x"):
        mo.cap_groups(more_p, "int1", mo.INT1_CAPS)
    size = INT1.replace("xcdn sn_n dn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03",
                        "xcdn sn_n dn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.3")
    with pytest.raises(mo.BenchError, match="group cd1 differs"):
        mo.cap_groups(size, "int1", mo.INT1_CAPS)


def test_renamed_net_fails_with_the_label_hint():
    text = INT2.replace("cxsp", "a_1044_n2210#")
    with pytest.raises(mo.BenchError, match="net cxsp is not in the netlist.*labelled"):
        mo.cap_groups(text, "int2", mo.INT2_CAPS)


def test_garbled_mim_or_cell_fails():
    with pytest.raises(mo.BenchError, match="not a number"):
        mo.cap_groups(INT1.replace("m=7", "m=seven"), "int1", mo.INT1_CAPS)
    with pytest.raises(mo.BenchError, match="multiplier"):
        mo.cap_groups(INT1.replace("m=7", "m=6.5"), "int1", mo.INT1_CAPS)
    with pytest.raises(mo.BenchError, match="no w or l"):
        mo.cap_groups(INT1.replace("w=11.03 l=11.03 m=7", "m=7"), "int1", mo.INT1_CAPS)
    with pytest.raises(mo.BenchError, match="no subcircuit int2"):
        mo.cap_groups(INT1, "int2", mo.INT2_CAPS)
    with pytest.raises(mo.BenchError, match="no .ends"):
        mo.cap_groups(INT2.replace(".ends int2", ""), "int2", mo.INT2_CAPS)


# static transfer

A0, VK = 2000.0, 0.5175       # incremental gain A0/(1 + 5 (vo/vk)^4): 20 dB at 1.300 V


def table(vo):
    return vo, -vo / (A0 / (1 + (vo / VK) ** 4))


def test_transfer_known_gain_and_ends():
    vo, vs = table(np.linspace(-1.6, 1.6, 161))
    got_vo, got_vs = mo.transfer(vo[::-1], vs[::-1])       # either order of the sweep
    assert np.all(np.diff(got_vo) > 0)
    assert mo.mid_gain_db(got_vo, got_vs) == pytest.approx(20 * math.log10(A0), abs=0.01)
    # cut one point past 20 dB on each side: 1.30 V lies between 1.28 and 1.30 (grid of 20 mV)
    assert got_vo[-1] == pytest.approx(1.32) and got_vo[0] == pytest.approx(-1.32)
    assert np.array_equal(got_vs, vs[(vo > -1.33) & (vo < 1.33)])


def test_transfer_of_a_short_sweep_fails():
    vo, vs = table(np.linspace(-0.8, 1.6, 121))
    with pytest.raises(m.MeasureError, match="low end stops at -0.8"):
        mo.transfer(vo, vs)
    # reaching 0.9 V is enough without 20 dB
    vo, vs = table(np.linspace(-0.9, 0.9, 91))
    assert mo.transfer(vo, vs)[0][0] == pytest.approx(-0.9)


def test_transfer_of_swapped_summing_nodes_fails():
    vo, vs = table(np.linspace(-1.6, 1.6, 161))
    with pytest.raises(m.MeasureError, match="swapped"):
        mo.transfer(vo, -vs)


def test_transfer_garbled_fails():
    vo, vs = table(np.linspace(-1.6, 1.6, 161))
    bad = vs.copy()
    bad[40] = math.nan
    with pytest.raises(m.MeasureError, match="non-finite"):
        mo.transfer(vo, bad)
    with pytest.raises(m.MeasureError, match="equal-length"):
        mo.transfer(vo, vs[:-1])
    twice = vo.copy()
    twice[81] = twice[80]
    with pytest.raises(m.MeasureError, match="two points"):
        mo.transfer(twice, vs)
    bump = vs.copy()
    bump[100] += 1e-3
    with pytest.raises(m.MeasureError, match="rises"):
        mo.transfer(vo, bump)


def write_dat(path, scale, cols):
    names = list(cols)
    lines = [" ".join(["v-sweep", *names])]
    for k, x in enumerate(scale):
        lines.append(" ".join(f"{v:.10e}" for v in [x, *(cols[n][k] for n in names)]))
    path.write_text("\n".join(lines) + "\n")


def test_read_sweep_joins_three_ranges(tmp_path):
    for part, vd in (("lo", np.linspace(-0.3, -0.02, 29)), ("mid", np.linspace(-0.02, 0.02, 81)),
                     ("hi", np.linspace(0.02, 0.3, 29))):
        write_dat(tmp_path / f"a_{part}.dat", vd, {"vo": -100 * vd, "vs": vd / 1e3, "voc": 0.8 + vd})
    vo, vs, voc = mo.read_sweep(tmp_path, "a")
    assert vo.size == 29 + 81 + 29 - 2
    assert np.all(np.diff(vo) < 0) and vs == pytest.approx(-vo / 1e5)
    (tmp_path / "a_hi.dat").write_text("v-sweep vo vs voc\n0.02 -2 2e-5 0.82\n0.03 -3 3e-5\n")
    with pytest.raises(m.MeasureError):
        mo.read_sweep(tmp_path, "a")
    (tmp_path / "a_hi.dat").unlink()
    with pytest.raises(m.MeasureError):
        mo.read_sweep(tmp_path, "a")


# slew

def slewing(t, steps, up, down, vlin=0.1, kick=0.0):
    """An output that jumps `kick` V against each step, slews at `up`/`down` V/s to the new
    level, then settles exponentially (slope continuous)."""
    v = np.zeros_like(t)
    level = 0.0
    for k, (t0, target) in enumerate(steps):
        t1 = steps[k + 1][0] if k + 1 < len(steps) else t[-1] + 1
        seg = (t >= t0) & (t < t1)
        d = abs(target - level) + kick
        sign = 1.0 if target > level else -1.0
        rate = up if sign > 0 else down
        ts = max(d - vlin, 0) / rate
        x = t[seg] - t0
        e = np.where(x < ts, d - rate * x, min(d, vlin) * np.exp(-(x - ts) * rate / vlin))
        v[seg] = target - sign * e
        level = target
    return v


T = np.arange(0, mo.STOP_T, 10e-12)
LEVELS = list(zip(mo.STEP_T, (-0.8, 0.0, -0.56, 0.0)))


@pytest.mark.parametrize("up,down", [(200e6, 150e6), (150e6, 200e6)])
def test_slew_rate_is_the_lower_direction(up, down):
    v = slewing(T, LEVELS, up, down, kick=0.05)
    sr, rates, slews = mo.slew_rate(T, v)
    assert slews
    assert sr == pytest.approx(150.0, rel=0.01)
    assert [r[0] for r in rates] == [-1, 1, -1, 1]
    assert [r[1] for r in rates] == pytest.approx([-0.8, 0.8, -0.56, 0.56], abs=1e-3)
    assert rates[1][2] / 1e6 == pytest.approx(up / 1e6, rel=0.01)
    assert rates[0][2] / 1e6 == pytest.approx(down / 1e6, rel=0.01)


def test_linear_settling_is_not_slewing():
    v = np.zeros_like(T)
    level = 0.0
    for k, (t0, target) in enumerate(LEVELS):
        seg = T >= t0
        v[seg] = target + (level - target) * np.exp(-(T[seg] - t0) / 2e-9)
        level = target
    sr, rates, slews = mo.slew_rate(T, v)
    assert not slews
    # the fastest 0.5 ns slope of a 0.8 V step with a 2 ns time constant
    assert sr == pytest.approx(0.8 * (1 - math.exp(-0.25)) / 0.5e-9 / 1e6, rel=0.02)


def test_slew_record_garbled_fails():
    v = slewing(T, LEVELS, 200e6, 200e6)
    bad = v.copy()
    bad[500] = math.nan
    with pytest.raises(m.MeasureError, match="non-finite"):
        mo.slew_rate(T, bad)
    with pytest.raises(m.MeasureError, match="outside the record"):
        mo.slew_rate(T[:20000], v[:20000])
    with pytest.raises(m.MeasureError, match="out and back"):
        mo.slew_rate(T, slewing(T, list(zip(mo.STEP_T, (-0.8, -1.6, -0.56, 0.0))), 2e8, 2e8))
    with pytest.raises(m.MeasureError, match="ratio"):
        mo.slew_rate(T, slewing(T, list(zip(mo.STEP_T, (-0.8, 0.0, -0.8, 0.0))), 2e8, 2e8))


def test_pwl_of_the_steps():
    assert mo.pwl(0.8, (0.75, 0.0, 0.525, 0.0), times=(1e-8, 2e-8, 3e-8, 4e-8), edge=1e-10, stop=5e-8) == (
        "0 0.8 1e-08 0.8 1.01e-08 1.55 2e-08 1.55 2.01e-08 0.8 3e-08 0.8 3.01e-08 1.325 "
        "4e-08 1.325 4.01e-08 0.8 5e-08 0.8")


# noise

F = np.logspace(0, 9, 181)
MODEL = "msky130_fd_pr__nfet_01v8"


def plot(ota=12, poly=(1e-20, 2e-21), extra=()):
    cols = {"frequency": F, "inoise_spectrum": np.full_like(F, 1e-3)}
    for k in range(1, ota + 1):
        s = 2e-12 / F if k <= 2 else np.full_like(F, 1e-16 * k)
        cols[f"onoise.m.xdut.xm{k}.{MODEL}"] = np.sqrt(s)
        cols[f"onoise.m.xdut.xm{k}.{MODEL}.1overf"] = np.sqrt(s)
    cols[f"onoise.m.xbias.xm1.{MODEL}"] = np.full_like(F, 1e-6)
    for name, v in zip(("rbody", "rhead"), poly):
        cols[f"onoise_r.xbias.xr1.{name}"] = np.full_like(F, v)
        cols[f"onoise_r.xbias.xr1.{name}_thermal"] = np.full_like(F, v)
    for n in extra:
        cols[n] = np.full_like(F, 1e-9)
    return list(cols), np.column_stack(list(cols.values()))


def test_spectrum_is_the_sum_of_squares():
    f, s = int1_noise.ota_spectrum(*plot())
    assert np.array_equal(f, F)
    assert s == pytest.approx(2 * 2e-12 / F + 1e-16 * sum(range(3, 13)), rel=1e-12)


def test_spectrum_refuses_fixture_noise_and_short_plots():
    with pytest.raises(m.MeasureError, match="fixture rfp"):
        int1_noise.ota_spectrum(*plot(extra=("onoise_rfp",)))
    with pytest.raises(m.MeasureError, match="9 OTA devices"):
        int1_noise.ota_spectrum(*plot(ota=9))
    names, data = plot()
    with pytest.raises(m.MeasureError, match="frequency"):
        int1_noise.ota_spectrum(names[1:], data[:, 1:])


def test_poly_resistors_must_make_noise():
    found = int1_noise.poly_noise(*plot())
    assert found == {"onoise_r.xbias.xr1.rbody": 1e-20, "onoise_r.xbias.xr1.rhead": 2e-21}
    with pytest.raises(m.MeasureError, match="without noise: onoise_r.xbias.xr1.rhead"):
        int1_noise.poly_noise(*plot(poly=(1e-20, 0.0)))
    with pytest.raises(m.MeasureError, match="no noise generator of a resistor"):
        int1_noise.poly_noise(*plot(poly=()))


# runs

def test_printed_figures():
    log = "fud = 6.8e7\nugbw_mhz = 5.0e+01\nugbw_mhz = 4.99e+01\nugbw_p1_mhz = 6.7e+01\n"
    assert mo.printed(log, ("ugbw_mhz", "ugbw_p1_mhz")) == {"ugbw_mhz": 49.9, "ugbw_p1_mhz": 67.0}
    with pytest.raises(mo.BenchError, match="prints no ugbw_p1_mhz"):
        mo.printed(log.replace("ugbw_p1", "ugbw_p0"), ("ugbw_mhz", "ugbw_p1_mhz"))
    with pytest.raises(mo.BenchError, match="not a number"):
        mo.printed(log + "ugbw_mhz = 4.9e+0x\n", ("ugbw_mhz",))
    with pytest.raises(mo.BenchError, match="not a positive"):
        mo.printed(log + "ugbw_mhz = -1\n", ("ugbw_mhz",))


def test_int1_deck_copy():
    text = mo.int1_deck("int1_ac: title\nvsup vsups 0 {vdd}\n.control\nnoise v(xp,xn) vijp dec 20 1 1g 1\n"
                        ".endc\n.end\n", "/h/header.spice", "/n/cells.spice", 1)
    assert text.splitlines()[:5] == ["int1_ac: title", '.include "/h/header.spice"', ".param fsr=1",
                                     '.include "/n/cells.spice"', "vsup vsups 0 {vdd}"]
    with pytest.raises(mo.BenchError, match="klu"):
        mo.int1_deck("t\n.options method=gear klu\n.end\n", "h", "n", 0)
    with pytest.raises(mo.BenchError, match="title"):
        mo.int1_deck(".include x\n.end\n", "h", "n", 0)
