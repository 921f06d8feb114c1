#!/usr/bin/env python3
"""Sizing sweeps for the two TH22 gates on schematic netlists.

We write one ngspice deck per run into its own folder under build/sizing, run
ngspice in batch mode with one thread and at most four runs at a time, and read
back .meas results, echoed values or a waveform file. A measurement that ngspice
cannot make raises CheckFailed, and the figure that needed it is reported as a
failure. The sweeps come first, then every figure with the chosen sizes.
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
LOAD = 10e-15
HEAVY_LOAD = 300e-15
RAMP = 50e-12
LENGTH = 0.13

# device tables: name, drain, gate, source, bulk, type, size key
PROPOSED = [
    ("XSA", "n1", "a", "x", "vss", "n", "set_n"),
    ("XSB", "x", "b", "vss", "vss", "n", "set_n"),
    ("XRPA", "r", "a", "vdd", "vdd", "p", "reset_p"),
    ("XRPB", "n2", "b", "r", "vdd", "p", "reset_p"),
    ("XRNA", "n2", "a", "vss", "vss", "n", "reset_n"),
    ("XRNB", "n2", "b", "vss", "vss", "n", "reset_n"),
    ("XON1", "zn", "n1", "vss", "vss", "n", "out_n"),
    ("XON2", "zn", "n2", "vss", "vss", "n", "out_n"),
    ("XOP1", "y1", "n1", "vdd", "vdd", "p", "out_p"),
    ("XOP2", "zp", "n2", "y1", "vdd", "p", "out_p"),
    ("XOP3", "y2", "n1", "vdd", "vdd", "p", "out_p"),
    ("XOP4", "zp", "n2", "y2", "vdd", "p", "out_p"),
    ("XFP", "nf", "z", "vdd", "vdd", "p", "fb_p"),
    ("XFN", "nf", "z", "vss", "vss", "n", "fb_n"),
]

STATIC = [
    ("XSA", "n", "a", "x", "vss", "n", "set_n"),
    ("XSB", "x", "b", "vss", "vss", "n", "set_n"),
    ("XRA", "r", "a", "vdd", "vdd", "p", "reset_p"),
    ("XRB", "n", "b", "r", "vdd", "p", "reset_p"),
    ("XHPA", "h0", "a", "vdd", "vdd", "p", "hold0_p"),
    ("XHPB", "h0", "b", "vdd", "vdd", "p", "hold0_p"),
    ("XHPZ", "n", "zk0", "h0", "vdd", "p", "hold0_z"),
    ("XHNA", "n", "a", "h1", "vss", "n", "hold1_n"),
    ("XHNB", "n", "b", "h1", "vss", "n", "hold1_n"),
    ("XHNZ", "h1", "zk1", "vss", "vss", "n", "hold1_z"),
    ("XON", "zn", "n", "vss", "vss", "n", "out_n"),
    ("XOP", "zp", "n", "vdd", "vdd", "p", "out_p"),
]

GATES = {
    "proposed": {"devices": PROPOSED, "node": "n1"},
    "static": {"devices": STATIC, "node": "n"},
}

# output drivers match the kit's drive-1 cells and are not swept
FIXED = {"out_n": 0.74, "out_p": 1.12}

# The reset NMOS is long and weak on purpose. A partial DATA right after NULL
# pulls N2 down through it, and the delay lets the feedback PMOS lift N1 first.
CHOSEN = {
    "proposed": {"set_n": 0.74, "reset_p": 1.12, "reset_n": (0.15, 0.50),
                 "fb_p": 0.42, "fb_n": 0.15, **FIXED},
    "static": {"set_n": 0.74, "reset_p": 1.12, "hold0_p": 0.42, "hold0_z": 0.42,
               "hold1_n": 0.15, "hold1_z": 0.15, **FIXED},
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


def gate_netlist(gate, sizes, cut=False, probe=False):
    """Lines of the gate. cut opens the keeper of the inner storage node, probe
    splits Z from its pull-up (zp) and pull-down (zn) through 0 V sources."""
    alias = {"zn": "z", "zp": "z", "nf": "n1", "zk0": "z", "zk1": "z"}
    if cut:
        alias.update({"nf": "nf", "zk0": "vdd", "zk1": "vss"})
    if probe:
        alias.update({"zn": "zn", "zp": "zp"})
    lines = []
    for name, d, g, s, b, kind, key in GATES[gate]["devices"]:
        d, g, s = (alias.get(node, node) for node in (d, g, s))
        lines.append(device_line(name, d, g, s, b, kind, sizes[key]))
    if probe:
        lines += ["VZP zp z 0", "VZN z zn 0"]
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


def null_fall(gate, sizes, corner, load, folder, a_rise=None):
    """NULL, DATA from 0.2 ns, then both inputs fall at null_time. With a_rise,
    A starts rising again at that time. Returns the Z and storage-node waveforms."""
    vdd = CORNERS[corner][1]
    t0 = null_time(load)
    a = [(0, 0), (0.2e-9, 0), (0.2e-9 + RAMP, vdd), (t0, vdd), (t0 + RAMP, 0)]
    if a_rise is not None:
        a += [(a_rise, 0), (a_rise + RAMP, vdd)]
    b = [(0, 0), (0.2e-9, 0), (0.2e-9 + RAMP, vdd), (t0, vdd), (t0 + RAMP, 0)]
    node = GATES[gate]["node"]
    body = gate_netlist(gate, sizes) + input_sources(a, b) + [f"CL z 0 {load:.4g}"]
    control = [".control", "set wr_singlescale", "set wr_vecnames", f"tran 1p {t0 + 6e-9:.4g} 0 5p",
               f"wrdata wave.txt v(z) v({node})", ".endc"]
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
    vdd = CORNERS[corner][1]
    wave = null_fall(gate, sizes, corner, load, folder)
    z_fall = crossing(wave["time"], wave["v(z)"], vdd / 2, False, after=null_time(load))
    if z_fall is None:
        raise CheckFailed("Z never fell")
    node = GATES[gate]["node"]
    node_rise = crossing(wave["time"], wave[f"v({node})"], vdd / 2, True, after=null_time(load))
    if node_rise is None:
        raise CheckFailed(f"{node} never rose")
    return z_fall, node_rise - z_fall


def turnaround(gate, sizes, corner, load, folder, extra=0.0):
    """Recovery run, then A rises again with its 50% point at Z's 50% fall
    (plus extra). Returns recovery, the peak of any rebound of Z (else its final
    value), and whether Z went below 10% VDD without a rebound above it."""
    vdd = CORNERS[corner][1]
    z_fall, recovery_time = recovery(gate, sizes, corner, load, folder / "recovery")
    a_rise = max(z_fall + extra - RAMP / 2, null_time(load) + RAMP)
    wave = null_fall(gate, sizes, corner, load, folder / "turnaround", a_rise=a_rise)
    times, z = wave["time"], wave["v(z)"]
    start = next(i for i, t in enumerate(times) if t >= z_fall)

    # a rise of more than 1% VDD over the lowest value so far starts a rebound
    lowest, peak, rebound = z[start], 0.0, False
    for value in z[start:]:
        lowest = min(lowest, value)
        rebound = rebound or value - lowest > 0.01 * vdd
        if rebound:
            peak = max(peak, value)
    if not rebound:
        peak = z[-1]
    return recovery_time, peak, min(z[start:]) < 0.1 * vdd and peak < 0.1 * vdd


def contention(gate, sizes, corner, folder):
    """NULL held, A rises at 0.5 ns and B at 1.5 ns. Returns B 50% to Z 90%."""
    vdd = CORNERS[corner][1]
    a = [(0, 0), (0.5e-9, 0), (0.5e-9 + RAMP, vdd)]
    b = [(0, 0), (1.5e-9, 0), (1.5e-9 + RAMP, vdd)]
    body = gate_netlist(gate, sizes) + input_sources(a, b) + [f"CL z 0 {LOAD:.4g}"]
    analysis = [".tran 1p 4n 0 5p",
                f".meas tran tb when v(b)={vdd / 2} rise=1",
                f".meas tran tz when v(z)={0.9 * vdd} rise=1"]
    found = values(run(folder, deck(f"{gate} th22 contention", corner, body, analysis)), ["tb", "tz"])
    return found["tz"] - found["tb"]


def data_delay(gate, sizes, corner, folder):
    """Both inputs rise together at 0.5 ns. Returns input 50% to Z 50%."""
    vdd = CORNERS[corner][1]
    up = [(0, 0), (0.5e-9, 0), (0.5e-9 + RAMP, vdd)]
    body = gate_netlist(gate, sizes) + input_sources(up, up) + [f"CL z 0 {LOAD:.4g}"]
    analysis = [".tran 1p 3n 0 5p",
                f".meas tran tz when v(z)={vdd / 2} rise=1"]
    found = values(run(folder, deck(f"{gate} th22 both inputs", corner, body, analysis)), ["tz"])
    return found["tz"] - (0.5e-9 + RAMP / 2)


HELD_STATES = {
    "z0_a": (0, "a"),
    "z0_b": (0, "b"),
    "z1_a": (1, "a"),
    "z1_b": (1, "b"),
}


def held_inputs(state, vdd):
    """Both states are reached from NULL, Z high through a full DATA."""
    z_level, high = HELD_STATES[state]
    t = 0.2e-9
    if z_level == 0:
        up = [(0, 0), (t, 0), (t + RAMP, vdd)]
        rest = [(0, 0)]
    else:
        up = [(0, 0), (t, 0), (t + RAMP, vdd)]
        rest = up + [(3 * t, vdd), (3 * t + RAMP, 0)]
    return (up, rest) if high == "a" else (rest, up)


def flips(gate, sizes, corner, node, state, current, folder):
    """Holds the state, then ramps a DC current into a low node or out of a
    high node. Returns whether Z has flipped at 6 ns."""
    vdd = CORNERS[corner][1]
    z_level = HELD_STATES[state][0]
    node_high = (z_level == 1) if node == "z" else (z_level == 0)
    ends = f"{node} 0" if node_high else f"0 {node}"
    a, b = held_inputs(state, vdd)
    body = gate_netlist(gate, sizes) + input_sources(a, b) + [
        f"CL z 0 {LOAD:.4g}",
        f"IH {ends} {pwl([(0, 0), (1e-9, 0), (2e-9, current)])}",
    ]
    analysis = [".tran 2p 6n 0 10p", ".meas tran zend find v(z) at=5.99n",
                ".meas tran zstart find v(z) at=0.95n"]
    found = values(run(folder, deck(f"{gate} th22 hold", corner, body, analysis)), ["zend", "zstart"])
    if (found["zstart"] > vdd / 2) != bool(z_level):
        raise CheckFailed(f"{state} was not reached before the current")
    return (found["zend"] > vdd / 2) != bool(z_level)


def hold_current(gate, sizes, corner, node, state, folder, steps=10, low=0.1e-6, high=3e-3):
    """Bisection on a log scale. Returns the smallest flipping current and "=",
    or a bound and "<" or ">" when the gate flips at low or holds at high."""
    if not flips(gate, sizes, corner, node, state, high, folder):
        return high, ">"
    if flips(gate, sizes, corner, node, state, low, folder):
        return low, "<"
    for _ in range(steps):
        middle = math.sqrt(low * high)
        if flips(gate, sizes, corner, node, state, middle, folder):
            high = middle
        else:
            low = middle
    return high, "="


def node_drift(gate, sizes, node, state, folder):
    """Node held at its level by VH at ss. Returns capacitance (from the
    imaginary part of the AC current at 100 MHz) and the leakage that would
    move it. The inner node is measured with its keeper cut, Z with the
    current of its driver's off half."""
    corner = "ss"
    vdd = CORNERS[corner][1]
    z_level, high = HELD_STATES[state]
    level = z_level if node == "z" else 1 - z_level
    inputs = [f"VA a 0 {vdd if high == 'a' else 0}", f"VB b 0 {vdd if high == 'b' else 0}"]
    if node == "z":
        body = gate_netlist(gate, sizes, probe=True)
        leak = "i(VZN)" if level else "i(VZP)"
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
    """columns: (label, function of value and folder) pairs; one row a value."""
    tasks = {}
    for value in values:
        for label, function in columns:
            folder = BUILD / "sweep" / re.sub(r"\W+", "_", f"{title[:24]}_{value}_{label}")
            tasks[(value, label)] = (lambda f=function, v=value, d=folder: f(v, d))
    results = parallel(tasks)
    rows = [[str(value)] + [text(results[(value, label)]) for label, _ in columns]
            for value in values]
    out.append(table(title, header, rows))


def text(value):
    if isinstance(value, Exception):
        return "FAIL"
    if isinstance(value, tuple) and len(value) == 2:
        return fmt_hold(value)
    if isinstance(value, tuple):
        return fmt_turn(value)
    return fmt_ps(value)


def sweep_proposed(out):
    base = CHOSEN["proposed"]

    def with_size(key, value):
        return dict(base, **{key: value})

    def rec(key, corner):
        return lambda v, d: turnaround("proposed", with_size(key, v), corner, LOAD, d)[0]

    def turn(key, corner):
        return lambda v, d: turnaround("proposed", with_size(key, v), corner, LOAD, d)

    def cont(key, corner):
        return lambda v, d: contention("proposed", with_size(key, v), corner, d)

    def hold(key, corner, state):
        return lambda v, d: hold_current("proposed", with_size(key, v), corner, "n1", state, d)

    def both(key, corner):
        return lambda v, d: data_delay("proposed", with_size(key, v), corner, d)

    sweep("Proposed, feedback PMOS width (um)",
          ["fb_p", "rec tt ps", "rec ss ps", "turn ss", "turn fs125", "cont sf-40 ps",
           "cont sf125 ps", "hold N1 hi ss uA"],
          [0.15, 0.30, 0.42, 0.50, 0.60, 0.70],
          [("rt", rec("fb_p", "tt")), ("rs", rec("fb_p", "ss")), ("ts", turn("fb_p", "ss")),
           ("tf", turn("fb_p", "fs_125")), ("cc", cont("fb_p", "sf_m40")),
           ("ch", cont("fb_p", "sf_125")), ("h", hold("fb_p", "ss", "z0_a"))], out)
    sweep("Proposed, set NMOS width (um), contention B 50% to Z 90% (ps)",
          ["set_n", "sf -40C", "sf 125C", "ss"],
          [0.42, 0.60, 0.74, 0.80],
          [(c, cont("set_n", c)) for c in ("sf_m40", "sf_125", "ss")], out)
    sweep("Proposed, reset NMOS (W, L in um) against turnaround and both-input delay",
          ["reset_n", "turn tt", "turn ss", "turn fs125", "AB to Z tt ps", "AB to Z ss ps"],
          [(0.15, 0.13), (0.15, 0.20), (0.15, 0.30), (0.15, 0.40), (0.15, 0.50), (0.42, 0.13)],
          [("tt", turn("reset_n", "tt")), ("ss", turn("reset_n", "ss")),
           ("fs", turn("reset_n", "fs_125")), ("dt", both("reset_n", "tt")),
           ("ds", both("reset_n", "ss"))], out)
    sweep("Proposed, feedback NMOS width (um)",
          ["fb_n", "rec ss ps", "turn ss", "hold N1 lo tt uA", "hold N1 lo ss uA"],
          [0.15, 0.30, 0.42],
          [("r", rec("fb_n", "ss")), ("t", turn("fb_n", "ss")),
           ("ht", hold("fb_n", "tt", "z1_a")), ("hs", hold("fb_n", "ss", "z1_a"))], out)


def sweep_static(out):
    base = CHOSEN["static"]

    def keeper(pwidth, nwidth):
        return dict(base, hold0_p=pwidth, hold0_z=pwidth, hold1_n=nwidth, hold1_z=nwidth)

    def hold(corner, state):
        return lambda v, d: hold_current("static", keeper(v, v), corner, "n", state, d)

    sweep("Static, keeper width (um, all four hold devices), hold current of N (uA)",
          ["keeper", "ss N hi", "ss N lo", "fs125 N hi", "fs125 N lo", "tt N hi", "tt N lo",
           "cont sf-40 ps"],
          [0.15, 0.30, 0.42, 0.60],
          [(f"{c}{s}", hold(c, s)) for c in ("ss", "fs_125", "tt") for s in ("z0_a", "z1_a")]
          + [("c", lambda v, d: contention("static", keeper(v, v), "sf_m40", d))], out)


def figures(gate, out):
    sizes = CHOSEN[gate]
    root = BUILD / gate
    node = GATES[gate]["node"]
    tasks = {}
    for corner in ALL_CORNERS:
        tasks[("turn", corner)] = (lambda c=corner: turnaround(gate, sizes, c, LOAD, root / f"turn_{c}"))
        tasks[("cont", corner)] = (lambda c=corner: contention(gate, sizes, c, root / f"cont_{c}"))
        for hold_node in (node, "z"):
            for state in HELD_STATES:
                tasks[("hold", corner, hold_node, state)] = (
                    lambda c=corner, n=hold_node, s=state:
                    hold_current(gate, sizes, c, n, s, root / f"hold_{c}_{n}_{s}"))
    for hold_node in (node, "z"):
        for state in HELD_STATES:
            tasks[("drift", hold_node, state)] = (
                lambda n=hold_node, s=state: node_drift(gate, sizes, n, s, root / f"drift_{n}_{s}"))
    results = parallel(tasks)

    rows = []
    for corner in ALL_CORNERS:
        turn = results[("turn", corner)]
        cont = results[("cont", corner)]
        holds = {}
        for hold_node in (node, "z"):
            candidates = [results[("hold", corner, hold_node, s)] for s in HELD_STATES]
            failed = [c for c in candidates if isinstance(c, Exception)]
            holds[hold_node] = failed[0] if failed else min(candidates, key=lambda v: v[0])
        worst = min(((results[("hold", corner, n, s)], n, s) for n in (node, "z") for s in HELD_STATES
                     if not isinstance(results[("hold", corner, n, s)], Exception)),
                    key=lambda item: item[0][0], default=(None, "-", "-"))
        cont_text = fmt_ps(cont)
        if not isinstance(cont, Exception):
            cont_text += " pass" if cont <= 1e-9 else " FAIL"
        rows.append([corner,
                     fmt_ps(turn[0]) if gate == "proposed" and not isinstance(turn, Exception) else "-",
                     fmt_turn(turn), cont_text, fmt_hold(holds[node]), fmt_hold(holds["z"]),
                     f"{worst[1]} {worst[2]}"])
    out.append(table(f"{gate.capitalize()} TH22 with chosen sizes, load 10 fF",
                     ["corner", "recovery ps", "turnaround (Z peak)", "contention ps",
                      f"hold {node} uA", "hold Z uA", "least held"], rows))

    rows = []
    longest = 0.0
    for hold_node in (node, "z"):
        shortest = None
        for state in HELD_STATES:
            value = results[("drift", hold_node, state)]
            if isinstance(value, Exception):
                rows.append([hold_node, state, "FAIL", "FAIL", "FAIL"])
                shortest = math.inf
                continue
            cap, leak = value
            drift = cap * 0.5 / leak if leak > 0 else math.inf
            rows.append([hold_node, state, f"{cap * 1e15:.2f}", f"{leak * 1e12:.3g}",
                         f"{drift * 1e6:.3g}" if drift < 1 else ">1e6"])
            shortest = drift if shortest is None else min(shortest, drift)
        longest = max(longest, shortest)
    out.append(table(f"{gate.capitalize()} drift at ss 1.08 V 125 C, keeper cut",
                     ["node", "state", "C fF", "leak pA", "drift 0.5 V us"], rows))
    step = "FAIL" if math.isinf(longest) else f"{math.ceil(longest * 10 * 1e9 / 1000) * 1000:.0f}"
    out.append(f"{gate} step_ns >= 10 x longest of the per-node shortest drifts: {step}\n")


def heavy_load(out):
    sizes = CHOSEN["proposed"]
    root = BUILD / "proposed_300f"
    results = parallel({c: (lambda c=c: turnaround("proposed", sizes, c, HEAVY_LOAD, root / c))
                        for c in ("ss", "fs_125", "tt")})
    rows = []
    for corner, value in results.items():
        late = "-"
        if not isinstance(value, Exception) and not value[2]:
            late = fmt_ps(late_arrival(sizes, corner, root / f"{corner}_late"))
        rows.append([corner, fmt_ps(value[0]) if not isinstance(value, Exception) else "FAIL",
                     fmt_turn(value), late])
    out.append(table("Proposed turnaround at 300 fF on Z",
                     ["corner", "recovery ps", "turnaround (Z peak)", "A delay to pass ps"], rows))


def late_arrival(sizes, corner, folder, steps=8):
    """Smallest delay of A's 50% point after Z's 50% fall that passes."""
    low, high = 0.0, 2e-9
    if not turnaround("proposed", sizes, corner, HEAVY_LOAD, folder, extra=high)[2]:
        raise CheckFailed("fails even 2 ns late")
    for _ in range(steps):
        middle = (low + high) / 2
        if turnaround("proposed", sizes, corner, HEAVY_LOAD, folder, extra=middle)[2]:
            high = middle
        else:
            low = middle
    return high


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
    for gate in () if args.only_sweeps else ("proposed", "static"):
        out.append(f"{gate.capitalize()} TH22 with the chosen sizes\n"
                   + "\n".join(gate_netlist(gate, CHOSEN[gate])) + "\n")
        figures(gate, out)
    if not args.only_sweeps:
        heavy_load(out)

    text = "\n".join(out)
    print(text)
    BUILD.mkdir(parents=True, exist_ok=True)
    (BUILD / ("th22_sweeps.txt" if args.only_sweeps else "th22_results.txt")).write_text(text)


if __name__ == "__main__":
    main()
