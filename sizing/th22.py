#!/usr/bin/env python3
"""Sizing sweeps and figures of the TH22 gates, simulated in ngspice on their schematics.

Every bench writes the gate's subcircuit from its CDL device by device and resizes
only the devices that a sweep names, so the figures belong to the drawn sizes. The
sweeps come first, then every figure of the proposed gate and of both static forms.
"""

import argparse
import dataclasses
import datetime
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from flightcells import cdl, ngspice  # noqa: E402

BUILD = ROOT / "build" / "sizing"
RUNS = 4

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

# storage nodes (the first one inverted against Z) and the device groups
# that sweeps resize together
GATES = {
    "proposed": {
        "cell": "fc_th22_1",
        "schematic": "cdl/fc_th22_1.cdl",
        "cut": "sizing/keeper_cut/fc_th22_1.patch",
        "nodes": ("n1", "x"),
        "groups": {"set_n": ("MNSA", "MNSB"), "reset_p": ("MPRA", "MPRB"),
                   "reset_n": ("MNRA", "MNRB"), "loop_n": ("MNL1", "MNL2"),
                   "loop_p": ("MPL1", "MPL2"), "output": ("MNO", "MPO")},
    },
    "static": {
        "cell": "fcs_th22_1",
        "schematic": "cdl/fcs_th22_1.cdl",
        "cut": "sizing/keeper_cut/fcs_th22_1.patch",
        "nodes": ("n", "z"),
        "groups": {"set_n": ("MNSA", "MNSB"), "reset_p": ("MPRA", "MPRB"),
                   "hold0": ("MPHA", "MPHZA", "MPHB", "MPHZB"),
                   "hold1": ("MNHA", "MNHZA", "MNHB", "MNHZB"), "output": ("MNO", "MPO")},
    },
    "static12": {
        "cell": "fcs_th22_12",
        "schematic": "sizing/fcs_th22_12.cdl",
        "cut": "sizing/keeper_cut/fcs_th22_12.patch",
        "nodes": ("n", "z"),
        "groups": {"set_n": ("MNSA", "MNSB"), "reset_p": ("MPRA", "MPRB"),
                   "hold0": ("MPHA", "MPHB", "MPHZ"), "hold1": ("MNHA", "MNHB", "MNHZ"),
                   "output": ("MNO", "MPO")},
    },
}


class CheckFailed(ngspice.SpiceError):
    pass


# netlists

def schematic(gate, path=None):
    """Devices of the gate's subcircuit, from its CDL or from a patched copy."""
    entry = GATES[gate]
    return cdl.subckt(path or ROOT / entry["schematic"], entry["cell"])[1]


def resized(gate, devices, changes):
    """Devices with each named device or group set to a width or a (width, length) pair."""
    devices = dict(devices)
    for key, size in changes.items():
        width, length = size if isinstance(size, tuple) else (size, None)
        for name in GATES[gate]["groups"].get(key, (key,)):
            if name not in devices:
                raise ValueError(f"{gate} has no device or group {key}")
            device = devices[name]
            devices[name] = dataclasses.replace(device, w=width, l=length or device.l)
    return devices


def split(devices, node):
    """Moves the node's pull-down terminals onto NODEn and its pull-up terminals onto
    NODEp, leaving its gate connections in place."""
    result, sides = {}, set()
    for name, device in devices.items():
        side = "n" if device.model.endswith("nmos") else "p"
        ends = {}
        for terminal in ("drain", "source"):
            if getattr(device, terminal).lower() == node:
                ends[terminal] = node + side
                sides.add(side)
        result[name] = dataclasses.replace(device, **ends)
    if sides != {"n", "p"}:
        raise ValueError(f"{node} has no pull-up and pull-down to split")
    return result


def device_line(device):
    # The kit's models are subcircuits, so every device is an X instance. Junction
    # area and perimeter follow the kit's schematics (AD = W x 0.34 um).
    area = device.w * 0.34e-12
    perimeter = 2 * (device.w + 0.34) * 1e-6
    return (f"X{device.name} {device.drain} {device.gate} {device.source} {device.bulk} "
            f"{device.model} w={device.w:g}u l={device.l:g}u ng=1 "
            f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g} m=1")


def gate_netlist(gate, changes=None, path=None, probe=None):
    """Lines of the gate. probe (z or x) splits that node from its pull-up and
    pull-down through 0 V sources VP and VN, so their currents can be read."""
    devices = resized(gate, schematic(gate, path), changes or {})
    if probe:
        devices = split(devices, probe)
    lines = [device_line(device) for device in devices.values()]
    if probe:
        lines += [f"VP {probe}p {probe} 0", f"VN {probe} {probe}n 0"]
    return lines


def cut_keeper(gate, folder):
    """Copy of the gate's schematic in folder with its keeper cut by the deliberate
    test bug in its patch."""
    entry = GATES[gate]
    tree = folder / "cut"
    copy = tree / entry["schematic"]
    copy.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(ROOT / entry["schematic"], copy)
    command = ["patch", "-p1", "--batch", "--forward", "--fuzz=0", "-i", str(ROOT / entry["cut"])]
    try:
        result = subprocess.run(command, cwd=tree, capture_output=True, text=True)
    except FileNotFoundError:
        raise CheckFailed("patch is not on PATH") from None
    if result.returncode != 0:
        raise CheckFailed(f"{entry['cut']} does not apply: {(result.stdout + result.stderr).strip()}")
    return copy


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


def input_sources(a_points, b_points):
    return [f"VA a 0 {pwl(a_points)}", f"VB b 0 {pwl(b_points)}"]


# benches

def null_time(load):
    """NULL arrives once Z has settled high, later for a heavy load."""
    return 1.5e-9 + load * 15e3


def null_fall(gate, changes, corner, load, folder, again=None):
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
    probes = " ".join(f"v({node})" for node in GATES[gate]["nodes"] if node != "z")
    body = gate_netlist(gate, changes) + input_sources(ramps["a"], ramps["b"]) + [f"CL z 0 {load:.4g}"]
    control = [".control", "set wr_singlescale", "set wr_vecnames", f"tran 1p {t0 + 6e-9:.4g} 0 5p",
               f"wrdata wave.txt v(z) {probes}", ".endc"]
    ngspice.run(folder, deck(f"{gate} th22 null fall", corner, body, control))
    wave = ngspice.waveform(folder / "wave.txt")
    before = [v for t, v in zip(wave["time"], wave["v(z)"]) if t <= t0]
    if before[-1] < 0.9 * vdd:
        raise CheckFailed("DATA was not reached before NULL")
    return wave


def crossing(times, trace, level, rising, after=0.0):
    for i in range(1, len(times)):
        if times[i] <= after:
            continue
        low, high = trace[i - 1], trace[i]
        if (rising and low < level <= high) or (not rising and low > level >= high):
            return times[i - 1] + (level - low) / (high - low) * (times[i] - times[i - 1])
    return None


def recovery(gate, changes, corner, load, folder):
    """Returns Z's 50% fall after NULL and, for the proposed gate, the delays
    from its loop node (X, or Z where Z drives the feedback inverter) falling
    to N1 rising and from N1 rising to Z falling, all at VDD/2."""
    vdd = CORNERS[corner][1]
    t0 = null_time(load)
    wave = null_fall(gate, changes, corner, load, folder)
    times = wave["time"]
    loop = GATES[gate].get("loop", "x")
    edges = {}
    for node, rising in (("z", False), (loop, False), ("n1", True)):
        if f"v({node})" not in wave:
            continue
        edges[node] = crossing(times, wave[f"v({node})"], vdd / 2, rising, after=t0)
        if edges[node] is None:
            raise CheckFailed(f"{node} never crossed VDD/2 after NULL")
    if "n1" not in edges:
        return edges["z"], None, None
    return edges["z"], edges["n1"] - edges[loop], edges["z"] - edges["n1"]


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


def turnaround_one(gate, changes, corner, load, folder, name, z_fall, extra=0.0):
    t0 = null_time(load)
    start = max(z_fall + extra - RAMP / 2, t0 + RAMP)
    wave = null_fall(gate, changes, corner, load, folder, again=(name, start))
    return rebound(wave["time"], wave["v(z)"], z_fall, CORNERS[corner][1])


def turnaround(gate, changes, corner, load, folder, extra=0.0):
    """Recovery run, then A alone and B alone rise again with their 50% point
    at Z's 50% fall (plus extra). Returns the recovery delays, the worse Z
    peak of the two and whether both passed."""
    z_fall, x_to_n1, n1_to_z = recovery(gate, changes, corner, load, folder / "recovery")
    peaks = [turnaround_one(gate, changes, corner, load, folder / f"again_{name}", name, z_fall, extra)
             for name in ("a", "b")]
    return (x_to_n1, n1_to_z), max(p for p, _ in peaks), all(ok for _, ok in peaks)


def contention(gate, changes, corner, load, folder, x_level=0.5):
    """NULL held, one input rises at 0.5 ns and the other at 1.5 ns, in both
    orders. Returns the longer delays from the last input's 50% to Z's 90%
    and, for the proposed gate, to X crossing x_level of VDD."""
    vdd = CORNERS[corner][1]
    early = [(0, 0), (0.5e-9, 0), (0.5e-9 + RAMP, vdd)]
    late = [(0, 0), (1.5e-9, 0), (1.5e-9 + RAMP, vdd)]
    has_x = "x" in GATES[gate]["nodes"]
    z_delays, x_delays = [], []
    for last, sources in (("b", (early, late)), ("a", (late, early))):
        body = gate_netlist(gate, changes) + input_sources(*sources) + [f"CL z 0 {load:.4g}"]
        analysis = [f".tran 1p {4e-9 + load * 15e3:.4g} 0 5p",
                    f".meas tran tlast when v({last})={vdd / 2} rise=1",
                    f".meas tran tz when v(z)={0.9 * vdd} rise=1"]
        names = ["tlast", "tz"]
        if has_x:
            analysis.append(f".meas tran tx when v(x)={x_level * vdd:.4g} rise=1")
            names.append("tx")
        text = deck(f"{gate} th22 contention", corner, body, analysis)
        output = ngspice.run(folder / f"last_{last}", text)
        found = ngspice.figures(output, names)
        z_delays.append(found["tz"] - found["tlast"])
        if has_x:
            x_delays.append(found["tx"] - found["tlast"])
    return max(z_delays), max(x_delays) if has_x else None


def data_delay(gate, changes, corner, folder, falling=False):
    """Both inputs rise together at 0.5 ns, and with falling both fall
    together at 2 ns. Returns the inputs' 50% to Z's 50%."""
    vdd = CORNERS[corner][1]
    start = 2e-9 if falling else 0.5e-9
    both = [(0, 0), (0.5e-9, 0), (0.5e-9 + RAMP, vdd)]
    if falling:
        both += [(start, vdd), (start + RAMP, 0)]
    body = gate_netlist(gate, changes) + input_sources(both, both) + [f"CL z 0 {LOAD:.4g}"]
    edge = "fall" if falling else "rise"
    analysis = [".tran 1p 4n 0 5p",
                f".meas tran tz when v(z)={vdd / 2} {edge}=1"]
    output = ngspice.run(folder, deck(f"{gate} th22 both inputs", corner, body, analysis))
    return ngspice.figures(output, ["tz"])["tz"] - (start + RAMP / 2)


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


def flips(gate, changes, corner, node, state, current, folder, load=LOAD):
    """Holds the state, then ramps a DC current into a low node or out of a
    high node. Returns whether Z has flipped 5 ns after the ramp starts."""
    vdd = CORNERS[corner][1]
    z_level = HELD_STATES[state][0]
    ends = f"{node} 0" if node_level(gate, node, state) else f"0 {node}"
    settle = settle_time(load)
    start = 1e-9 + settle
    a, b = held_inputs(state, vdd, settle)
    body = gate_netlist(gate, changes) + input_sources(a, b) + [f"CL z 0 {load:.4g}"]
    return flipped_after(f"{gate} th22 hold", corner, body, ends, current, start, z_level, state, folder)


def flipped_after(title, corner, body, ends, current, start, z_level, state, folder):
    """Adds the current, ramped in from start between ends, to a deck that holds a state.
    Returns whether Z has flipped 5 ns after the ramp starts."""
    vdd = CORNERS[corner][1]
    body = body + [f"IH {ends} {pwl([(0, 0), (start, 0), (start + 1e-9, current)])}"]
    analysis = [f".tran 2p {start + 5e-9:.4g} 0 10p",
                f".meas tran zend find v(z) at={start + 4.99e-9:.4g}",
                f".meas tran zstart find v(z) at={start - 0.05e-9:.4g}"]
    output = ngspice.run(folder, deck(title, corner, body, analysis))
    found = ngspice.figures(output, ["zend", "zstart"])
    if (found["zstart"] > vdd / 2) != bool(z_level):
        raise CheckFailed(f"{state} was not reached before the current")
    return (found["zend"] > vdd / 2) != bool(z_level)


def log_bisection(flipped, steps, low, high):
    """Bisection on a log scale. Returns the smallest value that flips the gate and "=",
    or a bound and "<" or ">" when the gate flips at low or holds at high."""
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


def hold_current(gate, changes, corner, node, state, folder, load=LOAD, steps=10, low=0.1e-6,
                 high=3e-3):
    """The smallest flipping current, by log_bisection."""
    return log_bisection(lambda current: flips(gate, changes, corner, node, state, current, folder, load),
                         steps, low, high)


PULSE_RISE = 10e-12
PULSE_FALL = 100e-12


def struck(gate, changes, node, state, charge, folder):
    """Holds the state at tt with 10 fF on Z, then injects a double
    exponential pulse of the given charge into a low node or out of a high
    node at 1.5 ns. Returns whether Z has flipped at 4 ns."""
    corner = "tt"
    vdd = CORNERS[corner][1]
    z_level = HELD_STATES[state][0]
    ends = f"{node} 0" if node_level(gate, node, state) else f"0 {node}"
    amplitude = charge / (PULSE_FALL - PULSE_RISE)
    a, b = held_inputs(state, vdd)
    body = gate_netlist(gate, changes) + input_sources(a, b) + [
        f"CL z 0 {LOAD:.4g}",
        f"IQ {ends} EXP(0 {amplitude:.6g} 1.5n {PULSE_RISE:.4g} 1.5n {PULSE_FALL:.4g})",
    ]
    analysis = [".tran 1p 4n 0 1p", ".meas tran zend find v(z) at=3.99n",
                ".meas tran zstart find v(z) at=1.45n"]
    output = ngspice.run(folder, deck(f"{gate} th22 strike", corner, body, analysis))
    found = ngspice.figures(output, ["zend", "zstart"])
    if (found["zstart"] > vdd / 2) != bool(z_level):
        raise CheckFailed(f"{state} was not reached before the pulse")
    return (found["zend"] > vdd / 2) != bool(z_level)


def critical_charge(gate, changes, node, state, folder, steps=9, low=0.01e-15, high=200e-15):
    """The smallest flipping charge, by log_bisection."""
    return log_bisection(lambda charge: struck(gate, changes, node, state, charge, folder), steps, low, high)


def node_drift(gate, changes, node, state, folder):
    """Node held at its level by VH at ss. Returns capacitance (from the
    imaginary part of the AC current at 100 MHz) and the leakage that would
    move it. The inner node is measured on a copy of the schematic with its
    keeper cut. X and Z keep their NOR or inverter, so for them we take the
    current of its off half."""
    vdd = CORNERS["ss"][1]
    high = HELD_STATES[state][1]
    level = node_level(gate, node, state)
    inputs = [f"VA a 0 {vdd if high == 'a' else 0}", f"VB b 0 {vdd if high == 'b' else 0}"]
    if node in ("x", "z"):
        body = gate_netlist(gate, changes, probe=node)
        leak = "i(VN)" if level else "i(VP)"
    else:
        body = gate_netlist(gate, changes, path=cut_keeper(gate, folder))
        leak = "i(VH)"
    return held_node(f"{gate} th22 drift", body + inputs, node, level, leak, folder)


def held_node(title, body, node, level, leak, folder):
    """Holds the node at its level by VH at ss. Returns its capacitance, from the
    imaginary part of the AC current at 100 MHz, and the current that leak names."""
    vdd = CORNERS["ss"][1]
    body = body + [f"VH {node} 0 DC {level * vdd} AC 1"]
    analysis = [".control", "op",
                f"let leak = abs({leak})", "echo leak = $&leak",
                "ac lin 1 1e8 1e8", "let cap = abs(imag(i(VH)))/(2*pi*1e8)",
                "echo cap = $&cap", ".endc"]
    output = ngspice.run(folder, deck(title, "ss", body, analysis))
    found = ngspice.figures(output, ["leak", "cap"])
    return found["cap"], found["leak"]


def drift_time(capacitance, leakage):
    """Time for the leakage to move the node by 0.5 V."""
    return capacitance * 0.5 / leakage if leakage > 0 else math.inf


def step_ns(drifts):
    """Ten times the longest of the nodes' shortest drifts, rounded up to 1 us.
    drifts maps a node to its drift in each held state, None for a failed run.
    Returns None when a run failed or a node never drifts."""
    if not drifts:
        return None
    longest = 0.0
    for times in drifts.values():
        if not times or any(time is None for time in times):
            return None
        longest = max(longest, min(times))
    if math.isinf(longest):
        return None
    # rounded to 1 fs before the ceiling, so that float noise can't add a microsecond
    return math.ceil(round(longest * 10 * 1e6, 9)) * 1000


def boundary(gate, changes, corner, load, folder, steps=9):
    """Earliest arrival of A or B, relative to Z's 50% fall, that still
    passes the turnaround bench. Bisection between the input's own fall and
    0.5 ns after Z's fall."""
    z_fall = recovery(gate, changes, corner, load, folder / "recovery")[0]

    def passes(extra):
        return all(turnaround_one(gate, changes, corner, load, folder / f"again_{name}", name,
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


# table cells

def picoseconds(value):
    return "FAIL" if isinstance(value, Exception) else f"{value * 1e12:.0f}"


def hold_text(value):
    if isinstance(value, Exception):
        return "FAIL"
    current, sign = value
    return f"{'' if sign == '=' else sign}{current * 1e6:.1f}"


def charge_text(value):
    if isinstance(value, Exception):
        return "FAIL"
    charge, sign = value
    return f"{'' if sign == '=' else sign}{charge * 1e15:.3g}"


def turnaround_text(value):
    if isinstance(value, Exception):
        return "FAIL"
    return f"{'pass' if value[2] else 'FAIL'} {value[1] * 1e3:.0f}mV"


def edge_text(value):
    if isinstance(value, Exception):
        return "FAIL"
    time, sign = value
    return f"{'' if sign == '=' else sign}{time * 1e12:.0f}"


def contention_text(value):
    if isinstance(value, Exception):
        return "FAIL"
    z_delay, x_delay = value
    return picoseconds(z_delay) if x_delay is None else f"{picoseconds(z_delay)}/{picoseconds(x_delay)}"


def cell_text(value):
    if isinstance(value, Exception):
        return "FAIL"
    if isinstance(value, str):
        return value
    if isinstance(value, tuple) and len(value) == 2:
        return hold_text(value)
    if isinstance(value, tuple):
        return turnaround_text(value)
    return picoseconds(value)


def table(title, header, rows):
    widths = [max(len(str(row[i])) for row in [header] + rows) for i in range(len(header))]
    lines = [title] + ["  ".join(str(cell).rjust(width) for cell, width in zip(row, widths))
                       for row in [header] + rows]
    return "\n".join(lines) + "\n"


# sweeps

def label(changes):
    return " ".join(f"{value[0]}/{value[1]}" if isinstance(value, tuple) else f"{value}"
                    for value in changes.values())


def sweep(title, header, values, columns, out, folder):
    """columns: (name, function of changes and folder) pairs; one row a value."""
    tasks = {}
    for i, value in enumerate(values):
        for name, function in columns:
            where = folder / "sweep" / re.sub(r"\W+", "_", f"{title[:24]}_{label(value)}_{name}")
            tasks[(i, name)] = (lambda function=function, value=value, where=where:
                                function(value, where))
    results = ngspice.parallel(tasks, RUNS)
    rows = [[label(value)] + [cell_text(results[(i, name)]) for name, _ in columns]
            for i, value in enumerate(values)]
    out.append(table(title, header, rows))


def proposed_columns():
    gate = "proposed"
    return {
        "rec": lambda corner: lambda changes, where: recovery(gate, changes, corner, LOAD, where)[1],
        "turn": lambda corner, load: lambda changes, where: turnaround(
            gate, changes, corner, load, where),
        "early": lambda corner, load: lambda changes, where: edge_text(
            boundary(gate, changes, corner, load, where)),
        "cont": lambda corner: lambda changes, where: contention_text(
            contention(gate, changes, corner, LOAD, where)),
        "rise": lambda corner: lambda changes, where: data_delay(gate, changes, corner, where),
        "fall": lambda corner: lambda changes, where: data_delay(gate, changes, corner, where, True),
        "hold": lambda corner, node, state: lambda changes, where: hold_current(
            gate, changes, corner, node, state, where),
        "qcrit": lambda node, state: lambda changes, where: charge_text(
            critical_charge(gate, changes, node, state, where)),
    }


def sweep_proposed(out, folder):
    column = proposed_columns()
    light = LOADS["1f"]

    sweep("Proposed, feedback PMOS width (um), contention Z 90%/X 50% (ps), early at 1 fF",
          ["MPF", "rec X-N1 ss", "early ss", "early fs125", "cont sf-40", "cont sf125",
           "hold N1 hi ss"],
          [{"MPF": width} for width in (0.30, 0.42, 0.50, 0.60, 0.74)],
          [("r", column["rec"]("ss")), ("es", column["early"]("ss", light)),
           ("ef", column["early"]("fs_125", light)), ("cc", column["cont"]("sf_m40")),
           ("ch", column["cont"]("sf_125")), ("h", column["hold"]("ss", "n1", "z0_a"))], out, folder)

    sweep("Proposed, feedback NMOS width (um)",
          ["MNF", "rec X-N1 ss", "early fs125", "cont sf-40", "hold N1 lo ss"],
          [{"MNF": width} for width in (0.30, 0.42, 0.74)],
          [("r", column["rec"]("ss")), ("ef", column["early"]("fs_125", light)),
           ("c", column["cont"]("sf_m40")), ("h", column["hold"]("ss", "n1", "z1_a"))], out, folder)

    grid = [{"loop_n": n, "loop_p": p} for n in (0.30, 0.42, 0.74) for p in (0.30, 0.42, 0.74)]
    sweep("Proposed, loop NOR NMOS/PMOS width (um)",
          ["loop n p", "rec X-N1 ss", "early tt", "early ss", "early fs125", "cont sf-40",
           "hold X hi ss", "hold X lo ss", "Qcrit X hi tt"],
          grid,
          [("r", column["rec"]("ss")), ("et", column["early"]("tt", light)),
           ("es", column["early"]("ss", light)), ("ef", column["early"]("fs_125", light)),
           ("c", column["cont"]("sf_m40")), ("hh", column["hold"]("ss", "x", "z1_a")),
           ("hl", column["hold"]("ss", "x", "z0_a")), ("q", column["qcrit"]("x", "z1_a"))], out, folder)

    sweep("Proposed, reset NMOS width (um), turnaround at 1 fF",
          ["reset_n", "turn tt", "turn ss", "turn fs125", "early fs125", "rise tt", "fall tt",
           "rise ss", "fall ss"],
          [{"reset_n": width} for width in (0.30, 0.42, 0.74)],
          [("tt", column["turn"]("tt", light)), ("ss", column["turn"]("ss", light)),
           ("fs", column["turn"]("fs_125", light)), ("ef", column["early"]("fs_125", light)),
           ("rt", column["rise"]("tt")), ("ft", column["fall"]("tt")),
           ("rs", column["rise"]("ss")), ("fs2", column["fall"]("ss"))], out, folder)

    sweep("Proposed, set NMOS width (um), contention Z 90%/X 50% (ps)",
          ["set_n", "sf -40C", "sf 125C", "ss"],
          [{"set_n": width} for width in (0.60, 0.74)],
          [(corner, column["cont"](corner)) for corner in ("sf_m40", "sf_125", "ss")], out, folder)


def sweep_static(out, folder):
    def hold(corner, state):
        return lambda changes, where: hold_current("static", changes, corner, "n", state, where)

    def fight(changes, where):
        return contention_text(contention("static", changes, "sf_m40", LOAD, where))

    sweep("Static, keeper PMOS/NMOS width (um), least hold current of N (uA)",
          ["hold0 hold1", "ss N hi", "ss N lo", "fs125 N hi", "fs125 N lo", "tt N hi", "tt N lo",
           "cont sf-40 ps"],
          [{"hold0": p, "hold1": n} for p, n in ((0.30, 0.30), (0.42, 0.30), (0.42, 0.42))],
          [(f"{corner}{state}", hold(corner, state)) for corner in ("ss", "fs_125", "tt")
           for state in ("z0_a", "z1_a")] + [("c", fight)], out, folder)


# figures of the drawn sizes

HOLD_CORNERS = ("tt", "ss", "fs_125")
HOLD_LIMIT = 5e-6
CONTENTION_LIMIT = 1e-9
BENCHES = ("loads", "delay", "qcrit", "drift")


def figure_tasks(gate, root, benches):
    nodes = GATES[gate]["nodes"]
    tasks = {}
    if "loads" in benches:
        for corner in ALL_CORNERS:
            for name, load in LOADS.items():
                where = f"{name}_{corner}"
                tasks[("turn", name, corner)] = (
                    lambda corner=corner, load=load, where=where:
                    turnaround(gate, {}, corner, load, root / f"turn_{where}"))
                tasks[("early", name, corner)] = (
                    lambda corner=corner, load=load, where=where:
                    boundary(gate, {}, corner, load, root / f"early_{where}"))
                tasks[("cont", name, corner)] = (
                    lambda corner=corner, load=load, where=where:
                    contention(gate, {}, corner, load, root / f"cont_{where}"))
                for node in nodes:
                    for state in HELD_STATES:
                        tasks[("hold", name, corner, node, state)] = (
                            lambda corner=corner, load=load, node=node, state=state, where=where:
                            hold_current(gate, {}, corner, node, state,
                                         root / f"hold_{where}_{node}_{state}", load))
    for node in nodes:
        for state in HELD_STATES:
            if "drift" in benches:
                tasks[("drift", node, state)] = (
                    lambda node=node, state=state:
                    node_drift(gate, {}, node, state, root / f"drift_{node}_{state}"))
            if "qcrit" in benches:
                tasks[("qcrit", node, state)] = (
                    lambda node=node, state=state:
                    critical_charge(gate, {}, node, state, root / f"qcrit_{node}_{state}"))
    if "delay" in benches:
        for corner in ("tt", "ss"):
            for falling in (False, True):
                tasks[("delay", corner, falling)] = (
                    lambda corner=corner, falling=falling:
                    data_delay(gate, {}, corner, root / f"delay_{corner}_{falling}", falling))
    return tasks


def load_tables(gate, results, out):
    nodes = GATES[gate]["nodes"]

    # worst hold state of each node, a failed run counts as the worst
    def least(name, corner, node):
        candidates = [(results[("hold", name, corner, node, state)], state) for state in HELD_STATES]
        failed = [item for item in candidates if isinstance(item[0], Exception)]
        return failed[0] if failed else min(candidates, key=lambda item: item[0][0])

    def least_hold(name, corner, node):
        value, state = least(name, corner, node)
        verdict = ""
        if corner in HOLD_CORNERS and not isinstance(value, Exception):
            verdict = " pass" if value[0] >= HOLD_LIMIT and value[1] != "<" else " FAIL"
        return f"{hold_text(value)} {state}{verdict}"

    def limit_text(value):
        if value is None:
            return "-"
        return picoseconds(value) + (" pass" if value <= CONTENTION_LIMIT else " FAIL")

    for name in LOADS:
        rows = []
        for corner in ALL_CORNERS:
            turn = results[("turn", name, corner)]
            if isinstance(turn, Exception):
                recovered = ["FAIL", "FAIL"]
            else:
                recovered = ["-" if value is None else picoseconds(value) for value in turn[0]]
            fight = results[("cont", name, corner)]
            if isinstance(fight, Exception):
                fight_text = ["FAIL", "FAIL"]
            else:
                fight_text = [limit_text(value) for value in fight]
            rows.append([corner, *recovered, turnaround_text(turn),
                         edge_text(results[("early", name, corner)]), *fight_text,
                         *(least_hold(name, corner, node) for node in nodes)])
        out.append(table(f"{gate} TH22, chosen sizes, {name[:-1]} fF on Z",
                         ["corner", "rec X-N1 ps", "rec N1-Z ps", "turnaround (Z peak)", "earliest ps",
                          "cont Z90 ps", "cont X50 ps", *(f"hold {node} uA" for node in nodes)], rows))


def delay_table(gate, results, out):
    rows = [[corner, picoseconds(results[("delay", corner, False)]),
             picoseconds(results[("delay", corner, True)])] for corner in ("tt", "ss")]
    out.append(table(f"{gate} TH22, both inputs to Z at 50%, 10 fF on Z",
                     ["corner", "rise ps", "fall ps"], rows))


def charge_table(gate, results, out):
    rows = [[node, state, charge_text(results[("qcrit", node, state)])]
            for node in GATES[gate]["nodes"] for state in HELD_STATES]
    out.append(table(f"{gate} TH22 critical charge at tt, 10 fF on Z, 10 ps/100 ps pulse",
                     ["node", "state", "Qcrit fC"], rows))


def drift_table(gate, results, out):
    # the first state of a node to show a cut keeper sets its drift
    rows, drifts = [], {}
    for node in GATES[gate]["nodes"]:
        drifts[node] = []
        for state in HELD_STATES:
            value = results[("drift", node, state)]
            if isinstance(value, Exception):
                rows.append([node, state, "FAIL", "FAIL", "FAIL"])
                drifts[node].append(None)
                continue
            capacitance, leakage = value
            drift = drift_time(capacitance, leakage)
            rows.append([node, state, f"{capacitance * 1e15:.2f}", f"{leakage * 1e12:.3g}",
                         f"{drift * 1e6:.3g}" if drift < 1 else ">1e6"])
            drifts[node].append(drift)
    out.append(table(f"{gate} TH22 drift at ss 1.08 V 125 C, keeper cut",
                     ["node", "state", "C fF", "leak pA", "drift 0.5 V us"], rows))
    step = step_ns(drifts)
    out.append(f"{gate} step_ns, ten times the longest of the per-node shortest drifts: "
               f"{'FAIL' if step is None else step}\n")


def figures(gate, out, root, benches=BENCHES):
    results = ngspice.parallel(figure_tasks(gate, root, benches), RUNS)
    if "loads" in benches:
        load_tables(gate, results, out)
    if "delay" in benches:
        delay_table(gate, results, out)
    if "qcrit" in benches:
        charge_table(gate, results, out)
    if "drift" in benches:
        drift_table(gate, results, out)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--skip-sweeps", action="store_true", help="run only the chosen sizes")
    parser.add_argument("--only-sweeps", action="store_true", help="run only the sweeps")
    parser.add_argument("--bench", action="append", choices=BENCHES,
                        help="figures of the chosen sizes to run, all when not given")
    parser.add_argument("--folder", type=Path, default=BUILD, help="run folder")
    args = parser.parse_args()
    try:
        ngspice.spiceinit()
    except ngspice.SpiceError as error:
        sys.exit(str(error))

    out = [f"python3 sizing/th22.py, {datetime.date.today().isoformat()}\n"]
    if not args.skip_sweeps:
        sweep_proposed(out, args.folder)
        sweep_static(out, args.folder)
    for gate in () if args.only_sweeps else GATES:
        out.append(f"{gate} TH22 with the chosen sizes\n" + "\n".join(gate_netlist(gate)) + "\n")
        figures(gate, out, args.folder / gate, args.bench or BENCHES)

    report = "\n".join(out)
    print(report)
    args.folder.mkdir(parents=True, exist_ok=True)
    (args.folder / ("th22_sweeps.txt" if args.only_sweeps else "th22_results.txt")).write_text(report)


if __name__ == "__main__":
    main()
