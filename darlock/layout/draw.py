import math

import klayout.db as db

from darlock import kit
from darlock.layout import magic

GRID = 0.005  # manufacturing grid, um


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Rect:
    __slots__ = ("x0", "y0", "x1", "y1")

    def __init__(self, x0, y0, x1, y1):
        self.x0, self.x1 = sorted((x0, x1))
        self.y0, self.y1 = sorted((y0, y1))

    @property
    def cx(self):
        return (self.x0 + self.x1) / 2

    @property
    def cy(self):
        return (self.y0 + self.y1) / 2

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Rect(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def moved(self, dx, dy):
        return Rect(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def __repr__(self):
        return f"Rect({self.x0:.3f}, {self.y0:.3f}, {self.x1:.3f}, {self.y1:.3f})"


class Placed:
    """A device instance with its shapes in the parent's coordinates."""

    def __init__(self, canvas, instance):
        self.canvas = canvas
        self.instance = instance

    def shapes(self, layer, merged=False):
        layout = self.canvas.layout
        index = layout.find_layer(*kit.LAYERS[layer]) if layer in kit.LAYERS else None
        if index is None:
            return []
        region = db.Region(self.instance.cell.begin_shapes_rec(index))
        if merged:
            region.merge()
        region.transform(self.instance.trans)
        dbu = layout.dbu
        return sorted((Rect(b.left * dbu, b.bottom * dbu, b.right * dbu, b.top * dbu)
                       for b in (p.bbox() for p in region.each())),
                      key=lambda rect: (rect.x0, rect.y0))

    def bbox(self):
        box = self.instance.bbox()
        dbu = self.canvas.layout.dbu
        return Rect(box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu)


class Canvas:
    def __init__(self, name):
        self.library = kit.load_pcells()
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.magic = magic.Library(self.layout)
        self.top = self.layout.create_cell(name)

    def index(self, layer, datatype=None):
        number, kind = kit.LAYERS[layer]
        return self.layout.layer(number, kind if datatype is None else datatype)

    def _box(self, x0, y0, x1, y1):
        units = 1 / self.layout.dbu
        return db.Box(round(snap(x0) * units), round(snap(y0) * units),
                      round(snap(x1) * units), round(snap(y1) * units))

    def rect(self, layer, x0, y0=None, x1=None, y1=None):
        if isinstance(x0, Rect):
            x0, y0, x1, y1 = x0.x0, x0.y0, x0.x1, x0.y1
        rect = Rect(x0, y0, x1, y1)
        self.top.shapes(self.index(layer)).insert(self._box(rect.x0, rect.y0, rect.x1, rect.y1))
        return rect

    def cuts(self, layer, area):
        """Fill area with a centred array of cuts of the given layer; return how many."""
        size, space, _, _ = kit.CUT.get(layer, (0.16, 0.2, 0.0, 0.0))
        pitch = size + space
        columns = max(0, math.floor((area.width - size) / pitch + 1e-9) + 1)
        rows = max(0, math.floor((area.height - size) / pitch + 1e-9) + 1)
        if columns == 0 or rows == 0:
            raise ValueError(f"no {layer} cut fits in {area}")
        x_start = snap(area.cx - ((columns - 1) * pitch + size) / 2)
        y_start = snap(area.cy - ((rows - 1) * pitch + size) / 2)
        for column in range(columns):
            for row in range(rows):
                x = x_start + column * pitch
                y = y_start + row * pitch
                self.rect(layer, x, y, x + size, y + size)
        return columns * rows

    def via(self, lower, upper, area):
        """Metal on every layer from lower to upper over area, with cut arrays between them."""
        metals = kit.METALS
        first, last = metals.index(lower), metals.index(upper)
        for level in range(first, last + 1):
            metal = metals[level]
            pad = area
            if metal == "TopMetal1":
                pad = _at_least(area, kit.WIDTH["TopMetal1"])
            self.rect(metal, pad)
        for level in range(first, last):
            cut = kit.VIAS[level]
            _, _, below, above = kit.CUT[cut]
            self.cuts(cut, area.grown(-max(below, above)))
        return area

    def label(self, metal, text, x, y):
        number, _ = kit.LAYERS[metal]
        units = 1 / self.layout.dbu
        self.top.shapes(self.layout.layer(number, 25)).insert(
            db.Text(text, db.Trans(round(snap(x) * units), round(snap(y) * units))))

    def _cell(self, device, parameters):
        if device in magic.GENERATORS:
            return self.magic.cell(device, parameters)
        cell = self.layout.create_cell(device, "SG13_dev", parameters)
        if cell is None:
            raise RuntimeError(f"the kit's PCell {device} did not build")
        return cell

    def extent(self, device, parameters, rotation=0, mirror=False):
        """Bounding box of a device cell as place() would put it at the origin."""
        box = self._cell(device, parameters).bbox().transformed(db.Trans(rotation // 90, mirror, 0, 0))
        dbu = self.layout.dbu
        return Rect(box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu)

    def place(self, device, parameters, x, y, rotation=0, mirror=False):
        """Magic's cell for nmos, rhigh, rppd and cmim, the kit's PCell for any other device."""
        cell = self._cell(device, parameters)
        units = 1 / self.layout.dbu
        trans = db.Trans(rotation // 90, mirror, round(snap(x) * units), round(snap(y) * units))
        return Placed(self, self.top.insert(db.CellInstArray(cell.cell_index(), trans)))

    def write(self, path):
        self.layout.write(str(path))


def _at_least(area, width):
    grow_x = max(0.0, (width - area.width) / 2)
    grow_y = max(0.0, (width - area.height) / 2)
    return area.grown(grow_x, grow_y)
