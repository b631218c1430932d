import math

import numpy as np

LOCK_DBC = -40.0            # every line but fin/ratio and its harmonics this far below fin/ratio
POINTS_PER_PERIOD = 64


class SpectrumError(ValueError):
    pass


class Silent(SpectrumError):
    """The waveform does not oscillate."""


def _checked(time, value, start, stop):
    time = np.abs(np.asarray(time, dtype=float))   # ngspice marks forced steps with a negative time
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 2:
        raise SpectrumError("time and value must be two 1-d arrays of the same length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise SpectrumError("the waveform holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise SpectrumError("time is not increasing")
    if start < time[0] or stop > time[-1] * (1 + 1e-9) or stop <= start:
        raise SpectrumError(f"the window {start:.4g} to {stop:.4g} s is not inside the run "
                            f"({time[0]:.4g} to {time[-1]:.4g} s)")
    return time, value


def window(stop, fout, length):
    """Start of the longest window ending at stop that holds a whole number of periods of
    fout and is no longer than length; and that number."""
    periods = math.floor(length * fout + 1e-9)
    if periods < 1:
        raise SpectrumError(f"a {length:.3g} s window holds no period at {fout:.4g} Hz")
    return stop - periods / fout, periods


def sideband_dbc(time, value, fin, ratio, stop, length):
    """The largest line of value other than fin/ratio and its harmonics, against fin/ratio,
    in dB, over a window ending at stop of a whole number of output periods."""
    if not (fin > 0 and ratio >= 1):
        raise SpectrumError("fin must be positive and the ratio at least 1")
    fout = fin / ratio
    start, periods = window(stop, fout, length)
    time, value = _checked(time, value, start, stop)
    count = periods * POINTS_PER_PERIOD
    grid = start + np.arange(count) * (stop - start) / count
    spectrum = np.abs(np.fft.rfft(np.interp(grid, time, value)))
    bins = np.arange(len(spectrum))
    carrier = spectrum[periods]
    if carrier <= 0:
        raise SpectrumError("the output holds no line at fin/ratio")
    others = spectrum[(bins % periods != 0)]
    return 20 * math.log10(max(others.max(), 1e-30 * carrier) / carrier)


def locked(dbc):
    return dbc <= LOCK_DBC


def line(time, value, frequency, stop, length):
    """Amplitude of value's line at frequency over a whole number of its periods ending at stop."""
    start, periods = window(stop, frequency, length)
    time, value = _checked(time, value, start, stop)
    count = periods * POINTS_PER_PERIOD
    grid = start + np.arange(count) * (stop - start) / count
    return 2 * abs(np.fft.rfft(np.interp(grid, time, value))[periods]) / count


def frequency(time, value, start, stop):
    """Mean frequency from the rising zero crossings of value (about its mean) between start and stop."""
    time, value = _checked(time, value, start, stop)
    inside = (time >= start) & (time <= stop)
    t = time[inside]
    v = value[inside] - value[inside].mean()
    rising = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    if len(rising) < 3:
        raise Silent(f"fewer than three rising crossings between {start:.4g} and {stop:.4g} s: "
                            "no oscillation")
    crossings = t[rising] - v[rising] * (t[rising + 1] - t[rising]) / (v[rising + 1] - v[rising])
    return (len(crossings) - 1) / (crossings[-1] - crossings[0])


def peak_to_peak(time, value, start, stop):
    time, value = _checked(time, value, start, stop)
    inside = value[(time >= start) & (time <= stop)]
    return float(inside.max() - inside.min())
