import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
from click.testing import CliRunner
from scipy.interpolate import RegularGridInterpolator

from darlock import cli
from darlock.inductor import model as inductors
from darlock.inductor.geometry import Geometry
from darlock import lock
from darlock.lock import Edge, Result
from darlock.size import SizeError, band, benches, ilfd

CASES = Path(__file__).parent / "cases" / "size"


POINTS = ("tt", "slow_cold", "fast_hot", "slow_hot", "fast_cold")


def request(**changes):
    base = ilfd.Request(fin=24e9, ratio=2, vinj=0.2, itail=2e-3, corners=POINTS, ks=(0.5, 0.75),
                        inductance=1.5e-9, folder=Path("unused"), jobs=1, seed=1, command="test")
    return replace(base, **changes)


# REQUESTS

@pytest.mark.parametrize("changes, message", [
    ({"ratio": 4}, "only division by 2"),
    ({"ratio": 3}, "only division by 2"),
    ({"fin": -24e9}, "--fin"),
    ({"fin": 0.0}, "--fin"),
    ({"itail": 0.0}, "--itail"),
    ({"itail": -2e-3}, "--itail"),
    ({"vinj": 0.0}, "--vinj"),
    ({"vinj": math.nan}, "--vinj"),
    ({"inductance": -1.5e-9}, "--inductance"),
    ({"ks": (1.0,)}, "--k"),
    ({"ks": (0.0,)}, "--k"),
    ({"corners": ()}, "--corners"),
    ({"corners": ("tt", "slow_cold", "fast_hot")}, "missing slow_hot, fast_cold"),
    ({"corners": ("slow_cold", "fast_hot", "slow_hot", "fast_cold")}, "missing tt"),
])
def test_request_refused(changes, message):
    with pytest.raises(SizeError, match=message):
        ilfd.check_request(request(**changes))


def test_request_accepted():
    ilfd.check_request(request())


def test_corners_of_the_specification():
    tt, slow = benches.corners(["tt", "slow_cold"])
    assert (tt.mos, tt.hbt, tt.res, tt.cap, tt.vdd, tt.temp) == ("mos_tt", "hbt_typ", "res_typ", "cap_typ", 1.2, 27)
    assert (slow.mos, slow.hbt, slow.res, slow.cap, slow.vdd, slow.temp) == \
        ("mos_ss", "hbt_wcs", "res_wcs", "cap_wcs", 1.08, -40)


def test_extremes_of_the_range():
    # slow_cold's process, supply and cap and hbt corners with fast_hot's resistors and temperature,
    # and the reverse
    slow, fast = benches.corners(["slow_hot", "fast_cold"])
    assert (slow.name, slow.mos, slow.hbt, slow.res, slow.cap, slow.vdd, slow.temp) == \
        ("slow_hot", "mos_ss", "hbt_wcs", "res_bcs", "cap_wcs", 1.08, 125)
    assert (fast.name, fast.mos, fast.hbt, fast.res, fast.cap, fast.vdd, fast.temp) == \
        ("fast_cold", "mos_ff", "hbt_bcs", "res_wcs", "cap_bcs", 1.32, -40)


def test_extreme_at_another_temperature():
    cold = benches.at_temperature(benches.corners(["slow_hot"])[0], -40)
    assert (cold.name, cold.mos, cold.res, cold.temp) == ("slow_hot_at_-40C", "mos_ss", "res_bcs", -40)


def test_unknown_corner_refused():
    with pytest.raises(SizeError, match="unknown corner nowhere"):
        benches.corners(["tt", "nowhere"])


@pytest.mark.parametrize("name, message", [("missing.toml", "no such limits file"), ("garbled.toml", "not TOML"),
                                           ("incomplete.toml", "incomplete"), ("empty.toml", "no corners")])
def test_bad_limits_file(name, message):
    with pytest.raises(SizeError, match=message):
        benches.corners(["tt"], CASES / name)


@pytest.mark.parametrize("arguments, message", [
    (["--ratio", "4"], "only division by 2"),
    (["--fin", "-24e9"], "--fin"),
    (["--itail", "0"], "--itail"),
    (["--vinj", "0.2x"], "--vinj"),
    (["--itail", "abc"], "--itail"),
    (["--corners", "tt,hot"], "unknown corner hot"),
    (["--corners", "tt,slow_cold,fast_hot"], "must hold tt, slow_cold, slow_hot, fast_cold"),
    (["--kit", "nokit"], "nokit"),
])
def test_command_refuses_and_writes_nothing(tmp_path, arguments, message):
    out = tmp_path / "ilfd.yaml"
    result = CliRunner().invoke(cli.main, ["size", "ilfd", *arguments, "--work", str(tmp_path / "work"),
                                           "-o", str(out)])
    assert result.exit_code != 0
    assert message in result.output
    assert not out.exists()
    assert not (tmp_path / "work").exists()


# SMALL RULES

def test_mim_side_round_trip():
    for capacitance in (10e-15, 54e-15, 240e-15):
        assert ilfd.mim_capacitance(ilfd.mim_side(capacitance)) == pytest.approx(capacitance, rel=0.01)
    assert ilfd.mim_side(1e-18) == 1.6


def test_mim_capacitance_by_hand():
    # 10 um square: 150 fF of area and 1.6 fF of edge
    assert ilfd.mim_capacitance(10.0) == pytest.approx(151.6e-15)


def test_forced_coupling_keeps_the_differential_inductance():
    tank = inductors.build(Geometry(5.0, 2.1, 160.0, 2))
    for k in (0.5, 0.75):
        changed = ilfd.forced(tank, k)
        assert changed.k == pytest.approx(k, rel=1e-9)
        assert changed.l_diff == pytest.approx(tank.l_diff, rel=1e-9)


def result(frequency):
    return Result(frequency, 0.4, 2e-3, math.nan, math.nan)


def test_band_levels():
    assert benches.cal_levels(9, 1.2, 4) == [1.2, 0, 0, 1.2]
    assert benches.cal_levels(15, 1.08, 4) == [1.08] * 4
    for code in (-1, 16):
        with pytest.raises(SizeError, match="outside the 4 bits"):
            benches.cal_levels(code, 1.2, 4)


def test_predicted_half_range_by_hand():
    # L w = 1.5 nH x 2 pi 12 GHz = 113.1 ohm; x 0.04 A/V2 x 15 mV / 2
    assert ilfd.predicted(1.5e-9, 12e9, 0.04, 0.015) == pytest.approx(113.097 * 0.04 * 0.015 / 2, rel=1e-4)


# MIXING COEFFICIENT

def synthetic(gm=0.03, itail=2e-3, thermal=0.0259):
    vg = np.linspace(-0.04, 0.04, 41)
    vd = np.linspace(-0.6, 0.6, 601)
    current = (itail + gm * vg)[:, None] * np.tanh(vd[None, :] / (2 * thermal))
    return ilfd.Mixing(gm / (2 * thermal), gm / (2 * thermal), gm,
                       RegularGridInterpolator((vg, vd), current, method="cubic"))


def test_a2_at_small_amplitude_is_a_quarter_of_the_mixed_derivative():
    # the line at fo of half of a2x vg vd, with vg = Vin cos 2t and vd = A cos t, is a2x Vin A / 4
    mixing = synthetic()
    assert mixing.a2(0.01, 0.002) == pytest.approx(mixing.a2_small / 4, rel=0.02)


def test_a2_of_a_hard_switched_pair():
    # at fo, sgn(cos t) cos 2t holds 4 / (3 pi) and sgn(cos t) sin 2t holds 8 / (3 pi), the
    # strongest phase; half of gm Vin that, over Vin A
    mixing = synthetic(thermal=0.002)
    amplitude = 0.3
    assert mixing.a2(0.01, amplitude) == pytest.approx(4 * 0.03 / (3 * math.pi * amplitude), rel=0.03)


def test_hand_a2():
    # 27.4 mS over 2 x 1.018 x 25.85 mV, degenerated by 7.13 ohm at 1 mA
    thermal = 1.018 * 8.617333262e-5 * 300.15
    expected = 0.0274 / (2 * thermal) / (1 + 1e-3 / thermal * 7.13)
    assert ilfd.hand_a2(0.0274, 2e-3, 27) == pytest.approx(expected, rel=1e-9)
    assert 0.35 < expected < 0.45


# THE FACTOR OF TWO BEFORE THE YAML

def study(agreement, cases=()):
    return ilfd.Study(request(), None, None, list(cases), (), band.Target(24.19e9, 24.1e9, 24.27e9),
                      {"band": {"rounds": [{}, {}, {}]}}, agreement, 0)


@pytest.mark.parametrize("agreement", [[1.9, 0.6], [0.6, 1.9], [0.51, 1.0]])
def test_prediction_within_a_factor_of_two(agreement):
    assert study(agreement).problems() == []


@pytest.mark.parametrize("agreement", [[2.1, 1.0], [1.0, 2.1], [0.49, 1.0], [1.0, 0.49], [math.inf, 1.0]])
def test_prediction_outside_a_factor_of_two_writes_nothing(tmp_path, agreement):
    out = tmp_path / "ilfd.yaml"
    with pytest.raises(SizeError, match="factor of 2"):
        ilfd.write(study(agreement), out)
    assert not out.exists()


# BAND RESIDUE BEFORE THE YAML

def placed(name, frequencies):
    corner = benches.corners([name])[0]
    return ilfd.Case(corner, 0.593, False, codes=[result(frequency / 2) for frequency in frequencies])


def band_of(target, last):
    """Sixteen codes 0.8% apart whose last lies at target (1 + last)."""
    return [target * (1 + last) * (1 + 0.008 * (15 - code)) for code in range(16)]


@pytest.mark.parametrize("offset, refused", [(0.00501, True), (0.00499, False)])
def test_point_just_past_the_residue_writes_nothing(tmp_path, offset, refused):
    # the target lies below slow_hot's last code, so no step is wide but the residue is
    target = 24.19e9
    cases = [placed("tt", band_of(target, -0.064)), placed("slow_hot", band_of(target, offset))]
    found = study([1.0, 1.0], cases).problems()
    if refused:
        assert found == [f"slow_hot has no code within 0.50% of the calibration target (nearest {offset:+.3%}) "
                         "after 3 band designs"]
        with pytest.raises(SizeError, match="slow_hot has no code"):
            ilfd.write(study([1.0, 1.0], cases), tmp_path / "ilfd.yaml")
        assert not (tmp_path / "ilfd.yaml").exists()
    else:
        assert found == []


def test_point_between_wide_codes():
    # inside the band a residue past 0.5% needs a step past 1%, here 1.025% between codes 7 and 8
    # at +0.51% and -0.52%, and both are refused
    target = 24.19e9
    codes = [target * 1.0051 * 1.008 ** (7 - code) for code in range(8)]
    codes += [target * 0.9948 * 0.992 ** (code - 8) for code in range(8, 16)]
    found = study([1.0, 1.0], [placed("tt", band_of(target, -0.03)), placed("slow_hot", codes)]).problems()
    assert found == ["slow_hot has no code within 0.50% of the calibration target (nearest +0.510%) after 3 band designs",
                     "slow_hot steps 1.025% between codes near its own, over the 1.00% that keeps every code within "
                     "0.50%, after 3 band designs"]


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("top, refused", [(1, True), (2, False)])
def test_spare_codes_above_the_top_point(tmp_path, order, top, refused):
    target = 24.19e9
    codes = [target * (1 + 0.0075 * (top - code)) for code in range(16)]
    cases = [placed("slow_hot", codes), placed("tt", [target * (1.06 - 0.0075 * code) for code in range(16)])][::order]
    found = study([1.0, 1.0], cases).problems()
    if refused:
        assert found == ["the band leaves 1 spare codes above the top point, fewer than 2, after 3 band designs"]
        with pytest.raises(SizeError, match="spare codes"):
            ilfd.write(study([1.0, 1.0], cases), tmp_path / "ilfd.yaml")
        assert not (tmp_path / "ilfd.yaml").exists()
    else:
        assert found == []


def test_wide_step_near_a_code_writes_nothing(tmp_path):
    # two spare codes and every residue inside 0.5%, but slow_cold's carry step is 1.1%
    target = 24.19e9
    steps = [0.0075, 0.011] * 8
    codes = [target * 1.02]
    for step in steps[:15]:
        codes.append(codes[-1] * (1 - step))
    case = placed("slow_cold", codes)
    near = band.nearest(case.frequencies(2), target)
    found = study([1.0, 1.0], [case]).problems()
    assert near >= 2 and abs(band.residue(case.frequencies(2), target)) <= band.RESIDUE
    assert found == ["slow_cold steps 1.100% between codes near its own, over the 1.00% that keeps every code "
                     "within 0.50%, after 3 band designs"]


def test_switches_have_even_fingers():
    bits = ilfd.switches(4.2e-15, 876.0, 12e9)
    assert [bit.switch.ng for bit in bits] == [2, 4, 8, 16]
    fingers = {bit.switch.finger_um for bit in bits}
    assert len(fingers) == 1
    # omega R C / 0.1 for a 4.2 fF least bit, in two fingers: 876 ohm um x 2 pi 12 GHz x 4.2 fF / 0.1 / 2
    assert fingers.pop() == pytest.approx(876.0 * 2 * math.pi * 12e9 * 4.2e-15 / 0.1 / 2, abs=0.01)
    assert [bit.cap.w_um for bit in bits] == [ilfd.mim_side(4.2e-15 * 2 ** index) for index in range(4)]


# MINJ'S WIDTH

def room(gate=0.70, gds=3e-3, ceiling=0.90, other=0.60):
    return ilfd.Headroom((ilfd.Gate("slow_cold_res_bcs", gate, ceiling), ilfd.Gate("tt", other, 0.95)),
                         tail=0.19, slope=17.4, gds=gds)


# WORKED FROM THE RULE: a ceiling of 0.90 V less the 30 mV margin leaves 0.87 V for the gate
def test_headroom_at_its_limits():
    assert room(gate=0.8699).passes
    assert room(gate=0.87).passes
    assert not room(gate=0.8701).passes
    assert room(gate=0.8701).worst.spare == pytest.approx(-0.0001)
    assert room(gds=0.25 / 17.4).passes
    assert not room(gds=0.2501 / 17.4).passes
    assert room().loop_share == pytest.approx(17.4 * 3e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_headroom_judged_at_its_worst_point_in_either_order(order):
    # tt holds 0.93 V under a 0.95 V ceiling, 10 mV short of the margin; the crossing keeps 170 mV
    gates = (ilfd.Gate("slow_cold_res_bcs", 0.70, 0.90), ilfd.Gate("tt", 0.93, 0.95))[::order]
    found = ilfd.Headroom(gates, tail=0.19, slope=17.4, gds=3e-3)
    assert found.worst.point == "tt" and found.worst.spare == pytest.approx(-0.01)
    assert not found.passes


def test_minj_shifts_from_the_kit():
    # the kit's 3.9 mV um and 2 nm: 3 sigma of 60.5/0.13 um is 3 x 3.9 / sqrt(7.865) = 4.172 mV and 6 nm
    from darlock import design as designs

    found = ilfd.shifts(designs.load("designs/ilfd2.yaml"))
    injection = designs.load("designs/ilfd2.yaml").core.injection
    threshold = 3 * 0.0039 / math.sqrt(injection.w_um * injection.l_um)
    assert found == [(pytest.approx(-0.006), pytest.approx(threshold)), (pytest.approx(0.006), pytest.approx(threshold))]


def trial(fingers, below, above, gate=0.70):
    return ilfd.WidthTrial(fingers, room(gate=gate), 24e9, (Edge(-1, below, below + 0.002, 8),
                                                             Edge(1, above, above + 0.002, 8)))


@pytest.mark.parametrize("order", [1, -1])
def test_widest_window_with_headroom(order):
    # 6 fingers locks widest but needs 0.875 V at the crossing, past the margin; 8 fingers is the widest that fits
    trials = [trial(6, 0.076, 0.058, gate=0.875), trial(8, 0.081, 0.055), trial(11, 0.079, 0.052),
              trial(30, 0.049, 0.035)][::order]
    assert ilfd.choose_width(trials).fingers == 8


@pytest.mark.parametrize("order", [1, -1])
def test_equal_windows_take_the_narrower(order):
    assert ilfd.choose_width([trial(8, 0.08, 0.05), trial(11, 0.08, 0.05)][::order]).fingers == 8


def test_no_width_with_headroom_refused():
    with pytest.raises(SizeError, match="no Minj of 4, 6 fingers has the headroom"):
        ilfd.choose_width([trial(4, 0.07, 0.05, gate=0.89), trial(6, 0.07, 0.05, gate=0.875)])


# DRIFT

def drift(name, calibrated_at, runs_at, ratio):
    cold = ilfd.Case(benches.corners([calibrated_at])[0], 0.593, False, codes=[result(12.1e9)])
    hot = ilfd.Case(benches.corners([runs_at])[0], 0.593, False, codes=[result(12.1e9 * ratio)])
    return ilfd.Drift(name, cold, hot, 0)


@pytest.mark.parametrize("order", [1, -1])
def test_drift_shares_take_the_larger_in_either_order(order):
    # slow: -1.37% from -40 to 125 C; fast: calibrated hot, +1.2% at -40 C, so 1.19% of fall on warming
    drifts = [drift("slow", "slow_cold", "slow_hot", 1 - 0.0137), drift("fast", "fast_hot", "fast_cold", 1.012)][::order]
    heat, cool = ilfd.drift_shares(drifts)
    assert heat == pytest.approx(0.0137)
    assert cool == pytest.approx(1 / (1 - 0.0137) - 1)
    assert drifts[0].ratio == pytest.approx(1 - 0.0137 if order > 0 else 1.012)


def test_drift_shares_of_nothing_refused():
    with pytest.raises(SizeError, match="no drift run"):
        ilfd.drift_shares([])


# SIMULATED

def test_a2_against_the_hand_figure(tmp_path):
    # at the sized design (Minj 60.5/0.13 um, 0.668 V on its gate at tt) the hand formula gives
    # 0.205 A/V2 and the sweep 0.158, with a gm of 13.7 mS (run of 2026-12-23); the hand figure
    # leaves out the pair's base and collector resistance and high injection. gm is Minj's own
    # degenerated by Rs, as the sweep runs with the sense cell in its source.
    from darlock import design as designs

    design = designs.load("designs/ilfd2.yaml")
    tank = inductors.build(design.inductor)
    corner = benches.corners(["tt"])[0]
    sense = ilfd.sense_voltage(design.sense, 2e-3, tmp_path / "sense")
    vb, _, _ = ilfd.bias(design, tank, corner, sense, tmp_path / "bias")
    mixing = ilfd.mixing(design, tank, corner, vb, tmp_path / "mixing")
    assert 0.008 < mixing.gm < 0.025
    assert 0.7 < mixing.a2_small / mixing.hand < 1.1


# WORKED FROM THE KIT'S rppd: 260 ohm/sq x 3.6 / 10.006 um + two heads of 35 ohm um / 10 um
# = 100.54 ohm a unit, 12.568 ohm for eight in parallel, 25.14 mV at 2 mA
def test_sense_voltage_against_the_kit_formula(tmp_path):
    from darlock import design as designs

    design = designs.load("designs/ilfd2.yaml")
    unit = 260 * 3.6 / 10.006 + 2 * 35 / 10
    assert ilfd.sense_voltage(design.sense, 2e-3, tmp_path) == pytest.approx(2e-3 * unit / 8, rel=0.01)


def test_a_load_that_does_not_start_has_no_swing(monkeypatch):
    def silent(job):
        raise lock.NoOscillation("fewer than three rising crossings: no oscillation")

    monkeypatch.setattr(lock, "free_running", silent)
    assert ilfd._swing(None) == 0.0


def test_other_failures_of_the_load_runs_stop_the_sizing(monkeypatch):
    def broken(job):
        raise SizeError("ngspice wrote no results")

    monkeypatch.setattr(lock, "free_running", broken)
    with pytest.raises(SizeError, match="no results"):
        ilfd._swing(None)


def test_headroom_against_the_model_and_a_hand_figure(tmp_path):
    # Minj's gds from the drain sweep against the PSP model's own gds at the same operating point,
    # its gate against the current it gives there alone, and the tail node's fall per ampere
    # against the pair's emitter resistance from the formula, nf VT / Itail + RE / 2 = 13.8 ohm at -40 C. The formula leaves out the base resistance
    # over beta, so it reads low: 17.4 ohm was simulated (run of 2026-12-22).
    from darlock import design as designs
    from darlock import spice as ngspice

    design = designs.load("designs/ilfd2.yaml")
    corner = benches.corners(["slow_cold"])[0]
    sense = ilfd.sense_voltage(design.sense, 2e-3, tmp_path / "sense")
    room = ilfd.headroom(design, inductors.build(design.inductor), corner, sense, tmp_path / "headroom")
    injection = design.core.injection
    deck = (f"Minj at its operating point\n.lib cornerMOSlv.lib {corner.mos}\n.temp {corner.temp}\n"
            f"VD D 0 {room.tail:.6f}\nVG G 0 {room.gate:.6f}\nVS S 0 {sense:.6f}\n"
            f"XM D G S 0 sg13_lv_nmos w={injection.w_um:g}u l={injection.l_um:g}u ng={injection.ng}\n"
            ".control\nop\nprint @n.xm.nsg13_lv_nmos[gds] @n.xm.nsg13_lv_nmos[ids]\n.endc\n.end\n")
    printed = ngspice.batch(deck, tmp_path / "op", "op")

    def value(name):
        return float(next(line for line in printed.splitlines() if f"[{name}]" in line).split("=")[1])

    assert room.gds == pytest.approx(value("gds"), rel=0.03)
    # Minj alone, its source held at the sense voltage, carries the core's current there
    assert value("ids") == pytest.approx(room.current, rel=0.01)

    thermal = ilfd.PAIR_NF * ilfd.BOLTZMANN_Q * (corner.temp + 273.15)
    assert 0.6 < (thermal / room.current + ilfd.PAIR_RE / 2) / room.slope < 1.0


def test_ceiling_of_the_bias_amplifier(tmp_path):
    # the ceiling is the VB at which SENSE lies 1% of the sense voltage below REF. A second run
    # sweeps a source between SENSE and REF and reads VB where that source is -1% of V(REF); the
    # two agree within 3 mV. With SENSE at VSS (an error of 100%) VB rises further, towards VDDA
    # less the PMOS mirror's saturation voltage, so the ceiling lies below that and within 0.5 V
    # of VDDA at slow_cold
    from darlock import bias, sense
    from darlock import spice as ngspice

    corner = benches.corners(["slow_cold"])[0]
    biases, senses = bias.load("designs/bias.yaml"), sense.load("designs/sense.yaml")
    found = ilfd.ceiling(biases, senses, corner, 250e-6, tmp_path / "ceiling")
    assert ilfd.CEILING_ERROR == 0.01

    folder = tmp_path / "sweep"
    ngspice.prepare(folder)
    deck = (f"sweep\n.lib cornerMOSlv.lib {corner.mos}\n.lib cornerRES.lib {corner.res}\n.lib cornerCAP.lib {corner.cap}\n"
            f".temp {corner.temp}\n.option gmin=1e-13\n{bias.subcircuit(biases)}{sense.subcircuit(senses)}"
            f"VDDA VDDA 0 {corner.vdd}\nVCC VCC 0 {corner.vdd}\nIREF VDDA IREF 250u\nVD SENSE REF 0\n"
            "XBIAS VDDA VCC IREF REF SENSE VB 0 bias\nXSENSE SENSE_RS REF 0 sense\n"
            ".control\ndc VD -1m 0 2u\nwrdata sweep.txt v(vb) v(ref)\n.endc\n.end\n")
    ngspice.batch(deck, folder, "sweep")
    rows = np.loadtxt(folder / "sweep.txt")
    difference, gate, ref = rows[:, 0], rows[:, 1], rows[:, 3]
    at = -ilfd.CEILING_ERROR * ref.mean()
    assert 0.02 < ref.mean() < 0.03
    assert found == pytest.approx(float(np.interp(at, difference, gate)), abs=0.003)

    railed = tmp_path / "railed"
    ngspice.prepare(railed)
    text = deck.replace("VD SENSE REF 0", "VD SENSE 0 0").replace("dc VD -1m 0 2u\nwrdata sweep.txt v(vb) v(ref)", "op\nprint v(vb)")
    top = float(ngspice.batch(text, railed, "railed").split("v(vb) =")[1].split()[0])
    assert corner.vdd - 0.5 < found < top < corner.vdd


@pytest.mark.parametrize("order", [1, -1])
def test_band_ends_named_in_either_order(order):
    # codes 0 (top) to 15: slow_hot sits on code 2, so two codes are spare above it
    from types import SimpleNamespace

    target = 24.19e9
    steps = [target * (1.016 - 0.0075 * code) for code in range(16)]
    cases = []
    for name, code in [("slow_hot", 2), ("tt", 8), ("fast_cold", 15)][::order]:
        case = placed(name, steps)
        case.code = code
        cases.append(case)
    found = study([1.0, 1.0], cases)
    found.design = SimpleNamespace(core=SimpleNamespace(band_select=(None,) * 4))
    figures = ilfd.band_figures(found)
    assert (figures["top_set_by"], figures["bottom_set_by"]) == ("slow_hot", "fast_cold")
    assert (figures["spare_codes_at_top"], figures["spare_codes_at_bottom"]) == (2, 0)
    expected = 100 * np.mean([0.0075 * target / frequency for frequency in steps[1:]])
    assert figures["mean_step_pct"]["tt"] == pytest.approx(expected, abs=0.001)


def test_a2_outside_its_sweep_refused():
    mixing = synthetic()
    with pytest.raises(SizeError, match="outside the mixing sweep"):
        mixing.a2(0.041, 0.2)
    with pytest.raises(SizeError, match="outside the mixing sweep"):
        mixing.a2(0.01, 0.61)
    assert mixing.a2(0.04, 0.6) > 0
