import math

import pytest

from darlock.size import band
from darlock.size.band import Fit, Window
from darlock.size.benches import SizeError

# a 1.5 nH differential tank: 1/f^2 = 4 pi^2 L (C0 + M) / 2 for M on each side
INDUCTANCE = 1.5e-9
B = 2 * math.pi ** 2 * INDUCTANCE
TARGET = 12.09e9
NEED = 1 / (B * TARGET ** 2)            # 229.7 fF of total capacitance on each side at the target


def point(need):
    """A Fit whose point needs this much MIM at TARGET."""
    return Fit(B * (NEED - need), B)


def limit():
    return 2 * band.STEP_SHARE / (B * TARGET ** 2)


# PLACEMENT

LEAST = 4.1e-15                         # a 1.6 um plate


def place(fits, efficiency=0.8, least=LEAST, bits=4):
    return band.place(fits, TARGET, efficiency, 50e-15, least, bits=bits)


@pytest.mark.parametrize("order", [1, -1])
def test_extremes_in_either_order(order):
    fits = dict(list({"slow_hot": point(60e-15), "tt": point(70e-15), "fast_cold": point(90e-15)}.items())[::order])
    placed = place(fits)
    assert (placed.top, placed.bottom) == ("slow_hot", "fast_cold")
    # the least bit at its smallest plate: 0.8 x 4.1 fF, under the 0.85% limit, df/f = b M f^2 / 2
    assert placed.step == pytest.approx(0.8 * LEAST, rel=1e-9)
    assert placed.limit == pytest.approx(limit(), rel=1e-9)
    assert B * placed.limit * TARGET ** 2 / 2 == pytest.approx(0.0085, rel=1e-9)
    # the point of greatest need on the last code, the steps left over at the top
    assert placed.fixed + placed.shift + 15 * placed.step == pytest.approx(90e-15, rel=1e-9)
    assert placed.spare == pytest.approx(15 - 30e-15 / placed.step, rel=1e-9)
    assert placed.shift == pytest.approx(0.2 * (15 * placed.step / 0.8 - 50e-15), rel=1e-9)


def test_same_band_in_either_order():
    fits = {"fast_cold": point(100e-15), "slow_hot": point(60e-15)}
    assert place(fits) == place(dict(reversed(list(fits.items()))))
    assert place(fits).step == pytest.approx(40e-15 / 12, rel=1e-9)


def test_step_grows_to_keep_three_spare_steps():
    # 45 fF over 12 steps is above the least bit's 3.28 fF and under the limit
    placed = place({"slow_hot": point(60e-15), "fast_cold": point(105e-15)})
    assert placed.step == pytest.approx(45e-15 / 12, rel=1e-9)
    assert placed.spare == pytest.approx(3.0, rel=1e-9)


def test_step_held_at_the_limit():
    spread = 14 * limit()
    placed = place({"slow_hot": point(60e-15), "fast_cold": point(60e-15 + spread)})
    assert placed.step == pytest.approx(limit(), rel=1e-9)
    assert placed.spare == pytest.approx(1.0, rel=1e-9)


def test_spread_just_inside_the_band():
    placed = place({"slow_hot": point(60e-15), "fast_cold": point(60e-15 + 14.99 * limit())})
    assert placed.spare == pytest.approx(0.01, abs=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_spread_no_band_covers(order):
    fits = dict(list({"slow_hot": point(60e-15), "fast_cold": point(60e-15 + 15.01 * limit())}.items())[::order])
    with pytest.raises(SizeError, match=r"no band of 4 bits covers the points: slow_hot and fast_cold lie 12\.76% "
                                        r"of 2fo apart, and 15 steps of at most 0\.85% reach 12\.75%"):
        place(fits)


def test_three_bits_cover_less():
    fits = {"slow_hot": point(60e-15), "fast_cold": point(60e-15 + 8 * limit())}
    place(fits)
    with pytest.raises(SizeError, match="no band of 3 bits"):
        place(fits, bits=3)


def test_least_plate_against_the_limit():
    # the limit is 3.93 fF here
    assert place({"tt": point(80e-15)}, efficiency=1.0, least=3.92e-15).step == pytest.approx(3.92e-15)
    with pytest.raises(SizeError, match=r"smallest plate adds 4\.40 fF, a step of 0\.95% of 2fo, over the 0\.85%"):
        place({"tt": point(80e-15)}, efficiency=1.0, least=4.4e-15)


@pytest.mark.parametrize("efficiency", [0.0, -0.3, 1.5])
def test_dead_switches_refused(efficiency):
    with pytest.raises(SizeError, match="switches do not work"):
        place({"tt": point(80e-15)}, efficiency=efficiency)


def test_no_points_refused():
    with pytest.raises(SizeError, match="at least one point"):
        place({})


def test_fit_of_two_points():
    a = B * 100e-15
    points = [(m, 1 / math.sqrt(a + B * m)) for m in (80e-15, 120e-15)]
    fitted = band.fit(points)
    assert fitted.a == pytest.approx(a, rel=1e-6)
    assert fitted.b == pytest.approx(B, rel=1e-6)
    assert fitted.capacitance(points[0][1]) == pytest.approx(80e-15, rel=1e-6)


def test_fit_refuses_a_frequency_that_rises_with_capacitance():
    with pytest.raises(SizeError, match="does not fall"):
        band.fit([(80e-15, 12e9), (120e-15, 12.5e9)])


# CODES AND RESIDUE

@pytest.mark.parametrize("order", [1, -1])
def test_nearest_code_and_residue(order):
    frequencies = [24.4e9, 24.2e9, 24.06e9, 23.9e9][::order]
    code = band.nearest(frequencies, 24.0e9)
    assert frequencies[code] == 24.06e9
    assert band.residue(frequencies, 24.0e9) == pytest.approx(0.06 / 24)
    assert band.residue([23.94e9, 24.1e9][::order], 24.0e9) == pytest.approx(-0.06 / 24)


@pytest.mark.parametrize("value, missed", [(0.00501, True), (-0.00501, True), (0.00499, False), (-0.00499, False)])
def test_point_just_past_the_residue(value, missed):
    assert band.misses({"slow_hot": value, "tt": 0.001}) == ({"slow_hot": value} if missed else {})


@pytest.mark.parametrize("order", [1, -1])
def test_largest_step_near_the_code(order):
    # code 3 of 7 is nearest 24.45 GHz; the steps within two codes of it are 0.2 / 24.7, 0.3 / 24.5,
    # 0.2 / 24.2 and 0.3 / 24.0 GHz; the 0.5 GHz step at the end is out of reach
    frequencies = [25.2, 24.7, 24.5, 24.2, 24.0, 23.7, 23.2][::order]
    assert band.largest_step([value * 1e9 for value in frequencies], 24.15e9) == pytest.approx(0.3 / 24.0)


def test_largest_step_at_the_end_of_the_band():
    assert band.largest_step([25.0e9, 24.8e9, 24.7e9, 24.0e9], 25.0e9) == pytest.approx(0.2 / 25.0)
    with pytest.raises(SizeError, match="one code"):
        band.largest_step([24e9], 24e9)


@pytest.mark.parametrize("value, missed", [(0.01001, True), (0.00999, False)])
def test_step_just_past_twice_the_residue(value, missed):
    assert bool(band.misses({"slow_cold": value}, 2 * band.RESIDUE)) == missed


# CALIBRATION TARGET

@pytest.mark.parametrize("order", [1, -1])
def test_worst_window_in_either_order(order):
    windows = [Window(0.0485, 0.0349), Window(0.0462, 0.0345), Window(0.05, 0.04)][::order]
    assert band.worst(windows) == Window(0.0462, 0.0345)


def test_worst_of_nothing_refused():
    with pytest.raises(SizeError):
        band.worst([])


def test_target_by_hand():
    # 24.5 / (0.996 x 0.9863 x 1.0345) = 24.1083 GHz and 23.5 / (1.004 x 1.0137 x 0.9515) = 24.2670 GHz
    found = band.target(Window(0.0485, 0.0345), 0.004, 0.0137, 0.0137, 23.5e9, 24.5e9)
    assert found.low == pytest.approx(24.10834e9, rel=1e-6)
    assert found.high == pytest.approx(24.26699e9, rel=1e-6)
    assert found.frequency == pytest.approx(24.18753e9, rel=1e-6)
    assert found.holds


def test_target_with_too_narrow_a_window():
    found = band.target(Window(0.02, 0.02), 0.004, 0.0137, 0.0137, 23.5e9, 24.5e9)
    assert not found.holds
    assert found.low > found.frequency > found.high


def test_heating_and_cooling_act_on_their_own_bounds():
    cold = band.target(Window(0.0485, 0.0345), 0.004, 0.02, 0.0, 23.5e9, 24.5e9)
    hot = band.target(Window(0.0485, 0.0345), 0.004, 0.0, 0.02, 23.5e9, 24.5e9)
    assert cold.low > hot.low and cold.high > hot.high


def test_allowance_by_hand():
    # at 24.1875 GHz: 1 - 24.5 / (24.1875 x 0.996 x 1.0345) = 1.693% of fall before 24.5 GHz is lost,
    # 23.5 / (24.1875 x 1.004 x 0.9515) - 1 = 1.703% of rise before 23.5 GHz is; at 1.37% over 165 C
    rate = 0.0137 / 165
    warming, cooling = band.allowance(24.1875e9, Window(0.0485, 0.0345), 0.004, rate, rate, 23.5e9, 24.5e9)
    assert warming == pytest.approx(0.016928 / rate, rel=1e-3)
    assert cooling == pytest.approx(0.017031 / rate, rel=1e-3)
    assert warming > 165 and cooling > 165


def test_allowance_of_a_target_outside_the_window():
    rate = 0.0137 / 165
    warming, _ = band.allowance(23.6e9, Window(0.0485, 0.0345), 0.004, rate, rate, 23.5e9, 24.5e9)
    assert warming < 0


@pytest.mark.parametrize("rates", [(0.0, 1e-4), (1e-4, -1e-4)])
def test_allowance_refuses_a_drift_of_the_wrong_sense(rates):
    with pytest.raises(SizeError, match="must be positive"):
        band.allowance(24.1875e9, Window(0.0485, 0.0345), 0.004, *rates, 23.5e9, 24.5e9)
