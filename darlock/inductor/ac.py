import re
import shutil
import tempfile
from dataclasses import dataclass
from pathlib import Path

from darlock import spice as ngspice
from darlock import tools
from darlock.inductor import spice
from darlock.inductor.trace import InductorError

LOW = 1e9           # Hz, where the oxide and substrate branches are negligible
NAMES = ("l_diff_low", "l_cm_low", "l_diff", "q_diff", "resonance")
RESULT = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)")


@dataclass(frozen=True)
class Check:
    l_diff_low: float   # H at 1 GHz
    l_cm_low: float     # H, the halves in common mode, measured to the tap point
    l_diff: float       # H at the model's frequency
    q_diff: float
    resonance: float    # Hz, where the differential reactance falls through zero
    k: float            # from the two low-frequency inductances, with the tap's coupling taken out


def deck(model, include):
    g = model.geometry
    return tools.templates().get_template("inductor3_ac.cir.j2").render(
        geometry=g.text(), model=include, w=f"{g.w_um}u", s=f"{g.s_um}u", d=f"{g.d_um}u", turns=g.turns,
        start="1e8", stop="1e12", low=f"{LOW:g}", frequency=f"{model.frequency:g}")


def parse(text, model):
    """Read ngspice's measurements; a measurement that failed or is missing is an error."""
    found = {}
    for line in text.splitlines():
        if "failed" in line and line.strip().startswith("meas"):
            raise InductorError(f"ngspice: {line.strip()}")
        match = RESULT.match(line)
        if match and match.group(1).lower() in NAMES:
            found[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in NAMES if name not in found]
    if missing:
        raise InductorError(f"ngspice printed no {', '.join(missing)} for the inductor check")
    inductance = model.inductance
    # the tap's coupling to each half adds (M_a_tap - M_b_tap) / 2 to the common-mode figure
    halves = found["l_cm_low"] - (inductance["a_tap"] - inductance["b_tap"]) / 2
    k = (found["l_diff_low"] - 4 * halves) / (found["l_diff_low"] + 4 * halves)
    return Check(k=k, **found)


def run(model, folder=None, timeout_s=120):
    """AC run of the model's subcircuit in its own folder, on one thread."""
    own = folder is None
    folder = Path(tempfile.mkdtemp(prefix="inductor_ac_") if own else folder)
    try:
        spice.write(model, folder / "inductor3.spice", "darlock inductor --ac")
        text = ngspice.batch(deck(model, "inductor3.spice"), folder, "check", timeout_s)
        return parse(text, model)
    except ngspice.SpiceError as error:
        raise InductorError(str(error)) from None
    finally:
        if own:
            shutil.rmtree(folder, ignore_errors=True)
