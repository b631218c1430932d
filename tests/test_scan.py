import csv
import math
from pathlib import Path

import pytest
from click.testing import CliRunner

from darlock import cli, scan
from darlock.scan import ScanError

CASES = Path(__file__).parent / "cases"


# RANGE

def test_range_both_ends_included():
    fins = scan.frequencies("23e9:25e9:50e6")
    assert len(fins) == 41 and fins[0] == 23e9 and fins[-1] == pytest.approx(25e9)


def test_range_of_one_point():
    assert scan.frequencies("24e9:24e9:1e6") == [24e9]


def test_range_at_and_past_the_most_points():
    assert len(scan.frequencies("1e9:2.999e9:1e6")) == 2000
    with pytest.raises(ScanError, match="2001 points, more than 2000"):
        scan.frequencies("1e9:3e9:1e6")


@pytest.mark.parametrize("text, message", [
    ("25e9:23e9:50e6", "start is above the stop"),
    ("23e9:25e9:0", "step must be above zero"),
    ("23e9:25e9:-50e6", "step must be above zero"),
    ("-1e9:25e9:50e6", "start must be above zero"),
    ("23e9:25e9", "START:STOP:STEP"),
    ("23e9:25x9:50e6", "must be numbers"),
    ("23e9:inf:50e6", "finite"),
])
def test_bad_range(text, message):
    with pytest.raises(ScanError, match=message):
        scan.frequencies(text)


def test_corner_aliases():
    assert scan.corner_names("tt,ff,ss") == ["tt", "fast_hot", "slow_cold"]
    with pytest.raises(ScanError):
        scan.corner_names(" , ")


def test_extremes_by_name():
    from darlock.size import benches

    names = scan.corner_names("ss,slow_hot,fast_cold")
    assert names == ["slow_cold", "slow_hot", "fast_cold"]
    slow_cold, slow_hot, fast_cold = benches.corners(names)
    assert (slow_hot.res, slow_hot.temp, slow_hot.mos) == ("res_bcs", 125, "mos_ss")
    assert (fast_cold.res, fast_cold.temp, fast_cold.mos) == ("res_wcs", -40, "mos_ff")


# EDGES

FINS = [23.0e9, 23.5e9, 23.7e9, 24.0e9, 24.1e9, 24.6e9, 25.0e9]


@pytest.mark.parametrize("order", [1, -1])
def test_edges_with_unequal_gaps(order):
    # the map and its mirror: the locked run holding the centre, whatever its gaps
    locked = [False, True, True, True, True, False, False]
    fins = FINS if order > 0 else [48e9 - fin for fin in reversed(FINS)]
    locked = locked if order > 0 else list(reversed(locked))
    centre = 24.0e9
    low, high, holes = scan.edges(fins, locked, centre)
    expected = (23.5e9, 24.1e9) if order > 0 else (23.9e9, 24.5e9)
    assert (fins[low], fins[high]) == pytest.approx(expected)
    assert holes == []


def test_edges_with_a_hole():
    locked = [True, True, False, True, True, True, False]
    low, high, holes = scan.edges(FINS, locked, 24.0e9)
    assert (FINS[low], FINS[high]) == (24.0e9, 24.6e9)
    assert holes == [23.7e9]


def test_edges_unlocked_at_the_centre():
    assert scan.edges(FINS, [True, False, False, False, False, False, True], 24.0e9) == (None, None, [23.5e9, 23.7e9, 24.0e9, 24.1e9, 24.6e9])


@pytest.mark.parametrize("fins, locked", [(FINS, [True] * 3), ([], []), ([24e9, 23e9], [True, True])])
def test_garbled_lock_map(fins, locked):
    with pytest.raises(ScanError):
        scan.edges(fins, locked, 24e9)


# PREDICTION

def test_error_against_a_hand_figure():
    # 2f_free 24.2 GHz; measured lower edge 23.2 GHz (offset 1.0 GHz); predicted 4% below,
    # 23.232 GHz (offset 0.968 GHz): the prediction falls 3.2% short of the measured offset.
    # The same on the upper side, and a prediction beyond a nearer edge
    predicted = 24.2e9 * (1 - 0.04)
    assert scan.error_pct(predicted, 23.2e9, 24.2e9) == pytest.approx(-3.2, abs=1e-9)
    assert scan.error_pct(24.2e9 * 1.04, 25.2e9, 24.2e9) == pytest.approx(-3.2, abs=1e-9)
    assert scan.error_pct(24.2e9 * 1.04, 24.684e9, 24.2e9) == pytest.approx(100 * (0.968 - 0.484) / 0.484)
    assert math.isnan(scan.error_pct(24e9, math.nan, 24.2e9))


# INPUTS

def test_design_without_a2_refused():
    with pytest.raises(ScanError, match="no fitted a2"):
        scan.load(CASES / "scan" / "no_a2.yaml")


def test_design_without_sizing_refused():
    with pytest.raises(ScanError, match="no sizing section"):
        scan.load(CASES / "design" / "ilfd2.yaml")


@pytest.mark.parametrize("arguments, message", [
    (["designs/ilfd2.yaml", "--kit", "nokit"], "nokit"),
    (["designs/ilfd2.yaml", "--fin", "25e9:23e9:50e6"], "start is above the stop"),
    (["designs/ilfd2.yaml", "--fin", "23e9:25e9:0"], "step must be above zero"),
    (["designs/ilfd2.yaml", "--fin", "1e9:3e9:1e6"], "more than 2000"),
    (["designs/ilfd2.yaml", "--corners", "tt,hot"], "unknown corner hot"),
    (["designs/ilfd2.yaml", "--corners", "slow_hot,fast_hot_cold"], "unknown corner fast_hot_cold"),
    (["designs/missing.yaml"], "no such design file"),
    (["tests/cases/scan/no_a2.yaml"], "no fitted a2"),
])
def test_command_refuses_and_writes_nothing(tmp_path, arguments, message):
    result = CliRunner().invoke(cli.main, ["lockscan", *arguments, "--work", str(tmp_path / "runs"),
                                           "-o", str(tmp_path / "out")])
    assert result.exit_code != 0
    assert message in result.output
    assert not (tmp_path / "out").exists() and not (tmp_path / "runs").exists()


# A SHORT SCAN

def test_three_point_scan_at_tt(tmp_path):
    result = CliRunner().invoke(cli.main, ["lockscan", "designs/ilfd2.yaml", "--corners", "tt",
                                           "--fin", "23.9e9:24.1e9:0.1e9", "--jobs", "2",
                                           "--work", str(tmp_path / "runs"), "-o", str(tmp_path / "out")])
    assert result.exit_code == 0, result.output
    with open(tmp_path / "out" / "lockscan.csv") as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    assert len(rows) == 1 and rows[0]["corner"] == "tt"
    # all three lock, so the edges are the ends of the range
    assert float(rows[0]["low_ghz"]) == pytest.approx(23.9) and float(rows[0]["high_ghz"]) == pytest.approx(24.1)
    assert rows[0]["low_at_range_end"] == "True" and rows[0]["high_at_range_end"] == "True"
    assert rows[0]["low_error_pct"] == "nan"
    assert (tmp_path / "out" / "lockscan.png").stat().st_size > 1000


def test_failed_run_names_corner_and_frequency(monkeypatch):
    from darlock import lock
    from darlock.size import SizeError

    def broken(job):
        raise SizeError("ngspice wrote no results")

    monkeypatch.setattr(lock, "transient", broken)
    point = scan.Point("slow_cold", 23.45e9, None)
    with pytest.raises(ScanError, match=r"slow_cold at 23\.4500 GHz: ngspice wrote no results"):
        scan._run(point)
