"""Tests of the command benches' ngspice runner (estam/ngrun.py): header levels, error lines."""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
CASES = os.path.join(ROOT, "tests", "cases", "model_comp")

from estam import ngrun     # noqa: E402


def test_header_levels(tmp_path):
    h = tmp_path / "header.spice"
    h.write_text("* tt\n.temp 27\n.param vdd=1.8\n.param vcm=0.8\n.param vrefp=1.3\n.param vrefn=0.3\n")
    assert ngrun.header_levels(h) == {"vdd": 1.8, "vcm": 0.8, "vrefp": 1.3, "vrefn": 0.3}
    h.write_text("* tt\n.param vdd=1.8\n.param vcm=0.8\n.param vrefp=1.3\n")
    with pytest.raises(ngrun.BenchError, match="no .param vrefn"):
        ngrun.header_levels(h)
    h.write_text(".param vdd=1.8v8\n.param vcm=0.8\n.param vrefp=1.3\n.param vrefn=0.3\n")
    with pytest.raises(ngrun.BenchError, match="not a number"):
        ngrun.header_levels(h)
    with pytest.raises(ngrun.BenchError, match="cannot read"):
        ngrun.header_levels(tmp_path / "none.spice")


def test_header_levels_of_a_signoff_header():
    p = ngrun.header_levels(os.path.join(CASES, "header.spice"))
    assert (p["vdd"], p["vcm"], p["vrefp"], p["vrefn"]) == (1.62, 0.8, 1.3, 0.3)
    with pytest.raises(ngrun.BenchError, match="vrefn"):
        ngrun.header_levels(os.path.join(CASES, "header_no_vrefn.spice"))


def test_ngspice_error_lines():
    for line in ("Error: no such vector ca", "error: the transient did not run to its end",
                 "doAnalyses: TRAN:  Timestep too small", "Error on line 12 : undefined parameter [w]",
                 "Warning: no such command 'fooo'"):
        assert ngrun.NGSPICE_ERROR.search(line), line
    for line in ("Note: Starting dynamic gmin stepping", "ugbw_mhz = 5.0e+01", "info: done"):
        assert not ngrun.NGSPICE_ERROR.search(line), line
