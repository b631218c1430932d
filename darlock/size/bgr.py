import math
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
import yaml

from darlock import bgr, bgr_mc, kit, loop, spice, tools
from darlock.design import Mos, Plate
from darlock.size import SizeError
from darlock.size import bgr_benches as benches
from darlock.size.bgr_benches import (IREF_SWEEP, LOOP_NETS, copy_error, corner_set, crossings, finger_gm_over_id,
                                      loop_margins, loop_points, operating, rppd_sheet, startup, tc)

ROOT = Path(__file__).resolve().parents[2]
ARRAY = ROOT / "data" / "array.yaml"
PELGROM = ROOT / "data" / "pelgrom.yaml"

CORE_NODE_V = 0.7               # V, na and nb at tt, for the first estimate of branch B's current
WIDTH_UM = 2.0                  # rppd segments: twice the old 1 um halves their mismatch at the same count (R26)
SIZING_FRACTION = 0.8           # the input pair is sized for this part of the amplifier's share
COPY_FRACTION = 0.7             # the copy pair for this part of the mirror's: the kit reads some 20% above gm/Id A_VT / sqrt(W L)
R2A_SEGMENTS = 4
FINGER_UM = (4.56, 2.5)         # W, L of a mirror finger, 3 to 4 uA each
FINGER_ASPECT = 4.56 / 2.5      # W/L of a finger and of the copy pair
PAIR_ASPECT = 0.3               # W/L of the input pair: Vgs enough at -40 C and 1.08 V, weak enough inversion at 125 C (doc/bgr_sizing.md)
LEAST_PAIR_L_UM = 1.0           # the kit's threshold has no floor from 1 um
SETTLE_LIMIT = 0.01
TC_LIMIT_PPM = 40.0
FORCED_OFFSET_V = 1e-3          # about three sigma of the amplifier's offset
COPY_TEMPS = (-40.0, 27.0, 125.0)
LEAST_MARGIN_DEG = loop.LEAST_MARGIN_DEG    # each loop at every point of loop_points() and every sample

# sizes of the amplifiers, the start-up and their bias, from the schematic study of the
# bandgap (doc/bgr_sizing.md); the input pair and the copy pair are sized here
DEVICES = {
    "cascode": (100.0, 0.3, 10),
    "cascode_r3": (100.0, 0.3, 10),  # as IREF's at a 37th of its current; one at IREF's density rang after the ramp
    "standing": (0.15, 40.0, 1),    # with the tails 1:1 on nbias, 0.15/20 um lifted VREF at -40 C and 1.08 V (doc/bgr_sizing.md)
    # one finger's current in nbias (FINGERS) and in each tail, 1:1: the first loop's crossover
    # falls with the first pair's gm, and the start-up's lift of nbias reaches the tails whole (R25)
    "tail": (2.0, 2.0, 1),
    "load": (12.0, 13.0, 1),        # half a finger's current at the finger's Vsg, so pg sits at o1x
    "tail_second": (2.0, 2.0, 1),
    "pair_second": (4.0, 4.0, 1),
    "load_second": (10.0, 1.0, 1),
    "output_second": (20.0, 1.0, 2),
    "sense_mirror": (4.0, 1.0, 1),
    "release_pull": (0.15, 20.0, 1),
    "start": (1.0, 0.5, 1),
    "start_bias": (1.0, 2.0, 1),    # lifts the amplifiers' bias with Mst; at 0.15/5 um VREF came 47 us after the ramp began in a slow_cold sample
}
FINGERS = {"bias_fingers": 1}
# pg's compensation: cap_cmim, whose kit cell holds at most 8 pF, so it is repeated; a PMOS
# capacitor of the same value drew enough gate current to move VREF by 0.27% at tt (R25)
CAPACITORS = {"compensation": (72.0, 72.0), "miller": (20.0, 20.0)}
COMPENSATION_INSTANCES = 6



@dataclass(frozen=True)
class Request:
    vdd: float
    ratio: int
    cold: float
    hot: float
    folder: Path
    command: str
    array: Path = ARRAY
    pelgrom: Path = PELGROM
    jobs: int | None = None
    seed: int = 7
    runs: int = 40
    iref: float | None = None       # A at IREF; None: as many fingers as branch A


def check_request(request):
    if not (isinstance(request.vdd, (int, float)) and math.isfinite(request.vdd) and request.vdd > 0):
        raise SizeError(f"--vdd {request.vdd!r}: the supply must be a positive voltage")
    if not request.cold < request.hot:
        raise SizeError(f"--temp {request.cold:g},{request.hot:g}: give the cold end first, then the hot end")
    if request.runs < 2:
        raise SizeError(f"--runs {request.runs}: at least 2 are needed for a sigma")
    if request.iref is not None and not (math.isfinite(request.iref) and request.iref > 0):
        raise SizeError(f"--iref {request.iref!r}: the reference current must be above zero")
    corner_set()


# INPUTS

def read_array(path, ratio):
    data = tools.read_yaml(path, SizeError, "array study", "no such file; `darlock array` writes it")
    try:
        kit.require_kit(data["kit"])
        array, currents = data["array"], data["currents"]
        found = {key: array[key] for key in ("group", "single_instances", "unit_instances", "k", "rows", "columns",
                                             "dummies", "sense", "single_instance_ua", "hbt_share_pct")}
        found["core"] = {key: float(data["core"][key]) for key in ("r1_ohm", "r2_ohm", "r3_ohm")}
        found["group_cold_na"] = float(currents["group_instance_na"][-40])
        found["dvbe_check_pct"] = float(data["dvbe_check_pct"])
    except kit.KitError as error:
        raise SizeError(f"{path}: {error}") from None
    except (KeyError, TypeError, ValueError):
        raise SizeError(f"{path}: not an array study of `darlock array` (array, currents, core and "
                        "dvbe_check_pct are needed)") from None
    if found["group"] != ratio:
        raise SizeError(f"--ratio {ratio}: {path} is the study of a 1 + {found['group']} array; run "
                        f"`darlock array --ratio {ratio}` and give its file with --array")
    return found


def read_pelgrom(path):
    data = tools.read_yaml(path, SizeError, "coefficient file", "no such file; `darlock pelgrom` writes it")
    try:
        return {device: float(data[device]["a_vt_mv_um"]) for device in (bgr.NMOS, bgr.PMOS)}
    except (KeyError, TypeError, ValueError):
        raise SizeError(f"{path}: needs a_vt_mv_um of {bgr.NMOS} and {bgr.PMOS}") from None


# SIZES

def pair_size(a_vt_mv_um, sensitivity, load_sigma_mv):
    """The input pair whose offset, with the loads', keeps VREF's amplifier share within its
    budget: sigma(VREF) = sensitivity x sigma(Vos), Vos = pair and loads in root sum."""
    total_mv = SIZING_FRACTION * bgr.SHARES["amplifier"] * bgr.VREF_TARGET / sensitivity * 1e3
    if not load_sigma_mv < total_mv:
        raise SizeError(f"the amplifier's loads alone give {load_sigma_mv:.3f} mV of offset, the whole "
                        f"{total_mv:.3f} mV that the amplifier's share allows")
    pair_mv = math.sqrt(total_mv ** 2 - load_sigma_mv ** 2)
    area = (a_vt_mv_um / pair_mv) ** 2
    length = max(LEAST_PAIR_L_UM, math.sqrt(area / PAIR_ASPECT))
    return Mos(bgr.NMOS, round(area / length, 2), round(length, 2), 1), pair_mv


def copy_size(a_vt_mv_um, gm_over_id):
    """The R1 branch's device and the R3 branch's copy of it, whose mismatch keeps VREF within the
    mirror's share: sigma(dI/I) = gm/Id x A_VT / sqrt(W L), A_VT of a pair. Branch B sets the
    current, so this pair reaches VREF one to one, while branch A's k fingers only move the
    current ratio k, which reaches dVbe through a logarithm."""
    limit = COPY_FRACTION * bgr.SHARES["mirror"] / gm_over_id * 1e3          # mV of threshold difference
    area = (a_vt_mv_um / limit) ** 2
    length = math.sqrt(area / FINGER_ASPECT)
    return Mos(bgr.PMOS, round(length * FINGER_ASPECT, 2), round(length, 2), 1)


def build(array, finger, copy, pair, r1_l_um, r2_l_um, r1_segments, r3_segments, r3_l_um, vdd):
    devices = {key: Mos(bgr.PMOS if key in ("cascode", "cascode_r3", "standing", "load", "load_second", "output_second",
                                            "sense_mirror", "start", "start_bias") else bgr.NMOS, *size)
               for key, size in DEVICES.items()}
    devices["pair"] = pair
    k = array["k"]
    return bgr.Bandgap(
        path=Path("designs/bgr.yaml"), kit=kit.KIT, origin="", supply_v=vdd,
        array=bgr.Array(array["group"], array["unit_instances"], k, array["rows"], array["columns"],
                        array["dummies"], array["sense"], array["single_instance_ua"], 1, (1,) * array["group"],
                        array["single_instances"]),
        unit=Plate(WIDTH_UM, r2_l_um),
        segments={"r1": r1_segments, "r2a": R2A_SEGMENTS, "r2b": k * R2A_SEGMENTS, "r3": r3_segments},
        finger=finger, copy=copy,
        fingers={**FINGERS, "a_fingers": k, "iref_fingers": k},
        devices=devices,
        compensation=Plate(*CAPACITORS["compensation"]), compensation_instances=COMPENSATION_INSTANCES,
        miller=Plate(*CAPACITORS["miller"]),
        r1_segment=Plate(WIDTH_UM, r1_l_um), r3_segment=Plate(WIDTH_UM, r3_l_um))


# SIZING

def fingers_for(current, per_finger):
    """The mirror fingers nearest to current, one at least."""
    if not per_finger > 0:
        raise SizeError(f"IREF carries {per_finger * 1e6:.3f} uA a finger at tt; the bandgap is not running")
    return max(1, round(current / per_finger))


def _segment_l(resistance, per_um, ends):
    length = (resistance - ends) / per_um
    if length < 1.0:
        raise SizeError(f"a {resistance:.0f} ohm rppd segment would be {length:.2f} um long, below 1 um")
    return round(length, 3)


def size(request, progress=None):
    """The bandgap's sizes: the array from its study, the mirror finger and the input pair from the
    measured coefficients, and R1 tuned on the whole circuit for a flat VREF at tt."""
    def tick(count=1):
        if progress:
            progress(count)

    array = read_array(request.array, request.ratio)
    coefficients = read_pelgrom(request.pelgrom)
    folder = Path(request.folder)
    folder.mkdir(parents=True, exist_ok=True)
    k = array["k"]
    ideal = array["core"]
    log = {}

    per_um, ends = rppd_sheet(folder / "rppd", WIDTH_UM)
    branch_b = array["single_instances"] * array["single_instance_ua"] * 1e-6 / k + CORE_NODE_V / ideal["r2_ohm"]
    gm_over_id = finger_gm_over_id(Plate(*FINGER_UM), branch_b, folder / "finger")
    tick()
    finger = Plate(*FINGER_UM)
    copy = copy_size(coefficients[bgr.PMOS], gm_over_id)
    load = DEVICES["load"]
    load_sigma = coefficients[bgr.PMOS] / math.sqrt(load[0] * load[1])
    # an offset moves nb against na, so branch B's current by Vos (1/R1 + 1/R2b), and VREF by R3 times it
    sensitivity = ideal["r3_ohm"] * (1 / ideal["r1_ohm"] + 1 / ideal["r2_ohm"])
    pair, pair_mv = pair_size(coefficients[bgr.NMOS], sensitivity, load_sigma)
    log.update(gm_over_id=gm_over_id, rppd_ohm_per_um=per_um, rppd_ends_ohm=ends, pair_sigma_mv=pair_mv,
               load_sigma_mv=load_sigma, sensitivity=sensitivity, branch_b_ua=branch_b * 1e6)

    unit_ohm = ideal["r2_ohm"] / (k * R2A_SEGMENTS)
    r2_l = _segment_l(unit_ohm, per_um, ends)
    r1_segments = max(1, round(ideal["r1_ohm"] / unit_ohm))
    r3_segments = max(1, round(ideal["r3_ohm"] / unit_ohm))
    tt = corner_set(["tt"])["tt"]
    tt = replace(tt, vdd=request.vdd)

    def design_at(r1_ohm, r3_ohm):
        return build(array, finger, copy, pair, _segment_l(r1_ohm / r1_segments, per_um, ends), r2_l, r1_segments,
                     r3_segments, _segment_l(r3_ohm / r3_segments, per_um, ends), request.vdd)

    # R1 FOR A FLAT VREF AT TT
    r3_ohm = ideal["r3_ohm"]

    def slope(r1_ohm, index):
        temperature, vref, _ = tc(design_at(r1_ohm, r3_ohm), tt, folder / f"tune_{index}", request.cold, request.hot)
        tick()
        return float(vref[-1] - vref[0]), float(np.interp(27.0, temperature, vref))

    tried = [(ideal["r1_ohm"], *slope(ideal["r1_ohm"], 0))]
    tried.append((ideal["r1_ohm"] * 1.02, *slope(ideal["r1_ohm"] * 1.02, 1)))
    for index in range(2, 8):
        (r_a, s_a, _), (r_b, s_b, _) = tried[-2], tried[-1]
        if s_a == s_b or abs(s_b) < 2e-6:
            break
        r_next = r_b - s_b * (r_b - r_a) / (s_b - s_a)
        if not 0.5 * ideal["r1_ohm"] < r_next < 2 * ideal["r1_ohm"]:
            raise SizeError(f"R1 tuning left the range: {r_next:.0f} ohm from an ideal {ideal['r1_ohm']:.0f} ohm")
        tried.append((r_next, *slope(r_next, index)))
    r1_ohm, last_slope, vref_mid = min(tried, key=lambda entry: abs(entry[1]))
    log["r1_tuning"] = [{"r1_ohm": round(r, 1), "vref_hot_less_cold_uv": round(s * 1e6, 2)} for r, s, _ in tried]

    # VREF AT ITS TARGET
    r3_ohm *= bgr.VREF_TARGET / vref_mid
    design = design_at(r1_ohm, r3_ohm)
    log.update(r1_ohm=r1_ohm, r3_ohm=r3_ohm, r2_unit_ohm=unit_ohm)

    # IREF'S FINGERS
    if request.iref is not None:
        per_finger = operating(design, tt, folder / "iref")["i(viref)"] / design.fingers["iref_fingers"]
        tick()
        count = fingers_for(request.iref, per_finger)
        design = replace(design, fingers={**design.fingers, "iref_fingers": count})
        log.update(iref_finger_ua=per_finger * 1e6, iref_fingers=count)
    return design, array, log


# STUDY

def _job(item):
    kind, design, corner, folder, extra = item
    if kind == "tc":
        temperature, vref, box = tc(design, corner, folder, *extra.get("span", (-40.0, 125.0)))
        return {"box_ppm": box, "vref_cold": float(vref[0]), "vref_mid": float(np.interp(27.0, temperature, vref)),
                "vref_hot": float(vref[-1])}
    if kind == "op":
        return operating(design, corner, folder, mismatch=True, seed=extra["seed"], groups=extra["groups"])
    if kind == "startup":
        point, final, error = startup(design, corner, folder, extra.get("mismatch", False), extra.get("seed", 1),
                                      extra.get("offset_v", 0.0))
        return {"operating_v": point, "final_v": final, "error": error}
    if kind == "copy":
        return copy_error(design, corner, folder)
    if kind == "loop":
        margins = loop_margins(design, corner, folder, extra.get("mismatch", False), extra.get("seed", 1))
        return {net: {"margin_deg": margin, "crossover_hz": crossover} for net, (margin, crossover) in margins.items()}
    raise ValueError(kind)


def study(design, request, progress=None):
    folder = Path(request.folder) / "study"
    named = corner_set()
    slow = named["slow_cold"]
    work = []

    def add(kind, corner, name, extra=None):
        work.append((kind, design, corner, folder / name, extra or {}))

    span = {"span": (request.cold, request.hot)}
    for name, corner in named.items():
        add("tc", corner, f"tc_{name}", span)
        add("startup", corner, f"startup_{name}")
    for corner in crossings():
        add("tc", corner, f"tc_{corner.name}", span)
    for sign in (1, -1):
        add("startup", slow, f"startup_offset_{'+' if sign > 0 else '-'}", {"offset_v": sign * FORCED_OFFSET_V})
    for temp in COPY_TEMPS:
        add("copy", replace(named["tt"], name=f"tt_at_{temp:g}C", temp=temp), f"copy_{temp:+.0f}")
    for index in range(request.runs):
        add("startup", slow, f"startup_mc/run_{index:03d}", {"mismatch": True, "seed": request.seed + index})
    for point in loop_points():
        add("loop", point, f"loop_{point.name}")
    work += bgr_mc.work(design, request.runs, request.seed, folder)

    results = spice.parallel(_job, work, request.jobs, progress)
    found = {str(item[3].relative_to(folder)): result for item, result in zip(work, results)}

    # each loop's worst point again over the mismatch samples
    points = {point.name: point for point in loop_points()}
    nominal = {name: found[f"loop_{name}"] for name in points}
    worst_points = {net: worst_point(nominal, net) for net in LOOP_NETS}
    work = []
    for name in dict.fromkeys(worst_points.values()):
        for index in range(request.runs):
            add("loop", points[name], f"loop_mc_{name}/run_{index:03d}", {"mismatch": True, "seed": request.seed + index})
    results = spice.parallel(_job, work, request.jobs, progress)
    found.update({str(item[3].relative_to(folder)): result for item, result in zip(work, results)})
    return summarize(found, request)


def worst_point(margins, net):
    """The point of least margin of net's loop; the first of equal margins."""
    if not margins:
        raise SizeError("no loop runs to take the worst of")
    return min(margins, key=lambda name: margins[name][net]["margin_deg"])


def summarize(found, request):
    names = [*corner_set(), *(corner.name for corner in crossings())]
    figures = {"tc": {name: found[f"tc_{name}"] for name in names}}
    figures["startup"] = {name: found[f"startup_{name}"] for name in corner_set()}
    figures["startup_offset"] = {sign: found[f"startup_offset_{sign}"] for sign in "+-"}
    runs = [found[f"startup_mc/run_{index:03d}"]["error"] for index in range(request.runs)]
    figures["startup_mismatch"] = {"runs": request.runs, "worst_error": worst(runs),
                                   "within": sum(abs(error) <= SETTLE_LIMIT for error in runs)}
    spreads = {}
    for group in bgr_mc.SETS:
        values = np.array([found[f"mc_{group}/run_{index:03d}"]["v(vref)"] for index in range(request.runs)])
        spreads[group] = {"mean_v": float(values.mean()), "sigma_over_mean": bgr_mc.spread(values)}
    figures["spread"] = spreads
    figures["copy"] = {temp: found[f"copy_{temp:+.0f}"] for temp in COPY_TEMPS}
    figures["loop"] = {point.name: found[f"loop_{point.name}"] for point in loop_points()}
    figures["loop_mismatch"] = {}
    for net in LOOP_NETS:
        name = worst_point(figures["loop"], net)
        samples = [found[f"loop_mc_{name}/run_{index:03d}"][net] for index in range(request.runs)]
        least = min(range(request.runs), key=lambda index: samples[index]["margin_deg"])
        figures["loop_mismatch"][net] = {"point": name, "runs": request.runs, "seed": request.seed,
                                         "least_margin_deg": samples[least]["margin_deg"],
                                         "least_crossover_hz": samples[least]["crossover_hz"],
                                         "least_run": least,
                                         "within": sum(sample["margin_deg"] >= LEAST_MARGIN_DEG for sample in samples)}
    return figures


# OUTPUT

def _plate(plate):
    return {"w_um": plate.w_um, "l_um": plate.l_um}


def _mos(device):
    return {"w_um": device.w_um, "l_um": device.l_um, **({"ng": device.ng} if device.ng != 1 else {})}


def _round(value, digits=6):
    if isinstance(value, dict):
        return {key: _round(item, digits) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [_round(item, digits) for item in value]
    if isinstance(value, (float, np.floating)):
        return float(f"{float(value):.{digits}g}")
    return value


def text(design, array, log, figures, command, source):
    data = {
        "command": command,
        "kit": kit.KIT,
        "cell": bgr.CELL,
        "supply_v": design.supply_v,
        "array": {"group": design.array.group, "single_instances": design.array.single,
                  "unit_instances": design.array.m, "k": design.array.k,
                  "rows": design.array.rows, "columns": design.array.columns, "dummies": design.array.dummies,
                  "sense": design.array.sense, "total": design.array.total,
                  "single_instance_ua": design.array.single_instance_ua, "hbt_share_pct": array["hbt_share_pct"],
                  "dvbe_check_pct": array["dvbe_check_pct"], "from": str(source),
                  "emitters": {"single": design.array.single_nx, "group": list(design.array.group_nx)}},
        "resistors": {"unit": _plate(design.unit), "r1_segment": _plate(design.r1_segment),
                      "r3_segment": _plate(design.r3_segment),
                      **{f"{key}_segments": count for key, count in design.segments.items()}},
        "mirror": {"finger": _plate(design.finger), **design.fingers, "copy": _mos(design.copy)},
        "devices": {key: _mos(device) for key, device in design.devices.items()},
        "capacitors": {"compensation": _plate(design.compensation),
                       "compensation_instances": design.compensation_instances, "miller": _plate(design.miller)},
        "sizing": _round(log),
        "figures": _round(figures),
    }
    return ("# bgr: current-mode bandgap of ilfd2\n"
            f"# Generated by `{command}` (darlock/size/bgr.py); do not edit.\n"
            + yaml.safe_dump(data, sort_keys=False, width=110))


def write(path, content):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(f".{path.name}.partial")
    partial.write_text(content)
    bgr.load(partial)
    partial.replace(path)
    return path


def report(design, figures):
    lines = [f"{'corner':<20}{'VREF -40 C':>12}{'27 C':>10}{'125 C':>10}{'box ppm/C':>11}"]
    for name, entry in figures["tc"].items():
        lines.append(f"{name:<20}{entry['vref_cold']:>12.5f}{entry['vref_mid']:>10.5f}{entry['vref_hot']:>10.5f}"
                     f"{entry['box_ppm']:>11.2f}")
    spread = figures["spread"]
    lines.append(f"spread over {figures['startup_mismatch']['runs']} samples at tt: sigma/mean "
                 f"{spread['all']['sigma_over_mean'] * 100:.3f}% (budget {bgr.SPREAD_BUDGET * 100:.2f}%), shares "
                 + ", ".join(f"{group} {spread[group]['sigma_over_mean'] * 100:.3f}%" for group in bgr.GROUPS))
    for name, entry in figures["startup"].items():
        lines.append(f"start-up {name}: VREF {entry['final_v']:.5f} V at {benches.observe_s() * 1e6:.0f} us, "
                     f"{entry['error'] * 100:+.4f}% from the operating point")
    for sign, entry in figures["startup_offset"].items():
        lines.append(f"start-up slow_cold, offset {sign}{FORCED_OFFSET_V * 1e3:.1f} mV: VREF {entry['final_v']:.5f} V, "
                     f"{entry['error'] * 100:+.4f}% from its operating point")
    runs = figures["startup_mismatch"]
    lines.append(f"start-up slow_cold over {runs['runs']} samples: {runs['within']} within "
                 f"{SETTLE_LIMIT * 100:.0f}%, worst {runs['worst_error'] * 100:+.4f}%")
    for temp, sweep in figures["copy"].items():
        iref = worst(entry["iref"] for entry in sweep)
        r3 = worst(entry["r3"] for entry in sweep)
        lines.append(f"copy error at {temp:g} C: IREF {iref * 100:+.3f}% worst over {IREF_SWEEP[0]:g} to "
                     f"{IREF_SWEEP[1]:g} V, R3 branch {r3 * 100:+.4f}%")
    lines.append(f"{'loop margin, deg at MHz':<20}" + "".join(f"{net:>22}" for net in LOOP_NETS))
    for name, entry in figures["loop"].items():
        lines.append(f"{name:<20}" + "".join(f"{entry[net]['margin_deg']:>12.1f} at {entry[net]['crossover_hz'] / 1e6:>6.3f}"
                                         for net in LOOP_NETS))
    for net, entry in figures["loop_mismatch"].items():
        lines.append(f"loop {net} over {entry['runs']} samples at {entry['point']}: least {entry['least_margin_deg']:.1f} deg "
                     f"at {entry['least_crossover_hz'] / 1e6:.3f} MHz (run {entry['least_run']}, seed "
                     f"{entry['seed'] + entry['least_run']}), {entry['within']} within {LEAST_MARGIN_DEG:g} deg")
    lines += [f"UNMET {line}" for line in unmet(figures)]
    return "\n".join(lines)


def loop_faults(figures):
    """Each point and loop under LEAST_MARGIN_DEG, nominal or in a sample, in words; empty when
    every loop holds. darlock size bgr writes no design while this holds a line."""
    found = []
    for name, entry in figures["loop"].items():
        for net in LOOP_NETS:
            if not entry[net]["margin_deg"] >= LEAST_MARGIN_DEG:
                found.append(f"loop {net} at {name}: {entry[net]['margin_deg']:.1f} deg, under {LEAST_MARGIN_DEG:g}")
    for net, entry in figures["loop_mismatch"].items():
        if entry["within"] != entry["runs"]:
            found.append(f"loop {net} at {entry['point']}: {entry['runs'] - entry['within']} of {entry['runs']} samples "
                         f"under {LEAST_MARGIN_DEG:g} deg, least {entry['least_margin_deg']:.1f}")
    return found


# VERDICTS

def worst(values):
    """The value of greatest magnitude; the first of equal magnitudes."""
    values = list(values)
    if not values:
        raise SizeError("no figures to take the worst of")
    return max(values, key=abs)


def unmet(figures):
    """Each figure of the study outside its limit or budget, in words; empty when all hold."""
    found = []
    for name, entry in figures["tc"].items():
        if not entry["box_ppm"] <= TC_LIMIT_PPM:
            found.append(f"vref_tc at {name}: {entry['box_ppm']:.2f} ppm/C, over {TC_LIMIT_PPM:g}")
    total = figures["spread"]["all"]["sigma_over_mean"]
    if not total <= bgr.SPREAD_BUDGET:
        found.append(f"vref_spread: sigma/mean {total * 100:.3f}% over {figures['startup_mismatch']['runs']} samples, "
                     f"over the {bgr.SPREAD_BUDGET * 100:.2f}% budget")
    for group, share in bgr.SHARES.items():
        measured = figures["spread"][group]["sigma_over_mean"]
        if not measured <= share:
            found.append(f"vref_spread share {group}: {measured * 100:.3f}%, over its {share * 100:.2f}%")
    for name, entry in figures["startup"].items():
        if not abs(entry["error"]) <= SETTLE_LIMIT:
            found.append(f"vref_startup at {name}: {entry['error'] * 100:+.3f}%")
    for sign, entry in figures["startup_offset"].items():
        if not abs(entry["error"]) <= SETTLE_LIMIT:
            found.append(f"vref_startup at slow_cold with {sign} offset: {entry['error'] * 100:+.3f}%")
    runs = figures["startup_mismatch"]
    if runs["within"] != runs["runs"]:
        found.append(f"vref_startup_mismatch: {runs['runs'] - runs['within']} of {runs['runs']} samples outside "
                     f"{SETTLE_LIMIT * 100:.0f}%, worst {runs['worst_error'] * 100:+.3f}%")
    return found + loop_faults(figures)
