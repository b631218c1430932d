"""Figures of the macro's bias benches: the post script of the bias and vcc_late benches.
signoff runs it from the project's root after each run of the deck, with the run's folder in
SIGNOFF_DIR; it prints "name = number" for signoff to judge.

    python3 benches/bias_figures.py bias       bias.txt, iref_up.txt, iref_down.txt -> tail_error_pct,
                                               tail_current_ma, iref_ua, sense_mv, ref_mv
    python3 benches/bias_figures.py vcc_late   vcc.txt -> vcc_peak_ma, vcc_settled_ma

Standard library only, darlock/conditions.py and darlock/wrdata.py included: signoff calls the
system python3. Anything missing, empty, short or unreadable exits non-zero with the reason and
prints no figure.
"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from darlock import conditions, wrdata  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
BENCH_INCLUDE = ROOT / "build" / "spice" / "ilfd2_bench.inc"
BOLTZMANN_OVER_Q = 8.617333e-5  # V/K
SETTLED_S = 2e-6                # VCC's current is averaged over the run's last this long
HELD = 0.1                      # the sense voltage against REF's, at most, for a loop that holds


class FigureError(RuntimeError):
    pass


def table(path, columns):
    """Rows of a wrdata file: the scale and COLUMNS values a row (ngspice writes each vector
    with its own scale)."""
    rows = wrdata.rows(path, 2 * columns, FigureError)
    if not rows:
        raise FigureError(f"{path}: no rows")
    return [(fields[0], [fields[2 * index + 1] for index in range(columns)]) for fields in rows]


def tail_error(tail_a, iref_a, ratio):
    """The quiescent tail current against its programmed value, ratio x IREF, as a fraction:
    positive when the tail runs high."""
    if not ratio > 1:
        raise FigureError(f"the mirror ratio (Rref over Rs) is {ratio:g}; the reference resistor must be the larger")
    if not iref_a > 0:
        raise FigureError(f"IREF is {iref_a * 1e6:.4g} uA: the bandgap delivers no reference current")
    if not tail_a > 0:
        raise FigureError(f"the tail carries {tail_a * 1e3:.4g} mA: the divider is off")
    return tail_a / (ratio * iref_a) - 1


def held(sense_v, ref_v):
    """The bias loop's hold: the sense voltage on Rs against REF's on Rref, as a fraction."""
    if not ref_v > 0:
        raise FigureError(f"REF sits at {ref_v * 1e3:.4g} mV: no reference current reaches Rref")
    return sense_v / ref_v - 1


def iref_at(sweeps, drain_v):
    """IREF at drain_v, interpolated linearly in the sweeps of its drain, [(volts, amps)]."""
    points = sorted({round(volts, 9): amps for sweep in sweeps for volts, amps in sweep}.items())
    if len(points) < 2 or not points[0][0] <= drain_v <= points[-1][0]:
        span = f"{points[0][0]:g} to {points[-1][0]:g} V" if points else "nothing"
        raise FigureError(f"the IREF node's {drain_v:.4f} V lies outside IREF's sweep ({span})")
    for (low_v, low_a), (high_v, high_a) in zip(points, points[1:]):
        if low_v <= drain_v <= high_v:
            return low_a + (high_a - low_a) * (drain_v - low_v) / (high_v - low_v)
    raise FigureError(f"no sweep interval holds {drain_v:.4f} V")


def working(r1_drop, temp_c):
    """True if a bandgap's operating point has current in its HBTs (R9): the drop across R1 is
    dVbe when they conduct and microvolts when they are off, and one VT lies between."""
    return r1_drop > BOLTZMANN_OVER_Q * (temp_c + 273.15)


def bias(folder, temp_c, include=BENCH_INCLUDE):
    try:
        ratio = conditions.read(include, ("mirror_ratio",))["mirror_ratio"]
    except conditions.ConditionError as error:
        raise FigureError(str(error)) from None
    rows = table(Path(folder) / "bias.txt", 9)
    if len(rows) != 1:
        raise FigureError(f"{Path(folder) / 'bias.txt'}: {len(rows)} rows where one operating point was expected")
    vcc, _, iref_v, sense_v, ref_v, nb, nb1, nb_copy, nb1_copy = rows[0][1]
    for name, drop in (("the macro's", nb - nb1), ("the second", nb_copy - nb1_copy)):
        if not working(drop, temp_c):
            raise FigureError(f"{name} bandgap is not in its working state: {drop * 1e3:.3f} mV across R1")
    if abs(held(sense_v, ref_v)) > HELD:
        raise FigureError(f"the sense voltage is {sense_v * 1e3:.3f} mV against REF's {ref_v * 1e3:.3f} mV: "
                          "the bias loop does not hold it")
    sweeps = [[(volts, values[0]) for volts, values in table(Path(folder) / name, 1)]
              for name in ("iref_up.txt", "iref_down.txt")]
    iref = iref_at(sweeps, iref_v)
    error = tail_error(-vcc, iref, ratio)
    return {"tail_error_pct": abs(error) * 100, "tail_error_signed_pct": error * 100,
            "tail_current_ma": -vcc * 1e3, "iref_ua": iref * 1e6, "sense_mv": sense_v * 1e3, "ref_mv": ref_v * 1e3}


def vcc_late(folder, path=conditions.BIAS):
    try:
        values = conditions.read(path, ("vcc_step_s", "vcc_end_s"))
    except conditions.ConditionError as error:
        raise FigureError(str(error)) from None
    rows = table(Path(folder) / "vcc.txt", 2)
    end = rows[-1][0]
    if end < values["vcc_end_s"] * (1 - 1e-6):
        raise FigureError(f"{Path(folder) / 'vcc.txt'}: the run stops at {end * 1e6:.3f} us, "
                          f"before {values['vcc_end_s'] * 1e6:g} us")
    after = [(time, -current) for time, (current, _) in rows if time >= values["vcc_step_s"]]
    settled = [current for time, current in after if time >= end - SETTLED_S]
    if len(settled) < 2:
        raise FigureError(f"{Path(folder) / 'vcc.txt'}: too few points after the step")
    return {"vcc_peak_ma": max(current for _, current in after) * 1e3,
            "vcc_settled_ma": sum(settled) / len(settled) * 1e3}


def main(argv, environ):
    if len(argv) != 1 or argv[0] not in ("bias", "vcc_late"):
        raise FigureError("usage: bias_figures.py bias|vcc_late")
    folder = environ.get("SIGNOFF_DIR")
    if not folder:
        raise FigureError("SIGNOFF_DIR is not set")
    if argv[0] == "vcc_late":
        return vcc_late(folder)
    temp = environ.get("SIGNOFF_TEMP")
    try:
        temp_c = float(temp)
    except (TypeError, ValueError):
        raise FigureError(f"SIGNOFF_TEMP is {temp!r}, not a temperature") from None
    return bias(folder, temp_c)


if __name__ == "__main__":
    try:
        figures = main(sys.argv[1:], os.environ)
    except FigureError as error:
        print(f"bias_figures: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
