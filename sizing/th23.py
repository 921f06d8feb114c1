#!/usr/bin/env python3
"""Figures of the proposed TH23 at its schematic sizes, simulated in ngspice.

The sizes come from fc_th22_1 by role. This script confirms them on the benches of
the TH22 sizing with three inputs: the set fight of each pair at sf, N1's recovery
and the turnaround at ss, the hold current at tt, ss and fs, and the drift of N1 and
X with the keeper cut at ss, which sets step_ns. A last table sets the reset stack
at its drawn width beside one widened by its depth.
"""

import argparse
import dataclasses
import datetime
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import th22  # noqa: E402
from th22 import CheckFailed, crossing, deck, ngspice, pwl, rebound  # noqa: E402

BUILD = th22.ROOT / "build" / "sizing" / "th23"
RUNS = 2
GATE = "th23"
th22.GATES[GATE] = {
    "cell": "fc_th23_1",
    "schematic": "cdl/fc_th23_1.cdl",
    "nodes": ("n1", "x"),
    "groups": {"reset_p": ("MPRA", "MPRC", "MPRB")},
}

INPUTS = ("a", "b", "c")
RAMP = th22.RAMP
LOAD = th22.LOAD
LIGHT = th22.LOADS["1f"]
FIGHT_CORNERS = ("sf_m40", "sf_125", "ss")
HOLD_CORNERS = th22.HOLD_CORNERS
HOLD_LIMIT = th22.HOLD_LIMIT
FIGHT_LIMIT = th22.CONTENTION_LIMIT
FIGHT_LEVEL = 0.9

# held states: Z level and the one input left high
HELD_STATES = {f"z{level}_{name}": (level, name) for level in (0, 1) for name in INPUTS}
# the partner that sets Z before it falls, for the Z-high states
PARTNER = {"a": "b", "b": "c", "c": "a"}


# lines of the extracted cell, when the benches run on it
EXTRACTED = []


def extracted(path):
    """Body of the flat subcircuit that signoff extract writes, whose nets keep the
    schematic's names, so that it stands in the bench as the schematic does."""
    lines, inside = [], False
    for line in ngspice.netlist_lines(path):
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            if words[1:8] != ["fc_th23_1", "A", "B", "C", "Z", "VDD", "VSS"]:
                raise CheckFailed(f"{path}: the subcircuit is not fc_th23_1 with ports A B C Z VDD VSS")
            inside = True
        elif head == ".ends":
            inside = False
        elif inside and words and not head.startswith("*"):
            lines.append(line)
    if not lines:
        raise CheckFailed(f"{path}: no fc_th23_1 subcircuit")
    return lines


def netlist(changes=None, cut=False, probe=None):
    """Lines of the gate. cut moves the feedback inverter's output onto a net of
    its own, NF, so N1 floats whenever the set network is off."""
    if EXTRACTED:
        if changes or cut or probe:
            raise CheckFailed("the extracted cell can't be resized, cut or probed")
        return list(EXTRACTED)
    devices = th22.resized(GATE, th22.schematic(GATE), changes or {})
    if cut:
        devices = {name: dataclasses.replace(device, drain="NF") if name in ("MNF", "MPF") else device
                   for name, device in devices.items()}
    if probe:
        devices = th22.split(devices, probe)
    lines = [th22.device_line(device) for device in devices.values()]
    if probe:
        lines += [f"VP {probe}p {probe} 0", f"VN {probe} {probe}n 0"]
    return lines


def sources(points):
    return [f"V{name.upper()} {name} 0 {pwl(points.get(name, [(0, 0)]))}" for name in INPUTS]


def rise(t, vdd):
    return [(0, 0), (t, 0), (t + RAMP, vdd)]


def fall(points, t, vdd):
    return points + [(t, vdd), (t + RAMP, 0)]


# benches

def contention(changes, corner, folder, load=LOAD):
    """From NULL, one input of a pair rises at 0.5 ns and the other at 1.5 ns, the
    third input low, for every pair in both orders. Returns the longest delays from
    the last input's 50% to Z and to X at 90% of VDD, and the case of each."""
    vdd = th22.CORNERS[corner][1]
    z_worst, x_worst = (0.0, ""), (0.0, "")
    for first, last in ((p, q) for p in INPUTS for q in INPUTS if p != q):
        body = netlist(changes) + sources({first: rise(0.5e-9, vdd), last: rise(1.5e-9, vdd)}) + [
            f"CL z 0 {load:.4g}"]
        analysis = [".tran 1p 4n 0 5p",
                    f".meas tran tlast when v({last})={vdd / 2} rise=1",
                    f".meas tran tz when v(z)={FIGHT_LEVEL * vdd:.4g} rise=1",
                    f".meas tran tx when v(x)={FIGHT_LEVEL * vdd:.4g} rise=1"]
        output = ngspice.run(folder / f"{first}{last}", deck(f"th23 contention {first} then {last}", corner,
                                                              body, analysis))
        found = ngspice.figures(output, ["tlast", "tz", "tx"])
        case = f"{first.upper()} then {last.upper()}"
        z_worst = max(z_worst, (found["tz"] - found["tlast"], case))
        x_worst = max(x_worst, (found["tx"] - found["tlast"], case))
    return z_worst, x_worst


def null_time(load):
    return th22.null_time(load)


def null_fall(changes, corner, load, folder, again=None):
    """DATA of all three inputs from 0.2 ns, then all fall at null_time. With again
    (input, time), that input rises again at that time."""
    vdd = th22.CORNERS[corner][1]
    t0 = null_time(load)
    ramps = {name: fall(rise(0.2e-9, vdd), t0, vdd) for name in INPUTS}
    if again:
        name, start = again
        ramps[name] = ramps[name] + [(start, 0), (start + RAMP, vdd)]
    body = netlist(changes) + sources(ramps) + [f"CL z 0 {load:.4g}"]
    control = [".control", "set wr_singlescale", "set wr_vecnames", f"tran 1p {t0 + 6e-9:.4g} 0 5p",
               "wrdata wave.txt v(z) v(n1) v(x)", ".endc"]
    ngspice.run(folder, deck("th23 null fall", corner, body, control))
    wave = ngspice.waveform(folder / "wave.txt")
    before = [v for t, v in zip(wave["time"], wave["v(z)"]) if t <= t0]
    if before[-1] < 0.9 * vdd:
        raise CheckFailed("DATA was not reached before NULL")
    return wave


def recovery(changes, corner, load, folder):
    """Z's 50% fall after NULL, X falling to N1 rising and N1 rising to Z falling, at VDD/2."""
    vdd = th22.CORNERS[corner][1]
    wave = null_fall(changes, corner, load, folder)
    edges = {}
    for node, rising in (("z", False), ("x", False), ("n1", True)):
        edges[node] = crossing(wave["time"], wave[f"v({node})"], vdd / 2, rising, after=null_time(load))
        if edges[node] is None:
            raise CheckFailed(f"{node} never crossed VDD/2 after NULL")
    return edges["z"], edges["n1"] - edges["x"], edges["z"] - edges["n1"]


def turnaround(changes, corner, load, folder):
    """Recovery run, then each input alone rises again with its 50% point at Z's 50%
    fall. Returns the recovery delays, the highest Z peak and whether all passed."""
    z_fall, x_to_n1, n1_to_z = recovery(changes, corner, load, folder / "recovery")
    vdd = th22.CORNERS[corner][1]
    peaks = []
    for name in INPUTS:
        start = max(z_fall - RAMP / 2, null_time(load) + RAMP)
        wave = null_fall(changes, corner, load, folder / f"again_{name}", again=(name, start))
        peaks.append(rebound(wave["time"], wave["v(z)"], z_fall, vdd))
    return x_to_n1, n1_to_z, max(peak for peak, _ in peaks), all(ok for _, ok in peaks)


def held_inputs(state, vdd):
    """Z low: the input rises alone from NULL. Z high: it rises with its partner,
    which falls again at 1 ns."""
    level, name = HELD_STATES[state]
    points = {name: rise(0.2e-9, vdd)}
    if level:
        points[PARTNER[name]] = fall(rise(0.2e-9, vdd), 1e-9, vdd)
    return points


def node_level(node, state):
    level = HELD_STATES[state][0]
    return 1 - level if node == "n1" else level


def flips(changes, corner, node, state, current, folder):
    """Holds the state, then ramps a DC current into a low node or out of a high
    node from 2 ns. Returns whether Z has flipped 5 ns later."""
    vdd = th22.CORNERS[corner][1]
    ends = f"{node} 0" if node_level(node, state) else f"0 {node}"
    body = netlist(changes) + sources(held_inputs(state, vdd)) + [f"CL z 0 {LOAD:.4g}"]
    return th22.flipped_after("th23 hold", corner, body, ends, current, 2e-9, HELD_STATES[state][0], state, folder)


def hold_current(changes, corner, node, state, folder, steps=10, low=0.1e-6, high=3e-3):
    """The least flipping current, by the TH22 sizing's log bisection."""
    return th22.log_bisection(lambda current: flips(changes, corner, node, state, current, folder), steps, low, high)


def node_drift(changes, node, state, folder):
    """Capacitance and leakage of a node held by VH at ss, as in the TH22 sizing:
    N1 with the keeper cut, X through the current of its NOR's off half."""
    vdd = th22.CORNERS["ss"][1]
    high = HELD_STATES[state][1]
    level = node_level(node, state)
    inputs = [f"V{name.upper()} {name} 0 {vdd if name == high else 0}" for name in INPUTS]
    if node == "x":
        body = netlist(changes, probe="x")
        leak = "i(VN)" if level else "i(VP)"
    else:
        body = netlist(changes, cut=True)
        leak = "i(VH)"
    return th22.held_node("th23 drift", body + inputs, node, level, leak, folder)


def null_delay(changes, corner, folder):
    """All three inputs rise at 0.5 ns and fall at 2 ns, 10 fF on Z. Returns the
    inputs' 50% to Z's 50% on the fall."""
    vdd = th22.CORNERS[corner][1]
    both = fall(rise(0.5e-9, vdd), 2e-9, vdd)
    body = netlist(changes) + sources({name: both for name in INPUTS}) + [f"CL z 0 {LOAD:.4g}"]
    analysis = [".tran 1p 4n 0 5p", f".meas tran tz when v(z)={vdd / 2} fall=1"]
    output = ngspice.run(folder, deck("th23 null delay", corner, body, analysis))
    return ngspice.figures(output, ["tz"])["tz"] - (2e-9 + RAMP / 2)


# tables

def failed(value):
    return isinstance(value, Exception)


def ps(value):
    return "FAIL" if failed(value) else f"{value * 1e12:.0f}"


def fight_table(results, out):
    rows = []
    for corner in FIGHT_CORNERS:
        value = results[("fight", corner)]
        if failed(value):
            rows.append([corner, "FAIL", "", "FAIL", "", "FAIL"])
            continue
        (z, z_case), (x, x_case) = value
        verdict = "pass" if max(z, x) <= FIGHT_LIMIT else "FAIL"
        rows.append([corner, ps(z), z_case, ps(x), x_case, verdict])
    out.append(th22.table("Set fight, 10 fF on Z, last input at 50% to Z and X at 90% of VDD (limit 1 ns)",
                          ["corner", "Z ps", "worst case", "X ps", "worst case", "verdict"], rows))


def turnaround_table(results, out):
    rows = []
    for corner, load in (("ss", LIGHT), ("ss", LOAD), ("tt", LIGHT)):
        value = results[("turn", corner, load)]
        if failed(value):
            rows.append([corner, f"{load * 1e15:g}", "FAIL", "FAIL", "FAIL"])
            continue
        x_to_n1, n1_to_z, peak, ok = value
        rows.append([corner, f"{load * 1e15:g}", ps(x_to_n1), ps(n1_to_z),
                     f"{'pass' if ok else 'FAIL'} {peak * 1e3:.0f} mV"])
    out.append(th22.table("Recovery after NULL from DATA of all inputs, and turnaround (each input alone "
                          "rises again at Z's 50% fall)",
                          ["corner", "load fF", "X-N1 ps", "N1-Z ps", "turnaround (Z peak)"], rows))


def hold_table(results, out):
    rows = []
    for corner in HOLD_CORNERS:
        for node in ("n1", "x"):
            candidates = [(results[("hold", corner, node, state)], state) for state in HELD_STATES]
            bad = [item for item in candidates if failed(item[0])]
            value, state = bad[0] if bad else min(candidates, key=lambda item: item[0][0])
            if failed(value):
                rows.append([corner, node, state, "FAIL", "FAIL"])
                continue
            current, sign = value
            verdict = "pass" if current >= HOLD_LIMIT and sign != "<" else "FAIL"
            rows.append([corner, node, state, f"{'' if sign == '=' else sign}{current * 1e6:.1f}", verdict])
    out.append(th22.table("Least hold current over the six held states, 10 fF on Z (limit 5 uA)",
                          ["corner", "node", "state", "uA", "verdict"], rows))


def drift_table(results, out):
    rows, drifts = [], {}
    for node in ("n1", "x"):
        drifts[node] = []
        for state in HELD_STATES:
            value = results[("drift", node, state)]
            if failed(value):
                rows.append([node, state, "FAIL", "FAIL", "FAIL"])
                drifts[node].append(None)
                continue
            capacitance, leakage = value
            drift = th22.drift_time(capacitance, leakage)
            rows.append([node, state, f"{capacitance * 1e15:.2f}", f"{leakage * 1e12:.3g}",
                         f"{drift * 1e6:.3g}" if drift < 1 else ">1e6"])
            drifts[node].append(drift)
    out.append(th22.table("Drift at ss 1.08 V 125 C, keeper cut", ["node", "state", "C fF", "leak pA",
                                                                   "drift 0.5 V us"], rows))
    step = th22.step_ns(drifts)
    out.append(f"step_ns, ten times the longest of the per-node shortest drifts: {'FAIL' if step is None else step}\n")


def reset_table(results, out):
    rows = [[f"{width:.2f}"] + [ps(results[("null", width, corner)]) for corner in ("tt", "ss")]
            for width in (1.12, 1.68)]
    out.append(th22.table("NULL delay (all inputs fall) against the reset PMOS width, 10 fF on Z",
                          ["reset PMOS um", "tt ps", "ss ps"], rows))


def tasks(root, benches):
    found = {}
    for corner in FIGHT_CORNERS:
        found[("fight", corner)] = lambda corner=corner: contention({}, corner, root / f"fight_{corner}")
    for corner, load in (("ss", LIGHT), ("ss", LOAD), ("tt", LIGHT)):
        found[("turn", corner, load)] = (lambda corner=corner, load=load: turnaround(
            {}, corner, load, root / f"turn_{corner}_{load * 1e15:g}f"))
    if benches == "windows":
        return found
    for corner in HOLD_CORNERS:
        for node in ("n1", "x"):
            for state in HELD_STATES:
                found[("hold", corner, node, state)] = (
                    lambda corner=corner, node=node, state=state:
                    hold_current({}, corner, node, state, root / f"hold_{corner}_{node}_{state}"))
    for node in ("n1", "x"):
        for state in HELD_STATES:
            found[("drift", node, state)] = (lambda node=node, state=state:
                                             node_drift({}, node, state, root / f"drift_{node}_{state}"))
    for width in (1.12, 1.68):
        for corner in ("tt", "ss"):
            found[("null", width, corner)] = (lambda width=width, corner=corner: null_delay(
                {"reset_p": width}, corner, root / f"null_{width}_{corner}"))
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--folder", type=Path, default=BUILD, help="run folder")
    parser.add_argument("--extracted", type=Path,
                        help="netlist of signoff extract, on which only the fight and turnaround benches run")
    args = parser.parse_args()
    try:
        ngspice.spiceinit()
        if args.extracted:
            EXTRACTED.extend(extracted(args.extracted))
    except ngspice.SpiceError as error:
        sys.exit(str(error))

    folder = args.folder / "extracted" if args.extracted else args.folder
    results = ngspice.parallel(tasks(folder, "windows" if args.extracted else "all"), RUNS)
    command = "python3 sizing/th23.py" + (f" --extracted {args.extracted}" if args.extracted else "")
    out = [f"{command}, {datetime.date.today().isoformat()}\n"]
    if not args.extracted:
        out.append("fc_th23_1 with the schematic sizes\n" + "\n".join(netlist()) + "\n")
    fight_table(results, out)
    turnaround_table(results, out)
    if not args.extracted:
        hold_table(results, out)
        drift_table(results, out)
        reset_table(results, out)
    report = "\n".join(out)
    print(report)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "th23_results.txt").write_text(report)


if __name__ == "__main__":
    main()
