import math

import numpy as np
import pytest

from estam import int2_ac as b
from estam import measure as m

PORTS = "v1p v1n vrefp vrefn vcm v2p v2n bit bitb lg rtn rst ib p1 p1d p2 p2d vdd vss"

FLAT = f"""* flat, as extracted
.subckt int2 {PORTS}
X0 xota_fp sp xota_tail vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=6.25 l=2
X1 xota_fn sn xota_tail vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=6.25 l=2
X2 sp p2 sp_n vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=2 l=0.15
X3 sp v2p sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X4 xota_sp xota_cmc vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=3 l=1
X5 xota_cmc p2 xota_crpg vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=0.5 l=0.15
+ nf=1
X6 sn v2n sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
Cw1 sp xota_tail 1e-16
.ends int2
"""

HIER = f"""* int2 -> ota -> devices
.subckt int2 {PORTS}
xcf sp v2p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xs8 sp_n sp p2 p2b vdd vss tg
xota sn sp v2p v2n vcm ib p1 p2 vdd vss ota
.ends int2
.subckt ota inp inn outp outn vcm ib p1 p2 vdd vss
xm1 fn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=50 l=2 nf=1 as=1 ad=1 ps=4 pd=4
xm2 fp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=50 l=2 nf=1 as=1 ad=1 ps=4 pd=4
xm12 sp cmc vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 as=1 ad=1 ps=4 pd=4
xccp outp cmc sky130_fd_pr__cap_mim_m3_1 w=7 l=7
.ends ota
.subckt tg a b en enb vdd vss
xn a en b vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 as=1 ad=1 ps=4 pd=4
.ends tg
"""


def body(text):
    lines = text.splitlines()
    start = next(i for i, line in enumerate(lines) if line.startswith(".subckt int2_brk"))
    return lines[start], lines[start + 1:lines.index(".ends", start)]


def test_flat_moves_only_the_gates():
    text, moved = b.broken_netlist(FLAT)
    head, lines = body(text)
    assert head.split()[-6:] == ["sp", "sn", "xota_cmc", "spg", "sng", "cmg"]
    assert moved == {"sp": 1, "sn": 1, "xota_cmc": 1}
    before = [b.element_line(b.split_element(line)) for line in b.logical_lines(FLAT)[1:-1]]
    changed = [(x, y) for x, y in zip(before, lines) if x != y]
    assert len(lines) == len(before)
    assert [y.split()[:5] for _, y in changed] == [
        ["x0", "xota_fp", "spg", "xota_tail", "vss"],
        ["x1", "xota_fn", "sng", "xota_tail", "vss"],
        ["x4", "xota_sp", "cmg", "vss", "vss"],
    ]
    assert "x5 xota_cmc p2 xota_crpg vss" in lines[5]
    assert lines[7] == "cw1 sp xota_tail 1e-16"


def test_hierarchical_is_flattened_and_broken():
    text, moved = b.broken_netlist(HIER)
    _, lines = body(text)
    assert moved == {"sp": 1, "sn": 1, "xota_cmc": 1}
    assert lines == [
        "xcf sp v2p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85",
        "xxs8_xn sp_n p2 sp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 as=1 ad=1 ps=4 pd=4",
        "xxota_xm1 xota_fn sng xota_tail vss sky130_fd_pr__nfet_01v8_lvt w=50 l=2 nf=1 as=1 ad=1 ps=4 pd=4",
        "xxota_xm2 xota_fp spg xota_tail vss sky130_fd_pr__nfet_01v8_lvt w=50 l=2 nf=1 as=1 ad=1 ps=4 pd=4",
        "xxota_xm12 xota_sp cmg vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 as=1 ad=1 ps=4 pd=4",
        "xxota_xccp v2p xota_cmc sky130_fd_pr__cap_mim_m3_1 w=7 l=7",
    ]
    assert ".subckt ota inp inn outp outn vcm ib p1 p2 vdd vss" in text


def test_missing_summing_node_fails():
    with pytest.raises(b.BenchError, match="net sp is not in the int2 netlist.*label sp"):
        b.broken_netlist(FLAT.replace(" sp ", " sp_x "))


def test_missing_cmfb_net_fails():
    with pytest.raises(b.BenchError, match="net xota_cmc is not in"):
        b.broken_netlist(FLAT.replace("xota_cmc", "n17"))


def test_net_without_gates_fails():
    flat = FLAT.replace("X1 xota_fn sn xota_tail", "X1 xota_fn xota_tail sn")
    with pytest.raises(b.BenchError, match="net sn drives no MOS gate"):
        b.broken_netlist(flat)


def test_parameterised_instance_fails():
    with pytest.raises(b.BenchError, match="parameters"):
        b.broken_netlist(HIER.replace("vdd vss ota", "vdd vss ota w=2"))


def two_pole(a0, f1, f2):
    """T(s) = a0/((1 + s/w1)(1 + s/w2)) with its exact crossover and phase margin."""
    w1, w2 = 2 * math.pi * f1, 2 * math.pi * f2
    qa, qb, qc = 1 / (w1 * w2) ** 2, 1 / w1 ** 2 + 1 / w2 ** 2, 1 - a0 ** 2
    wu = math.sqrt((-qb + math.sqrt(qb * qb - 4 * qa * qc)) / (2 * qa))
    pm = 180 - math.degrees(math.atan(wu / w1) + math.atan(wu / w2))
    f = np.logspace(3, math.log10(3e9), 262)
    s = 2j * math.pi * f
    return f, a0 / ((1 + s / w1) * (1 + s / w2)), wu / (2 * math.pi), pm


def test_margin_of_a_two_pole_loop():
    f, t, fu, pm = two_pole(1e4, 3e3, 30e6)
    got_fu, got_pm = b.margin(f, t)
    assert abs(fu / 1e6 - 23.6) < 0.1 and abs(pm - 51.8) < 0.2
    assert got_fu == pytest.approx(fu, rel=0.01)
    assert got_pm == pytest.approx(pm, abs=0.3)


def test_margin_refuses_positive_feedback():
    f, t, _, _ = two_pole(1e4, 3e3, 30e6)
    with pytest.raises(m.MeasureError, match="not negative feedback"):
        b.margin(f, -t)


def test_margin_without_crossing_fails():
    f, t, _, _ = two_pole(1e4, 3e3, 30e6)
    with pytest.raises(m.MeasureError, match="does not fall through 0 dB"):
        b.margin(f[:100], t[:100])


def test_tian_recovers_the_loop_gain():
    # a single loop of gain t broken between impedances zd (driving side) and zl (gate side)
    t = np.array([1000, 10 - 3j, 0.5j])
    for r in (1e-3, 0.3, 5.0):
        tv = t * (1 + r) + r
        ti = t * (1 + 1 / r) + 1 / r
        assert np.allclose(b.tian(tv, ti), t)


def test_return_ratios_of_the_runs():
    tv, ti = b.return_ratios(np.array([-4.0]), np.array([2.0]), np.array([0.5]), 2.0)
    assert tv[0] == 2.0 and ti[0] == 3.0


def test_levels_per_condition():
    assert b.levels(0, 1.8) == {"lg1": 0.0, "lg2": 0.0, "rtn1": 0.0, "rtn2": 0.0}
    assert b.levels(1, 1.8) == {"lg1": 1.8, "lg2": 1.8, "rtn1": 0.0, "rtn2": 0.0}
    assert b.levels(2, 1.8) == {"lg1": 0.0, "lg2": 0.0, "rtn1": 0.0, "rtn2": 1.8}
    with pytest.raises(b.BenchError):
        b.levels(3, 1.8)


def test_unfilled_template_field_fails():
    with pytest.raises(b.BenchError, match="vcm"):
        b.deck("vvcm a 0 @vcm@\nalter @vp1[dc] = @vdd@\n", {"vdd": 1.8})
