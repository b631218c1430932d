import math
from pathlib import Path

import numpy as np
import pytest

from darlock import lock
from darlock.lock import Result
from darlock.size import SizeError, benches

CASES = Path(__file__).parent / "cases"
STOP = 35e-9
LENGTH = 10e-9


# DRIVE

def test_pin_peak_against_the_formula():
    # 0.2 V pp differential is 0.1 V peak across the pair of pins, 0.05 V peak on each in antiphase
    assert lock.pin_peak(0.2) == pytest.approx(0.05, rel=1e-12)


def test_injection_deck_amplitudes():
    from darlock import design as designs

    corner = benches.corners(["tt"])[0]
    job = lock.Transient("unused", designs.load("designs/ilfd2.yaml"), None, corner, 0.5, 13, 24e9, lock.pin_peak(0.2))
    deck = lock.deck(job)
    assert "VSP SP 0 dc 0 sin(0 0.05 2.4e+10)" in deck
    assert "VSN SN 0 dc 0 sin(0 -0.05 2.4e+10)" in deck
    assert "VCAL0 CAL0 0 1.2\nVCAL1 CAL1 0 0\nVCAL2 CAL2 0 1.2\nVCAL3 CAL3 0 1.2\n" in deck
    assert "XCORE OUT_P OUT_N INJ_P INJ_N TAIL SENSE VB CAL0 CAL1 CAL2 CAL3 0 ilfd2_core" in deck
    assert "\nXSENSE SENSE REF 0 sense\n" in deck and ".include sense.spice\n" in deck


# BISECTION

def test_bisection_halves_each_bracket_to_the_tolerance():
    calls = []

    def decide(middles):
        calls.append(dict(middles))
        return {key: value <= (0.3 if key == "a" else 0.8) for key, value in middles.items()}

    brackets, rounds = lock.bisect({"a": (0.0, 1.0), "b": (0.0, 1.0)}, decide, 1 / 64)
    assert rounds == 6 and len(calls) == 6 and all(len(call) == 2 for call in calls)
    for key, edge in (("a", 0.3), ("b", 0.8)):
        inside, outside = brackets[key]
        assert inside <= edge < outside and outside - inside == pytest.approx(1 / 64)


def test_bisection_leaves_a_closed_bracket_alone():
    def decide(middles):
        assert list(middles) == ["open"]
        return {"open": True}

    brackets, rounds = lock.bisect({"closed": (1.0, 1.001), "open": (0.0, 0.004)}, decide, 0.001)
    assert brackets["closed"] == (1.0, 1.001) and rounds == 2


# EDGE SEARCH

def fake_transient(lower, upper):
    def transient(job):
        locked = lower <= job.fin <= upper
        return Result(12e9, 0.4, 2e-3, -60.0 if locked else 10.0, 0.015)
    return transient


@pytest.mark.parametrize("side, expected", [(-1, 0.03), (1, 0.025)])
def test_edge_search_finds_each_side(monkeypatch, side, expected):
    centre = 24.0e9
    monkeypatch.setattr(lock, "transient", fake_transient(centre * 0.97, centre * 1.025))
    edge = lock.edge(lock.Transient("unused", None, None, None, 0.5, 0, 24e9, 0.05), centre, side)
    assert edge.side == side
    assert edge.locked <= expected < edge.unlocked
    assert edge.unlocked - edge.locked == pytest.approx(0.12 / 256)
    assert edge.runs == 10


def test_edge_search_not_locked_at_the_centre_fails(monkeypatch):
    monkeypatch.setattr(lock, "transient", fake_transient(25e9, 26e9))
    corner = benches.corners(["tt"])[0]
    with pytest.raises(SizeError, match="not locked"):
        lock.edge(lock.Transient("unused", None, None, corner, 0.5, 0, 24e9, 0.05), 24e9, 1)


def test_edge_search_locked_at_its_reach(monkeypatch):
    monkeypatch.setattr(lock, "transient", fake_transient(1e9, 100e9))
    edge = lock.edge(lock.Transient("unused", None, None, None, 0.5, 0, 24e9, 0.05), 24e9, 1)
    assert math.isnan(edge.unlocked) and edge.offset == 0.12 and edge.runs == 2


# FIRST DECISION

def test_result_locked_at_the_threshold_and_just_past_it():
    assert Result(12e9, 0.4, 2e-3, -40.0, 0.015).locked
    assert not Result(12e9, 0.4, 2e-3, -39.99, 0.015).locked


# SECOND DECISION

def tone(frequency, points=200000, harmonic=0.01):
    time = np.linspace(0, STOP, points)
    return time, 0.2 * np.cos(2 * np.pi * frequency * time + 0.4) + harmonic * np.cos(4 * np.pi * frequency * time)


def test_phase_bounded_at_half_fin():
    assert lock.phase_locked(*tone(12e9), 24e9, 2, STOP, LENGTH)[0]


def test_phase_slips_off_half_fin():
    # 12.05 GHz against 12 GHz slips 2 pi every 20 ns: 2 pi x 50 MHz x (10 ns - 1/12 GHz) = 3.12 rad
    # between the first and the last period's phase in the 10 ns window, from the formula
    locked, span = lock.phase_locked(*tone(12.05e9), 24e9, 2, STOP, LENGTH)
    assert not locked
    assert span == pytest.approx(2 * np.pi * 0.05e9 * (LENGTH - 1 / 12e9), rel=0.05)


@pytest.mark.parametrize("share, expected", [(0.98, True), (1.02, False)])
def test_phase_just_inside_and_just_past_its_bound(share, expected):
    # a pure tone off fin/2 by df spans 2 pi df (periods - 1) / fout between the first and last
    # period's phase; df is set for share x PHASE_BOUND
    fout = 12e9
    _, periods = lock.spectrum.window(STOP, fout, LENGTH)
    offset = share * lock.PHASE_BOUND / (2 * np.pi * (periods - 1) / fout)
    locked, span = lock.phase_locked(*tone(fout + offset, harmonic=0.0), 2 * fout, 2, STOP, LENGTH)
    assert span == pytest.approx(share * lock.PHASE_BOUND, rel=0.005)
    assert locked is expected


def test_phase_on_simulated_waveforms():
    # written by tests/cases/lock/make_waveforms.py
    time, value = np.load(CASES / "lock" / "locked.npy")
    assert lock.phase_locked(time, value, 24e9, 2, STOP, LENGTH)[0]
    time, value = np.load(CASES / "lock" / "unlocked.npy")
    assert not lock.phase_locked(time, value, 27e9, 2, STOP, LENGTH)[0]


def test_phase_outside_the_run_fails():
    time, value = tone(12e9)
    with pytest.raises(SizeError, match="not inside the run"):
        lock.phase_locked(time[:1000], value[:1000], 24e9, 2, STOP, LENGTH)


def test_phase_of_a_waveform_with_nan_fails():
    time, value = tone(12e9)
    value[len(value) - 5000] = math.nan
    with pytest.raises(SizeError, match="not finite"):
        lock.phase_locked(time, value, 24e9, 2, STOP, LENGTH)


@pytest.mark.parametrize("silent", [True, False])
def test_phase_without_a_line_at_half_fin_fails(silent):
    # a flat output, and a tone at fin, whose periods each hold a whole number of its cycles
    time, value = tone(24e9, harmonic=0.0)
    with pytest.raises(SizeError, match="no line at fin/ratio"):
        lock.phase_locked(time, np.zeros_like(time) if silent else value, 24e9, 2, STOP, LENGTH)
