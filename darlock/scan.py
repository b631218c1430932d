import csv
import io
import math
import os
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from darlock import design as designs
from darlock import lock
from darlock import spectrum
from darlock import tools
from darlock.inductor import model as inductors
from darlock.lock import Transient
from darlock.size import SizeError
from darlock.size import band as bands
from darlock.size import ilfd

ALIASES = {"tt": "tt", "ff": "fast_hot", "ss": "slow_cold"}   # slow_hot and fast_cold go by their names
MOST_POINTS = 2000
REFINE_HZ = 10e6            # tt edges are bisected to this beyond the grid


class ScanError(RuntimeError):
    pass


# INPUTS

def frequencies(text):
    """START:STOP:STEP in Hz, both ends included."""
    parts = text.split(":")
    if len(parts) != 3:
        raise ScanError(f"--fin {text!r}: give START:STOP:STEP")
    try:
        start, stop, step = (float(part) for part in parts)
    except ValueError:
        raise ScanError(f"--fin {text!r}: START, STOP and STEP must be numbers") from None
    if not all(math.isfinite(value) for value in (start, stop, step)):
        raise ScanError(f"--fin {text!r}: START, STOP and STEP must be finite")
    if step <= 0:
        raise ScanError(f"--fin {text!r}: the step must be above zero")
    if start <= 0:
        raise ScanError(f"--fin {text!r}: the start must be above zero")
    if start > stop:
        raise ScanError(f"--fin {text!r}: the start is above the stop")
    count = math.floor((stop - start) / step * (1 + 1e-12)) + 1
    if count > MOST_POINTS:
        raise ScanError(f"--fin {text!r}: {count} points, more than {MOST_POINTS}")
    return [start + index * step for index in range(count)]


def corner_names(text):
    names = [part.strip() for part in text.split(",") if part.strip()]
    if not names:
        raise ScanError("--corners: give at least one corner")
    return [ALIASES.get(name, name) for name in names]


@dataclass(frozen=True)
class Sized:
    design: object
    tank: object
    target: float               # free-running 2fo that the calibration aims at, Hz
    fitted: dict                # corner -> (a2 in A/V2, Vin at Minj's gate in V)
    itail: float                # the tail the gate bias is set for, A


def load(path):
    path = Path(path)
    if not path.is_file():
        raise ScanError(f"{path}: no such design file")
    design = designs.load(path)
    data = tools.read_yaml(path, ScanError, "design", "no such design file")
    sizing = data.get("sizing")
    if not isinstance(sizing, dict) or not isinstance(sizing.get("cases"), dict):
        raise ScanError(f"{path}: no sizing section; write the design with darlock size ilfd")
    target = sizing.get("calibration_target_mhz")
    if not isinstance(target, (int, float)) or not target > 0:
        raise ScanError(f"{path}: sizing.calibration_target_mhz is missing or not a positive number")
    fitted = {}
    for label, case in sizing["cases"].items():
        if not isinstance(case, dict) or case.get("k_from") != "model":
            continue
        a2, vin = case.get("a2_a_per_v2"), case.get("gate_vin_mv")
        if not all(isinstance(value, (int, float)) and value > 0 for value in (a2, vin)):
            raise ScanError(f"{path}: sizing.cases.{label} has no fitted a2 and Vin")
        fitted[label.rsplit("_k", 1)[0]] = (float(a2), float(vin) * 1e-3)
    if not fitted:
        raise ScanError(f"{path}: no fitted a2 at the model's k in sizing.cases")
    itail = sizing.get("itail_a")
    if not isinstance(itail, (int, float)) or not itail > 0:
        raise ScanError(f"{path}: sizing.itail_a is missing or not a positive number")
    return Sized(design, inductors.build(design.inductor), float(target) * 1e6, fitted, float(itail))


# EDGES

def edges(fins, locked, centre):
    """Lowest and highest input of the locked run that holds the input nearest centre, and any
    unlocked input inside the span of all locked ones (a hole)."""
    fins = list(fins)
    if len(fins) != len(locked) or not fins:
        raise ScanError("the lock map and its inputs differ in length or are empty")
    if any(second <= first for first, second in zip(fins, fins[1:])):
        raise ScanError("the inputs of the lock map do not rise")
    where = [index for index, value in enumerate(locked) if value]
    holes = [fins[index] for index in range(where[0], where[-1] + 1) if not locked[index]] if where else []
    start = int(np.argmin([abs(fin - centre) for fin in fins]))
    if not locked[start]:
        return None, None, holes
    low = start
    while low > 0 and locked[low - 1]:
        low -= 1
    high = start
    while high < len(fins) - 1 and locked[high + 1]:
        high += 1
    return low, high, holes


# RUNS

@dataclass(frozen=True)
class Point:
    corner: str
    fin: float
    job: Transient


def _run(point):
    try:
        return lock.transient(point.job)
    except (SizeError, spectrum.SpectrumError) as error:
        raise ScanError(f"{point.corner} at {point.fin / 1e9:.4f} GHz: {error}") from None


def _waveform(point):
    """The run's waveforms, kept for the second decision."""
    try:
        return lock.simulate(point.job)
    except SizeError as error:
        raise ScanError(f"{point.corner} at {point.fin / 1e9:.4f} GHz: {error}") from None


@dataclass
class Corner:
    corner: object
    vb: float = 0.0
    codes: list = field(default_factory=list)
    code: int = -1
    free2: float = 0.0
    fins: list = field(default_factory=list)
    results: list = field(default_factory=list)
    low: float = math.nan
    high: float = math.nan
    holes: list = field(default_factory=list)
    predicted: float = math.nan
    refined: dict = field(default_factory=dict)     # side -> (last locked, first unlocked)

    @property
    def locked(self):
        return [result.locked for result in self.results]


def scan(sized, corner_list, fins, vinj, folder, runner, seed=1):
    """Calibrate each corner, run every input, find and refine the edges."""
    folder = Path(folder)
    amplitude = lock.pin_peak(vinj)
    done = []
    sense = ilfd.sense_voltage(sized.design.sense, sized.itail, folder / "sense")
    for corner in corner_list:
        entry = Corner(corner)
        entry.vb, _, _ = ilfd.bias(sized.design, sized.tank, corner, sense, folder / f"bias_{corner.name}")
        done.append(entry)

    def job(entry, name, code, fin, amplitude_now):
        return Point(entry.corner.name, fin, Transient(str(folder / entry.corner.name / name), sized.design,
                                                       sized.tank, entry.corner, entry.vb, code, fin,
                                                       amplitude_now, seed=seed))

    # CALIBRATION: free-running 2fo of every code, the code nearest the target
    codes = 2 ** len(sized.design.core.band_select)
    work = [job(entry, f"code{code}", code, sized.target, 0.0) for entry in done for code in range(codes)]
    results = runner(_run, work)
    for index, entry in enumerate(done):
        entry.codes = results[codes * index:codes * (index + 1)]
        entry.code = bands.nearest([2 * result.frequency for result in entry.codes], sized.target)
        entry.free2 = 2 * entry.codes[entry.code].frequency

    # SCAN
    work = [job(entry, f"fin{fin / 1e6:.0f}", entry.code, fin, amplitude) for entry in done for fin in fins]
    results = runner(_run, work)
    for index, entry in enumerate(done):
        entry.fins = list(fins)
        entry.results = results[len(fins) * index:len(fins) * (index + 1)]
        low, high, entry.holes = edges(entry.fins, entry.locked, entry.free2)
        if low is not None:
            entry.low, entry.high = entry.fins[low], entry.fins[high]
        a2, vin = sized.fitted.get(entry.corner.name, (math.nan, math.nan))
        entry.predicted = ilfd.predicted(sized.tank.l_diff, entry.free2 / 2, a2, vin)

    # REFINE AT TT: both edges bisected together
    for entry in done:
        if entry.corner.name != "tt" or math.isnan(entry.low) or len(fins) < 2:
            continue
        step = fins[1] - fins[0]
        brackets = {side: (edge, edge + side * step) for side, edge in ((-1, entry.low), (1, entry.high))
                    if fins[0] <= edge + side * step <= fins[-1]}
        rounds = []

        def decide(middles):
            work = [job(entry, f"refine{side:+d}_{len(rounds)}", entry.code, fin, amplitude)
                    for side, fin in middles.items()]
            rounds.append(middles)
            return {side: result.locked for side, result in zip(middles, runner(_run, work))}

        brackets, _ = lock.bisect(brackets, decide, REFINE_HZ)
        for side, (inside, outside) in brackets.items():
            entry.refined[side] = (inside, outside)
            if side < 0:
                entry.low = inside
            else:
                entry.high = inside
    return done


def confirm(entry, sized, folder, vinj, runner, seed=1):
    """The phase decision at the two points of tt's upper refined edge (the lower one if the
    upper was not refined), just inside and just outside, beside the spectral one."""
    side = 1 if 1 in entry.refined else -1
    if side not in entry.refined:
        raise ScanError(f"{entry.corner.name}: no refined edge for the second decision")
    stop = lock.SETTLE_S + lock.PHASE_WINDOW_S
    points = [Point(entry.corner.name, fin, Transient(
        str(Path(folder) / entry.corner.name / f"phase_{name}"), sized.design, sized.tank, entry.corner, entry.vb,
        entry.code, fin, lock.pin_peak(vinj), seed=seed, stop=stop)) for name, fin in zip(("inside", "outside"), entry.refined[side])]
    found = []
    for point, waveform in zip(points, runner(_waveform, points)):
        # the spectrum over the scan's own window, the phase over the longer one
        try:
            dbc = lock.sideband(waveform, point.fin, 2)
            phase, span = lock.phase_locked(waveform.time, waveform.output, point.fin, 2, stop, lock.PHASE_WINDOW_S)
        except (SizeError, spectrum.SpectrumError) as error:
            raise ScanError(f"{point.corner} at {point.fin / 1e9:.4f} GHz: {error}") from None
        found.append({"fin_ghz": point.fin / 1e9, "sideband_dbc": dbc, "spectral": spectrum.locked(dbc),
                      "phase": phase, "phase_span_rad": span})
    return found


# OUTPUT

COLUMNS = ("corner", "code", "free_2fo_ghz", "low_ghz", "high_ghz", "predicted_low_ghz", "predicted_high_ghz",
           "low_error_pct", "high_error_pct", "low_at_range_end", "high_at_range_end", "holes_ghz")


def rows(done):
    table = []
    for entry in done:
        predicted_low = entry.free2 * (1 - entry.predicted)
        predicted_high = entry.free2 * (1 + entry.predicted)
        # an edge at the end of the range is only a bound, so it has no error
        low_end = bool(entry.fins) and entry.low == entry.fins[0]
        high_end = bool(entry.fins) and entry.high == entry.fins[-1]
        table.append({
            "corner": entry.corner.name, "code": entry.code, "free_2fo_ghz": entry.free2 / 1e9,
            "low_ghz": entry.low / 1e9, "high_ghz": entry.high / 1e9,
            "predicted_low_ghz": predicted_low / 1e9, "predicted_high_ghz": predicted_high / 1e9,
            "low_error_pct": math.nan if low_end else error_pct(predicted_low, entry.low, entry.free2),
            "high_error_pct": math.nan if high_end else error_pct(predicted_high, entry.high, entry.free2),
            "low_at_range_end": low_end, "high_at_range_end": high_end,
            "holes_ghz": " ".join(f"{hole / 1e9:.3f}" for hole in entry.holes),
        })
    return table


def error_pct(predicted, measured, free2):
    """Size of the predicted offset from 2 f_free against the measured one, as a share of the
    measured one: negative when the prediction falls short."""
    offset = abs(measured - free2)
    if math.isnan(measured) or offset == 0:
        return math.nan
    return 100 * (abs(predicted - free2) - offset) / offset


def text(table):
    head = (f"{'corner':<11}{'code':>5}{'2f_free':>9}{'low':>9}{'high':>9}{'pred low':>10}{'pred high':>10}"
            f"{'err low %':>10}{'err high %':>11}  holes")
    lines = [head]
    for row in table:
        low = ("<=" if row["low_at_range_end"] else "") + f"{row['low_ghz']:.3f}"
        high = (">=" if row["high_at_range_end"] else "") + f"{row['high_ghz']:.3f}"
        lines.append(f"{row['corner']:<11}{row['code']:>5}{row['free_2fo_ghz']:>9.3f}{low:>9}"
                     f"{high:>9}{row['predicted_low_ghz']:>10.3f}{row['predicted_high_ghz']:>10.3f}"
                     f"{row['low_error_pct']:>10.1f}{row['high_error_pct']:>11.1f}  {row['holes_ghz']}")
    lines.append("frequencies in GHz; the error is the size of the predicted offset from 2f_free less the "
                 "measured one, over the measured one; <= and >= mark an edge at the end of the range, which is only a bound")
    return "\n".join(lines)


def _replace(path, data, binary=False):
    partial = path.with_name(f".{path.name}.partial")
    (partial.write_bytes if binary else partial.write_text)(data)
    os.replace(partial, path)


def write(done, out, command, confirmed=()):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    table = rows(done)
    buffer = io.StringIO()
    buffer.write(f"# {command}\n")
    for point in confirmed:
        buffer.write(f"# second decision at {point['fin_ghz']:.4f} GHz: spectrum {point['sideband_dbc']:.1f} dBc "
                     f"({'locked' if point['spectral'] else 'not locked'}), phase span {point['phase_span_rad']:.2f} rad "
                     f"({'locked' if point['phase'] else 'not locked'})\n")
    writer = csv.DictWriter(buffer, COLUMNS)
    writer.writeheader()
    for row in table:
        writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value) for key, value in row.items()})

    figure, axes = plt.subplots(figsize=(8, 1.2 + 0.8 * len(done)))
    for index, entry in enumerate(done):
        fins = np.array(entry.fins) / 1e9
        locked = np.array(entry.locked)
        axes.plot(fins[locked], np.full(locked.sum(), index), "o", color="tab:green", markersize=4,
                  label="locked" if index == 0 else None)
        axes.plot(fins[~locked], np.full((~locked).sum(), index), "x", color="tab:red", markersize=4,
                  label="not locked" if index == 0 else None)
        for sign in (-1, 1):
            axes.plot([entry.free2 * (1 + sign * entry.predicted) / 1e9] * 2, [index - 0.35, index + 0.35],
                      color="tab:blue", label="predicted edge" if index == 0 and sign < 0 else None)
        axes.plot([entry.free2 / 1e9] * 2, [index - 0.2, index + 0.2], color="black",
                  label="2 f_free" if index == 0 else None)
    axes.set_yticks(range(len(done)), [f"{entry.corner.name}, code {entry.code}" for entry in done])
    axes.set_xlabel("input frequency (GHz)")
    axes.set_ylim(-0.7, len(done) - 0.3)
    axes.legend(loc="upper center", bbox_to_anchor=(0.5, -0.25 if len(done) > 1 else -0.6), ncol=4, fontsize=8)
    axes.set_title(command, fontsize=8)
    figure.tight_layout()
    picture = io.BytesIO()
    figure.savefig(picture, format="png", dpi=120)
    plt.close(figure)

    _replace(out / "lockscan.csv", buffer.getvalue())
    _replace(out / "lockscan.png", picture.getvalue(), binary=True)
    return out / "lockscan.csv", out / "lockscan.png"
