"""Newton iterations and time points of a bench's runs, by corner, from the run folders that a
finished signoff run leaves (each run's run.log, or agree_mod.log for the agreement bench's
modulator, holds ngspice's `rusage all` after its transient).

    python3 tools/run_counts.py build/signoff/estam/spec BENCH [BENCH ...]

Prints a Markdown table: for each bench and corner, the runs, the least and greatest Newton
iterations of the transient, the greatest time points and the longest run in seconds.
"""
import os
import re
import sys
import tomllib

import ci_budget

LIMITS = "signoff/estam.limits.toml"
COUNTS = {"iterations": "Transient iterations", "points": "Transient timepoints"}
LOGS = ("run.log", "agree_mod.log")


class CountError(Exception):
    """A run whose counts cannot be read."""


def corner_names(limits=LIMITS):
    with open(limits, "rb") as f:
        names = [c["name"] for c in tomllib.load(f).get("corner", [])]
    if not names:
        raise CountError(f"{limits} names no corner")
    return names


def corner_of(run, names):
    """The corner of a run folder named CORNER or CORNER_param_value...; the longest name wins,
    so that a corner whose name starts another's is not taken for it."""
    for n in sorted(names, key=len, reverse=True):
        if run == n or run.startswith(n + "_"):
            return n
    raise CountError(f"run {run}: no corner of {', '.join(names)}")


def counts(log_text, where):
    """{iterations, points} of the one transient in a run.log."""
    out = {}
    for key, label in COUNTS.items():
        found = re.findall(rf"^{label} = (.*)$", log_text, re.M)
        if len(found) != 1:
            raise CountError(f"{where}: need one '{label}' line, found {len(found)}")
        if not re.fullmatch(r"\d+", found[0].strip()):
            raise CountError(f"{where}: '{label}' is not a count: {found[0]!r}")
        out[key] = int(found[0])
    return out


def bench_table(spec, bench, names):
    """{corner: [(iterations, points, seconds) of each run]}."""
    bdir = os.path.join(spec, bench)
    if not os.path.isdir(bdir):
        raise CountError(f"{bdir} is not a folder")
    out = {}
    for rdir in ci_budget.run_folders(bdir):
        logs = [os.path.join(rdir, n) for n in LOGS if os.path.isfile(os.path.join(rdir, n))]
        if len(logs) != 1:
            raise CountError(f"{rdir}: need one of {', '.join(LOGS)}, found {len(logs)}")
        log = logs[0]
        with open(log, errors="replace") as f:
            c = counts(f.read(), log)
        out.setdefault(corner_of(os.path.basename(rdir), names), []).append(
            (c["iterations"], c["points"], ci_budget.run_seconds(rdir)))
    return out


def table(spec, benches, names):
    rows = ["| bench | corner | runs | Newton iterations, least | greatest | time points, greatest "
            "| longest run, s |", "|---|---|---|---|---|---|---|"]
    for b in benches:
        by = bench_table(spec, b, names)
        for n in [x for x in names if x in by]:
            it = [x[0] for x in by[n]]
            rows.append(f"| {b} | {n} | {len(it)} | {min(it):,} | {max(it):,} "
                        f"| {max(x[1] for x in by[n]):,} | {max(x[2] for x in by[n]):.0f} |")
    return "\n".join(rows)


def main(argv):
    if len(argv) < 2:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        print(table(argv[0], argv[1:], corner_names()))
    except (CountError, ci_budget.BudgetError, OSError, tomllib.TOMLDecodeError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
