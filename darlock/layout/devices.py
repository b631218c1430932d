from dataclasses import dataclass

from darlock.layout.draw import Rect, snap


def um(value):
    return f"{snap(value):g}"


# Magic's generator takes the width of one finger
def mos_parameters(spec):
    return {"w": um(spec.finger_um), "l": um(spec.l_um), "nf": str(spec.ng)}


def resistor_parameters(plate):
    return {"w": um(plate.w_um), "l": um(plate.l_um)}


def mim_parameters(plate):
    return {"w": um(plate.w_um), "l": um(plate.l_um)}


# MOS
SOURCE_BUS = (0.6, 1.1)     # above the top of the device, Metal1
DRAIN_BUS = (1.45, 2.25)    # Metal2


@dataclass
class Mos:
    placed: object
    gate: Rect          # Metal1 strap over the gate contacts, below the device
    gate_poly: Rect
    source: Rect        # Metal1 bus above the device
    drain: Rect         # Metal2 bus above the source bus
    active: Rect


def mos(canvas, x, y, spec, row_top=None, mirror=False):
    """An sg13_lv_nmos from Magic, gates strapped below, sources and drains bussed above.

    The buses sit above row_top where it is given, so that devices of a row with unequal
    fingers have their buses in line. mirror=True flips the device left to right about x,
    so that it spans x - width to x."""
    placed = canvas.place("nmos", mos_parameters(spec), x, y, rotation=180 if mirror else 0, mirror=mirror)
    active = _largest(placed.shapes("Activ"))
    bottom = active.y0
    top = active.y1 if row_top is None else max(active.y1, row_top)
    metal1 = placed.shapes("Metal1")
    strips = sorted((rect for rect in metal1 if rect.height > rect.width and rect.y1 > bottom),
                    key=lambda rect: rect.x0)
    straps = [rect for rect in metal1 if rect.width > rect.height and rect.y1 < bottom]
    fingers = placed.shapes("GatPoly", merged=True)  # a short gate has a wider head at its contact
    drains = [rect for rect in placed.shapes("Metal2") if rect.height > rect.width]
    if len(strips) != spec.ng + 1 or len(fingers) != spec.ng or len(straps) != 1:
        raise RuntimeError(f"Magic's nmos gave {len(strips)} strips, {len(fingers)} gates and "
                           f"{len(straps)} gate straps for ng={spec.ng}")
    drains = sorted(drains, key=lambda rect: rect.x0)
    # Magic starts with a drain at its left and puts Via1 and Metal2 on the drains only
    last = len(strips) - 1
    drain_numbers = [number for number in range(len(strips))
                     if (last - number if mirror else number) % 2 == 0]
    if len(drains) != len(drain_numbers) or any(abs(drain.cx - strips[number].cx) > 0.01
                                                for drain, number in zip(drains, drain_numbers)):
        raise RuntimeError(f"Magic's nmos gave {len(drains)} drain strips, not on every other "
                           f"strip from its left, for ng={spec.ng}")
    sources = [strip for number, strip in enumerate(strips) if number not in drain_numbers]
    gate = straps[0]
    poly = Rect(min(f.x0 for f in fingers), min(f.y0 for f in fingers),
                max(f.x1 for f in fingers), max(f.y1 for f in fingers))

    # SOURCES AND DRAINS
    source_bus = Rect(strips[0].x0, top + SOURCE_BUS[0], strips[-1].x1, top + SOURCE_BUS[1])
    drain_bus = Rect(drains[0].cx - 0.2, top + DRAIN_BUS[0], drains[-1].cx + 0.2, top + DRAIN_BUS[1])
    canvas.rect("Metal1", source_bus)
    canvas.rect("Metal2", drain_bus)
    for strip in sources:
        canvas.rect("Metal1", strip.x0, strip.y1 - 0.01, strip.x1, source_bus.y0 + 0.01)
    for strip in drains:
        canvas.rect("Metal2", strip.x0, strip.y1 - 0.01, strip.x1, drain_bus.y1)
    return Mos(placed, gate, poly, source_bus, drain_bus, active)


def _largest(rects):
    return max(rects, key=lambda rect: rect.width * rect.height)


# NPN

@dataclass
class Npn:
    placed: object
    collector: Rect     # Metal1
    base: Rect          # Metal1
    emitter: Rect       # Metal2
    outline: Rect


def npn(canvas, x, y, nx, mirror=False):
    """npn13G2 from the kit's PCell; mirror=True flips it about its emitter line."""
    placed = canvas.place("npn13G2", {"Nx": nx}, x, y, rotation=0, mirror=mirror)
    bars = sorted((rect for rect in placed.shapes("Metal1") if rect.width > rect.height),
                  key=lambda rect: rect.cy)
    emitter = _largest(placed.shapes("Metal2"))
    low, high = bars[0], bars[-1]
    # the PCell's collector bar is the upper one, 0.44 um tall, and the base bar the lower, 0.24 um
    collector, base = (low, high) if mirror else (high, low)
    return Npn(placed, collector, base, emitter, placed.bbox())


# MIM

@dataclass
class Mim:
    placed: object
    mim: Rect
    top: Rect           # TopMetal1
    bottom: Rect        # Metal5


def mim(canvas, x, y, plate):
    placed = canvas.place("cmim", mim_parameters(plate), x, y)
    return Mim(placed, placed.shapes("MIM")[0], placed.shapes("TopMetal1")[0], placed.shapes("Metal5")[0])


# RESISTORS

@dataclass
class Resistor:
    placed: object
    ends: list          # Metal1 contact pads, low end first
    body: Rect


def rhigh(canvas, x, y, plate, rotation=0):
    placed = canvas.place("rhigh", resistor_parameters(plate), x, y, rotation=rotation)
    return Resistor(placed, placed.shapes("Metal1"), placed.bbox())


def rppd(canvas, x, y, plate, rotation=0):
    placed = canvas.place("rppd", resistor_parameters(plate), x, y, rotation=rotation)
    return Resistor(placed, placed.shapes("Metal1"), placed.bbox())


# SUBSTRATE TIES

def ptap_ring(canvas, outer, width=0.62):
    """A p+ substrate ring with contacts and Metal1, inside outer."""
    inner = outer.grown(-width)
    sides = [Rect(outer.x0, outer.y0, outer.x1, inner.y0), Rect(outer.x0, inner.y1, outer.x1, outer.y1),
             Rect(outer.x0, inner.y0, inner.x0, inner.y1), Rect(inner.x1, inner.y0, outer.x1, inner.y1)]
    for side in sides:
        canvas.rect("Activ", side)
        canvas.rect("Metal1", side)
        canvas.rect("pSD", side.grown(0.1))
    _cut_ring(canvas, outer.grown(-0.12), inner.grown(0.12))
    return sides


def _cut_ring(canvas, outer, inner):
    canvas.cuts("Cont", Rect(outer.x0, outer.y0, outer.x1, inner.y0))
    canvas.cuts("Cont", Rect(outer.x0, inner.y1, outer.x1, outer.y1))
    canvas.cuts("Cont", Rect(outer.x0, inner.y0 + 0.3, inner.x0, inner.y1 - 0.3))
    canvas.cuts("Cont", Rect(inner.x1, inner.y0 + 0.3, outer.x1, inner.y1 - 0.3))
