import math
import re
from pathlib import Path

import numpy as np
import pytest
import yaml
from click.testing import CliRunner

from darlock import bgr, bgr_mc, kit, pelgrom, spice
from darlock import hbt_array as study
from darlock.size import SizeError
from darlock.cli import main
from darlock.kit import KitError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "mismatch"


# PELGROM FIT ON MADE-UP SIZES
def made_up(device, truth, beta=None, sizes=pelgrom.SIZES):
    beta = beta or pelgrom.Fit(0.5, 0.4, 0.2)
    return [pelgrom.Spread(device, w, l, 100, truth.sigma(w, l), beta.sigma(w, l)) for w, l in sizes]


def test_fit_recovers_known_coefficients():
    truth = pelgrom.Fit(5.0, floors=((0.13, 4.0), (0.5, 0.0), (1.0, 0.0), (2.0, 0.0), (5.0, 0.0)))
    beta = pelgrom.Fit(0.7, 0.5, 0.3)
    spreads = made_up("sg13_lv_nmos", truth, beta)
    vt = pelgrom.fit(spreads, "sigma_vt_mv")
    assert vt.a == pytest.approx(5.0, rel=1e-6)
    assert vt.floor(0.13) == pytest.approx(4.0, rel=1e-6)
    assert vt.floor(2.0) == pytest.approx(0.0, abs=1e-6)
    current = pelgrom.fit(spreads, "sigma_beta_pct")
    assert (current.a, current.w_term, current.l_term) == pytest.approx((0.7, 0.5, 0.3), rel=1e-6)


def test_fit_tells_devices_apart():
    # two devices of unequal coefficients, listed in both orders
    small = made_up("sg13_lv_pmos", pelgrom.Fit(3.0))
    large = made_up("sg13_lv_nmos", pelgrom.Fit(6.0))
    for spreads in (small + large, large + small):
        table = pelgrom.coefficients(spreads)
        assert table["sg13_lv_nmos"]["vt"].a == pytest.approx(6.0, rel=1e-6)
        assert table["sg13_lv_pmos"]["vt"].a == pytest.approx(3.0, rel=1e-6)


def test_fit_needs_sizes():
    with pytest.raises(pelgrom.PelgromError, match="cannot fit"):
        pelgrom.fit(made_up("sg13_lv_nmos", pelgrom.Fit(5.0))[:3], "sigma_beta_pct")


def test_extract_sense():
    # linear region with a soft turn-on and mobility falling with overdrive, so that gm peaks;
    # the second device 10 mV higher
    gate = np.arange(0, 1.2001, 0.01)

    def current(threshold):
        overdrive = 0.03 * np.log1p(np.exp((gate - threshold) / 0.03))
        return 1e-4 * overdrive * 0.05 / (1 + 2.0 * overdrive)

    threshold, gm = pelgrom.extract(gate, np.array([current(0.40), current(0.41)]))
    assert threshold[1] - threshold[0] == pytest.approx(0.010, abs=1e-4)
    assert gm[0] == pytest.approx(gm[1], rel=1e-3)
    spread = pelgrom.spread("sg13_lv_nmos", 1.0, 1.0, np.tile(threshold, 3), np.tile(gm, 3))
    assert spread.sigma_vt_mv == pytest.approx(0.0, abs=1e-6)


def test_extract_refuses_sweep_without_threshold():
    gate = np.arange(0, 0.3, 0.01)
    with pytest.raises(pelgrom.PelgromError, match="misses its threshold"):
        pelgrom.extract(gate, np.array([np.exp(gate / 0.03), np.exp(gate / 0.03)]))


def test_spread_refuses_odd_count():
    with pytest.raises(pelgrom.PelgromError, match="pairs"):
        pelgrom.spread("sg13_lv_nmos", 1, 1, np.zeros(5), np.ones(5))


# PELGROM AGAINST THE KIT
def kit_sigma(device):
    text = (kit.pdk_root() / "libs.tech" / "ngspice" / "models" / "sg13g2_moslv_mismatch.lib").read_text()
    name = device.replace("sg13_", "sg13g2_")
    match = re.search(rf"{name}_delvto_mm\s*=\s*([0-9.eE+-]+)", text)
    return float(match.group(1)) * 1e3 * math.sqrt(2)    # mV um, pair difference


def test_committed_coefficients_against_kit_parameters():
    table = pelgrom.load(ROOT / "data" / "pelgrom.yaml")
    for device in pelgrom.DEVICES:
        assert table[device]["vt"].a == pytest.approx(kit_sigma(device), rel=0.10)


def test_one_size_against_kit_parameters(tmp_path):
    # long and wide, where the area term is all: 200 pairs estimate sigma within about 5%
    spread = pelgrom.measure("sg13_lv_nmos", 10.0, 2.0, 200, 11, tmp_path)
    assert spread.sigma_vt_mv == pytest.approx(kit_sigma("sg13_lv_nmos") / math.sqrt(20), rel=0.15)


def test_deck_refuses_other_device():
    with pytest.raises(pelgrom.PelgromError, match="not one of"):
        pelgrom.deck("sg13_hv_nmos", 1, 1, 2, 1)


def test_load_refuses_garbled(tmp_path):
    path = tmp_path / "pelgrom.yaml"
    path.write_text("sg13_lv_nmos: {a_vt_mv_um: five}\n")
    with pytest.raises(pelgrom.PelgromError, match="sg13_lv_nmos"):
        pelgrom.load(path)
    with pytest.raises(pelgrom.PelgromError, match="no such file"):
        pelgrom.load(tmp_path / "none.yaml")


# SHARES ON MADE-UP RUNS
def draws(sigma, count, seed):
    return 0.3 * (1 + sigma * np.random.default_rng(seed).standard_normal(count))


def test_shares_known_split():
    # HBT 0.30% on 400 runs, resistors 0.10% on 100 runs, given in both orders
    hbt, resistors = draws(0.003, 400, 1), draws(0.001, 100, 2)
    for groups in ({"hbt": hbt, "resistors": resistors}, {"resistors": resistors, "hbt": hbt}):
        each, total = study.shares(groups)
        assert each["hbt"] == pytest.approx(0.003, rel=0.12)
        assert each["resistors"] == pytest.approx(0.001, rel=0.2)
        assert total == pytest.approx(math.hypot(each["hbt"], each["resistors"]))


def test_spread_refuses_one_run():
    with pytest.raises(SizeError, match="two or more finite samples"):
        bgr_mc.spread([0.3])
    with pytest.raises(study.MismatchError, match="no group"):
        study.shares({})


# PLACEMENT
@pytest.mark.parametrize("m,group,expected", [
    (8, 8, (2, 4, 6, 12, 72, 40, 1, 113)),
    (7, 8, (1, 7, 3, 21, 63, 52, 1, 116)),
    (9, 8, (3, 3, 9, 9, 81, 40, 1, 122)),
    (12, 8, (3, 4, 9, 12, 108, 46, 1, 155)),
    (1, 8, (1, 1, 3, 3, 9, 16, 1, 26)),
    (4, 24, (2, 2, 10, 10, 100, 44, 1, 145)),
], ids=["m8", "prime_m7", "square_m9", "m12", "m1", "group24"])
def test_placement_by_hand(m, group, expected):
    place = study.placement(m, group)
    assert (place.a, place.b, place.rows, place.columns, place.active, place.dummies, place.sense,
            place.total) == expected


@pytest.mark.parametrize("m,group", [(8, 3), (8, 7), (8, 0), (0, 8), (2.5, 8)])
def test_placement_refused(m, group):
    with pytest.raises(study.MismatchError):
        study.placement(m, group)


@pytest.mark.parametrize("m,factor,expected", [
    (8, 2, (8, 10, 80, 40, 1, 121)),
    (9, 2, (9, 10, 90, 42, 1, 133)),
    (9, 3, (9, 11, 99, 44, 1, 144)),
    (7, 2, (7, 10, 70, 38, 1, 109)),
], ids=["s16_m8", "s18_m9", "s27_m9", "s14_m7"])
def test_placement_of_larger_single_unit(m, factor, expected):
    # a plain rectangle nearest a square of (factor + 8) M instances, ring 2 (rows + columns) + 4
    place = study.placement(m, 8, factor)
    assert (place.a, place.b) == (None, None)
    assert (place.rows, place.columns, place.active, place.dummies, place.sense, place.total) == expected


def test_symmetric_split_counted():
    # 3 x 3: one orbit of 4 (corners), two of 2 (edge middles about each axis), the centre
    assert study.symmetric_split(3, 3, 5) == (1, 0, 1)
    assert study.symmetric_split(3, 3, 9) == (1, 2, 1)
    assert study.symmetric_split(8, 10, 16) == (4, 0, 0)
    assert study.symmetric_split(9, 10, 18) == (4, 1, 0)


@pytest.mark.parametrize("rows,columns,count", [(2, 3, 3), (4, 4, 6), (3, 3, 10)],
                         ids=["odd_without_centre", "pairs_without_orbit_of_2", "more_than_cells"])
def test_symmetric_split_refused(rows, columns, count):
    with pytest.raises(study.MismatchError, match="symmetric about both axes"):
        study.symmetric_split(rows, columns, count)


@pytest.mark.parametrize("m,group,factor", [(1, 3, 3), (8, 8, 0), (8, 8, 1.5), (8, 0, 2)],
                         ids=["no_centre", "factor0", "fractional_factor", "no_group"])
def test_placement_of_larger_single_unit_refused(m, group, factor):
    with pytest.raises(study.MismatchError):
        study.placement(m, group, factor)


def test_bound_against_the_formula():
    # chi-square large-sample bound on a sigma: s (1 + 1.645 / sqrt(2 (n - 1)))
    assert study.bound(0.003, 100) == pytest.approx(0.003 * (1 + 1.645 / math.sqrt(198)), rel=1e-12)
    assert study.bound(0.003, 200) < study.bound(0.003, 100)


@pytest.mark.parametrize("share,runs", [(0.003, 1), (0.003, 2.0), (float("nan"), 100), (-0.001, 100)],
                         ids=["one_run", "float_runs", "nan", "negative"])
def test_bound_refused(share, runs):
    with pytest.raises(study.MismatchError):
        study.bound(share, runs)


# PICK
EDGE = 0.003 / (1 + 1.645 / math.sqrt(99 * 2))     # share whose 95% bound over 100 runs is the limit


def spot(m=8, k=64, share=0.0026, total=113, group_cold=10.5e-9, dvbe=0.0005, s=None):
    return study.Point(m, k, share, 0.3, 100, total, 7e-6, 5.4e-6, 9.4e-6, group_cold, 18e-9, dvbe, s)


def test_pick_fewest_instances():
    # the smaller total wins over the smaller k and M, in either order
    small, large = spot(m=8, k=64, total=113), spot(m=9, k=32, total=122)
    for order in ([small, large], [large, small]):
        assert study.pick(order) == small


def test_pick_ties_by_k_then_m():
    points = [spot(m=9, k=32, total=120), spot(m=8, k=16, total=120), spot(m=6, k=32, total=120)]
    for order in (points, points[::-1]):
        assert study.pick(order) == spot(m=8, k=16, total=120)
    points = [spot(m=9, k=16, total=120), spot(m=8, k=16, total=120)]
    assert study.pick(points) == spot(m=8, k=16, total=120)


@pytest.mark.parametrize("inside,outside,fault", [
    ({"total": 150}, {"total": 151}, "budget"),
    ({"share": EDGE * (1 - 1e-9)}, {"share": EDGE * 1.001}, "share"),
    ({"group_cold": 10e-9}, {"group_cold": 9.99e-9}, "10nA"),
    ({"dvbe": 0.001}, {"dvbe": 0.00101}, "dVbe"),
    ({"dvbe": -0.001}, {"dvbe": -0.00101}, "dVbe"),
], ids=["budget", "share", "current", "dvbe", "dvbe_negative"])
def test_pick_edges(inside, outside, fault):
    assert study.pick([spot(**inside)]) == spot(**inside)
    assert study.faults(spot(**outside)) == [fault]
    # a point that misses only the dVbe check is still taken where nothing better exists
    assert study.pick([spot(**outside)]) == (spot(**outside) if fault == "dVbe" else None)
    # the point over the edge is passed over for one with more instances
    assert study.pick([spot(**outside), spot(m=10, total=137)]) == spot(m=10, total=137)


def test_pick_counts_share_by_its_bound():
    # 0.0029 over 100 runs is within the limit itself but its bound, 0.00324, is not
    assert study.faults(spot(share=0.0029)) == ["share"]
    assert study.pick([spot(share=0.0029)]) is None


def test_pick_ties_by_factor():
    # same total, k and M: the smaller single unit wins, in either order
    points = [spot(m=8, k=16, total=121, s=24), spot(m=8, k=16, total=121, s=16)]
    for order in (points, points[::-1]):
        assert study.pick(order).s == 16
    assert spot(m=8, s=24).factor == 3 and spot(m=8).s == 8


def test_pick_least_dvbe_miss():
    # every point misses the dVbe check: the least figure wins, in either order, and a point
    # with another fault is never taken
    small, large = spot(m=9, k=32, total=122, dvbe=0.00595), spot(m=8, k=64, total=113, dvbe=0.0112)
    for order in ([small, large], [large, small]):
        assert study.pick(order) == small
    assert study.pick([spot(total=151, dvbe=0.002), large]) == large
    assert study.pick([spot(total=151, dvbe=0.002)]) is None


def test_pick_budget_option():
    assert study.pick([spot(total=113)], budget=112) is None
    assert study.pick([spot(total=113)], budget=113) == spot(total=113)


def test_best_within_budget():
    points = [spot(m=16, total=197, share=0.0020), spot(m=10, total=137, share=0.0025),
              spot(m=8, total=113, share=0.0029)]
    assert study.best(points) == spot(m=10, total=137, share=0.0025)
    assert study.best(points, budget=120) == spot(m=8, total=113, share=0.0029)
    assert study.best(points, budget=100) is None


# DVBE CHECK
THERMAL_HOT = 1.380649e-23 * (125 + 273.15) / 1.602176634e-19


def diode_sweep(nominal, k, group, emission, resistance=0.0, saturation=1e-17):
    swept = nominal * np.linspace(0.5, 2.0, 151)
    single = emission * THERMAL_HOT * np.log(k * swept / saturation) + resistance * k * swept
    rest = emission * THERMAL_HOT * np.log(swept / group / saturation)
    return swept, single, rest


def test_dvbe_check_ideal_diode():
    # n = 1.018 at every current: dVbe is the same at I and 10 I
    k, group, nominal = 16, 8, 0.1e-6
    near = diode_sweep(nominal, k, group, 1.018)
    far = diode_sweep(10 * nominal, k, group, 1.018)
    current = 1.31e-7
    assert study.dvbe(near, current) == pytest.approx(1.018 * THERMAL_HOT * math.log(128), rel=1e-9)
    assert study.dvbe_check(near, far, current) == pytest.approx(0.0, abs=1e-12)


def test_dvbe_check_series_resistance():
    # 10 ohm in series with each single-unit instance: dVbe gains R k I at I and 10 R k I at 10 I,
    # so the figure is 9 R k I / dVbe = 9 x 20.96 uV / 169.49 mV, just past the limit
    k, group, nominal, resistance = 16, 8, 0.1e-6, 10.0
    near = diode_sweep(nominal, k, group, 1.018, resistance)
    far = diode_sweep(10 * nominal, k, group, 1.018, resistance)
    current = 1.31e-7
    low = 1.018 * THERMAL_HOT * math.log(128) + resistance * k * current
    assert study.dvbe_check(near, far, current) == pytest.approx(resistance * k * current * 9 / low, rel=1e-6)
    figure = study.dvbe_check(near, far, current)
    assert figure == pytest.approx(0.001113, abs=1e-6)
    assert study.faults(spot(dvbe=figure)) == ["dVbe"]


def test_dvbe_check_refuses_current_outside_sweep():
    near = diode_sweep(0.1e-6, 16, 8, 1.0)
    far = diode_sweep(0.5e-6, 16, 8, 1.0)
    with pytest.raises(study.MismatchError, match="outside the sweep"):
        study.dvbe_check(near, far, 1.31e-7)


def test_first_current():
    assert study.first_current(4) == pytest.approx(0.8e-6)
    needed = 10.5e-9 * 8 * 64 * 300.15 / 233.15
    assert needed <= study.first_current(64) < needed + 1e-8
    assert study.first_current(64, group=24) > 2.9 * study.first_current(64)
    # a single unit of twice the instances halves each one's current for the same group current
    assert needed / 2 <= study.first_current(64, factor=2) < needed / 2 + 1e-8
    with pytest.raises(study.MismatchError, match="single-unit factor"):
        study.first_current(64, factor=0)


# THE IDEAL CORE
def test_solve_by_hand():
    # exponential diodes: the single unit at 8k times the density gives VT ln(8k) at any current
    current = np.linspace(0.5e-6, 2e-6, 151)
    thermal = 0.025852
    eight = 0.6 + thermal * np.log(current / 1e-6)
    single = eight + thermal * math.log(8 * 2)
    r1 = thermal * math.log(16) / 1e-6
    found, node = study.solve(current, single, eight, r1)
    assert found == pytest.approx(1e-6, rel=1e-4)
    assert node == pytest.approx(0.6 + thermal * math.log(16), rel=1e-4)


def test_solve_refuses_no_crossing():
    current = np.linspace(1e-6, 2e-6, 5)
    with pytest.raises(study.MismatchError, match="0 operating points"):
        study.solve(current, np.full(5, 0.7), np.full(5, 0.6), 1.0)


def test_ideal_core_without_mismatch(tmp_path):
    core = study.design(1, 2, tmp_path)
    readings = [study.vref(core, *study.curves(1, 2, 1, False, t, core.nominal, tmp_path / f"t{t:+.0f}"))
                for t in study.TEMPERATURES]
    assert readings[1] == pytest.approx(bgr.VREF_TARGET, rel=1e-6)
    assert readings[0] == pytest.approx(readings[2], rel=1e-6)
    # dVbe is VT ln(8 k) at 27 C across R1
    assert core.r1 * core.nominal == pytest.approx(0.025852 * math.log(16), rel=0.03)


def test_deck_follows_group():
    text = study.deck(2, 4, 1, False, 27.0, 1e-6, "group of 3", group=3)
    assert "1 + 3 units of 2 npn13G2" in text
    assert "XB5 " in text and "XB6 " not in text and "XA1 " in text and "XA2 " not in text


def test_deck_follows_single_unit():
    text = study.deck(2, 4, 1, False, 27.0, 1e-6, "single of 6", s=6)
    assert "(the single unit of 6)" in text
    assert "XA5 " in text and "XA6 " not in text and "XB15 " in text and "XB16 " not in text


def test_core_of_larger_single_unit(tmp_path):
    # a single unit of 2 instances: each group instance carries 2 / (k group) of a single-unit
    # instance's current, so dVbe across R1 is VT ln(k group / 2) at twice the R1 current
    one = study.operating(16, tmp_path / "one")
    two = study.operating(16, tmp_path / "two", factor=2)
    assert two.factor == 2 and two.array(8).s == 16
    assert two.currents[27.0][0] == pytest.approx(two.single, rel=1e-3)
    assert two.currents[27.0][1] == pytest.approx(2 * two.single / (16 * 8), rel=1e-3)
    # dVbe: VT ln(k group / factor) = VT ln 64 against VT ln 128, at twice the R1 current
    ratio = (two.r1 * 2 * two.single / 16) / (one.r1 * one.single / 16)
    assert ratio == pytest.approx(math.log(64) / math.log(128), rel=0.03)


def test_core_of_other_group(tmp_path):
    # dVbe across R1 is VT ln(group k), 1 to 5% above it from the kit's emission coefficient
    core = study.design(1, 2, tmp_path, group=3)
    assert core.group == 3
    assert core.r1 * core.nominal / (0.025865 * math.log(6)) == pytest.approx(1.03, abs=0.02)


def test_current_raised_for_cold_group(tmp_path):
    core = study.operating(64, tmp_path)
    single_cold, group_cold = core.currents[-40.0]
    assert study.MIN_GROUP_A * study.CURRENT_MARGIN <= group_cold < 1.02 * study.MIN_GROUP_A * study.CURRENT_MARGIN
    assert single_cold == pytest.approx(64 * 8 * group_cold, rel=1e-9)
    assert core.single > study.SINGLE_INSTANCE_A
    assert core.currents[125.0][1] > core.currents[27.0][1] > group_cold
    # the kit's Vbe curves bend at 125 C, so the check is a fraction of a percent, not zero
    assert 0 < core.dvbe < 0.05


def test_samples_refused(tmp_path):
    core = study.Array(1, 1, 1e4, 1e5, 1e5)
    for runs in (0, 1):
        with pytest.raises(study.MismatchError, match="at least 2"):
            study.samples(core, runs, 7, tmp_path)
    with pytest.raises(study.MismatchError, match="not a whole number"):
        study.samples(core, 4, 7.5, tmp_path)
    assert not any(tmp_path.iterdir())


# ARRAY FILE AND COMMAND
def test_committed_array_says_how_it_was_made():
    path = ROOT / "data" / "array.yaml"
    assert path.read_text().startswith("# Generated by `darlock array")
    core = study.load(path)
    data = yaml.safe_load(path.read_text())["array"]
    assert data["total"] == study.placement(core.m, core.group, core.s // core.m).total <= study.BUDGET
    assert data["hbt_share_bound_pct"] <= bgr.SHARES["hbt"] * 100
    figures = yaml.safe_load(path.read_text())
    assert figures["currents"]["group_instance_na"][-40] >= 10
    assert figures["dvbe_check_met"] == (abs(figures["dvbe_check_pct"]) <= study.DVBE_LIMIT * 100)


@pytest.mark.xfail(strict=True, reason="listed miss: no array within the share, the budget and the 10 nA floor "
                                      "holds dVbe at ten times its currents within 0.1% at 125 C (signoff/pending)")
def test_committed_array_within_dvbe_check():
    figures = yaml.safe_load((ROOT / "data" / "array.yaml").read_text())
    assert abs(figures["dvbe_check_pct"]) <= study.DVBE_LIMIT * 100


def made_core():
    return study.Operating(64, 8, 7e-6, 14000.0, 60000.0, 17000.0,
                        {-40.0: (5.376e-6, 10.5e-9), 27.0: (7e-6, 13.67e-9), 125.0: (9.446e-6, 18.45e-9)}, 0.0005)


def test_study_file_round_trip(tmp_path):
    core = made_core()
    chosen = study.Point(8, 64, 0.00257, 0.3001, 100, 113, 7e-6, 5.376e-6, 9.446e-6, 10.5e-9, 18.45e-9, 0.0005)
    other = study.Point(12, 64, 0.00239, 0.3000, 100, 155, 7e-6, 5.376e-6, 9.446e-6, 10.5e-9, 18.45e-9, 0.0005)
    path = study.write_study(tmp_path / "array.yaml", chosen, core, 7, [chosen, other], "darlock array --runs 100")
    text = path.read_text()
    assert text.startswith("# Generated by `darlock array --runs 100` (darlock/hbt_array.py")
    data = yaml.safe_load(text)
    assert data["array"] == {"group": 8, "single_instances": 8, "unit_instances": 8, "k": 64,
                             "single_instance_ua": 7.0, "rows": 6, "columns": 12, "active": 72, "dummies": 40,
                             "sense": 1, "total": 113, "hbt_share_pct": 0.257,
                             "hbt_share_bound_pct": round(study.bound(0.00257, 100) * 100, 4), "runs": 100, "seed": 7}
    assert data["array"]["hbt_share_bound_pct"] == pytest.approx(0.2870, abs=1e-4)
    assert data["currents"]["group_instance_na"] == {-40: 10.5, 27: 13.67, 125: 18.45}
    assert data["dvbe_check_pct"] == 0.05
    assert [row["faults"] for row in data["study"]] == [[], ["budget"]]
    loaded = study.load(path)
    assert loaded == study.Array(8, 64, 1750.0, 7500.0, 2125.0, 8, pytest.approx(7e-6))


def test_array_file_read():
    core = study.load(CASES / "array.yaml")
    assert (core.m, core.k, core.group) == (8, 64, 8)
    assert core.single == pytest.approx(7e-6)
    assert core.nominal == pytest.approx(8 * 7e-6 / 64)


def test_array_file_with_larger_single_unit():
    core = study.load(CASES / "array_single.yaml")
    assert (core.m, core.s, core.k) == (8, 16, 64)
    assert core.nominal == pytest.approx(16 * 7e-6 / 64)
    assert study.load(CASES / "array.yaml").s == 8


@pytest.mark.parametrize("name,message", [
    ("array_garbled.yaml", "not YAML"),
    ("array_no_k.yaml", "needs array.unit_instances, array.k"),
    ("array_both.yaml", "both k and ratio"),
    ("array_group.yaml", "whole numbers"),
    ("array_missing.yaml", "no such file; `darlock array` writes one"),
])
def test_array_file_refused(name, message):
    with pytest.raises(study.MismatchError, match=re.escape(message)):
        study.load(CASES / name)


@pytest.mark.parametrize("text,message", [
    ("kit: nokit\narray: {unit_instances: 4, ratio: 2}\ncore: {r1_ohm: 1, r2_ohm: 1, r3_ohm: 1}\n", "nokit"),
    ("kit: ihp-sg13g2\narray: {unit_instances: 4}\ncore: {r1_ohm: 1, r2_ohm: 1, r3_ohm: 1}\n", "needs"),
    ("kit: ihp-sg13g2\narray: {unit_instances: 4.5, ratio: 2}\ncore: {r1_ohm: 1, r2_ohm: 1, r3_ohm: 1}\n",
     "whole numbers"),
    ("kit: ihp-sg13g2\narray: {unit_instances: 4, ratio: 2}\ncore: {r1_ohm: -1, r2_ohm: 1, r3_ohm: 1}\n",
     "positive"),
    ("kit: ihp-sg13g2\narray: {unit_instances: 4, single_instances: 8.5, ratio: 2}\n"
     "core: {r1_ohm: 1, r2_ohm: 1, r3_ohm: 1}\n", "whole numbers"),
    ("kit: [ihp-sg13g2\n", "not YAML"),
    ("- 1\n", "not a mapping"),
], ids=["nokit", "missing_ratio", "fractional_m", "fractional_single", "negative_r1", "garbled", "list"])
def test_design_refused(tmp_path, text, message):
    path = tmp_path / "bgr.yaml"
    path.write_text(text)
    with pytest.raises((study.MismatchError, KitError), match=message):
        study.load(path)


def test_array_command_refuses_group(tmp_path):
    out, work = tmp_path / "array.yaml", tmp_path / "work"
    result = CliRunner().invoke(main, ["array", "--ratio", "3", "--m", "4", "--k", "8", "--runs", "2",
                                       "-o", str(out), "--work", str(work)])
    assert result.exit_code != 0
    assert "odd square" in result.output
    assert not out.exists() and not work.exists()


def test_array_command_without_fit(tmp_path):
    # one instance a unit cannot hold the share: the command names the best and writes nothing
    out = tmp_path / "array.yaml"
    result = CliRunner().invoke(main, ["array", "--m", "1", "--single", "1", "--k", "8", "--runs", "2", "--seed", "3",
                                       "--jobs", "2", "-o", str(out), "--work", str(tmp_path / "work")])
    assert result.exit_code == 1, result.output
    assert "best share within the budget" in result.output and "S 1, M 1, k 8 (26 instances)" in result.output
    assert "is not written" in result.output
    assert not out.exists()
    row = [line for line in result.output.splitlines() if line.split()[:4] == ["1", "8", "26", "1"]]
    assert len(row) == 1 and row[0].rstrip().endswith("share,dVbe")


def test_array_command_with_larger_single_unit(tmp_path):
    # a single unit of 2 beside units of 1: 10 active in 2 x 5, 18 dummies and the sense device
    out = tmp_path / "array.yaml"
    result = CliRunner().invoke(main, ["array", "--m", "1", "--single", "2", "--k", "8", "--runs", "2", "--seed", "3",
                                       "--jobs", "2", "-o", str(out), "--work", str(tmp_path / "work")])
    assert result.exit_code == 1, result.output
    assert "S 2, M 1, k 8 (29 instances)" in result.output
    row = [line for line in result.output.splitlines() if line.split()[:4] == ["1", "8", "29", "2"]]
    assert len(row) == 1


@pytest.mark.parametrize("arguments,message", [
    (["--runs", "1"], "at least 2"),
    (["--runs", "0"], "at least 2"),
    (["--seed", "7.5"], "7.5"),
], ids=["one_run", "no_runs", "fractional_seed"])
def test_command_refused(tmp_path, arguments, message):
    out = tmp_path / "mc"
    result = CliRunner().invoke(main, ["mc", str(ROOT / "designs" / "bgr.yaml"), "-o", str(out)] + arguments)
    assert result.exit_code != 0
    assert message in result.output
    assert not out.exists()


@pytest.mark.parametrize("name", ["missing.yaml", "nokit.yaml", "garbled.yaml"])
def test_command_refuses_bad_design(tmp_path, name):
    out = tmp_path / "mc"
    result = CliRunner().invoke(main, ["mc", str(CASES / name), "-o", str(out)])
    assert result.exit_code != 0
    assert "Error" in result.output
    assert not out.exists()


def test_command_runs(tmp_path):
    out = tmp_path / "mc"
    result = CliRunner().invoke(main, ["mc", str(ROOT / "designs" / "bgr.yaml"), "--runs", "2", "--seed", "3",
                                       "-o", str(out)])
    assert result.exit_code == 0, result.output
    assert "share: amplifier" in result.output and "root sum of the shares" in result.output
    rows = (out / "mc.csv").read_text().splitlines()
    assert rows[0] == "run,seed,vref_v" and len(rows) == 3 and rows[1].startswith("0,3,")
    assert (out / "mc.png").stat().st_size > 1000
    assert sorted(path.name for path in (out / "mc_all").glob("run_*")) == ["run_000", "run_001"]


def test_same_seed_same_samples(tmp_path):
    core = study.load(ROOT / "data" / "array.yaml")
    first = study.samples(core, 2, 5, tmp_path / "a")
    second = study.samples(core, 2, 5, tmp_path / "b")
    assert np.array_equal(first, second)
    assert first[0] != first[1]


def test_spice_run_refuses_garbled(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.run("* nothing\n.op\nXbad a b nosuchsubckt\n.end\n", tmp_path)
