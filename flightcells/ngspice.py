"""The project's one way to run ngspice: batch mode, one thread, one folder a run.

Each run writes its deck into a folder of its own with the kit's .spiceinit
beside it, runs ngspice there and keeps the log. A run that ngspice refuses,
a deck without num_threads=1 and a figure that the output lacks all raise
SpiceError, so a failed simulation never reads as a number.
"""

import concurrent.futures
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

KIT = "ihp-sg13g2"
DECK = "deck.cir"
LOG = "ngspice.log"

# ngspice 45 starts two OpenMP threads whatever OMP_NUM_THREADS says
ONE_THREAD = re.compile(r"^\s*\.options\b[^\n]*\bnum_threads\s*=\s*1(?![\w.])", re.I | re.M)
THREADS = re.compile(r"\bnum_threads\s*=\s*([^\s,]*)", re.I)

# lines after which no figure of the run can be trusted
FATAL = re.compile(r"^\s*(?:Error on line|Fatal error|.*could not find a valid modelname"
                   r"|.*Timestep too small|.*simulation\(s\) aborted|.*no such vector)", re.I | re.M)
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")


class SpiceError(RuntimeError):
    pass


def spiceinit(pdk_root=None):
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set, so the kit's ngspice models can't be found")
    path = Path(root) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise SpiceError(f"no ngspice set-up of the kit at {path}")
    return path


def workers():
    """Runs at a time: one a core that this process may use."""
    return max(1, len(os.sched_getaffinity(0)))


def run(folder, deck):
    """Runs one deck in its own folder and returns ngspice's standard output."""
    if not ONE_THREAD.search(deck) or any(count != "1" for count in THREADS.findall(deck)):
        raise SpiceError("the deck does not set .options num_threads=1")
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(spiceinit(), folder / ".spiceinit")
    (folder / DECK).write_text(deck)
    env = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", DECK], cwd=folder, env=env, capture_output=True, text=True)
    (folder / LOG).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SpiceError(f"ngspice exited with {result.returncode} in {folder}")
    fatal = FATAL.search(result.stdout + "\n" + result.stderr)
    if fatal:
        raise SpiceError(f"ngspice in {folder}: {fatal.group(0).strip()}")
    return result.stdout


def netlist_lines(path):
    """Lines of a SPICE file with + continuations joined; an unreadable file is a SpiceError."""
    try:
        text = Path(path).read_bytes().decode("utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise SpiceError(f"can't read the netlist {path}: {error}") from None
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def figures(output, names):
    """Named figures printed as 'name = number'; a missing one is an error."""
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            name, value = match.group(1).lower(), float(match.group(2))
            if found.get(name, value) != value:
                raise SpiceError(f"ngspice printed {name} twice, as {found[name]} and {value}")
            found[name] = value
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise SpiceError("ngspice printed no figure for " + ", ".join(missing))
    return {name: found[name.lower()] for name in names}


def waveform(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        rows = Path(path).read_text().splitlines()
    except OSError as error:
        raise SpiceError(f"can't read the waveform {path}: {error}") from None
    header = rows[0].split() if rows else []
    if not header:
        raise SpiceError(f"waveform {path} has no names in its first line")
    columns = {key: [] for key in header}
    for number, row in enumerate(rows[1:], 2):
        words = row.split()
        if not words:
            continue
        if len(words) != len(header):
            raise SpiceError(f"{path}:{number}: {len(words)} values under {len(header)} names")
        try:
            numbers = [float(word) for word in words]
        except ValueError:
            numbers = []
        if len(numbers) != len(words) or not all(math.isfinite(value) for value in numbers):
            raise SpiceError(f"{path}:{number}: can't read {row.strip()!r}")
        for key, value in zip(header, numbers):
            columns[key].append(value)
    if len(columns[header[0]]) < 2:
        raise SpiceError(f"waveform {path} holds fewer than two samples")
    return columns


def parallel(tasks, count=None):
    """Runs callables side by side; a SpiceError is returned in place of its result."""
    with concurrent.futures.ThreadPoolExecutor(count or workers()) as pool:
        futures = {key: pool.submit(task) for key, task in tasks.items()}
    results = {}
    for key, future in futures.items():
        try:
            results[key] = future.result()
        except SpiceError as error:
            results[key] = error
    return results
