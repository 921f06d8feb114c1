#!/usr/bin/env python3
"""Sizing sweeps and figures of the proposed TH34w2, simulated in ngspice on its schematic.

The benches of sizing/th22.py are run here with four inputs. The sweeps set how
many B C D chains the weakest set path needs and the width of the four-deep
reset PMOS stack. The figures of the drawn sizes follow: the set fight at sf,
recovery and turnaround, hold current at tt, ss and fs, and the drift of N1 and
X with the feedback inverter cut, which sets the logic step.
"""

import argparse
import dataclasses
import datetime
import itertools
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import th22  # noqa: E402
from th22 import CORNERS, RAMP, CheckFailed, crossing, deck, pwl  # noqa: E402

from flightcells import ngspice  # noqa: E402

BUILD = th22.ROOT / "build" / "sizing" / "th34w2"
RUNS = 2
GATE = "th34w2"
INPUTS = ("a", "b", "c", "d")
WEIGHTS = {"a": 2, "b": 1, "c": 1, "d": 1}
THRESHOLD = 3
LOAD = th22.LOAD

# registered in the table of sizing/th22.py, whose netlist helpers read it
th22.GATES[GATE] = {
    "cell": "fc_th34w2_1",
    "schematic": "cdl/fc_th34w2_1.cdl",
    "nodes": ("n1", "x"),
    "groups": {"reset_p": ("MPRA", "MPRB", "MPRC", "MPRD")},
}


def sets(inputs):
    return sum(WEIGHTS[name] for name in inputs) >= THRESHOLD


# every non-empty input set below the threshold, which holds either output level
PARTIAL = [subset for size in (1, 2, 3) for subset in itertools.combinations(INPUTS, size) if not sets(subset)]
HELD = [(z, subset) for z in (0, 1) for subset in PARTIAL]
REARM = [subset for subset in PARTIAL if not any(set(subset) < set(other) for other in PARTIAL)]


def state_name(state):
    z, subset = state
    return f"z{z}_{''.join(subset)}"


# netlists

STACK_CHAINS = ("4", "5", "6")


def netlist(changes=None, cut=False, probe=None):
    """Lines of the gate. A "chains" entry in changes keeps that many of the
    B C D chains. cut moves the feedback inverter's output off N1 onto NF.
    probe splits a node from its pull-up and pull-down, as in sizing/th22.py."""
    changes = dict(changes or {})
    chains = changes.pop("chains", len(STACK_CHAINS))
    devices = th22.resized(GATE, th22.schematic(GATE), changes)
    for chain in STACK_CHAINS[chains:]:
        for name in ("D", "C", "B"):
            del devices[f"MNS{chain}{name}"]
    if cut:
        for name in ("MNF", "MPF"):
            if devices[name].drain.lower() != "n1":
                raise CheckFailed(f"{name} does not drive N1, so the keeper cut has nothing to cut")
            devices[name] = dataclasses.replace(devices[name], drain="NF")
    if probe:
        devices = th22.split(devices, probe)
    lines = [th22.device_line(device) for device in devices.values()]
    if probe:
        lines += [f"VP {probe}p {probe} 0", f"VN {probe} {probe}n 0"]
    return lines


def sources(waves):
    return [f"V{name.upper()} {name} 0 {pwl(waves.get(name, [(0, 0)]))}" for name in INPUTS]


def rise(t, vdd):
    return [(0, 0), (t, 0), (t + RAMP, vdd)]


# benches

def contention(changes, corner, path, folder, load=LOAD):
    """NULL held, then the inputs of one set path rise at 0.5 ns but one, which
    rises at 1.5 ns, for each choice of that last input. Returns the longest
    delays from the last input's 50% to Z and to X at 90% of VDD."""
    vdd = CORNERS[corner][1]
    z_delays, x_delays = [], []
    for last in path:
        waves = {name: rise(1.5e-9 if name == last else 0.5e-9, vdd) for name in path}
        body = netlist(changes) + sources(waves) + [f"CL z 0 {load:.4g}"]
        analysis = [f".tran 1p {4e-9 + load * 15e3:.4g} 0 5p",
                    f".meas tran tlast when v({last})={vdd / 2} rise=1",
                    f".meas tran tz when v(z)={0.9 * vdd} rise=1",
                    f".meas tran tx when v(x)={0.9 * vdd} rise=1"]
        text = deck(f"th34w2 contention {''.join(path)}", corner, body, analysis)
        output = ngspice.run(folder / f"last_{last}", text)
        found = ngspice.figures(output, ["tlast", "tz", "tx"])
        z_delays.append(found["tz"] - found["tlast"])
        x_delays.append(found["tx"] - found["tlast"])
    return max(z_delays), max(x_delays)


def null_fall(changes, corner, load, folder, again=None):
    """DATA on every input from 0.2 ns, NULL at th22.null_time. With again
    (inputs, time), those inputs rise again at that time."""
    vdd = CORNERS[corner][1]
    t0 = th22.null_time(load)
    waves = {name: rise(0.2e-9, vdd) + [(t0, vdd), (t0 + RAMP, 0)] for name in INPUTS}
    if again:
        names, start = again
        for name in names:
            waves[name] += [(start, 0), (start + RAMP, vdd)]
    body = netlist(changes) + sources(waves) + [f"CL z 0 {load:.4g}"]
    control = [".control", "set wr_singlescale", "set wr_vecnames", f"tran 1p {t0 + 6e-9:.4g} 0 5p",
               "wrdata wave.txt v(z) v(n1) v(x)", ".endc"]
    ngspice.run(folder, deck("th34w2 null fall", corner, body, control))
    wave = ngspice.waveform(folder / "wave.txt")
    before = [v for t, v in zip(wave["time"], wave["v(z)"]) if t <= t0]
    if before[-1] < 0.9 * vdd:
        raise CheckFailed("DATA was not reached before NULL")
    return wave


def recovery(changes, corner, load, folder):
    """Z's 50% fall after NULL, and the delays from X falling to N1 rising and
    from N1 rising to Z falling, all at VDD/2."""
    vdd = CORNERS[corner][1]
    t0 = th22.null_time(load)
    wave = null_fall(changes, corner, load, folder)
    edges = {}
    for node, rising in (("z", False), ("x", False), ("n1", True)):
        edges[node] = crossing(wave["time"], wave[f"v({node})"], vdd / 2, rising, after=t0)
        if edges[node] is None:
            raise CheckFailed(f"{node} never crossed VDD/2 after NULL")
    return edges["z"], edges["n1"] - edges["x"], edges["z"] - edges["n1"]


def turnaround(changes, corner, load, folder):
    """Recovery, then each largest input set below the threshold rises again
    with its 50% point at Z's 50% fall. Returns the recovery delays, the worst
    Z peak and whether every run kept Z below 10% of VDD with no rebound."""
    vdd = CORNERS[corner][1]
    z_fall, x_to_n1, n1_to_z = recovery(changes, corner, load, folder / "recovery")
    start = max(z_fall - RAMP / 2, th22.null_time(load) + RAMP)
    peaks = []
    for subset in REARM:
        wave = null_fall(changes, corner, load, folder / f"again_{''.join(subset)}", again=(subset, start))
        peaks.append(th22.rebound(wave["time"], wave["v(z)"], z_fall, vdd))
    return (x_to_n1, n1_to_z), max(peak for peak, _ in peaks), all(ok for _, ok in peaks)


def data_delay(changes, corner, folder, falling=False):
    """Every input rises at 0.5 ns, and with falling every input falls at 2 ns.
    Returns the inputs' 50% to Z's 50%, with 10 fF on Z."""
    vdd = CORNERS[corner][1]
    start = 2e-9 if falling else 0.5e-9
    wave = rise(0.5e-9, vdd) + ([(start, vdd), (start + RAMP, 0)] if falling else [])
    body = netlist(changes) + sources({name: wave for name in INPUTS}) + [f"CL z 0 {LOAD:.4g}"]
    edge = "fall" if falling else "rise"
    analysis = [".tran 1p 4n 0 5p", f".meas tran tz when v(z)={vdd / 2} {edge}=1"]
    output = ngspice.run(folder, deck("th34w2 every input", corner, body, analysis))
    return ngspice.figures(output, ["tz"])["tz"] - (start + RAMP / 2)


def held_waves(state, vdd, settle=0.0):
    """A held state reached from NULL: Z low by the input set alone, Z high
    through DATA on every input and then the others falling."""
    z, subset = state
    t = 0.2e-9
    if z == 0:
        return {name: rise(t, vdd) for name in subset}
    fall = 3 * t + settle
    return {name: rise(t, vdd) + ([] if name in subset else [(fall, vdd), (fall + RAMP, 0)]) for name in INPUTS}


def node_level(node, state):
    return 1 - state[0] if node == "n1" else state[0]


def flips(changes, corner, node, state, current, folder, load=LOAD):
    """Holds the state, then ramps a DC current into a low node or out of a
    high node. Returns whether Z has flipped 5 ns after the ramp starts."""
    vdd = CORNERS[corner][1]
    ends = f"{node} 0" if node_level(node, state) else f"0 {node}"
    settle = th22.settle_time(load)
    body = netlist(changes) + sources(held_waves(state, vdd, settle)) + [f"CL z 0 {load:.4g}"]
    return th22.flipped_after("th34w2 hold", corner, body, ends, current, 1e-9 + settle, state[0],
                              state_name(state), folder)


def hold_current(changes, corner, node, state, folder, steps=10, low=0.1e-6, high=3e-3):
    """The least flipping current, by the TH22 sizing's log bisection."""
    return th22.log_bisection(lambda current: flips(changes, corner, node, state, current, folder), steps, low, high)


def node_drift(changes, node, state, folder):
    """Capacitance and leakage of a node held by VH at ss, as in sizing/th22.py.
    N1 is measured with the feedback inverter cut from it, X as the current of
    the loop NOR's off half."""
    vdd = CORNERS["ss"][1]
    level = node_level(node, state)
    inputs = [f"V{name.upper()} {name} 0 {vdd if name in state[1] else 0}" for name in INPUTS]
    if node == "x":
        body = netlist(changes, probe="x")
        leak = "i(VN)" if level else "i(VP)"
    else:
        body = netlist(changes, cut=True)
        leak = "i(VH)"
    return th22.held_node("th34w2 drift", body + inputs, node, level, leak, folder)


def drain_capacitance(folder):
    """Capacitance of one off MNS4D drain held at VDD, at ss, with gate, source and
    bulk on VSS, from the imaginary part of its AC current at 100 MHz."""
    vdd = CORNERS["ss"][1]
    device = dataclasses.replace(th22.schematic(GATE)["MNS4D"], drain="n", gate="vss", source="vss")
    body = [th22.device_line(device), f"VH n 0 DC {vdd} AC 1"]
    analysis = [".control", "op", "ac lin 1 1e8 1e8", "let cap = abs(imag(i(VH)))/(2*pi*1e8)",
                "echo cap = $&cap", ".endc"]
    output = ngspice.run(folder, deck("th34w2 drain", "ss", body, analysis))
    return ngspice.figures(output, ["cap"])["cap"], device.w


# N1 drains beyond those of fc_th22_1, which the drift cross-check adds to its N1
EXTRA_N1_DRAINS = ("MNS2A", "MNS3A", "MNS4D", "MNS5D", "MNS6D")


# sweeps

STACK = ("b", "c", "d")
FIGHT_CORNERS = ("sf_m40", "sf_125")
CONTENTION_LIMIT = 1e-9
HOLD_LIMIT = 5e-6
HOLD_CORNERS = ("tt", "ss", "fs_125")
HOLD_STATES = [(0, ("a",)), (0, ("b", "c")), (1, ("a",)), (1, ("d",))]


def fight_text(value):
    if isinstance(value, Exception):
        return "FAIL"
    z_delay, x_delay = value
    verdict = "pass" if max(z_delay, x_delay) <= CONTENTION_LIMIT else "FAIL"
    return f"{th22.picoseconds(z_delay)}/{th22.picoseconds(x_delay)} {verdict}"


def hold_verdict(values):
    """pass when the least of a node's hold currents is a found value of at least
    HOLD_LIMIT, FAIL for a failed run or a bound below the bisection's range."""
    if any(isinstance(value, Exception) for value in values):
        return "FAIL"
    least = min(values, key=lambda value: value[0])
    return "pass" if least[0] >= HOLD_LIMIT and least[1] != "<" else "FAIL"


def sweep_stack(out, folder):
    counts = range(1, len(STACK_CHAINS) + 1)
    tasks = {(count, corner): (lambda count=count, corner=corner: contention(
        {"chains": count}, corner, STACK, folder / f"stack_{count}_{corner}")) for count in counts
        for corner in FIGHT_CORNERS + ("ss",)}
    results = ngspice.parallel(tasks, RUNS)
    rows = [[f"{count} x 0.74"] + [fight_text(results[(count, corner)]) for corner in FIGHT_CORNERS + ("ss",)]
            for count in counts]
    out.append(th22.table("B C D chains, set fight of that path with 10 fF, Z 90% / X 90% (ps)",
                          ["chains", "sf -40C", "sf 125C", "ss"], rows))


def sweep_reset(out, folder):
    widths = (1.12, 2.24)
    tasks = {}
    for width in widths:
        changes = {"reset_p": width}
        for corner in ("tt", "ss"):
            tasks[(width, "fall", corner)] = (lambda changes=changes, corner=corner, width=width: data_delay(
                changes, corner, folder / f"reset_{width}_fall_{corner}", falling=True))
        tasks[(width, "turn")] = (lambda changes=changes, width=width: turnaround(
            changes, "ss", th22.LOADS["1f"], folder / f"reset_{width}_turn"))
    results = ngspice.parallel(tasks, RUNS)
    rows = [[f"{width:.2f}", th22.picoseconds(results[(width, "fall", "tt")]),
             th22.picoseconds(results[(width, "fall", "ss")]), th22.turnaround_text(results[(width, "turn")])]
            for width in widths]
    out.append(th22.table("Reset PMOS width (um), NULL delay with 10 fF and turnaround at ss with 1 fF",
                          ["reset_p", "fall tt ps", "fall ss ps", "turn ss"], rows))


# figures of the drawn sizes

def figures(out, folder, benches):
    tasks = {}
    if "fight" in benches:
        for corner in FIGHT_CORNERS + ("ss",):
            for path in (("a", "b"), STACK):
                tasks[("fight", corner, path)] = (lambda corner=corner, path=path: contention(
                    {}, corner, path, folder / f"fight_{corner}_{''.join(path)}"))
    if "turn" in benches:
        for corner in ("tt", "ss", "fs_125"):
            for name, load in th22.LOADS.items():
                if name == "300f":
                    continue
                tasks[("turn", corner, name)] = (lambda corner=corner, load=load, name=name: turnaround(
                    {}, corner, load, folder / f"turn_{corner}_{name}"))
    if "delay" in benches:
        for corner in ("tt", "ss"):
            for falling in (False, True):
                tasks[("delay", corner, falling)] = (lambda corner=corner, falling=falling: data_delay(
                    {}, corner, folder / f"delay_{corner}_{falling}", falling))
    if "hold" in benches:
        for corner in HOLD_CORNERS:
            for node in ("n1", "x"):
                for state in HOLD_STATES:
                    tasks[("hold", corner, node, state)] = (lambda corner=corner, node=node, state=state: hold_current(
                        {}, corner, node, state, folder / f"hold_{corner}_{node}_{state_name(state)}"))
    if "drift" in benches:
        for node in ("n1", "x"):
            for state in HELD:
                tasks[("drift", node, state)] = (lambda node=node, state=state: node_drift(
                    {}, node, state, folder / f"drift_{node}_{state_name(state)}"))
        tasks[("drain",)] = lambda: drain_capacitance(folder / "drain")
        tasks[("th22",)] = lambda: th22.node_drift("proposed", {}, "n1", "z0_b", folder / "th22_n1_z0_b")
    results = ngspice.parallel(tasks, RUNS)

    if "fight" in benches:
        rows = [[corner] + [fight_text(results[("fight", corner, path)]) for path in (("a", "b"), STACK)]
                for corner in FIGHT_CORNERS + ("ss",)]
        out.append(th22.table("Set fight with 10 fF, Z 90% / X 90% after the last input (ps), limit 1 ns",
                              ["corner", "path A B", "path B C D"], rows))
    if "turn" in benches:
        rows = []
        for key in sorted(k for k in results if k[0] == "turn"):
            value = results[key]
            recovered = (["FAIL", "FAIL"] if isinstance(value, Exception)
                         else [th22.picoseconds(delay) for delay in value[0]])
            rows.append([key[1], key[2], *recovered, th22.turnaround_text(value)])
        out.append(th22.table("Recovery and turnaround (" + ", ".join("".join(s) for s in REARM)
                              + " rise again at Z's 50% fall)",
                              ["corner", "load", "X-N1 ps", "N1-Z ps", "turnaround (Z peak)"], rows))
    if "delay" in benches:
        rows = [[corner, th22.picoseconds(results[("delay", corner, False)]),
                 th22.picoseconds(results[("delay", corner, True)])] for corner in ("tt", "ss")]
        out.append(th22.table("Every input to Z at 50%, 10 fF on Z", ["corner", "rise ps", "fall ps"], rows))
    if "hold" in benches:
        rows = []
        for corner in HOLD_CORNERS:
            for node in ("n1", "x"):
                values = [results[("hold", corner, node, state)] for state in HOLD_STATES]
                rows.append([corner, node] + [th22.hold_text(value) for value in values] + [hold_verdict(values)])
        out.append(th22.table("Hold current (uA) with 10 fF on Z, limit 5 uA",
                              ["corner", "node"] + [state_name(state) for state in HOLD_STATES] + ["least"], rows))
    if "drift" in benches:
        rows, drifts = [], {}
        for node in ("n1", "x"):
            drifts[node] = []
            for state in HELD:
                value = results[("drift", node, state)]
                if isinstance(value, Exception):
                    rows.append([node, state_name(state), "FAIL", "FAIL", "FAIL"])
                    drifts[node].append(None)
                    continue
                capacitance, leakage = value
                drift = th22.drift_time(capacitance, leakage)
                rows.append([node, state_name(state), f"{capacitance * 1e15:.2f}", f"{leakage * 1e12:.3g}",
                             f"{drift * 1e6:.3g}" if drift < 1 else ">1e6"])
                drifts[node].append(drift)
        out.append(th22.table("Drift at ss 1.08 V 125 C, keeper cut", ["node", "state", "C fF", "leak pA",
                                                                        "drift 0.5 V us"], rows))
        step = th22.step_ns(drifts)
        out.append(f"step_ns, ten times the longest of the per-node shortest drifts: "
                   f"{'FAIL' if step is None else step}\n")

        # cross-check: fc_th22_1's N1 plus the drains that this gate adds to it
        checks = [results[("drain",)], results[("th22",)], results[("drift", "n1", (0, ("b",)))]]
        if any(isinstance(value, Exception) for value in checks):
            out.append("N1 capacitance cross-check: FAIL (a run failed)\n")
        else:
            (drain, width), (th22_cap, _), (own_cap, _) = checks
            added = sum(th22.schematic(GATE)[name].w for name in EXTRA_N1_DRAINS)
            expected = th22_cap + drain / width * added
            out.append(f"N1 capacitance cross-check, Z low and B high: fc_th22_1 {th22_cap * 1e15:.2f} fF + "
                       f"{added:.2f} um of drain at {drain / width * 1e15:.3f} fF/um = {expected * 1e15:.2f} fF, "
                       f"against {own_cap * 1e15:.2f} fF ({own_cap / expected:.2f} times)\n")


BENCHES = ("fight", "turn", "delay", "hold", "drift")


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

    out = [f"python3 sizing/th34w2.py, {datetime.date.today().isoformat()}\n"]
    if not args.skip_sweeps:
        sweep_stack(out, args.folder / "sweep")
        sweep_reset(out, args.folder / "sweep")
    if not args.only_sweeps:
        out.append("fc_th34w2_1 with the chosen sizes\n" + "\n".join(netlist()) + "\n")
        figures(out, args.folder, args.bench or BENCHES)

    report = "\n".join(out)
    print(report)
    args.folder.mkdir(parents=True, exist_ok=True)
    (args.folder / ("th34w2_sweeps.txt" if args.only_sweeps else "th34w2_results.txt")).write_text(report)


if __name__ == "__main__":
    main()
