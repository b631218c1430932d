import math
import shutil
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from darlock import schematic, spectrum
from darlock import spice as ngspice
from darlock import tools
from darlock.inductor import spice as inductor_spice

LIMITS = Path(__file__).resolve().parents[2] / "signoff" / "ilfd2.limits.toml"
LOAD_F = 50e-15             # each output to ground, as in the specification
STEP_S = 1e-12
SETTLE_S = 25e-9
WINDOW_S = 10e-9
TIMEOUT_S = 600


class SizeError(RuntimeError):
    pass


class NoOscillation(SizeError):
    pass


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


def corners(names, path=LIMITS):
    """The named corners of the specification, or its range's extremes, with the kit's library
    sections."""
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


# TRANSIENT

@dataclass(frozen=True)
class Transient:
    """One transient run of the core on its tank: what it needs and where it runs."""
    folder: str
    design: object
    inductor: object
    corner: Corner
    vb: float
    code: int
    fin: float
    amplitude: float            # V peak open-circuit on each injection pin
    ratio: int = 2
    seed: int = 1
    stop: float = SETTLE_S + WINDOW_S


@dataclass(frozen=True)
class Result:
    frequency: float            # of the differential output over the window, Hz
    swing: float                # differential peak to peak, V
    current: float              # mean into VCC over the window, A
    sideband_dbc: float         # largest line other than fin/ratio and its harmonics; nan when free-running
    gate: float                 # Minj's gate line at fin, V peak; nan when free-running


def cal_levels(code, vdd, bits):
    if not 0 <= code < 2 ** bits:
        raise SizeError(f"band code {code} is outside the {bits} bits")
    return [vdd if code >> bit & 1 else 0 for bit in range(bits)]


def transient_deck(job):
    return render("ilfd_tran.cir.j2", title=f"ilfd2 core, {job.corner.name}, code {job.code}, fin {job.fin:g}",
                  corner=job.corner, code=job.code, seed=job.seed, vb=job.vb,
                  cal=cal_levels(job.code, job.corner.vdd, len(job.design.core.band_select)),
                  load=f"{LOAD_F:g}", amplitude=job.amplitude, fin=f"{job.fin:g}",
                  step=f"{STEP_S:g}", stop=f"{job.stop:g}")


def measure(raw, fin, ratio, free):
    time = np.abs(wave(raw, "time"))
    output = wave(raw, "v(out_p)") - wave(raw, "v(out_n)")
    stop = SETTLE_S + WINDOW_S
    try:
        frequency = spectrum.frequency(time, output, SETTLE_S, stop)
        start, _ = spectrum.window(stop, frequency, WINDOW_S)
        inside = (time >= start) & (time <= stop)
        current = -float(np.trapezoid(wave(raw, "i(vcc)")[inside], time[inside]) / (time[inside][-1] - time[inside][0]))
        swing = spectrum.peak_to_peak(time, output, SETTLE_S, stop)
        if free:
            return Result(frequency, swing, current, math.nan, math.nan)
        dbc = spectrum.sideband_dbc(time, output, fin, ratio, stop, WINDOW_S)
        gate = spectrum.line(time, wave(raw, "v(xcore.ginj)"), fin, stop, WINDOW_S)
    except spectrum.Silent as error:
        raise NoOscillation(f"{error}") from None
    except spectrum.SpectrumError as error:
        raise SizeError(f"{error}") from None
    return Result(frequency, swing, current, dbc, gate)


def transient(job):
    folder = prepare(job.folder, job.design, job.inductor)
    raw = run(transient_deck(job), folder)
    result = measure(raw, job.fin, job.ratio, job.amplitude == 0)
    (folder / "bench.raw").unlink()     # a megabyte a run; the deck stays to re-run
    return result


def free_running(job):
    return transient(replace(job, amplitude=0.0))


# EDGE SEARCH

@dataclass(frozen=True)
class Edge:
    side: int                   # -1 lower, +1 upper
    locked: float               # furthest offset from 2 f_free found locked, as a share
    unlocked: float             # nearest offset found unlocked; nan when the search's end was still locked
    runs: int

    @property
    def offset(self):
        return self.locked if math.isnan(self.unlocked) else (self.locked + self.unlocked) / 2


def edge(job, centre, side, reach=0.12, steps=8):
    """Bisect for the lock edge on one side of centre (twice the free-running frequency)."""
    def is_locked(offset, index):
        fin = centre * (1 + side * offset)
        folder = f"{job.folder}/{'up' if side > 0 else 'down'}{index}"
        return spectrum.locked(transient(replace(job, folder=folder, fin=fin)).sideband_dbc)

    if not is_locked(0.0, 0):
        raise SizeError(f"{job.corner.name}: not locked at twice the free-running frequency ({centre / 1e9:.3f} GHz)")
    if is_locked(reach, 1):
        return Edge(side, reach, math.nan, 2)
    low, high = 0.0, reach
    for index in range(steps):
        middle = (low + high) / 2
        if is_locked(middle, index + 2):
            low = middle
        else:
            high = middle
    return Edge(side, low, high, steps + 2)


def edge_job(item):
    """edge() over (job, centre, side) or (job, centre, side, reach, steps), for a process pool."""
    return edge(*item)
