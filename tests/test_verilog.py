import itertools
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from flightcells import verilog
from flightcells.liberty_read import Library, LibertyError
from flightcells.library import CELLS, GATES, threshold_gate

ROOT = Path(__file__).resolve().parent.parent
COMMITTED = ROOT / "verilog" / "flightcells.v"
LIBERTY = Path(__file__).parent / "cases" / "liberty"
TYPICAL = LIBERTY / "flightcells_typ_1p20V_25C.lib"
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


def simulate(model, cells, folder, flags=()):
    """Mismatches of the Verilog text model against the literal table."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise SimulationError("iverilog or vvp is not on PATH")
    (folder / "model.v").write_text(model)
    (folder / "bench.v").write_text(bench(cells))
    compiled = subprocess.run(
        ["iverilog", *flags, "-o", str(folder / "bench.vvp"), str(folder / "model.v"), str(folder / "bench.v")],
        capture_output=True, text=True)
    if compiled.returncode != 0 or compiled.stderr.strip():
        raise SimulationError(f"iverilog failed:\n{compiled.stderr}")
    run = subprocess.run(["vvp", "-n", str(folder / "bench.vvp")], capture_output=True, text=True)
    if run.returncode != 0 or run.stderr.strip():
        raise SimulationError(f"vvp failed:\n{run.stderr}")
    return compare(parse(run.stdout), cells)


def typical_case(path=TYPICAL):
    return verilog.delays(Library(path))


def variant(tmp_path, old, new):
    """The typical case with the first old replaced by new."""
    text = TYPICAL.read_text()
    assert old in text, f"{old!r} is not in the case"
    path = tmp_path / "variant.lib"
    path.write_text(text.replace(old, new, 1))
    return path


def specify_block(text, name):
    module = text[text.index(f"module {name} "):]
    module = module[:module.index("endmodule")]
    if "specify" not in module:
        return None
    return [line.strip() for line in module[module.index("    specify"):].splitlines()[1:]]


def test_committed_file_is_current():
    written = verilog.library(delays=verilog.delays(Library(verilog.typical_liberty())))
    assert COMMITTED.read_text() == written, "verilog/flightcells.v is stale, run make verilog"


def test_committed_file_has_every_arc():
    text = COMMITTED.read_text()
    for cell in MODELLED:
        lines = specify_block(text, cell.name)
        assert lines is not None, f"{cell.name} has no specify block"
        assert [line.split(")")[0] for line in lines[:-1]] == [f"({pin} => Z" for pin in cell.inputs]
        assert lines[-1] == "endspecify"


def test_header_and_ports():
    text = verilog.library(delays=typical_case())
    assert text.splitlines()[0] == verilog.HEADER
    assert text.splitlines()[1] == "`timescale 1ns/1ps"
    assert "initial" not in text
    assert text.count("primitive fc_th22_udp") == 1
    assert "module fc_th22_1 (A, B, Z);" in text
    assert "module fc_fill_1 ();" in text and "module fc_tap_1 ();" in text
    logic = sum(1 for cell in CELLS if cell.kind in ("threshold", "inverter"))
    assert logic == 7
    assert text.count("    specify\n") == logic and text.count("    endspecify\n") == logic
    assert specify_block(text, "fc_inv_1") == ["(A => Z) = (0.0412, 0.0297);", "endspecify"]
    assert specify_block(text, "fc_th22_1") == ["(A => Z) = (0.1123, 0.0954);",
                                                "(B => Z) = (0.1187, 0.1011);", "endspecify"]
    assert specify_block(text, "fcs_th22_1") == ["(A => Z) = (0.0846, 0.0771);",
                                                 "(B => Z) = (0.0869, 0.0798);", "endspecify"]
    for name in ("fc_tap_1", "fc_fill_1", "fc_fill_2", "fc_fill_4"):
        assert specify_block(text, name) is None


def test_library_without_delays_has_no_specify():
    assert "specify" not in verilog.library()


# specify delays from the typical Liberty

def test_rise_from_cell_rise_and_fall_from_cell_fall():
    # the case's transitions differ from its delays, and rise from fall
    assert typical_case()["fc_inv_1"] == [("A", "Z", pytest.approx(0.0412), pytest.approx(0.0297))]


def test_rise_and_fall_follow_their_tables_when_swapped(tmp_path):
    # fall above rise: the inverter's tables trade names
    text = TYPICAL.read_text()
    start, end = text.index("cell (fc_inv_1)"), text.index("cell (fc_th22_1)")
    inverter = text[start:end].replace("cell_rise", "swap").replace("cell_fall", "cell_rise").replace("swap", "cell_fall")
    path = tmp_path / "swapped.lib"
    path.write_text(text[:start] + inverter + text[end:])
    assert typical_case(path)["fc_inv_1"] == [("A", "Z", pytest.approx(0.0297), pytest.approx(0.0412))]


def test_each_related_pin_has_its_own_delays():
    found = typical_case()
    assert found["fc_th22_1"] == [("A", "Z", pytest.approx(0.1123), pytest.approx(0.0954)),
                                  ("B", "Z", pytest.approx(0.1187), pytest.approx(0.1011))]
    assert found["fcs_th22_1"] == [("A", "Z", pytest.approx(0.0846), pytest.approx(0.0771)),
                                   ("B", "Z", pytest.approx(0.0869), pytest.approx(0.0798))]


def test_delays_between_grid_points():
    inverter = next(cell for cell in CELLS if cell.name == "fc_inv_1")
    arcs = verilog.delays(Library(LIBERTY / "between.lib"), [inverter])
    assert arcs["fc_inv_1"] == [("A", "Z", pytest.approx(0.073279), pytest.approx(0.051029))]
    assert specify_block(verilog.library([inverter], arcs), "fc_inv_1")[0] == "(A => Z) = (0.0733, 0.0510);"


def test_stated_point_outside_the_table_fails(tmp_path):
    # every table's load index moves above the stated load
    path = tmp_path / "above.lib"
    path.write_text(TYPICAL.read_text().replace('index_2 ("0.001, 0.0234, 0.0648");', 'index_2 ("0.03, 0.05, 0.0648");'))
    with pytest.raises(LibertyError, match="load 0.0234 pF is outside the table's grid 0.03 to 0.0648"):
        typical_case(path)


def test_missing_cell_fails(tmp_path):
    path = variant(tmp_path, "cell (fc_th22_1)", "cell (fc_th22_2)")
    with pytest.raises(LibertyError, match="has no cell fc_th22_1"):
        typical_case(path)


def test_missing_arc_fails(tmp_path):
    path = variant(tmp_path, 'when : "!A";\n        sdf_cond : "!A";\n        cell_fall', 'when : "!A";\n        sdf_cond : "!A";\n        cell_other')
    with pytest.raises(LibertyError, match="no cell_fall table from B to Z"):
        typical_case(path)


def test_arc_from_a_pin_that_is_no_input_fails(tmp_path):
    path = variant(tmp_path, 'related_pin : "A";\n        timing_sense : negative_unate;', 'related_pin : "C";\n        timing_sense : negative_unate;')
    with pytest.raises(LibertyError, match="fc_inv_1 has an arc from C, which is not one of its inputs"):
        typical_case(path)


def test_garbled_table_fails(tmp_path):
    path = variant(tmp_path, '"0.10030, 0.11230, 0.12430"', '"0.10030, 0.11230"')
    with pytest.raises(LibertyError, match="values row 2 holds 2 numbers"):
        typical_case(path)


def test_negative_delay_fails(tmp_path):
    path = variant(tmp_path, '"0.02920, 0.04120, 0.05320"', '"0.02920, -0.04120, 0.05320"')
    with pytest.raises(LibertyError, match="cell_rise from A to Z is -0.0412 ns at the stated point"):
        typical_case(path)


def test_delays_missing_for_a_cell_fail():
    found = typical_case()
    del found["fcs_th22_1"]
    with pytest.raises(ValueError, match="fcs_th22_1: no specify delays given"):
        verilog.library(delays=found)


def test_generator_without_liberty_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(verilog, "typical_liberty", lambda: tmp_path / "none.lib")
    with pytest.raises(SystemExit, match="no Verilog written: can't read the Liberty file"):
        verilog.main([str(tmp_path / "out.v")])
    assert not (tmp_path / "out.v").exists()


def test_generator_writes_the_delays(tmp_path, monkeypatch):
    monkeypatch.setattr(verilog, "typical_liberty", lambda: TYPICAL)
    verilog.main([str(tmp_path / "out.v")])
    assert (tmp_path / "out.v").read_text() == verilog.library(delays=typical_case())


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


def test_library_with_delays_matches_reference(tmp_path):
    # delays of a tenth of a step, with the specify paths in force
    model = verilog.library(delays=typical_case())
    assert simulate(model, MODELLED, tmp_path, flags=("-gspecify",)) == []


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


def th23_with_second_a_arc(tmp_path, stated, before):
    """The typical case with a second A timing group of fc_th23_1, when B&!C, whose cell_rise at the
    stated point is `stated` ns, placed before or after the first."""
    text = TYPICAL.read_text()
    cell = text.index("cell (fc_th23_1)")
    start = text.index("      timing () {\n        related_pin : \"A\";", cell)
    end = text.index("      }\n", text.index("rise_transition", start)) + len("      }\n")
    end = text.index("      }\n", end) + len("      }\n")
    group = text[start:end]
    assert group.count('"!B&C"') == 2 and group.count("0.10920") == 1
    other = group.replace('"!B&C"', '"B&!C"').replace("0.10920", f"{stated:.5f}")
    both = other + group if before else group + other
    path = tmp_path / "second.lib"
    path.write_text(text[:start] + both + text[end:])
    return path


@pytest.mark.parametrize("before", [False, True])
@pytest.mark.parametrize("stated", [0.15, 0.05])
def test_the_greatest_of_a_pins_side_state_arcs_is_its_delay(tmp_path, stated, before):
    found = dict((related, rise) for related, _, rise, _ in typical_case(th23_with_second_a_arc(
        tmp_path, stated, before))["fc_th23_1"])
    assert found["A"] == pytest.approx(max(stated, 0.1092))
