"""The rows that an unfinished `signoff run signoff/estam.toml` has measured so far, read from
its run folders: for each row, the finished runs, the worst figure and where, and whether every
finished run meets the row's limit.

    python3 tools/ci_progress.py build/signoff/estam/spec

signoff writes its own table only at the end of a run; this reads the figures that each finished
run printed. A row with no finished run is printed as not measured yet.
"""
import glob
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from estam import measure  # noqa: E402

VALUE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")


def values(path):
    """The `name = number` lines of a log, or {} where there is no log yet."""
    found = {}
    if os.path.exists(path):
        for line in open(path, errors="replace"):
            m = VALUE.match(line)
            if m:
                try:
                    found[m[1]] = float(m[2])
                except ValueError:
                    pass
    return found


def runs(root, bench, logs):
    """{run folder: figures} of a bench."""
    out = {}
    for d in sorted(glob.glob(os.path.join(root, bench, "*", ""))):
        v = {}
        for f in logs:
            v |= values(os.path.join(d, f))
        out[os.path.basename(os.path.dirname(d))] = v
    return out


def worst(items, lo, hi):
    """The (where, value) farthest on the wrong side: the least for a lower limit, the greatest
    for an upper one, the farthest from the middle for both."""
    if lo is None or hi is None:
        return measure.worst(dict(items), "min" if hi is None else "max")
    if not items:
        raise ValueError("worst: no values")
    mid = (lo + hi) / 2
    return max(items, key=lambda x: abs(x[1] - mid))


def rows(root):
    i1 = runs(root, "int1_ac", ["run.log"])
    i2 = runs(root, "int2_ac", ["command.log"])
    bs = runs(root, "bias_start", ["run.log"])
    md = runs(root, "mod_dc", ["post.log"])
    dm = runs(root, "det_mc", ["run.log", "post.log"])
    at_corner = lambda k: "vdd" not in k
    low_supply = lambda k: "vdd_1.62" in k
    return [
        ("ota1_ugbw", i1, None, "ugbw_mhz", 25, None, 8, "MHz"),
        ("ota1_pm", i1, None, "pm_deg", 60, None, 8, "deg"),
        ("cm1_pm", i1, None, "cm_pm_deg", 45, None, 8, "deg"),
        ("ota2_ugbw", i2, None, "ugbw_mhz", 25, None, 12, "MHz"),
        ("ota2_pm", i2, None, "pm_deg", 60, None, 12, "deg"),
        ("cm2_pm", i2, None, "cm_pm_deg", 45, None, 12, "deg"),
        ("bias_startup", bs, None, "started_pct", 95, 105, 8, "%"),
        ("dc_error", md, at_corner, "err_pct", None, 2, 16, "% FS"),
        ("adapt_engages", md, lambda k: k.startswith("tt_") and at_corner(k), "engages", 1, None, 4, ""),
        ("swing_low_supply", md, lambda k: low_supply(k) and re.search(r"vin_fs_-?0\.9$", k), "swing_margin_mv", 0, None, 16, "mV"),
        ("half_scale_quiet", md, lambda k: low_supply(k) and re.search(r"vin_fs_-?0\.5$", k), "engages", None, 0, 16, ""),
        ("power", md, lambda k: k.startswith("tt_") and at_corner(k), "power_mw", None, 2.4, 4, "mW"),
        ("detector_margin", dm, None, "clip_margin_mv", 100, None, 60, "mV"),
        ("detector_hysteresis", dm, None, "hyst_mv", 50, None, 60, "mV"),
        ("half_scale_offset", md, lambda k: "0.505" in k, "gs_cycles", None, 0, 8, "cycles"),
    ]


def table(root):
    lines = ["| row | runs finished | worst so far | where | status so far |", "|---|---|---|---|---|"]
    for name, data, pick, fig, lo, hi, total, unit in rows(root):
        items = [(k, v[fig]) for k, v in data.items() if (pick is None or pick(k)) and fig in v]
        if not items:
            lines.append(f"| {name} | 0 of {total} | - | - | not measured yet |")
            continue
        where, w = worst(items, lo, hi)
        ok = all((lo is None or x >= lo) and (hi is None or x <= hi) for _, x in items)
        figure = f"{w:g} {unit}".strip()
        lines.append(f"| {name} | {len(items)} of {total} | {figure} | {where.replace('_', ' ')} | "
                     f"{'met' if ok else 'missed'} |")
    return lines


def main(argv):
    if len(argv) != 1 or not os.path.isdir(argv[0]):
        print("usage: python3 tools/ci_progress.py SPEC_FOLDER (an existing folder)", file=sys.stderr)
        return 2
    print("\n".join(table(argv[0])))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
