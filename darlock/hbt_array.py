import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import yaml

from darlock import bgr, spice, tools
from darlock.bgr_mc import spread
from darlock.kit import require_kit
from darlock.size import SizeError

SINGLE_INSTANCE_A = 0.8e-6      # least current of a single-unit instance at 27 C
GROUP = 8                       # units beside the single unit
MIN_GROUP_A = 10e-9             # least current of a group instance at -40 C
CURRENT_MARGIN = 1.05           # the design aims above MIN_GROUP_A by this factor
TEMPERATURES = (-40.0, 27.0, 125.0)
COLD, ROOM, HOT = TEMPERATURES
SWEEP = (0.5, 2.0, 151)         # swept R1 current over its nominal: from, to, points
TENFOLD = 10                    # current factor of the dVbe check
DVBE_LIMIT = 0.001              # dVbe at ten times the currents against dVbe at them, at 125 C
Z95 = 1.645                     # one-sided 95% normal quantile of the share's bound
BUDGET = 150                    # npn13G2 instances of the array: active, dummies and sense
IDEAL = ("amplifier", "mirror", "resistors")


class MismatchError(SizeError):
    pass


def _whole(value, name):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise MismatchError(f"{name} {value!r} is not a whole number of 1 or more")
    return value


@dataclass(frozen=True)
class Array:
    """The bandgap core of the study: a single unit of s npn13G2 and a group of units of m each,
    the single unit at k times the current of the group together, an ideal amplifier and mirror,
    resistors without TC. s defaults to m."""
    m: int
    k: int
    r1: float
    r2: float
    r3: float
    group: int = GROUP
    single: float = SINGLE_INSTANCE_A       # A, each single-unit instance at 27 C
    s: int = None                           # instances of the single unit

    def __post_init__(self):
        if self.s is None:
            object.__setattr__(self, "s", self.m)

    @property
    def nominal(self):          # A in R1 at 27 C
        return self.s * self.single / self.k


# PLACEMENT
@dataclass(frozen=True)
class Placement:
    a: int                      # rows of a block, None in a plain rectangle
    b: int                      # columns of a block, None in a plain rectangle
    rows: int
    columns: int
    active: int
    dummies: int
    sense: int
    total: int


def symmetric_split(rows, columns, count):
    """The single unit's count as cells in orbits of 4, of 2 and the centre cell of a rows x
    columns grid, under the reflections about both centre axes, so its centroid is the centre."""
    fours = (rows // 2) * (columns // 2)
    twos = (rows // 2) * (columns % 2) + (columns // 2) * (rows % 2)
    centre = (rows % 2) * (columns % 2)
    middle = count % 2
    quads = min(fours, (count - middle) // 4)
    pairs = (count - middle - 4 * quads) // 2
    if middle > centre or pairs > twos or count > rows * columns:
        raise MismatchError(f"{count} single-unit instances cannot be placed symmetric about both axes of "
                            f"{rows} x {columns} instances ({fours} orbits of 4, {twos} of 2, {centre} centre)")
    return quads, pairs, middle


def placement(m, group=GROUP, factor=1):
    """Instance count of the drawn array, a full ring of dummies and one start-up sense device
    around the active instances. With a single unit of m instances: group + 1 blocks of a x b
    instances in a square, the single unit in the centre block. With a single unit of factor x m:
    a plain rectangle nearest a square, the single unit symmetric about both of its axes."""
    _whole(m, "M")
    _whole(factor, "single-unit factor")
    if factor > 1:
        if isinstance(group, bool) or not isinstance(group, int) or group < 1:
            raise MismatchError(f"a group of {group!r} units is not a whole number of 1 or more")
        active = (factor + group) * m
        rows = max(divisor for divisor in range(1, math.isqrt(active) + 1) if active % divisor == 0)
        columns = active // rows
        symmetric_split(rows, columns, factor * m)
        dummies = 2 * (rows + columns) + 4
        return Placement(None, None, rows, columns, active, dummies, 1, active + dummies + 1)
    side = math.isqrt(group + 1) if isinstance(group, int) and group >= 1 else 0
    if side < 3 or side * side != group + 1 or side % 2 == 0:
        raise MismatchError(f"a group of {group!r} units and the single unit do not fill an odd square of blocks "
                            "with the single unit in the centre (8, 24, 48 do)")
    a = max(divisor for divisor in range(1, math.isqrt(m) + 1) if m % divisor == 0)
    b = m // a
    rows, columns = side * a, side * b
    active = (group + 1) * m
    dummies = 2 * (rows + columns) + 4
    return Placement(a, b, rows, columns, active, dummies, 1, active + dummies + 1)


# ONE RUN
def deck(m, k, seed, mismatch, temperature, nominal, note, group=GROUP, s=None):
    low, high, points = SWEEP
    return tools.templates().get_template("array.cir.j2").render(
        note=note, m=m, s=m if s is None else s, k=k, group=group, seed=seed, library="hbt_typ_mismatch" if mismatch else "hbt_typ",
        temperature=f"{temperature:g}", nominal=f"{nominal:.6g}", low=f"{low * nominal:.6g}",
        high=f"{high * nominal:.6g}", step=f"{(high - low) * nominal / (points - 1):.6g}")


def curves(m, k, seed, mismatch, temperature, nominal, folder, group=GROUP, s=None):
    note = "array alone, " + ("kit HBT mismatch" if mismatch else "no mismatch")
    raw = spice.run(deck(m, k, seed, mismatch, temperature, nominal, note, group, s), folder, "array")
    current = spice.trace(raw, "i(i-sweep)")
    return np.asarray(current), np.asarray(spice.trace(raw, "v(na)")), np.asarray(spice.trace(raw, "v(nb)"))


def solve(current, single, eight, r1):
    """R1 current where the ideal amplifier holds both core nodes equal: the single unit's
    Vbe at k I less the group's Vbe at I equals I R1."""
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
@dataclass(frozen=True)
class Operating:
    """The nominal core with one instance a group unit and factor instances in the single unit,
    which scales to m and factor x m because instances are alike without mismatch: its
    resistors, each instance's current and the dVbe check."""
    k: int
    group: int
    single: float               # A, each single-unit instance at 27 C
    r1: float
    r2: float
    r3: float
    currents: dict              # temperature: (single-unit instance, group instance), A
    dvbe: float                 # dVbe at TENFOLD times the currents over dVbe at them, less 1, at 125 C
    factor: int = 1             # single-unit instances over a group unit's

    def array(self, m):
        return Array(m, self.k, self.r1 / m, self.r2 / m, self.r3 / m, self.group, self.single, self.factor * m)


def dvbe(sweep, current):
    """The single unit's Vbe less the group's, read off a sweep at the given R1 current."""
    swept, single, rest = (np.asarray(value, dtype=float) for value in sweep)
    if swept.size < 2 or np.any(np.diff(swept) <= 0) or not swept[0] <= current <= swept[-1]:
        raise MismatchError(f"{current:.4g} A is outside the sweep of {swept.min():.4g} to {swept.max():.4g} A")
    return float(np.interp(current, swept, single) - np.interp(current, swept, rest))


def dvbe_check(near, far, current, factor=TENFOLD):
    """dVbe with both units at factor times their currents over dVbe at them, less 1."""
    return dvbe(far, factor * current) / dvbe(near, current) - 1


def first_current(k, group=GROUP, factor=1):
    """Single-unit instance current at 27 C: the 0.8 uA floor, or more where a group instance,
    which carries the single instance's current times S / (k group M), would fall below 10 nA at
    -40 C, the current taken as proportional to T."""
    _whole(factor, "single-unit factor")
    needed = MIN_GROUP_A * CURRENT_MARGIN * group * k / factor * (ROOM + 273.15) / (COLD + 273.15)
    return max(SINGLE_INSTANCE_A, _round_up(needed))


def _round_up(current):
    return math.ceil(current / 1e-8 - 1e-6) * 1e-8


def _core(k, group, single, folder, factor=1):
    nominal = factor * single / k
    sweeps = {t: curves(1, k, 1, False, t, nominal, folder / f"nominal_{t:+.0f}", group, factor)
              for t in TEMPERATURES}
    r1 = dvbe(sweeps[ROOM], nominal) / nominal
    solved = {t: solve(*sweeps[t], r1) for t in TEMPERATURES}
    (i_cold, v_cold), (i_hot, v_hot) = solved[COLD], solved[HOT]
    r2 = (v_cold - v_hot) / (i_hot - i_cold)
    if r2 <= 0:
        raise MismatchError("no R2 gives equal VREF at -40 and 125 C")
    i_room, node = solved[ROOM]
    r3 = bgr.VREF_TARGET / (i_room + node / r2)
    far = curves(1, k, 1, False, HOT, TENFOLD * nominal, folder / f"tenfold_{HOT:+.0f}", group, factor)
    currents = {t: (float(k * i_r1 / factor), float(i_r1 / group)) for t, (i_r1, _) in solved.items()}
    return Operating(k, group, single, float(r1), float(r2), float(r3), currents,
                     dvbe_check(sweeps[HOT], far, i_hot), factor)


def operating(k, folder, group=GROUP, attempts=4, factor=1):
    """R1 for the single-unit current at 27 C, R2 for equal VREF at -40 and 125 C, R3 for 0.3 V.
    The current is raised until the solved group instance at -40 C clears 10 nA with margin."""
    folder = Path(folder)
    single = first_current(k, group, factor)
    target = MIN_GROUP_A * CURRENT_MARGIN
    for _ in range(attempts):
        core = _core(k, group, single, folder, factor)
        cold = core.currents[COLD][1]
        if cold >= target * (1 - 1e-9):
            return core
        single = _round_up(single * target / cold)
    raise MismatchError(f"k {k}: the group instances stay below {target * 1e9:.1f} nA at -40 C "
                        f"after {attempts} raises of the current")


def design(m, k, folder, group=GROUP, factor=1):
    return operating(k, folder, group, factor=factor).array(m)


# SAMPLES
def _sample(arguments):
    array, seed, folder = arguments
    return vref(array, *curves(array.m, array.k, seed, True, ROOM, array.nominal, folder, array.group, array.s))


def samples(array, runs, seed, folder, jobs=None, progress=None):
    """VREF of runs mismatch samples, each in its own folder with seed + its index."""
    if isinstance(runs, bool) or not isinstance(runs, int) or runs < 2:
        raise MismatchError(f"runs {runs!r}: at least 2 are needed for a sigma")
    if isinstance(seed, bool) or not isinstance(seed, int):
        raise MismatchError(f"seed {seed!r} is not a whole number")
    work = [(array, seed + index, Path(folder) / f"run_{index:03d}") for index in range(runs)]
    return np.array(spice.parallel(_sample, work, jobs, progress))


def bound(share, runs):
    """Upper one-sided 95% bound of a sigma/mean read from runs samples."""
    if isinstance(runs, bool) or not isinstance(runs, int) or runs < 2:
        raise MismatchError(f"runs {runs!r}: a bound on the share needs 2 runs or more")
    if not math.isfinite(share) or share < 0:
        raise MismatchError(f"share {share!r} is not a finite figure of 0 or more")
    return share * (1 + Z95 / math.sqrt(2 * (runs - 1)))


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
    mean: float                 # V, VREF over the runs
    runs: int
    total: int                  # instances placed
    single: float               # A, each single-unit instance at 27 C
    single_cold: float          # A, at -40 C, nominal solve
    single_hot: float
    group_cold: float
    group_hot: float
    dvbe: float
    s: int = None               # instances of the single unit, m unless given

    def __post_init__(self):
        if self.s is None:
            object.__setattr__(self, "s", self.m)

    @property
    def factor(self):
        return self.s // self.m

    @property
    def bound(self):
        return bound(self.share, self.runs)


def point(core, m, values):
    values = np.asarray(values, dtype=float)
    return Point(m, core.k, spread(values), float(values.mean()), int(values.size),
                 placement(m, core.group, core.factor).total, core.single, core.currents[COLD][0],
                 core.currents[HOT][0], core.currents[COLD][1], core.currents[HOT][1], core.dvbe, core.factor * m)


def faults(point, limit=bgr.SHARES["hbt"], budget=BUDGET):
    """What keeps a point from being chosen, in words for the table. The share counts by its
    upper 95% bound over the point's runs."""
    found = []
    if point.bound > limit:
        found.append("share")
    if point.total > budget:
        found.append("budget")
    if point.group_cold < MIN_GROUP_A:
        found.append("10nA")
    if not abs(point.dvbe) <= DVBE_LIMIT:
        found.append("dVbe")
    return found


def pick(points, limit=bgr.SHARES["hbt"], budget=BUDGET):
    """The fewest instances, then the smallest k, then the smallest M, then the smallest
    single-unit factor, among the points without a fault. Where every point within the share's
    bound, the budget and the 10 nA floor misses the dVbe check, the one with the least check
    figure, so the least systematic dVbe error, is taken and the miss stands in its file. None
    if no point holds the share, the budget and the floor."""
    clean = [point for point in points if not faults(point, limit, budget)]
    if clean:
        return min(clean, key=lambda point: (point.total, point.k, point.m, point.factor))
    near = [point for point in points if faults(point, limit, budget) == ["dVbe"]]
    return min(near, key=lambda point: (abs(point.dvbe), point.total, point.k, point.m, point.factor)) if near else None


def best(points, budget=BUDGET):
    """The smallest share within the budget; None if no point is within it."""
    within = [point for point in points if point.total <= budget]
    return min(within, key=lambda point: (point.share, point.total, point.k, point.m, point.factor)) if within else None


def write_study(path, chosen, core, seed, points, command):
    path = Path(path)
    place = placement(chosen.m, core.group, core.factor)
    array = core.array(chosen.m)

    def row(point):
        return {"m": point.m, "single_instances": point.s, "k": point.k, "total": point.total,
                "hbt_share_pct": round(point.share * 100, 4), "hbt_share_bound_pct": round(point.bound * 100, 4),
                "single_instance_ua": round(point.single * 1e6, 4),
                "group_instance_na": {-40: round(point.group_cold * 1e9, 3), 125: round(point.group_hot * 1e9, 3)},
                "dvbe_check_pct": round(point.dvbe * 100, 4), "faults": faults(point)}

    header = (f"# Generated by `{command}` (darlock/hbt_array.py, deck darlock/templates/array.cir.j2); do not edit.\n"
              "# HBT array of the bandgap core on npn13G2, nominal currents from the solve without mismatch;\n"
              "# the shares are sigma/mean of VREF over the runs with the kit's HBT mismatch.\n")
    data = {
        "command": command,
        "kit": "ihp-sg13g2",
        "array": {"group": core.group, "single_instances": array.s, "unit_instances": chosen.m, "k": chosen.k,
                  "single_instance_ua": round(core.single * 1e6, 4),
                  "rows": place.rows, "columns": place.columns, "active": place.active,
                  "dummies": place.dummies, "sense": place.sense, "total": place.total,
                  "hbt_share_pct": round(chosen.share * 100, 4), "hbt_share_bound_pct": round(chosen.bound * 100, 4),
                  "runs": chosen.runs, "seed": seed},
        "currents": {"single_instance_ua": {int(t): round(core.currents[t][0] * 1e6, 4) for t in TEMPERATURES},
                     "group_instance_na": {int(t): round(core.currents[t][1] * 1e9, 3) for t in TEMPERATURES}},
        "dvbe_check_pct": round(core.dvbe * 100, 4),
        "dvbe_check_met": bool(abs(core.dvbe) <= DVBE_LIMIT),
        "core": {"r1_ohm": round(array.r1, 3), "r2_ohm": round(array.r2, 3), "r3_ohm": round(array.r3, 3)},
        "study": [row(point) for point in points],
    }
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(header + yaml.safe_dump(data, sort_keys=False))
    return path


def load(path):
    """The ideal core of data/array.yaml, or of a design file that calls k the ratio."""
    path = Path(path)
    data = tools.read_yaml(path, MismatchError, "array file", "no such file; `darlock array` writes one")
    if "kit" not in data:
        raise MismatchError(f"{path}: 'kit' is missing")
    require_kit(data["kit"])
    try:
        array, core = data["array"], data["core"]
        if "k" in array and "ratio" in array:
            raise MismatchError(f"{path}: array holds both k and ratio; give k, and the group's units as group")
        k = array["k"] if "k" in array else array["ratio"]
        values = (array["unit_instances"], k, core["r1_ohm"], core["r2_ohm"], core["r3_ohm"],
                  array.get("group", GROUP), array.get("single_instance_ua", SINGLE_INSTANCE_A * 1e6),
                  array.get("single_instances", array["unit_instances"]))
    except (KeyError, TypeError, AttributeError):
        raise MismatchError(f"{path}: needs array.unit_instances, array.k (or ratio in a design file) and "
                            "core.r1_ohm, r2_ohm and r3_ohm") from None
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise MismatchError(f"{path}: {value!r} is not a positive number")
    m, k, group, s = values[0], values[1], values[5], values[7]
    if m != int(m) or k != int(k) or group != int(group) or s != int(s):
        raise MismatchError(f"{path}: array.unit_instances, single_instances, k and group must be whole numbers")
    r1, r2, r3 = (float(value) for value in values[2:5])
    return Array(int(m), int(k), r1, r2, r3, int(group), float(values[6]) * 1e-6, int(s))
