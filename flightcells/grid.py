"""Characterisation grid, corners and the stated point of the datasheets."""

import tomllib
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "flightcells.limits.toml"

# input transition (20% to 80%) and output load, within the kit's own index ranges
TRANSITIONS_NS = (0.0186, 0.174, 0.6408, 1.263, 2.5074)
LOADS_PF = (0.001, 0.0234, 0.0648, 0.18, 0.3)

# a grid point that the kit's tables hold too, for the datasheets, the
# Verilog delays and the comparison with the kit
STATED_TRANSITION_NS = 0.174
STATED_LOAD_PF = 0.0234

# a linear ramp runs 0 to 100% in the transition over this share of the swing
RAMP_SHARE = 0.6


class BenchCorner(NamedTuple):
    section: str            # of the kit's cornerMOSlv.lib
    vdd: float
    temp: float


# corners of the spec benches, beside the Liberty corners of the locked file
BENCH_CORNERS = {
    "tt": BenchCorner("mos_tt", 1.20, 25),
    "ss": BenchCorner("mos_ss", 1.08, 125),
    "fs": BenchCorner("mos_fs", 1.08, 125),
    "sf_m40": BenchCorner("mos_sf", 1.08, -40),
    "sf_125": BenchCorner("mos_sf", 1.08, 125),
}


class GridError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    lib: str                # committed Liberty, relative to the project

    @property
    def library_name(self):
        return Path(self.lib).stem


def corners(path=LIMITS):
    """The corners of the locked specification, in its order."""
    try:
        data = tomllib.loads(Path(path).read_text(encoding="utf-8"))
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise GridError(f"can't read the corners from {path}: {error}") from None
    found = []
    for number, entry in enumerate(data.get("corner", []), 1):
        try:
            libs = entry["lib"]
            if not isinstance(libs, list) or len(libs) != 1:
                raise GridError(f"{path}: corner {number} names {libs!r}, not one Liberty file")
            found.append(Corner(str(entry["name"]), str(entry["process"]), float(entry["vdd"]),
                                float(entry["temp"]), libs[0]))
        except (KeyError, TypeError, ValueError) as error:
            raise GridError(f"{path}: corner {number} lacks or garbles {error}") from None
    if not found:
        raise GridError(f"{path} names no corner")
    return found


def corner(name, path=LIMITS):
    for item in corners(path):
        if item.name == name:
            return item
    raise GridError(f"no corner named {name!r} in {path}")


@dataclass(frozen=True)
class SignoffCorner:
    """The corner that `signoff` runs a bench command at, from its SIGNOFF_* variables."""
    name: str
    process: str
    vdd: float
    temp: float
    header: Path            # the models, .temp and vdd of the corner, for the bench's decks

    @property
    def bench(self):
        return BenchCorner(f"mos_{self.process}", self.vdd, self.temp)


PROCESSES = ("tt", "ss", "ff", "sf", "fs")


def signoff_corner(environ):
    """The corner of a bench command; a missing or garbled variable raises GridError."""
    missing = [key for key in ("CORNER", "PROCESS", "VDD", "TEMP", "HEADER") if not environ.get(f"SIGNOFF_{key}")]
    if missing:
        raise GridError(f"not run by signoff: SIGNOFF_{', SIGNOFF_'.join(missing)} unset")
    process = environ["SIGNOFF_PROCESS"]
    if process not in PROCESSES:
        raise GridError(f"SIGNOFF_PROCESS is {process!r}, not one of {', '.join(PROCESSES)}")
    try:
        vdd, temp = float(environ["SIGNOFF_VDD"]), float(environ["SIGNOFF_TEMP"])
    except ValueError:
        raise GridError(f"SIGNOFF_VDD {environ['SIGNOFF_VDD']!r} or SIGNOFF_TEMP {environ['SIGNOFF_TEMP']!r} "
                        "is not a number") from None
    if not 0 < vdd < 2:
        raise GridError(f"SIGNOFF_VDD is {vdd} V, outside the 1.2 V devices' range")
    header = Path(environ["SIGNOFF_HEADER"])
    if not header.is_file():
        raise GridError(f"the corner's header {header} is missing")
    return SignoffCorner(environ["SIGNOFF_CORNER"], process, vdd, temp, header)
