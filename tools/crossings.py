"""Each block's shortest bench at the crossings of the specification's ranges (tools/crossings.toml),
held to its row or budget; writes doc/crossings.md. Run by `make crossings`, outside CI.

    python3 tools/crossings.py [-j CORES]
"""
import argparse
import datetime
import os
import re
import subprocess
import sys
import tomllib

CONFIG = "tools/crossings.toml"
OUT = "doc/crossings.md"

# bench, its conditions, and the figures held: (figure, kind, bound, what the bound is)
BENCHES = [
    ("int1_ac", {"fsr": "0"}, [("ugbw_mhz", "min", 25, "row ota1_ugbw"), ("pm_deg", "min", 60, "row ota1_pm"),
                               ("cm_pm_deg", "min", 45, "row cm1_pm"), ("ron_max_kohm", "max", 10, "switch budget"),
                               ("noise_ota_nv2", "max", 0.5, "row noise_ota_nv2")]),
    ("int2_ac", {"lowgain": "2"}, [("ugbw_mhz", "min", 25, "row ota2_ugbw"), ("pm_deg", "min", 60, "row ota2_pm"),
                                   ("cm_pm_deg", "min", 45, "row cm2_pm")]),
    ("bias_start", {"tramp": "1e-6"}, [("started_pct", "min", 95, "row bias_startup"),
                                       ("started_pct", "max", 105, "row bias_startup")]),
    ("comp_tb", {}, [("delay_1mv_ns", "max", 20, "comparator budget"), ("right_p1mv", "min", 4, "all +1 mV right"),
                     ("right_m1mv", "min", 4, "all -1 mV right")]),
    ("phases_tb", {}, [("gap_min_ns", "min", 0, "no overlap")]),
    ("gainctl_tb", {}, [("errors", "max", 0, "gain control checks")]),
    ("ota_edge", {}, [("a0_db", "min", 50, "gain at mid-swing")]),
    ("det_mc", {}, [("hyst_mv", "min", 50, "row detector_hysteresis"), ("clip_margin_mv", "min", 100, "row detector_margin")]),
]

LINE = re.compile(r"^(\w+) (\w+)[^:]*: (.*)$")
FAILED = re.compile(r"^the \w+ of bench \w+ exited with")   # signoff sim's line for a failed command, run or post
ERROR = "error"


class CrossingsError(Exception):
    """A bench that printed no figures, or a line that cannot be read."""


def parse(text, bench):
    """The figures a `signoff sim` run printed for one bench: {corner: {name: value}}. Values stay
    text here (a bench may print a range under a name it does not judge); number() reads the
    ones that are held to a bound."""
    out = {}
    for ln in text.splitlines():
        m = LINE.match(ln.strip())
        if not m or m.group(1) != bench:
            continue
        body = m.group(3).strip()
        if FAILED.match(body):
            out[m.group(2)] = {ERROR: body}
            continue
        figs = {}
        for item in body.split(","):
            k, sep, v = item.strip().partition("=")
            if not sep:
                raise CrossingsError(f"{bench}: unreadable figure {item.strip()!r}")
            figs[k] = v
        out[m.group(2)] = figs
    return out


def number(text, what):
    try:
        return float(text)
    except ValueError as e:
        raise CrossingsError(f"{what} = {text!r} is not a number") from e


def judge(value, kind, bound):
    if kind == "min":
        return value >= bound
    if kind == "max":
        return value <= bound
    raise CrossingsError(f"bound kind {kind!r} is neither min nor max")


def table(results, corners):
    """Markdown rows: bench, figure, bound, one value per corner; a missing value is 'no value'."""
    head = "| bench | figure | bound | " + " | ".join(corners) + " |"
    rows = [head, "|" + "---|" * (3 + len(corners))]
    misses = []
    for bench, _, checks in BENCHES:
        for fig, kind, bound, what in checks:
            cells = []
            for c in corners:
                run = results.get(bench, {}).get(c, {})
                if ERROR in run:
                    cells.append("**run failed**")
                    misses.append(f"{bench}.{fig} at {c}: run failed: {run[ERROR]}")
                    continue
                v = run.get(fig)
                if v is not None:
                    v = number(v, f"{bench}.{fig} at {c}")
                if v is None:
                    cells.append("no value")
                    misses.append(f"{bench}.{fig} at {c}: no value")
                elif judge(v, kind, bound):
                    cells.append(f"{v:.4g}")
                else:
                    cells.append(f"**{v:.4g} missed**")
                    misses.append(f"{bench}.{fig} at {c}: {v:.4g} against {kind} {bound}")
            sign = ">=" if kind == "min" else "<="
            rows.append(f"| {bench} | {fig} | {sign} {bound} ({what}) | " + " | ".join(cells) + " |")
    return rows, misses


def corners_of(config):
    with open(config, "rb") as f:
        corners = [c["name"] for c in tomllib.load(f).get("corner", [])]
    if not corners:
        raise CrossingsError(f"{config}: no corner")
    return corners


def main(argv):
    ap = argparse.ArgumentParser()
    ap.add_argument("-j", type=int, default=2)
    args = ap.parse_args(argv)
    corners = corners_of(CONFIG)
    results, logs = {}, []
    for bench, at, _ in BENCHES:
        cmd = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners), "-j", str(args.j),
               "--out", f"build/crossings/{bench}"]
        for k, v in at.items():
            cmd += ["--at", f"{k}={v}"]
        r = subprocess.run(cmd, capture_output=True, text=True)
        logs.append(" ".join(cmd))
        results[bench] = parse(r.stdout, bench)
        print(f"{bench}: {len(results[bench])} of {len(corners)} corners gave figures", flush=True)
    rows, misses = table(results, corners)
    day = datetime.date.today().isoformat()
    with open(OUT, "w") as f:
        f.write("# Crossings\n\nGenerated by `tools/crossings.py` (`make crossings`) on " + day + ", outside CI, "
                "the second integrator extracted and the other blocks schematic: each block's shortest bench once at the crossings of the specification's ranges "
                "(corners in `tools/crossings.toml`). A bold value misses its bound.\n\n")
        f.write("\n".join(rows) + "\n\nCommands run:\n\n" + "\n".join(f"    {c}" for c in logs) + "\n")
        f.write("\nMisses:\n\n" + ("\n".join(f"- {m}" for m in misses) if misses else "- none") + "\n")
    print(f"wrote {OUT}: {len(misses)} misses")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
