import math
from dataclasses import dataclass, replace

import numpy as np

from darlock import spectrum
from darlock.size import SizeError
from darlock.size import benches

LOAD_F = 50e-15             # each output to ground, as in the specification
STEP_S = 1e-12
SETTLE_S = 25e-9
WINDOW_S = 10e-9
PHASE_BOUND = math.pi / 2   # the second decision: locked while the output's phase stays within this
# Just outside an edge the phase creeps for most of a slip and then jumps, so the second
# decision watches 40 ns, four times the spectrum's window, to see a slip there.
PHASE_WINDOW_S = 40e-9
LINE_FLOOR = 0.01           # a period's line at fin/ratio against the window's peak to peak, least


class NoOscillation(SizeError):
    pass


def pin_peak(vinj):
    """Open-circuit peak on each injection pin, behind 50 ohm and in antiphase with the other,
    for a differential drive of vinj V peak to peak."""
    differential_peak = vinj / 2
    return differential_peak / 2


# THE TRANSIENT

@dataclass(frozen=True)
class Transient:
    """One transient run of the core on its tank: what it needs and where it runs."""
    folder: str
    design: object
    inductor: object
    corner: benches.Corner
    vb: float
    code: int
    fin: float
    amplitude: float            # V peak open-circuit on each injection pin, pin_peak()
    ratio: int = 2
    seed: int = 1
    stop: float = SETTLE_S + WINDOW_S


@dataclass(frozen=True)
class Waveform:
    time: np.ndarray
    output: np.ndarray          # out_p less out_n, V
    supply: np.ndarray          # into VCC, A
    gate: np.ndarray            # Minj's gate, V


@dataclass(frozen=True)
class Result:
    frequency: float            # of the differential output over the window, Hz
    swing: float                # differential peak to peak, V
    current: float              # mean into VCC over the window, A
    sideband_dbc: float         # largest line other than fin/ratio and its harmonics; nan when free-running
    gate: float                 # Minj's gate line at fin, V peak; nan when free-running

    @property
    def locked(self):
        return spectrum.locked(self.sideband_dbc)


def deck(job):
    return benches.render("ilfd_tran.cir.j2", title=f"ilfd2 core, {job.corner.name}, code {job.code}, fin {job.fin:g}",
                          corner=job.corner, code=job.code, seed=job.seed, vb=job.vb,
                          cal=benches.cal_levels(job.code, job.corner.vdd, len(job.design.core.band_select)),
                          load=f"{LOAD_F:g}", amplitude=job.amplitude, fin=f"{job.fin:g}",
                          step=f"{STEP_S:g}", stop=f"{job.stop:g}")


def read(raw):
    return Waveform(np.abs(benches.wave(raw, "time")), benches.wave(raw, "v(out_p)") - benches.wave(raw, "v(out_n)"),
                    -benches.wave(raw, "i(vcc)"), benches.wave(raw, "v(xcore.ginj)"))


def simulate(job):
    """The run's waveforms; the raw file goes, a megabyte a run, and the deck stays to re-run."""
    folder = benches.prepare(job.folder, job.design, job.inductor)
    waveform = read(benches.run(deck(job), folder))
    (folder / "bench.raw").unlink()
    return waveform


# THE DECISIONS

def sideband(waveform, fin, ratio, stop=SETTLE_S + WINDOW_S):
    """The first decision's figure: the largest line but fin/ratio and its harmonics over the
    window ending at stop, in dBc. Locked at spectrum.LOCK_DBC or below."""
    return spectrum.sideband_dbc(waveform.time, waveform.output, fin, ratio, stop, WINDOW_S)


def phase_locked(time, value, fin, ratio, stop, length):
    """The second decision: the output's phase against fin/ratio, period by period over the window,
    stays within PHASE_BOUND of its mean. Returns the decision and the phase's span in rad."""
    fout = fin / ratio
    start, periods = spectrum.window(stop, fout, length)
    time = np.abs(np.asarray(time, dtype=float))
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 2:
        raise SizeError("time and value must be two 1-d arrays of the same length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise SizeError("the waveform holds a value that is not finite")
    if not (time[0] <= start and time[-1] >= stop * (1 - 1e-9)):
        raise SizeError("the window is not inside the run")
    points = spectrum.POINTS_PER_PERIOD
    grid = start + np.arange(periods * points) / (points * fout)
    samples = np.interp(grid, time, value)
    mixed = (samples * np.exp(-2j * np.pi * fout * grid)).reshape(periods, points).mean(axis=1)
    if np.any(np.abs(mixed) <= LINE_FLOOR * np.ptp(samples)):
        raise SizeError("the output holds no line at fin/ratio in some period")
    phase = np.unwrap(np.angle(mixed))
    span = float(phase.max() - phase.min())
    return span <= PHASE_BOUND, span


def measure(waveform, fin, ratio, free):
    time, output = waveform.time, waveform.output
    stop = SETTLE_S + WINDOW_S
    try:
        frequency = spectrum.frequency(time, output, SETTLE_S, stop)
        start, _ = spectrum.window(stop, frequency, WINDOW_S)
        inside = (time >= start) & (time <= stop)
        current = float(np.trapezoid(waveform.supply[inside], time[inside]) / (time[inside][-1] - time[inside][0]))
        swing = spectrum.peak_to_peak(time, output, SETTLE_S, stop)
        if free:
            return Result(frequency, swing, current, math.nan, math.nan)
        dbc = sideband(waveform, fin, ratio, stop)
        gate = spectrum.line(time, waveform.gate, fin, stop, WINDOW_S)
    except spectrum.Silent as error:
        raise NoOscillation(f"{error}") from None
    except spectrum.SpectrumError as error:
        raise SizeError(f"{error}") from None
    return Result(frequency, swing, current, dbc, gate)


def transient(job):
    return measure(simulate(job), job.fin, job.ratio, job.amplitude == 0)


def free_running(job):
    return transient(replace(job, amplitude=0.0))


# EDGES

def bisect(brackets, decide, tolerance):
    """Halve each bracket (last locked, first unlocked) until it is within tolerance, every open
    bracket in the same round. decide takes {key: middle} and returns {key: locked}. Returns the
    brackets and the rounds run."""
    brackets = {key: list(pair) for key, pair in brackets.items()}
    rounds = 0
    while True:
        # the slack keeps a bracket halved down to exactly the tolerance from one more round
        middles = {key: (inside + outside) / 2 for key, (inside, outside) in brackets.items()
                   if abs(outside - inside) > tolerance * (1 + 1e-6)}
        if not middles:
            return {key: tuple(pair) for key, pair in brackets.items()}, rounds
        found = decide(middles)
        for key, middle in middles.items():
            brackets[key][0 if found[key] else 1] = middle
        rounds += 1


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
    """Bisect for the lock edge on one side of centre (twice the free-running frequency), to
    reach / 2**steps."""
    runs = []

    def is_locked(offset):
        fin = centre * (1 + side * offset)
        folder = f"{job.folder}/{'up' if side > 0 else 'down'}{len(runs)}"
        runs.append(fin)
        return transient(replace(job, folder=folder, fin=fin)).locked

    if not is_locked(0.0):
        raise SizeError(f"{job.corner.name}: not locked at twice the free-running frequency ({centre / 1e9:.3f} GHz)")
    if is_locked(reach):
        return Edge(side, reach, math.nan, len(runs))
    brackets, _ = bisect({side: (0.0, reach)}, lambda middles: {key: is_locked(value) for key, value in middles.items()},
                         reach / 2 ** steps)
    low, high = brackets[side]
    return Edge(side, low, high, len(runs))


def edge_job(item):
    """edge() over (job, centre, side) or (job, centre, side, reach, steps), for a process pool."""
    return edge(*item)
