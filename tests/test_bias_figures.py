"""The post script of the macro's bias and vcc_late benches (benches/bias_figures.py): what it
computes outside ngspice, and its refusals."""
import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "bias_figures.py"
CASES = Path(__file__).parent / "cases" / "bias_figures"
INCLUDE = CASES / "ilfd2_bench.inc"
TIMES = CASES / "bias_conditions.inc"

spec = importlib.util.spec_from_file_location("bias_figures", SCRIPT)
figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(figures)


def wrdata(path, rows):
    """A table as ngspice's wrdata writes it: each vector with its own copy of the scale."""
    path.write_text("".join(" ".join(f" {scale:.10e}  {value:.10e}" for value in values) + " \n"
                            for scale, values in rows))
    return path


# an operating point as the bias bench writes it: i(vcc), i(viref), the macro's IREF node, SENSE
# and REF, and nb, nb1 of each bandgap (120 mV across R1 when the HBTs conduct)
def point(tail_a=1.9811e-3, iref_a=247.58e-6, iref_v=0.0668, sense_v=0.02481, ref_v=0.02489, r1_drop=0.12,
          copy_drop=0.12):
    return [(0.0, [-tail_a, iref_a, iref_v, sense_v, ref_v, 0.7, 0.7 - r1_drop, 0.7, 0.7 - copy_drop])]


def sweeps(folder, iref_a=247.58e-6, slope=0.0):
    """IREF against its drain as the bench's two sweeps write it, from 0.067 V up and down."""
    up = [(0.067 + 0.005 * step, [iref_a + slope * (0.005 * step + 0.067 - 0.0668)]) for step in range(47)]
    down = [(0.067 - 0.005 * step, [iref_a + slope * (0.067 - 0.005 * step - 0.0668)]) for step in range(14)]
    wrdata(Path(folder) / "iref_up.txt", up)
    wrdata(Path(folder) / "iref_down.txt", down)


# TAIL ERROR
# WORKED FROM THE FORMULA at the tt point of the bias bench: ratio 8, IREF 247.58 uA, so the
# programmed tail is 8 x 0.24758 = 1.98064 mA; 1.9811 / 1.98064 - 1 = +0.02322%.
def test_tail_error_against_the_formula(tmp_path):
    assert figures.tail_error(1.9811e-3, 247.58e-6, 8) * 100 == pytest.approx(0.02322, abs=2e-5)
    wrdata(tmp_path / "bias.txt", point())
    sweeps(tmp_path)
    found = figures.bias(tmp_path, 27.0, INCLUDE)
    assert found["tail_error_pct"] == pytest.approx(0.02322, abs=2e-5)
    assert found["tail_current_ma"] == pytest.approx(1.9811) and found["iref_ua"] == pytest.approx(247.58)
    assert found["sense_mv"] == pytest.approx(24.81) and found["ref_mv"] == pytest.approx(24.89)


@pytest.mark.parametrize("share", [0.049, 0.051, -0.049, -0.051], ids=["4.9_high", "5.1_high", "4.9_low", "5.1_low"])
def test_tail_error_either_side_of_5_in_both_signs(share, tmp_path):
    iref = 250e-6
    wrdata(tmp_path / "bias.txt", point(tail_a=8 * iref * (1 + share), iref_a=iref))
    sweeps(tmp_path, iref)
    found = figures.bias(tmp_path, 27.0, INCLUDE)
    assert found["tail_error_pct"] == pytest.approx(abs(share) * 100, rel=1e-9)
    assert found["tail_error_signed_pct"] == pytest.approx(share * 100, rel=1e-9)
    # a factor of 2 in the ratio lands far from the case, and Rs and Rref swapped is refused
    assert figures.tail_error(8 * iref * (1 + share), iref, 4) > 0.8
    with pytest.raises(figures.FigureError, match="Rref over Rs"):
        figures.tail_error(8 * iref * (1 + share), iref, 1 / 8)


@pytest.mark.parametrize("rows,words", [
    (point(iref_a=0.0), "no reference current"),
    (point(tail_a=0.0), "the divider is off"),
    (point(r1_drop=1e-6), "the macro's bandgap is not in its working state"),
    (point(copy_drop=1e-6), "the second bandgap is not in its working state"),
    (point(sense_v=0.02489 * 0.899), "does not hold it"),
    (point(sense_v=0.02489 * 1.101), "does not hold it"),
    (point(ref_v=0.0), "no reference current reaches Rref"),
    (point() * 2, "2 rows"),
], ids=["no_iref", "no_tail", "macro_bandgap_off", "second_bandgap_off", "sense_low", "sense_high", "no_ref",
        "two_points"])
def test_bias_refused(rows, words, tmp_path):
    wrdata(tmp_path / "bias.txt", rows)
    sweeps(tmp_path, rows[0][1][1])
    with pytest.raises(figures.FigureError, match=words):
        figures.bias(tmp_path, 27.0, INCLUDE)


def test_bias_refuses_missing_and_garbled_input(tmp_path):
    with pytest.raises(figures.FigureError, match="can't be read"):
        figures.bias(tmp_path, 27.0, INCLUDE)
    (tmp_path / "bias.txt").write_text(" 0 -1e-3 0 2e-4 0 0.4\n")
    with pytest.raises(figures.FigureError, match="where 18 were expected"):
        figures.bias(tmp_path, 27.0, INCLUDE)
    wrdata(tmp_path / "bias.txt", point())
    with pytest.raises(figures.FigureError, match="iref_up.txt: can't be read"):
        figures.bias(tmp_path, 27.0, INCLUDE)
    sweeps(tmp_path)
    (tmp_path / "other.inc").write_text(".param ratio=8\n")
    with pytest.raises(figures.FigureError, match="no mirror_ratio"):
        figures.bias(tmp_path, 27.0, tmp_path / "other.inc")
    with pytest.raises(figures.FigureError, match="must be the larger"):
        figures.tail_error(2e-3, 250e-6, 0)


# IREF AT THE TAIL NODE
# WORKED FROM THE FORMULA: 10 uA/V of slope about 0.0668 V: IREF = 247.58 uA at 0.0668 V; at
# 0.25 V, 247.58 + 10 x 0.1832 = 249.412 uA; at 0.012 V, 247.58 - 10 x 0.0548 = 247.032 uA.
def test_iref_interpolated_at_the_iref_node(tmp_path):
    sweeps(tmp_path, slope=10e-6)
    up = figures.table(tmp_path / "iref_up.txt", 1)
    down = figures.table(tmp_path / "iref_down.txt", 1)
    as_read = [[(volts, values[0]) for volts, values in part] for part in (up, down)]
    assert figures.iref_at(as_read, 0.0668) == pytest.approx(247.58e-6, rel=1e-9)
    assert figures.iref_at(as_read, 0.25) == pytest.approx(249.412e-6, rel=1e-9)
    assert figures.iref_at(as_read, 0.012) == pytest.approx(247.032e-6, rel=1e-9)
    # the same from the other sweep's order
    assert figures.iref_at(as_read[::-1], 0.25) == pytest.approx(249.412e-6, rel=1e-9)


# WORKED FROM THE FORMULA: REF at 25.00 mV; the loop holds within 10%, so 22.5 and 27.5 mV are the edges
@pytest.mark.parametrize("sense,inside", [(0.02251, True), (0.02249, False), (0.02749, True), (0.02751, False)])
def test_hold_either_side_of_its_bound(sense, inside, tmp_path):
    assert figures.held(sense, 0.025) == pytest.approx(sense / 0.025 - 1)
    wrdata(tmp_path / "bias.txt", point(sense_v=sense, ref_v=0.025))
    sweeps(tmp_path)
    if inside:
        assert figures.bias(tmp_path, 27.0, INCLUDE)["sense_mv"] == pytest.approx(sense * 1e3)
    else:
        with pytest.raises(figures.FigureError, match="does not hold it"):
            figures.bias(tmp_path, 27.0, INCLUDE)


@pytest.mark.parametrize("volts", [-0.0001, 0.3001], ids=["below", "above"])
def test_iref_outside_the_sweep_refused(volts, tmp_path):
    sweeps(tmp_path)
    as_read = [[(v, values[0]) for v, values in figures.table(tmp_path / name, 1)]
               for name in ("iref_up.txt", "iref_down.txt")]
    with pytest.raises(figures.FigureError, match="outside IREF's sweep"):
        figures.iref_at(as_read, volts)


# VCC AFTER VDDA
def ramp(peak_at, end=80e-6, peak=2.4e-3, settled=2.0e-3):
    """VCC's current (negative into the source, as ngspice gives it) every 1 us, with one peak."""
    rows = []
    for step in range(int(round(end / 1e-6)) + 1):
        time = step * 1e-6
        current = 0.0 if time < 60e-6 else settled
        if abs(time - peak_at) < 1e-9:
            current = peak
        rows.append((time, [-current, 0.6]))
    return rows


@pytest.mark.parametrize("peak_at", [61e-6, 75e-6], ids=["peak_first", "peak_late"])
def test_vcc_peak_and_settled_in_both_orders(peak_at, tmp_path):
    wrdata(tmp_path / "vcc.txt", ramp(peak_at))
    found = figures.vcc_late(tmp_path, TIMES)
    assert found["vcc_peak_ma"] == pytest.approx(2.4) and found["vcc_settled_ma"] == pytest.approx(2.0)


def test_vcc_before_the_step_is_not_read(tmp_path):
    rows = ramp(70e-6)
    rows[10] = (10e-6, [-9e-3, 0.6])
    wrdata(tmp_path / "vcc.txt", rows)
    assert figures.vcc_late(tmp_path, TIMES)["vcc_peak_ma"] == pytest.approx(2.4)


def test_vcc_refused(tmp_path):
    with pytest.raises(figures.FigureError, match="can't be read"):
        figures.vcc_late(tmp_path, TIMES)
    wrdata(tmp_path / "vcc.txt", ramp(70e-6, end=70e-6))
    with pytest.raises(figures.FigureError, match="the run stops at 70.000 us"):
        figures.vcc_late(tmp_path, TIMES)
    (tmp_path / "vcc.txt").write_text(" 0 -1e-3 0\n")
    with pytest.raises(figures.FigureError, match="where 4 were expected"):
        figures.vcc_late(tmp_path, TIMES)
    wrdata(tmp_path / "vcc.txt", ramp(70e-6))
    with pytest.raises(figures.FigureError, match="no vcc_step_s, vcc_end_s"):
        figures.vcc_late(tmp_path, INCLUDE)


# THE SCRIPT
def post(folder, mode, temp="27"):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    env.pop("SIGNOFF_TEMP", None)
    if temp is not None:
        env["SIGNOFF_TEMP"] = temp
    return subprocess.run([sys.executable, str(SCRIPT), mode], cwd=ROOT, env=env, capture_output=True, text=True)


@pytest.mark.parametrize("mode,temp,words", [
    ("other", "27", "usage"),
    ("bias", None, "SIGNOFF_TEMP"),
    ("bias", "warm", "not a temperature"),
    ("vcc_late", "27", "can't be read"),
], ids=["mode", "no_temp", "bad_temp", "no_table"])
def test_script_refused(mode, temp, words, tmp_path):
    result = post(tmp_path, mode, temp)
    assert result.returncode == 1 and words in result.stderr and "=" not in result.stdout
