"""The tail error at the crossings that the specification's corners leave out, run once outside CI
(doc/bias.md), on the schematic netlists of make layout:

    .venv/bin/python doc/runs/tail_crossings.py OUT [SAMPLES]      from the project's root

benches/bias.sp and its post script benches/bias_figures.py, as signoff runs them, at
- slow_cold_res_bcs: ss, hbt and cap wcs, res bcs, -40 C, 1.08 V, where IREF runs high and Rs
  low, so Minj needs its highest gate (review R33),
- slow_hot and fast_cold: the range's frequency extremes of review R22,
each without mismatch and over SAMPLES (40) mismatch samples with seeds 1 to SAMPLES, as
signoff draws them: the kit's mismatch sections of MOS, resistor, capacitor and HBT models.
One thread a run.
"""
import statistics
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from benches import bias_figures  # noqa: E402
from darlock import kit, spice  # noqa: E402

MODELS = kit.pdk_root() / "libs.tech" / "ngspice" / "models"
POINTS = {      # process, res, cap, hbt, temp C, V
    "slow_cold_res_bcs": ("ss", "bcs", "wcs", "wcs", -40, 1.08),
    "slow_hot": ("ss", "bcs", "wcs", "wcs", 125, 1.08),
    "fast_cold": ("ff", "wcs", "bcs", "bcs", -40, 1.32),
}
CELLS = ("ilfd2_core", "bgr", "bias", "sense", "ilfd2")


def header(point, seed):
    process, res, cap, hbt, temp, vdd = POINTS[point]
    end = "_mismatch" if seed else ""
    return "\n".join([f"* {point}, sample {seed or 'none'}",
                      f".lib {MODELS}/cornerMOSlv.lib mos_{process}{end}",
                      f".lib {MODELS}/cornerRES.lib res_{res}{end}",
                      f".lib {MODELS}/cornerCAP.lib cap_{cap}{end}",
                      f".lib {MODELS}/cornerHBT.lib hbt_{hbt}{end}",
                      f".lib {MODELS}/cornerDIO.lib dio_{process}",
                      f".option seed={seed or 1}", f".temp {temp}", f".param vdd={vdd}",
                      f".include {ROOT}/build/spice/inductor3.spice"]) + "\n"


def job(item):
    point, seed, folder = item
    title, body = (ROOT / "benches" / "bias.sp").read_text().replace("$ROOT", str(ROOT)).split("\n", 1)
    netlist = "\n".join((ROOT / "build" / "netlist" / f"{cell}.spice").read_text() for cell in CELLS)
    spice.batch(f"{title}\n{header(point, seed)}{netlist}\n{body}", folder, "bias", 600)
    return bias_figures.bias(folder, POINTS[point][4])["tail_error_signed_pct"]


def main(out, samples):
    out = Path(out)
    work = [(point, seed, out / point / f"sample_{seed:03d}") for point in POINTS for seed in range(samples + 1)]
    with ProcessPoolExecutor(max_workers=6) as pool:
        errors = dict(zip(((point, seed) for point, seed, _ in work), pool.map(job, work)))
    for point in POINTS:
        drawn = [errors[point, seed] for seed in range(1, samples + 1)]
        worst = max(range(1, samples + 1), key=lambda seed: abs(errors[point, seed]))
        print(f"{point}: nominal {errors[point, 0]:+.3f}%; over {samples} samples mean {statistics.mean(drawn):+.3f}%, "
              f"sigma {statistics.stdev(drawn):.3f}%, worst {errors[point, worst]:+.3f}% (sample {worst}), "
              f"{sum(abs(value) > 5 for value in drawn)} over 5%")


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        sys.exit("usage: tail_crossings.py OUT [SAMPLES]")
    main(sys.argv[1], int(sys.argv[2]) if len(sys.argv) == 3 else 40)
