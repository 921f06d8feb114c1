"""Reads the CDL schematics: port order, pin directions and device sizes.

The schematics are written as schematics and never derived from the layout.
The layout scripts take every device's width and length from here and the LEF
takes every pin's direction from the *.PININFO line, so the schematic is the
one place that holds either.
"""

import re
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCALE = {"u": 1.0, "n": 1e-3, "": 1e6}
MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
DIRECTIONS = ("I", "O", "B")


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


@dataclass(frozen=True)
class Subckt:
    name: str
    ports: list
    devices: dict
    directions: dict    # port -> I, O or B; None without a *.PININFO line


def _length(text, where):
    match = re.fullmatch(r"((?:\d+(?:\.\d*)?|\.\d+)(?:e[-+]?\d+)?)(u|n)?", text.strip().lower())
    if not match:
        raise CdlError(f"{where}: can't read the length {text!r}")
    value = round(float(match.group(1)) * SCALE[match.group(2) or ""], 4)
    if value <= 0:
        raise CdlError(f"{where}: the length {text!r} is not positive")
    return value


def _lines(path):
    """Numbered lines with their + continuations joined on."""
    try:
        text = Path(path).read_bytes().decode("utf-8")
    except OSError as error:
        raise CdlError(f"can't read {path}: {error}") from None
    except UnicodeDecodeError as error:
        raise CdlError(f"{path} is not UTF-8 text (byte {error.start})") from None
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and lines:
            lines[-1][1] += " " + line[1:]
        else:
            lines.append([number, line])
    return lines


def _blocks(path):
    """Every .subckt of a file: name -> (ports and parameters, numbered body lines)."""
    blocks, current, seen = {}, None, set()
    for number, line in _lines(path):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        where = f"{path}:{number}"
        if head == ".subckt":
            if current is not None:
                raise CdlError(f"{where}: .SUBCKT inside .SUBCKT {current[0]}, which has no .ENDS before it")
            if len(words) < 2:
                raise CdlError(f"{where}: .SUBCKT without a name")
            if words[1].lower() in seen:
                raise CdlError(f"{where}: a second .SUBCKT {words[1]}")
            seen.add(words[1].lower())
            current = (words[1], words[2:], [])
        elif head == ".ends":
            if current is None:
                raise CdlError(f"{where}: .ENDS without a .SUBCKT")
            if len(words) > 1 and words[1] != current[0]:
                raise CdlError(f"{where}: .ENDS {words[1]} closes .SUBCKT {current[0]}")
            blocks[current[0]] = current[1:]
            current = None
        elif current is not None:
            current[2].append((where, words))
        elif head == "*.pininfo":
            raise CdlError(f"{where}: *.PININFO outside a .SUBCKT")
    if current is not None:
        raise CdlError(f"{path}: .SUBCKT {current[0]} has no .ENDS")
    return blocks


def _directions(words, ports, name, where):
    directions = {}
    for word in words:
        pin, colon, letter = word.rpartition(":")
        if not colon or not pin:
            raise CdlError(f"{where}: can't read the *.PININFO entry {word!r}")
        if letter not in DIRECTIONS:
            raise CdlError(f"{where}: unknown direction {letter!r} of pin {pin} in *.PININFO (I, O or B)")
        if pin in directions:
            raise CdlError(f"{where}: *.PININFO lists {pin} twice")
        if pin not in ports:
            raise CdlError(f"{where}: *.PININFO names {pin}, which is not a port of .SUBCKT {name}")
        directions[pin] = letter
    missing = [port for port in ports if port not in directions]
    if missing:
        raise CdlError(f"{where}: *.PININFO gives no direction for {' '.join(missing)}")
    return directions


def _device(words, where):
    if words[0][0].lower() != "m" or len(words) < 6:
        raise CdlError(f"{where}: can't read the device line {' '.join(words)!r}")
    name, drain, gate, source, bulk, model = words[:6]
    if model not in MODELS:
        raise CdlError(f"{where}: {name} uses the unknown model {model} (known: {', '.join(MODELS)})")
    params = {}
    for word in words[6:]:
        key, equals, value = word.partition("=")
        key = key.lower()
        if not equals or not key or not value:
            raise CdlError(f"{where}: can't read {word!r} on device {name}")
        if key in params:
            raise CdlError(f"{where}: device {name} gives {key}= twice")
        if key not in ("w", "l"):
            raise CdlError(f"{where}: device {name} has the parameter {key}=, and only w and l are read")
        params[key] = value
    if "w" not in params or "l" not in params:
        raise CdlError(f"{where}: device {name} has no w or l")
    where = f"{where}: {name}"
    return Device(name, drain, gate, source, bulk, model,
                  _length(params["w"], where), _length(params["l"], where))


def read(path, name):
    """The named .subckt of a CDL file, checked."""
    blocks = _blocks(path)
    if name not in blocks:
        raise CdlError(f"{path} has no .subckt {name}")
    header, body = blocks[name]
    ports = [word for word in header if "=" not in word]
    repeated = sorted({port for port in ports if ports.count(port) > 1})
    if repeated:
        raise CdlError(f"{path}: .SUBCKT {name} lists the port {' '.join(repeated)} twice")

    devices, directions, seen = {}, None, set()
    for where, words in body:
        if words[0].upper() == "*.PININFO":
            if directions is not None:
                raise CdlError(f"{where}: a second *.PININFO in .SUBCKT {name}")
            directions = _directions(words[1:], ports, name, where)
            continue
        if words[0].startswith("*"):
            continue
        device = _device(words, where)
        if device.name.lower() in seen:
            raise CdlError(f"{where}: a second device named {device.name} in .SUBCKT {name}")
        seen.add(device.name.lower())
        devices[device.name] = device
    return Subckt(name, ports, devices, directions)


def subckt(path, name):
    """Ports and devices of one .subckt."""
    found = read(path, name)
    return found.ports, found.devices


def pininfo(path, name):
    """Direction letter (I, O or B) of every port of one .subckt, from its *.PININFO line."""
    found = read(path, name)
    if found.directions is None:
        raise CdlError(f"{path}: .SUBCKT {name} has no *.PININFO line")
    return found.directions


class Devices(dict):
    """Devices of one schematic by name; a name it lacks is a CdlError."""

    def __init__(self, path, found):
        super().__init__(found)
        self.path = path

    def __missing__(self, name):
        raise CdlError(f"{self.path} has no device {name}")


def devices(name, folder=None):
    path = Path(folder or ROOT / "cdl") / f"{name}.cdl"
    return Devices(path, subckt(path, name)[1])
