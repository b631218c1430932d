import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
import yaml
from click.testing import CliRunner

from darlock import bgr, bgr_mc
from darlock.cli import main
from darlock.design import DesignError
from darlock.size import SizeError, bgr_benches
from darlock.size import bgr as sizing

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "size_bgr"
DESIGN = ROOT / "designs" / "bgr.yaml"


# BOX TC AGAINST ITS FORMULA
def test_box_by_hand():
    # (0.301 - 0.2995) / (0.3001667 x 165 C) = 30.29 ppm/C, with the maximum and minimum in either order
    temperature = np.array([-40.0, 27.0, 125.0])
    vref = np.array([0.300, 0.301, 0.2995])
    expected = 0.0015 / (vref.mean() * 165) * 1e6
    assert expected == pytest.approx(30.286, abs=1e-3)
    assert bgr_benches.box_ppm(temperature, vref) == pytest.approx(expected, rel=1e-12)
    assert bgr_benches.box_ppm(temperature[::-1], vref[::-1]) == pytest.approx(expected, rel=1e-12)
    assert bgr_benches.box_ppm(temperature, vref[::-1]) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("temperature,vref", [
    ([27.0], [0.3]),                        # one point
    ([-40.0, 125.0], [0.3]),                # unequal lengths
    ([-40.0, 125.0], [0.3, float("nan")]),
    ([27.0, 27.0], [0.3, 0.31]),            # no span
    ([-40.0, 125.0], [-0.3, -0.31]),
], ids=["one", "unequal", "nan", "no_span", "negative"])
def test_box_refused(temperature, vref):
    with pytest.raises(SizeError):
        bgr_benches.box_ppm(temperature, vref)


# LIMITS
def figures(box=39.99, total=0.0039, shares=None, startup=0.0099, offset=0.0099, within=40, margin=45.0,
            loop_within=40):
    shares = shares or {group: 0.0009 for group in bgr.GROUPS}
    return {
        "loop": {"tt": {net: {"margin_deg": 60.0, "crossover_hz": 1e5} for net in sizing.LOOP_NETS},
                 "slow_cold_1v2": {"pg": {"margin_deg": margin, "crossover_hz": 2e5},
                                   "cg": {"margin_deg": 50.0, "crossover_hz": 9e6}}},
        "loop_mismatch": {net: {"point": "slow_cold_1v2", "runs": 40, "seed": 7, "least_margin_deg": 46.0,
                                "least_crossover_hz": 2e5, "least_run": 3, "within": loop_within}
                          for net in sizing.LOOP_NETS},
        "tc": {"tt": {"box_ppm": box}},
        "spread": {"all": {"sigma_over_mean": total}, **{group: {"sigma_over_mean": value} for group, value in shares.items()}},
        "startup": {"tt": {"error": startup}},
        "startup_offset": {"+": {"error": offset}, "-": {"error": -offset}},
        "startup_mismatch": {"runs": 40, "within": within, "worst_error": startup},
    }


def test_all_within():
    assert sizing.unmet(figures()) == []


@pytest.mark.parametrize("change,words", [
    ({"box": 40.01}, "vref_tc at tt"),
    ({"total": 0.00401}, "vref_spread: sigma/mean"),
    ({"shares": {**{group: 0.0009 for group in bgr.GROUPS}, "amplifier": 0.00201}}, "share amplifier"),
    ({"startup": 0.01001}, "vref_startup at tt"),
    ({"startup": -0.01001}, "vref_startup at tt"),
    ({"offset": 0.01001}, "offset"),
    ({"within": 39}, "vref_startup_mismatch"),
    ({"margin": 44.99}, "loop pg at slow_cold_1v2: 45.0 deg"),
    ({"loop_within": 39}, "1 of 40 samples under 45 deg"),
], ids=["tc", "spread", "share", "startup_high", "startup_low", "offset", "samples", "loop", "loop_samples"])
def test_just_past_each_limit(change, words):
    found = sizing.unmet(figures(**change))
    assert len(found) >= 1 and any(words in line for line in found)


@pytest.mark.parametrize("group", list(bgr.SHARES))
def test_each_share_at_its_budget(group):
    share = bgr.SHARES[group]
    for inside in (share * 0.999, share):
        assert sizing.unmet(figures(shares={**{name: 0.0009 for name in bgr.GROUPS}, group: inside})) == []
    found = sizing.unmet(figures(shares={**{name: 0.0009 for name in bgr.GROUPS}, group: share * 1.001}))
    assert len(found) == 1 and found[0].startswith(f"vref_spread share {group}: ")


def test_loop_faults_name_the_point():
    assert sizing.loop_faults(figures()) == []
    assert sizing.loop_faults(figures(margin=44.99)) == ["loop pg at slow_cold_1v2: 45.0 deg, under 45"]
    found = sizing.loop_faults(figures(loop_within=38))
    assert found == [f"loop {net} at slow_cold_1v2: 2 of 40 samples under 45 deg, least 46.0" for net in sizing.LOOP_NETS]


def test_worst_loop_point_in_both_orders():
    low = {"pg": {"margin_deg": 47.0}, "cg": {"margin_deg": 60.0}}
    high = {"pg": {"margin_deg": 52.0}, "cg": {"margin_deg": 49.0}}
    assert sizing.worst_point({"a": low, "b": high}, "pg") == "a"
    assert sizing.worst_point({"b": high, "a": low}, "pg") == "a"
    assert sizing.worst_point({"a": low, "b": high}, "cg") == "b"
    assert sizing.worst_point({"b": high, "a": low}, "cg") == "b"
    with pytest.raises(SizeError):
        sizing.worst_point({}, "pg")


def test_loop_points():
    points = {point.name: point for point in sizing.loop_points()}
    assert list(points) == ["tt", "slow_cold", "fast_hot", "slow_cold_1v2", "slow_cold_1v32", "fast_hot_1v08"]
    assert (points["slow_cold_1v2"].vdd, points["slow_cold_1v2"].temp, points["slow_cold_1v2"].mos) == (1.2, -40.0, "mos_ss")
    assert (points["fast_hot_1v08"].vdd, points["fast_hot_1v08"].temp, points["fast_hot_1v08"].mos) == (1.08, 125.0, "mos_ff")


def test_settle_error_by_hand():
    assert bgr_benches.settle_error(0.303, 0.300) == pytest.approx(0.01)
    assert bgr_benches.settle_error(0.297, 0.300) == pytest.approx(-0.01)
    for final, point in ((float("nan"), 0.3), (0.3, 0.0), (0.3, -0.3)):
        with pytest.raises(SizeError):
            bgr_benches.settle_error(final, point)


def test_worst_in_both_orders():
    assert sizing.worst([0.001, -0.004, 0.003]) == -0.004
    assert sizing.worst([-0.004, 0.001, 0.003]) == -0.004
    assert sizing.worst([0.003, 0.001, -0.004]) == -0.004
    assert sizing.worst([-0.002, 0.005]) == 0.005
    assert sizing.worst([0.005, -0.002]) == 0.005
    with pytest.raises(SizeError):
        sizing.worst([])


def test_worst_of_equal_magnitudes():
    assert sizing.worst([0.004, -0.004]) == 0.004
    assert sizing.worst([-0.004, 0.004]) == -0.004


def test_spread_by_hand():
    values = np.array([0.299, 0.300, 0.301])
    assert bgr_mc.spread(values) == pytest.approx(0.001 / 0.300, rel=1e-9)
    for bad in ([0.3], [0.3, float("nan")], [-0.3, -0.31]):
        with pytest.raises(SizeError):
            bgr_mc.spread(bad)


# SIZES AGAINST THEIR FORMULAS
def test_copy_size_by_hand():
    # 0.7 x 0.15% / 9.12 /V = 0.11513 mV; (3.1 / 0.11513)^2 = 725.0 um2 at the finger's W/L of 1.824
    copy = sizing.copy_size(3.1, 9.12)
    assert copy.w_um * copy.l_um == pytest.approx(725.0, rel=2e-3)
    assert copy.w_um / copy.l_um == pytest.approx(sizing.FINGER_ASPECT, rel=2e-3)


def test_pair_size_by_hand():
    # 0.8 x 0.2% x 0.3 V / 0.6727 = 0.71352 mV; less 0.65 mV of the loads leaves 0.29430 mV;
    # (5.47 / 0.2943)^2 = 345.5 um2, at W/L 0.3
    pair, sigma = sizing.pair_size(5.47, 0.6727, 0.65)
    assert sigma == pytest.approx(0.2943, rel=1e-3)
    assert pair.w_um * pair.l_um == pytest.approx(345.5, rel=3e-3)
    assert pair.w_um / pair.l_um == pytest.approx(0.3, rel=3e-3)
    assert pair.l_um >= sizing.LEAST_PAIR_L_UM


def test_pair_refused_when_the_loads_use_the_budget():
    with pytest.raises(SizeError, match="loads alone"):
        sizing.pair_size(5.47, 0.6727, 0.714)


# INPUTS REFUSED
def test_ratio_without_its_array():
    with pytest.raises(SizeError, match="--ratio 6"):
        sizing.read_array(ROOT / "data" / "array.yaml", 6)


@pytest.mark.parametrize("name", ["garbled.yaml", "no_currents.yaml", "nokit.yaml", "missing.yaml"])
def test_array_file_refused(name):
    with pytest.raises(SizeError):
        sizing.read_array(CASES / name, 8)


def test_pelgrom_file_refused():
    with pytest.raises(SizeError):
        sizing.read_pelgrom(CASES / "garbled.yaml")
    with pytest.raises(SizeError):
        sizing.read_pelgrom(CASES / "missing.yaml")


@pytest.mark.parametrize("vdd", [0.0, -1.2, float("nan")])
def test_supply_refused(vdd):
    request = sizing.Request(vdd, 8, -40.0, 125.0, Path("unused"), "x")
    with pytest.raises(SizeError, match="supply"):
        sizing.check_request(request)


@pytest.mark.parametrize("arguments,words", [
    (["--vdd", "0"], "supply"),
    (["--vdd", "-1.2"], "supply"),
    (["--vdd", "one"], "not a number"),
    (["--ratio", "6"], "--ratio 6"),
    (["--kit", "nokit"], "nokit"),
    (["--temp", "125,-40"], "cold end first"),
    (["--temp", "hot"], "two temperatures"),
    (["--array", str(CASES / "garbled.yaml")], "not YAML"),
    (["--pelgrom", str(CASES / "missing.yaml")], "no such file"),
    (["--iref", "0"], "above zero"),
    (["--iref", "-250u"], "above zero"),
    (["--iref", "lots"], "not a number"),
], ids=["zero", "negative", "word", "ratio", "kit", "order", "temp", "array", "pelgrom", "iref_zero", "iref_negative",
        "iref_word"])
def test_command_refused_and_writes_nothing(tmp_path, arguments, words):
    out = tmp_path / "bgr.yaml"
    result = CliRunner().invoke(main, ["size", "bgr", *arguments, "-o", str(out), "--work", str(tmp_path / "work")])
    assert result.exit_code != 0
    assert words in result.output
    assert not out.exists()


# IREF'S FINGERS
# the committed run's tt operating point: 4.45708 uA a finger, so 250 uA is 56.09 fingers
@pytest.mark.parametrize("current,count", [(250e-6, 56), (4.45708e-6 * 56.49, 56), (4.45708e-6 * 56.51, 57),
                                           (1e-9, 1)], ids=["committed", "just_under_half", "just_over_half", "tiny"])
def test_iref_fingers(current, count):
    assert sizing.fingers_for(current, 4.45708e-6) == count


def test_iref_fingers_refuse_a_dead_bandgap():
    with pytest.raises(SizeError, match="not running"):
        sizing.fingers_for(250e-6, 0.0)


def test_committed_design_carries_the_bias_cells_current():
    data = yaml.safe_load(DESIGN.read_text())
    assert "--iref 250u" in data["command"]
    assert data["mirror"]["iref_fingers"] == data["sizing"]["iref_fingers"] == 56
    assert data["sizing"]["iref_finger_ua"] * 56 == pytest.approx(250, rel=0.01)


# THE COMMITTED DESIGN
def test_committed_design_says_how_it_was_made():
    text = DESIGN.read_text()
    assert text.startswith("# bgr: current-mode bandgap of ilfd2\n# Generated by `darlock size bgr")
    design = bgr.load(DESIGN)
    data = yaml.safe_load(text)
    assert data["array"]["total"] == design.array.total <= 150
    assert design.fingers["a_fingers"] == design.array.k
    assert design.segments["r2b"] == design.array.k * design.segments["r2a"]
    assert data["array"]["emitters"] == {"single": 1, "group": [1] * design.array.group}


@pytest.mark.parametrize("patch, single, group", [
    ("array_emitters", 2, (1,) * 8),
    ("array_emitters_one_unit", 1, (2,) + (1,) * 7),
], ids=["single_unit", "one_group_unit"])
def test_emitter_patches_apply_to_committed_design(patch, single, group, tmp_path):
    # the planted fault and the probe patch the generated file; a new run of size bgr that moves
    # its lines must not leave them applying to nothing
    (tmp_path / "designs").mkdir()
    shutil.copy(DESIGN, tmp_path / "designs" / "bgr.yaml")
    source = ROOT / "tests" / "faults" / f"{patch}.patch"
    assert source.read_text().startswith("deliberate test bug")
    result = subprocess.run(["patch", "-p1", "--forward", "-i", str(source)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    patched = bgr.load(tmp_path / "designs" / "bgr.yaml")
    assert (patched.array.single_nx, patched.array.group_nx) == (single, group)


def test_sensitivity_against_the_forced_offsets():
    # the sizing's R3 (1/R1 + 1/R2b) against VREF's move between the study's operating points at
    # -1 mV and +1 mV on the first amplifier's input, at slow_cold: within 15%, where the old
    # R3 / R1 read 30% low
    data = yaml.safe_load(DESIGN.read_text())
    offset = data["figures"]["startup_offset"]
    moved = (offset["-"]["operating_v"] - offset["+"]["operating_v"]) / (2 * sizing.FORCED_OFFSET_V)
    assert moved == pytest.approx(data["sizing"]["sensitivity"], rel=0.15)


def test_committed_design_loops():
    data = yaml.safe_load(DESIGN.read_text())
    loops = data["figures"]["loop"]
    assert list(loops) == [point.name for point in sizing.loop_points()]
    for name, entry in loops.items():
        for net in sizing.LOOP_NETS:
            assert entry[net]["margin_deg"] >= sizing.LEAST_MARGIN_DEG, (name, net)
    for net, entry in data["figures"]["loop_mismatch"].items():
        assert entry["within"] == entry["runs"] == 40 and entry["least_margin_deg"] >= sizing.LEAST_MARGIN_DEG


def test_committed_design_instance_count():
    design = bgr.load(DESIGN)
    npn = [name for name, (_, model, _, _) in bgr.instances(design).items() if model == "npn13G2"]
    assert len(npn) == design.array.total


def test_r3_current_two_ways(tmp_path):
    # the R3 branch's current from its probe against VREF over R3 from the rppd segments' own
    # resistance, a second route that catches a factor of 2 or a wrong branch
    design = bgr.load(DESIGN)
    tt = bgr_benches.corner_set(["tt"])["tt"]
    values = bgr_benches.operating(design, tt, tmp_path / "op", probes=True)
    per_um, ends = bgr_benches.rppd_sheet(tmp_path / "rppd", sizing.WIDTH_UM)
    assert per_um * sizing.WIDTH_UM == pytest.approx(260.0, rel=0.03)     # the kit's rppd sheet, 260 ohm a square
    plate = design.segment("r3")
    resistance = design.segments["r3"] * (per_um * plate.l_um / plate.w_um * sizing.WIDTH_UM + ends)
    assert values["i(v.x1.vmp3)"] == pytest.approx(values["v(vref)"] / resistance, rel=5e-3)


def test_design_garbled_refused(tmp_path):
    path = tmp_path / "bgr.yaml"
    data = yaml.safe_load(DESIGN.read_text())
    data["mirror"]["a_fingers"] = data["array"]["k"] + 1
    path.write_text(yaml.safe_dump(data))
    with pytest.raises(DesignError, match="a_fingers"):
        bgr.load(path)
    data = yaml.safe_load(DESIGN.read_text())
    data["mirror"]["copy"]["l_um"] *= 1.02
    path.write_text(yaml.safe_dump(data))
    with pytest.raises(DesignError, match="W/L"):
        bgr.load(path)
    path.write_text("cell: [bgr\n")
    with pytest.raises(DesignError, match="not YAML"):
        bgr.load(path)


# DARLOCK MC
def test_mc_runs(tmp_path):
    result = CliRunner().invoke(main, ["mc", str(DESIGN), "--runs", "2", "--seed", "7", "-o", str(tmp_path)])
    assert result.exit_code == 0, result.output
    for group in bgr.GROUPS:
        assert f"share: {group}" in result.output
    assert (tmp_path / "mc.csv").is_file()


@pytest.mark.parametrize("design", ["designs/ilfd2.yaml", "tests/cases/size_bgr/garbled.yaml", "no/such.yaml"])
def test_mc_refused(tmp_path, design):
    result = CliRunner().invoke(main, ["mc", str(ROOT / design), "--runs", "2", "-o", str(tmp_path)])
    assert result.exit_code != 0
    assert not (tmp_path / "mc.csv").exists()
