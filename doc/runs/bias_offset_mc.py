"""The bias amplifier's input offset over mismatch, run outside CI for the sizing of the bias cell
(doc/bias.md):

    .venv/bin/python doc/runs/bias_offset_mc.py OUT [SAMPLES]      from the project's root

The bias cell of designs/bias.yaml alone, VCC up so that the hold has released, REF held at the
sense voltage and SENSE swept by +/-3 mV about it. The offset is the difference at which VB sits
at the macro's operating gate of the corner. tt and slow_cold, senses of 20 and 30 mV, the kit's
MOS and resistor mismatch, seeds 1 to SAMPLES (200), one thread a run. The gain is the slope of
VB against SENSE - REF at that point.
"""
import statistics
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from darlock import bias, kit, spice, wrdata  # noqa: E402

MODELS = kit.pdk_root() / "libs.tech" / "ngspice" / "models"
CORNERS = {"tt": ("tt", "typ", 27, 1.2, 0.668), "slow_cold": ("ss", "wcs", -40, 1.08, 0.756)}   # ..., VB in the macro (designs/ilfd2.yaml)
SENSES = (0.020, 0.030)
SPAN = 0.003


def deck(corner, sense, seed):
    process, res, temp, vdd, _ = CORNERS[corner]
    return "\n".join([
        f"* bias amplifier offset, {corner}, {sense * 1e3:g} mV, sample {seed}",
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}_mismatch", f".lib {MODELS}/cornerRES.lib res_{res}_mismatch",
        f".lib {MODELS}/cornerCAP.lib cap_typ", f".temp {temp}", f".option seed={seed} gmin=1e-13",
        bias.subcircuit(bias.load(ROOT / "designs" / "bias.yaml")),
        f"VDDA VDDA 0 {vdd}", f"VCC VCC 0 {vdd}", f"VREF REF 0 {sense}", "VD SENSE REF 0",
        "XB VDDA VCC IREF REF SENSE VB 0 bias",
        ".control", f"dc VD {-SPAN} {SPAN} 1e-5", "wrdata offset.txt v(vb)", ".endc", ".end"]) + "\n"


def job(item):
    folder, corner, sense, seed = item
    spice.batch(deck(corner, sense, seed), folder, "offset", 120)
    rows = wrdata.rows(Path(folder) / "offset.txt", 2, RuntimeError)
    difference = np.array([row[0] for row in rows])
    gate = np.array([row[1] for row in rows])
    target = CORNERS[corner][4]
    if not gate.min() < target < gate.max():
        raise RuntimeError(f"{folder}: VB runs from {gate.min():.3f} to {gate.max():.3f} V, not through {target} V")
    order = np.argsort(gate)
    offset = float(np.interp(target, gate[order], difference[order]))
    gain = float(np.interp(offset, difference, np.abs(np.gradient(gate, difference))))
    return offset, gain


def main(out, samples):
    out = Path(out)
    cases = [(corner, sense) for corner in CORNERS for sense in SENSES]
    work = [(out / f"{corner}_{sense * 1e3:g}mV" / f"run_{seed:03d}", corner, sense, seed)
            for corner, sense in cases for seed in range(1, samples + 1)]
    with ProcessPoolExecutor(max_workers=6) as pool:
        results = list(pool.map(job, work))
    for index, (corner, sense) in enumerate(cases):
        case = [offset for offset, _ in results[index * samples:(index + 1) * samples]]
        gains = [gain for _, gain in results[index * samples:(index + 1) * samples]]
        print(f"{corner}, sense {sense * 1e3:g} mV: mean {statistics.mean(case) * 1e3:+.4f} mV, "
              f"sigma {statistics.stdev(case) * 1e3:.4f} mV ({statistics.stdev(case) / sense * 100:.2f}% of the sense), "
              f"worst {max(map(abs, case)) * 1e3:.3f} mV; gain dVB/d(SENSE - REF) median {statistics.median(gains):.0f}, "
              f"least {min(gains):.0f}")


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        sys.exit("usage: bias_offset_mc.py OUT [SAMPLES]")
    main(sys.argv[1], int(sys.argv[2]) if len(sys.argv) == 3 else 200)
