"""Figures of the bandgap's benches that ngspice leaves as tables: the post script of the tc
and startup benches. signoff runs it from the project's root after each run of the deck, with
the run's folder in SIGNOFF_DIR; it prints "name = number" for signoff to judge.

    python3 benches/bgr_figures.py tc        tc.txt -> vref_tc_ppm
    python3 benches/bgr_figures.py startup   op.txt, startup.txt -> settle_error_pct

Standard library only, darlock/conditions.py and darlock/wrdata.py included: signoff calls the system python3.
Anything missing, empty, short or unreadable exits non-zero with the reason and prints no figure.
"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from darlock import conditions, wrdata  # noqa: E402

BOLTZMANN_OVER_Q = 8.617333e-5  # V/K


class FigureError(RuntimeError):
    pass


def table(path, columns):
    """Rows of a wrdata file: scale, value pairs, COLUMNS values a row (ngspice writes each
    vector with its own scale)."""
    rows = wrdata.rows(path, 2 * columns, FigureError)
    if not rows:
        raise FigureError(f"{path}: no rows")
    return [(fields[0], [fields[2 * index + 1] for index in range(columns)]) for fields in rows]


def box_ppm(temperature, vref):
    """Box temperature coefficient in ppm/C: (max - min) / (mean x span of temperature)."""
    if len(temperature) < 2 or len(temperature) != len(vref):
        raise FigureError("a box TC needs two or more points, one VREF for each temperature")
    span = max(temperature) - min(temperature)
    mean = sum(vref) / len(vref)
    if not span > 0 or not mean > 0:
        raise FigureError(f"a box TC needs a temperature span and a positive mean VREF (span {span:g} C, mean {mean:g} V)")
    return (max(vref) - min(vref)) / (mean * span) * 1e6


def settle_error_pct(final, operating):
    """Magnitude of VREF's error at the end of the ramp against the operating point, in %."""
    if not operating > 0:
        raise FigureError(f"the operating point's VREF is {operating:g} V, not positive")
    return abs(final / operating - 1) * 100


def working(r1_drop, temp_c):
    """True if the operating point has current in the HBTs: the drop across R1 is dVbe, at least
    VT ln 8 when they conduct and microvolts in the state with the HBTs off (R9). One VT, about
    half of VT ln 8, lies between the two at every temperature."""
    thermal = BOLTZMANN_OVER_Q * (temp_c + 273.15)
    return r1_drop > thermal


def tc(folder):
    rows = table(Path(folder) / "tc.txt", 1)
    return {"vref_tc_ppm": box_ppm([row[0] for row in rows], [row[1][0] for row in rows])}


def startup(folder, temp_c):
    folder = Path(folder)
    point = table(folder / "op.txt", 3)
    if len(point) != 1:
        raise FigureError(f"{folder / 'op.txt'}: {len(point)} rows where one operating point was expected")
    operating, nb, nb1 = point[0][1]
    if not working(nb - nb1, temp_c):
        raise FigureError(f"the operating point is not the working state: {(nb - nb1) * 1e3:.3f} mV across R1 "
                          f"at {temp_c:g} C (VREF {operating:.4f} V)")
    try:
        observe = conditions.read(conditions.BGR, ("observe_s",))["observe_s"]
    except conditions.ConditionError as error:
        raise FigureError(str(error)) from None
    ramp = table(folder / "startup.txt", 1)
    end, (final,) = ramp[-1]
    if end < observe * (1 - 1e-6):
        raise FigureError(f"{folder / 'startup.txt'}: the ramp stops at {end * 1e6:.3f} us, before {observe * 1e6:g} us")
    return {"settle_error_pct": settle_error_pct(final, operating)}


def main(argv, environ):
    if len(argv) != 1 or argv[0] not in ("tc", "startup"):
        raise FigureError("usage: bgr_figures.py tc|startup")
    folder = environ.get("SIGNOFF_DIR")
    if not folder:
        raise FigureError("SIGNOFF_DIR is not set")
    if argv[0] == "tc":
        return tc(folder)
    temp = environ.get("SIGNOFF_TEMP")
    try:
        temp_c = float(temp)
    except (TypeError, ValueError):
        raise FigureError(f"SIGNOFF_TEMP is {temp!r}, not a temperature") from None
    return startup(folder, temp_c)


if __name__ == "__main__":
    try:
        figures = main(sys.argv[1:], os.environ)
    except FigureError as error:
        print(f"bgr_figures: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
