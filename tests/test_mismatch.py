import math
import re
from pathlib import Path

import numpy as np
import pytest
import yaml
from click.testing import CliRunner

from darlock import kit, mc, pelgrom, spice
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
        each, total = mc.shares(groups)
        assert each["hbt"] == pytest.approx(0.003, rel=0.12)
        assert each["resistors"] == pytest.approx(0.001, rel=0.2)
        assert total == pytest.approx(math.hypot(each["hbt"], each["resistors"]))


def test_spread_refuses_one_run():
    with pytest.raises(mc.MismatchError, match="two samples"):
        mc.spread([0.3])
    with pytest.raises(mc.MismatchError, match="no group"):
        mc.shares({})


def test_pick_smallest_m_then_k():
    points = [mc.Point(16, 4, 0.0029, 0.3, 40), mc.Point(32, 1, 0.0031, 0.3, 40),
              mc.Point(16, 2, 0.0030, 0.3, 40), mc.Point(64, 1, 0.0024, 0.3, 40)]
    for order in (points, points[::-1]):
        assert mc.pick(order) == mc.Point(16, 2, 0.0030, 0.3, 40)
    assert mc.pick([mc.Point(8, 1, 0.0040, 0.3, 40), mc.Point(4, 2, 0.0035, 0.3, 40)]) is None
    assert mc.best([mc.Point(8, 1, 0.0040, 0.3, 40), mc.Point(4, 2, 0.0035, 0.3, 40)]).m == 4


def test_pick_limit_edge():
    assert mc.pick([mc.Point(8, 1, 0.0030, 0.3, 40)]) is not None
    assert mc.pick([mc.Point(8, 1, 0.00301, 0.3, 40)]) is None


# THE IDEAL CORE
def test_solve_by_hand():
    # exponential diodes: the single unit at 8k times the density gives VT ln(8k) at any current
    current = np.linspace(0.5e-6, 2e-6, 151)
    thermal = 0.025852
    eight = 0.6 + thermal * np.log(current / 1e-6)
    single = eight + thermal * math.log(8 * 2)
    r1 = thermal * math.log(16) / 1e-6
    found, node = mc.solve(current, single, eight, r1)
    assert found == pytest.approx(1e-6, rel=1e-4)
    assert node == pytest.approx(0.6 + thermal * math.log(16), rel=1e-4)


def test_solve_refuses_no_crossing():
    current = np.linspace(1e-6, 2e-6, 5)
    with pytest.raises(mc.MismatchError, match="0 operating points"):
        mc.solve(current, np.full(5, 0.7), np.full(5, 0.6), 1.0)


def test_ideal_core_without_mismatch(tmp_path):
    core = mc.design(1, 2, tmp_path)
    readings = [mc.vref(core, *mc.curves(1, 2, 1, False, t, core.nominal, tmp_path / f"t{t:+.0f}"))
                for t in mc.TEMPERATURES]
    assert readings[1] == pytest.approx(mc.VREF_TARGET, rel=1e-6)
    assert readings[0] == pytest.approx(readings[2], rel=1e-6)
    # dVbe is VT ln(8 k) at 27 C across R1
    assert core.r1 * core.nominal == pytest.approx(0.025852 * math.log(16), rel=0.03)


def test_samples_refused(tmp_path):
    core = mc.Array(1, 1, 1e4, 1e5, 1e5)
    for runs in (0, 1):
        with pytest.raises(mc.MismatchError, match="at least 2"):
            mc.samples(core, runs, 7, tmp_path)
    with pytest.raises(mc.MismatchError, match="not a whole number"):
        mc.samples(core, 4, 7.5, tmp_path)
    assert not any(tmp_path.iterdir())


# DESIGN FILE AND COMMAND
def shipped():
    return yaml.safe_load((ROOT / "designs" / "bgr.yaml").read_text())


def test_committed_design_says_how_it_was_made():
    text = (ROOT / "designs" / "bgr.yaml").read_text()
    assert "Generated by `darlock array" in text
    core = mc.load(ROOT / "designs" / "bgr.yaml")
    assert core.m >= 1 and core.k >= 1
    assert shipped()["array"]["hbt_share_pct"] <= mc.SHARE_LIMIT * 100


@pytest.mark.parametrize("text,message", [
    ("kit: nokit\narray: {unit_instances: 4, ratio: 2}\ncore: {r1_ohm: 1, r2_ohm: 1, r3_ohm: 1}\n", "nokit"),
    ("kit: ihp-sg13g2\narray: {unit_instances: 4}\ncore: {r1_ohm: 1, r2_ohm: 1, r3_ohm: 1}\n", "needs"),
    ("kit: ihp-sg13g2\narray: {unit_instances: 4.5, ratio: 2}\ncore: {r1_ohm: 1, r2_ohm: 1, r3_ohm: 1}\n",
     "whole numbers"),
    ("kit: ihp-sg13g2\narray: {unit_instances: 4, ratio: 2}\ncore: {r1_ohm: -1, r2_ohm: 1, r3_ohm: 1}\n",
     "positive"),
    ("kit: [ihp-sg13g2\n", "not YAML"),
    ("- 1\n", "not a mapping"),
], ids=["nokit", "missing_ratio", "fractional_m", "negative_r1", "garbled", "list"])
def test_design_refused(tmp_path, text, message):
    path = tmp_path / "bgr.yaml"
    path.write_text(text)
    with pytest.raises((mc.MismatchError, KitError), match=message):
        mc.load(path)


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
    result = CliRunner().invoke(main, ["mc", str(ROOT / "designs" / "bgr.yaml"), "--runs", "4", "--seed", "3",
                                       "-o", str(out)])
    assert result.exit_code == 0, result.output
    assert "ideal amplifier" in result.output
    assert "share: amplifier" in result.output and "not measured" in result.output
    rows = (out / "mc.csv").read_text().splitlines()
    assert rows[0] == "run,seed,vref_v" and len(rows) == 5 and rows[1].startswith("0,3,")
    assert (out / "mc.png").stat().st_size > 1000
    assert sorted(path.name for path in out.glob("run_*")) == [f"run_{index:03d}" for index in range(4)]


def test_same_seed_same_samples(tmp_path):
    core = mc.load(ROOT / "designs" / "bgr.yaml")
    first = mc.samples(core, 2, 5, tmp_path / "a")
    second = mc.samples(core, 2, 5, tmp_path / "b")
    assert np.array_equal(first, second)
    assert first[0] != first[1]


def test_spice_run_refuses_garbled(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.run("* nothing\n.op\nXbad a b nosuchsubckt\n.end\n", tmp_path)
