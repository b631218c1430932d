import gzip
from dataclasses import dataclass, field
from math import floor, log10
from pathlib import Path

import klayout.db as db

from darlock import kit


class ShieldError(RuntimeError):
    pass


# CONNECTIVITY
CONDUCTORS = kit.METALS + kit.VIAS + ["Vmim", "MIM"]
DEVICES = ["MIM", "GatPoly"]
GDS_HEADER = b"\x00\x06\x00\x02"


def _neighbours():
    pairs = []
    for below, via, above in zip(kit.METALS, kit.VIAS, kit.METALS[1:]):
        pairs += [(below, via), (via, above)]
    pairs += [("TopMetal1", "Vmim"), ("Vmim", "MIM")]
    neighbours = {name: [] for name in CONDUCTORS}
    for first, second in pairs:
        neighbours[first].append(second)
        neighbours[second].append(first)
    return neighbours


NEIGHBOURS = _neighbours()


# REPORT
@dataclass(frozen=True)
class Gap:
    net: str
    layer: str
    kind: str
    start: tuple
    end: tuple
    length: int


@dataclass
class NetResult:
    name: str
    gaps: list = field(default_factory=list)
    far_plates: int = 0
    grounded_plates: int = 0
    wire: bool = False


@dataclass
class Report:
    nets: list
    limit: int
    dbu: float

    @property
    def gaps(self):
        return [gap for net in self.nets for gap in net.gaps]

    @property
    def failures(self):
        return sorted((gap for gap in self.gaps if gap.length > self.limit), key=lambda gap: -gap.length)

    @property
    def passed(self):
        return bool(self.nets) and not self.failures

    @property
    def worst_gap_um(self):
        return max((gap.length for gap in self.gaps), default=0) * self.dbu

    def um(self, value):
        digits = max(3, -floor(log10(self.dbu)))
        return f"{value * self.dbu:.{digits}f}"

    def place(self, point):
        return f"({self.um(point[0])}, {self.um(point[1])})"

    def text(self):
        lines = []
        for net in self.nets:
            worst = max(net.gaps, key=lambda gap: gap.length, default=None)
            line = f"{net.name}: worst gap {self.um(worst.length if worst else 0)} um"
            if worst:
                line += f" ({worst.layer} {worst.kind})"
            elif not net.wire:
                line += " (no wire outside the keep-out)"
            if net.far_plates:
                line += f", {net.far_plates} far plate{'s' if net.far_plates > 1 else ''}"
            if net.grounded_plates:
                line += f", {net.grounded_plates} plate{'s' if net.grounded_plates > 1 else ''} on ground not checked"
            lines.append(line)
        for gap in self.failures:
            lines.append(f"  {gap.net} {gap.layer} {gap.kind} {self.place(gap.start)} to {self.place(gap.end)}: "
                         f"{self.um(gap.length)} um > {self.um(self.limit)} um")
        lines.append(f"shield: {'PASS' if self.passed else 'FAIL'}")
        return "\n".join(lines)


# READING
def _read(gds):
    path = Path(gds)
    if not path.exists():
        raise ShieldError(f"{path}: no such file")
    if not path.is_file():
        raise ShieldError(f"{path} is not a file")
    try:
        with open(path, "rb") as stream:
            head = stream.read(4)
        if head[:2] == b"\x1f\x8b":
            with gzip.open(path, "rb") as stream:
                head = stream.read(4)
    except (OSError, EOFError) as error:
        raise ShieldError(f"{path} cannot be read: {error}") from None
    if head != GDS_HEADER:
        raise ShieldError(f"{path} is not a GDS file (it does not start with a GDS header record)")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ShieldError(f"{path} is not a readable GDS: {error}") from None
    return layout


def _top(layout, path, cell):
    if cell is not None:
        found = layout.cell(cell)
        if found is None:
            names = ", ".join(top.name for top in layout.top_cells()) or "none"
            raise ShieldError(f"{path} has no cell {cell} (top cells: {names})")
        return found
    tops = layout.top_cells()
    if not tops:
        raise ShieldError(f"{path} holds no cell")
    if len(tops) > 1:
        names = ", ".join(top.name for top in tops)
        raise ShieldError(f"{path} has {len(tops)} top cells ({names}); name the one to check")
    return tops[0]


def _region(layout, top, name):
    index = layout.find_layer(*kit.LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def _labels(layout, top):
    labels = {}
    for metal, (layer, datatype) in kit.LABELS.items():
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        for shape in top.shapes(index).each(db.Shapes.STexts):
            text = shape.text
            labels.setdefault(text.string, []).append((metal, db.Point(text.x, text.y)))
    return labels


# NETS
def _flood(conductors, seed):
    net = {name: seed.get(name, db.Region()) for name in CONDUCTORS}
    count = sum(region.count() for region in net.values())
    while True:
        for name in CONDUCTORS:
            touching = net[name].dup()
            for other in NEIGHBOURS[name]:
                touching += net[other]
            net[name] = conductors[name].interacting(touching)
        grown = sum(region.count() for region in net.values())
        if grown == count:
            return net
        count = grown


def _labelled(name, labels, conductors, top, dbu, role="net"):
    places = labels.get(name)
    if not places:
        raise ShieldError(f"{role} label {name} not found on any metal label layer (datatype 25) of cell {top.name}")

    seed = {}
    for metal, point in places:
        texts = db.Texts()
        texts.insert(db.Text(name, point.x, point.y))
        hit = conductors[metal].interacting(texts)
        if not hit.is_empty():
            seed[metal] = seed.get(metal, db.Region()) + hit
    if not seed:
        metal, point = places[0]
        raise ShieldError(f"{role} {name} has no metal: its label at ({point.x * dbu:.3f}, {point.y * dbu:.3f}) "
                          f"on {metal} lies over no {metal} shape")
    return _flood(conductors, seed)


def _shares(first, second):
    return any(not (first[name] & second[name]).is_empty() for name in kit.METALS + ["MIM"])


def _far_seeds(conductors, net):
    seeds = []
    bottoms = conductors["Metal5"].overlapping(net["MIM"]).not_interacting(net["Metal5"])
    tops = conductors["MIM"].overlapping(net["Metal5"]).not_interacting(net["MIM"])
    seeds += [{"Metal5": db.Region(polygon)} for polygon in bottoms.each()]
    seeds += [{"MIM": db.Region(polygon)} for polygon in tops.each()]
    return seeds


def _injection(name, labels, conductors, ground, top, dbu):
    net = _labelled(name, labels, conductors, top, dbu)
    if _shares(net, ground):
        raise ShieldError(f"net {name} is shorted to the ground net")

    result = NetResult(name)
    group = {layer: region.dup() for layer, region in net.items()}
    for seed in _far_seeds(conductors, net):
        layer, region = next(iter(seed.items()))
        if not (region & group[layer]).is_empty():
            continue
        far = _flood(conductors, seed)
        if _shares(far, ground):
            result.grounded_plates += 1
            continue
        result.far_plates += 1
        for layer in CONDUCTORS:
            group[layer] = group[layer] | far[layer]
    return result, group


# GEOMETRY
class _Index:
    """A region held in a box tree, so that clipping to a small box does not walk the whole layer."""

    def __init__(self, region):
        self.shapes = db.Shapes()
        self.shapes.insert(region)

    def clip(self, box):
        found = db.Region()
        for shape in self.shapes.each_overlapping(box):
            found.insert(shape.polygon)
        return found & db.Region(box)


def _keepout(layout, top, margin):
    devices = db.Region()
    for name in DEVICES:
        devices += _region(layout, top, name)
    # transistor diffusion only: a substrate tie is no terminal, and a wire may run over it
    devices += _region(layout, top, "Activ").interacting(_region(layout, top, "GatPoly"))
    keepout = devices.merged().sized(margin) if margin else devices.merged()

    # Use the bounding box of a slanted device shape, so that the wire cut by it stays Manhattan.
    square = keepout.rectilinear()
    for polygon in keepout.non_rectilinear().each():
        square.insert(polygon.bbox())
    return square.merged()


def _spans(polygons, axis, low, high):
    """Merged intervals of the polygons projected onto the axis (0 for x, 1 for y), clipped to low..high."""
    intervals = []
    for polygon in polygons.each():
        box = polygon.bbox()
        start, end = (box.left, box.right) if axis == 0 else (box.bottom, box.top)
        start, end = max(start, low), min(end, high)
        if end > start:
            intervals.append((start, end))
    merged = []
    for start, end in sorted(intervals):
        if merged and start <= merged[-1][1]:
            merged[-1] = (merged[-1][0], max(merged[-1][1], end))
        else:
            merged.append((start, end))
    return merged


def _holes(covered, low, high):
    holes = []
    position = low
    for start, end in covered:
        if start > position:
            holes.append((position, start))
        position = max(position, end)
    if high > position:
        holes.append((position, high))
    return holes


def _point(axis, along, across):
    return (along, across) if axis == 0 else (across, along)


def _piece_gaps(box, net, metal, unshielded, covered, reach):
    """Gaps of one rectangle of a wire, under it and beside its long sides.

    A gap through the corner of an L-bend is measured in each arm separately, so it can pass
    although its length along the bend is over the limit.
    """
    gaps = []
    axes = [axis for axis, length in ((0, box.width()), (1, box.height()))
            if length == max(box.width(), box.height())]

    # under
    open_under = unshielded.clip(box)
    if not open_under.is_empty():
        best, best_axis = [], axes[0]
        for axis in axes:
            low, high = (box.left, box.right) if axis == 0 else (box.bottom, box.top)
            spans = _spans(open_under, axis, low, high)
            if max((end - start for start, end in spans), default=0) > max((end - start for start, end in best), default=0):
                best, best_axis = spans, axis
        middle = box.center().y if best_axis == 0 else box.center().x
        for start, end in best:
            gaps.append(Gap(net, metal, "under", _point(best_axis, start, middle), _point(best_axis, end, middle),
                            end - start))

    # sides
    # Reach one unit past side_reach, so that ground whose edge lies exactly at the reach overlaps the strip.
    for axis in axes:
        if axis == 0:
            low, high = box.left, box.right
            strips = [(box.bottom, db.Box(low, box.bottom - reach - 1, high, box.bottom)),
                      (box.top, db.Box(low, box.top, high, box.top + reach + 1))]
        else:
            low, high = box.bottom, box.top
            strips = [(box.left, db.Box(box.left - reach - 1, low, box.left, high)),
                      (box.right, db.Box(box.right, low, box.right + reach + 1, high))]
        for edge, strip in strips:
            for start, end in _holes(_spans(covered.clip(strip), axis, low, high), low, high):
                gaps.append(Gap(net, metal, "side", _point(axis, start, edge), _point(axis, end, edge), end - start))
    return gaps


def _wire_gaps(result, group, ground, keepout, reach, dbu):
    below = db.Region()
    for metal in kit.METALS:
        wire = group[metal] - keepout
        if not wire.is_empty():
            result.wire = True
            slanted = wire.non_rectilinear()
            if not slanted.is_empty():
                corner = slanted.bbox()
                raise ShieldError(f"net {result.name} has non-Manhattan metal on {metal} near "
                                  f"({corner.left * dbu:.3f}, {corner.bottom * dbu:.3f}) outside the keep-out; "
                                  "the check takes Manhattan wires only")

            unshielded = _Index(wire - below)
            covered = _Index(ground[metal] + group[metal] + keepout)
            for polygon in wire.each():
                for piece in polygon.decompose_convex(db.Polygon.PO_any):
                    result.gaps += _piece_gaps(piece.bbox(), result.name, metal, unshielded, covered, reach)
        below += ground[metal]


# CHECK
def check(gds, cell=None, nets=("INJ_P", "INJ_N"), ground="VSS", max_gap_um=1.0, side_reach_um=2.0, margin_um=1.0):
    """Check that each injection net runs over grounded metal with grounded metal on both sides.

    An injection net is the labelled net and the far plate of every MIM capacitor it touches.
    Metal within margin_um of MIM, GatPoly or a transistor's Activ is a device terminal and is not checked.
    Raises ShieldError when the check cannot be made.
    """
    for name, value in (("max_gap_um", max_gap_um), ("side_reach_um", side_reach_um), ("margin_um", margin_um)):
        if value < 0:
            raise ShieldError(f"{name} must not be negative ({value})")
    nets = list(dict.fromkeys(nets))
    if not nets:
        raise ShieldError("no injection net to check")

    layout = _read(gds)
    top = _top(layout, gds, cell)
    dbu = layout.dbu
    conductors = {name: _region(layout, top, name) for name in CONDUCTORS}
    labels = _labels(layout, top)

    ground_net = _labelled(ground, labels, conductors, top, dbu, role="ground")
    keepout = _keepout(layout, top, round(margin_um / dbu))
    reach = round(side_reach_um / dbu)

    results = []
    for name in nets:
        result, group = _injection(name, labels, conductors, ground_net, top, dbu)
        _wire_gaps(result, group, ground_net, keepout, reach, dbu)
        results.append(result)
    return Report(results, round(max_gap_um / dbu), dbu)
