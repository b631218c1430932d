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
from darlock.size import benches, ilfd
from darlock.size.benches import Edge, Result, SizeError

CASES = Path(__file__).parent / "cases" / "size"


def request(**changes):
    base = ilfd.Request(fin=24e9, ratio=2, vinj=0.2, itail=2e-3, corners=("tt",), ks=(0.5, 0.75),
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
    assert ilfd.mim_side(1e-18) == 1.14


def test_mim_capacitance_by_hand():
    # 10 um square: 150 fF of area and 1.6 fF of edge
    assert ilfd.mim_capacitance(10.0) == pytest.approx(151.6e-15)


def test_forced_coupling_keeps_the_differential_inductance():
    tank = inductors.build(Geometry(5.0, 2.1, 160.0, 2))
    for k in (0.5, 0.75):
        changed = ilfd.forced(tank, k)
        assert changed.k == pytest.approx(k, rel=1e-9)
        assert changed.l_diff == pytest.approx(tank.l_diff, rel=1e-9)


def test_fit_of_two_points():
    # 1/f^2 = a + b M with a tank of 1.5 nH: b = 4 pi^2 L / 2 for M on each side
    inductance = 1.5e-9
    b = 4 * math.pi ** 2 * inductance / 2
    a = b * 100e-15
    points = [(m, 1 / math.sqrt(a + b * m)) for m in (80e-15, 120e-15)]
    fitted = ilfd.fit(points)
    assert fitted.a == pytest.approx(a, rel=1e-6)
    assert fitted.b == pytest.approx(b, rel=1e-6)
    assert fitted.capacitance(points[0][1]) == pytest.approx(80e-15, rel=1e-6)


def test_fit_refuses_a_frequency_that_rises_with_capacitance():
    with pytest.raises(SizeError, match="does not fall"):
        ilfd.fit([(80e-15, 12e9), (120e-15, 12.5e9)])


def result(frequency):
    return Result(frequency, 0.4, 2e-3, math.nan, math.nan)


@pytest.mark.parametrize("order", [1, -1])
def test_nearest_code_and_residue(order):
    codes = [result(f) for f in (12.2e9, 12.1e9, 12.03e9, 11.95e9)][::order]
    chosen = ilfd.nearest(codes, 24.0e9, 2)
    assert codes[chosen].frequency == 12.03e9
    assert ilfd.residue(codes, 24.0e9, 2) == pytest.approx(0.06e9 / 24e9)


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


# EDGE SEARCH

def fake_transient(lower, upper):
    def transient(job):
        locked = lower <= job.fin <= upper
        return Result(12e9, 0.4, 2e-3, -60.0 if locked else 10.0, 0.015)
    return transient


@pytest.mark.parametrize("side, expected", [(-1, 0.03), (1, 0.025)])
def test_edge_search_finds_each_side(monkeypatch, side, expected):
    centre = 24.0e9
    monkeypatch.setattr(benches, "transient", fake_transient(centre * 0.97, centre * 1.025))
    edge = benches.edge(benches.Transient("unused", None, None, None, 0.5, 0, 24e9, 0.05), centre, side)
    assert edge.side == side
    assert edge.locked <= expected < edge.unlocked
    assert edge.unlocked - edge.locked == pytest.approx(0.12 / 256)


def test_edge_search_not_locked_at_the_centre_fails(monkeypatch):
    monkeypatch.setattr(benches, "transient", fake_transient(25e9, 26e9))
    corner = benches.corners(["tt"])[0]
    with pytest.raises(SizeError, match="not locked"):
        benches.edge(benches.Transient("unused", None, None, corner, 0.5, 0, 24e9, 0.05), 24e9, 1)


def test_edge_search_locked_at_its_reach(monkeypatch):
    monkeypatch.setattr(benches, "transient", fake_transient(1e9, 100e9))
    edge = benches.edge(benches.Transient("unused", None, None, None, 0.5, 0, 24e9, 0.05), 24e9, 1)
    assert math.isnan(edge.unlocked) and edge.offset == 0.12


# THE FACTOR OF TWO BEFORE THE YAML

def study(agreement):
    return ilfd.Study(request(), None, None, [], (), 24e9, {}, agreement, 0)


@pytest.mark.parametrize("agreement", [[1.9, 0.6], [0.6, 1.9], [0.51, 1.0]])
def test_prediction_within_a_factor_of_two(agreement):
    assert study(agreement).problems() == []


@pytest.mark.parametrize("agreement", [[2.1, 1.0], [1.0, 2.1], [0.49, 1.0], [1.0, 0.49], [math.inf, 1.0]])
def test_prediction_outside_a_factor_of_two_writes_nothing(tmp_path, agreement):
    out = tmp_path / "ilfd.yaml"
    with pytest.raises(SizeError, match="factor of 2"):
        ilfd.write(study(agreement), out)
    assert not out.exists()


# SIMULATED

def test_a2_against_the_hand_figure(tmp_path):
    # at the sized design the hand formula gives 0.362 A/V2 and the sweep 0.279 (run of
    # 2026-12-22); the hand figure leaves out the pair's base and collector resistance and high
    # injection
    from darlock import design as designs

    design = designs.load("designs/ilfd2.yaml")
    tank = inductors.build(design.inductor)
    corner = benches.corners(["tt"])[0]
    vb, _ = ilfd.bias(design, tank, corner, 2e-3, tmp_path / "bias")
    mixing = ilfd.mixing(design, tank, corner, vb, tmp_path / "mixing")
    assert 0.020 < mixing.gm < 0.040
    assert 0.7 < mixing.a2_small / mixing.hand < 1.1


def test_injection_deck_amplitudes():
    corner = benches.corners(["tt"])[0]
    job = benches.Transient("unused", None, None, corner, 0.5, 5, 24e9, 0.2 / 4)
    deck = benches.transient_deck(job)
    assert "VSP SP 0 dc 0 sin(0 0.05 2.4e+10)" in deck
    assert "VSN SN 0 dc 0 sin(0 -0.05 2.4e+10)" in deck
    assert "VCAL0 CAL0 0 1.2" in deck and "VCAL1 CAL1 0 0" in deck and "VCAL2 CAL2 0 1.2" in deck
