#!/usr/bin/env python3
"""Sizing sweeps for the TH22 gates on schematic netlists.

We write one ngspice deck per run into its own folder under build/sizing, run
ngspice in batch mode with one thread and at most four runs at a time, and read
back .meas results, echoed values or a waveform file. A measurement that ngspice
cannot make raises CheckFailed, and the figure that needed it is reported as a
failure. The sweeps come first, then every figure with the chosen sizes for the
proposed gate and for both forms of the static gate.
"""

import argparse
import concurrent.futures
import datetime
import math
import os
import re
import shutil
import subprocess
import sys
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "sizing"
SPICEINIT = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
MAX_RUNS = 4
RUN_SLOTS = threading.Semaphore(MAX_RUNS)

CORNERS = {
    "tt": ("mos_tt", 1.20, 25),
    "ss": ("mos_ss", 1.08, 125),
    "sf_m40": ("mos_sf", 1.08, -40),
    "sf_125": ("mos_sf", 1.08, 125),
    "fs_125": ("mos_fs", 1.08, 125),
}
ALL_CORNERS = list(CORNERS)
LOADS = {"1f": 1e-15, "10f": 10e-15, "300f": 300e-15}
LOAD = LOADS["10f"]
RAMP = 50e-12
LENGTH = 0.13

# device tables: name, drain, gate, source, bulk, type, size key
PROPOSED = [
    ("XSA", "n1", "a", "s1", "vss", "n", "set_n"),
    ("XSB", "s1", "b", "vss", "vss", "n", "set_n"),
    ("XRPA", "r", "a", "vdd", "vdd", "p", "reset_p"),
    ("XRPB", "n2", "b", "r", "vdd", "p", "reset_p"),
    ("XRNA", "n2", "a", "vss", "vss", "n", "reset_n"),
    ("XRNB", "n2", "b", "vss", "vss", "n", "reset_n"),
    ("XLN1", "xn", "n1", "vss", "vss", "n", "loop_n"),
    ("XLN2", "xn", "n2", "vss", "vss", "n", "loop_n"),
    ("XLP1", "w", "n1", "vdd", "vdd", "p", "loop_p"),
    ("XLP2", "xp", "n2", "w", "vdd", "p", "loop_p"),
    ("XFP", "nf", "x", "vdd", "vdd", "p", "fb_p"),
    ("XFN", "nf", "x", "vss", "vss", "n", "fb_n"),
    ("XON", "zn", "n1", "vss", "vss", "n", "out_n"),
    ("XOP", "zp", "n1", "vdd", "vdd", "p", "out_p"),
]

# as drawn, one series pair per input in each hold network
STATIC = [
    ("XSA", "n", "a", "s1", "vss", "n", "set_n"),
    ("XSB", "s1", "b", "vss", "vss", "n", "set_n"),
    ("XRA", "n", "a", "r", "vdd", "p", "reset_p"),
    ("XRB", "r", "b", "vdd", "vdd", "p", "reset_p"),
    ("XHNA", "n", "a", "h1a", "vss", "n", "hold1_n"),
    ("XHNZA", "h1a", "zk1", "vss", "vss", "n", "hold1_z"),
    ("XHNB", "n", "b", "h1b", "vss", "n", "hold1_n"),
    ("XHNZB", "h1b", "zk1", "vss", "vss", "n", "hold1_z"),
    ("XHPA", "n", "a", "h0a", "vdd", "p", "hold0_p"),
    ("XHPZA", "h0a", "zk0", "vdd", "vdd", "p", "hold0_z"),
    ("XHPB", "n", "b", "h0b", "vdd", "p", "hold0_p"),
    ("XHPZB", "h0b", "zk0", "vdd", "vdd", "p", "hold0_z"),
    ("XON", "zn", "n", "vss", "vss", "n", "out_n"),
    ("XOP", "zp", "n", "vdd", "vdd", "p", "out_p"),
]

# shared hold nodes, not drawable in the template, kept for comparison
STATIC12 = [
    ("XSA", "n", "a", "s1", "vss", "n", "set_n"),
    ("XSB", "s1", "b", "vss", "vss", "n", "set_n"),
    ("XRA", "r", "a", "vdd", "vdd", "p", "reset_p"),
    ("XRB", "n", "b", "r", "vdd", "p", "reset_p"),
    ("XHNA", "n", "a", "h1", "vss", "n", "hold1_n"),
    ("XHNB", "n", "b", "h1", "vss", "n", "hold1_n"),
    ("XHNZ", "h1", "zk1", "vss", "vss", "n", "hold1_z"),
    ("XHPA", "h0", "a", "vdd", "vdd", "p", "hold0_p"),
    ("XHPB", "h0", "b", "vdd", "vdd", "p", "hold0_p"),
    ("XHPZ", "n", "zk0", "h0", "vdd", "p", "hold0_z"),
    ("XON", "zn", "n", "vss", "vss", "n", "out_n"),
    ("XOP", "zp", "n", "vdd", "vdd", "p", "out_p"),
]

# storage nodes, the first one inverted against Z
GATES = {
    "proposed": {"devices": PROPOSED, "nodes": ("n1", "x")},
    "static": {"devices": STATIC, "nodes": ("n", "z")},
    "static12": {"devices": STATIC12, "nodes": ("n", "z")},
}

# output drivers match the kit's drive-1 cells and are not swept
FIXED = {"out_n": 0.74, "out_p": 1.12}

STATIC_SIZES = {"set_n": 0.74, "reset_p": 1.12, "hold0_p": 0.42, "hold0_z": 0.42,
                "hold1_n": 0.30, "hold1_z": 0.30, **FIXED}

CHOSEN = {
    "proposed": {"set_n": 0.74, "reset_p": 1.12, "reset_n": 0.30, "loop_n": 0.30,
                 "loop_p": 0.74, "fb_p": 0.42, "fb_n": 0.30, **FIXED},
    "static": STATIC_SIZES,
    "static12": STATIC_SIZES,
}


class CheckFailed(Exception):
    pass


# netlists

def device_line(name, drain, gate, source, bulk, kind, size):
    width, length = size if isinstance(size, tuple) else (size, LENGTH)
    model = "sg13_lv_nmos" if kind == "n" else "sg13_lv_pmos"
    area = width * 0.34e-12
    perimeter = 2 * (width + 0.34) * 1e-6
    return (f"{name} {drain} {gate} {source} {bulk} {model} w={width:.2f}u l={length:.2f}u ng=1 "
            f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g} m=1")


def gate_netlist(gate, sizes, cut=False, probe=None):
    """Lines of the gate. cut opens the keeper of the inner storage node, and
    probe (z or x) splits that node from its pull-up and pull-down through 0 V
    sources VP and VN."""
    alias = {"zn": "z", "zp": "z", "xn": "x", "xp": "x", "nf": "n1", "zk0": "z", "zk1": "z"}
    if cut:
        alias.update({"nf": "nf", "zk0": "vdd", "zk1": "vss"})
    if probe:
        alias.update({probe + "n": probe + "n", probe + "p": probe + "p"})
    lines = []
    for name, d, g, s, b, kind, key in GATES[gate]["devices"]:
        d, g, s = (alias.get(node, node) for node in (d, g, s))
        lines.append(device_line(name, d, g, s, b, kind, sizes[key]))
    if probe:
        lines += [f"VP {probe}p {probe} 0", f"VN {probe} {probe}n 0"]
    return lines


def pwl(points):
    return "PWL(" + " ".join(f"{t:.4g} {v:.4g}" for t, v in points) + ")"


def deck(title, corner, body, analysis):
    section, vdd, temp = CORNERS[corner]
    return "\n".join([
        f"* {title}",
        f".lib cornerMOSlv.lib {section}",
        f".temp {temp}",
        ".options num_threads=1",
        f"VDD vdd 0 {vdd}",
        "VSS vss 0 0",
        *body,
        *analysis,
        ".end",
        "",
    ])


# ngspice runs

def run(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    (folder / "deck.cir").write_text(text)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    with RUN_SLOTS:
        result = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder, env=env,
                                capture_output=True, text=True)
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise CheckFailed(f"ngspice failed in {folder}")
    return result.stdout


def values(output, names):
    found = {}
    for line in output.splitlines():
        match = re.match(r"^\s*(?:RESULT\s+)?(\w+)\s*=\s*([-+0-9.eE]+)", line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise CheckFailed("measurement failed: " + ", ".join(missing))
    return found


def waveform(folder, name):
    rows = (folder / name).read_text().split("\n")
    header, data = rows[0].split(), [row.split() for row in rows[1:] if row.strip()]
    return {key: [float(row[i]) for row in data] for i, key in enumerate(header)}


def input_sources(a_points, b_points):
    return [f"VA a 0 {pwl(a_points)}", f"VB b 0 {pwl(b_points)}"]


# benches

def null_time(load):
    """NULL arrives once Z has settled high, later for a heavy load."""
    return 1.5e-9 + load * 15e3


def null_fall(gate, sizes, corner, load, folder, again=None):
    """NULL, DATA from 0.2 ns, then both inputs fall at null_time. With again
    (input, time), that input starts rising again at that time. Returns the
    waveforms of Z and the storage nodes."""
    vdd = CORNERS[corner][1]
    t0 = null_time(load)
    ramps = {name: [(0, 0), (0.2e-9, 0), (0.2e-9 + RAMP, vdd), (t0, vdd), (t0 + RAMP, 0)]
             for name in ("a", "b")}
    if again:
        name, start = again
        ramps[name] += [(start, 0), (start + RAMP, vdd)]
    probes = " ".join(f"v({node})" for node in ("z",) + GATES[gate]["nodes"] if node != "z")
    body = gate_netlist(gate, sizes) + input_sources(ramps["a"], ramps["b"]) + [f"CL z 0 {load:.4g}"]
    control = [".control", "set wr_singlescale", "set wr_vecnames", f"tran 1p {t0 + 6e-9:.4g} 0 5p",
               f"wrdata wave.txt v(z) {probes}", ".endc"]
    run(folder, deck(f"{gate} th22 null fall", corner, body, control))
    wave = waveform(folder, "wave.txt")
    before = [v for t, v in zip(wave["time"], wave["v(z)"]) if t <= t0]
    if before[-1] < 0.9 * vdd:
        raise CheckFailed("DATA was not reached before NULL")
    return wave


def crossing(times, trace, level, rising, after=0.0):
    for i in range(1, len(times)):
        if times[i] <= after:
            continue
        lo, hi = trace[i - 1], trace[i]
        if (rising and lo < level <= hi) or (not rising and lo > level >= hi):
            return times[i - 1] + (level - lo) / (hi - lo) * (times[i] - times[i - 1])
    return None


def recovery(gate, sizes, corner, load, folder):
    """Returns Z's 50% fall after NULL and, for the proposed gate, the delays
    from X falling to N1 rising and from N1 rising to Z falling, all at VDD/2."""
    vdd = CORNERS[corner][1]
    t0 = null_time(load)
    wave = null_fall(gate, sizes, corner, load, folder)
    times = wave["time"]
    edges = {}
    for node, rising in (("z", False), ("x", False), ("n1", True)):
        if f"v({node})" not in wave:
            continue
        edges[node] = crossing(times, wave[f"v({node})"], vdd / 2, rising, after=t0)
        if edges[node] is None:
            raise CheckFailed(f"{node} never crossed VDD/2 after NULL")
    if "n1" not in edges:
        return edges["z"], None, None
    return edges["z"], edges["n1"] - edges["x"], edges["z"] - edges["n1"]


def rebound(times, z, start, vdd):
    """Peak of a rebound of Z after start (a rise of more than 1% VDD over its
    lowest value so far), else its final value."""
    first = next(i for i, t in enumerate(times) if t >= start)
    lowest, peak, seen = z[first], 0.0, False
    for value in z[first:]:
        lowest = min(lowest, value)
        seen = seen or value - lowest > 0.01 * vdd
        if seen:
            peak = max(peak, value)
    low_enough = min(z[first:]) < 0.1 * vdd
    if not seen:
        peak = z[-1]
    return peak, low_enough and peak < 0.1 * vdd


def turnaround_one(gate, sizes, corner, load, folder, name, z_fall, extra=0.0):
    t0 = null_time(load)
    start = max(z_fall + extra - RAMP / 2, t0 + RAMP)
    wave = null_fall(gate, sizes, corner, load, folder, again=(name, start))
    return rebound(wave["time"], wave["v(z)"], z_fall, CORNERS[corner][1])


def turnaround(gate, sizes, corner, load, folder, extra=0.0):
    """Recovery run, then A alone and B alone rise again with their 50% point
    at Z's 50% fall (plus extra). Returns the recovery delays, the worse Z
    peak of the two and whether both passed."""
    z_fall, x_to_n1, n1_to_z = recovery(gate, sizes, corner, load, folder / "recovery")
    peaks = [turnaround_one(gate, sizes, corner, load, folder / f"again_{name}", name, z_fall, extra)
             for name in ("a", "b")]
    return (x_to_n1, n1_to_z), max(p for p, _ in peaks), all(ok for _, ok in peaks)


def contention(gate, sizes, corner, load, folder):
    """NULL held, one input rises at 0.5 ns and the other at 1.5 ns, in both
    orders. Returns the longer delays from the last input's 50% to Z's 90%
    and, for the proposed gate, to X's 50%."""
    vdd = CORNERS[corner][1]
    early = [(0, 0), (0.5e-9, 0), (0.5e-9 + RAMP, vdd)]
    late = [(0, 0), (1.5e-9, 0), (1.5e-9 + RAMP, vdd)]
    has_x = "x" in GATES[gate]["nodes"]
    z_delays, x_delays = [], []
    for last, sources in (("b", (early, late)), ("a", (late, early))):
        body = gate_netlist(gate, sizes) + input_sources(*sources) + [f"CL z 0 {load:.4g}"]
        analysis = [f".tran 1p {4e-9 + load * 15e3:.4g} 0 5p",
                    f".meas tran tlast when v({last})={vdd / 2} rise=1",
                    f".meas tran tz when v(z)={0.9 * vdd} rise=1"]
        names = ["tlast", "tz"]
        if has_x:
            analysis.append(f".meas tran tx when v(x)={vdd / 2} rise=1")
            names.append("tx")
        output = run(folder / f"last_{last}", deck(f"{gate} th22 contention", corner, body, analysis))
        found = values(output, names)
        z_delays.append(found["tz"] - found["tlast"])
        if has_x:
            x_delays.append(found["tx"] - found["tlast"])
    return max(z_delays), max(x_delays) if has_x else None


def data_delay(gate, sizes, corner, folder, falling=False):
    """Both inputs rise together at 0.5 ns, and with falling both fall
    together at 2 ns. Returns the inputs' 50% to Z's 50%."""
    vdd = CORNERS[corner][1]
    start = 2e-9 if falling else 0.5e-9
    both = [(0, 0), (0.5e-9, 0), (0.5e-9 + RAMP, vdd)]
    if falling:
        both += [(start, vdd), (start + RAMP, 0)]
    body = gate_netlist(gate, sizes) + input_sources(both, both) + [f"CL z 0 {LOAD:.4g}"]
    edge = "fall" if falling else "rise"
    analysis = [".tran 1p 4n 0 5p",
                f".meas tran tz when v(z)={vdd / 2} {edge}=1"]
    found = values(run(folder, deck(f"{gate} th22 both inputs", corner, body, analysis)), ["tz"])
    return found["tz"] - (start + RAMP / 2)


HELD_STATES = {
    "z0_a": (0, "a"),
    "z0_b": (0, "b"),
    "z1_a": (1, "a"),
    "z1_b": (1, "b"),
}


def held_inputs(state, vdd, settle=0.0):
    """Both states are reached from NULL, Z high through a full DATA that
    lasts settle longer for a heavy load."""
    z_level, high = HELD_STATES[state]
    t = 0.2e-9
    up = [(0, 0), (t, 0), (t + RAMP, vdd)]
    rest = [(0, 0)] if z_level == 0 else up + [(3 * t + settle, vdd), (3 * t + settle + RAMP, 0)]
    return (up, rest) if high == "a" else (rest, up)


def settle_time(load):
    return max(0.0, (load - LOAD) * 15e3)


def node_level(gate, node, state):
    z_level = HELD_STATES[state][0]
    return 1 - z_level if node == GATES[gate]["nodes"][0] else z_level


def flips(gate, sizes, corner, node, state, current, folder, load=LOAD):
    """Holds the state, then ramps a DC current into a low node or out of a
    high node. Returns whether Z has flipped 5 ns after the ramp starts."""
    vdd = CORNERS[corner][1]
    z_level = HELD_STATES[state][0]
    ends = f"{node} 0" if node_level(gate, node, state) else f"0 {node}"
    settle = settle_time(load)
    start = 1e-9 + settle
    a, b = held_inputs(state, vdd, settle)
    body = gate_netlist(gate, sizes) + input_sources(a, b) + [
        f"CL z 0 {load:.4g}",
        f"IH {ends} {pwl([(0, 0), (start, 0), (start + 1e-9, current)])}",
    ]
    analysis = [f".tran 2p {start + 5e-9:.4g} 0 10p",
                f".meas tran zend find v(z) at={start + 4.99e-9:.4g}",
                f".meas tran zstart find v(z) at={start - 0.05e-9:.4g}"]
    found = values(run(folder, deck(f"{gate} th22 hold", corner, body, analysis)), ["zend", "zstart"])
    if (found["zstart"] > vdd / 2) != bool(z_level):
        raise CheckFailed(f"{state} was not reached before the current")
    return (found["zend"] > vdd / 2) != bool(z_level)


def hold_current(gate, sizes, corner, node, state, folder, load=LOAD, steps=10, low=0.1e-6,
                 high=3e-3):
    """Bisection on a log scale. Returns the smallest flipping current and "=",
    or a bound and "<" or ">" when the gate flips at low or holds at high."""
    def flipped(current):
        return flips(gate, sizes, corner, node, state, current, folder, load)

    if not flipped(high):
        return high, ">"
    if flipped(low):
        return low, "<"
    for _ in range(steps):
        middle = math.sqrt(low * high)
        if flipped(middle):
            high = middle
        else:
            low = middle
    return high, "="


PULSE_RISE = 10e-12
PULSE_FALL = 100e-12


def struck(gate, sizes, node, state, charge, folder):
    """Holds the state at tt with 10 fF on Z, then injects a double
    exponential pulse of the given charge into a low node or out of a high
    node at 1.5 ns. Returns whether Z has flipped at 4 ns."""
    corner = "tt"
    vdd = CORNERS[corner][1]
    z_level = HELD_STATES[state][0]
    ends = f"{node} 0" if node_level(gate, node, state) else f"0 {node}"
    amplitude = charge / (PULSE_FALL - PULSE_RISE)
    a, b = held_inputs(state, vdd)
    body = gate_netlist(gate, sizes) + input_sources(a, b) + [
        f"CL z 0 {LOAD:.4g}",
        f"IQ {ends} EXP(0 {amplitude:.6g} 1.5n {PULSE_RISE:.4g} 1.5n {PULSE_FALL:.4g})",
    ]
    analysis = [".tran 1p 4n 0 1p", ".meas tran zend find v(z) at=3.99n",
                ".meas tran zstart find v(z) at=1.45n"]
    found = values(run(folder, deck(f"{gate} th22 strike", corner, body, analysis)), ["zend", "zstart"])
    if (found["zstart"] > vdd / 2) != bool(z_level):
        raise CheckFailed(f"{state} was not reached before the pulse")
    return (found["zend"] > vdd / 2) != bool(z_level)


def critical_charge(gate, sizes, node, state, folder, steps=9, low=0.01e-15, high=200e-15):
    """Bisection on a log scale, as hold_current."""
    def flipped(charge):
        return struck(gate, sizes, node, state, charge, folder)

    if not flipped(high):
        return high, ">"
    if flipped(low):
        return low, "<"
    for _ in range(steps):
        middle = math.sqrt(low * high)
        if flipped(middle):
            high = middle
        else:
            low = middle
    return high, "="


def node_drift(gate, sizes, node, state, folder):
    """Node held at its level by VH at ss. Returns capacitance (from the
    imaginary part of the AC current at 100 MHz) and the leakage that would
    move it. The inner node is measured with its keeper cut. X and Z keep
    their NOR or inverter, so for them we take the current of its off half."""
    corner = "ss"
    vdd = CORNERS[corner][1]
    high = HELD_STATES[state][1]
    level = node_level(gate, node, state)
    inputs = [f"VA a 0 {vdd if high == 'a' else 0}", f"VB b 0 {vdd if high == 'b' else 0}"]
    if node in ("x", "z"):
        body = gate_netlist(gate, sizes, probe=node)
        leak = "i(VN)" if level else "i(VP)"
    else:
        body = gate_netlist(gate, sizes, cut=True)
        leak = "i(VH)"
    body += inputs + [f"VH {node} 0 DC {level * vdd} AC 1"]
    analysis = [".control", "op",
                f"let leak = abs({leak})", "echo RESULT leak = $&leak",
                "ac lin 1 1e8 1e8", "let cap = abs(imag(i(VH)))/(2*pi*1e8)",
                "echo RESULT cap = $&cap", ".endc"]
    found = values(run(folder, deck(f"{gate} th22 drift", corner, body, analysis)), ["leak", "cap"])
    return found["cap"], found["leak"]


def boundary(gate, sizes, corner, load, folder, steps=9):
    """Earliest arrival of A or B, relative to Z's 50% fall, that still
    passes the turnaround bench. Bisection between the input's own fall and
    0.5 ns after Z's fall."""
    z_fall = recovery(gate, sizes, corner, load, folder / "recovery")[0]

    def passes(extra):
        return all(turnaround_one(gate, sizes, corner, load, folder / f"again_{name}", name,
                                  z_fall, extra)[1] for name in ("a", "b"))

    low, high = null_time(load) + 2 * RAMP - z_fall, 0.5e-9
    if passes(low):
        return low, "<"
    if not passes(high):
        raise CheckFailed("fails even 0.5 ns late")
    for _ in range(steps):
        middle = (low + high) / 2
        if passes(middle):
            high = middle
        else:
            low = middle
    return high, "="


# sweeps and tables

def parallel(tasks):
    with concurrent.futures.ThreadPoolExecutor(MAX_RUNS) as pool:
        futures = {key: pool.submit(function) for key, function in tasks.items()}
    results = {}
    for key, future in futures.items():
        try:
            results[key] = future.result()
        except CheckFailed as error:
            results[key] = error
    return results


def fmt_ps(value):
    return "FAIL" if isinstance(value, Exception) else f"{value * 1e12:.0f}"


def fmt_hold(value):
    if isinstance(value, Exception):
        return "FAIL"
    current, sign = value
    return f"{'' if sign == '=' else sign}{current * 1e6:.1f}"


def fmt_charge(value):
    charge, sign = value
    return f"{'' if sign == '=' else sign}{charge * 1e15:.3g}"


def fmt_turn(value):
    if isinstance(value, Exception):
        return "FAIL"
    return f"{'pass' if value[2] else 'FAIL'} {value[1] * 1e3:.0f}mV"


def table(title, header, rows):
    widths = [max(len(str(row[i])) for row in [header] + rows) for i in range(len(header))]
    lines = [title] + ["  ".join(str(cell).rjust(w) for cell, w in zip(row, widths))
                       for row in [header] + rows]
    return "\n".join(lines) + "\n"


def sweep(title, header, values, columns, out):
    """columns: (name, function of value and folder) pairs; one row a value."""
    tasks = {}
    for i, value in enumerate(values):
        for name, function in columns:
            folder = BUILD / "sweep" / re.sub(r"\W+", "_", f"{title[:24]}_{label(value)}_{name}")
            tasks[(i, name)] = (lambda f=function, v=value, d=folder: f(v, d))
    results = parallel(tasks)
    rows = [[label(value)] + [text(results[(i, name)]) for name, _ in columns]
            for i, value in enumerate(values)]
    out.append(table(title, header, rows))


def fmt_edge(value):
    if isinstance(value, Exception):
        return "FAIL"
    time, sign = value
    return f"{'' if sign == '=' else sign}{time * 1e12:.0f}"


def text(value):
    if isinstance(value, Exception):
        return "FAIL"
    if isinstance(value, str):
        return value
    if isinstance(value, tuple) and len(value) == 2:
        return fmt_hold(value)
    if isinstance(value, tuple):
        return fmt_turn(value)
    return fmt_ps(value)


def fmt_contention(value):
    z_delay, x_delay = value
    return fmt_ps(z_delay) if x_delay is None else f"{fmt_ps(z_delay)}/{fmt_ps(x_delay)}"


def proposed_columns(base):
    def sized(changes):
        return dict(base, **changes)

    return {
        "rec": lambda corner: lambda v, d: recovery("proposed", sized(v), corner, LOAD, d)[1],
        "turn": lambda corner, load: lambda v, d: turnaround("proposed", sized(v), corner, load, d),
        "early": lambda corner, load: lambda v, d: fmt_edge(
            boundary("proposed", sized(v), corner, load, d)),
        "cont": lambda corner: lambda v, d: fmt_contention(
            contention("proposed", sized(v), corner, LOAD, d)),
        "rise": lambda corner: lambda v, d: data_delay("proposed", sized(v), corner, d),
        "fall": lambda corner: lambda v, d: data_delay("proposed", sized(v), corner, d, True),
        "hold": lambda corner, node, state: lambda v, d: hold_current(
            "proposed", sized(v), corner, node, state, d),
        "qcrit": lambda node, state: lambda v, d: fmt_charge(
            critical_charge("proposed", sized(v), node, state, d)),
    }


def label(changes):
    return " ".join(f"{value[0]}/{value[1]}" if isinstance(value, tuple) else f"{value}"
                    for value in changes.values())


def sweep_proposed(out):
    base = CHOSEN["proposed"]
    column = proposed_columns(base)
    light = LOADS["1f"]

    sweep("Proposed, feedback PMOS width (um), contention Z 90%/X 50% (ps), early at 1 fF",
          ["fb_p", "rec X-N1 ss", "early ss", "early fs125", "cont sf-40", "cont sf125",
           "hold N1 hi ss"],
          [{"fb_p": w} for w in (0.30, 0.42, 0.50, 0.60, 0.74)],
          [("r", column["rec"]("ss")), ("es", column["early"]("ss", light)),
           ("ef", column["early"]("fs_125", light)), ("cc", column["cont"]("sf_m40")),
           ("ch", column["cont"]("sf_125")), ("h", column["hold"]("ss", "n1", "z0_a"))], out)

    sweep("Proposed, feedback NMOS width (um)",
          ["fb_n", "rec X-N1 ss", "early fs125", "cont sf-40", "hold N1 lo ss"],
          [{"fb_n": w} for w in (0.30, 0.42, 0.74)],
          [("r", column["rec"]("ss")), ("ef", column["early"]("fs_125", light)),
           ("c", column["cont"]("sf_m40")), ("h", column["hold"]("ss", "n1", "z1_a"))], out)

    grid = [{"loop_n": n, "loop_p": p} for n in (0.30, 0.42, 0.74) for p in (0.30, 0.42, 0.74)]
    sweep("Proposed, loop NOR NMOS/PMOS width (um)",
          ["loop n p", "rec X-N1 ss", "early tt", "early ss", "early fs125", "cont sf-40",
           "hold X hi ss", "hold X lo ss", "Qcrit X hi tt"],
          grid,
          [("r", column["rec"]("ss")), ("et", column["early"]("tt", light)),
           ("es", column["early"]("ss", light)), ("ef", column["early"]("fs_125", light)),
           ("c", column["cont"]("sf_m40")), ("hh", column["hold"]("ss", "x", "z1_a")),
           ("hl", column["hold"]("ss", "x", "z0_a")), ("q", column["qcrit"]("x", "z1_a"))], out)

    sweep("Proposed, reset NMOS width (um), turnaround at 1 fF",
          ["reset_n", "turn tt", "turn ss", "turn fs125", "early fs125", "rise tt", "fall tt",
           "rise ss", "fall ss"],
          [{"reset_n": w} for w in (0.30, 0.42, 0.74)],
          [("tt", column["turn"]("tt", light)), ("ss", column["turn"]("ss", light)),
           ("fs", column["turn"]("fs_125", light)), ("ef", column["early"]("fs_125", light)),
           ("rt", column["rise"]("tt")), ("ft", column["fall"]("tt")),
           ("rs", column["rise"]("ss")), ("fs2", column["fall"]("ss"))], out)

    sweep("Proposed, set NMOS width (um), contention Z 90%/X 50% (ps)",
          ["set_n", "sf -40C", "sf 125C", "ss"],
          [{"set_n": w} for w in (0.60, 0.74)],
          [(c, column["cont"](c)) for c in ("sf_m40", "sf_125", "ss")], out)


def sweep_static(out):
    base = CHOSEN["static"]

    def keeper(widths):
        pwidth, nwidth = widths["keeper"]
        return dict(base, hold0_p=pwidth, hold0_z=pwidth, hold1_n=nwidth, hold1_z=nwidth)

    def hold(corner, state):
        return lambda v, d: hold_current("static", keeper(v), corner, "n", state, d)

    sweep("Static, keeper PMOS/NMOS width (um), least hold current of N (uA)",
          ["keeper", "ss N hi", "ss N lo", "fs125 N hi", "fs125 N lo", "tt N hi", "tt N lo",
           "cont sf-40 ps"],
          [{"keeper": pair} for pair in ((0.30, 0.30), (0.42, 0.30), (0.42, 0.42))],
          [(f"{c}{s}", hold(c, s)) for c in ("ss", "fs_125", "tt") for s in ("z0_a", "z1_a")]
          + [("c", lambda v, d: fmt_contention(contention("static", keeper(v), "sf_m40", LOAD, d)))],
          out)


HOLD_CORNERS = ("tt", "ss", "fs_125")
HOLD_LIMIT = 5e-6
CONTENTION_LIMIT = 1e-9


def figures(gate, out):
    sizes = CHOSEN[gate]
    root = BUILD / gate
    nodes = GATES[gate]["nodes"]
    tasks = {}
    for corner in ALL_CORNERS:
        for name, load in LOADS.items():
            where = f"{name}_{corner}"
            tasks[("turn", name, corner)] = (
                lambda c=corner, l=load, w=where: turnaround(gate, sizes, c, l, root / f"turn_{w}"))
            tasks[("early", name, corner)] = (
                lambda c=corner, l=load, w=where: boundary(gate, sizes, c, l, root / f"early_{w}"))
            tasks[("cont", name, corner)] = (
                lambda c=corner, l=load, w=where: contention(gate, sizes, c, l, root / f"cont_{w}"))
            for node in nodes:
                for state in HELD_STATES:
                    tasks[("hold", name, corner, node, state)] = (
                        lambda c=corner, l=load, n=node, s=state, w=where:
                        hold_current(gate, sizes, c, n, s, root / f"hold_{w}_{n}_{s}", l))
    for node in nodes:
        for state in HELD_STATES:
            tasks[("drift", node, state)] = (
                lambda n=node, s=state: node_drift(gate, sizes, n, s, root / f"drift_{n}_{s}"))
            tasks[("qcrit", node, state)] = (
                lambda n=node, s=state: critical_charge(gate, sizes, n, s, root / f"qcrit_{n}_{s}"))
    for corner in ("tt", "ss"):
        for falling in (False, True):
            tasks[("delay", corner, falling)] = (
                lambda c=corner, f=falling: data_delay(gate, sizes, c, root / f"delay_{c}_{f}", f))
    results = parallel(tasks)

    # worst hold state of each node, a failed run counts as the worst
    def least(name, corner, node):
        candidates = [(results[("hold", name, corner, node, s)], s) for s in HELD_STATES]
        failed = [item for item in candidates if isinstance(item[0], Exception)]
        return failed[0] if failed else min(candidates, key=lambda item: item[0][0])

    def hold_text(name, corner, node):
        value, state = least(name, corner, node)
        verdict = ""
        if corner in HOLD_CORNERS and not isinstance(value, Exception):
            verdict = " pass" if value[0] >= HOLD_LIMIT and value[1] != "<" else " FAIL"
        return f"{fmt_hold(value)} {state}{verdict}"

    def limit_text(value):
        if value is None:
            return "-"
        return fmt_ps(value) + (" pass" if value <= CONTENTION_LIMIT else " FAIL")

    for name in LOADS:
        rows = []
        for corner in ALL_CORNERS:
            turn = results[("turn", name, corner)]
            if isinstance(turn, Exception):
                recovered = ["FAIL", "FAIL"]
            else:
                recovered = ["-" if value is None else fmt_ps(value) for value in turn[0]]
            cont = results[("cont", name, corner)]
            cont_text = ["FAIL", "FAIL"] if isinstance(cont, Exception) else [limit_text(v) for v in cont]
            rows.append([corner, *recovered, fmt_turn(turn), fmt_edge(results[("early", name, corner)]),
                         *cont_text, *(hold_text(name, corner, node) for node in nodes)])
        out.append(table(f"{gate} TH22, chosen sizes, {name[:-1]} fF on Z",
                         ["corner", "rec X-N1 ps", "rec N1-Z ps", "turnaround (Z peak)", "earliest ps",
                          "cont Z90 ps", "cont X50 ps", *(f"hold {node} uA" for node in nodes)], rows))

    rows = [[corner, fmt_ps(results[("delay", corner, False)]), fmt_ps(results[("delay", corner, True)])]
            for corner in ("tt", "ss")]
    out.append(table(f"{gate} TH22, both inputs to Z at 50%, 10 fF on Z",
                     ["corner", "rise ps", "fall ps"], rows))

    rows = []
    for node in nodes:
        for state in HELD_STATES:
            value = results[("qcrit", node, state)]
            rows.append([node, state, "FAIL" if isinstance(value, Exception) else fmt_charge(value)])
    out.append(table(f"{gate} TH22 critical charge at tt, 10 fF on Z, 10 ps/100 ps pulse",
                     ["node", "state", "Qcrit fC"], rows))

    # the first state of a node to show a cut keeper sets its drift
    rows = []
    longest = 0.0
    for node in nodes:
        shortest = None
        for state in HELD_STATES:
            value = results[("drift", node, state)]
            if isinstance(value, Exception):
                rows.append([node, state, "FAIL", "FAIL", "FAIL"])
                shortest = math.inf
                continue
            cap, leak = value
            drift = cap * 0.5 / leak if leak > 0 else math.inf
            rows.append([node, state, f"{cap * 1e15:.2f}", f"{leak * 1e12:.3g}",
                         f"{drift * 1e6:.3g}" if drift < 1 else ">1e6"])
            shortest = drift if shortest is None else min(shortest, drift)
        longest = max(longest, shortest)
    out.append(table(f"{gate} TH22 drift at ss 1.08 V 125 C, keeper cut",
                     ["node", "state", "C fF", "leak pA", "drift 0.5 V us"], rows))
    step = "FAIL" if math.isinf(longest) else f"{math.ceil(longest * 10 * 1e9 / 1000) * 1000:.0f}"
    out.append(f"{gate} step_ns, ten times the longest of the per-node shortest drifts: {step}\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--skip-sweeps", action="store_true", help="run only the chosen sizes")
    parser.add_argument("--only-sweeps", action="store_true", help="run only the sweeps")
    args = parser.parse_args()
    if not SPICEINIT.is_file():
        sys.exit(f"missing {SPICEINIT}, set PDK_ROOT")

    out = [f"python3 sizing/th22.py, {datetime.date.today().isoformat()}\n"]
    if not args.skip_sweeps:
        sweep_proposed(out)
        sweep_static(out)
    for gate in () if args.only_sweeps else GATES:
        out.append(f"{gate} TH22 with the chosen sizes\n"
                   + "\n".join(gate_netlist(gate, CHOSEN[gate])) + "\n")
        figures(gate, out)

    report = "\n".join(out)
    print(report)
    BUILD.mkdir(parents=True, exist_ok=True)
    (BUILD / ("th22_sweeps.txt" if args.only_sweeps else "th22_results.txt")).write_text(report)


if __name__ == "__main__":
    main()
