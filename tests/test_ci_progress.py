"""Tests of tools/ci_progress.py."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import ci_progress as cp  # noqa: E402


@pytest.mark.parametrize("items", [[("a", 3.0), ("b", 1.0)], [("b", 1.0), ("a", 3.0)]])
def test_worst_both_orders(items):
    assert cp.worst(items, 0, None) == ("b", 1.0)
    assert cp.worst(items, None, 5) == ("a", 3.0)
    assert cp.worst(items, 0, 2) == ("a", 3.0)   # 3 is 2 from the middle, 1 is 0


def test_table_reads_finished_runs_only(tmp_path):
    for run, text in [("tt_fsr_0_vin_fs_0.9", "err_pct = 0.5\nengages = 3\npower_mw = 1.0\n"),
                      ("ss_hot_fsr_0_vin_fs_0.9", "err_pct = 2.5\n"),
                      ("tt_fsr_0_vdd_1.62_vin_fs_0.5", "engages = 0\n"),
                      ("tt_fsr_0_vdd_1.62_vin_fs_-0.5", "engages = 1\n")]:
        d = tmp_path / "mod_dc" / run
        d.mkdir(parents=True)
        (d / "post.log").write_text(text)
    (tmp_path / "mod_dc" / "ff_cold_fsr_0_vin_fs_0.9").mkdir()      # started, not finished
    t = {line.split(" | ")[0].lstrip("| "): line for line in cp.table(str(tmp_path))[2:]}
    assert "| 2 of 16 | 2.5 % FS | ss hot fsr 0 vin fs 0.9 | missed |" in t["dc_error"]
    assert "| 1 of 4 | 3 " in t["adapt_engages"] and t["adapt_engages"].endswith("| met |")
    assert "| 2 of 16 | 1 | tt fsr 0 vdd 1.62 vin fs -0.5 |" in t["half_scale_quiet"] and t["half_scale_quiet"].endswith("| missed |")
    assert t["detector_margin"].endswith("not measured yet |")


def test_missing_folder_fails(tmp_path):
    r = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "ci_progress.py"), str(tmp_path / "none")],
                       capture_output=True, text=True)
    assert r.returncode == 2
