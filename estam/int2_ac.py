"""Command bench int2_ac: the second integrator's OTA loops, broken inside int2 itself.

Run by signoff once for each corner and condition, in the project's root, as
    python3 -m estam.int2_ac
"""
import re
import sys
from pathlib import Path

import numpy as np

from estam import measure as m
from estam.ngrun import BenchError, env, main as ngspice_main, run as ngspice_run

CELL = "int2"
BROKEN = "int2_brk"
TEMPLATE = Path("benches/int2_ac.sp")
# load cells taken from cells/ where the netlist does not hold them (bench fixtures)
FIXTURES = ("bias", "comparator", "window", "schmitt", "tg", "inv")
MOS_MODEL = re.compile(r"(^|_)(n|p)fet|^(n|p)mos", re.I)
NODES = {"r": 2, "c": 2, "l": 2, "d": 2, "v": 2, "i": 2, "m": 4}


# netlists

def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    out = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if not out:
                raise BenchError("netlist opens with a continuation line")
            out[-1] += " " + s[1:].strip()
        else:
            out.append(s)
    return out


def parse(text):
    """Subcircuits of a netlist as {name: (ports, body lines)} and the lines outside them."""
    subckts, top, cur = {}, [], None
    for line in logical_lines(text):
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            if cur is not None:
                raise BenchError(f"nested .subckt {words[1]} in {cur[0]}")
            if any("=" in w or w.lower() == "params:" for w in words[2:]):
                raise BenchError(f"subcircuit {words[1]} has parameters, which this bench does not flatten")
            cur = (words[1].lower(), [w.lower() for w in words[2:]], [])
        elif key == ".ends":
            if cur is None:
                raise BenchError(".ends without .subckt")
            subckts.setdefault(cur[0], (cur[1], cur[2]))
            cur = None
        elif cur is not None:
            cur[2].append(line)
        else:
            top.append(line)
    if cur is not None:
        raise BenchError(f"subcircuit {cur[0]} has no .ends")
    return subckts, top


def split_element(line):
    """(name, nodes, model, parameters) of an element line."""
    words = line.split()
    name = words[0].lower()
    kind = name[0]
    if kind == "x":
        plain = [i for i, w in enumerate(words) if "=" not in w]
        last = plain[-1]
        if last < 1 or any("=" in w for w in words[1:last]):
            raise BenchError(f"cannot read instance line: {line}")
        return name, [w.lower() for w in words[1:last]], words[last].lower(), words[last + 1:]
    if kind in NODES:
        n = NODES[kind]
        if len(words) < n + 1:
            raise BenchError(f"too few nodes: {line}")
        model = words[n + 1].lower() if kind == "m" and len(words) > n + 1 else ""
        rest = words[n + 2:] if kind == "m" else words[n + 1:]
        return name, [w.lower() for w in words[1:n + 1]], model, rest
    raise BenchError(f"element {words[0]} of a kind this bench does not flatten")


def flatten(subckts, name, path="", nets=None, out=None):
    """The elements of subcircuit `name` down to the kit's devices, as (name, nodes, model, params).

    A net inside instance x1 becomes x1_net, as in Magic's extraction; 0 stays global."""
    ports, body = subckts[name]
    nets = nets if nets is not None else {p: p for p in ports}
    out = [] if out is None else out

    def net(n):
        if n in ("0", "gnd"):
            return "0"
        return nets.get(n, f"{path}_{n}" if path else n)

    for line in body:
        if line.startswith("."):
            raise BenchError(f"card {line.split()[0]} inside subcircuit {name} is not flattened")
        ename, nodes, model, params = split_element(line)
        if ename[0] == "x" and model in subckts:
            child_ports = subckts[model][0]
            if params:
                raise BenchError(f"instance {ename} of {model} has parameters, which this bench does not flatten")
            if len(nodes) != len(child_ports):
                raise BenchError(f"instance {ename} has {len(nodes)} nodes, {model} has {len(child_ports)} ports")
            child = f"{path}_{ename}" if path else ename
            flatten(subckts, model, child, {p: net(n) for p, n in zip(child_ports, nodes)}, out)
        else:
            full = f"{ename[0]}{path}_{ename}" if path else ename
            out.append((full, [net(n) for n in nodes], model, params))
    return out


def is_mos(element):
    ename, nodes, model, _ = element
    return len(nodes) == 4 and ename[0] in "xm" and bool(MOS_MODEL.search(model))


def break_gates(elements, breaks, ports=()):
    """Move the gates on each net of `breaks` (net, new node) onto the new node. Returns the new
    elements and {net: number of gates moved}; stops on a missing net or one that drives no gate."""
    present = {n for _, nodes, _, _ in elements for n in nodes}
    moved = {}
    for net, new in breaks:
        if net not in present:
            raise BenchError(f"net {net} is not in the {CELL} netlist: under a layout fault only nets "
                             f"labelled in the top cell keep their names, so label {net} on metal")
        if new in present or new in ports:
            raise BenchError(f"break node {new} is already a net of {CELL}")
        if net in ports:
            raise BenchError(f"net {net} is a port of {CELL}, not an inner net")
        moved[net] = 0
    by_net = dict(breaks)
    out = []
    for e in elements:
        if is_mos(e) and e[1][1] in by_net:
            nodes = list(e[1])
            moved[nodes[1]] += 1
            nodes[1] = by_net[nodes[1]]
            e = (e[0], nodes, e[2], e[3])
        out.append(e)
    for net, count in moved.items():
        if count == 0:
            raise BenchError(f"net {net} drives no MOS gate in the {CELL} netlist: the loop cannot be broken there")
    return out, moved


def element_line(e):
    ename, nodes, model, params = e
    return " ".join([ename, *nodes, *([model] if model else []), *params])


def broken_netlist(text, fixtures=None, cmfb="xota_cmc"):
    """A netlist with int2 flattened, its loops broken and its inner nets brought out as
    subcircuit int2_brk (ports of int2, then each broken net, then each gate node), and the
    fixture cells. Returns (text, {net: gates moved})."""
    subckts, top = parse(text)
    if CELL not in subckts:
        raise BenchError(f"the netlist holds no subcircuit {CELL}")
    ports = subckts[CELL][0]
    # each broken net with its new gate-side node
    breaks = [("sp", "spg"), ("sn", "sng"), (cmfb, "cmg")]
    elements, moved = break_gates(flatten(subckts, CELL), breaks, ports)
    extra = [net for net, _ in breaks] + [new for _, new in breaks]
    lines = [line for line in top if line.split()[0].lower() in (".include", ".lib", ".param", ".model")]
    for name, (sports, body) in {**(fixtures or {}), **subckts}.items():
        if name in (CELL, BROKEN):
            continue
        lines += [f".subckt {name} {' '.join(sports)}", *body, ".ends"]
    lines += [f".subckt {BROKEN} {' '.join(ports + extra)}", *map(element_line, elements), ".ends"]
    return "\n".join(lines) + "\n", moved


def fixture_cells(root):
    cells = {}
    for name in FIXTURES:
        path = Path(root, "cells", f"{name}.spice")
        if path.exists():
            cells.update(parse(path.read_text())[0])
    return cells


# loop gains

def tian(tv, ti):
    """Loop gain from the voltage and current return ratios (Tian's double injection)."""
    return (tv * ti - 1) / (tv + ti + 2)


def return_ratios(vd, vl, il, injected):
    """Tv = -v(driving side)/v(gate side); Ti = -i(back into the driving side)/i(into the gates)."""
    if np.any(vl == 0) or np.any(il == 0):
        raise m.MeasureError("a zero in the injection runs: the break is open")
    return -vd / vl, (injected - il) / il


def margin(f, t):
    """(unity-gain frequency, phase margin in degrees) of loop gain t on frequencies f: the first
    fall of |t| through 1, phase continuous from its principal value at the lowest frequency."""
    f = np.asarray(f, float)
    t = np.asarray(t, complex)
    db = 20 * np.log10(np.abs(t))
    ph = np.degrees(np.unwrap(np.angle(t)))
    if db[0] <= 0:
        raise m.MeasureError(f"loop gain {db[0]:.1f} dB at {f[0]:.3g} Hz: no gain to cross from")
    if abs(ph[0]) > 90:
        raise m.MeasureError(f"loop gain phase {ph[0]:.0f} deg at {f[0]:.3g} Hz: the loop is not negative feedback")
    falls = np.nonzero((db[:-1] > 0) & (db[1:] <= 0))[0]
    if not len(falls):
        raise m.MeasureError(f"loop gain does not fall through 0 dB in {f[0]:.3g} - {f[-1]:.3g} Hz")
    k = falls[0]
    lf = np.log10(f[k:k + 2])
    x = lf[0] + (0 - db[k]) * (lf[1] - lf[0]) / (db[k + 1] - db[k])
    phase = ph[k] + (x - lf[0]) * (ph[k + 1] - ph[k]) / (lf[1] - lf[0])
    return 10 ** x, 180 + phase


def complex_columns(path, names):
    d = m.read_wrdata(path, [f"{n}{part}" for n in names for part in "ri"])
    return d["frequency"], [d[f"{n}r"] + 1j * d[f"{n}i"] for n in names]


def loop(run_dir, phase, mode):
    """(f, T) of one loop ('d' differential, 'c' common mode) in one phase from its two runs."""
    f, (vd, vl) = complex_columns(Path(run_dir, f"p{phase}_{mode}v.dat"), ["vd", "vl"])
    f2, (il,) = complex_columns(Path(run_dir, f"p{phase}_{mode}i.dat"), ["il"])
    if len(f) != len(f2) or np.any(f != f2):
        raise m.MeasureError(f"phase {phase}: the voltage and current runs differ in frequency")
    tv, ti = return_ratios(vd, vl, il, 2.0 if mode == "d" else 1.0)
    return f, tian(tv, ti)


def figures(run_dir):
    out, info = {}, {}
    for phase in (2, 1):
        fd, pd = margin(*loop(run_dir, phase, "d"))
        fc, pc = margin(*loop(run_dir, phase, "c"))
        out[phase], info[phase] = (fd, pd), (fc, pc)
    fig = {
        "ugbw_mhz": out[2][0] / 1e6,
        "pm_p2_deg": out[2][1],
        "pm_p1_deg": out[1][1],
        "ugbw_p1_mhz": out[1][0] / 1e6,
    }
    fig["pm_deg"] = min(fig["pm_p2_deg"], fig["pm_p1_deg"])
    fig["cm_pm_deg"] = min(info[2][1], info[1][1])
    return fig, info


# the run


def levels(lowgain, vdd):
    """(lg, rtn) in p1 and in p2: rtn is low in p1 (rtn = r & !p1)."""
    if lowgain not in (0, 1, 2):
        raise BenchError(f"lowgain {lowgain} is not 0, 1 or 2")
    lg = vdd if lowgain == 1 else 0.0
    return {"lg1": lg, "lg2": lg, "rtn1": 0.0, "rtn2": vdd if lowgain == 2 else 0.0}


def deck(template, fields):
    text = template
    for key, value in fields.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@(\w+)@", text)
    if left:
        raise BenchError(f"template fields not filled: {', '.join(sorted(set(left)))}")
    return text


def measure(run_dir, header, netlist, vdd, vcm, vrefp, vrefn, lowgain, root="."):
    """Figures of one int2_ac run in run_dir, at the corner of the header, on the netlist's int2."""
    run_dir = Path(run_dir)
    text, moved = broken_netlist(Path(netlist).read_text(), fixture_cells(root))
    (run_dir / "int2_brk.spice").write_text(text)
    print("info: gates moved " + ", ".join(f"{n} {c}" for n, c in moved.items()), file=sys.stderr)
    fields = {"header": header, "cells": run_dir / "int2_brk.spice", "vdd": vdd,
              "vcm": vcm, "vrefp": vrefp, "vrefn": vrefn, **levels(lowgain, vdd)}
    path = run_dir / "int2_ac.sp"
    path.write_text(deck(Path(root, TEMPLATE).read_text(), fields))
    for old in run_dir.glob("p[12]_*.dat"):
        old.unlink()
    log, _ = ngspice_run(run_dir, path.name)
    for line in log.splitlines():
        if line.startswith("info:"):
            print(line, file=sys.stderr)
    fig, cm = figures(run_dir)
    print(f"info: cm crossings p2 {cm[2][0] / 1e6:.3g} MHz, p1 {cm[1][0] / 1e6:.3g} MHz; "
          f"cm margins p2 {cm[2][1]:.1f} deg, p1 {cm[1][1]:.1f} deg", file=sys.stderr)
    return fig


def run():
    return measure(env("SIGNOFF_DIR"), env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST"),
                   float(env("SIGNOFF_VDD")), float(env("SIGNOFF_VCM")), float(env("SIGNOFF_VREFP")),
                   float(env("SIGNOFF_VREFN")), int(float(env("SIGNOFF_LOWGAIN"))))


def main(argv):
    return ngspice_main(argv, run, (BenchError, m.MeasureError))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
