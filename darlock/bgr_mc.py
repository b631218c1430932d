import csv
import math
from pathlib import Path

import numpy as np

from darlock import bgr, spice
from darlock.size import SizeError
from darlock.size.bgr_benches import corner_set, operating

SETS = ("all",) + bgr.GROUPS    # every group's mismatch, then each group's alone


def spread(values):
    """sigma/mean of VREF over mismatch samples."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)) or values.mean() <= 0:
        raise SizeError("a spread needs two or more finite samples of a positive VREF")
    return float(values.std(ddof=1) / values.mean())


# RUNS

def work(design, runs, seed, folder):
    """The runs of monte_carlo(): operating points at tt over runs mismatch samples, with every
    group's mismatch and with each group's alone, seeds seed to seed + runs - 1 in every set."""
    tt = corner_set(["tt"])["tt"]
    return [("op", design, tt, Path(folder) / f"mc_{group}" / f"run_{index:03d}",
             {"seed": seed + index, "groups": bgr.GROUPS if group == "all" else (group,)})
            for group in SETS for index in range(runs)]


def _sample(item):
    _, design, corner, folder, extra = item
    return operating(design, corner, folder, mismatch=True, seed=extra["seed"], groups=extra["groups"])["v(vref)"]


def monte_carlo(work, runs, jobs=None, progress=None):
    """VREF of each set of work(), by set."""
    if isinstance(runs, bool) or not isinstance(runs, int) or runs < 2:
        raise SizeError(f"runs {runs!r}: at least 2 are needed for a sigma")
    if len(work) != runs * len(SETS):
        raise SizeError(f"{len(work)} runs where {len(SETS)} sets of {runs} were expected")
    values = spice.parallel(_sample, work, jobs, progress)
    return {group: np.array(values[position * runs:(position + 1) * runs]) for position, group in enumerate(SETS)}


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
