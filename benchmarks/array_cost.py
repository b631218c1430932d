"""Cost of the bandgap's npn13G2 array in a lock transient of the divider core. Run from the
project root:
    .venv/bin/python benchmarks/array_cost.py [BGR_YAML] [FOLDER]
"""
import os
import sys
import time
from pathlib import Path

from spicelib import RawRead

from darlock import bgr, design, lock, scan, tools
from darlock import spice as ngspice
from darlock.lock import Transient
from darlock.size import SizeError, benches

CORE = "designs/ilfd2.yaml"
FIN = 24e9
VINJ = 0.2                      # V pp differential, open-circuit
STOP_S = 35e-9
TIMEOUT_S = 3600


def calibration(path, corner):
    """Gate bias and band code that darlock size ilfd found for the corner."""
    sizing = tools.read_yaml(path, scan.ScanError, "design", "no such design file").get("sizing", {})
    cases = [case for label, case in sizing.get("cases", {}).items()
             if label.rsplit("_k", 1)[0] == corner and case.get("k_from") == "model"]
    try:
        return float(cases[0]["gate_bias_v"]), int(sizing["band"]["codes"][corner])
    except (IndexError, KeyError, TypeError, ValueError):
        raise scan.ScanError(f"{path}: no gate bias or band code for {corner}") from None


# EXTRA CIRCUITS

def whole_cell(cell):
    return "\n".join([
        "* BANDGAP BESIDE THE CORE (study bench only)",
        ".include bgr.spice",
        f"VDDA VDDA 0 {cell.supply_v:g}",
        "VIREF IREF 0 0.4",
        "XBGR VDDA VREF IREF 0 bgr",
        ""])


def array_only(cell):
    array = cell.array
    single = array.single_instance_ua * array.single * 1e-6
    lines = ["* ARRAY BESIDE THE CORE (study bench only)",
             f"IQA 0 na {single:.6g}",
             f"IQB 0 nb1 {single / array.k:.6g}"]
    for name, (nets, model, params, _) in bgr.instances(cell).items():
        if model != "npn13G2":
            continue
        # The sense device's collector is tied to the single unit's node, because the PMOS
        # mirror that holds it in the cell is left out.
        nets = ["0" if net == "VSS" else "na" if net == "cs" else net for net in nets]
        values = " ".join(f"{key}={value:g}" for key, value in params.items())
        lines.append(f"{name} {' '.join(nets)} {model} {values}")
    return "\n".join(lines + [""])


def beside(deck, extra):
    head, tran, tail = deck.partition("\n.tran ")
    return f"{head}\n{extra}{tran}{tail}"


# RUNS

def timed(job, deck, files):
    folder = benches.prepare(job.folder, job.design, job.inductor)
    for name, text in files.items():
        (folder / name).write_text(text)
    start = time.perf_counter()
    ngspice.batch(deck, folder, "bench", TIMEOUT_S, ("-r", "bench.raw"))
    wall = time.perf_counter() - start
    result = lock.measure(lock.read(RawRead(str(folder / "bench.raw"), verbose=False)), job.fin, job.ratio, False)
    return wall, result


def main():
    cell_path = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("designs/bgr.yaml")
    folder = Path(sys.argv[2]) if len(sys.argv) > 2 else Path("build/bench/array_cost")
    try:
        cell = bgr.load(cell_path)
        sized = scan.load(CORE)
        vb, code = calibration(CORE, "tt")
    except (design.DesignError, scan.ScanError) as error:
        sys.exit(f"array_cost: {error}")
    corner = benches.corners(["tt"])[0]
    count = sum(model == "npn13G2" for _, model, _, _ in bgr.instances(cell).values())

    def job(name):
        return Transient(str(folder / name), sized.design, sized.tank, corner, vb, code, FIN, lock.pin_peak(VINJ), stop=STOP_S)

    deck = lock.deck(job("core"))
    cases = [("core alone", 0, "core", deck, {}),
             ("core and bgr cell", count, "bgr", beside(deck, whole_cell(cell)), {"bgr.spice": bgr.subcircuit(cell)}),
             ("core and array", count, "array", beside(deck, array_only(cell)), {})]

    walls = {}
    rows = []
    for label, instances, name, text, files in cases:
        try:
            wall, result = timed(job(name), text, files)
        except (ngspice.SpiceError, SizeError) as error:
            print(f"{label}: failed ({error})", file=sys.stderr)
            rows.append((label, instances, "failed", "", ""))
            continue
        walls[name] = wall
        against = f"{wall / walls['core']:.2f}" if "core" in walls else ""
        rows.append((label, instances, f"{wall:.1f}", against, f"{result.sideband_dbc:.1f}"))

    print(f"{cell_path}, tt, code {code}, vb {vb:.4f} V, fin {FIN / 1e9:g} GHz, {VINJ * 1e3:.0f} mVpp, "
          f"{STOP_S * 1e9:g} ns at {lock.STEP_S * 1e12:g} ps; one thread a run, {os.cpu_count()} cores")
    print(f"{'case':<20}{'npn13G2':>9}{'wall s':>9}{'x core':>8}{'sideband dBc':>14}")
    for label, instances, wall, against, dbc in rows:
        print(f"{label:<20}{instances:>9}{wall:>9}{against:>8}{dbc:>14}")
    for name, label in (("bgr", "bgr cell"), ("array", "array alone")):
        if "core" in walls and name in walls:
            print(f"per npn13G2 instance, {label}: {(walls[name] - walls['core']) / count * 1e3:.0f} ms")
    if len(walls) < len(cases):
        sys.exit(1)


if __name__ == "__main__":
    main()
