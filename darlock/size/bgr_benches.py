import math
import shutil
from dataclasses import replace
from pathlib import Path

import numpy as np

from darlock import bgr, conditions, loop, spice, tools
from darlock.size import SizeError
from darlock.size.benches import corners

TIMEOUT_S = 600
IREF_SWEEP = (0.15, 0.75)       # V, the tail node's range over the corners (R10, R14)
LOOP_NETS = ("pg", "cg")        # the first amplifier's loop at the mirror gate, the second's at the cascode gate
CONDITIONS = ("iref_v", "ramp_s", "observe_s")


def bench_conditions():
    """IREF's drain, the supply ramp and the time VREF is read, from the include that signoff's
    decks of the cell share."""
    try:
        return conditions.read(conditions.BGR, CONDITIONS)
    except conditions.ConditionError as error:
        raise SizeError(str(error)) from None


def observe_s():
    return bench_conditions()["observe_s"]


# CORNERS

def corner_set(names=("tt", "slow_cold", "fast_hot")):
    return {corner.name: corner for corner in corners(list(names))}


def crossings():
    """Transistors against passives, and the supplies swapped at the two ends."""
    tt, slow, fast = (corner_set()[name] for name in ("tt", "slow_cold", "fast_hot"))
    return [
        replace(slow, name="slow_high_supply", vdd=fast.vdd),
        replace(fast, name="fast_low_supply", vdd=slow.vdd),
        replace(slow, name="slow_passives_bcs", res=fast.res, cap=fast.cap, vdd=tt.vdd),
        replace(fast, name="fast_passives_wcs", res=slow.res, cap=slow.cap, vdd=tt.vdd),
    ]


def loop_points():
    """The three corners, and slow_cold's process and temperature at 1.2 and 1.32 V and
    fast_hot's at 1.08 V: the corners alone hid the first loop's oscillation (R25)."""
    named = corner_set()
    slow, fast = named["slow_cold"], named["fast_hot"]
    return [*named.values(), replace(slow, name="slow_cold_1v2", vdd=1.2),
            replace(slow, name="slow_cold_1v32", vdd=1.32), replace(fast, name="fast_hot_1v08", vdd=1.08)]


# RUNS

def run(design, corner, analysis, folder, name="bench", mismatch=False, seed=1, ramp=False, iref_v=None,
        groups=bgr.GROUPS, offset_v=0.0, probes=False, cut=()):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    spice.prepare(folder)
    cell = bgr.subcircuit(design, groups if mismatch else bgr.GROUPS, offset_v, probes)
    try:
        for net in cut:
            cell = loop.split(cell, bgr.CELL, net)
    except loop.LoopError as error:
        raise SizeError(str(error)) from None
    (folder / "bgr.spice").write_text(cell)
    deck = tools.templates().get_template("bgr_bench.cir.j2").render(
        title=f"bgr {name}, {corner.name}", corner=corner, seed=seed, mismatch=mismatch, conditions=conditions.BGR,
        ramp=ramp, iref_v=f"{iref_v:g}" if iref_v is not None else "{iref_v}", analysis=analysis)
    try:
        return spice.batch(deck, folder, name, TIMEOUT_S)
    except spice.SpiceError as error:
        raise SizeError(str(error)) from None


def table(folder, name, columns):
    """The columns that wrdata wrote: ngspice gives each vector with its own scale."""
    path = Path(folder) / name
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SizeError(f"{path}: no results ({error})") from None
    if data.shape[1] != 2 * columns or data.shape[0] < 1:
        raise SizeError(f"{path}: {data.shape[1]} columns where {2 * columns} were expected")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(columns)]


def box_ppm(temperature, vref):
    """Box temperature coefficient: (max - min) / (mean x span)."""
    temperature, vref = np.asarray(temperature, dtype=float), np.asarray(vref, dtype=float)
    if temperature.size < 2 or temperature.size != vref.size or not np.all(np.isfinite(vref)):
        raise SizeError("a box TC needs two or more finite points, one VREF for each temperature")
    span = float(temperature.max() - temperature.min())
    mean = float(vref.mean())
    if span <= 0 or mean <= 0:
        raise SizeError("a box TC needs a temperature span and a positive VREF")
    return float((vref.max() - vref.min()) / (mean * span) * 1e6)


def settle_error(final, operating):
    if not (math.isfinite(final) and math.isfinite(operating)) or operating <= 0:
        raise SizeError(f"settling needs a finite VREF and a positive operating point, not {final!r}, {operating!r}")
    return final / operating - 1


def tc(design, corner, folder, cold=-40.0, hot=125.0, step=5.0):
    run(design, corner, f"dc temp {cold:g} {hot:g} {step:g}\nwrdata tc.txt v(vref)", folder, "tc")
    temperature, (vref,) = table(folder, "tc.txt", 1)
    return temperature, vref, box_ppm(temperature, vref)


def operating(design, corner, folder, mismatch=False, seed=1, groups=bgr.GROUPS, iref_v=None, probes=False,
              offset_v=0.0):
    saved = "v(vref) v(x1.na) v(x1.nb) v(x1.pg) v(x1.d3) i(viref) i(vdda)"
    if probes:
        saved += " i(v.x1.vmpa) i(v.x1.vmp3) i(v.x1.vmpr)"
    run(design, corner, f"op\nwrdata op.txt {saved}", folder, "op", mismatch, seed, groups=groups,
        iref_v=iref_v, probes=probes, offset_v=offset_v)
    _, values = table(folder, "op.txt", len(saved.split()))
    return dict(zip(saved.split(), (float(value[0]) for value in values)))


def startup(design, corner, folder, mismatch=False, seed=1, offset_v=0.0):
    """VREF at observe_s after a ramp from 0 V over ramp_s (bench_conditions()), against the
    operating point of the same circuit, its offset included."""
    point = operating(design, corner, Path(folder) / "op", mismatch, seed, offset_v=offset_v)["v(vref)"]
    folder = Path(folder) / "ramp"
    run(design, corner, "tran 20n $&observe_s uic\nwrdata ramp.txt v(vref)", folder, "startup", mismatch,
        seed, ramp=True, offset_v=offset_v)
    time, (vref,) = table(folder, "ramp.txt", 1)
    if time[-1] < observe_s() * 0.999:
        raise SizeError(f"{folder}: the ramp stopped at {time[-1] * 1e6:.2f} us")
    return point, float(vref[-1]), settle_error(float(vref[-1]), point)


def loop_margins(design, corner, folder, mismatch=False, seed=1):
    """Phase margin in degrees and unity-gain frequency of each loop of LOOP_NETS, by double
    injection with both loops' DC paths kept (darlock/loop.py, the loop bench's method)."""
    run(design, corner, loop.analysis(LOOP_NETS), folder, "loop", mismatch, seed, cut=LOOP_NETS)
    try:
        return {net: loop.margin(*loop.loop_gain(folder, net)) for net in LOOP_NETS}
    except loop.LoopError as error:
        raise SizeError(f"{folder}: {error}") from None


def copy_error(design, corner, folder):
    """The mirror's copies over the tail node's range: IREF (MPR) against branch A per finger, and
    the R3 branch (MP3) against branch B (MPB). The sweep of IREF's drain runs as one DC sweep, because
    separate operating points with IREF above the core node converge slowly."""
    low, high = IREF_SWEEP
    saved = "i(v.x1.vmpa) i(v.x1.vmpb) i(v.x1.vmp3) i(v.x1.vmpr)"
    run(design, corner, f"dc VIREF {low:g} {high:g} 0.05\nwrdata copy.txt {saved}", folder, "copy", probes=True)
    drain, (branch_a, branch_b, r3, iref) = table(folder, "copy.txt", 4)
    per_finger = branch_a / design.fingers["a_fingers"]
    return [{"drain_v": round(float(v), 3),
             "iref": float(i / (a * design.fingers["iref_fingers"]) - 1),
             "r3": float(j / b - 1)}
            for v, a, b, i, j in zip(drain, per_finger, branch_b, iref, r3)]


# MEASURED DEVICE DATA

def rppd_sheet(folder, width_um):
    """Resistance of an rppd segment of width_um against its length, at tt and 27 C: per um and
    the two ends."""
    lengths = (5.0, 40.0)
    lines = [f"V{index} r{index} 0 1\nXR{index} r{index} 0 0 rppd w={width_um * 1e-6:g} l={length * 1e-6:g} b=0"
             for index, length in enumerate(lengths)]
    corner = corner_set(["tt"])["tt"]
    deck = (f"* rppd segments\n.lib cornerRES.lib {corner.res}\n.temp 27\n" + "\n".join(lines)
            + "\n.control\nop\nwrdata rppd.txt " + " ".join(f"i(v{index})" for index in range(len(lengths)))
            + "\n.endc\n.end\n")
    folder = Path(folder)
    try:
        spice.batch(deck, folder, "rppd", TIMEOUT_S)
    except spice.SpiceError as error:
        raise SizeError(str(error)) from None
    _, currents = table(folder, "rppd.txt", len(lengths))
    resistance = [1 / abs(float(current[0])) for current in currents]
    per_um = (resistance[1] - resistance[0]) / (lengths[1] - lengths[0])
    return per_um, resistance[0] - per_um * lengths[0]


def finger_gm_over_id(finger, current, folder):
    """gm/Id of one mirror finger at its current, from two operating points 10% apart."""
    deck = (f"* mirror finger\n.lib cornerMOSlv.lib mos_tt\n.temp 27\nVDD vdd 0 1.2\n"
            f"I1 d1 0 {current:g}\nX1 d1 d1 vdd vdd {bgr.PMOS} w={finger.w_um * 1e-6:g} l={finger.l_um * 1e-6:g}\n"
            f"I2 d2 0 {current * 1.1:g}\nX2 d2 d2 vdd vdd {bgr.PMOS} w={finger.w_um * 1e-6:g} l={finger.l_um * 1e-6:g}\n"
            ".control\nop\nwrdata finger.txt v(d1) v(d2)\n.endc\n.end\n")
    try:
        spice.batch(deck, folder, "finger", TIMEOUT_S)
    except spice.SpiceError as error:
        raise SizeError(str(error)) from None
    _, (first, second) = table(folder, "finger.txt", 2)
    step = float(first[0] - second[0])
    if step <= 0:
        raise SizeError(f"{folder}: the finger's gate did not move with its current")
    return math.log(1.1) / step
