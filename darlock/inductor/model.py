import math
from dataclasses import dataclass

import numpy as np

from darlock import kit
from darlock.inductor import formulas, partial, stack, trace
from darlock.inductor.geometry import Geometry
from darlock.inductor.trace import InductorError

FREQUENCY = 12e9            # Hz, the divider's output
# The installed kit carries no substrate data (its openems folder is empty), so the substrate
# branches rest on these two assumptions; doc/inductor.md shows what they move.
SUBSTRATE_OHM_CM = 50.0
SUBSTRATE_DEPTH_UM = 20.0


@dataclass(frozen=True)
class Model:
    geometry: Geometry
    frequency: float
    inductance: dict        # a, b, tap, and the pairs ab, a_tap, b_tap; H
    resistance: dict        # a, b, tap at the frequency; ohm
    resistance_dc: dict
    area: dict              # (group, layer) -> um2 of trace
    length: dict            # group -> um
    cuts: dict              # group -> [TopVia2 cuts at each change of layer]
    overlap_um2: float
    stack: stack.Stack
    substrate_ohm_cm: float
    substrate_depth_um: float

    @property
    def l_diff(self):
        inductance = self.inductance
        return inductance["a"] + inductance["b"] + 2 * inductance["ab"]

    @property
    def l_half(self):
        return (self.inductance["a"] + self.inductance["b"]) / 2

    @property
    def k(self):
        inductance = self.inductance
        return float(formulas.coupling(inductance["a"], inductance["b"], inductance["ab"]))

    @property
    def mohan(self):
        g = self.geometry
        return float(formulas.mohan(g.turns, g.d_um * 1e-6, g.d_out_um * 1e-6))


# LIMITS OF THE PCELL
def _pcell():
    library = kit.load_pcells()
    declaration = library.layout().pcell_declaration("inductor3")
    if declaration is None:
        raise InductorError("the kit's SG13_dev library has no inductor3 PCell")
    return {parameter.name: parameter.default for parameter in declaration.get_parameters()}


def _micron(text):
    return float(str(text).rstrip("u"))


def pcell_estimate():
    """The PCell's own inductance estimate at its default geometry, in H."""
    text = str(_pcell()["lEstim"])
    if not text.endswith("pH"):
        raise InductorError(f"the PCell's inductance estimate {text!r} is not in pH")
    return float(text[:-2]) * 1e-12


def default_geometry():
    defaults = _pcell()
    return Geometry(_micron(defaults["w"]), _micron(defaults["s"]), _micron(defaults["d"]), int(defaults["nr_r"]))


def check(geometry):
    """Refuse a geometry that the PCell would not draw as asked, or draws with idle metal."""
    for name in ("w_um", "s_um", "d_um", "turns"):
        value = getattr(geometry, name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise InductorError(f"inductor {name}: {value!r} is not a number")
    if geometry.turns != int(geometry.turns):
        raise InductorError(f"inductor turns: {geometry.turns} is not a whole number")
    defaults = _pcell()
    from sg13g2_pycell_lib.ihp.utility_functions import SG13_GRID, inductor_minD

    least_turns = int(defaults["minNr_t"])
    if geometry.turns < least_turns:
        raise InductorError(f"inductor3 with {geometry.turns} turns: the PCell draws {least_turns} or more")
    if geometry.turns % 2:
        raise InductorError(f"inductor3 with {geometry.turns} turns: at an odd turn count the PCell "
                            "leaves the outermost turn open, so only even counts are modelled")
    for name, least in (("w_um", _micron(defaults["Wmin"])), ("s_um", _micron(defaults["Smin"]))):
        if getattr(geometry, name) < least - 1e-9:
            raise InductorError(f"inductor {name[0]} {getattr(geometry, name):g} um is below the PCell's "
                                f"least {least:g} um")
    for name, step in (("w_um", 2 * SG13_GRID), ("s_um", SG13_GRID), ("d_um", 2 * SG13_GRID)):
        value = getattr(geometry, name)
        if abs(value / step - round(value / step)) > 1e-6:
            raise InductorError(f"inductor {name[0]} {value:g} um is off the drawing grid: w and d go in "
                                f"steps of {2 * SG13_GRID:g} um, s in steps of {SG13_GRID:g} um")
    least_d = inductor_minD(geometry.w_um, geometry.s_um, geometry.turns, 0.01)
    if geometry.d_um < least_d - 1e-9:
        raise InductorError(f"inductor d {geometry.d_um:g} um is below the PCell's least {least_d:g} um "
                            f"for w {geometry.w_um:g} um, s {geometry.s_um:g} um and {geometry.turns} turns "
                            "(the PCell would draw its least d instead)")


def draw(geometry):
    import klayout.db as db

    check(geometry)
    layout = db.Layout()
    layout.dbu = trace.DBU
    cell = layout.create_cell("inductor3", "SG13_dev", {
        "w": f"{geometry.w_um:.3f}u", "s": f"{geometry.s_um:.3f}u",
        "d": f"{geometry.d_um:.3f}u", "nr_r": int(geometry.turns)})
    return trace.drawing_of(layout, cell)


# MODEL
def build(geometry, frequency=FREQUENCY, substrate_ohm_cm=SUBSTRATE_OHM_CM,
          substrate_depth_um=SUBSTRATE_DEPTH_UM, drawing=None):
    if drawing is None:
        drawing = draw(geometry)
    path = trace.trace(drawing, geometry.w_um)
    layers = stack.read(kit.itf())
    return from_path(geometry, path, layers, frequency, substrate_ohm_cm, substrate_depth_um)


def from_path(geometry, path, layers, frequency=FREQUENCY, substrate_ohm_cm=SUBSTRATE_OHM_CM,
              substrate_depth_um=SUBSTRATE_DEPTH_UM):
    groups = {"a": path.a, "b": path.b, "tap": path.tap}
    bars = []
    owner = []
    for name, segments in groups.items():
        for segment in segments:
            metal = layers.metals[segment.layer]
            bars.append(partial.Bar(segment, metal.bottom_um + metal.thickness_um / 2, metal.thickness_um))
            owner.append(name)
    matrix = np.zeros((len(bars), len(bars)))
    for i, bar in enumerate(bars):
        matrix[i, i] = partial.self_inductance(bar)
        for j in range(i + 1, len(bars)):
            matrix[i, j] = matrix[j, i] = partial.mutual(bar, bars[j])
    owner = np.array(owner)

    def block(first, second):
        return float(matrix[np.ix_(owner == first, owner == second)].sum())

    inductance = {"a": block("a", "a"), "b": block("b", "b"), "tap": block("tap", "tap"),
                  "ab": block("a", "b"), "a_tap": block("a", "tap"), "b_tap": block("b", "tap")}
    coupling = np.array([[inductance["a"], inductance["ab"], inductance["a_tap"]],
                         [inductance["ab"], inductance["b"], inductance["b_tap"]],
                         [inductance["a_tap"], inductance["b_tap"], inductance["tap"]]])
    if np.any(np.linalg.eigvalsh(coupling) <= 0):
        raise InductorError("the partial inductances of the halves and the tap are not positive definite")

    length = {name: sum(segment.length for segment in segments) for name, segments in groups.items()}
    area = {}
    resistance = {}
    resistance_dc = {}
    w = geometry.w_um * 1e-6
    for name, segments in groups.items():
        ac = dc = 0.0
        for layer, metal in layers.metals.items():
            run = sum(segment.length for segment in segments if segment.layer == layer) * 1e-6
            area[(name, layer)] = run * 1e6 * geometry.w_um
            if run:
                ac += float(formulas.series_resistance(metal.resistivity, run, w, metal.thickness_um * 1e-6, frequency))
                dc += metal.sheet_ohm * run / w
        cuts = sum(layers.via_ohm / count for count in path.cuts[name])
        resistance[name] = ac + cuts
        resistance_dc[name] = dc + cuts
    return Model(geometry, frequency, inductance, resistance, resistance_dc, area, length,
                 path.cuts, path.overlap_um2, layers, substrate_ohm_cm, substrate_depth_um)
