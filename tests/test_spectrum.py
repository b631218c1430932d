import math
from pathlib import Path

import numpy as np
import pytest

from darlock import spectrum
from darlock.spectrum import SpectrumError

CASES = Path(__file__).parent / "cases" / "lock"
FIN = 24e9
STOP = 35e-9
LENGTH = 10e-9


def tone(*lines, points=40000):
    """A waveform over the run of a lock bench: (frequency, amplitude in dB against 1) pairs."""
    time = np.linspace(0, STOP, points)
    value = sum(10 ** (db / 20) * np.cos(2 * np.pi * frequency * time + 0.3) for frequency, db in lines)
    return time, value


# LOCK DETECTOR

def test_harmonics_only_is_locked():
    time, value = tone((12e9, 0), (24e9, -10), (36e9, -20))
    dbc = spectrum.sideband_dbc(time, value, FIN, 2, STOP, LENGTH)
    assert dbc < -60
    assert spectrum.locked(dbc)


@pytest.mark.parametrize("spur_db, locked", [(-39.9, False), (-40.1, True)])
def test_line_just_past_the_limit(spur_db, locked):
    time, value = tone((12e9, 0), (12.5e9, spur_db), points=200000)
    dbc = spectrum.sideband_dbc(time, value, FIN, 2, STOP, LENGTH)
    assert dbc == pytest.approx(spur_db, abs=0.05)
    assert spectrum.locked(dbc) is locked


@pytest.mark.parametrize("first, second", [(-30, -50), (-50, -30)])
def test_largest_other_line_counts(first, second):
    time, value = tone((12e9, 0), (11.5e9, first), (13.5e9, second), points=200000)
    assert spectrum.sideband_dbc(time, value, FIN, 2, STOP, LENGTH) == pytest.approx(-30, abs=0.05)


def test_free_running_away_from_half_fin_is_not_locked():
    time, value = tone((12.3e9, 0))
    assert not spectrum.locked(spectrum.sideband_dbc(time, value, FIN, 2, STOP, LENGTH))


def test_window_holds_whole_output_periods():
    start, periods = spectrum.window(STOP, 11.75e9, LENGTH)
    assert periods == 117
    assert (STOP - start) * 11.75e9 == pytest.approx(117)


def test_simulated_waveforms():
    # written by tests/cases/lock/make_waveforms.py from transient runs of the core
    for name, expected in (("locked", True), ("unlocked", False)):
        time, value = np.load(CASES / f"{name}.npy")
        fin = 24e9 if expected else 27e9
        dbc = spectrum.sideband_dbc(time, value, fin, 2, STOP, LENGTH)
        assert spectrum.locked(dbc) is expected, (name, dbc)


@pytest.mark.parametrize("case", ["nan", "lengths", "outside", "backwards", "empty"])
def test_garbled_waveform_fails(case):
    time, value = tone((12e9, 0))
    if case == "nan":
        value[100] = math.nan
    elif case == "lengths":
        value = value[:-1]
    elif case == "outside":
        time = time[time < 30e-9]
        value = value[:len(time)]
    elif case == "backwards":
        time = time[::-1].copy()
    elif case == "empty":
        time, value = np.array([]), np.array([])
    with pytest.raises(SpectrumError):
        spectrum.sideband_dbc(time, value, FIN, 2, STOP, LENGTH)


def test_no_line_at_half_fin_fails():
    time = np.linspace(0, STOP, 1000)
    with pytest.raises(SpectrumError, match="no line"):
        spectrum.sideband_dbc(time, np.zeros_like(time), FIN, 2, STOP, LENGTH)


# FREQUENCY, LINE AND SWING

def test_frequency_of_a_tone():
    time, value = tone((12.0712e9, 0), points=400000)
    assert spectrum.frequency(time, value, 25e-9, STOP) == pytest.approx(12.0712e9, rel=1e-5)


def test_frequency_without_oscillation_fails():
    time = np.linspace(0, STOP, 1000)
    with pytest.raises(SpectrumError, match="no oscillation"):
        spectrum.frequency(time, 1e-3 * time, 25e-9, STOP)


def test_line_amplitude():
    time, value = tone((24e9, -20), (12e9, 0), points=400000)
    assert spectrum.line(time, value, 24e9, STOP, LENGTH) == pytest.approx(0.1, rel=1e-3)


def test_peak_to_peak():
    time, value = tone((12e9, 0), points=400000)
    assert spectrum.peak_to_peak(time, value, 25e-9, STOP) == pytest.approx(2.0, rel=1e-3)
