"""The bias cell's study runs outside CI (doc/bias.md), on the schematic netlists of make layout:

    .venv/bin/python doc/runs/bias_study.py OUT      from the project's root, after make layout

- loop: the bias loop's margin at the rhigh corners that signoff's runs do not hold: tt with res
  bcs and with res wcs, slow_cold with res bcs and fast_hot with res wcs, each at 1.08, 1.2 and
  1.32 V (benches/loop.py's cut at xbias.VB),
- vcc_early: VCC stepped 10 us after VDDA's ramp has ended, at the three corners (the bench
  vcc_late steps it once the bandgap has settled),
- supply: the macro's operating point with the injection at zero, the currents into VDDA and VCC.

Each run has its own folder under OUT, one thread and no mismatch.
"""
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from benches import bias_figures, loop as loop_bench  # noqa: E402
from darlock import conditions, kit, loop, spice, wrdata  # noqa: E402

MODELS = kit.pdk_root() / "libs.tech" / "ngspice" / "models"
CORNERS = {      # process, res, cap, hbt, temp C, V
    "tt": ("tt", "typ", "typ", "typ", 27, 1.2),
    "slow_cold": ("ss", "wcs", "wcs", "wcs", -40, 1.08),
    "fast_hot": ("ff", "bcs", "bcs", "bcs", 125, 1.32),
}
LOOP_CORNERS = {   # signoff's corners at the rhigh corner that signoff does not run with them
    "tt_res_bcs": ("tt", "bcs", "typ", "typ", 27),
    "tt_res_wcs": ("tt", "wcs", "typ", "typ", 27),
    "slow_cold_res_bcs": ("ss", "bcs", "wcs", "wcs", -40),
    "fast_hot_res_wcs": ("ff", "wcs", "bcs", "bcs", 125),
}
for _name, _point in LOOP_CORNERS.items():
    for _vdd in (1.08, 1.2, 1.32):
        CORNERS[f"{_name}_{_vdd:g}v"] = _point + (_vdd,)
CELLS = ("ilfd2_core", "bgr", "bias", "sense", "ilfd2")


def header(corner):
    process, res, cap, hbt, temp, vdd = CORNERS[corner]
    return "\n".join([f"* {corner}",
                      f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
                      f".lib {MODELS}/cornerRES.lib res_{res}",
                      f".lib {MODELS}/cornerCAP.lib cap_{cap}",
                      f".lib {MODELS}/cornerHBT.lib hbt_{hbt}",
                      f".lib {MODELS}/cornerDIO.lib dio_{process}",
                      f".temp {temp}", f".param vdd={vdd}",
                      f".include {ROOT}/build/spice/inductor3.spice"]) + "\n"


def netlist(cells=CELLS):
    return "\n".join((ROOT / "build" / "netlist" / f"{cell}.spice").read_text() for cell in cells)


def fixture(name):
    return (ROOT / "benches" / name).read_text().replace("$ROOT", str(ROOT))


def loop_run(corner, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(corner))
    text = loop_bench.deck(folder / "header.spice", netlist(), fixture("loop_bias.sp"), ["xbias.VB"])
    spice.batch(text, folder, "loop", 600)
    return loop.margin(*loop.loop_gain(folder, "VB"))


def vcc_early(corner, folder):
    """benches/vcc_late.sp with VCC stepped at 20 us, 10 us after VDDA's 10 us ramp."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    times = folder / "times.inc"
    times.write_text(".param vcc_step_s=20e-6\n.csparam vcc_end_s=40e-6\n")
    title, body = fixture("vcc_late.sp").replace(f"{ROOT}/benches/bias_conditions.inc", str(times)).split("\n", 1)
    spice.batch(f"{title}\n{header(corner)}{netlist()}\n{body}", folder, "vcc", 1200)
    return bias_figures.vcc_late(folder, times)


def supply(corner, folder):
    title, body = fixture("loop_bias.sp").split("\n", 1)
    body = body.replace(".end\n", ".control\nop\nwrdata supply.txt i(vdda) i(vcc)\n.endc\n.end\n")
    spice.batch(f"{title}\n{header(corner)}{netlist()}\n{body}", folder, "supply", 600)
    rows = wrdata.rows(Path(folder) / "supply.txt", 4, RuntimeError)
    return {"vdda_ma": -rows[0][1] * 1e3, "vcc_ma": -rows[0][3] * 1e3}


def job(item):
    kind, corner, folder = item
    if kind == "loop":
        margin, crossover = loop_run(corner, folder)
        return {"margin_deg": margin, "crossover_mhz": crossover / 1e6}
    if kind == "vcc_early":
        return vcc_early(corner, folder)
    return supply(corner, folder)


def main(out):
    out = Path(out)
    work = [("loop", corner, out / f"loop_{corner}") for corner in CORNERS if corner[-1] == "v"]
    work += [("vcc_early", corner, out / f"vcc_early_{corner}") for corner in ("tt", "slow_cold", "fast_hot")]
    work += [("supply", corner, out / f"supply_{corner}") for corner in ("tt", "slow_cold", "fast_hot")]
    with ProcessPoolExecutor(max_workers=4) as pool:
        for (kind, corner, _), result in zip(work, pool.map(job, work)):
            print(kind, corner, " ".join(f"{key}={value:.4g}" for key, value in result.items()), flush=True)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: bias_study.py OUT")
    main(sys.argv[1])
