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

# gate: input pins, then next Z for inputs 0..0 up to 1..1 from Z=0 and from Z=1
REFERENCE = {
    "inv": ("A", "10", "10"),
    "th12": ("AB", "0111", "0111"),
    "th22": ("AB", "0001", "0111"),
    "th23": ("ABC", "00010111", "01111111"),
    "th33": ("ABC", "00000001", "01111111"),
    "th23w2": ("ABC", "00011111", "01111111"),
    "th34w2": ("ABCD", "0000000101111111", "0111111111111111"),
    "th44": ("ABCD", "0000000000000001", "0111111111111111"),
}
ROW = re.compile(r"^\s*([01x](?: [01x])*) : ([01x]) : ([01x-]) ;$")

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


def vectors(width):
    return ["".join(bits) for bits in itertools.product("01", repeat=width)]


def reference(cell):
    """Pins and next-Z strings of a cell's gate, from the literal table."""
    pins, from_low, from_high = REFERENCE[cell.name.split("_")[1]]
    if cell.inputs != tuple(pins):
        raise SimulationError(f"{cell.name} has inputs {cell.inputs}, the table has {tuple(pins)}")
    return pins, (from_low, from_high)


def expected(cells):
    rows = []
    for cell in cells:
        pins, after = reference(cell)
        width = len(pins)
        states = (0,) if cell.kind == "inverter" else (0, 1)
        for state in states:
            held = str(state) * width
            for number, bits in enumerate(vectors(width)):
                rows.append(("HOLD", cell.name, str(state), held, after[state][int(held, 2)]))
                rows.append(("STEP", cell.name, str(state), bits, after[state][number]))
    return rows


def udp_table(text):
    return {(match[1].replace(" ", ""), match[2]): match[3]
            for match in map(ROW.match, text.splitlines()) if match}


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
    """Mismatches of the Verilog text model against the literal table."""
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


def test_reference_names_every_gate():
    assert sorted(REFERENCE) == sorted([*GATES, "inv"])


@pytest.mark.parametrize("topology", ["proposed", "static"])
@pytest.mark.parametrize("gate", list(GATES))
def test_python_model_matches_reference(gate, topology):
    cell = threshold_gate(gate, topology)
    pins, after = reference(cell)
    values = [tuple(int(bit) for bit in bits) for bits in vectors(len(pins))]
    assert "".join(str(cell.next_z(v, 0)) for v in values) == after[0]
    assert "".join(str(cell.next_z(v, 1)) for v in values) == after[1]
    assert "".join("1" if cell.sets(v) else "0" for v in values) == after[0]
    assert "".join("0" if cell.clears(v) else "1" for v in values) == after[1]


def test_inverter_matches_reference():
    cell = next(cell for cell in CELLS if cell.kind == "inverter")
    _, after = reference(cell)
    assert "".join(str(cell.next_z((value,), 0)) for value in (0, 1)) == after[0]


@pytest.mark.parametrize("gate", list(GATES))
def test_udp_rows_match_reference(gate):
    cell = threshold_gate(gate, "proposed")
    pins, after = reference(cell)
    table = udp_table(verilog.udp(cell))
    assert len(table) == 3 ** (len(pins) + 1)
    for number, bits in enumerate(vectors(len(pins))):
        holds = after[0][number] == "0" and after[1][number] == "1"
        for state in (0, 1):
            want = "-" if holds else after[state][number]
            assert table[(bits, str(state))] == want, f"{gate} {bits} from Z={state}"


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



def test_written_unit_weight_names_the_same_gate():
    cell = threshold_gate("th23w2", "proposed")
    explicit = type(cell)("fc_odd_1", "threshold", cell.inputs, ("Z",), cell.threshold, {"A": 2, "B": 1})
    assert verilog.gate_name(explicit) == "th23w2"
