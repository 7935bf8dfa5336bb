"""Command bench agree: the transistor modulator and the model on the same DC input.

Run by signoff once a corner, in the project's root, as
    python3 -m estam.agree
It runs the mod_dc deck through $SIGNOFF_HEADER and $SIGNOFF_NETLIST (the extracted second
integrator included), then the model, noiseless, with the parameters that the block benches give
at this corner, and prints diff_pct: the difference of the two decoded values, each decoded over
the settled window with the first integrator's residue removed (design review R27), in % of FS.
The raw triangular decodes are printed beside it, and the two speeds.
"""
import json
import re
import sys
from pathlib import Path

import numpy as np

from estam import ngrun
from estam.ngrun import BenchError
from estam import measure as m
from estam import mod_dc
from estam import model_bench

DECK = Path("benches/mod_dc.sp")
COLUMNS = ["phi2", "rst", "bs", "p1", "v1d", "vddp", "vinfs", "fsr"]
FIRST, LAST = m.settled_window()
X1_PER_V1 = 3.5              # x1 = 3.5 v1 / vref (Cf1 = 7 Cu, Cd1 = Cu)
HELD = 0.25                  # v1 is read a quarter period before cycle n's p2: mid-p1, held
MINUTES = 30


def deck(template, header, netlist, root):
    """A runnable copy of a plain deck: its title, the header and netlist, then its body."""
    lines = template.splitlines()
    if not lines or not lines[0].strip():
        raise BenchError("the deck has no title line")
    body = "\n".join(lines[1:]).replace("$ROOT", str(root))
    return f"{lines[0]}\n.include {header}\n.include {netlist}\n{body}\n"


def rusage_seconds(log, name="Transient analysis time"):
    hits = re.findall(rf"^{name} = ([0-9.eE+-]+)", log, re.M)
    if len(hits) != 1:
        raise BenchError(f"the log has {len(hits)} lines '{name} = ...', need one")
    return float(hits[0])


def transistor_record(d, vref):
    """Bits of the settled window and the 129 x1 states around them from a mod_dc record:
    x1 before cycle n is 3.5 v1 / vref, v1 read mid-p1 before cycle n's p2 (as estam.steps does)."""
    t = d["time"]
    vth = float(d["vddp"][-1]) / 2
    _, edges = m.cycles_after_reset(t, d["rst"], d["phi2"], vth, LAST)
    bits = m.to_bits(m.sample_at(t, d["bs"], edges[FIRST - 1:LAST - 1] + mod_dc.SAMPLE_OFFSET), vth)
    before = edges[FIRST - 1:LAST] - HELD * mod_dc.PERIOD
    x1 = X1_PER_V1 * m.sample_at(t, d["v1d"], before) / vref
    return bits, x1


def decodes(bits, x1):
    """(raw triangular, residue-corrected) decodes of one window, in units of FS."""
    from model import decode
    return m.decode(bits), decode.residue_corrected(bits, x1)


def run():
    run_dir = Path(ngrun.env("SIGNOFF_DIR"))
    header, netlist = ngrun.env("SIGNOFF_HEADER"), ngrun.env("SIGNOFF_NETLIST")
    fsr = int(float(ngrun.env("SIGNOFF_FSR")))
    vin = float(ngrun.env("SIGNOFF_VIN_FS"))
    vref = float(ngrun.env("SIGNOFF_VREFP")) - float(ngrun.env("SIGNOFF_VREFN"))
    # the model's parameters from this corner's block benches
    params = model_bench.gather(run_dir, header, netlist)
    # the transistors
    path = run_dir / "agree_mod.sp"
    path.write_text(deck(DECK.read_text(), header, netlist, Path.cwd()))
    log, wall = ngrun.run(run_dir, path.name, MINUTES)
    tran_s = rusage_seconds(log)
    d = m.read_wrdata(run_dir / "mod_dc.dat", COLUMNS)
    if abs(float(d["vinfs"][-1]) - vin) > 1e-9 or round(float(d["fsr"][-1])) != fsr:
        raise BenchError("the deck's input or range is not this run's condition")
    bits_t, x1_t = transistor_record(d, vref)
    raw_t, cor_t = decodes(bits_t, x1_t)
    # the model, noiseless, same input, from reset
    from model import figures
    rec = figures.dc_record(params, vin, fsr, cycles=mod_dc.RUN_CYCLES)
    bits_m = rec["bits"][FIRST - 1:LAST - 1]
    x1_m = rec["x1"][FIRST - 1:LAST]
    raw_m, cor_m = decodes(bits_m, x1_m)
    spice_cps = (float(d["time"][-1]) / mod_dc.PERIOD) / tran_s
    model_cps = figures.cycles_per_second(params, vin, fsr, cycles=mod_dc.RUN_CYCLES)
    print(f"info: transistors: ngspice {wall:.1f} s wall, transient {tran_s:.1f} s for "
          f"{float(d['time'][-1]) / mod_dc.PERIOD:.1f} cycles", file=sys.stderr)
    print(f"info: decoded, transistors: raw {raw_t:.6f} FS, residue removed {cor_t:.6f} FS; "
          f"model: raw {raw_m:.6f} FS, residue removed {cor_m:.6f} FS", file=sys.stderr)
    (run_dir / "agree.json").write_text(json.dumps({
        "bits_transistors": bits_t.tolist(), "x1_transistors": x1_t.tolist(),
        "bits_model": np.asarray(bits_m).tolist(), "x1_model": np.asarray(x1_m).tolist()}))
    return {
        "diff_pct": 100.0 * abs(cor_t - cor_m),
        "decoded_fs": cor_t,
        "model_decoded_fs": cor_m,
        "raw_fs": raw_t,
        "model_raw_fs": raw_m,
        "raw_diff_pct": 100.0 * abs(raw_t - raw_m),
        "bits_differing": int(np.count_nonzero(np.asarray(bits_t) != np.asarray(bits_m))),
        "spice_cycles_per_s": spice_cps,
        "model_cycles_per_s": model_cps,
        "speed_ratio": model_cps / spice_cps,
    }


def main(argv):
    from model.decode import DecodeError
    from model.params import ParamError
    return ngrun.main(argv, run, (BenchError, m.MeasureError, DecodeError, ParamError))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
