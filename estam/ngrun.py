"""ngspice runs of the command benches: one deck in its folder, its log beside it."""
import os
import re
import subprocess
import sys
import time
from pathlib import Path

NGSPICE_ERROR = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|"
                           r"no such vector|no such command|undefined parameter|unable to open|"
                           r"could not find|too (few|many) parameters|is not a valid|"
                           r"interrupted due to error", re.I)
LEVELS = ("vdd", "vcm", "vrefp", "vrefn")


class BenchError(Exception):
    pass


def env(name):
    """A SIGNOFF_ variable of the command bench's run; fails when it is unset or empty."""
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def run(folder, deck, minutes=25):
    """ngspice -b on deck (a file name in folder); the log goes to the deck's name with .log.
    Returns (log, seconds). Fails on a time-out, a non-zero exit or an error line in the log."""
    start = time.monotonic()
    try:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                              timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{deck}: ngspice ran over {minutes} minutes")
    except OSError as e:
        raise BenchError(f"cannot run ngspice: {e}")
    log = done.stdout + done.stderr
    name = Path(deck).with_suffix(".log").name
    Path(folder, name).write_text(log)
    bad = [line.strip() for line in log.splitlines() if NGSPICE_ERROR.search(line)]
    if done.returncode or bad:
        raise BenchError(f"{deck}: ngspice (exit {done.returncode}): {bad[0] if bad else 'see ' + name}")
    return log, time.monotonic() - start


def header_levels(header):
    """vdd, vcm, vrefp, vrefn (V) from the .param lines of signoff's header."""
    try:
        text = Path(header).read_text()
    except OSError as e:
        raise BenchError(f"cannot read the header {header}: {e}") from e
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].lower() != ".param":
            continue
        for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line[len(words[0]):]):
            if name.lower() in LEVELS:
                try:
                    found[name.lower()] = float(value)
                except ValueError as e:
                    raise BenchError(f"header: .param {name} = {value!r} is not a number") from e
    missing = [k for k in LEVELS if k not in found]
    if missing:
        raise BenchError(f"header {header}: no .param {', '.join(missing)}")
    return found


def main(argv, run, errors):
    """A command bench's entry: run() -> {name: figure}, printed as `name = number`; an error
    of the kinds given is printed on stderr and exits 1, arguments exit 2."""
    if argv:
        print(f"error: no arguments expected, got {' '.join(argv)}", file=sys.stderr)
        return 2
    try:
        fig = run()
    except errors as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    for k, v in fig.items():
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")
    return 0
