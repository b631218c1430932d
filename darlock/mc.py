import csv
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import yaml

from darlock import spice, tools
from darlock.kit import require_kit

SINGLE_INSTANCE_A = 0.8e-6      # each instance of the single unit at 27 C (plan: 0.1 to 1 uA)
VREF_TARGET = 0.3               # V (R12)
TEMPERATURES = (-40.0, 27.0, 125.0)
SWEEP = (0.5, 2.0, 151)         # swept R1 current over its nominal: from, to, points
SHARE_LIMIT = 0.003             # HBT share of VREF's sigma/mean (plan's budget)
IDEAL = ("amplifier", "mirror", "resistors")


class MismatchError(ValueError):
    pass


@dataclass(frozen=True)
class Array:
    """The bandgap core of the study: 1 + 8 units of m npn13G2 each, the single unit at k times
    the current of each of the eight, an ideal amplifier and mirror, resistors without TC."""
    m: int
    k: int
    r1: float
    r2: float
    r3: float

    @property
    def nominal(self):          # A in R1 at 27 C
        return self.m * SINGLE_INSTANCE_A / self.k


# ONE RUN
def deck(m, k, seed, mismatch, temperature, nominal, note):
    low, high, points = SWEEP
    return tools.templates().get_template("array.cir.j2").render(
        note=note, m=m, k=k, seed=seed, library="hbt_typ_mismatch" if mismatch else "hbt_typ",
        temperature=f"{temperature:g}", nominal=f"{nominal:.6g}", low=f"{low * nominal:.6g}",
        high=f"{high * nominal:.6g}", step=f"{(high - low) * nominal / (points - 1):.6g}")


def curves(m, k, seed, mismatch, temperature, nominal, folder):
    note = "array alone, " + ("kit HBT mismatch" if mismatch else "no mismatch")
    raw = spice.run(deck(m, k, seed, mismatch, temperature, nominal, note), folder, "array")
    current = spice.trace(raw, "i(i-sweep)")
    return np.asarray(current), np.asarray(spice.trace(raw, "v(na)")), np.asarray(spice.trace(raw, "v(nb)"))


def solve(current, single, eight, r1):
    """R1 current where the ideal amplifier holds both core nodes equal: the single unit's
    Vbe at k I less the eight units' Vbe at I equals I R1."""
    current, single, eight = (np.asarray(value, dtype=float) for value in (current, single, eight))
    if current.size < 3 or not (current.size == single.size == eight.size):
        raise MismatchError("the array sweep holds too few points or traces of unequal length")
    error = single - eight - current * r1
    crossing = np.nonzero(np.diff(np.sign(error)))[0]
    if crossing.size != 1:
        raise MismatchError(f"the core has {crossing.size} operating points in the sweep, not one")
    i = crossing[0]
    fraction = error[i] / (error[i] - error[i + 1])
    found = current[i] + fraction * (current[i + 1] - current[i])
    return found, float(np.interp(found, current, single))


def vref(array, current, single, eight):
    i_r1, node = solve(current, single, eight, array.r1)
    return array.r3 * (i_r1 + node / array.r2)


# DESIGN OF THE IDEAL CORE
def design(m, k, folder):
    """R1 for the nominal current at 27 C, R2 for equal VREF at -40 and 125 C, R3 for 0.3 V.
    Without mismatch the m instances of a unit are alike, so the core is designed with one
    instance a unit and its resistors divided by m."""
    folder = Path(folder)
    nominal = SINGLE_INSTANCE_A / k
    sweeps = {t: curves(1, k, 1, False, t, nominal, folder / f"nominal_{t:+.0f}") for t in TEMPERATURES}
    current, single, eight = sweeps[27.0]
    r1 = float((np.interp(nominal, current, single) - np.interp(nominal, current, eight)) / nominal)
    cold = solve(*sweeps[-40.0], r1)
    hot = solve(*sweeps[125.0], r1)
    r2 = (cold[1] - hot[1]) / (hot[0] - cold[0])
    if r2 <= 0:
        raise MismatchError("no R2 gives equal VREF at -40 and 125 C")
    i_r1, node = solve(*sweeps[27.0], r1)
    r3 = VREF_TARGET / (i_r1 + node / r2)
    return Array(m, k, r1 / m, float(r2) / m, float(r3) / m)


# SAMPLES
def _sample(arguments):
    array, seed, folder = arguments
    return vref(array, *curves(array.m, array.k, seed, True, 27.0, array.nominal, folder))


def samples(array, runs, seed, folder, jobs=None, progress=None):
    """VREF of runs mismatch samples, each in its own folder with seed + its index."""
    if isinstance(runs, bool) or not isinstance(runs, int) or runs < 2:
        raise MismatchError(f"runs {runs!r}: at least 2 are needed for a sigma")
    if isinstance(seed, bool) or not isinstance(seed, int):
        raise MismatchError(f"seed {seed!r} is not a whole number")
    work = [(array, seed + index, Path(folder) / f"run_{index:03d}") for index in range(runs)]
    return np.array(spice.parallel(_sample, work, jobs, progress))


def spread(values):
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise MismatchError("a spread needs two samples or more")
    mean = float(values.mean())
    if mean == 0 or not np.all(np.isfinite(values)):
        raise MismatchError("the samples are not finite or average to zero")
    return float(values.std(ddof=1) / abs(mean))


def shares(groups):
    """sigma/mean of each group's runs, with only that group's mismatch switched on, and their
    root sum of squares."""
    if not groups:
        raise MismatchError("no group of runs to share the spread")
    each = {name: spread(values) for name, values in groups.items()}
    return each, math.sqrt(sum(value ** 2 for value in each.values()))


# STUDY
@dataclass(frozen=True)
class Point:
    m: int
    k: int
    share: float
    mean: float
    runs: int


def pick(points, limit=SHARE_LIMIT):
    """The smallest M, then the smallest k, whose share is within the limit; None if none is."""
    within = [point for point in points if point.share <= limit]
    return min(within, key=lambda point: (point.m, point.k)) if within else None


def best(points):
    return min(points, key=lambda point: (point.share, point.m, point.k))


def write_design(path, point, array, command):
    path = Path(path)
    text = (
        "# bgr: current-mode bandgap of ilfd2\n"
        f"# Generated by `{command}` (darlock/mc.py); `darlock size bgr` completes it.\n"
        + yaml.safe_dump({
            "command": command,
            "kit": "ihp-sg13g2",
            "array": {"unit_instances": point.m, "ratio": point.k,
                      "single_instance_ua": round(SINGLE_INSTANCE_A * 1e6, 4),
                      "hbt_share_pct": round(point.share * 100, 4), "runs": point.runs},
            "core": {"r1_ohm": round(array.r1, 3), "r2_ohm": round(array.r2, 3), "r3_ohm": round(array.r3, 3)},
        }, sort_keys=False))
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def load(path):
    path = Path(path)
    data = tools.read_yaml(path, MismatchError, "design", "no such design file")
    if "kit" not in data:
        raise MismatchError(f"{path}: 'kit' is missing")
    require_kit(data["kit"])
    try:
        array, core = data["array"], data["core"]
        values = (array["unit_instances"], array["ratio"], core["r1_ohm"], core["r2_ohm"], core["r3_ohm"])
    except (KeyError, TypeError):
        raise MismatchError(f"{path}: needs array.unit_instances, array.ratio and core.r1_ohm, "
                            "r2_ohm and r3_ohm") from None
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise MismatchError(f"{path}: {value!r} is not a positive number")
    m, k = values[:2]
    if m != int(m) or k != int(k):
        raise MismatchError(f"{path}: array.unit_instances and array.ratio must be whole numbers")
    return Array(int(m), int(k), *(float(value) for value in values[2:]))


# OUTPUT
def write_csv(path, values, seed):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["run", "seed", "vref_v"])
        for index, value in enumerate(values):
            writer.writerow([index, seed + index, f"{value:.9f}"])


def histogram(path, values, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6, 4))
    axis.hist(np.asarray(values) * 1e3, bins=max(5, int(math.sqrt(len(values)))), color="0.4")
    axis.set_xlabel("VREF (mV)")
    axis.set_ylabel("runs")
    axis.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
