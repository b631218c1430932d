import cmath
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from darlock import loop, spice

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "loop"
GRID = np.logspace(1, 9, 1601)           # 200 points a decade, 10 Hz to 1 GHz


def two_poles(dc, first, second, frequency=GRID):
    return dc / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def exact(dc, first, second):
    """The unity crossing and margin of two_poles by bisection on |T| = 1."""
    low, high = 1.0, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(complex(two_poles(dc, first, second, middle))) > 1:
            low = middle
        else:
            high = middle
    return 180 - math.degrees(math.atan(low / first) + math.atan(low / second)), low


# PHASE MARGIN
def test_margin_of_two_poles_against_the_formula():
    # T0 = 1000, poles at 1 kHz and 1 MHz: x sqrt(1 + x^2) = 1 at x = f / 1 MHz = 0.786, so the
    # crossing is at 786 kHz and the margin 180 - atan(786) - atan(0.786) = 180 - 89.93 - 38.17 = 51.9 deg
    margin, crossover = loop.margin(GRID, two_poles(1000, 1e3, 1e6))
    expected, at = exact(1000, 1e3, 1e6)
    assert expected == pytest.approx(51.9, abs=0.05)
    assert at == pytest.approx(786e3, rel=1e-3)
    assert margin == pytest.approx(expected, abs=0.05)
    assert crossover == pytest.approx(at, rel=2e-3)


@pytest.mark.parametrize("dc,over", [(1393, True), (1457, False)], ids=["just_over_45", "just_under_45"])
def test_margin_just_either_side_of_45(dc, over):
    # poles at 1 kHz and 1 MHz: T0 = 1000 x sqrt(1 + x^2) crosses at x = 0.99 for 1393 (45.35 deg)
    # and at x = 1.02 for 1457 (44.50 deg)
    margin, _ = loop.margin(GRID, two_poles(dc, 1e3, 1e6))
    expected, _ = exact(dc, 1e3, 1e6)
    assert margin == pytest.approx(expected, abs=0.05)
    assert abs(expected - 45) < 0.6
    assert (margin >= loop.LEAST_MARGIN_DEG) == over


def test_margin_never_crossing_fails():
    with pytest.raises(loop.LoopError, match="never exceeds unity"):
        loop.margin(GRID, two_poles(0.9, 1e3, 1e6))
    # a loop still above unity at the end of the sweep
    with pytest.raises(loop.LoopError, match="no unity crossing"):
        loop.margin(GRID[:400], two_poles(1e6, 1e3, 1e9, GRID[:400]))


def test_margin_refuses_positive_feedback():
    with pytest.raises(loop.LoopError, match="positive feedback"):
        loop.margin(GRID, -two_poles(1000, 1e3, 1e6))


def crossings(first_phase, second_phase):
    """|T| 10 -> 0.1 -> 10 -> 0.1 over four decades after a real start at 10 Hz, the phase given
    at each crossing."""
    frequency = np.array([1e1, 1e2, 1e3, 1e4, 1e5, 1e6])
    magnitude = np.array([10.0, 10.0, 0.1, 10.0, 0.1, 0.01])
    phase = np.array([0.0, first_phase, first_phase, second_phase, second_phase, second_phase])
    return frequency, magnitude * np.exp(1j * np.radians(phase))


def test_margin_least_of_two_crossings_in_both_orders():
    # three crossings, at 316 Hz, 3.16 kHz and 31.6 kHz, with margins 60, 45 and 30 deg, or 30,
    # 45 and 60: the least is taken, wherever it falls
    frequency, gain = crossings(-120.0, -150.0)
    margin, at = loop.margin(frequency, gain)
    assert margin == pytest.approx(30.0) and at == pytest.approx(math.sqrt(1e4 * 1e5), rel=1e-6)
    frequency, gain = crossings(-150.0, -120.0)
    margin, at = loop.margin(frequency, gain)
    assert margin == pytest.approx(30.0) and at == pytest.approx(math.sqrt(1e2 * 1e3), rel=1e-6)


@pytest.mark.parametrize("frequency,gain", [
    ([1.0, 2.0], [10, 0.1]),
    ([1.0, 2.0, 3.0], [10, float("nan"), 0.1]),
    ([1.0, 3.0, 2.0], [10, 1, 0.1]),
    ([0.0, 1.0, 2.0], [10, 1, 0.1]),
    ([1.0, 2.0, 3.0], [10, 0.1]),
], ids=["two_points", "nan", "falling_frequency", "zero_frequency", "unequal"])
def test_margin_refuses_bad_input(frequency, gain):
    with pytest.raises(loop.LoopError):
        loop.margin(frequency, np.asarray(gain, dtype=complex))


# DOUBLE INJECTION
def test_double_injection_against_the_formula():
    # Tv = Ti = T: (T^2 - 1) / (2 T + 2) = (T - 1) / 2 ... only where both ratios are the loop
    # gain itself, which happens for an ideal source into an infinite load; here Tv = 9, Ti = 99
    # (load ten times the source's impedance): T = (891 - 1) / (9 + 99 + 2) = 8.0909
    assert complex(loop.double_injection(9.0, 99.0)) == pytest.approx(890 / 110)
    assert complex(loop.double_injection(99.0, 9.0)) == pytest.approx(890 / 110)


def known(frequency):
    s = 2j * math.pi * np.asarray(frequency)
    z_a = 1 / (1 / 50e3 + s * 5e-12)
    z_b = 1 / (1 / 100e3 + s * 20e-12 + 1 / (10e3 + z_a))
    return 1e-3 * z_b * z_a / (10e3 + z_a)


def test_double_injection_against_a_circuit_of_known_loop_gain(tmp_path):
    text = (CASES / "known.cir").read_text()
    cut = loop.split(text, "known", "b")
    deck = cut.replace(".end\n", "") + ".control\n" + loop.analysis(["b"], "x1", "dec 20 10 1g") + ".endc\n.end\n"
    spice.batch(deck, tmp_path, "known")
    frequency, gain = loop.loop_gain(tmp_path, "b")
    assert complex(known(10.0)) == pytest.approx(31.25, rel=1e-3)
    assert np.allclose(gain, known(frequency), rtol=1e-4, atol=1e-9)
    margin, crossover = loop.margin(frequency, gain)
    dense = np.logspace(1, 9, 8001)
    assert margin == pytest.approx(loop.margin(dense, known(dense))[0], abs=0.2)
    # a factor of 2 in gm moves the crossing well past the interpolation's error
    assert not np.allclose(gain, 2 * known(frequency), rtol=0.1)


# TABLES
def write(path, rows):
    path.write_text("".join(" ".join(f"{value:.6e}" for value in row) + "\n" for row in rows))
    return path


def test_table_missing_fails(tmp_path):
    with pytest.raises(loop.LoopError, match="can't be read"):
        loop.loop_gain(tmp_path, "pg")


@pytest.mark.parametrize("text,words", [
    ("1 2 3 4 5 6\n2 2 3 4 5 6\nthree 2 3 4 5 6\n", "not a row of numbers"),
    ("1 2 3 4 5 6\n2 2 3 4 5\n3 2 3 4 5 6\n", "were expected"),
    ("1 2 3 4 5 6\n2 2 3 4 5 nan\n3 2 3 4 5 6\n", "were expected"),
    ("1 2 3 4 5 6\n", "too few"),
    ("1 2 3 1 5 6\n2 2 3 4 5 6\n3 2 3 4 5 6\n", "different frequencies"),
], ids=["word", "short_row", "nan", "one_row", "frequencies"])
def test_table_garbled_fails(tmp_path, text, words):
    (tmp_path / "loop_pg_v.txt").write_text(text)
    write(tmp_path / "loop_pg_i.txt", [(f, 0.5, 0.0) for f in (1, 2, 3)])
    with pytest.raises(loop.LoopError, match=words):
        loop.loop_gain(tmp_path, "pg")


def test_table_sweeps_differ_fails(tmp_path):
    write(tmp_path / "loop_pg_v.txt", [(f, 1, 0, f, -5, 0) for f in (1, 2, 3)])
    write(tmp_path / "loop_pg_i.txt", [(f, 0.5, 0.0) for f in (1, 2, 4)])
    with pytest.raises(loop.LoopError, match="different sweeps"):
        loop.loop_gain(tmp_path, "pg")


# THE CUT
CELL = """* cell
.subckt amp VDD OUT VSS
XM1 pg pg VDD VDD sg13_lv_pmos w=1u l=1u
XM2 OUT pg VDD VDD sg13_lv_pmos w=1u
+ l=1u
XMd n1 in VSS VSS sg13_lv_nmos w=1u l=1u
XC1 n1 VDD cap_cmim w=10u l=10u
XR1 n1 OUT VSS rppd w=1u l=10u b=0
XQ1 VSS n2 VSS VSS npn13G2 Nx=1
Xsub n3 VSS other
.ends amp
"""


def test_split_line_by_line():
    cut = loop.split(CELL, "amp", "n1")
    lines = cut.splitlines()
    assert "XMd n1_drive in VSS VSS sg13_lv_nmos w=1u l=1u" in lines
    assert "XC1 n1_drive VDD cap_cmim w=10u l=10u" in lines
    assert "XR1 n1 OUT VSS rppd w=1u l=10u b=0" in lines
    assert lines.index("Vloop_n1 n1 n1_drive dc 0 ac 0") < lines.index(".ends amp")
    assert "Iloop_n1 0 n1 dc 0 ac 0" in lines
    # the continued line is joined, its values kept
    assert "XM2 OUT pg VDD VDD sg13_lv_pmos w=1u l=1u" in lines


@pytest.mark.parametrize("net,words", [
    ("OUT", "is a port"),
    ("nothere", "has no net nothere"),
    ("pg", "other than a MOS drain or gate"),
    ("n2", "can't be put on either side"),
    ("n3", "no kit device"),
], ids=["port", "missing", "diode", "hbt", "subcircuit"])
def test_split_refused(net, words):
    with pytest.raises(loop.LoopError, match=words):
        loop.split(CELL, "amp", net)


def test_split_refuses_rc_pieces_and_missing_cell():
    with pytest.raises(loop.LoopError, match="RC pieces"):
        loop.split(CELL.replace("XC1 n1 VDD", "XC1 n1__2 VDD"), "amp", "n1")
    with pytest.raises(loop.LoopError, match="no subcircuit"):
        loop.split(CELL, "bgr", "n1")
    with pytest.raises(loop.LoopError, match="no .ends"):
        loop.split(CELL.replace(".ends amp\n", ""), "amp", "n1")


def test_split_refuses_a_side_missing():
    only_gates = ".subckt amp VDD VSS\nXM1 VSS g VDD VDD sg13_lv_pmos w=1u l=1u\n.ends amp\n"
    with pytest.raises(loop.LoopError, match="no drain or capacitor"):
        loop.split(only_gates, "amp", "g")


# THE BENCH
def test_bench_deck_line_by_line():
    sys.path.insert(0, str(ROOT))
    from benches import loop as bench_loop
    fixture = "* fixture\nVDDA VDDA 0 dc {vdd}\nX1 VDDA VREF IREF 0 bgr\n.end\n"
    netlist = (".subckt bgr VDDA VREF IREF VSS\nXMn2 pg na t1 VSS sg13_lv_nmos w=1u l=1u\n"
               "XMPA na pg VDDA VDDA sg13_lv_pmos w=1u l=1u\nXMt cg nbias VSS VSS sg13_lv_nmos w=1u l=1u\n"
               "XMc3 VREF cg d3 d3 sg13_lv_pmos w=1u l=1u\n.ends bgr\n")
    deck = bench_loop.deck("/run/header.spice", netlist, fixture, ["pg", "cg"])
    lines = deck.splitlines()
    assert lines[0] == "* fixture" and lines[1] == ".include /run/header.spice"
    assert "XMn2 pg_drive na t1 VSS sg13_lv_nmos w=1u l=1u" in lines and "Vloop_cg cg cg_drive dc 0 ac 0" in lines
    assert lines.index(".control") > lines.index("X1 VDDA VREF IREF 0 bgr") and lines[-1] == ".end"
    assert deck.count("alter v.x1.vloop_pg acmag=1") == 1 and deck.count(".end\n") == 1
    with pytest.raises(bench_loop.BenchError, match="no instance X1"):
        bench_loop.deck("/run/header.spice", netlist, fixture.replace("X1 ", "X2 "), ["pg"])


def bench(tmp_path, env):
    return subprocess.run([sys.executable, "-m", "benches.loop", "benches/loop_bgr.sp", "pg", "cg"], cwd=ROOT,
                          env={**{key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")},
                               **env}, capture_output=True, text=True, timeout=120)


def test_bench_without_signoff_fails(tmp_path):
    result = bench(tmp_path, {})
    assert result.returncode == 1 and "SIGNOFF_DIR" in result.stderr and "margin_deg" not in result.stdout


def test_bench_with_missing_netlist_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    result = bench(tmp_path, {"SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_HEADER": str(header),
                              "SIGNOFF_NETLIST": str(tmp_path / "cells.spice")})
    assert result.returncode == 1 and "can't be read" in result.stderr and "margin_deg" not in result.stdout


# A PORT OF A CELL INSIDE
def test_split_at_a_port_keeps_the_outside_on_the_load_side():
    text = (CASES / "known_port.cir").read_text()
    with pytest.raises(loop.LoopError, match="is a port"):
        loop.split(text, "drv", "b")
    lines = loop.split(text, "drv", "b", port=True).splitlines()
    assert "G1 b_drive vss a vss 1m" in lines and "Cb b_drive vss 20p" in lines
    assert lines.index("Vloop_b b b_drive dc 0 ac 0") < lines.index(".ends drv")
    assert "RL b vss 100k" in lines and "xd b a vss drv" in lines


def test_analysis_reads_a_port_by_its_outer_net():
    text = loop.analysis(["b"], "x1.xd", outer={"b": "x1.b"})
    assert "wrdata loop_b_v.txt v(x1.b) v(x1.xd.b_drive)" in text
    assert "alter v.x1.xd.vloop_b acmag=1" in text and "i(v.x1.xd.vloop_b)" in text


def test_port_cut_against_the_circuit_of_known_loop_gain(tmp_path):
    text = (CASES / "known_port.cir").read_text()
    cut = loop.split(text, "drv", "b", port=True)
    deck = (cut.replace(".end\n", "") + ".control\n" + loop.analysis(["b"], "x1.xd", "dec 20 10 1g", {"b": "x1.b"})
            + ".endc\n.end\n")
    spice.batch(deck, tmp_path, "known")
    frequency, gain = loop.loop_gain(tmp_path, "b")
    assert np.allclose(gain, known(frequency), rtol=1e-4, atol=1e-9)


def test_bench_deck_cuts_a_port_of_a_cell_inside():
    sys.path.insert(0, str(ROOT))
    from benches import loop as bench_loop
    fixture = "* fixture\nVCC VCC 0 {vdd}\nX1 VCC 0 top\n.end\n"
    netlist = (".subckt bias VDD IREF VB VSS\nXMref IREF VB VSS VSS sg13_lv_nmos w=1u l=1u\n"
               "XMn3 VB n1 VSS VSS sg13_lv_nmos w=1u l=1u\nXCc VB VSS cap_cmim w=10u l=10u\n.ends bias\n"
               ".subckt top VCC VSS\nxbias VCC IREF gate VSS bias\nXR gate g2 VSS rhigh w=1u l=10u b=0\n.ends top\n")
    deck = bench_loop.deck("/run/header.spice", netlist, fixture, ["xbias.VB"])
    lines = deck.splitlines()
    assert "XMn3 VB_drive n1 VSS VSS sg13_lv_nmos w=1u l=1u" in lines and "XCc VB_drive VSS cap_cmim w=10u l=10u" in lines
    assert "XMref IREF VB VSS VSS sg13_lv_nmos w=1u l=1u" in lines
    assert "wrdata loop_VB_v.txt v(x1.gate) v(x1.xbias.VB_drive)" in lines
    for nets, words in ((["xnone.VB"], "no instance xnone"), (["xbias.VX"], "no port VX")):
        with pytest.raises(bench_loop.BenchError, match=words):
            bench_loop.deck("/run/header.spice", netlist, fixture, nets)
    with pytest.raises(bench_loop.BenchError, match="does not define"):
        bench_loop.deck("/run/header.spice", netlist.replace(".subckt bias", ".subckt other"), fixture, ["xbias.VB"])
    with pytest.raises(bench_loop.BenchError, match="3 nets where bias has 4"):
        bench_loop.deck("/run/header.spice", netlist.replace("xbias VCC IREF gate VSS", "xbias VCC gate VSS"),
                        fixture, ["xbias.VB"])
