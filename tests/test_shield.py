import os
from pathlib import Path

import klayout.db as db
import pytest
import yaml
from click.testing import CliRunner

from darlock import kit
from darlock.cli import main
from darlock.layout.shield import ShieldError, check

CASES = Path(__file__).parent / "cases" / "shield"


# BUILDING
def load(name):
    return yaml.safe_load((CASES / f"{name}.yaml").read_text())


def draw(layout, cell, shapes):
    for layer, items in shapes.items():
        target = cell.shapes(layout.layer(*kit.LAYERS[layer]))
        for item in items:
            if isinstance(item[0], list):
                target.insert(db.DPolygon([db.DPoint(x, y) for x, y in item]))
            else:
                target.insert(db.DBox(*item))


def build(name, folder):
    case = load(name)
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    for cell_name, sub in case.get("subcells", {}).items():
        cell = layout.create_cell(cell_name)
        draw(layout, cell, sub["shapes"])
        if "at" in sub:
            top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(*sub["at"]))))
    draw(layout, top, case.get("shapes", {}))
    for text, metal, x, y in case.get("labels", []):
        top.shapes(layout.layer(*kit.LABELS[metal])).insert(db.DText(text, x, y))
    path = folder / f"{name}.gds"
    layout.write(str(path))
    return path


def run(name, folder, **options):
    case = load(name)
    options.setdefault("nets", tuple(case.get("nets", ("INJ_P", "INJ_N"))))
    return check(build(name, folder), **options)


# CASES
JUDGED = sorted(path.stem for path in CASES.glob("*.yaml") if "passed" in load(path.stem)["expect"])
KNOWN_MISSES = {
    "l_bend_corner": "a gap through the corner of an L-bend is measured in each arm separately",
}


@pytest.mark.parametrize("name", [
    pytest.param(name, marks=pytest.mark.xfail(strict=True, reason=KNOWN_MISSES[name]))
    if name in KNOWN_MISSES else name
    for name in JUDGED
])
def test_case(name, tmp_path):
    expect = load(name)["expect"]
    report = run(name, tmp_path)
    assert report.passed is expect["passed"], report.text()
    assert report.worst_gap_um == pytest.approx(expect["worst_gap_um"], abs=1e-9), report.text()
    assert report.text().splitlines()[-1] == ("shield: PASS" if expect["passed"] else "shield: FAIL")


@pytest.mark.parametrize("name", ["slanted", "two_tops"])
def test_case_refused(name, tmp_path):
    with pytest.raises(ShieldError, match=load(name)["expect"]["error"]):
        run(name, tmp_path)


def test_gap_order(tmp_path):
    first = run("two_gaps_small_first", tmp_path)
    second = run("two_gaps_large_first", tmp_path)
    assert first.worst_gap_um == second.worst_gap_um == pytest.approx(1.3)
    assert not first.passed and not second.passed
    assert sorted(gap.length for gap in first.gaps) == sorted(gap.length for gap in second.gaps)


def test_gap_from_rectangles(tmp_path):
    case = load("two_gaps_large_first")
    left, bottom, right, top = case["shapes"]["Metal3"][0]
    plane = sorted(box for box in case["shapes"]["Metal2"] if box[1] <= bottom and box[3] >= top)
    openings = []
    reached = left
    for box in plane:
        if box[0] > reached:
            openings.append(min(box[0], right) - reached)
        reached = max(reached, box[2])
    if reached < right:
        openings.append(right - reached)

    report = run("two_gaps_large_first", tmp_path)
    under = sorted(round(gap.length * 0.001, 3) for gap in report.gaps if gap.kind == "under")
    assert under == sorted(round(length, 3) for length in openings)
    assert report.worst_gap_um == pytest.approx(max(openings))


def test_far_plate(tmp_path):
    open_report = run("mim_far_open", tmp_path)
    assert {gap.layer for gap in open_report.failures} == {"Metal5"}
    assert "1 far plate" in open_report.text()
    bottom = run("mim_bottom_label", tmp_path)
    assert {gap.layer for gap in bottom.failures} == {"TopMetal1"}


@pytest.mark.parametrize("name", ["two_nets_p_first", "two_nets_n_first"])
def test_worst_across_nets(name, tmp_path):
    report = run(name, tmp_path)
    lines = report.text().splitlines()
    assert "INJ_P: worst gap 0.600 um (Metal3 under)" in lines
    assert "INJ_N: worst gap 1.300 um (Metal3 under)" in lines
    assert [gap.net for gap in report.failures] == ["INJ_N"]


def test_limits_are_options(tmp_path):
    assert run("under_gap_over", tmp_path, max_gap_um=1.005).passed
    assert run("side_beyond_reach", tmp_path, side_reach_um=2.005).passed
    assert run("keepout_over", tmp_path, margin_um=1.005).passed
    assert not run("keepout_at", tmp_path, margin_um=0.995).passed


# ERRORS
def test_missing_file(tmp_path):
    with pytest.raises(ShieldError, match="no such file"):
        check(tmp_path / "absent.gds")


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(os.urandom(4096))
    with pytest.raises(ShieldError, match="not a GDS"):
        check(path)


def test_truncated_file(tmp_path):
    path = build("pair_shielded", tmp_path)
    path.write_bytes(path.read_bytes()[:200])
    with pytest.raises(ShieldError, match="not a readable GDS"):
        check(path)


def test_missing_net_label(tmp_path):
    with pytest.raises(ShieldError, match="net label INJ_Q not found"):
        run("pair_shielded", tmp_path, nets=("INJ_P", "INJ_Q"))


def test_missing_ground_label(tmp_path):
    with pytest.raises(ShieldError, match="ground label GND not found"):
        run("pair_shielded", tmp_path, ground="GND")


def test_unknown_cell(tmp_path):
    with pytest.raises(ShieldError, match="no cell CORE"):
        run("pair_shielded", tmp_path, cell="CORE")


def test_label_off_metal(tmp_path):
    path = build("pair_shielded", tmp_path)
    layout = db.Layout()
    layout.read(str(path))
    layout.top_cell().shapes(layout.layer(*kit.LABELS["Metal4"])).insert(db.DText("INJ_X", 10, 1.25))
    layout.write(str(path))
    with pytest.raises(ShieldError, match="INJ_X has no metal"):
        check(path, nets=("INJ_X",))


# CLI
@pytest.mark.parametrize("name, options, code", [
    ("pair_shielded", [], 0),
    ("under_gap_over", [], 1),
    ("side_gap_over", ["--max-gap", "1.005"], 0),
    ("keepout_over", ["--margin", "1.005"], 0),
    ("keepout_at", ["--margin", "0.995"], 1),
    ("pair_shielded", ["--net", "INJ_Q"], 2),
    ("pair_shielded", ["--ground", "GND"], 2),
])
def test_cli(name, options, code, tmp_path):
    result = CliRunner().invoke(main, ["shield", str(build(name, tmp_path)), *options])
    assert result.exit_code == code, result.output


@pytest.mark.parametrize("content", [None, b"\x00\x06\x00\x02garbage", os.urandom(512)])
def test_cli_unreadable(content, tmp_path):
    path = tmp_path / "bad.gds"
    if content is not None:
        path.write_bytes(content)
    result = CliRunner().invoke(main, ["shield", str(path)])
    assert result.exit_code == 2
    assert "shield: error:" in result.output
