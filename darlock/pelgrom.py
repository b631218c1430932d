import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import yaml
from scipy.optimize import nnls

from darlock import spice, tools

DEVICES = {"sg13_lv_nmos": 1.0, "sg13_lv_pmos": -1.0}   # sign of the gate and drain voltages
VDS = 0.05      # V, linear region
STEP = 0.01     # V
CHECK = (2.0, 0.13)         # W, L of the second simulation
CHECK_LIMIT = 0.25          # largest difference of its sigma from the fit
SIZES = [(0.5, 0.13), (1.0, 0.13), (2.0, 0.13), (5.0, 0.13), (10.0, 0.13), (1.0, 0.5), (2.0, 0.5),
         (5.0, 0.5), (2.0, 1.0), (5.0, 1.0), (10.0, 2.0), (20.0, 2.0), (0.5, 2.0), (1.0, 5.0),
         (20.0, 0.5), (20.0, 5.0)]  # W, L in um


class PelgromError(ValueError):
    pass


@dataclass(frozen=True)
class Spread:
    """Pair differences of one device size."""
    device: str
    w_um: float
    l_um: float
    pairs: int
    sigma_vt_mv: float      # sigma of the threshold difference
    sigma_beta_pct: float   # sigma of the current-factor difference over its mean


@dataclass(frozen=True)
class Fit:
    """sigma^2 = a^2 / (W L) + w_term^2 / W^2 + l_term^2 / L^2 + floor[L]^2, pair differences.

    The kit draws W and L of each instance with an absolute sigma (4 and 2 nm), so the current
    factor gains terms in 1/W and 1/L, and the threshold a floor at each gate length from its
    short-channel slope, which no area removes."""
    a: float
    w_term: float = 0.0
    l_term: float = 0.0
    floors: tuple = ()          # (L um, floor) pairs

    def floor(self, l_um):
        for length, value in self.floors:
            if abs(length - l_um) < 1e-9:
                return value
        return 0.0

    def sigma(self, w_um, l_um):
        return math.sqrt(self.a ** 2 / (w_um * l_um) + self.w_term ** 2 / w_um ** 2
                         + self.l_term ** 2 / l_um ** 2 + self.floor(l_um) ** 2)


# ONE RUN
def deck(device, w_um, l_um, pairs, seed):
    if device not in DEVICES:
        raise PelgromError(f"device {device!r} is not one of {', '.join(DEVICES)}")
    sign = DEVICES[device]
    return tools.templates().get_template("pelgrom.cir.j2").render(
        device=device, w=f"{w_um:g}", l=f"{l_um:g}", pairs=pairs, seed=seed, vds=f"{sign * VDS:g}",
        stop=f"{sign * 1.2:g}", step=f"{sign * STEP:g}")


def extract(gate, currents):
    """Threshold (maximum-gm extrapolation) and peak gm of each device's linear-region sweep."""
    gate = np.abs(np.asarray(gate, dtype=float))
    currents = np.abs(np.asarray(currents, dtype=float))
    if currents.ndim != 2 or currents.shape[1] != gate.size or gate.size < 5:
        raise PelgromError("the sweep holds too few points or devices of unequal length")
    gm = np.gradient(currents, gate, axis=1)
    peak = np.argmax(gm, axis=1)
    rows = np.arange(currents.shape[0])
    if np.any(peak == 0) or np.any(peak == gate.size - 1) or np.any(gm[rows, peak] <= 0):
        raise PelgromError("a device's gm peaks at the end of the sweep; the sweep misses its threshold")
    threshold = gate[peak] - currents[rows, peak] / gm[rows, peak] - VDS / 2
    return threshold, gm[rows, peak]


def spread(device, w_um, l_um, threshold, gm):
    threshold = np.asarray(threshold)
    gm = np.asarray(gm)
    if threshold.size < 4 or threshold.size % 2:
        raise PelgromError(f"{threshold.size} devices do not make two or more pairs")
    dvt = threshold[0::2] - threshold[1::2]
    dbeta = (gm[0::2] - gm[1::2]) / ((gm[0::2] + gm[1::2]) / 2)
    return Spread(device, w_um, l_um, dvt.size, float(np.std(dvt, ddof=1) * 1e3),
                  float(np.std(dbeta, ddof=1) * 100))


def measure(device, w_um, l_um, pairs, seed, folder):
    raw = spice.run(deck(device, w_um, l_um, pairs, seed), folder, "pairs")
    gate = spice.trace(raw, "v(v-sweep)")
    currents = np.array([spice.trace(raw, f"i(vd{index})") for index in range(2 * pairs)])
    return spread(device, w_um, l_um, *extract(gate, currents))


# FIT
def fit(spreads, figure):
    """Least squares in sigma^2, none of the terms negative, each size weighted by its own
    sigma^2 so that small and large devices count alike. The threshold takes the area term and
    a floor for each gate length; the current factor the area, 1/W and 1/L terms."""
    if figure == "sigma_vt_mv":
        lengths = sorted({s.l_um for s in spreads})
        columns = [lambda s: 1 / (s.w_um * s.l_um)] + [
            (lambda s, length=length: 1.0 if abs(s.l_um - length) < 1e-9 else 0.0) for length in lengths]
    elif figure == "sigma_beta_pct":
        lengths = []
        columns = [lambda s: 1 / (s.w_um * s.l_um), lambda s: 1 / s.w_um ** 2, lambda s: 1 / s.l_um ** 2]
    else:
        raise PelgromError(f"no fit for {figure!r}")
    if len(spreads) < len(columns) + 2:
        raise PelgromError(f"{len(spreads)} sizes cannot fit {len(columns)} terms")
    design = np.array([[column(s) for column in columns] for s in spreads])
    target = np.array([getattr(s, figure) ** 2 for s in spreads])
    weights = 1 / target
    solution, _ = nnls(design * weights[:, None], target * weights)
    terms = [float(value) for value in np.sqrt(solution)]
    if figure == "sigma_vt_mv":
        return Fit(terms[0], floors=tuple(zip(lengths, terms[1:])))
    return Fit(*terms)


# STUDY
def _job(arguments):
    return measure(*arguments)


def study(folder, pairs=100, seed=7, jobs=None, sizes=SIZES, progress=None):
    folder = Path(folder)
    work = []
    for device in DEVICES:
        for index, (w_um, l_um) in enumerate(sizes):
            run = folder / f"{device}_{index:02d}"
            work.append((device, w_um, l_um, pairs, seed + index, run))
    return spice.parallel(_job, work, jobs, progress)


def second(table, folder, pairs, seed, jobs=None, progress=None):
    """Each device at the check size again, with twice the pairs and other seeds, against the fit."""
    w_um, l_um = CHECK
    work = [(device, w_um, l_um, 2 * pairs, seed + index, Path(folder) / f"check_{device}")
            for index, device in enumerate(DEVICES)]
    checks = {result.device: result for result in spice.parallel(_job, work, jobs, progress)}
    for device, check in checks.items():
        expected = table[device]["vt"].sigma(w_um, l_um)
        if abs(check.sigma_vt_mv / expected - 1) > CHECK_LIMIT:
            raise PelgromError(f"{device} at W {w_um:g} um, L {l_um:g} um: {check.sigma_vt_mv:.3f} mV over "
                               f"{check.pairs} new pairs against {expected:.3f} mV from the fit")
    return checks


def coefficients(spreads):
    table = {}
    for device in DEVICES:
        mine = [s for s in spreads if s.device == device]
        table[device] = {"vt": fit(mine, "sigma_vt_mv"), "beta": fit(mine, "sigma_beta_pct")}
    return table


def write(path, table, spreads, checks, command):
    path = Path(path)
    data = {"command": command}
    for device, fits in table.items():
        check = checks[device]
        data[device] = {
            "a_vt_mv_um": round(fits["vt"].a, 4),
            "vt_floor_mv": {float(length): round(value, 4) for length, value in fits["vt"].floors},
            "a_beta_pct_um": round(fits["beta"].a, 4), "beta_w_term_pct_um": round(fits["beta"].w_term, 4),
            "beta_l_term_pct_um": round(fits["beta"].l_term, 4),
            "check": {"w_um": check.w_um, "l_um": check.l_um, "pairs": check.pairs,
                      "sigma_vt_mv": round(check.sigma_vt_mv, 4),
                      "fit_sigma_vt_mv": round(fits["vt"].sigma(check.w_um, check.l_um), 4)},
            "sizes": [{"w_um": s.w_um, "l_um": s.l_um, "pairs": s.pairs,
                       "sigma_vt_mv": round(s.sigma_vt_mv, 4), "sigma_beta_pct": round(s.sigma_beta_pct, 4)}
                      for s in spreads if s.device == device],
        }
    header = (f"# Generated by `{command}` (darlock/pelgrom.py); do not edit.\n"
              "# Pair differences on the kit's mismatch models (mos_tt_mismatch), 27 C, |Vds| 50 mV:\n"
              "# threshold: sigma^2 = a_vt^2/(W L) + floor(L)^2; current factor:\n"
              "# sigma^2 = a_beta^2/(W L) + w_term^2/W^2 + l_term^2/L^2; W and L in um.\n")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(header + yaml.safe_dump(data, sort_keys=False))
    return path


def load(path):
    path = Path(path)
    data = tools.read_yaml(path, PelgromError, "coefficient file", "no such file; run `darlock pelgrom`")
    table = {}
    for device in DEVICES:
        entry = data.get(device)
        if not isinstance(entry, dict):
            raise PelgromError(f"{path}: no {device} coefficients")
        try:
            floors = entry["vt_floor_mv"]
            table[device] = {
                "vt": Fit(float(entry["a_vt_mv_um"]),
                          floors=tuple((float(length), float(value)) for length, value in floors.items())),
                "beta": Fit(float(entry["a_beta_pct_um"]), float(entry["beta_w_term_pct_um"]),
                            float(entry["beta_l_term_pct_um"]))}
        except (KeyError, TypeError, ValueError, AttributeError) as error:
            raise PelgromError(f"{path}: {device}: coefficient missing or not a number ({error})") from None
    return table
