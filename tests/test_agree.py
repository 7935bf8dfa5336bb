"""Tests of the agreement bench's transistor-side reading (estam/agree.py) on synthetic records
made by tests/cases/make_cases.py from the ideal loop, whose input is known."""
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "tests", "cases"))

from estam import agree                  # noqa: E402
from estam import measure as m           # noqa: E402
import make_cases                        # noqa: E402


def synthetic(tmp_path, u, fsr=0):
    path = tmp_path / "mod_dc.dat"
    make_cases.record(str(path), u, fsr)
    return m.read_wrdata(path, agree.COLUMNS)


@pytest.mark.parametrize("u", [0.89, 0.8973, 0.9, 0.9061, 0.91, -0.9034])
def test_residue_removed_gives_the_input(tmp_path, u):
    d = synthetic(tmp_path, u)
    bits, x1 = agree.transistor_record(d, 1.0)
    assert bits.size == 128 and x1.size == 129
    raw, cor = agree.decodes(bits, x1)
    assert cor == pytest.approx(u, abs=1e-4)     # 0.01% FS


def test_raw_decode_misses_where_the_corrected_one_does_not(tmp_path):
    # R27: single triangular windows of the ideal loop err by up to about 0.8% FS near 0.9 FS
    errs = []
    for u in np.linspace(0.89, 0.91, 21):
        bits, x1 = agree.transistor_record(synthetic(tmp_path, u), 1.0)
        raw, cor = agree.decodes(bits, x1)
        errs.append((abs(raw - u), abs(cor - u)))
    errs = np.array(errs)
    assert errs[:, 0].max() > 2e-3
    assert errs[:, 1].max() < 1e-4


def test_x1_sign_or_scale_wrong_is_seen(tmp_path):
    d = synthetic(tmp_path, 0.9061)
    bits, x1 = agree.transistor_record(d, 1.0)
    _, cor = agree.decodes(bits, x1)
    _, flipped = agree.decodes(bits, -x1)
    _, halved = agree.decodes(bits, x1 / 2)
    assert abs(cor - 0.9061) < 1e-4
    assert abs(flipped - 0.9061) > 10 * abs(cor - 0.9061) + 1e-4
    assert abs(halved - 0.9061) > 10 * abs(cor - 0.9061) + 1e-4


def test_vref_scales_x1(tmp_path):
    d = synthetic(tmp_path, 0.9061)
    b1, x1 = agree.transistor_record(d, 1.0)
    b2, x2 = agree.transistor_record(d, 2.0)
    assert np.array_equal(b1, b2)
    assert np.allclose(x2, x1 / 2)


def test_short_record_fails(tmp_path):
    d = synthetic(tmp_path, 0.9)
    keep = d["time"] < d["time"][-1] * 0.5
    short = {k: v[keep] for k, v in d.items()}
    with pytest.raises(m.MeasureError):
        agree.transistor_record(short, 1.0)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "mod_dc.dat"
    make_cases.record(str(path), 0.9, 0)
    text = path.read_text().replace("v1d", "v1x", 1)
    path.write_text(text)
    with pytest.raises(m.MeasureError):
        m.read_wrdata(path, agree.COLUMNS)


def test_deck_copy_keeps_the_title_and_body():
    text = agree.deck("mod_dc: title\n.include $ROOT/cells/int1.spice\nr1 a b 1\n.end\n",
                      "/h.spice", "/n.spice", "/root")
    lines = text.splitlines()
    assert lines[0] == "mod_dc: title"
    assert lines[1:3] == [".include /h.spice", ".include /n.spice"]
    assert ".include /root/cells/int1.spice" in lines
    with pytest.raises(agree.BenchError):
        agree.deck("\n.end\n", "/h", "/n", "/r")


def test_rusage_seconds_reads_one_line():
    log = "Total elapsed time (seconds) = 146.9\nTransient analysis time = 143.998\n"
    assert agree.rusage_seconds(log) == pytest.approx(143.998)
    with pytest.raises(agree.BenchError):
        agree.rusage_seconds("nothing here")
    with pytest.raises(agree.BenchError):
        agree.rusage_seconds(log + log)
