"""Command bench model: the error-and-noise model with its parameters from this corner's blocks.

Run by signoff once a corner, in the project's root, as
    python3 -m estam.model_bench
It simulates the blocks through $SIGNOFF_HEADER and $SIGNOFF_NETLIST (estam.model_ota: the
capacitors, both OTAs' transfer, crossings, slew and the first OTA's .noise; estam.model_comp: the
comparator's offsets on the held v2 and the detector's levels), writes the parameter set to
$SIGNOFF_DIR/params.json, prints every parameter with its unit to stderr, then runs the model and
prints sndr_lo_db, sndr_hi_db, sndr_m1_db and the noise terms.
"""
import json
import sys
from pathlib import Path

from estam.ngrun import BenchError, env


def gather(run_dir, header, netlist):
    """The model's parameter set at the corner of the header, from the block simulations."""
    from estam import model_comp, model_ota
    params = {
        "corner": env("SIGNOFF_CORNER"),
        "temp_c": float(env("SIGNOFF_TEMP")),
        "vdd_v": float(env("SIGNOFF_VDD")),
        "vref_v": float(env("SIGNOFF_VREFP")) - float(env("SIGNOFF_VREFN")),
    }
    for part in (model_ota.measure(run_dir, header, netlist),
                 model_comp.measure(run_dir, header, netlist)):
        twice = set(part) & set(params)
        if twice:
            raise BenchError(f"two block benches give {', '.join(sorted(twice))}")
        params.update(part)
    Path(run_dir, "params.json").write_text(json.dumps(params, indent=1))
    return params


def run():
    from model import figures
    from model.params import as_params
    run_dir = Path(env("SIGNOFF_DIR"))
    params = gather(run_dir, env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST"))
    p = as_params(params)
    for line in figures.inputs(p):
        print(f"param {line}", file=sys.stderr)
    print("info: the OTA's noise is an estimate from .noise (ngspice's transient devices are "
          "silent); kT/C at the corner's temperature", file=sys.stderr)
    return figures.compute(p, sys.stderr)


def main(argv):
    from estam import measure, ngrun
    from model.decode import DecodeError
    from model.params import ParamError
    return ngrun.main(argv, run, (BenchError, measure.MeasureError, ParamError, DecodeError))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
