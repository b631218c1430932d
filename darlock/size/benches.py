import re
import shutil
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from darlock import kit, schematic, sense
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


def crossing(path=None):
    """The point where Minj needs its highest gate: slow_cold with fast_hot's low rppd, so that
    IREF runs high and Rs low (review R33)."""
    cold, hot = corners(["slow_cold", "fast_hot"], path)
    return replace(cold, name="slow_cold_res_bcs", res=hot.res)


def at_temperature(corner, temp):
    """The corner at another temperature, for a calibration made there."""
    return replace(corner, name=f"{corner.name}_at_{temp:g}C", temp=float(temp))


# RUN FOLDERS

def prepare(folder, design, inductor, shift=None):
    """A run folder with the kit's .spiceinit, the subcircuits of the core and its sense cell and
    the tank model. shift moves Minj's length and threshold (schematic.subcircuit)."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    ngspice.prepare(folder)
    if design.sense is None:
        raise SizeError(f"{design.path}: the design names no sense cell, so Minj's source has nowhere to go")
    (folder / "ilfd2_core.spice").write_text(schematic.subcircuit(design, shift))
    (folder / "sense.spice").write_text(sense.subcircuit(design.sense))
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


# MISMATCH

def mismatch_sigmas(model):
    """The kit's one-sigma threshold coefficient (V um) and length error (um) of a MOS model,
    from its mismatch library."""
    path = kit.pdk_root() / "libs.tech" / "ngspice" / "models" / "sg13g2_moslv_mismatch.lib"
    try:
        text = path.read_text()
    except OSError as error:
        raise SizeError(f"cannot read the kit's {path}: {error.strerror}") from None
    stem = model.replace("sg13_", "sg13g2_")
    values = {}
    for key in ("delvto", "dl"):
        match = re.search(rf"^\.param\s+{stem}_{key}_mm\s*=\s*(\S+)", text, re.MULTILINE)
        if match is None:
            raise SizeError(f"{path}: no {stem}_{key}_mm")
        try:
            values[key] = float(match.group(1))
        except ValueError:
            raise SizeError(f"{path}: {stem}_{key}_mm is {match.group(1)!r}, not a number") from None
    return values["delvto"], values["dl"] * 1e6


# BAND CODES

def cal_levels(code, vdd, bits):
    if not 0 <= code < 2 ** bits:
        raise SizeError(f"band code {code} is outside the {bits} bits")
    return [vdd if code >> bit & 1 else 0 for bit in range(bits)]
