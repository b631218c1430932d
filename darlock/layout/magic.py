import os
import re
import shutil
import tempfile
from pathlib import Path

import klayout.db as db

from darlock import kit, tools

MAGIC_TIMEOUT_S = 120
TOP = "darlock_device"
CMIM_LEAST_UM = kit.CMIM_LEAST_UM

# Device options for Magic's generators. The substrate tie is the cell's own ring, so no
# guard ring; MOS gates are strapped on Metal1 below the device and only the drains get Via1
# and Metal2, so that the core can bus sources on Metal1 and drains on Metal2 above it.
GENERATORS = {
    "nmos": ("sg13_lv_nmos", {"guard": 0, "topc": 0, "botc": 1, "conn_gates": 1,
                              "viasrc": 0, "viadrn": 100, "viagate": 0}),
    "rhigh": ("rhigh", {"guard": 0, "bar": 0, "vias": 0}),    # bar 0: CntB.h1
    "rppd": ("rppd", {"guard": 0, "bar": 0, "vias": 0}),      # bar 0: CntB.h1
    "cmim": ("cap_cmim", {"wmin": f"{CMIM_LEAST_UM:g}", "lmin": f"{CMIM_LEAST_UM:g}"}),  # Magic's own is 2 um
}

# layer whose lower-left corner is put at the cell's origin, as the kit's PCells have it
ANCHORS = {"nmos": "Activ", "rhigh": "PolyRes", "rppd": "PolyRes", "cmim": "MIM"}


class MagicError(RuntimeError):
    pass


def script(kind, parameters, gds):
    generator, options = GENERATORS[kind]
    merged = dict(options)
    merged.update(parameters)
    return tools.templates().get_template("magic_device.tcl.j2").render(
        top=TOP, generator=generator, gds=gds, parameters=sorted(merged.items()))


def cell_name(kind, parameters):
    text = "_".join(f"{key}{value}" for key, value in sorted(parameters.items()))
    return re.sub(r"[^A-Za-z0-9_]", "p", f"{GENERATORS[kind][0]}_{text}")


def generate(kind, parameters, folder):
    """Run Magic's generator for one device in folder; return the GDS it wrote."""
    if kind not in GENERATORS:
        raise MagicError(f"no Magic generator is set up for '{kind}'")
    program = shutil.which("magic")
    if program is None:
        raise MagicError(f"magic is not on PATH: install Magic to generate the {GENERATORS[kind][0]} cells")
    rc = kit.magic_rc()
    if not rc.is_file():
        raise MagicError(f"the kit has no magicrc at {rc}")

    folder = Path(folder)
    gds = folder / "device.gds"
    tcl = folder / "device.tcl"
    tcl.write_text(script(kind, parameters, gds.name))
    home = folder / "home"
    home.mkdir(exist_ok=True)
    env = dict(os.environ, HOME=str(home))
    command = [program, "-dnull", "-noconsole", "-rcfile", str(rc), tcl.name]
    result = tools.run(command, folder, env, MAGIC_TIMEOUT_S, MagicError, GENERATORS[kind][0])
    if not gds.is_file() or gds.stat().st_size == 0:
        raise MagicError(f"magic wrote no GDS for {GENERATORS[kind][0]}{tools.tail(result.stderr + result.stdout)}")
    return gds


class Library:
    """Device cells from Magic's SG13G2 generators, copied into a klayout.db layout."""

    def __init__(self, layout):
        self.layout = layout
        self.cells = {}

    def cell(self, kind, parameters):
        key = (kind, tuple(sorted(parameters.items())))
        if key not in self.cells:
            with tempfile.TemporaryDirectory(prefix="darlock-magic-") as scratch:
                gds = generate(kind, parameters, scratch)
                self.cells[key] = self._read(kind, parameters, gds)
        return self.cells[key]

    def _read(self, kind, parameters, gds):
        source = db.Layout()
        try:
            source.read(str(gds))
        except RuntimeError as error:
            raise MagicError(f"{gds.name} from magic is not readable GDS: {error}") from None
        top = source.cell(TOP)
        children = [source.cell(index) for index in top.each_child_cell()] if top else []
        if len(children) != 1:
            raise MagicError(f"magic's GDS for {GENERATORS[kind][0]} holds {len(children)} device cells, not one")

        cell = self.layout.create_cell(cell_name(kind, parameters))
        cell.copy_tree(children[0])
        cell.flatten(True)
        _drop_texts(self.layout, cell)
        if kind in ("rhigh", "rppd"):
            _resistor_blocks(self.layout, cell, kind)
        anchor = db.Region(cell.begin_shapes_rec(self.layout.layer(*kit.LAYERS[ANCHORS[kind]])))
        if anchor.is_empty():
            raise MagicError(f"magic's {GENERATORS[kind][0]} has no {ANCHORS[kind]}")
        corner = anchor.bbox().p1
        for index in self.layout.layer_indexes():
            cell.shapes(index).transform(db.Trans(-corner.x, -corner.y))
        return cell


def _drop_texts(layout, cell):
    # Magic labels every terminal (G, S1, D2, ...); flattened in the core, equal labels on
    # different devices would join their nets
    for index in layout.layer_indexes():
        shapes = cell.shapes(index)
        texts = [shape for shape in shapes.each(db.Shapes.STexts)]
        for shape in texts:
            shapes.erase(shape)


def _resistor_blocks(layout, cell, kind):
    # Magic writes rhigh and rppd without EXTBlock, and rhigh without nSD; the PCells draw
    # EXTBlock over the pSD and the SalBlock, and rhigh's nSD over its pSD
    psd = db.Region(cell.shapes(layout.layer(*kit.LAYERS["pSD"])))
    salblock = db.Region(cell.shapes(layout.layer(*kit.LAYERS["SalBlock"])))
    if psd.is_empty():
        raise MagicError(f"magic's {kind} has no pSD")
    if kind == "rhigh":
        cell.shapes(layout.layer(*kit.LAYERS["nSD"])).insert(psd)
    cell.shapes(layout.layer(*kit.LAYERS["EXTBlock"])).insert((psd + salblock).merged())
