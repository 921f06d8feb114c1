"""The ngspice runner refuses what it can't trust and reads what ngspice prints."""

import math

import pytest

from flightcells import ngspice

ONE_THREAD = ".options num_threads=1\n"
RC = """* RC step, R 1k, C 1p
.options num_threads=1
VIN in 0 PWL(0 0 1n 0 1.001n 1)
R1 in out 1k
C1 out 0 1p
.tran 1p 5n
.meas tran t50 when v(out)=0.5 rise=1
.end
"""


@pytest.fixture
def fake_kit(tmp_path, monkeypatch):
    """A kit with an empty .spiceinit, and a bin folder first on PATH for a stand-in ngspice."""
    init = tmp_path / "kit" / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    init.parent.mkdir(parents=True)
    init.write_text("* empty\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    folder = tmp_path / "bin"
    folder.mkdir()
    monkeypatch.setenv("PATH", str(folder))
    return folder


def stand_in(folder, script):
    path = folder / "ngspice"
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(0o755)


# deck and set-up

@pytest.mark.parametrize("options", [
    "",
    ".options num_threads=2\n",
    ".options num_threads=10\n",
    ".options num_threads=1.5\n",
    "* .options num_threads=1\n",
    ".options num_threads=1\n.options num_threads=4\n",
])
def test_deck_without_one_thread_fails(tmp_path, options):
    with pytest.raises(ngspice.SpiceError, match="num_threads=1"):
        ngspice.run(tmp_path / "run", "* deck\n" + options + ".end\n")


def test_missing_ngspice_fails(fake_kit, tmp_path):
    with pytest.raises(ngspice.SpiceError, match="not on PATH"):
        ngspice.run(tmp_path / "run", "* deck\n" + ONE_THREAD + ".end\n")


def test_missing_kit_fails(fake_kit, tmp_path, monkeypatch):
    stand_in(fake_kit, "exit 0\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(ngspice.SpiceError, match="no ngspice set-up"):
        ngspice.run(tmp_path / "run", "* deck\n" + ONE_THREAD + ".end\n")


def test_non_zero_exit_fails(fake_kit, tmp_path):
    stand_in(fake_kit, "echo 'tz = 1e-10'\nexit 1\n")
    with pytest.raises(ngspice.SpiceError, match="exited with 1"):
        ngspice.run(tmp_path / "run", "* deck\n" + ONE_THREAD + ".end\n")
    assert "tz = 1e-10" in (tmp_path / "run" / ngspice.LOG).read_text()


@pytest.mark.parametrize("line", ["Error on line 3 :", "Timestep too small; time = 1e-9",
                                  "Error: no such vector v(x)", "ngspice.cir: simulation(s) aborted"])
def test_fatal_line_fails(fake_kit, tmp_path, line):
    stand_in(fake_kit, f"echo 'tz = 1e-10'\necho '{line}'\nexit 0\n")
    with pytest.raises(ngspice.SpiceError):
        ngspice.run(tmp_path / "run", "* deck\n" + ONE_THREAD + ".end\n")


def test_clean_run_returns_output(fake_kit, tmp_path):
    stand_in(fake_kit, "echo \"threads $OMP_NUM_THREADS\"\necho 'tz = 1e-10'\n")
    output = ngspice.run(tmp_path / "run", "* deck\n" + ONE_THREAD + ".end\n")
    assert "threads 1" in output
    assert ngspice.figures(output, ["tz"]) == {"tz": 1e-10}
    assert (tmp_path / "run" / ".spiceinit").is_file()
    assert (tmp_path / "run" / ngspice.DECK).read_text().startswith("* deck")


# figures

def test_missing_figure_fails():
    with pytest.raises(ngspice.SpiceError, match="no figure for tx"):
        ngspice.figures("tz = 1.5e-10\n", ["tz", "tx"])


def test_failed_measurement_fails():
    with pytest.raises(ngspice.SpiceError, match="no figure for tz"):
        ngspice.figures("tz = failed\n", ["tz"])


def test_figure_with_trailing_text_parses():
    output = ("tdelay              =  1.500000e-10 targ=  2.000000e-09 trig=  1.850000e-09\n"
              "tz                  =  -3.25e-11\n")
    assert ngspice.figures(output, ["tdelay", "TZ"]) == {"tdelay": 1.5e-10, "TZ": -3.25e-11}


def test_figure_glued_to_text_is_not_read():
    with pytest.raises(ngspice.SpiceError):
        ngspice.figures("tz = 1.5e-10ps\n", ["tz"])


# waveforms

def test_waveform_reads_columns(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(z)\n 0.0 1.2\n 1e-12 1.1\n\n")
    assert ngspice.waveform(path) == {"time": [0.0, 1e-12], "v(z)": [1.2, 1.1]}


@pytest.mark.parametrize("text", [
    "",
    "\n0 1\n1e-12 1\n",
    "time v(z)\n0 1.2\n",
    "time v(z)\n0 1.2\n1e-12\n",
    "time v(z)\n0 1.2\n1e-12 1.1\n2e-12 1.0 0.9\n",
    "time v(z)\n0 1.2\n1e-12 1.1e-\n",
    "time v(z)\n0 1.2\n1e-12 nan\n",
    "time v(z)\n0 1.2\n1e-12 inf\n",
])
def test_garbled_waveform_fails(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(ngspice.SpiceError):
        ngspice.waveform(path)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(ngspice.SpiceError, match="can't read"):
        ngspice.waveform(tmp_path / "wave.txt")


# side by side

def test_parallel_returns_spice_errors_and_raises_others():
    def failing():
        raise ngspice.SpiceError("no figure")

    results = ngspice.parallel({"good": lambda: 1, "bad": failing}, 2)
    assert results["good"] == 1 and isinstance(results["bad"], ngspice.SpiceError)
    with pytest.raises(ZeroDivisionError):
        ngspice.parallel({"crash": lambda: 1 / 0}, 1)


# a real run

def test_rc_step_in_ngspice(tmp_path):
    """The 50% point of an RC step is RC ln 2 = 0.693 ns after the step."""
    output = ngspice.run(tmp_path / "rc", RC)
    delay = ngspice.figures(output, ["t50"])["t50"] - 1.0005e-9
    assert delay == pytest.approx(1e3 * 1e-12 * math.log(2), rel=0.05)


@pytest.mark.parametrize("second", ["2.5e-10", "3e-10"])
def test_figure_printed_twice(second):
    output = f"tz = 2.5e-10\ntz = {second}\n"
    if second == "2.5e-10":
        assert ngspice.figures(output, ["tz"]) == {"tz": 2.5e-10}
    else:
        with pytest.raises(ngspice.SpiceError, match="printed tz twice"):
            ngspice.figures(output, ["tz"])


def test_netlist_lines_join_continuations(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt cell A\n+ Z VDD VSS\nX0 Z A VSS VSS sg13_lv_nmos\n+ w=0.74u l=0.13u\n.ends\n")
    assert ngspice.netlist_lines(path) == [
        ".subckt cell A  Z VDD VSS", "X0 Z A VSS VSS sg13_lv_nmos  w=0.74u l=0.13u", ".ends"]


def test_netlist_lines_unreadable_fail(tmp_path):
    with pytest.raises(ngspice.SpiceError, match="can't read the netlist"):
        ngspice.netlist_lines(tmp_path / "none.spice")
    path = tmp_path / "latin.spice"
    path.write_bytes(b"* \xff\n")
    with pytest.raises(ngspice.SpiceError, match="can't read the netlist"):
        ngspice.netlist_lines(path)
