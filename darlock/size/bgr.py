import math
import shutil
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
import yaml

from darlock import bgr, kit, spice, tools
from darlock.design import DesignError, Mos, Plate
from darlock.size.benches import Corner, corners

ROOT = Path(__file__).resolve().parents[2]
ARRAY = ROOT / "data" / "array.yaml"
PELGROM = ROOT / "data" / "pelgrom.yaml"

VREF_TARGET = 0.3               # V (R12)
SHARES = {"hbt": 0.0030, "amplifier": 0.0020, "mirror": 0.0015, "resistors": 0.0010}
BUDGET = 0.0040                 # sigma/mean of VREF, root sum of the shares
WIDTH_UM = 1.0                  # rppd segments
R2A_SEGMENTS = 4
FINGER_ASPECT = 4.56 / 2.5      # W/L of a mirror finger, about 2 uA each
PAIR_ASPECT = 8.0 / 15.0        # W/L of the input pair: strong enough to keep its drains above its tail at slow_cold
LEAST_PAIR_L_UM = 1.0           # the kit's threshold has no floor from 1 um
RAMP_S = 10e-6
OBSERVE_S = 50e-6
SETTLE_LIMIT = 0.01
TC_LIMIT_PPM = 40.0
FORCED_OFFSET_V = 1e-3          # about three sigma of the amplifier's offset
IREF_V = 0.4                    # V, tail node at tt
IREF_SWEEP = (0.15, 0.75)       # V, the tail node's range over the corners (R10, R14)
COPY_TEMPS = (-40.0, 27.0, 125.0)
TIMEOUT_S = 600

# sizes of the amplifiers, the start-up and their bias, from the schematic study of the
# bandgap (doc/bgr_sizing.md); the input pair and the mirror finger are sized here
DEVICES = {
    "cascode": (100.0, 0.3, 10),
    "standing": (0.15, 20.0, 1),
    "tail": (8.0, 2.0, 4),
    "tail_second": (2.0, 2.0, 1),
    "pair_second": (4.0, 4.0, 1),
    "load_second": (10.0, 1.0, 1),
    "output_second": (20.0, 1.0, 2),
    "sense_mirror": (4.0, 1.0, 1),
    "release_pull": (0.15, 20.0, 1),
    "start": (1.0, 0.5, 1),
}
FINGERS = {"b_fingers": 1, "bias_fingers": 4, "load_fingers": 2}
CAPACITORS = {"compensation": (30.0, 30.0), "miller": (20.0, 20.0)}


class SizeError(RuntimeError):
    pass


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


def check_request(request):
    if not (isinstance(request.vdd, (int, float)) and math.isfinite(request.vdd) and request.vdd > 0):
        raise SizeError(f"--vdd {request.vdd!r}: the supply must be a positive voltage")
    if not request.cold < request.hot:
        raise SizeError(f"--temp {request.cold:g},{request.hot:g}: give the cold end first, then the hot end")
    if request.runs < 2:
        raise SizeError(f"--runs {request.runs}: at least 2 are needed for a sigma")


# INPUTS

def read_array(path, ratio):
    data = tools.read_yaml(path, SizeError, "array study", "no such file; `darlock array` writes it")
    try:
        kit.require_kit(data["kit"])
        array, currents = data["array"], data["currents"]
        found = {key: array[key] for key in ("group", "unit_instances", "k", "rows", "columns", "dummies",
                                             "sense", "single_instance_ua", "hbt_share_pct")}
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


# BENCHES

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


def run(design, corner, analysis, folder, name="bench", mismatch=False, seed=1, ramp=None, iref_v=IREF_V,
        groups=bgr.GROUPS, offset_v=0.0, probes=False):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    spice.prepare(folder)
    (folder / "bgr.spice").write_text(bgr.subcircuit(design, groups if mismatch else bgr.GROUPS, offset_v, probes))
    deck = tools.templates().get_template("bgr_bench.cir.j2").render(
        title=f"bgr {name}, {corner.name}", corner=corner, seed=seed, mismatch=mismatch,
        ramp=f"{ramp:g}" if ramp else None, iref_v=f"{iref_v:g}", analysis=analysis)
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


def operating(design, corner, folder, mismatch=False, seed=1, groups=bgr.GROUPS, iref_v=IREF_V, probes=False):
    saved = "v(vref) v(x1.na) v(x1.nb) v(x1.pg) v(x1.d3) i(viref) i(vdda)"
    if probes:
        saved += " i(v.x1.vmpa) i(v.x1.vmp3) i(v.x1.vmpr)"
    run(design, corner, f"op\nwrdata op.txt {saved}", folder, "op", mismatch, seed, groups=groups,
        iref_v=iref_v, probes=probes)
    _, values = table(folder, "op.txt", len(saved.split()))
    return dict(zip(saved.split(), (float(value[0]) for value in values)))


def startup(design, corner, folder, mismatch=False, seed=1, offset_v=0.0):
    """VREF at OBSERVE_S after a ramp from 0 V over RAMP_S, against the operating point."""
    point = operating(design, corner, Path(folder) / "op", mismatch, seed)["v(vref)"]
    run(design, corner, f"tran 20n {OBSERVE_S:g} uic\nwrdata ramp.txt v(vref)", folder, "startup", mismatch,
        seed, ramp=RAMP_S, offset_v=offset_v)
    time, (vref,) = table(folder, "ramp.txt", 1)
    if time[-1] < OBSERVE_S * 0.999:
        raise SizeError(f"{folder}: the ramp stopped at {time[-1] * 1e6:.2f} us")
    return point, float(vref[-1]), settle_error(float(vref[-1]), point)


# MEASURED DEVICE DATA

def rppd_sheet(folder):
    """Resistance of a w = WIDTH_UM rppd segment against its length, at tt and 27 C: per um and
    the two ends."""
    lengths = (5.0, 40.0)
    lines = [f"V{index} r{index} 0 1\nXR{index} r{index} 0 0 rppd w={WIDTH_UM * 1e-6:g} l={length * 1e-6:g} b=0"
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


# SIZES

def pair_size(a_vt_mv_um, sensitivity, load_sigma_mv):
    """The input pair whose offset, with the loads', keeps VREF's amplifier share within its
    budget: sigma(VREF) = sensitivity x sigma(Vos), Vos = pair and loads in root sum."""
    total_mv = SHARES["amplifier"] * VREF_TARGET / sensitivity * 1e3
    if not load_sigma_mv < total_mv:
        raise SizeError(f"the amplifier's loads alone give {load_sigma_mv:.3f} mV of offset, the whole "
                        f"{total_mv:.3f} mV that the amplifier's share allows")
    pair_mv = math.sqrt(total_mv ** 2 - load_sigma_mv ** 2)
    area = (a_vt_mv_um / pair_mv) ** 2
    length = max(LEAST_PAIR_L_UM, math.sqrt(area / PAIR_ASPECT))
    return Mos(bgr.NMOS, round(area / length, 2), round(length, 2), 1), pair_mv


def finger_size(a_vt_mv_um, gm_over_id, a_fingers, r3_fingers):
    """The mirror finger whose mismatch keeps the R3 branch's copy of branch A within the mirror's
    share: sigma(dI/I) = gm/Id x A_VT x sqrt((1/A_a + 1/A_3) / 2)."""
    limit = SHARES["mirror"] / gm_over_id * 1e3          # mV of threshold difference
    area = a_vt_mv_um ** 2 * (1 / a_fingers + 1 / r3_fingers) / 2 / limit ** 2
    length = math.sqrt(area / FINGER_ASPECT)
    return Plate(round(length * FINGER_ASPECT, 2), round(length, 2))


def build(array, finger, pair, r1_l_um, r2_l_um, r1_segments, r3_segments, r3_fingers, vdd):
    devices = {key: Mos(bgr.PMOS if key in ("cascode", "standing", "load_second", "output_second", "sense_mirror",
                                            "start") else bgr.NMOS, *size) for key, size in DEVICES.items()}
    devices["pair"] = pair
    k = array["k"]
    return bgr.Bandgap(
        path=Path("designs/bgr.yaml"), kit=kit.KIT, origin="", supply_v=vdd,
        array=bgr.Array(array["group"], array["unit_instances"], k, array["rows"], array["columns"],
                        array["dummies"], array["sense"], array["single_instance_ua"]),
        unit=Plate(WIDTH_UM, r2_l_um),
        segments={"r1": r1_segments, "r2a": R2A_SEGMENTS, "r2b": k * R2A_SEGMENTS, "r3": r3_segments},
        finger=finger,
        fingers={**FINGERS, "a_fingers": k, "r3_fingers": r3_fingers, "iref_fingers": k},
        devices=devices,
        compensation=Plate(*CAPACITORS["compensation"]), miller=Plate(*CAPACITORS["miller"]),
        r1_segment=Plate(WIDTH_UM, r1_l_um))


# SIZING

def _segment_l(resistance, per_um, ends):
    length = (resistance - ends) / per_um
    if length < 1.0:
        raise SizeError(f"a {resistance:.0f} ohm rppd segment would be {length:.2f} um long, below 1 um")
    return round(length, 3)


def _vref_knobs(target_ohm, unit_ohm, k):
    """R3's segments and the R3 branch's fingers (each a copy of branch B) whose product comes
    nearest the ideal core's R3, which carries one copy. Fewer than k / 2 fingers would need a
    larger finger for the mirror's share."""
    options = [(abs(n3 * unit_ohm * fingers - target_ohm) / target_ohm, n3, fingers)
               for n3 in range(1, 9) for fingers in range(k // 2, 2 * k + 1)]
    _, n3, fingers = min(options)
    return n3, fingers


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

    per_um, ends = rppd_sheet(folder / "rppd")
    branch_a = k * (array["unit_instances"] * array["single_instance_ua"] * 1e-6 / k + 0.7 / ideal["r2_ohm"])
    gm_over_id = finger_gm_over_id(Plate(4.56, 2.5), branch_a / k, folder / "finger")
    tick()
    unit_ohm = ideal["r2_ohm"] / (k * R2A_SEGMENTS)
    r3_segments, r3_fingers = _vref_knobs(ideal["r3_ohm"], unit_ohm, k)
    finger = finger_size(coefficients[bgr.PMOS], gm_over_id, k, r3_fingers)
    load_sigma = coefficients[bgr.PMOS] / math.sqrt(FINGERS["load_fingers"] * finger.w_um * finger.l_um)
    sensitivity = ideal["r3_ohm"] / ideal["r1_ohm"]
    pair, pair_mv = pair_size(coefficients[bgr.NMOS], sensitivity, load_sigma)
    log.update(gm_over_id=gm_over_id, rppd_ohm_per_um=per_um, rppd_ends_ohm=ends, pair_sigma_mv=pair_mv,
               load_sigma_mv=load_sigma, sensitivity=sensitivity, branch_a_ua=branch_a * 1e6)

    r2_l = _segment_l(unit_ohm, per_um, ends)
    r1_segments = max(1, round(ideal["r1_ohm"] / unit_ohm))
    tt = corner_set(["tt"])["tt"]
    tt = replace(tt, vdd=request.vdd)

    def design_at(r1_ohm, n3=r3_segments, fingers=r3_fingers):
        return build(array, finger, pair, _segment_l(r1_ohm / r1_segments, per_um, ends), r2_l, r1_segments,
                     n3, fingers, request.vdd)

    # R1 FOR A FLAT VREF AT TT
    def slope(r1_ohm, index):
        temperature, vref, _ = tc(design_at(r1_ohm), tt, folder / f"tune_{index}", request.cold, request.hot)
        tick()
        return float(vref[-1] - vref[0]), float(vref[len(vref) // 2])

    tried = [(ideal["r1_ohm"], *slope(ideal["r1_ohm"], 0))]
    tried.append((ideal["r1_ohm"] * 1.02, *slope(ideal["r1_ohm"] * 1.02, 1)))
    for index in range(2, 6):
        (r_a, s_a, _), (r_b, s_b, _) = tried[-2], tried[-1]
        if s_a == s_b:
            break
        r_next = r_b - s_b * (r_b - r_a) / (s_b - s_a)
        if not 0.5 * ideal["r1_ohm"] < r_next < 2 * ideal["r1_ohm"]:
            raise SizeError(f"R1 tuning left the range: {r_next:.0f} ohm from an ideal {ideal['r1_ohm']:.0f} ohm")
        tried.append((r_next, *slope(r_next, index)))
        if abs(tried[-1][1]) < 2e-6:
            break
    r1_ohm, last_slope, vref_mid = min(tried, key=lambda entry: abs(entry[1]))
    log["r1_tuning"] = [{"r1_ohm": round(r, 1), "vref_hot_less_cold_uv": round(s * 1e6, 2)} for r, s, _ in tried]

    # VREF NEAR ITS TARGET
    scale = VREF_TARGET / vref_mid * r3_segments * r3_fingers
    options = [(abs(n3 * fingers - scale) / scale, n3, fingers) for n3 in range(1, 9)
               for fingers in range(k // 2, 2 * k + 1)]
    _, r3_segments, r3_fingers = min(options)
    finger = finger_size(coefficients[bgr.PMOS], gm_over_id, k, r3_fingers)
    design = build(array, finger, pair, _segment_l(r1_ohm / r1_segments, per_um, ends), r2_l, r1_segments,
                   r3_segments, r3_fingers, request.vdd)
    return design, array, log


# STUDY

def _job(item):
    kind, design, corner, folder, extra = item
    if kind == "tc":
        temperature, vref, box = tc(design, corner, folder)
        return {"box_ppm": box, "vref_cold": float(vref[0]), "vref_mid": float(np.interp(27.0, temperature, vref)),
                "vref_hot": float(vref[-1])}
    if kind == "op":
        return operating(design, corner, folder, mismatch=True, seed=extra["seed"], groups=extra["groups"])
    if kind == "startup":
        point, final, error = startup(design, corner, folder, extra.get("mismatch", False), extra.get("seed", 1),
                                      extra.get("offset_v", 0.0))
        return {"operating_v": point, "final_v": final, "error": error}
    if kind == "copy":
        errors = []
        for index, drain in enumerate(np.linspace(*IREF_SWEEP, 7)):
            values = operating(design, corner, Path(folder) / f"v{index}", iref_v=float(drain), probes=True)
            a_copy = values["i(v.x1.vmpa)"] / design.fingers["a_fingers"]
            errors.append({"drain_v": round(float(drain), 3),
                           "iref": values["i(v.x1.vmpr)"] / (a_copy * design.fingers["iref_fingers"]) - 1,
                           "r3": values["i(v.x1.vmp3)"] / (a_copy * design.fingers["r3_fingers"]) - 1})
        return errors
    raise ValueError(kind)


def study(design, request, progress=None):
    folder = Path(request.folder) / "study"
    named = corner_set()
    slow = named["slow_cold"]
    work = []

    def add(kind, corner, name, extra=None):
        work.append((kind, design, corner, folder / name, extra or {}))

    for name, corner in named.items():
        add("tc", corner, f"tc_{name}")
        add("startup", corner, f"startup_{name}")
    for corner in crossings():
        add("tc", corner, f"tc_{corner.name}")
    for sign in (1, -1):
        add("startup", slow, f"startup_offset_{'+' if sign > 0 else '-'}", {"offset_v": sign * FORCED_OFFSET_V})
    for temp in COPY_TEMPS:
        add("copy", replace(named["tt"], name=f"tt_at_{temp:g}C", temp=temp), f"copy_{temp:+.0f}")
    for index in range(request.runs):
        seed = request.seed + index
        add("startup", slow, f"startup_mc/run_{index:03d}", {"mismatch": True, "seed": seed})
        for group in ("all",) + bgr.GROUPS:
            groups = bgr.GROUPS if group == "all" else (group,)
            add("op", named["tt"], f"mc_{group}/run_{index:03d}", {"seed": seed, "groups": groups})

    results = spice.parallel(_job, work, request.jobs, progress)
    found = {}
    for (kind, _, corner, path, extra), result in zip(work, results):
        found[str(path.relative_to(folder))] = result
    return summarize(found, request)


def summarize(found, request):
    names = [*corner_set(), *(corner.name for corner in crossings())]
    figures = {"tc": {name: found[f"tc_{name}"] for name in names}}
    figures["startup"] = {name: found[f"startup_{name}"] for name in corner_set()}
    figures["startup_offset"] = {sign: found[f"startup_offset_{sign}"] for sign in "+-"}
    runs = [found[f"startup_mc/run_{index:03d}"]["error"] for index in range(request.runs)]
    figures["startup_mismatch"] = {"runs": request.runs, "worst_error": max(runs, key=abs),
                                   "within": sum(abs(error) <= SETTLE_LIMIT for error in runs)}
    spreads = {}
    for group in ("all",) + bgr.GROUPS:
        values = np.array([found[f"mc_{group}/run_{index:03d}"]["v(vref)"] for index in range(request.runs)])
        spreads[group] = {"mean_v": float(values.mean()), "sigma_over_mean": float(values.std(ddof=1) / values.mean())}
    figures["spread"] = spreads
    figures["copy"] = {temp: found[f"copy_{temp:+.0f}"] for temp in COPY_TEMPS}
    return figures
