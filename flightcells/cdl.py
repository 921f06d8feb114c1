"""Reads the hand-written CDL schematics: port order and device sizes.

The layout scripts take every device's width and length from here, so the
schematic is the one place that holds a size.
"""

import re
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCALE = {"u": 1.0, "n": 1e-3, "": 1e6}


class CdlError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    w: float
    l: float


def _length(text, where):
    match = re.fullmatch(r"([0-9.]+(?:e-?\d+)?)(u|n)?", text.strip().lower())
    if not match:
        raise CdlError(f"{where}: can't read the length {text!r}")
    return round(float(match.group(1)) * SCALE[match.group(2) or ""], 4)


def _lines(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CdlError(f"can't read {path}: {error}") from None
    return re.sub(r"\n\+", " ", text).splitlines()


def subckt(path, name):
    """Ports and devices of one .subckt."""
    ports, devices, inside = None, {}, False
    for line in _lines(path):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == name
            if inside:
                ports = [w for w in words[2:] if "=" not in w]
            continue
        if head == ".ends":
            if inside:
                break
            continue
        if not inside:
            continue
        if head[0] != "m" or len(words) < 6:
            raise CdlError(f"{path}: can't read the device line {line.strip()!r}")
        params = dict(w.lower().split("=", 1) for w in words[6:] if "=" in w)
        if "w" not in params or "l" not in params:
            raise CdlError(f"{path}: device {words[0]} has no w or l")
        where = f"{path}: {words[0]}"
        devices[words[0]] = Device(words[0], words[1], words[2], words[3], words[4], words[5],
                                   _length(params["w"], where), _length(params["l"], where))
    if ports is None:
        raise CdlError(f"{path} has no .subckt {name}")
    return ports, devices


def devices(name, folder=None):
    return subckt(Path(folder or ROOT / "cdl") / f"{name}.cdl", name)[1]
