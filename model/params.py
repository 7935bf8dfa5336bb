"""The model's parameter set: one JSON object a corner, every key required, units in the names."""
import json
import math
from dataclasses import dataclass

import numpy as np

MIN_TABLE = 11             # points of a static transfer
MIN_NOISE = 10             # points of a noise density
SPAN_V = 0.9               # a transfer covers +-0.9 V ...
END_GAIN = 10.0            # ... or ends where the gain is below 20 dB
RISE = 0.01                # vsum may rise by 1% of vo's step (table noise), no more

TOP = {"corner", "temp_c", "vdd_v", "vref_v", "caps_pf", "ota1", "ota2", "comparator", "detector",
       "noise_fsr0", "noise_fsr1"}
CAPS = ("cs1_fsr0", "cs1_fsr1", "cd1", "cf1", "cs2", "cd2", "cf2", "cx", "cp1", "cp2")
OTA1 = ("vo_v", "vsum_v", "fc_p2_fsr0_mhz", "fc_p2_fsr1_mhz", "fc_p1_mhz", "slew_v_per_us")
OTA2 = ("vo_v", "vsum_v", "fc_lg0_mhz", "fc_lg1_mhz", "fc_lg2_mhz", "slew_v_per_us")
COMP = ("vos_mv", "vos_after_neg_mv", "vos_after_pos_mv")
DET = ("vh_pos_mv", "vh_neg_mv", "vl_pos_mv", "vl_neg_mv")
NOISE = ("f_hz", "psd_v2_per_hz")


class ParamError(ValueError):
    pass


@dataclass(frozen=True)
class Ota:
    vo: np.ndarray             # V, rising
    vsum: np.ndarray           # V, summing-node difference at each vo
    ideal: bool                # vsum is zero everywhere: infinite gain


@dataclass(frozen=True)
class Params:
    corner: str
    temp_c: float
    vdd_v: float
    vref_v: float
    caps_pf: dict
    ota1: Ota
    ota2: Ota
    fc1_p2_hz: tuple           # (fsr 0, fsr 1)
    fc1_p1_hz: float
    slew1_v_per_s: float
    fc2_hz: tuple              # (lg 0 out, lg 1 in, lg 2 charge return)
    slew2_v_per_s: float
    vos_v: float
    vos_after_neg_v: float
    vos_after_pos_v: float
    vh_pos_v: float
    vh_neg_v: float
    vl_pos_v: float
    vl_neg_v: float
    noise: tuple               # ((f_hz, psd) fsr 0, (f_hz, psd) fsr 1)
    source: dict               # the JSON object as given

    def cs1(self, fsr):
        return self.caps_pf[f"cs1_fsr{check_fsr(fsr)}"]

    def full_scale_v(self, fsr):
        """FS = vref cd1 / cs1."""
        return self.vref_v * self.caps_pf["cd1"] / self.cs1(fsr)

    @classmethod
    def ideal(cls, fsr=None, temp_c=27.0):
        """The architecture's ideal loop: infinite gain, instant settling, no offsets, no noise
        (zero OTA densities; kT/C only if asked for), exact ratios. fsr is accepted for the
        reader's sake: both ranges are in every parameter set."""
        if fsr is not None:
            check_fsr(fsr)
        f = np.logspace(0, 9, 19)
        table = Ota(np.array([-10.0, 10.0]), np.zeros(2), True)
        return cls(corner="ideal", temp_c=temp_c, vdd_v=1.8, vref_v=1.0,
                   caps_pf={"cs1_fsr0": 0.5, "cs1_fsr1": 0.25, "cd1": 0.25, "cf1": 1.75,
                            "cs2": 0.35, "cd2": 0.1, "cf2": 0.6, "cx": 1.2, "cp1": 0.0, "cp2": 0.0},
                   ota1=table, ota2=table, fc1_p2_hz=(math.inf, math.inf), fc1_p1_hz=math.inf,
                   slew1_v_per_s=math.inf, fc2_hz=(math.inf, math.inf, math.inf),
                   slew2_v_per_s=math.inf, vos_v=0.0, vos_after_neg_v=0.0, vos_after_pos_v=0.0,
                   vh_pos_v=0.42, vh_neg_v=0.42, vl_pos_v=0.10, vl_neg_v=0.10,
                   noise=((f, np.zeros_like(f)), (f, np.zeros_like(f))), source={})

    def replace(self, **kw):
        d = {k: getattr(self, k) for k in self.__dataclass_fields__}
        d.update(kw)
        return Params(**d)


def check_fsr(fsr):
    if fsr not in (0, 1):
        raise ParamError(f"fsr must be 0 or 1, got {fsr!r}")
    return int(fsr)


def _obj(d, name, keys):
    if not isinstance(d, dict):
        raise ParamError(f"{name}: expected an object, got {type(d).__name__}")
    missing = [k for k in keys if k not in d]
    if missing:
        raise ParamError(f"{name}: missing key{'s' if len(missing) > 1 else ''} {', '.join(missing)}")
    extra = sorted(set(d) - set(keys))
    if extra:
        raise ParamError(f"{name}: unknown key{'s' if len(extra) > 1 else ''} {', '.join(extra)}")
    return d


def _num(d, key, name, lo, hi, lo_open=False):
    v = d[key]
    full = f"{name}.{key}" if name else key
    if isinstance(v, bool) or not isinstance(v, (int, float)):
        raise ParamError(f"{full}: {v!r} is not a number")
    v = float(v)
    if not math.isfinite(v):
        raise ParamError(f"{full}: {v} is not finite")
    if v < lo or (lo_open and v == lo) or v > hi:
        raise ParamError(f"{full}: {v:g} is outside {'(' if lo_open else '['}{lo:g}, {hi:g}]")
    return v


def _array(d, key, name, n_min):
    v = d[key]
    full = f"{name}.{key}"
    if not isinstance(v, list):
        raise ParamError(f"{full}: expected a list of numbers")
    if len(v) < n_min:
        raise ParamError(f"{full}: {len(v)} points, need at least {n_min}")
    for k, x in enumerate(v):
        if isinstance(x, bool) or not isinstance(x, (int, float)):
            raise ParamError(f"{full}[{k}]: {x!r} is not a number")
    a = np.array(v, float)
    bad = np.flatnonzero(~np.isfinite(a))
    if bad.size:
        raise ParamError(f"{full}[{bad[0]}]: {a[bad[0]]} is not finite")
    return a


def _ota(d, name):
    vo = _array(d, "vo_v", name, MIN_TABLE)
    vs = _array(d, "vsum_v", name, MIN_TABLE)
    if vo.size != vs.size:
        raise ParamError(f"{name}: vo_v has {vo.size} points, vsum_v {vs.size}")
    step = np.diff(vo)
    if np.any(step <= 0):
        k = int(np.flatnonzero(step <= 0)[0])
        raise ParamError(f"{name}.vo_v is not increasing at point {k + 1} ({vo[k]:g}, {vo[k + 1]:g})")
    rise = np.diff(vs) > RISE * step
    if np.any(rise):
        k = int(np.flatnonzero(rise)[0])
        raise ParamError(f"{name}.vsum_v rises with vo between {vo[k]:g} and {vo[k + 1]:g} V "
                         f"(a gain of the wrong sign)")
    if np.any(np.abs(vs) > 1.0):
        raise ParamError(f"{name}.vsum_v: a summing-node difference beyond 1 V")
    gain = step / np.maximum(-np.diff(vs), 1e-300)
    for end, at, k in (("low", vo[0], 0), ("high", vo[-1], -1)):
        if abs(at) < SPAN_V and gain[k] >= END_GAIN:
            raise ParamError(f"{name}.vo_v ends at {at:g} V at its {end} end with a gain of "
                             f"{20 * math.log10(gain[k]):.1f} dB: cover +-{SPAN_V} V or reach 20 dB")
    return Ota(vo, vs, bool(np.all(vs == 0.0)))


def _noise(d, name):
    f = _array(d, "f_hz", name, MIN_NOISE)
    s = _array(d, "psd_v2_per_hz", name, MIN_NOISE)
    if f.size != s.size:
        raise ParamError(f"{name}: f_hz has {f.size} points, psd_v2_per_hz {s.size}")
    if f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise ParamError(f"{name}.f_hz is not positive and increasing")
    if f[0] > 1.0 * (1 + 1e-9) or f[-1] < 1e9 * (1 - 1e-9):
        raise ParamError(f"{name}.f_hz spans {f[0]:g}-{f[-1]:g} Hz, need 1 Hz - 1 GHz")
    if np.any(s < 0):
        raise ParamError(f"{name}.psd_v2_per_hz has a negative density")
    if np.any(s > 1e-9):
        raise ParamError(f"{name}.psd_v2_per_hz above 1e-9 V^2/Hz: not a summing node's noise")
    return f, s


def from_dict(d):
    """Params from the JSON object; ParamError names the first bad key."""
    _obj(d, "parameters", sorted(TOP))
    if not isinstance(d["corner"], str) or not d["corner"]:
        raise ParamError("corner: expected a non-empty string")
    temp = _num(d, "temp_c", "", -60, 200)
    vdd = _num(d, "vdd_v", "", 1.0, 3.6)
    vref = _num(d, "vref_v", "", 0.0, 3.6, lo_open=True)
    c = _obj(d["caps_pf"], "caps_pf", CAPS)
    caps = {k: _num(c, k, "caps_pf", 0.0, 100.0, lo_open=k not in ("cp1", "cp2")) for k in CAPS}
    o1 = _obj(d["ota1"], "ota1", OTA1)
    o2 = _obj(d["ota2"], "ota2", OTA2)
    mhz = lambda o, k, n: 1e6 * _num(o, k, n, 0.0, 1e4, lo_open=True)
    slew = lambda o, n: 1e6 * _num(o, "slew_v_per_us", n, 0.0, 1e5, lo_open=True)
    cm = _obj(d["comparator"], "comparator", COMP)
    mv = {k: 1e-3 * _num(cm, k, "comparator", -100.0, 100.0) for k in COMP}
    dt = _obj(d["detector"], "detector", DET)
    lv = {k: 1e-3 * _num(dt, k, "detector", 0.0, 1000.0, lo_open=True) for k in DET}
    for side in ("pos", "neg"):
        if lv[f"vl_{side}_mv"] >= lv[f"vh_{side}_mv"]:
            raise ParamError(f"detector: vl_{side}_mv is not below vh_{side}_mv")
    noise = tuple(_noise(_obj(d[f"noise_fsr{r}"], f"noise_fsr{r}", NOISE), f"noise_fsr{r}")
                  for r in (0, 1))
    return Params(
        corner=d["corner"], temp_c=temp, vdd_v=vdd, vref_v=vref, caps_pf=caps,
        ota1=_ota(o1, "ota1"), ota2=_ota(o2, "ota2"),
        fc1_p2_hz=(mhz(o1, "fc_p2_fsr0_mhz", "ota1"), mhz(o1, "fc_p2_fsr1_mhz", "ota1")),
        fc1_p1_hz=mhz(o1, "fc_p1_mhz", "ota1"), slew1_v_per_s=slew(o1, "ota1"),
        fc2_hz=tuple(mhz(o2, f"fc_lg{k}_mhz", "ota2") for k in range(3)),
        slew2_v_per_s=slew(o2, "ota2"),
        vos_v=mv["vos_mv"], vos_after_neg_v=mv["vos_after_neg_mv"],
        vos_after_pos_v=mv["vos_after_pos_mv"],
        vh_pos_v=lv["vh_pos_mv"], vh_neg_v=lv["vh_neg_mv"],
        vl_pos_v=lv["vl_pos_mv"], vl_neg_v=lv["vl_neg_mv"], noise=noise, source=d)


def load(path):
    """Params from a JSON file; ParamError on a missing, garbled or out-of-range entry."""
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise ParamError(f"cannot read {path}: {e.strerror or e}") from e
    try:
        d = json.loads(text, parse_constant=lambda c: _reject(c))
    except json.JSONDecodeError as e:
        raise ParamError(f"{path}: not JSON ({e})") from e
    return from_dict(d)


def _reject(c):
    raise ParamError(f"{c} is not a number")


def as_params(p):
    """Params from Params or from the JSON object."""
    if isinstance(p, Params):
        return p
    if isinstance(p, dict):
        return from_dict(p)
    raise ParamError(f"expected Params or a parameter object, got {type(p).__name__}")


def describe(p):
    """Every parameter with its unit, one a line (tables in full), for a run's log."""
    lines = [f"corner = {p.corner}", f"temp_c = {p.temp_c:g} C", f"vdd_v = {p.vdd_v:g} V",
             f"vref_v = {p.vref_v:g} V"]
    lines += [f"caps_pf.{k} = {v:g} pF" for k, v in p.caps_pf.items()]
    for name, o in (("ota1", p.ota1), ("ota2", p.ota2)):
        lines.append(f"{name}.vo_v = [{', '.join(f'{x:.6g}' for x in o.vo)}] V")
        lines.append(f"{name}.vsum_v = [{', '.join(f'{x:.6g}' for x in o.vsum)}] V")
    lines += [f"ota1.fc_p2_fsr{k}_mhz = {v / 1e6:g} MHz" for k, v in enumerate(p.fc1_p2_hz)]
    lines += [f"ota1.fc_p1_mhz = {p.fc1_p1_hz / 1e6:g} MHz",
              f"ota1.slew_v_per_us = {p.slew1_v_per_s / 1e6:g} V/us"]
    lines += [f"ota2.fc_lg{k}_mhz = {v / 1e6:g} MHz" for k, v in enumerate(p.fc2_hz)]
    lines += [f"ota2.slew_v_per_us = {p.slew2_v_per_s / 1e6:g} V/us"]
    lines += [f"comparator.vos_mv = {1e3 * p.vos_v:g} mV",
              f"comparator.vos_after_neg_mv = {1e3 * p.vos_after_neg_v:g} mV",
              f"comparator.vos_after_pos_mv = {1e3 * p.vos_after_pos_v:g} mV"]
    lines += [f"detector.{k}_mv = {1e3 * getattr(p, k + '_v'):g} mV"
              for k in ("vh_pos", "vh_neg", "vl_pos", "vl_neg")]
    for r, (f, s) in enumerate(p.noise):
        lines.append(f"noise_fsr{r}.f_hz = [{', '.join(f'{x:.6g}' for x in f)}] Hz")
        lines.append(f"noise_fsr{r}.psd_v2_per_hz = [{', '.join(f'{x:.6g}' for x in s)}] V^2/Hz")
    return lines
