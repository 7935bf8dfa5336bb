"""The first OTA's noise at the modulator's input, from the .noise run of benches/int1_ac.sp.

nV^2 here is 1e-9 V^2, as in the specification's noise budget.
"""
import math
import os
import re
import sys

import numpy as np

from estam import measure as m

RAW = "noise.raw"
CAPS = "noise_caps.txt"
CD1_PF = 0.25
OSR = 128
BAND = (1.0, 1e4)
TOP = 1e9
FIXTURES = ("rfp", "rfn", "rbl", "rcmb")
# device totals of the OTA under test; a generator's parts (.id, .1overf, ...) add a field
OTA_DEVICE = re.compile(r"^onoise\.m\.xdut\.([^.]+)\.[^.]+$")
OTA_PART = re.compile(r"^onoise\.m\.xdut\.[^.]+\.[^.]+\.[^.]+$")


def read_cs1(path):
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise m.MeasureError(f"cannot read {path}: {e}") from e
    hit = re.fullmatch(r"\s*cs1_pf = ([0-9.eE+-]+)\s*", text)
    if not hit:
        raise m.MeasureError(f"{path}: no 'cs1_pf = number' line")
    try:
        cs1 = float(hit.group(1))
    except ValueError as e:
        raise m.MeasureError(f"{path}: {hit.group(1)!r} is not a number") from e
    if not (math.isfinite(cs1) and cs1 > 0):
        raise m.MeasureError(f"{path}: cs1_pf {cs1} is not positive")
    return cs1


def ota_columns(names):
    """{OTA device: its column} of the noise plot's device totals; fails on a fixture that makes
    noise, a generator of the OTA not understood, or fewer devices than the OTA has."""
    if "frequency" not in names or names.index("frequency") != 0:
        raise m.MeasureError("the noise plot has no frequency scale")
    for r in FIXTURES:
        if any(n == f"onoise_{r}" or n.startswith(f"onoise_{r}_") for n in names):
            raise m.MeasureError(f"fixture {r} makes noise: give it noisy=0")
    cols = {}
    for k, n in enumerate(names):
        hit = OTA_DEVICE.match(n)
        if hit:
            cols[hit.group(1)] = k
        elif n.startswith("onoise") and ".xdut." in n and not OTA_PART.match(n):
            raise m.MeasureError(f"a noise generator of the OTA not understood: {n}")
    if len(cols) < 10:
        raise m.MeasureError(f"{len(cols)} OTA devices in the noise plot, expected its whole netlist")
    return cols


def figures(names, data, cs1_pf):
    """In-band, folded and total parts of the OTA devices' noise, referred to the input, and
    each device's two parts. Returns (figures, parts)."""
    cols = ota_columns(names)
    f = data[:, 0]
    gain = ((cs1_pf + CD1_PF) / cs1_pf) ** 2
    parts = {}
    for dev, k in cols.items():
        s = data[:, k] ** 2          # ngspice gives each generator's density in V/rtHz
        parts[dev] = (gain * m.band_power(f, s, *BAND) * 1e9,
                      gain * m.band_power(f, s, BAND[1], TOP) / OSR * 1e9)
    inband = sum(p[0] for p in parts.values())
    folded = sum(p[1] for p in parts.values())
    return {"noise_inband_nv2": inband, "noise_folded_nv2": folded,
            "noise_ota_nv2": inband + folded, "noise_gain": gain}, parts


def ota_spectrum(names, data):
    """(f in Hz, the OTA devices' summed density in V^2/Hz) at the summing nodes: each device's
    density squared, then summed."""
    cols = ota_columns(names)
    f = data[:, 0]
    if f.size < 2 or f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise m.MeasureError("the noise plot's frequencies are not positive and rising")
    return f.copy(), np.sum(data[:, list(cols.values())] ** 2, axis=1)


def poly_noise(names, data, cell="xbias"):
    """{generator: its largest density in V/rtHz} of the poly resistors in instance `cell`; fails
    when there are none or one of them is silent (a resistor model without noise)."""
    gens = re.compile(rf"^onoise_r\.{re.escape(cell)}\.[^_]+$")
    found = {n: float(np.max(np.abs(data[:, k]))) for k, n in enumerate(names) if gens.match(n)}
    if not found:
        raise m.MeasureError(f"no noise generator of a resistor in {cell}: the poly resistors make no noise")
    silent = [n for n, v in found.items() if not (math.isfinite(v) and v > 0)]
    if silent:
        raise m.MeasureError(f"resistor generators without noise: {', '.join(silent)}")
    return found


def main():
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        print("error: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        names, data = m.read_raw_ascii(os.path.join(run_dir, RAW))
        out, parts = figures(names, data, read_cs1(os.path.join(run_dir, CAPS)))
    except m.MeasureError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    for k, v in out.items():
        print(f"{k} = {v:.6g}")
    top = sorted(parts.items(), key=lambda kv: -(kv[1][0] + kv[1][1]))[:8]
    print("info: largest parts, nV^2 in band + folded: " +
          ", ".join(f"{d} {a:.3g} + {b:.3g}" for d, (a, b) in top))
    return 0


if __name__ == "__main__":
    sys.exit(main())
