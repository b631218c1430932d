import math
import os
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np
import yaml
from scipy.interpolate import RegularGridInterpolator

from darlock import design as designs
from darlock import spectrum
from darlock import spice as ngspice
from darlock.design import Bit, Mos, Plate
from darlock.inductor import model as inductors
from darlock.inductor.geometry import Geometry
from darlock.size import benches
from darlock.size.benches import SizeError, Transient

BOLTZMANN_Q = 8.617333262e-5    # V/K
PAIR_RE = 7.13                  # npn13G2 at Nx 4: emitter resistance, ohm (kit model card)
PAIR_NF = 1.018                 # and forward ideality
CAP_AREA = 1.5e-15              # cap_cmim, F/um2 at typ
CAP_EDGE = 40e-18               # F/um
CAP_FACTOR = {"cap_typ": 1.0, "cap_bcs": 0.9, "cap_wcs": 1.1}
RPPD_SHEET = 260.0              # ohm/sq at typ

RESIDUE = 0.0075                # every corner needs a code this close to the target
STEP_SHARE = 0.0125             # band step, as a share of 2fo, leaving margin to 2 x RESIDUE
SWING_TARGET = 0.35             # V pp differential at the corner of least swing
SWITCH_LOSS = 0.1               # omega R_on C of each band-select bit when on
FINGER_UM = 5.5                 # Minj's fingers
INJECTION_FINGERS = (30, 38, 46, 54)
SATURATION = 0.97               # Minj at 0.18 V against 0.2 V, slow_cold
COUPLING_SIDES = (15.0, 20.0, 26.0, 30.0)
COUPLING_SHARE = 0.95
LOAD_LENGTHS = (4.0, 6.0, 8.0, 10.0, 13.0, 16.0)
LOAD_WIDTH = 10.0
INDUCTOR_WIDTHS = (4.0, 5.0, 6.0)
INDUCTOR_SPACE = 2.1
PREDICTION_FACTOR = 2.0         # predicted edge against the transient one, before the YAML is written
ROUNDS = 3                      # band designs tried
HALF_RANGE_NEEDED = 0.0285


@dataclass(frozen=True)
class Request:
    fin: float
    ratio: int
    vinj: float                 # V pp differential, open-circuit
    itail: float
    corners: tuple
    ks: tuple                   # forced couplings besides the model's
    inductance: float
    folder: Path
    jobs: int | None
    seed: int
    command: str


def check_request(request):
    if request.ratio != 2:
        raise SizeError(f"--ratio {request.ratio}: only division by 2 is sized for now")
    for name, value in (("--fin", request.fin), ("--vinj", request.vinj), ("--itail", request.itail),
                        ("--inductance", request.inductance)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise SizeError(f"{name} {value}: must be a positive number")
    for k in request.ks:
        if not 0 < k < 1:
            raise SizeError(f"--k {k}: a coupling lies between 0 and 1")
    if not request.corners:
        raise SizeError("--corners: at least one corner is needed")


# SMALL SIZING RULES

def mim_capacitance(side_um, factor=1.0):
    return factor * (CAP_AREA * side_um ** 2 + 4 * CAP_EDGE * side_um)


def mim_side(capacitance):
    """Side of the square cap_cmim of this capacitance at typ, on the 10 nm grid."""
    if capacitance <= mim_capacitance(1.14):
        return 1.14
    side = (-4 * CAP_EDGE + math.sqrt(16 * CAP_EDGE ** 2 + 4 * CAP_AREA * capacitance)) / (2 * CAP_AREA)
    return round(side, 2)


def finger(width_um, low=0.3, high=6.0):
    return round(min(max(width_um, low), high), 2)


# INDUCTOR

def choose_inductor(target, frequency):
    """The two-turn inductor3 of each trace width whose L_diff is nearest target; the one with the
    highest Q at the output frequency."""
    best = None
    table = []
    for w in INDUCTOR_WIDTHS:
        low, high = 20, 600                 # half microns of inner diameter
        while high - low > 1:
            middle = (low + high) // 2
            if inductors.build(Geometry(w, INDUCTOR_SPACE, middle / 2, 2), frequency).l_diff < target:
                low = middle
            else:
                high = middle
        options = [inductors.build(Geometry(w, INDUCTOR_SPACE, d / 2, 2), frequency) for d in (low, high)]
        tank = min(options, key=lambda option: abs(option.l_diff - target))
        q = 2 * math.pi * frequency * tank.l_diff / (tank.resistance["a"] + tank.resistance["b"])
        table.append((tank, q))
        if best is None or q > best[1]:
            best = (tank, q)
    return best[0], best[1], table


def forced(tank, k):
    """The tank with its halves' coupling forced to k, at the same L_diff."""
    inductance = dict(tank.inductance)
    a, b = inductance["a"], inductance["b"]
    scale = tank.l_diff / (a + b + 2 * k * math.sqrt(a * b))
    inductance.update(a=a * scale, b=b * scale, ab=k * math.sqrt(a * b) * scale)
    return replace(tank, inductance=inductance)


# DC BENCHES

def _sweep(raw, vector, inner):
    values = benches.wave(raw, vector)
    if len(values) % inner:
        raise SizeError(f"the sweep of {vector} holds {len(values)} points, not a multiple of {inner}")
    return values.reshape(-1, inner)


def _grid(low, high, step):
    return np.round(np.arange(low, high + step / 2, step), 9)


def injection_saturation(corner, itail, fingers, folder):
    """Minj's current at 0.18 V drain against 0.2 V, at the gate that gives itail at 0.2 V."""
    vd = _grid(0.1, 0.4, 0.01)
    vg = _grid(0.3, 0.9, 0.005)
    deck = benches.render("minj.cir.j2", title=f"Minj {fingers} fingers, {corner.name}", corner=corner,
                          model="sg13_lv_nmos", w=f"{fingers * FINGER_UM:g}u", l="0.13u", ng=fingers,
                          vd_low=vd[0], vd_high=vd[-1], vd_step=0.01, vg_low=vg[0], vg_high=vg[-1], vg_step=0.005)
    folder = Path(folder)
    ngspice.prepare(folder)
    current = -_sweep(benches.run(deck, folder), "i(vd)", len(vd))
    at_02 = current[:, int(np.argmin(abs(vd - 0.2)))]
    if not at_02[0] < itail < at_02[-1]:
        raise SizeError(f"Minj of {fingers} fingers can't carry {itail * 1e3:g} mA at {corner.name}")
    gate = float(np.interp(itail, at_02, vg))
    surface = RegularGridInterpolator((vg, vd), current)
    return float(surface((gate, 0.18)) / surface((gate, 0.2))), gate


def switch_resistance(corner, folder):
    """On resistance of a 1 um sg13_lv_nmos at l 0.13 um with its gate at the corner's supply, ohm um."""
    deck = benches.render("minj.cir.j2", title=f"band switch, {corner.name}", corner=corner,
                          model="sg13_lv_nmos", w="1u", l="0.13u", ng=1, vd_low=0.005, vd_high=0.02,
                          vd_step=0.005, vg_low=corner.vdd, vg_high=corner.vdd, vg_step=0.1)
    folder = Path(folder)
    ngspice.prepare(folder)
    current = -benches.wave(benches.run(deck, folder), "i(vd)")
    if len(current) != 4 or np.any(current <= 0):
        raise SizeError("the switch's on-resistance run gave no usable current")
    return float(0.02 / current[-1])


def bias(design, tank, corner, itail, folder):
    """The gate bias that sets the core's DC current to itail, and the tail node there."""
    vb = _grid(0.3, 0.9, 0.002)
    folder = benches.prepare(folder, design, tank)
    deck = benches.render("ilfd_dc.cir.j2", title=f"ilfd2 core bias, {corner.name}", corner=corner, vb=0.5,
                          mixing=False, vb_low=vb[0], vb_high=vb[-1], vb_step=0.002)
    raw = benches.run(deck, folder)
    current = -benches.wave(raw, "i(vcc)")
    tail = benches.wave(raw, "v(tail)")
    if len(current) != len(vb) or np.any(np.diff(current) <= 0):
        raise SizeError(f"{corner.name}: the core's current does not rise with the gate bias")
    if not current[0] < itail < current[-1]:
        raise SizeError(f"{corner.name}: {itail * 1e3:g} mA is outside the gate sweep")
    gate = float(np.interp(itail, current, vb))
    return gate, float(np.interp(gate, vb, tail))


@dataclass(frozen=True)
class Mixing:
    a2_small: float             # d2 i_d / dvg dvd at the bias and vd = 0, A/V2
    hand: float                 # gm times the pair's small-signal conversion, A/V2
    gm: float
    surface: object = field(repr=False)     # differential current over (gate less its bias, vd)

    def a2(self, vin, amplitude, phases=16, points=256):
        """Mixing coefficient at the oscillation's amplitude: the line at fo of the tank's
        current (half the pair's differential current) that a gate tone of vin at 2 fo adds,
        over vin and the amplitude, at its strongest phase."""
        theta = np.linspace(0, 2 * np.pi, points, endpoint=False)
        vd = amplitude * np.cos(theta)

        def line(swing):
            current = 0.5 * self.surface(np.column_stack([swing, vd]))
            return 2 * np.mean(current * np.exp(-1j * theta))

        still = line(np.zeros_like(theta))
        added = max(abs(line(vin * np.cos(2 * theta + phase)) - still)
                    for phase in np.linspace(0, np.pi, phases, endpoint=False))
        return float(added / (vin * amplitude))


def mixing(design, tank, corner, gate, folder, swing=0.3, span=0.04):
    """DC sweep of the core with its outputs forced apart and Minj's gate swept about its bias."""
    folder = benches.prepare(folder, design, tank)
    vd_step, vg_step = 0.002, 0.002
    vx = _grid(-swing, swing, vd_step)
    vg = _grid(gate - span, gate + span, vg_step)
    deck = benches.render("ilfd_dc.cir.j2", title=f"ilfd2 core mixing, {corner.name}", corner=corner, vb=gate,
                          mixing=True, swing=swing, swing_step=vd_step, vb_low=vg[0], vb_high=vg[-1], vb_step=vg_step)
    raw = benches.run(deck, folder)
    # each source's current flows into its + node, so the current the pair draws from an output is -i
    into_p = -_sweep(raw, "i(vop)", len(vx))
    into_n = -_sweep(raw, "i(eon)", len(vx))
    if into_p.shape[0] != len(vg):
        raise SizeError(f"the mixing sweep holds {into_p.shape[0]} gate steps, not {len(vg)}")
    differential = into_p - into_n
    vd = 2 * vx
    surface = RegularGridInterpolator((vg - gate, vd), differential, method="cubic")
    centre = int(np.argmin(abs(vg - gate)))
    zero = int(np.argmin(abs(vd)))
    slope = np.gradient(differential, vd, axis=1)[:, zero]
    a2_small = float(abs(np.gradient(slope, vg)[centre]))
    total = -benches.wave(raw, "i(vcc)").reshape(len(vg), len(vx))[:, zero]
    gm = float(np.gradient(total, vg)[centre])
    return Mixing(a2_small, hand_a2(gm, float(total[centre]), corner.temp), gm, surface)


def hand_a2(gm, itail, temp):
    """Minj's gm times the pair's conversion 1 / (2 nf VT), degenerated by each transistor's
    emitter resistance at half the tail."""
    thermal = PAIR_NF * BOLTZMANN_Q * (temp + 273.15)
    return gm / (2 * thermal) / (1 + itail / (2 * thermal) * PAIR_RE)



def gate_amplitude(design, tank, corner, vb, fin, amplitude, folder):
    """Minj's gate amplitude at fin from an AC run at the operating point."""
    folder = benches.prepare(folder, design, tank)
    deck = benches.render("ilfd_ac.cir.j2", title=f"ilfd2 injection, {corner.name}", corner=corner, vb=vb,
                          load=f"{benches.LOAD_F:g}", amplitude=f"{amplitude:g}", fin=f"{fin:g}")
    raw = benches.run(deck, folder)
    try:
        values = np.asarray(ngspice.trace(raw, "v(xcore.ginj)"))
    except ngspice.SpiceError as error:
        raise SizeError(str(error)) from None
    if values.shape != (1,):
        raise SizeError(f"the AC run holds {values.size} points, not one")
    return float(abs(values[0]))


# BAND SELECT

@dataclass(frozen=True)
class Fit:
    """1/f^2 = a + b M over the nominal MIM capacitance M added on each side."""
    a: float
    b: float

    def capacitance(self, frequency):
        return (frequency ** -2 - self.a) / self.b

    def step_limit(self, frequency):
        return 2 * STEP_SHARE / (self.b * frequency ** 2)


def fit(points):
    (m0, f0), (m1, f1) = points
    b = (f1 ** -2 - f0 ** -2) / (m1 - m0)
    if not b > 0:
        raise SizeError("the free-running frequency does not fall as the tank capacitance grows")
    return Fit(f0 ** -2 - b * m0, b)


def band_total(design):
    return sum(mim_capacitance(bit.cap.w_um) for bit in design.core.band_select)


def design_band(design, fits, target, efficiency, ron_um, frequency):
    """Fixed tank cap and binary band bits so that the codes straddle every corner's need
    with half a code to spare at each end, at a step no coarser than STEP_SHARE."""
    need = [entry.capacitance(target) for entry in fits]
    spread = max(need) - min(need)
    limit = min(entry.step_limit(target) for entry in fits)
    step = min(max(spread / 6, 0.2 * limit), limit)
    old = band_total(design)
    shift = (1 - efficiency) * (7 * step / efficiency - old)
    fixed = (max(need) + min(need)) / 2 - 3.5 * step - shift
    if fixed < mim_capacitance(1.14):
        raise SizeError(f"the tank's own capacitance leaves {fixed * 1e15:.1f} fF for the fixed MIM: "
                        "choose a smaller --inductance")
    unit = step / efficiency
    omega = 2 * math.pi * frequency
    width = finger(ron_um * omega * unit / SWITCH_LOSS)
    bits = tuple(Bit(Plate(mim_side(unit * 2 ** index), mim_side(unit * 2 ** index)),
                     Mos("sg13_lv_nmos", round(width * 2 ** index, 2), 0.13, 2 ** index)) for index in range(3))
    side = mim_side(fixed)
    core = replace(design.core, tank_cap=Plate(side, side), band_select=bits)
    return replace(design, core=core), {"step_f": step, "fixed_f": fixed, "spread_f": spread, "limit_f": limit,
                                        "efficiency": efficiency}


# STUDY

@dataclass
class Case:
    """One corner at one coupling: its bias, its band codes and its lock figures."""
    corner: object
    k: float
    forced: bool
    vb: float = 0.0
    tail: float = 0.0
    codes: list = field(default_factory=list)        # Result of each code, free-running
    code: int = -1
    locks: dict = field(default_factory=dict)        # fin -> Result
    edges: tuple = ()
    predicted: float = math.nan
    a2: float = math.nan
    vin: float = math.nan
    mixing: object = None

    @property
    def label(self):
        return f"{self.corner.name}_k{self.k:.2f}" + ("" if self.forced else "_model")

    @property
    def free(self):
        return self.codes[self.code]


def starting_design(path, fingers, tank):
    g = tank.geometry
    core = designs.Core(
        nx=4,
        injection=Mos("sg13_lv_nmos", round(fingers * FINGER_UM, 2), 0.13, fingers),
        tail=None,
        coupling_cap=Plate(COUPLING_SIDES[-1], COUPLING_SIDES[-1]),
        bias_resistor=Plate(0.5, 10.0),
        tank_cap=Plate(8.0, 8.0),
        load_resistor=Plate(LOAD_WIDTH, 8.0),
        band_select=tuple(Bit(Plate(side, side), Mos("sg13_lv_nmos", 4.0 * 2 ** index, 0.13, 2 ** index))
                          for index, side in enumerate((3.0, 4.25, 6.0))),
    )
    return designs.Design(path=Path(path), kit="ihp-sg13g2", origin="darlock size ilfd", core=core,
                          inductor=Geometry(g.w_um, g.s_um, g.d_um, g.turns))


class Runner:
    def __init__(self, request, progress):
        self.request = request
        self.progress = progress
        self.count = 0

    def map(self, job, work):
        work = list(work)
        if self.progress:
            self.progress(0, len(work))
        results = ngspice.parallel(job, work, self.request.jobs,
                                   (lambda: self.progress(1, 0)) if self.progress else None)
        self.count += len(work)
        return results


def _free(item):
    return benches.free_running(item)


def _lock(item):
    return benches.transient(item)


def size(request, progress=None):
    check_request(request)

    def job(*arguments):
        return Transient(*arguments, ratio=request.ratio, seed=request.seed)

    corners = benches.corners(request.corners)
    names = [corner.name for corner in corners]
    if "tt" not in names:
        raise SizeError("--corners must hold tt: the calibration target and the edge search are made there")
    slow = next((corner for corner in corners if corner.name == "slow_cold"), corners[0])
    typical = corners[names.index("tt")]
    folder = Path(request.folder)
    runner = Runner(request, progress)
    fout = request.fin / request.ratio
    notes = {}

    # INDUCTOR
    tank, q, table = choose_inductor(request.inductance, fout)
    notes["inductor"] = {"l_diff_ph": tank.l_diff * 1e12, "k": tank.k, "q": q,
                         "candidates": [{"w_um": t.geometry.w_um, "d_um": t.geometry.d_um,
                                         "l_diff_ph": round(t.l_diff * 1e12, 1), "q": round(value, 2)}
                                        for t, value in table]}

    # INJECTION DEVICE
    saturation = {}
    for fingers in INJECTION_FINGERS:
        ratio, _ = injection_saturation(slow, request.itail, fingers, folder / f"minj_{fingers}")
        saturation[fingers] = ratio
    passing = [fingers for fingers in INJECTION_FINGERS if saturation[fingers] >= SATURATION]
    if not passing:
        raise SizeError(f"no Minj of {INJECTION_FINGERS} fingers keeps {SATURATION:.0%} of its current at 0.18 V")
    design = starting_design(request.folder, passing[0], tank)
    notes["injection"] = {"fingers": passing[0], "saturation": {str(key): round(value, 4) for key, value in saturation.items()}}

    # BIAS
    cases = []
    for corner in corners:
        vb, tail = bias(design, tank, corner, request.itail, folder / f"bias_{corner.name}")
        for k in (tank.k, *request.ks):
            cases.append(Case(corner, k, k != tank.k, vb, tail))
    models = {case.corner.name: case for case in cases if not case.forced}
    tanks = {case.label: (forced(tank, case.k) if case.forced else tank) for case in cases}

    # COUPLING CAPACITOR
    amplitude = request.vinj / 4
    gates = {}
    for side in COUPLING_SIDES:
        trial = replace(design, core=replace(design.core, coupling_cap=Plate(side, side)))
        gates[side] = gate_amplitude(trial, tank, typical, models["tt"].vb, request.fin, amplitude,
                                     folder / f"coupling_{side:g}")
    side = next(side for side in COUPLING_SIDES if gates[side] >= COUPLING_SHARE * gates[COUPLING_SIDES[-1]])
    design = replace(design, core=replace(design.core, coupling_cap=Plate(side, side)))
    notes["coupling"] = {"side_um": side, "gate_mv": {str(key): round(value * 1e3, 2) for key, value in gates.items()}}

    # LOAD RESISTOR: the loaded Q, for the swing at the corner of least swing
    work = [job(str(folder / f"load_{corner.name}_{length:g}"),
                replace(design, core=replace(design.core, load_resistor=Plate(LOAD_WIDTH, length))),
                tank, corner, models[corner.name].vb, 0, request.fin, 0.0)
            for corner in corners for length in LOAD_LENGTHS]
    results = runner.map(_free, work)
    swings = np.array([result.swing for result in results]).reshape(len(corners), len(LOAD_LENGTHS))
    least = swings.min(axis=0)
    if not least[0] < SWING_TARGET < least[-1]:
        raise SizeError(f"the least swing over the corners runs from {least[0] * 1e3:.0f} to {least[-1] * 1e3:.0f} "
                        f"mVpp over the load resistors tried, which misses {SWING_TARGET * 1e3:.0f} mVpp")
    length = round(float(np.interp(SWING_TARGET, least, LOAD_LENGTHS)), 1)
    design = replace(design, core=replace(design.core, load_resistor=Plate(LOAD_WIDTH, length)))
    notes["load"] = {"length_um": length, "swing_mvpp": {
        corner.name: {str(key): round(float(value) * 1e3, 1) for key, value in zip(LOAD_LENGTHS, row)}
        for corner, row in zip(corners, swings)}}

    # BAND SELECT, CALIBRATION TARGET
    ron_um = switch_resistance(slow, folder / "switch")
    target = request.fin
    rounds = []
    centre = None
    for round_index in range(ROUNDS):
        base = folder / f"band{round_index}"
        wide = mim_side(1.3 * mim_capacitance(design.core.tank_cap.w_um))
        wider = replace(design, core=replace(design.core, tank_cap=Plate(wide, wide)))
        fixed = (mim_capacitance(design.core.tank_cap.w_um), mim_capacitance(wider.core.tank_cap.w_um))
        work = []
        for case in cases:
            for index, trial in enumerate((design, wider)):
                work.append(job(str(base / f"fit_{case.label}_{index}"), trial, tanks[case.label], case.corner,
                                      case.vb, 0, request.fin, 0.0))
        work.append(job(str(base / "fit_all_on"), design, tank, typical, models["tt"].vb, 7, request.fin, 0.0))
        results = runner.map(_free, work)
        fits = [fit([(fixed[0], results[2 * i].frequency), (fixed[1], results[2 * i + 1].frequency)])
                for i in range(len(cases))]
        model_fit = fits[cases.index(models["tt"])]
        efficiency = (model_fit.capacitance(results[-1].frequency) - fixed[0]) / band_total(design)
        if not 0.05 < efficiency <= 1.2:
            raise SizeError(f"the band select adds {efficiency:.0%} of its capacitance when on: the switches do not work")
        design, figures = design_band(design, fits, target / request.ratio, efficiency, ron_um, fout)

        # every code at every corner and coupling
        work = [job(str(base / f"code_{case.label}_{code}"), design, tanks[case.label], case.corner, case.vb,
                          code, request.fin, 0.0) for case in cases for code in range(8)]
        results = runner.map(_free, work)
        for index, case in enumerate(cases):
            case.codes = results[8 * index:8 * index + 8]

        # the window's centre against 2 f_free at tt, once
        if centre is None:
            tt = models["tt"]
            tt.code = nearest(tt.codes, target, request.ratio)
            tt.edges = tuple(runner.map(benches.edge_job, [
                (job(str(base / f"edge_tt_{side}"), design, tank, typical, tt.vb, tt.code, request.fin,
                           amplitude), request.ratio * tt.free.frequency, side) for side in (-1, 1)]))
            free2 = request.ratio * tt.free.frequency
            low, high = (free2 * (1 + edge.side * edge.offset) for edge in tt.edges)
            centre = (low + high) / 2 - free2
            target = request.fin - centre
        residues = {case.label: residue(case.codes, target, request.ratio) for case in cases}
        rounds.append({**{key: float(value) for key, value in figures.items()}, "target_hz": target,
                       "residues": {key: round(value, 5) for key, value in residues.items()}})
        if max(residues.values()) <= RESIDUE:
            break
    notes["band"] = {"rounds": rounds, "switch_ohm_um": ron_um, "centre_offset_hz": centre, "target_hz": target}

    # LOCK STUDY
    for case in cases:
        case.code = nearest(case.codes, target, request.ratio)
    span = request.fin / 48
    fins = (request.fin - span, request.fin, request.fin + span)
    work = [job(str(folder / f"lock_{case.label}_{fin / 1e6:.0f}"), design, tanks[case.label], case.corner,
                      case.vb, case.code, fin, amplitude) for case in cases for fin in fins]
    results = runner.map(_lock, work)
    for index, case in enumerate(cases):
        case.locks = dict(zip(fins, results[3 * index:3 * index + 3]))
    work = [(job(str(folder / f"edge_{case.label}_{side}"), design, tanks[case.label], case.corner, case.vb,
                       case.code, request.fin, amplitude), request.ratio * case.free.frequency, side)
            for case in cases for side in (-1, 1)]
    results = runner.map(benches.edge_job, work)
    for index, case in enumerate(cases):
        case.edges = tuple(results[2 * index:2 * index + 2])

    # PREDICTED EDGES
    for case in cases:
        if case.forced:
            continue
        case.mixing = mixing(design, tank, case.corner, case.vb, folder / f"mixing_{case.corner.name}")
        case.vin = gate_amplitude(design, tank, case.corner, case.vb, request.fin, amplitude,
                                  folder / f"gate_{case.corner.name}")
        case.a2 = case.mixing.a2(case.vin, case.free.swing / 2)
        case.predicted = predicted(tank.l_diff, case.free.frequency, case.a2, case.vin)
    tt = models["tt"]
    agreement = [case_ratio(tt.predicted, edge.offset) for edge in tt.edges]
    return Study(request, design, tank, cases, fins, target, notes, agreement, runner.count)


def nearest(codes, target, ratio):
    return int(np.argmin([abs(ratio * result.frequency - target) for result in codes]))


def residue(codes, target, ratio):
    return min(abs(ratio * result.frequency - target) / target for result in codes)


def predicted(inductance, frequency, a2, vin):
    """The documents' relation |dw/wr| = H0 a2 Vin / (2Q), with H0/Q = L w."""
    return inductance * 2 * math.pi * frequency * a2 * vin / 2


def case_ratio(prediction, offset):
    return prediction / offset if offset > 0 else math.inf


@dataclass
class Study:
    request: Request
    design: object
    tank: object
    cases: list
    fins: tuple
    target: float
    notes: dict
    agreement: list             # predicted over simulated offset at tt, each edge
    runs: int

    def problems(self):
        """What keeps the YAML from being written."""
        found = []
        for ratio in self.agreement:
            if not 1 / PREDICTION_FACTOR <= ratio <= PREDICTION_FACTOR:
                found.append(f"the predicted edge is {ratio:.2f} times the transient edge at tt, "
                             f"outside a factor of {PREDICTION_FACTOR:g}")
        return found


# OUTPUT

HEADER = """# ilfd2: divide-by-2 ILFD with tail injection on IHP SG13G2
# Generated by `{command}` (darlock/size/ilfd.py); do not edit, run the command again.
"""


def _mos(mos):
    return {"model": mos.model, "w_um": mos.w_um, "l_um": mos.l_um, "ng": mos.ng}


def _plate(plate):
    return {"w_um": plate.w_um, "l_um": plate.l_um}


def _mhz(value):
    return round(value / 1e6, 1)


def figures(study):
    request = study.request
    cases = {}
    for case in study.cases:
        free2 = request.ratio * case.free.frequency
        entry = {
            "k": round(case.k, 4),
            "k_from": "forced" if case.forced else "model",
            "gate_bias_v": round(case.vb, 4),
            "tail_node_v": round(case.tail, 4),
            "free_running_2fo_mhz": [_mhz(request.ratio * result.frequency) for result in case.codes],
            "code": case.code,
            "free_2fo_mhz": _mhz(free2),
            "free_swing_mvpp": round(case.free.swing * 1e3, 1),
            "free_current_ma": round(case.free.current * 1e3, 3),
            "lock": {f"{fin / 1e9:g} GHz": {"sideband_dbc": round(result.sideband_dbc, 1),
                                             "locked": spectrum.locked(result.sideband_dbc),
                                             "swing_mvpp": round(result.swing * 1e3, 1),
                                             "core_current_ma": round(result.current * 1e3, 3),
                                             "gate_mv": round(result.gate * 1e3, 2)}
                     for fin, result in case.locks.items()},
            "edges_mhz": [_mhz(free2 * (1 + edge.side * edge.offset)) for edge in case.edges],
            "half_range_pct": [round(100 * edge.offset, 3) for edge in case.edges],
            "edge_resolution_pct": [round(100 * (edge.unlocked - edge.locked), 3) if not math.isnan(edge.unlocked)
                                    else None for edge in case.edges],
        }
        if not case.forced:
            entry.update({"a2_a_per_v2": round(case.a2, 5), "a2_small_a_per_v2": round(case.mixing.a2_small, 4),
                          "a2_hand_a_per_v2": round(case.mixing.hand, 4), "gate_vin_mv": round(case.vin * 1e3, 2),
                          "predicted_half_range_pct": round(100 * case.predicted, 3)})
        cases[case.label] = entry
    return {
        "fin_hz": request.fin, "vinj_vpp": request.vinj, "itail_a": request.itail,
        "inductance_target_h": request.inductance, "runs": study.runs,
        "tank": {"l_diff_ph": round(study.tank.l_diff * 1e12, 1), "k": round(study.tank.k, 4),
                 "q": round(study.notes["inductor"]["q"], 2)},
        "calibration_target_mhz": _mhz(study.target),
        "prediction_over_transient_tt": [round(value, 3) for value in study.agreement],
        "choices": study.notes,
        "cases": cases,
    }


def plain(value):
    """numpy's numbers as Python's, for the YAML."""
    if isinstance(value, dict):
        return {key: plain(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [plain(item) for item in value]
    if isinstance(value, np.generic):
        return value.item()
    return value


def write(study, path):
    problems = study.problems()
    if problems:
        raise SizeError("; ".join(problems) + "; nothing written")
    core = study.design.core
    g = study.tank.geometry
    data = {
        "origin": "written by darlock size ilfd",
        "command": study.request.command,
        "kit": "ihp-sg13g2",
        "core": {
            "pair": {"model": "npn13G2", "nx": core.nx},
            "injection": _mos(core.injection),
            "coupling_cap": _plate(core.coupling_cap),
            "bias_resistor": _plate(core.bias_resistor),
            "tank_cap": _plate(core.tank_cap),
            "load_resistor": _plate(core.load_resistor),
            "band_select": [{"cap": _plate(bit.cap), "switch": _mos(bit.switch)} for bit in core.band_select],
        },
        "tank_inductor": {"w_um": g.w_um, "s_um": g.s_um, "d_um": g.d_um, "turns": g.turns},
        "sizing": figures(study),
    }
    text = HEADER.format(command=study.request.command) + yaml.safe_dump(plain(data), sort_keys=False, width=110)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(f".{path.name}.partial")
    partial.write_text(text)
    try:
        designs.load(partial)   # what is written must load as a design
    except designs.DesignError:
        partial.unlink()
        raise
    os.replace(partial, path)
    return path


def summary(study):
    ratio = study.request.ratio
    lines = [f"tank    {study.tank.geometry.text()}: L_diff {study.tank.l_diff * 1e12:.1f} pH, "
             f"k {study.tank.k:.3f}, Q {study.notes['inductor']['q']:.2f}",
             f"target  free-running 2fo {study.target / 1e9:.4f} GHz",
             f"{'case':<22}{'code':>5}{'residue %':>10}{'2f_free GHz':>12}{'low %':>8}{'high %':>8}{'pred %':>8}"
             f"{'mVpp':>7}{'mA':>7}  lock at " + " ".join(f"{fin / 1e9:g}" for fin in study.fins)]
    for case in study.cases:
        low, high = (100 * edge.offset for edge in case.edges)
        prediction = "" if math.isnan(case.predicted) else f"{100 * case.predicted:.2f}"
        locks = " ".join("yes" if spectrum.locked(result.sideband_dbc) else "NO" for result in case.locks.values())
        off = 100 * residue(case.codes, study.target, ratio)
        lines.append(f"{case.label:<22}{case.code:>5}{off:>10.2f}{ratio * case.free.frequency / 1e9:>12.4f}{low:>8.2f}{high:>8.2f}"
                     f"{prediction:>8}{case.free.swing * 1e3:>7.0f}{case.locks[study.fins[1]].current * 1e3:>7.3f}  {locks}")
    lines.append("prediction over transient edge at tt: " + ", ".join(f"{value:.2f}" for value in study.agreement))
    return "\n".join(lines)
