import itertools
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from flightcells import verilog
from flightcells.library import CELLS, GATES, threshold_gate

ROOT = Path(__file__).resolve().parent.parent
COMMITTED = ROOT / "verilog" / "flightcells.v"
RESULT = re.compile(r"^(HOLD|STEP) (\S+) ([01]) ([01]+) ([01xz])$")
END = "END"

# every threshold function, so that the weighted gates are simulated too
EVERY_GATE = [threshold_gate(name, "proposed") for name in GATES]
MODELLED = [cell for cell in CELLS if cell.kind in ("inverter", "threshold")]


class SimulationError(AssertionError):
    pass


def bench(cells):
    lines = ["`timescale 1ns/1ps", "module bench;"]
    for number, cell in enumerate(cells):
        lines.append(f"    reg [{len(cell.inputs) - 1}:0] in{number};")
        lines.append(f"    wire z{number};")
        pins = ", ".join(f".{pin}(in{number}[{len(cell.inputs) - 1 - k}])"
                         for k, pin in enumerate(cell.inputs))
        lines.append(f"    {cell.name} dut{number} ({pins}, .Z(z{number}));")
    lines.append("    initial begin")
    for number, cell in enumerate(cells):
        width = len(cell.inputs)
        states = (0,) if cell.kind == "inverter" else (0, 1)
        for state in states:
            for vector in itertools.product("01", repeat=width):
                # drive to the held state, then apply the vector
                held = str(state) * width
                lines.append(f"        in{number} = {width}'b{held}; #1;")
                lines.append(f'        $display("HOLD {cell.name} {state} {held} %b", z{number});')
                bits = "".join(vector)
                lines.append(f"        in{number} = {width}'b{bits}; #1;")
                lines.append(f'        $display("STEP {cell.name} {state} {bits} %b", z{number});')
    lines += [f'        $display("{END}");', "    end", "endmodule"]
    return "\n".join(lines) + "\n"


def expected(cells):
    rows = []
    for cell in cells:
        width = len(cell.inputs)
        states = (0,) if cell.kind == "inverter" else (0, 1)
        for state in states:
            held = str(state) * width
            for vector in itertools.product("01", repeat=width):
                bits = "".join(vector)
                held_z = cell.next_z(tuple(int(b) for b in held), state)
                rows.append(("HOLD", cell.name, str(state), held, str(held_z)))
                z = cell.next_z(tuple(int(b) for b in bits), state)
                rows.append(("STEP", cell.name, str(state), bits, str(z)))
    return rows


def parse(output):
    rows = []
    lines = output.splitlines()
    if not lines or lines[-1] != END:
        raise SimulationError(f"simulation output does not end with {END}:\n{output}")
    for line in lines[:-1]:
        match = RESULT.match(line)
        if not match:
            raise SimulationError(f"can't parse simulation output line {line!r}")
        rows.append(match.groups())
    return rows


def compare(simulated, cells):
    wanted = expected(cells)
    if len(simulated) != len(wanted):
        raise SimulationError(f"simulation gave {len(simulated)} results, expected {len(wanted)}")
    misses = []
    for got, want in zip(simulated, wanted):
        if got[:4] != want[:4]:
            raise SimulationError(f"simulation result {got} is out of step with {want}")
        if got[4] != want[4]:
            misses.append(f"{got[1]} from Z={got[2]}, {got[0].lower()} {got[3]}: Z={got[4]}, expected {want[4]}")
    return misses


def simulate(model, cells, folder):
    """Mismatches of the Verilog text model against Cell.next_z."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise SimulationError("iverilog or vvp is not on PATH")
    (folder / "model.v").write_text(model)
    (folder / "bench.v").write_text(bench(cells))
    compiled = subprocess.run(
        ["iverilog", "-o", str(folder / "bench.vvp"), str(folder / "model.v"), str(folder / "bench.v")],
        capture_output=True, text=True)
    if compiled.returncode != 0 or compiled.stderr.strip():
        raise SimulationError(f"iverilog failed:\n{compiled.stderr}")
    run = subprocess.run(["vvp", "-n", str(folder / "bench.vvp")], capture_output=True, text=True)
    if run.returncode != 0 or run.stderr.strip():
        raise SimulationError(f"vvp failed:\n{run.stderr}")
    return compare(parse(run.stdout), cells)


def test_committed_file_is_current():
    assert COMMITTED.read_text() == verilog.library(), "verilog/flightcells.v is stale, run make verilog"


def test_header_and_ports():
    text = verilog.library()
    assert text.splitlines()[0] == verilog.HEADER
    assert text.splitlines()[1] == "`timescale 1ns/1ps"
    assert "initial" not in text and "specify" not in text
    assert text.count("primitive fc_th22_udp") == 1
    assert "module fc_th22_1 (A, B, Z);" in text
    assert "module fc_fill_1 ();" in text and "module fc_tap_1 ();" in text


def test_library_matches_reference(tmp_path):
    assert simulate(verilog.library(), MODELLED, tmp_path) == []


def test_every_gate_function_matches_reference(tmp_path):
    assert simulate(verilog.library(EVERY_GATE), EVERY_GATE, tmp_path) == []


def test_x_input_decided_or_x():
    cell = threshold_gate("th22", "proposed")
    assert verilog.udp_row(cell, ("1", "x"), "1") == "1"
    assert verilog.udp_row(cell, ("1", "x"), "0") == "x"
    assert verilog.udp_row(cell, ("0", "x"), "0") == "0"
    assert verilog.udp_row(cell, ("0", "x"), "1") == "x"
    assert verilog.udp_row(cell, ("1", "1"), "x") == "1"
    assert verilog.udp_row(cell, ("0", "1"), "x") == "x"
    assert verilog.udp_row(cell, ("0", "1"), "1") == "-"


def test_unknown_gate_function_refused():
    cell = threshold_gate("th22", "proposed")
    odd = type(cell)("fc_odd_1", "threshold", ("A", "B"), ("Z",), threshold=1, weights={"B": 3})
    with pytest.raises(ValueError, match="no gate"):
        verilog.library([odd])


# the comparison itself

def test_mutant_row_reported(tmp_path):
    text = verilog.library()
    row = "       1 1 : 0 : 1 ;"
    assert text.count(row) == 1
    mutant = text.replace(row, "       1 1 : 0 : - ;")
    misses = simulate(mutant, MODELLED, tmp_path)
    assert "fc_th22_1 from Z=0, step 11: Z=0, expected 1" in misses
    assert "fcs_th22_1 from Z=0, step 11: Z=0, expected 1" in misses


def test_missing_iverilog_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimulationError, match="not on PATH"):
        simulate(verilog.library(), MODELLED, tmp_path)


def test_compile_error_fails(tmp_path):
    broken = verilog.library().replace("endprimitive", "", 1)
    with pytest.raises(SimulationError, match="iverilog failed"):
        simulate(broken, MODELLED, tmp_path)


def test_garbled_output_fails():
    with pytest.raises(SimulationError, match="can't parse"):
        parse("HOLD fc_th22_1 0 00 0\nZ is fine\nEND\n")
    with pytest.raises(SimulationError, match="does not end"):
        parse("HOLD fc_th22_1 0 00 0\n")
    with pytest.raises(SimulationError, match="does not end"):
        parse("")


def test_short_output_fails():
    rows = parse("HOLD fc_inv_1 0 0 1\nEND\n")
    with pytest.raises(SimulationError, match="1 results, expected 4"):
        compare(rows, [CELLS[0]])


def test_out_of_step_output_fails():
    rows = parse("HOLD fc_inv_1 0 0 1\nSTEP fc_inv_1 0 1 0\nHOLD fc_inv_1 0 0 1\nSTEP fc_inv_1 0 0 0\nEND\n")
    with pytest.raises(SimulationError, match="out of step"):
        compare(rows, [CELLS[0]])


def test_x_output_is_a_miss():
    rows = parse("HOLD fc_inv_1 0 0 1\nSTEP fc_inv_1 0 0 x\nHOLD fc_inv_1 0 0 1\nSTEP fc_inv_1 0 1 0\nEND\n")
    assert compare(rows, [CELLS[0]]) == ["fc_inv_1 from Z=0, step 0: Z=x, expected 1"]
