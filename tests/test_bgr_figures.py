"""The post script of the bandgap's tc and startup benches (benches/bgr_figures.py): what it
computes outside ngspice, and its refusals."""
import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "bgr_figures.py"
CASES = Path(__file__).parent / "cases" / "bgr_figures"

spec = importlib.util.spec_from_file_location("bgr_figures", SCRIPT)
figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(figures)


def wrdata(path, rows):
    """A table as ngspice's wrdata writes it: each vector with its own copy of the scale."""
    path.write_text("".join(" ".join(f" {scale:.10e}  {value:.10e}" for value in values) + " \n"
                            for scale, values in rows))
    return path


def post(folder, mode, temp="-40"):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    env.pop("SIGNOFF_TEMP", None)
    if temp is not None:
        env["SIGNOFF_TEMP"] = temp
    return subprocess.run([sys.executable, str(SCRIPT), mode], cwd=ROOT, env=env, capture_output=True, text=True)


def printed(result):
    assert result.returncode == 0, result.stderr
    return dict((name.strip(), float(value)) for name, value in (line.split("=") for line in result.stdout.splitlines()))


# BOX TC
# WORKED FROM THE FORMULA: 0.300, 0.301, 0.2995 V at -40, 42.5 and 125 C. max - min = 1.5 mV, mean 0.300167 V,
# span 165 C: 1.5e-3 / (0.300167 x 165) = 30.286 ppm/C.
HAND_TC = 30.286


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 0, 2), (1, 2, 0)],
                         ids=["max_before_min", "min_before_max", "max_first", "min_first"])
def test_box_by_hand(order, tmp_path):
    points = [(-40.0, 0.300), (42.5, 0.301), (125.0, 0.2995)]
    rows = [(points[index][0], [points[index][1]]) for index in order]
    assert figures.box_ppm(*zip(*[(t, v[0]) for t, v in rows])) == pytest.approx(HAND_TC, abs=0.001)
    wrdata(tmp_path / "tc.txt", rows)
    assert printed(post(tmp_path, "tc"))["vref_tc_ppm"] == pytest.approx(HAND_TC, abs=0.001)


def test_box_of_a_bench_run_against_the_sizing():
    # tc_tt.txt is the tc bench's table at tt from signoff run on the schematic of designs/bgr.yaml; darlock
    # size bgr computed the box of its own run of the same sweep with numpy
    rows = figures.table(CASES / "tc_tt.txt", 1)
    sized = yaml.safe_load((ROOT / "designs" / "bgr.yaml").read_text())["figures"]["tc"]["tt"]["box_ppm"]
    assert figures.box_ppm([t for t, _ in rows], [v[0] for t, v in rows]) == pytest.approx(sized, rel=1e-4)


@pytest.mark.parametrize("temperature, vref", [([27.0], [0.3]), ([27.0, 27.0], [0.3, 0.31]),
                                               ([-40.0, 125.0], [0.3]), ([-40.0, 125.0], [-0.3, -0.2])],
                         ids=["one_point", "no_span", "unequal", "negative"])
def test_box_refused(temperature, vref):
    with pytest.raises(figures.FigureError):
        figures.box_ppm(temperature, vref)


# SETTLING
@pytest.mark.parametrize("final, error", [(0.30303, 1.01), (0.29697, 1.01), (0.30297, 0.99), (0.29703, 0.99)],
                         ids=["above_past", "below_past", "above_within", "below_within"])
def test_settle_error_both_signs(final, error, tmp_path):
    # against 0.3 V: 0.30303 V is +1.01%, 0.29697 V is -1.01%; both print 1.01, past the row's 1%
    wrdata(tmp_path / "op.txt", [(1.08, [0.3, 0.79, 0.67])])
    wrdata(tmp_path / "startup.txt", [(0.0, [0.0]), (25e-6, [0.31]), (50e-6, [final])])
    assert printed(post(tmp_path, "startup"))["settle_error_pct"] == pytest.approx(error, abs=1e-6)


def test_ramp_short_of_50us(tmp_path):
    wrdata(tmp_path / "op.txt", [(1.08, [0.3, 0.79, 0.67])])
    wrdata(tmp_path / "startup.txt", [(0.0, [0.0]), (49.9e-6, [0.3])])
    result = post(tmp_path, "startup")
    assert result.returncode != 0 and "before 50 us" in result.stderr and not result.stdout


def test_observe_time_from_the_include(tmp_path, monkeypatch):
    # the row's 50 us is read from benches/bgr_conditions.inc; without it no figure is printed
    wrdata(tmp_path / "op.txt", [(1.08, [0.3, 0.79, 0.67])])
    wrdata(tmp_path / "startup.txt", [(0.0, [0.0]), (50e-6, [0.3])])
    assert figures.startup(tmp_path, -40.0)["settle_error_pct"] == pytest.approx(0.0, abs=1e-12)
    monkeypatch.setattr(figures.conditions, "BGR", tmp_path / "none.inc")
    with pytest.raises(figures.FigureError, match="none.inc: can't be read"):
        figures.startup(tmp_path, -40.0)


# WORKED FROM THE FORMULA: VT at -40 C is 8.617e-5 x 233.15 = 20.09 mV; in the state with the HBTs off the drop
# across R1 is microvolts
@pytest.mark.parametrize("drop, temp, works", [(0.0201, -40.0, True), (0.0200, -40.0, False),
                                               (0.0258, 27.0, False), (0.0259, 27.0, True), (2e-6, -40.0, False)],
                         ids=["just_above_cold", "just_below_cold", "just_below_tt", "just_above_tt", "hbts_off"])
def test_working_state(drop, temp, works):
    assert figures.working(drop, temp) is works


def test_false_operating_point_refused(tmp_path):
    # the R9 state: VREF near 0.25 V and no drop across R1; the ramp ends in the same state
    wrdata(tmp_path / "op.txt", [(1.08, [0.25, 0.48, 0.48])])
    wrdata(tmp_path / "startup.txt", [(0.0, [0.0]), (50e-6, [0.25])])
    result = post(tmp_path, "startup")
    assert result.returncode != 0 and "not the working state" in result.stderr and not result.stdout


# MISSING AND GARBLED
@pytest.mark.parametrize("mode, files, words", [
    ("tc", {}, "tc.txt: can't be read"),
    ("tc", {"tc.txt": ""}, "tc.txt: no rows"),
    ("tc", {"tc.txt": "-4.0e+01  2.99e-01\nError: no such vector\n"}, "tc.txt:2: not a row of numbers"),
    ("tc", {"tc.txt": "-4.0e+01  2.99e-01  -4.0e+01  1.0\n"}, "tc.txt:1: 4 finite numbers where 2"),
    ("tc", {"tc.txt": "-4.0e+01  nan\n1.25e+02  2.99e-01\n"}, "tc.txt:1: 2 finite numbers"),
    ("tc", {"tc.txt": "-4.0e+01  2.99e-01\n"}, "two or more points"),
    ("startup", {"startup.txt": "0 0\n5e-05 0.3\n"}, "op.txt: can't be read"),
    ("startup", {"op.txt": "1.08 0.3 1.08 0.79\n", "startup.txt": "5e-05 0.3\n"}, "op.txt:1: 4 finite numbers where 6"),
    ("startup", {"op.txt": "1.08 0.3 1.08 0.79 1.08 0.67\n1.08 0.3 1.08 0.79 1.08 0.67\n",
                 "startup.txt": "5e-05 0.3\n"}, "2 rows where one operating point"),
    ("startup", {"op.txt": "1.08 0.3 1.08 0.79 1.08 0.67\n"}, "startup.txt: can't be read"),
    ("startup", {"op.txt": "1.08 0.3 1.08 0.79 1.08 0.67\n", "startup.txt": "\n"}, "startup.txt: no rows"),
    ("startup", {"op.txt": "1.08 0.0 1.08 0.79 1.08 0.67\n", "startup.txt": "5e-05 0.3\n"}, "not positive"),
], ids=["tc_missing", "tc_empty", "tc_error_line", "tc_columns", "tc_nan", "tc_one_row", "op_missing",
        "op_columns", "op_two_rows", "ramp_missing", "ramp_empty", "op_zero"])
def test_refused(mode, files, words, tmp_path):
    for name, text in files.items():
        (tmp_path / name).write_text(text)
    result = post(tmp_path, mode)
    assert result.returncode != 0
    assert words in result.stderr, result.stderr
    assert "=" not in result.stdout


@pytest.mark.parametrize("mode, folder, temp, words", [
    ("tc", None, "27", "SIGNOFF_DIR is not set"),
    ("startup", "here", None, "SIGNOFF_TEMP is None"),
    ("startup", "here", "cold", "SIGNOFF_TEMP is 'cold'"),
    ("vref", "here", "27", "usage"),
], ids=["no_folder", "no_temp", "garbled_temp", "unknown_mode"])
def test_environment_refused(mode, folder, temp, words, tmp_path):
    env = dict(os.environ)
    for key in ("SIGNOFF_DIR", "SIGNOFF_TEMP"):
        env.pop(key, None)
    if folder:
        env["SIGNOFF_DIR"] = str(tmp_path)
    if temp is not None:
        env["SIGNOFF_TEMP"] = temp
    result = subprocess.run([sys.executable, str(SCRIPT), mode], cwd=ROOT, env=env, capture_output=True, text=True)
    assert result.returncode != 0 and words in result.stderr and not result.stdout
