"""CI's time as a sum: for each bench of a finished `signoff run`, its runs, their seconds, and
their share of the whole, from the run folders that signoff leaves (build/signoff/NAME/spec).

    python3 tools/ci_budget.py build/signoff/estam/spec [JOBS]

A run's seconds are those from its start (run.log.cmd for a deck, command.log.cmd for a command
bench, which signoff writes as it starts the run) to the last file written in its folder; with JOBS, the sum of a bench's seconds divided by JOBS is its
share of the wall time when the runs fill JOBS slots.
"""
import os
import sys


class BudgetError(Exception):
    """A run folder that cannot be timed."""


STARTS = ("run.log.cmd", "command.log.cmd")


def run_seconds(folder):
    """Seconds from the run's start file to the newest file in the folder."""
    starts = [os.path.join(folder, f) for f in STARTS if os.path.isfile(os.path.join(folder, f))]
    if len(starts) != 1:
        raise BudgetError(f"{folder}: need one of {', '.join(STARTS)}, found {len(starts)}")
    times = [os.path.getmtime(os.path.join(folder, f)) for f in os.listdir(folder)
             if os.path.isfile(os.path.join(folder, f))]
    s = max(times) - os.path.getmtime(starts[0])
    if s <= 0:
        raise BudgetError(f"{folder}: nothing written after the deck")
    return s


def run_folders(bdir):
    """The run folders of one bench folder, sorted; fails when there is none."""
    runs = [os.path.join(bdir, r) for r in sorted(os.listdir(bdir))
            if os.path.isdir(os.path.join(bdir, r))]
    if not runs:
        raise BudgetError(f"{bdir}: no run folder")
    return runs


def benches(spec):
    """{bench: [seconds of each run]} for every bench folder under spec."""
    if not os.path.isdir(spec):
        raise BudgetError(f"{spec} is not a folder")
    out = {}
    for b in sorted(os.listdir(spec)):
        bdir = os.path.join(spec, b)
        if os.path.isdir(bdir):
            out[b] = [run_seconds(r) for r in run_folders(bdir)]
    if not out:
        raise BudgetError(f"{spec}: no bench folder")
    return out


def table(times, jobs):
    """Markdown rows: bench, runs, mean and longest seconds a run, run-seconds, and the share of
    the wall at `jobs` slots; the last row sums them."""
    if jobs < 1:
        raise BudgetError("jobs must be at least 1")
    rows = ["| bench | runs | seconds a run (mean) | longest | run-seconds | / jobs, s |",
            "|---|---|---|---|---|---|"]
    total = 0.0
    for b, s in sorted(times.items(), key=lambda kv: -sum(kv[1])):
        total += sum(s)
        rows.append(f"| {b} | {len(s)} | {sum(s) / len(s):.0f} | {max(s):.0f} | {sum(s):.0f} "
                    f"| {sum(s) / jobs:.0f} |")
    n = sum(len(s) for s in times.values())
    rows.append(f"| all | {n} | | | {total:.0f} | {total / jobs:.0f} |")
    return "\n".join(rows)


def main(argv):
    if len(argv) not in (1, 2):
        print(__doc__, file=sys.stderr)
        return 2
    try:
        jobs = int(argv[1]) if len(argv) == 2 else 1
        print(table(benches(argv[0]), jobs))
    except (BudgetError, ValueError, OSError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
