import math
from dataclasses import dataclass

from darlock.size import SizeError

BITS = 4
STEP_SHARE = 0.0085             # largest band step planned at any point, as a share of 2fo
RESIDUE = 0.005                 # every point needs a code this close to the calibration target
SPARE = 3                       # steps aimed for above the top point where the step allows
SPARE_CODES = 2                 # codes that must stay above the top point for the drawn top's wiring
FULL_RANGE_C = 165.0            # -40 to 125 C


# TANK FITS

@dataclass(frozen=True)
class Fit:
    """1/f^2 = a + b M over the nominal MIM capacitance M added on each side."""
    a: float
    b: float

    def capacitance(self, frequency):
        return (frequency ** -2 - self.a) / self.b

    def step_limit(self, frequency, share=STEP_SHARE):
        return 2 * share / (self.b * frequency ** 2)


def fit(points):
    (m0, f0), (m1, f1) = points
    b = (f1 ** -2 - f0 ** -2) / (m1 - m0)
    if not b > 0:
        raise SizeError("the free-running frequency does not fall as the tank capacitance grows")
    return Fit(f0 ** -2 - b * m0, b)


# PLACEMENT

@dataclass(frozen=True)
class Placement:
    step: float                 # capacitance each code adds, F on each side
    fixed: float                # nominal fixed MIM, F on each side
    shift: float                # what the off bits add beyond the starting band's, F
    spread: float               # between the least and the greatest need, F
    limit: float                # the largest step that keeps STEP_SHARE at every point, F
    top: str                    # the point of least need, which sets the top of the band
    bottom: str                 # the point of greatest need, which sets the bottom
    spare: float                # steps left above the top point for the wiring of the drawn top
    efficiency: float           # share of a bit's nominal MIM that switching it on adds

    def as_dict(self):
        return {"step_f": self.step, "fixed_f": self.fixed, "shift_f": self.shift, "spread_f": self.spread,
                "limit_f": self.limit, "top": self.top, "bottom": self.bottom, "spare_steps": self.spare,
                "efficiency": self.efficiency}


def place(fits, target, efficiency, starting_total, least, bits=BITS, share=STEP_SHARE):
    """Step and fixed capacitor of a binary band of BITS bits so that every point's need at
    target lies on a code. The point of greatest need sits on the last code, because the wiring
    of the drawn top only adds capacitance, and the steps left over stay at the top.

    fits maps each point's name to its Fit with the starting band off; starting_total is that
    band's nominal MIM on each side, and least the smallest MIM the layout draws. The step is
    the least bit's at its smallest plate, or larger where SPARE codes would not fit above the
    top point, and never above share of 2fo at any point."""
    if not fits:
        raise SizeError("the band needs at least one point")
    if not 0 < efficiency <= 1.2:
        raise SizeError(f"the band select adds {efficiency:.0%} of its capacitance when on: the switches do not work")
    need = {name: entry.capacitance(target) for name, entry in fits.items()}
    top = min(need, key=need.get)
    bottom = max(need, key=need.get)
    spread = need[bottom] - need[top]
    limit = min(entry.step_limit(target, share) for entry in fits.values())
    steps = 2 ** bits - 1
    if spread > steps * limit:
        reach = steps * share
        asked = spread / limit * share
        raise SizeError(f"no band of {bits} bits covers the points: {top} and {bottom} lie {asked:.2%} of 2fo "
                        f"apart, and {steps} steps of at most {share:.2%} reach {reach:.2%}")
    smallest = efficiency * least
    if smallest > limit:
        raise SizeError(f"the least bit's smallest plate adds {smallest * 1e15:.2f} fF, a step of "
                        f"{smallest / limit * share:.2%} of 2fo, over the {share:.2%} allowed")
    step = min(max(smallest, spread / (steps - SPARE)), limit)
    # the off bits add (1 - efficiency) of their nominal MIM, so a larger band lowers 2fo at code 0
    shift = (1 - efficiency) * (steps * step / efficiency - starting_total)
    fixed = need[bottom] - steps * step - shift
    return Placement(step, fixed, shift, spread, limit, top, bottom, steps - spread / step, efficiency)


def nearest(frequencies, target):
    """The code whose frequency is nearest target."""
    return min(range(len(frequencies)), key=lambda code: abs(frequencies[code] - target))


def residue(frequencies, target):
    """Signed offset of the nearest code from target, as a share of target."""
    return frequencies[nearest(frequencies, target)] / target - 1


def largest_step(frequencies, target, reach=2):
    """The largest step between adjacent codes within reach of the code nearest target, as a
    share of the higher frequency. Temperature moves a calibrated part by one or two codes, so
    these are the steps that bound its residue."""
    code = nearest(frequencies, target)
    low, high = max(0, code - reach), min(len(frequencies) - 1, code + reach)
    if high == low:
        raise SizeError("a band of one code has no step")
    return max(abs(frequencies[index] - frequencies[index + 1]) / max(frequencies[index], frequencies[index + 1])
               for index in range(low, high))


def misses(residues, bar=RESIDUE):
    """The points whose figure lies further than bar from nil."""
    return {name: value for name, value in residues.items() if abs(value) > bar}


# CALIBRATION TARGET

@dataclass(frozen=True)
class Window:
    below: float                # half-range below 2f_free, share
    above: float                # half-range above


def worst(windows):
    """The narrowest half-range on each side over the windows given."""
    windows = list(windows)
    if not windows:
        raise SizeError("no lock window to take the worst of")
    return Window(min(window.below for window in windows), min(window.above for window in windows))


@dataclass(frozen=True)
class Target:
    frequency: float            # free-running 2fo that the calibration aims at, Hz
    low: float                  # lowest target that keeps the highest input after heating, Hz
    high: float                 # highest target that keeps the lowest input after cooling, Hz

    @property
    def holds(self):
        return self.low <= self.high


def target(window, residue_bar, heat, cool, lowest, highest):
    """The calibration target that keeps every input from lowest to highest locked after a
    calibration anywhere within residue_bar of it and a drift of 2fo by -heat (the part warms)
    or +cool (the part cools). Where no target does, the middle of the two bounds."""
    low = highest / ((1 - residue_bar) * (1 - heat) * (1 + window.above))
    high = lowest / ((1 + residue_bar) * (1 + cool) * (1 - window.below))
    return Target(math.sqrt(low * high), low, high)


def allowance(frequency, window, residue_bar, heat_rate, cool_rate, lowest, highest):
    """Largest warming and cooling after a calibration to frequency, in C, that keep every
    input locked with the residue at its worst. The rates are 2fo's drift per C at a fixed
    code, as shares. A negative figure means the input range is lost without any change."""
    down = 1 - highest / (frequency * (1 - residue_bar) * (1 + window.above))
    up = lowest / (frequency * (1 + residue_bar) * (1 - window.below)) - 1
    if not (heat_rate > 0 and cool_rate > 0):
        raise SizeError(f"the drift rates {heat_rate:g} and {cool_rate:g} /C must be positive: 2fo must fall as the part warms")
    return down / heat_rate, up / cool_rate
