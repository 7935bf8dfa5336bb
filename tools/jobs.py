"""How many simulations at a time this machine serves best, measured on the machine at hand.

Runs the start of a modulator run (benches/mod_dc.sp up to its control section, through
`signoff sim` at tt) as 1, 2, 4 and 8 copies side by side (no more than the cores), times each
batch, prints the table, and prints last `jobs = N`: the count of the highest throughput, the
smaller count unless a larger one gives at least MIN_GAIN more. Run by `make signoff`.

    python3 tools/jobs.py [--us 30] [--max 8] [--out build/jobs]
"""
import argparse
import glob
import os
import shutil
import subprocess
import sys
import time

DECK = "benches/mod_dc.sp"
CONFIG = "signoff/estam.toml"
COUNTS = (1, 2, 4, 8)
MIN_GAIN = 1.1          # a larger count must give 10% more runs an hour to be chosen


class JobsError(Exception):
    """A timing that cannot be made or judged."""


def best_jobs(walls, min_gain=MIN_GAIN):
    """The count with the highest throughput from walls {count: [seconds of each copy]}: a batch
    of n copies gives n / max(walls) runs a second. A larger count wins only by min_gain."""
    if not walls:
        raise JobsError("no timings")
    rate = {}
    for n, w in walls.items():
        if not isinstance(n, int) or n < 1:
            raise JobsError(f"count {n!r} is not a positive whole number")
        if len(w) != n or any(not (x > 0) for x in w):
            raise JobsError(f"count {n}: need {n} positive wall times, got {w!r}")
        rate[n] = n / max(w)
    best = min(rate)
    for n in sorted(rate):
        if rate[n] >= min_gain * rate[best]:
            best = n
    return best, rate


def pace_deck(text, us):
    """The modulator deck cut at its control section, with a transient of `us` microseconds."""
    head, sep, _ = text.partition("\n.control")
    if not sep:
        raise JobsError(f"{DECK} has no control section")
    return f"{head}\n.control\ntran 20n {us}u\nquit 0\n.endc\n.end\n"


def prepare(out, us):
    """Netlist the pace deck through signoff at tt; returns the run folder and the start-up file."""
    os.makedirs(out, exist_ok=True)
    with open(DECK) as f:
        deck = pace_deck(f.read(), us)
    with open(os.path.join(out, "pace.sp"), "w") as f:
        f.write(deck)
    with open(CONFIG) as f:
        cfg = f.read()
    cfg_path = os.path.join(out, "pace.toml")
    with open(cfg_path, "w") as f:
        f.write(cfg + f'\n[[bench]]\nname = "pace"\ndeck = "{out}/pace.sp"\n')
    sim = os.path.join(out, "sim")
    r = subprocess.run(["signoff", "sim", cfg_path, "pace", "--corner", "tt", "--at", "vdd=1.8",
                        "--at", "fsr=0", "--at", "vin_fs=0.9", "-j", "1", "--out", sim],
                       capture_output=True, text=True)
    runs = glob.glob(os.path.join(sim, "spec", "pace", "*", "run.sp"))
    init = os.path.join(sim, "spice", ".spiceinit")
    if r.returncode != 0 or len(runs) != 1 or not os.path.isfile(init):
        raise JobsError(f"signoff sim of the pace deck failed (exit {r.returncode}):\n"
                        f"{r.stdout[-2000:]}{r.stderr[-2000:]}")
    return os.path.dirname(runs[0]), init


def time_batch(run_dir, init, out, n):
    """n copies of the run side by side; returns each copy's wall time in seconds."""
    dirs = []
    for i in range(n):
        d = os.path.join(out, f"copy{i}")
        shutil.rmtree(d, ignore_errors=True)
        shutil.copytree(run_dir, d)
        shutil.copy(init, os.path.join(d, ".spiceinit"))
        dirs.append(d)
    start = time.monotonic()
    procs = [subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=d, stdout=subprocess.DEVNULL,
                              stderr=subprocess.DEVNULL) for d in dirs]
    walls = [None] * n
    while any(w is None for w in walls):
        for i, p in enumerate(procs):
            if walls[i] is None and p.poll() is not None:
                if p.returncode != 0:
                    raise JobsError(f"ngspice exited {p.returncode} in {dirs[i]}")
                walls[i] = time.monotonic() - start
        time.sleep(0.05)
    return walls


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--us", type=float, default=30.0, help="transient length, microseconds")
    ap.add_argument("--max", type=int, default=max(COUNTS), help="largest count tried")
    ap.add_argument("--out", default="build/jobs")
    a = ap.parse_args(argv)
    cores = os.cpu_count() or 1
    counts = [n for n in COUNTS if n <= min(a.max, cores)]
    try:
        run_dir, init = prepare(a.out, a.us)
        walls = {n: time_batch(run_dir, init, a.out, n) for n in counts}
        best, rate = best_jobs(walls)
    except (JobsError, OSError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    print(f"simulations side by side on {cores} cores, {a.us:g} us of {DECK} at tt each")
    print("| copies | slowest copy, s | slow-down against one | runs an hour |")
    print("|---|---|---|---|")
    for n in counts:
        print(f"| {n} | {max(walls[n]):.1f} | {max(walls[n]) / max(walls[1]):.2f} | {3600 * rate[n]:.0f} |")
    print(f"jobs = {best}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
