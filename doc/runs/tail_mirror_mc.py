"""The tail mirror's mismatch alone, run once outside CI for the sizing of the bias cell's
reference device (doc/bias.md):

    .venv/bin/python doc/runs/tail_mirror_mc.py OUT      from the project's root

Minj as the mirror design of issue 24 drew it (44/0.13 um, one instance of 8 fingers) against
K instances of one of its fingers (5.5/0.13 um) carrying K x 250 uA, both drains held at 0.38 V,
the reference's gate set by a high-gain loop. tt, 27 C, the kit's MOS mismatch, 200 samples a
case with seeds 1 to 200, one thread a run. Cases: K = 1, 2, 4 and 8 with every device's mismatch, and K = 1 with only the
reference's or only Minj's (mm_ok=0 on the other).
"""
import re
import statistics
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from darlock import kit, spice  # noqa: E402

SAMPLES = 200
FINGER_A = 250e-6
DRAIN_V = 0.38
MODELS = kit.pdk_root() / "libs.tech" / "ngspice" / "models"
CASES = [(1, "all"), (2, "all"), (4, "all"), (8, "all"), (1, "reference"), (1, "minj")]


def deck(seed, count, which):
    reference_flag = " mm_ok=0" if which == "minj" else ""
    minj_flag = " mm_ok=0" if which == "reference" else ""
    lines = [f"* tail mirror, {count} reference instances", f".lib {MODELS}/cornerMOSlv.lib mos_tt_mismatch",
             f".option seed={seed}", ".temp 27",
             f"IREF 0 ref {count * FINGER_A:g}", "E1 gate offset ref held 200", "VOFFSET offset 0 0.65",
             f"VHELD held 0 {DRAIN_V}", f".nodeset v(gate)=0.65 v(ref)={DRAIN_V}"]
    lines += [f"XR{index} ref gate 0 0 sg13_lv_nmos w=5.5u l=0.13u ng=1{reference_flag}" for index in range(count)]
    lines += [f"VMINJ tail 0 {DRAIN_V}", f"XMINJ tail gate 0 0 sg13_lv_nmos w=44u l=0.13u ng=8{minj_flag}",
              ".control", "op", "let tail_a = -i(vminj)", "print tail_a", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def job(item):
    folder, seed, count, which = item
    text = spice.batch(deck(seed, count, which), folder, "mirror", 120)
    match = re.search(r"^tail_a = ([-+\d.e]+)", text, re.MULTILINE)
    if match is None:
        raise RuntimeError(f"{folder}: no tail current printed")
    return float(match.group(1)) / (8 * FINGER_A) - 1


def main(out):
    out = Path(out)
    work = [(out / f"k{count}_{which}" / f"run_{seed:03d}", seed, count, which)
            for count, which in CASES for seed in range(1, SAMPLES + 1)]
    with ProcessPoolExecutor(max_workers=6) as pool:
        errors = list(pool.map(job, work))
    for index, (count, which) in enumerate(CASES):
        case = errors[index * SAMPLES:(index + 1) * SAMPLES]
        print(f"K {count}, mismatch of {which}: mean {statistics.mean(case) * 100:+.2f}%, "
              f"sigma {statistics.stdev(case) * 100:.2f}%, worst {max(map(abs, case)) * 100:.2f}%")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: tail_mirror_mc.py OUT")
    main(sys.argv[1])
