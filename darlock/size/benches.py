import shutil
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from darlock import schematic
from darlock import spice as ngspice
from darlock import tools
from darlock.inductor import spice as inductor_spice
from darlock.size import SizeError

LIMITS = Path(__file__).resolve().parents[2] / "signoff" / "ilfd2.limits.toml"
TIMEOUT_S = 600


# CORNERS

@dataclass(frozen=True)
class Corner:
    name: str
    mos: str
    hbt: str
    res: str
    cap: str
    vdd: float
    temp: float


# The range's frequency extremes. Each takes a corner of the specification and the resistor
# corner and temperature of the opposite one: a lower rppd lowers 2fo, and the HBTs' capacitance
# grows with temperature.
EXTREMES = {"slow_hot": ("slow_cold", "fast_hot"), "fast_cold": ("fast_hot", "slow_cold")}


def corners(names, path=None):
    """The named corners of the specification, or its range's extremes, with the kit's library
    sections."""
    path = LIMITS if path is None else path
    try:
        limits = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise SizeError(f"{path}: no such limits file") from None
    except tomllib.TOMLDecodeError as error:
        raise SizeError(f"{path}: not TOML ({error})") from None
    known = {}
    for entry in limits.get("corner", []):
        try:
            known[entry["name"]] = Corner(
                entry["name"], f"mos_{entry['process']}", f"hbt_{entry.get('hbt', 'typ')}",
                f"res_{entry.get('res', 'typ')}", f"cap_{entry.get('cap', 'typ')}",
                float(entry["vdd"]), float(entry["temp"]))
        except (KeyError, TypeError, ValueError) as error:
            raise SizeError(f"{path}: corner {entry!r} is incomplete ({error})") from None
    if not known:
        raise SizeError(f"{path}: no corners")
    for name, (base, opposite) in EXTREMES.items():
        if base in known and opposite in known and name not in known:
            known[name] = replace(known[base], name=name, res=known[opposite].res, temp=known[opposite].temp)
    unknown = [name for name in names if name not in known]
    if unknown:
        raise SizeError(f"unknown corner {', '.join(unknown)}: the specification has {', '.join(known)}")
    return [known[name] for name in names]


def at_temperature(corner, temp):
    """The corner at another temperature, for a calibration made there."""
    return replace(corner, name=f"{corner.name}_at_{temp:g}C", temp=float(temp))


# RUN FOLDERS

def prepare(folder, design, inductor):
    """A run folder with the kit's .spiceinit, the core's subcircuit and the tank model."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    ngspice.prepare(folder)
    (folder / "ilfd2_core.spice").write_text(schematic.subcircuit(design))
    (folder / "inductor3.spice").write_text(inductor_spice.subcircuit(inductor, "darlock size ilfd"))
    return folder


def render(template, **values):
    return tools.templates().get_template(template).render(**values)


def run(deck, folder, name="bench"):
    try:
        return ngspice.run(deck, folder, name, TIMEOUT_S)
    except ngspice.SpiceError as error:
        raise SizeError(str(error)) from None


def wave(raw, name):
    try:
        return np.asarray(ngspice.trace(raw, name), dtype=float)
    except ngspice.SpiceError as error:
        raise SizeError(str(error)) from None


# BAND CODES

def cal_levels(code, vdd, bits):
    if not 0 <= code < 2 ** bits:
        raise SizeError(f"band code {code} is outside the {bits} bits")
    return [vdd if code >> bit & 1 else 0 for bit in range(bits)]
