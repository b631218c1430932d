import math
import os
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np
import yaml
from scipy.interpolate import RegularGridInterpolator

from darlock import bias as biases
from darlock import design as designs
from darlock import lock
from darlock import sense as senses
from darlock import spice as ngspice
from darlock.design import Bit, Mos, Plate
from darlock.inductor import model as inductors
from darlock.inductor.geometry import Geometry
from darlock.kit import CMIM_LEAST_UM
from darlock.lock import Transient
from darlock.size import SizeError
from darlock.size import band as bands
from darlock.size import benches
from darlock.size.band import RESIDUE

BOLTZMANN_Q = 8.617333262e-5    # V/K
PAIR_RE = 7.13                  # npn13G2 at Nx 4: emitter resistance, ohm (kit model card)
PAIR_NF = 1.018                 # and forward ideality
CAP_AREA = 1.5e-15              # cap_cmim, F/um2 at typ
CAP_EDGE = 40e-18               # F/um

SWING_TARGET = 0.35             # V pp differential at the point of least swing
SWITCH_LOSS = 0.1               # omega R_on C of each band-select bit when on
FINGER_UM = 5.5                 # Minj's fingers
INJECTION_FINGERS = (4, 6, 8, 11, 13, 15, 20, 30)
GATE_MARGIN = 0.03              # V that Minj's gate keeps under the bias amplifier's ceiling (R33)
CEILING_ERROR = 0.01            # share of the sense voltage by which SENSE lies below REF at the ceiling
MISMATCH_SIGMAS = 3             # of Minj's threshold and length in the headroom check
CORE_LOOP_SHARE = 0.25          # the loop through the core against the bias loop, at most
WIDTH_EDGE_STEPS = 6            # bisections of each edge in the width search, 0.19% at the 12% reach
COUPLING_SIDES = (15.0, 20.0, 26.0, 30.0)
COUPLING_SHARE = 0.95
LOAD_LENGTHS = (4.0, 6.0, 8.0, 10.0, 13.0, 16.0)
LOAD_WIDTH = 10.0
INDUCTOR_WIDTHS = (4.0, 5.0, 6.0)
INDUCTOR_SPACE = 2.1
PREDICTION_FACTOR = 2.0         # predicted edge against the transient one, before the YAML is written
ROUNDS = 4                      # band designs tried
NEEDED = ("tt", "slow_cold", "slow_hot", "fast_cold")   # edges and width at tt, headroom cold, band and drift at the extremes
SPECIFICATION = ("tt", "slow_cold", "fast_hot")         # the corners that also run the forced couplings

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
    sense: Path = Path("designs/sense.yaml")
    bias: Path = Path("designs/bias.yaml")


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
    missing = [name for name in NEEDED if name not in request.corners]
    if missing:
        raise SizeError(f"--corners must hold {', '.join(NEEDED)}: the edges are searched at tt, Minj's headroom is "
                        f"judged at slow_cold, and the band and the drift are sized on the range's extremes "
                        f"(missing {', '.join(missing)})")
    cells(request)              # a missing or garbled sense or bias design is refused before any run


def cells(request):
    """The sense cell in Minj's source and the bias cell whose amplifier drives its gate."""
    try:
        return senses.load(request.sense), biases.load(request.bias)
    except designs.DesignError as error:
        raise SizeError(str(error)) from None


# SMALL SIZING RULES

def mim_capacitance(side_um, factor=1.0):
    return factor * (CAP_AREA * side_um ** 2 + 4 * CAP_EDGE * side_um)


def mim_side(capacitance):
    """Side of the square cap_cmim of this capacitance at typ, on the 10 nm grid, no smaller
    than the layout draws."""
    if capacitance <= mim_capacitance(CMIM_LEAST_UM):
        return CMIM_LEAST_UM
    side = (-4 * CAP_EDGE + math.sqrt(16 * CAP_EDGE ** 2 + 4 * CAP_AREA * capacitance)) / (2 * CAP_AREA)
    return round(side, 2)


def finger(width_um, low=0.3, high=6.0):
    return round(min(max(width_um, low), high), 2)


# INDUCTOR

@dataclass(frozen=True)
class Inductor:
    tank: object
    q: float                    # at the output frequency
    table: list                 # (tank, q) of each trace width

    @property
    def note(self):
        return {"l_diff_ph": self.tank.l_diff * 1e12, "k": self.tank.k, "q": self.q,
                "candidates": [{"w_um": t.geometry.w_um, "d_um": t.geometry.d_um,
                                "l_diff_ph": round(t.l_diff * 1e12, 1), "q": round(value, 2)}
                               for t, value in self.table]}


def choose_inductor(target, frequency):
    """The two-turn inductor3 of each trace width whose L_diff is nearest target; the one with the
    highest Q at the output frequency."""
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
    tank, q = max(table, key=lambda candidate: candidate[1])
    return Inductor(tank, q, table)


def forced(tank, k):
    """The tank with its halves' coupling forced to k, at the same L_diff."""
    inductance = dict(tank.inductance)
    a, b = inductance["a"], inductance["b"]
    scale = tank.l_diff / (a + b + 2 * k * math.sqrt(a * b))
    inductance.update(a=a * scale, b=b * scale, ab=k * math.sqrt(a * b) * scale)
    return replace(tank, inductance=inductance)


# DC BENCHES

def _bits(design):
    return len(design.core.band_select)


def _sweep(raw, vector, inner):
    values = benches.wave(raw, vector)
    if len(values) % inner:
        raise SizeError(f"the sweep of {vector} holds {len(values)} points, not a multiple of {inner}")
    return values.reshape(-1, inner)


def _grid(low, high, step):
    return np.round(np.arange(low, high + step / 2, step), 9)


def switch_resistance(corner, folder):
    """On resistance of a 1 um sg13_lv_nmos at l 0.13 um with its gate at the corner's supply, ohm um."""
    deck = benches.render("minj.cir.j2", title=f"band switch, {corner.name}", corner=corner,
                          model="sg13_lv_nmos", w="1u", l="0.13u", ng=1, vd_low=0.005, vd_high=0.02,
                          vd_step=0.005, vg_low=corner.vdd, vg_high=corner.vdd, vg_step=0.1, vs=0)
    folder = Path(folder)
    ngspice.prepare(folder)
    current = -benches.wave(benches.run(deck, folder), "i(vd)")
    if len(current) != 4 or np.any(current <= 0):
        raise SizeError("the switch's on-resistance run gave no usable current")
    return float(0.02 / current[-1])


def sense_voltage(sense_design, itail, folder):
    """The sense voltage that the bias loop holds, itail on Rs at tt and 27 C. IREF falls as rppd
    rises, so IREF on Rref, and with it the sense voltage, moves far less over the corners than
    either, and the sizing holds it fixed: each point's tail is this over its own Rs."""
    folder = Path(folder)
    ngspice.prepare(folder)
    (folder / "sense.spice").write_text(senses.subcircuit(sense_design))
    deck = benches.render("sense_dc.cir.j2", title="Rs at tt", current=itail)
    value = benches.wave(benches.run(deck, folder), "v(sense)")
    if value.shape != (1,) or not value[0] > 0:
        raise SizeError(f"the run of Rs gave {value!r}, not one positive voltage")
    return float(value[0])


def _bias_sweep(design, tank, corner, sense, folder, shift=None):
    vb = _grid(0.3, 1.2, 0.002)
    folder = benches.prepare(folder, design, tank, shift)
    deck = benches.render("ilfd_dc.cir.j2", title=f"ilfd2 core bias, {corner.name}", corner=corner, vb=0.5,
                          mixing=False, vb_low=vb[0], vb_high=vb[-1], vb_step=0.002, bits=_bits(design))
    raw = benches.run(deck, folder)
    current = -benches.wave(raw, "i(vcc)")
    tail = benches.wave(raw, "v(tail)")
    held = benches.wave(raw, "v(sense)")
    if len(current) != len(vb) or np.any(np.diff(current) <= 0) or np.any(np.diff(held) <= 0):
        raise SizeError(f"{corner.name}: the core's current does not rise with the gate bias")
    if not held[0] < sense < held[-1]:
        raise SizeError(f"{corner.name}: a sense voltage of {sense * 1e3:.2f} mV is outside the gate sweep")
    return vb, current, tail, held


def bias(design, tank, corner, sense, folder, shift=None):
    """The gate bias at which Rs carries the sense voltage, the tail node and the tail there."""
    vb, current, tail, held = _bias_sweep(design, tank, corner, sense, folder, shift)
    gate = float(np.interp(sense, held, vb))
    return gate, float(np.interp(gate, vb, tail)), float(np.interp(gate, vb, current))


def ceiling(bias_design, sense_design, corner, iref, folder):
    """The bias amplifier's ceiling at the corner: the highest VB at which it still holds the
    tail, taken as the VB to which it drives with IREF into Rref and SENSE held CEILING_ERROR of
    the sense voltage below REF. Its gain falls as the output stage leaves saturation, well
    before VB reaches VDDA, and the static error grows with it."""
    folder = Path(folder)
    ngspice.prepare(folder)
    (folder / "cells.spice").write_text(biases.subcircuit(bias_design) + senses.subcircuit(sense_design))
    deck = benches.render("ceiling.cir.j2", title=f"bias amplifier ceiling, {corner.name}", corner=corner, iref=iref,
                          share=1 - CEILING_ERROR)
    value = benches.wave(benches.run(deck, folder), "v(vb)")
    if value.shape != (1,):
        raise SizeError(f"{corner.name}: the ceiling run gave {value.size} values, not one")
    return float(value[0])


@dataclass(frozen=True)
class Gate:
    point: str
    gate: float                 # Minj's worst gate with MISMATCH_SIGMAS of its threshold and length, V
    ceiling: float              # the highest VB at which the bias amplifier holds the tail there, V

    @property
    def spare(self):
        """What is left under the ceiling once GATE_MARGIN is kept, V."""
        return self.ceiling - GATE_MARGIN - self.gate


@dataclass(frozen=True)
class Headroom:
    gates: tuple                # Gate of every point and of the crossing
    tail: float                 # slow_cold's tail node, V
    slope: float                # the tail node's fall for each ampere more of tail there, ohm
    gds: float                  # Minj's output conductance there, S
    gate: float = math.nan      # Minj's gate at slow_cold, without mismatch, V
    current: float = math.nan   # the core's current there, A

    @property
    def worst(self):
        return min(self.gates, key=lambda gate: gate.spare)

    @property
    def loop_share(self):
        """The loop through the core (more tail, a lower tail node, less Minj current), which
        takes this share off the bias loop's gain through Minj."""
        return self.slope * self.gds

    @property
    def passes(self):
        return self.worst.spare >= 0 and self.loop_share <= CORE_LOOP_SHARE


def shifts(design):
    """Minj at MISMATCH_SIGMAS of its threshold, up, and of its length either way, from the
    kit's mismatch coefficients: (um, V) for schematic.subcircuit."""
    injection = design.core.injection
    threshold, length = benches.mismatch_sigmas(injection.model)
    sigma_v = threshold / math.sqrt(injection.w_um * injection.l_um)
    return [(sign * MISMATCH_SIGMAS * length, MISMATCH_SIGMAS * sigma_v) for sign in (-1, 1)]


def _gate_job(item):
    design, tank, corner, sense, folder, shift = item
    return bias(design, tank, corner, sense, folder, shift)[0]


def headroom(design, tank, corner, sense, folder, gates=()):
    """Minj at its operating point at slow_cold: the tail node, the core's own loop there, and
    the gates of the other points, given as Gate."""
    folder = Path(folder)
    vb, current, tail, held = _bias_sweep(design, tank, corner, sense, folder / "core")
    gate = float(np.interp(sense, held, vb))
    node = float(np.interp(gate, vb, tail))
    slope = -float(np.interp(gate, vb, np.gradient(tail, vb) / np.gradient(current, vb)))
    flowing = float(np.interp(gate, vb, current))

    vd = _grid(round(node, 3) - 0.02, round(node, 3) + 0.02, 0.005)
    injection = design.core.injection
    deck = benches.render("minj.cir.j2", title=f"Minj {injection.ng} fingers, {corner.name}", corner=corner,
                          model=injection.model, w=f"{injection.w_um:g}u", l=f"{injection.l_um:g}u", ng=injection.ng,
                          vd_low=vd[0], vd_high=vd[-1], vd_step=0.005, vg_low=gate, vg_high=gate, vg_step=0.1,
                          vs=sense)
    ngspice.prepare(folder / "minj")
    drain = -benches.wave(benches.run(deck, folder / "minj"), "i(vd)")
    if len(drain) != len(vd) or np.any(drain <= 0):
        raise SizeError(f"{corner.name}: Minj's drain sweep gave {len(drain)} points, not {len(vd)} positive ones")
    gds = float(np.interp(node, vd, np.gradient(drain, vd)))
    return Headroom(tuple(gates), node, slope, gds, gate, flowing)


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
        gates, swings = self.surface.grid
        if not (vin <= min(-gates[0], gates[-1]) and amplitude <= min(-swings[0], swings[-1])):
            raise SizeError(f"a gate tone of {vin * 1e3:.1f} mV on a swing of {amplitude * 1e3:.0f} mV peak lies "
                            f"outside the mixing sweep ({gates[-1] * 1e3:.0f} mV, {swings[-1] * 1e3:.0f} mV)")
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
    """DC sweep of the core with its outputs forced apart and Minj's gate swept about its bias
    by span or more."""
    folder = benches.prepare(folder, design, tank)
    vd_step, vg_step = 0.002, 0.002
    span = max(0.04, vg_step * math.ceil(span / vg_step))
    vx = _grid(-swing, swing, vd_step)
    vg = _grid(gate - span, gate + span, vg_step)
    deck = benches.render("ilfd_dc.cir.j2", title=f"ilfd2 core mixing, {corner.name}", corner=corner, vb=gate,
                          mixing=True, swing=swing, swing_step=vd_step, vb_low=vg[0], vb_high=vg[-1], vb_step=vg_step,
                          bits=_bits(design))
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
                          load=f"{lock.LOAD_F:g}", amplitude=f"{amplitude:g}", fin=f"{fin:g}", bits=_bits(design))
    raw = benches.run(deck, folder)
    try:
        values = np.asarray(ngspice.trace(raw, "v(xcore.ginj)"))
    except ngspice.SpiceError as error:
        raise SizeError(str(error)) from None
    if values.shape != (1,):
        raise SizeError(f"the AC run holds {values.size} points, not one")
    return float(abs(values[0]))


# BAND SELECT

def band_total(design):
    return sum(mim_capacitance(bit.cap.w_um) for bit in design.core.band_select)


def switches(unit, ron_um, frequency, bits=bands.BITS):
    """Binary bits from a least MIM of unit, each switch sized for SWITCH_LOSS at frequency.
    Every switch has an even finger count: a single finger's drain is not shared, so its
    junction capacitance per width is twice the others' and the least bit would step short."""
    width = finger(ron_um * 2 * math.pi * frequency * unit / SWITCH_LOSS / 2)
    return tuple(Bit(Plate(mim_side(unit * 2 ** index), mim_side(unit * 2 ** index)),
                     Mos("sg13_lv_nmos", round(width * 2 ** (index + 1), 2), 0.13, 2 ** (index + 1)))
                 for index in range(bits))


def design_band(design, placement, ron_um, frequency, bits=bands.BITS):
    """The design with the fixed tank capacitor and the binary bits of placement."""
    if placement.fixed < mim_capacitance(CMIM_LEAST_UM):
        raise SizeError(f"the tank's own capacitance leaves {placement.fixed * 1e15:.1f} fF for the fixed MIM: "
                        "choose a smaller --inductance")
    cells = switches(placement.step / placement.efficiency, ron_um, frequency, bits)
    side = mim_side(placement.fixed)
    return replace(design, core=replace(design.core, tank_cap=Plate(side, side), band_select=cells))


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

    def frequencies(self, ratio):
        return [ratio * result.frequency for result in self.codes]

    @property
    def window(self):
        low, high = self.edges
        return bands.Window(low.offset, high.offset)


@dataclass
class Drift:
    """A calibration at one end of the temperature range and lock at the other, at one extreme."""
    name: str
    calibration: Case           # the extreme at the calibration's temperature, every code
    operation: Case             # the extreme itself, every code; runs on the calibrated code
    code: int = -1
    locks: dict = field(default_factory=dict)

    @property
    def ratio(self):
        """2fo where the part runs over 2fo where it was calibrated, on the same code."""
        return self.operation.codes[self.code].frequency / self.calibration.codes[self.code].frequency


def drift_shares(drifts):
    """2fo's largest fall as the part warms over the whole range, and its largest rise as it
    cools, at a fixed code, as shares."""
    if not drifts:
        raise SizeError("no drift run to take the drift from")
    heat, cool = [], []
    for drift in drifts:
        hotter = drift.operation.corner.temp > drift.calibration.corner.temp
        hot_over_cold = drift.ratio if hotter else 1 / drift.ratio
        heat.append(1 - hot_over_cold)
        cool.append(1 / hot_over_cold - 1)
    return max(heat), max(cool)


@dataclass(frozen=True)
class WidthTrial:
    fingers: int
    headroom: Headroom
    free2: float                # 2 f_free at tt on the starting band, Hz
    edges: tuple                # Edge below and above

    @property
    def window(self):
        return sum(edge.offset for edge in self.edges)


def choose_width(trials):
    """The Minj with the widest lock window at tt of those whose headroom passes."""
    passing = [trial for trial in trials if trial.headroom.passes]
    if not passing:
        raise SizeError("no Minj of " + ", ".join(str(trial.fingers) for trial in trials)
                        + " fingers has the headroom under the bias amplifier's ceiling at every point")
    return max(passing, key=lambda trial: (trial.window, -trial.fingers))


def starting_design(path, fingers, tank, sense=None):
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
                          for index, side in enumerate((3.0, 4.25, 6.0, 8.5))),
    )
    return designs.Design(path=Path(path), kit="ihp-sg13g2", origin="darlock size ilfd", core=core,
                          inductor=Geometry(g.w_um, g.s_um, g.d_um, g.turns), sense=sense)


class Runner:
    def __init__(self, request, progress):
        self.request = request
        self.progress = progress
        self.count = 0

    def map(self, job, work):
        """job over the items of work, a dict, in one pool; the results under the same keys."""
        if self.progress:
            self.progress(0, len(work))
        results = ngspice.parallel(job, list(work.values()), self.request.jobs,
                                   (lambda: self.progress(1, 0)) if self.progress else None)
        self.count += len(work)
        return dict(zip(work, results))


def _free(item):
    return lock.free_running(item)


def _lock(item):
    return lock.transient(item)


def _swing(item):
    """The free-running swing, nil where the core does not start."""
    try:
        return lock.free_running(item).swing
    except lock.NoOscillation:
        return 0.0


# SIZING STEPS

SIDES = (-1, 1)                 # lock edges below and above 2 f_free
TWINS = {"slow_hot": "slow_cold", "fast_cold": "fast_hot"}     # extreme -> corner of its calibration temperature
DRIFTS = {"slow": "slow_hot", "fast": "fast_cold"}              # drift -> extreme it runs at


@dataclass(frozen=True)
class Flow:
    """What every step shares: the request, its points, the input tones, the runner, the sense
    and bias cells and the sense voltage that the bias loop holds."""
    request: Request
    runner: Runner
    points: list                # Corner of each name in the request, in its order
    fins: tuple                 # the band's low end, centre and high end
    amplitude: float            # V peak on each injection pin, open-circuit
    sense_design: object = None
    bias_design: object = None
    sense: float = 0.0          # V

    @classmethod
    def start(cls, request, progress):
        span = request.fin / 48
        sense_design, bias_design = cells(request)
        flow = cls(request, Runner(request, progress), benches.corners(request.corners),
                   (request.fin - span, request.fin, request.fin + span), lock.pin_peak(request.vinj),
                   sense_design, bias_design)
        return replace(flow, sense=sense_voltage(sense_design, request.itail, flow.folder / "sense"))

    @property
    def named(self):
        return {corner.name: corner for corner in self.points}

    @property
    def folder(self):
        return Path(self.request.folder)

    @property
    def fout(self):
        return self.request.fin / self.request.ratio

    def job(self, *arguments):
        return Transient(*arguments, ratio=self.request.ratio, seed=self.request.seed)

    def free(self, folder, design, tank, corner, vb, code):
        return self.job(str(folder), design, tank, corner, vb, code, self.request.fin, 0.0)

    def injected(self, folder, design, tank, corner, vb, code, fin):
        return self.job(str(folder), design, tank, corner, vb, code, fin, self.amplitude)


@dataclass(frozen=True)
class Choice:
    design: object
    note: dict                  # the figures it was chosen on, for the YAML's choices


@dataclass(frozen=True)
class Candidate:
    """A Minj on the starting design, with its headroom at slow_cold and its gate at tt."""
    design: object
    headroom: Headroom
    gate: float


@dataclass
class Points:
    """Every case of the study, the extremes' twins at the other end's temperature, and the tank
    of each by label."""
    cases: list
    twins: dict                 # extreme name -> Case
    tanks: dict

    @property
    def models(self):
        return {case.corner.name: case for case in self.cases if not case.forced}

    @property
    def placed(self):
        return [case for case in self.cases if not case.forced]

    @property
    def others(self):
        """The cases that take their codes from the finished band: the forced couplings and the twins."""
        return [case for case in self.cases if case.forced] + list(self.twins.values())


@dataclass(frozen=True)
class Calibration:
    target: object              # band.Target
    window: object              # band.Window at tt on the starting band
    heat: float
    cool: float

    @property
    def note(self):
        return {"window_tt_pct": [round(100 * self.window.below, 3), round(100 * self.window.above, 3)],
                "heat_pct": round(100 * self.heat, 3), "cool_pct": round(100 * self.cool, 3),
                "low_mhz": _mhz(self.target.low), "high_mhz": _mhz(self.target.high), "holds": self.target.holds,
                "target_mhz": _mhz(self.target.frequency)}


def with_core(design, **changes):
    return replace(design, core=replace(design.core, **changes))


def headroom_points(flow):
    return list(flow.points) + [benches.crossing()]


def ceilings(flow):
    """The bias amplifier's ceiling at each headroom point, with the IREF that gives the sense
    voltage on Rref."""
    iref = flow.request.itail / flow.sense_design.ratio
    return {corner.name: ceiling(flow.bias_design, flow.sense_design, corner, iref, flow.folder / f"ceiling_{corner.name}")
            for corner in headroom_points(flow)}


def minj_bias(flow, tank):
    """Each Minj width's gates at every headroom point with its threshold and length moved by
    MISMATCH_SIGMAS, its headroom, and its gate at tt."""
    tops = ceilings(flow)
    designs_by_width = {fingers: starting_design(flow.folder, fingers, tank, flow.sense_design)
                        for fingers in INJECTION_FINGERS}
    work = {(fingers, corner.name, index): (design, tank, corner, flow.sense,
                                            flow.folder / f"minj_{fingers}" / f"gate_{corner.name}_{index}", shift)
            for fingers, design in designs_by_width.items() for corner in headroom_points(flow)
            for index, shift in enumerate(shifts(design))}
    found = flow.runner.map(_gate_job, work)
    candidates = {}
    for fingers, design in designs_by_width.items():
        folder = flow.folder / f"minj_{fingers}"
        gates = [Gate(corner.name, max(found[fingers, corner.name, index] for index in range(2)), tops[corner.name])
                 for corner in headroom_points(flow)]
        room = headroom(design, tank, flow.named["slow_cold"], flow.sense, folder / "headroom", gates)
        gate, _, _ = bias(design, tank, flow.named["tt"], flow.sense, folder / "bias_tt")
        candidates[fingers] = Candidate(design, room, gate)
    return candidates


def choose_minj(flow, tank, candidates):
    """The widest lock window at tt of the widths with headroom."""
    typical, ratio = flow.named["tt"], flow.request.ratio
    free = flow.runner.map(_free, {
        fingers: flow.free(flow.folder / f"minj_{fingers}" / "free", minj.design, tank, typical, minj.gate, 0)
        for fingers, minj in candidates.items()})
    edges = flow.runner.map(lock.edge_job, {
        (fingers, side): (flow.injected(flow.folder / f"minj_{fingers}" / f"edge_{side}", minj.design, tank, typical,
                                        minj.gate, 0, flow.request.fin),
                          ratio * free[fingers].frequency, side, 0.12, WIDTH_EDGE_STEPS)
        for fingers, minj in candidates.items() for side in SIDES})
    trials = [WidthTrial(fingers, minj.headroom, ratio * free[fingers].frequency,
                         tuple(edges[fingers, side] for side in SIDES))
              for fingers, minj in candidates.items()]
    chosen = choose_width(trials)
    return Choice(candidates[chosen.fingers].design, {
        "fingers": chosen.fingers, "sense_mv": round(flow.sense * 1e3, 3), "margin_mv": round(GATE_MARGIN * 1e3, 1),
        "sigmas": MISMATCH_SIGMAS, "trials": {str(trial.fingers): {
            "gate_v": {gate.point: round(gate.gate, 4) for gate in trial.headroom.gates},
            "ceiling_v": {gate.point: round(gate.ceiling, 4) for gate in trial.headroom.gates},
            "least_spare_mv": round(trial.headroom.worst.spare * 1e3, 1), "least_at": trial.headroom.worst.point,
            "tail_node_v": round(trial.headroom.tail, 4), "loop_share": round(trial.headroom.loop_share, 4),
            "passes": trial.headroom.passes, "free_2fo_mhz": _mhz(trial.free2),
            "half_range_pct": [round(100 * edge.offset, 3) for edge in trial.edges]} for trial in trials}})


def bias_points(flow, design, tank):
    """The gate bias of every case, and of the extremes at the temperature they are calibrated at."""
    cases = []
    for corner in flow.points:
        vb, tail, _ = bias(design, tank, corner, flow.sense, flow.folder / f"bias_{corner.name}")
        cases.append(Case(corner, tank.k, False, vb, tail))
        if corner.name in SPECIFICATION:
            cases += [Case(corner, k, True, vb, tail) for k in flow.request.ks]

    twins = {}
    for name, other in TWINS.items():
        corner = benches.at_temperature(flow.named[name], benches.corners([other])[0].temp)
        vb, tail, _ = bias(design, tank, corner, flow.sense, flow.folder / f"bias_{corner.name}")
        twins[name] = Case(corner, tank.k, False, vb, tail)

    tanks = {case.label: (forced(tank, case.k) if case.forced else tank) for case in cases}
    tanks.update({case.label: tank for case in twins.values()})
    return Points(cases, twins, tanks)


def choose_coupling(flow, design, tank, tt):
    """The least coupling capacitor that passes COUPLING_SHARE of the largest one's gate amplitude."""
    gates = {}
    for side in COUPLING_SIDES:
        gates[side] = gate_amplitude(with_core(design, coupling_cap=Plate(side, side)), tank, tt.corner, tt.vb,
                                     flow.request.fin, flow.amplitude, flow.folder / f"coupling_{side:g}")
    side = next(side for side in COUPLING_SIDES if gates[side] >= COUPLING_SHARE * gates[COUPLING_SIDES[-1]])
    return Choice(with_core(design, coupling_cap=Plate(side, side)),
                  {"side_um": side, "gate_mv": {str(key): round(value * 1e3, 2) for key, value in gates.items()}})


def choose_load(flow, design, tank, models):
    """The load resistor, so the loaded Q, that gives SWING_TARGET at the point of least swing."""
    swing = flow.runner.map(_swing, {
        (corner.name, length): flow.free(flow.folder / f"load_{corner.name}_{length:g}",
                                         with_core(design, load_resistor=Plate(LOAD_WIDTH, length)), tank, corner,
                                         models[corner.name].vb, 0)
        for corner in flow.points for length in LOAD_LENGTHS})
    swings = {corner.name: [swing[corner.name, length] for length in LOAD_LENGTHS] for corner in flow.points}
    least = np.min(list(swings.values()), axis=0)
    if not least[0] < SWING_TARGET < least[-1]:
        raise SizeError(f"the least swing over the points runs from {least[0] * 1e3:.0f} to {least[-1] * 1e3:.0f} "
                        f"mVpp over the load resistors tried, which misses {SWING_TARGET * 1e3:.0f} mVpp")
    length = round(float(np.interp(SWING_TARGET, least, LOAD_LENGTHS)), 1)
    at_length = {name: float(np.interp(length, LOAD_LENGTHS, row)) for name, row in swings.items()}
    return Choice(with_core(design, load_resistor=Plate(LOAD_WIDTH, length)), {
        "length_um": length, "least_at": min(at_length, key=at_length.get), "swing_mvpp": {
            name: {str(key): round(float(value) * 1e3, 1) for key, value in zip(LOAD_LENGTHS, row)}
            for name, row in swings.items()}})


def calibration_target(flow, design, tank, points):
    """The target from the window's shape at tt and the drift at the extremes, on the starting band."""
    tt, models, twins = points.models["tt"], points.models, points.twins
    starts = [tt] + [case for extreme in DRIFTS.values() for case in (models[extreme], twins[extreme])]
    free = flow.runner.map(_free, {
        case.label: flow.free(flow.folder / "target" / f"free_{case.corner.name}", design, tank, case.corner,
                              case.vb, 0)
        for case in starts})
    edges = flow.runner.map(lock.edge_job, {
        side: (flow.injected(flow.folder / "target" / f"edge_tt_{side}", design, tank, tt.corner, tt.vb, 0,
                             flow.request.fin),
               flow.request.ratio * free[tt.label].frequency, side)
        for side in SIDES})
    early = [Drift(name, replace(twins[extreme], codes=[free[twins[extreme].label]]),
                   replace(models[extreme], codes=[free[models[extreme].label]]), 0)
             for name, extreme in DRIFTS.items()]
    heat, cool = drift_shares(early)
    window = bands.Window(edges[-1].offset, edges[1].offset)
    fins = flow.fins
    return Calibration(bands.target(window, RESIDUE, heat, cool, fins[0], fins[-1]), window, heat, cool)


def band_codes(flow, design, cases, tanks, folder):
    """Fills each case's free-running result on every code of the band."""
    codes = range(2 ** _bits(design))
    free = flow.runner.map(_free, {
        (case.label, code): flow.free(folder / f"code_{case.label}_{code}", design, tanks[case.label], case.corner,
                                      case.vb, code)
        for case in cases for code in codes})
    for case in cases:
        case.codes = [free[case.label, code] for code in codes]


def band_round(flow, design, tank, points, target, ron_um, folder):
    """One band design: the tank's fit at each placed point, the bits placed on them, and every
    code run on the new band."""
    placed, tt = points.placed, points.models["tt"]
    wide = mim_side(1.3 * mim_capacitance(design.core.tank_cap.w_um))
    trials = {0: design, 1: with_core(design, tank_cap=Plate(wide, wide))}
    fixed = {index: mim_capacitance(trial.core.tank_cap.w_um) for index, trial in trials.items()}
    work = {(case.label, index): flow.free(folder / f"fit_{case.label}_{index}", trial, tank, case.corner, case.vb, 0)
            for case in placed for index, trial in trials.items()}
    work["all_on"] = flow.free(folder / "fit_all_on", design, tank, tt.corner, tt.vb, 2 ** _bits(design) - 1)
    free = flow.runner.map(_free, work)
    fits = {case.corner.name: bands.fit([(fixed[index], free[case.label, index].frequency) for index in trials])
            for case in placed}
    efficiency = (fits["tt"].capacitance(free["all_on"].frequency) - fixed[0]) / band_total(design)
    placement = bands.place(fits, target.frequency / flow.request.ratio, efficiency, band_total(design),
                            mim_capacitance(CMIM_LEAST_UM))
    design = design_band(design, placement, ron_um, flow.fout)

    band_codes(flow, design, placed, points.tanks, folder)
    check = band_check(placed, target.frequency, flow.request.ratio)
    return Choice(design, {**placement.as_dict(),
                           "residues": {key: round(value, 5) for key, value in check.residues.items()},
                           "largest_step": {key: round(value, 5) for key, value in check.steps.items()}})


def band_rounds(flow, design, tank, points, target):
    """Up to ROUNDS band designs on the placed points, until none misses."""
    ron_um = switch_resistance(flow.named["slow_cold"], flow.folder / "switch")
    # the starting band's switches follow the same rule as the band's, so that the first
    # round's efficiency is near the last's
    start = mim_capacitance(design.core.band_select[0].cap.w_um)
    design = with_core(design, band_select=switches(start, ron_um, flow.fout))
    rounds = []
    for round_index in range(ROUNDS):
        band = band_round(flow, design, tank, points, target, ron_um, flow.folder / f"band{round_index}")
        design = band.design
        rounds.append(band.note)
        if not band_misses(points.placed, target.frequency, flow.request.ratio, len(rounds)):
            break
    return Choice(design, {"rounds": rounds, "switch_ohm_um": ron_um, "target_hz": target.frequency})


def lock_study(flow, design, points, target):
    """Puts every case and twin on its code nearest the target, and fills the cases' locks at
    each input tone and their lock edges."""
    for case in points.cases + list(points.twins.values()):
        case.code = bands.nearest(case.frequencies(flow.request.ratio), target.frequency)

    locks = flow.runner.map(_lock, {
        (case.label, fin): flow.injected(flow.folder / f"lock_{case.label}_{fin / 1e6:.0f}", design,
                                         points.tanks[case.label], case.corner, case.vb, case.code, fin)
        for case in points.cases for fin in flow.fins})
    for case in points.cases:
        case.locks = {fin: locks[case.label, fin] for fin in flow.fins}

    edges = flow.runner.map(lock.edge_job, {
        (case.label, side): (flow.injected(flow.folder / f"edge_{case.label}_{side}", design,
                                           points.tanks[case.label], case.corner, case.vb, case.code,
                                           flow.request.fin),
                             flow.request.ratio * case.free.frequency, side)
        for case in points.cases for side in SIDES})
    for case in points.cases:
        case.edges = tuple(edges[case.label, side] for side in SIDES)


def drift_study(flow, design, tank, points):
    """Lock at each extreme on the code calibrated at the other end of the temperature range."""
    drifts = [Drift(name, points.twins[extreme], points.models[extreme], points.twins[extreme].code)
              for name, extreme in DRIFTS.items()]
    locks = flow.runner.map(_lock, {
        (drift.name, fin): flow.injected(flow.folder / f"drift_{drift.name}_{fin / 1e6:.0f}", design, tank,
                                         drift.operation.corner, drift.operation.vb, drift.code, fin)
        for drift in drifts for fin in flow.fins})
    for drift in drifts:
        drift.locks = {fin: locks[drift.name, fin] for fin in flow.fins}
    return drifts


def a2_fit(flow, design, tank, points):
    """Fills each placed case's gate amplitude, a2 and predicted half range, and returns the
    prediction over the transient edge at tt on each side."""
    for case in points.placed:
        name = case.corner.name
        case.vin = gate_amplitude(design, tank, case.corner, case.vb, flow.request.fin, flow.amplitude,
                                  flow.folder / f"gate_{name}")
        case.mixing = mixing(design, tank, case.corner, case.vb, flow.folder / f"mixing_{name}", span=1.25 * case.vin)
        case.a2 = case.mixing.a2(case.vin, case.free.swing / 2)
        case.predicted = predicted(tank.l_diff, case.free.frequency, case.a2, case.vin)
    tt = points.models["tt"]
    return [case_ratio(tt.predicted, edge.offset) for edge in tt.edges]


def size(request, progress=None):
    check_request(request)
    flow = Flow.start(request, progress)

    inductor = choose_inductor(request.inductance, flow.fout)
    tank = inductor.tank
    width = choose_minj(flow, tank, minj_bias(flow, tank))
    points = bias_points(flow, width.design, tank)
    coupling = choose_coupling(flow, width.design, tank, points.models["tt"])
    load = choose_load(flow, coupling.design, tank, points.models)
    calibration = calibration_target(flow, load.design, tank, points)

    band = band_rounds(flow, load.design, tank, points, calibration.target)
    band_codes(flow, band.design, points.others, points.tanks, flow.folder)
    lock_study(flow, band.design, points, calibration.target)
    drifts = drift_study(flow, band.design, tank, points)
    agreement = a2_fit(flow, band.design, tank, points)

    notes = {"inductor": inductor.note, "injection": width.note, "coupling": coupling.note, "load": load.note,
             "target": calibration.note, "band": band.note}
    return Study(request, band.design, tank, points.cases, flow.fins, calibration.target, notes, agreement,
                 flow.runner.count, drifts)


@dataclass(frozen=True)
class BandCheck:
    residues: dict              # point -> residue at its code
    steps: dict                 # point -> largest step near its code
    spare: int                  # codes above the least code that any point calibrates to


def band_check(cases, target, ratio):
    """Each point's residue and largest step near its code, and the spare codes above the
    least code that any point calibrates to."""
    return BandCheck({case.corner.name: bands.residue(case.frequencies(ratio), target) for case in cases},
                     {case.corner.name: bands.largest_step(case.frequencies(ratio), target) for case in cases},
                     min(bands.nearest(case.frequencies(ratio), target) for case in cases))


def band_misses(cases, target, ratio, rounds):
    """What the band at the points leaves short, after rounds band designs."""
    if not cases:
        return []
    check = band_check(cases, target, ratio)
    found = [f"{name} has no code within {RESIDUE:.2%} of the calibration target (nearest {value:+.3%}) "
             f"after {rounds} band designs" for name, value in bands.misses(check.residues).items()]
    found += [f"{name} steps {value:.3%} between codes near its own, over the {2 * RESIDUE:.2%} that keeps every "
              f"code within {RESIDUE:.2%}, after {rounds} band designs"
              for name, value in bands.misses(check.steps, 2 * RESIDUE).items()]
    if check.spare < bands.SPARE_CODES:
        found.append(f"the band leaves {check.spare} spare codes above the top point, fewer than {bands.SPARE_CODES}, "
                     f"after {rounds} band designs")
    return found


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
    target: object              # band.Target
    notes: dict
    agreement: list             # predicted over simulated offset at tt, each edge
    runs: int
    drifts: list = field(default_factory=list)

    @property
    def placed(self):
        return [case for case in self.cases if not case.forced]

    def residues(self):
        return band_check(self.placed, self.target.frequency, self.request.ratio).residues

    def steps(self):
        return band_check(self.placed, self.target.frequency, self.request.ratio).steps

    def problems(self):
        """What keeps the YAML from being written."""
        found = []
        for ratio in self.agreement:
            if not 1 / PREDICTION_FACTOR <= ratio <= PREDICTION_FACTOR:
                found.append(f"the predicted edge is {ratio:.2f} times the transient edge at tt, "
                             f"outside a factor of {PREDICTION_FACTOR:g}")
        return found + band_misses(self.placed, self.target.frequency, self.request.ratio,
                                   len(self.notes["band"]["rounds"]))

    def allowance(self):
        """Largest warming and cooling after calibration, C, with the worst window of the points
        and the residue at its worst."""
        heat, cool = drift_shares(self.drifts)
        window = bands.worst(case.window for case in self.placed)
        return bands.allowance(self.target.frequency, window, RESIDUE, heat / bands.FULL_RANGE_C,
                               cool / bands.FULL_RANGE_C, self.fins[0], self.fins[-1])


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


def _lock_figures(locks):
    return {f"{fin / 1e9:g} GHz": {"sideband_dbc": round(result.sideband_dbc, 1),
                                    "locked": result.locked,
                                    "swing_mvpp": round(result.swing * 1e3, 1),
                                    "core_current_ma": round(result.current * 1e3, 3),
                                    "gate_mv": round(result.gate * 1e3, 2)}
            for fin, result in locks.items()}


def band_figures(study):
    """The band's ends: the code of each point, which point sets each end, and the codes left
    above the top point."""
    ratio = study.request.ratio
    codes = {case.corner.name: case.code for case in study.placed}
    top = min(codes, key=codes.get)
    bottom = max(codes, key=codes.get)
    steps = {case.corner.name: round(100 * float(np.mean(-np.diff(case.frequencies(ratio)) / case.frequencies(ratio)[1:])), 3)
             for case in study.placed}
    return {"bits": len(study.design.core.band_select), "codes": codes, "top_set_by": top, "bottom_set_by": bottom,
            "spare_codes_at_top": codes[top], "spare_codes_at_bottom": 2 ** len(study.design.core.band_select) - 1 - codes[bottom],
            "mean_step_pct": steps,
            "largest_step_near_code_pct": {name: round(100 * value, 3) for name, value in study.steps().items()},
            "residue_pct": {name: round(100 * value, 3) for name, value in study.residues().items()}}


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
            "free_running_2fo_mhz": [_mhz(value) for value in case.frequencies(request.ratio)],
            "code": case.code,
            "free_2fo_mhz": _mhz(free2),
            "residue_pct": round(100 * (free2 / study.target.frequency - 1), 3),
            "free_swing_mvpp": round(case.free.swing * 1e3, 1),
            "free_current_ma": round(case.free.current * 1e3, 3),
            "lock": _lock_figures(case.locks),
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
    drifts = {}
    for drift in study.drifts:
        cold, hot = drift.calibration, drift.operation
        drifts[drift.name] = {
            "calibrated_at": cold.corner.name, "runs_at": hot.corner.name, "code": drift.code,
            "gate_bias_v": [round(cold.vb, 4), round(hot.vb, 4)],
            "free_running_2fo_mhz": [_mhz(value) for value in cold.frequencies(request.ratio)],
            "calibrated_2fo_mhz": _mhz(request.ratio * cold.codes[drift.code].frequency),
            "running_2fo_mhz": _mhz(request.ratio * hot.codes[drift.code].frequency),
            "drift_pct": round(100 * (drift.ratio - 1), 3),
            "lock": _lock_figures(drift.locks)}
    heat, cool = drift_shares(study.drifts)
    warming, cooling = study.allowance()
    return {
        "fin_hz": request.fin, "vinj_vpp": request.vinj, "itail_a": request.itail,
        "inductance_target_h": request.inductance, "runs": study.runs,
        "tank": {"l_diff_ph": round(study.tank.l_diff * 1e12, 1), "k": round(study.tank.k, 4),
                 "q": round(study.notes["inductor"]["q"], 2)},
        "calibration_target_mhz": _mhz(study.target.frequency),
        "prediction_over_transient_tt": [round(value, 3) for value in study.agreement],
        "band": band_figures(study),
        "temperature": {"heat_pct": round(100 * heat, 3), "cool_pct": round(100 * cool, 3),
                        "worst_window_pct": [round(100 * value, 3) for value in
                                             vars(bands.worst(case.window for case in study.placed)).values()],
                        "largest_warming_c": round(warming, 1), "largest_cooling_c": round(cooling, 1)},
        "choices": study.notes,
        "cases": cases,
        "drift": drifts,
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
        "sense": os.path.relpath(Path(study.request.sense).resolve(), Path(path).resolve().parent),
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
    band = band_figures(study)
    warming, cooling = study.allowance()
    lines = [f"tank    {study.tank.geometry.text()}: L_diff {study.tank.l_diff * 1e12:.1f} pH, "
             f"k {study.tank.k:.3f}, Q {study.notes['inductor']['q']:.2f}",
             f"Minj    {study.design.core.injection.w_um:g}/{study.design.core.injection.l_um:g} um, "
             f"{study.design.core.injection.ng} fingers",
             f"target  free-running 2fo {study.target.frequency / 1e9:.4f} GHz "
             f"(bounds {study.target.low / 1e9:.4f} to {study.target.high / 1e9:.4f} GHz)",
             f"band    {band['bits']} bits; top set by {band['top_set_by']} (code {band['codes'][band['top_set_by']]}, "
             f"{band['spare_codes_at_top']} spare), bottom by {band['bottom_set_by']} "
             f"(code {band['codes'][band['bottom_set_by']]})",
             f"{'case':<22}{'code':>5}{'residue %':>10}{'2f_free GHz':>12}{'low %':>8}{'high %':>8}{'pred %':>8}"
             f"{'mVpp':>7}{'mA':>7}  lock at " + " ".join(f"{fin / 1e9:g}" for fin in study.fins)]
    for case in study.cases:
        low, high = (100 * edge.offset for edge in case.edges)
        prediction = "" if math.isnan(case.predicted) else f"{100 * case.predicted:.2f}"
        locks = " ".join("yes" if result.locked else "NO" for result in case.locks.values())
        off = 100 * (ratio * case.free.frequency / study.target.frequency - 1)
        lines.append(f"{case.label:<22}{case.code:>5}{off:>+10.2f}{ratio * case.free.frequency / 1e9:>12.4f}{low:>8.2f}{high:>8.2f}"
                     f"{prediction:>8}{case.locks[study.fins[1]].swing * 1e3:>7.0f}"
                     f"{case.locks[study.fins[1]].current * 1e3:>7.3f}  {locks}")
    for drift in study.drifts:
        locks = " ".join("yes" if result.locked else "NO" for result in drift.locks.values())
        lines.append(f"drift {drift.name}: calibrated at {drift.calibration.corner.name} (code {drift.code}), "
                     f"2fo {100 * (drift.ratio - 1):+.2f}% at {drift.operation.corner.name}; lock at "
                     + " ".join(f"{fin / 1e9:g}" for fin in drift.locks) + f": {locks}")
    lines.append(f"largest change after calibration with the worst window and residue: {warming:.0f} C warmer, "
                 f"{cooling:.0f} C colder")
    lines.append("prediction over transient edge at tt: " + ", ".join(f"{value:.2f}" for value in study.agreement))
    return "\n".join(lines)
