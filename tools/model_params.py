"""The model's figures and parameters by corner, as two Markdown tables, from a finished signoff
run: the figures that the model and agree benches printed (spec/model/CORNER/command.log,
spec/agree/CORNER_*/command.log) and the parameter sets that the model bench wrote
(spec/model/CORNER/params.json).

    python3 tools/model_params.py build/signoff/estam/spec

Each row is one figure or parameter with its unit; the OTAs' mid-swing gain is the slope of their
static transfer about vo = 0, and their swing where its incremental gain falls through 50 dB.
"""
import json
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from estam import measure as m          # noqa: E402
from estam import model_ota             # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
ROWS = [
    ("Cs1, +-0.5 V / +-1.0 V", "pF", lambda p: f"{p['caps_pf']['cs1_fsr0']:.4g} / {p['caps_pf']['cs1_fsr1']:.4g}"),
    ("Cd1 / Cf1", "pF", lambda p: f"{p['caps_pf']['cd1']:.4g} / {p['caps_pf']['cf1']:.4g}"),
    ("Cs2 / Cd2 / Cf2 / Cx", "pF", lambda p: " / ".join(f"{p['caps_pf'][k]:.4g}" for k in ("cs2", "cd2", "cf2", "cx"))),
    ("summing nodes' other capacitance, int1 / int2", "pF", lambda p: f"{p['caps_pf']['cp1']:.3g} / {p['caps_pf']['cp2']:.3g}"),
    ("first OTA: gain at mid-swing", "dB", lambda p: f"{mid_gain_db(p['ota1']):.1f}"),
    ("first OTA: 50 dB swing, negative / positive", "V", lambda p: "{:.2f} / {:.2f}".format(*swing(p["ota1"]))),
    ("first OTA: loop crossing, p2 +-0.5 V / p2 +-1.0 V / p1", "MHz",
     lambda p: f"{p['ota1']['fc_p2_fsr0_mhz']:.1f} / {p['ota1']['fc_p2_fsr1_mhz']:.1f} / {p['ota1']['fc_p1_mhz']:.1f}"),
    ("first OTA: slew rate", "V/us", lambda p: f"{p['ota1']['slew_v_per_us']:.1f}"),
    ("second OTA: gain at mid-swing", "dB", lambda p: f"{mid_gain_db(p['ota2']):.1f}"),
    ("second OTA: 50 dB swing, negative / positive", "V", lambda p: "{:.2f} / {:.2f}".format(*swing(p["ota2"]))),
    ("second OTA: loop crossing, Cx out / in / charge return", "MHz",
     lambda p: " / ".join(f"{p['ota2'][k]:.1f}" for k in ("fc_lg0_mhz", "fc_lg1_mhz", "fc_lg2_mhz"))),
    ("second OTA: slew rate", "V/us", lambda p: f"{p['ota2']['slew_v_per_us']:.1f}"),
    ("comparator: static / after -400 mV / after +400 mV", "mV",
     lambda p: " / ".join(f"{p['comparator'][k]:+.2f}" for k in ("vos_mv", "vos_after_neg_mv", "vos_after_pos_mv"))),
    ("detector: engage, v2 > 0 / v2 < 0", "mV", lambda p: f"{p['detector']['vh_pos_mv']:.1f} / {p['detector']['vh_neg_mv']:.1f}"),
    ("detector: release, v2 > 0 / v2 < 0", "mV", lambda p: f"{p['detector']['vl_pos_mv']:.1f} / {p['detector']['vl_neg_mv']:.1f}"),
]


class TableError(Exception):
    """A parameter set that cannot be tabulated."""


def table_of(ota):
    """(vo, vsum) of an OTA's transfer; fails unless vo rises over 5 or more points and the
    summing node falls as it does."""
    vo = np.asarray(ota["vo_v"], float)
    vs = np.asarray(ota["vsum_v"], float)
    if vo.ndim != 1 or vo.shape != vs.shape or vo.size < 5 or np.any(np.diff(vo) <= 0):
        raise TableError("an OTA's transfer is not an increasing table of 5 or more points")
    if np.any(np.diff(vs) >= 0):
        raise TableError("an OTA's summing node does not fall as its output rises")
    return vo, vs


def mid_gain_db(ota):
    """The transfer's gain at mid-swing (estam.model_ota's reading)."""
    return model_ota.mid_gain_db(*table_of(ota))


def swing(ota, limit_db=50.0):
    """(negative, positive) output where the incremental gain falls through limit_db on each side
    of mid-swing: estam.measure's clipping edges, segment by segment (vx = -vsum)."""
    vo, vs = table_of(ota)
    try:
        return tuple(float(e) for e in m.gain_edges(vo, -vs, limit_db, span=1))
    except m.MeasureError as e:
        raise TableError(str(e)) from e


FIGURE = re.compile(r"^(\w+) = (\S+)$")
FIGURES = [
    ("peak SNDR, +-0.5 V (at dBFS)", "dB", "model", lambda f: f"{f['sndr_lo_db']:.2f} ({f['peak_lo_dbfs']:g})"),
    ("peak SNDR, +-1.0 V (at dBFS)", "dB", "model", lambda f: f"{f['sndr_hi_db']:.2f} ({f['peak_hi_dbfs']:g})"),
    ("SNDR at -1 dBFS, +-0.5 V / +-1.0 V", "dB", "model", lambda f: f"{f['sndr_m1_lo_db']:.2f} / {f['sndr_m1_hi_db']:.2f}"),
    ("+-0.5 V in band: kT/C / OTA folded / OTA 1 Hz-10 kHz / quantization at the peak", "nV^2", "model",
     lambda f: " / ".join(f"{f[k]:.3f}" for k in ("noise_ktc_lo_nv2", "noise_folded_lo_nv2", "noise_flicker_lo_nv2", "noise_quant_lo_nv2"))),
    ("+-1.0 V in band: kT/C / OTA folded / OTA 1 Hz-10 kHz / quantization at the peak", "nV^2", "model",
     lambda f: " / ".join(f"{f[k]:.3f}" for k in ("noise_ktc_hi_nv2", "noise_folded_hi_nv2", "noise_flicker_hi_nv2", "noise_quant_hi_nv2"))),
    ("folded part: closed form S_w (pi/2) f_c, +-0.5 V", "nV^2", "model", lambda f: f"{f['noise_closed_lo_nv2']:.3f}"),
    ("folded part measured from the bitstream over .noise, +-0.5 V / +-1.0 V", "", "model",
     lambda f: f"{f['folded_ratio_lo']:.3f} / {f['folded_ratio_hi']:.3f}"),
    ("0.9 FS, +-0.5 V, residue removed: transistors / model", "FS", "agree",
     lambda f: f"{f['decoded_fs']:.5f} / {f['model_decoded_fs']:.5f}"),
    ("difference (row model_agreement)", "% FS", "agree", lambda f: f"{f['diff_pct']:.3f}"),
    ("raw triangular decodes: transistors / model; difference", "FS; % FS", "agree",
     lambda f: f"{f['raw_fs']:.5f} / {f['model_raw_fs']:.5f}; {f['raw_diff_pct']:.3f}"),
    ("bits that differ in the window of 128", "", "agree", lambda f: f"{f['bits_differing']:g}"),
    ("speed: transistors / model", "cycles/s", "agree",
     lambda f: f"{f['spice_cycles_per_s']:.3g} / {f['model_cycles_per_s']:.3g}"),
    ("speed ratio, model over transistors", "", "agree", lambda f: f"{f['speed_ratio']:.3g}"),
]


def printed(path):
    """{name: number} of the `name = number` lines of a command bench's log; fails on none."""
    try:
        with open(path, errors="replace") as f:
            lines = f.read().splitlines()
    except OSError as e:
        raise TableError(f"{path}: {e}") from e
    out = {}
    for ln in lines:
        hit = FIGURE.match(ln.strip())
        if hit:
            try:
                out[hit.group(1)] = float(hit.group(2))
            except ValueError as e:
                raise TableError(f"{path}: {ln.strip()!r} is not a number") from e
    if not out:
        raise TableError(f"{path}: no 'name = number' line")
    return out


def run_folder(spec, bench, corner):
    """The one run folder of a bench at a corner (CORNER or CORNER_param_value...)."""
    bdir = os.path.join(spec, bench)
    try:
        names = sorted(os.listdir(bdir))
    except OSError as e:
        raise TableError(f"{bdir}: {e}") from e
    hits = [n for n in names if n == corner or n.startswith(corner + "_")]
    hits = [n for n in hits if not any(n.startswith(c + "_") and len(c) > len(corner)
                                       for c in CORNERS if c.startswith(corner))]
    if len(hits) != 1:
        raise TableError(f"{bdir}: {len(hits)} run folders of {corner}, need one")
    return os.path.join(bdir, hits[0])


def figures_table(spec):
    got = {(b, c): printed(os.path.join(run_folder(spec, b, c), "command.log"))
           for b in ("model", "agree") for c in CORNERS}
    lines = ["| figure | unit | " + " | ".join(CORNERS) + " |", "|---|---|" + "---|" * len(CORNERS)]
    for name, unit, bench, cell in FIGURES:
        try:
            cells = [cell(got[(bench, c)]) for c in CORNERS]
        except KeyError as e:
            raise TableError(f"{name}: the {bench} bench printed no {e}") from e
        lines.append(f"| {name} | {unit} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def load(spec):
    out = {}
    for c in CORNERS:
        path = os.path.join(spec, "model", c, "params.json")
        try:
            with open(path) as f:
                out[c] = json.load(f)
        except (OSError, ValueError) as e:
            raise TableError(f"{path}: {e}") from e
    return out


def table(params):
    lines = ["| parameter | unit | " + " | ".join(CORNERS) + " |", "|---|---|" + "---|" * len(CORNERS)]
    for name, unit, cell in ROWS:
        try:
            cells = [cell(params[c]) for c in CORNERS]
        except (KeyError, TypeError) as e:
            raise TableError(f"{name}: missing or garbled entry {e}") from e
        lines.append(f"| {name} | {unit} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 1:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        print(figures_table(argv[0]))
        print()
        print(table(load(argv[0])))
    except TableError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
