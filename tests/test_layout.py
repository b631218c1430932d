import dataclasses
import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest
import yaml
from click.testing import CliRunner

from darlock import design, kit
from darlock.cli import main
from darlock.layout import core, devices, shield
from darlock.layout.draw import Canvas

ROOT = Path(__file__).resolve().parent.parent
SHIPPED = ROOT / "designs" / "ilfd2.yaml"
STARTING = ROOT / "tests" / "cases" / "design" / "ilfd2.yaml"
FAULTS = ROOT / "tests" / "faults"
SIZES = yaml.safe_load((ROOT / "tests" / "cases" / "layout" / "sizes.yaml").read_text())


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    return core.write(design.load(SHIPPED), tmp_path_factory.mktemp("gds"))


def regions(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    found = {}
    for name, (number, datatype) in kit.LAYERS.items():
        index = layout.find_layer(number, datatype)
        found[name] = db.Region(top.begin_shapes_rec(index)) if index is not None else db.Region()
    return layout, top, found


# CELL
def test_one_top_cell(built):
    layout, top, _ = regions(built)
    assert [cell.name for cell in layout.top_cells()] == [core.NAME]


def test_ports_labelled_on_metal(built):
    layout, top, shapes = regions(built)
    placed = {}
    for metal, (number, datatype) in kit.LABELS.items():
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        for text in top.shapes(index).each(db.Shapes.STexts):
            label = text.text
            spot = db.Texts()
            spot.insert(db.Text(label.string, label.x, label.y))
            assert not shapes[metal].interacting(spot).is_empty(), f"{label.string} is not over {metal}"
            placed.setdefault(label.string, []).append(metal)
    assert sorted(placed) == sorted(core.PORTS)
    assert all(len(metals) == 1 for metals in placed.values())


def test_injection_ports_on_top_metal(built):
    # INJ_* and OUT_* reach the cell's edge on TopMetal1, where the macro routes them
    layout, top, shapes = regions(built)
    box = shapes["Metal1"].bbox()
    for name in ("INJ_P", "INJ_N", "OUT_P", "OUT_N"):
        index = layout.find_layer(*kit.LABELS["TopMetal1"])
        labels = [shape.text for shape in top.shapes(index).each(db.Shapes.STexts) if shape.text.string == name]
        assert labels
        spot = db.Texts()
        spot.insert(db.Text(name, labels[0].x, labels[0].y))
        trace = shapes["TopMetal1"].merged().interacting(spot)
        assert trace.bbox().bottom == box.bottom or trace.bbox().top == box.top


def test_device_cells(built):
    # Magic's generators for the MOS, resistor and MIM cells, the kit's PCell for the npn13G2
    sized = design.load(SHIPPED).core
    layout = db.Layout()
    layout.read(str(built))
    names = sorted(cell.name for cell in layout.each_cell() if cell.name != core.NAME)
    prefixes = ("cap_cmim_", "rhigh_", "rppd_", "sg13_lv_nmos_")
    assert [name for name in names if not name.startswith(prefixes)] == ["npn13G2"]
    plates = {sized.coupling_cap, sized.tank_cap, *(bit.cap for bit in sized.band_select)}
    transistors = {sized.injection, *(bit.switch for bit in sized.band_select)}
    assert [sum(name.startswith(prefix) for name in names) for prefix in prefixes] == \
        [len(plates), 1, 1, len(transistors)]


@pytest.mark.parametrize("fingers", [3, 4])
@pytest.mark.parametrize("mirror", [False, True], ids=["plain", "mirrored"])
def test_mos_buses(fingers, mirror):
    # the Metal1 bus above the device takes the sources and no drain; Magic's first strip, at
    # the left of the plain cell and the right of the mirrored one, is a drain
    canvas = Canvas("bus")
    spec = design.Mos("sg13_lv_nmos", 1.0 * fingers, 0.13, fingers)
    placed = devices.mos(canvas, 0.0, 0.0, spec, mirror=mirror)
    units = 1 / canvas.layout.dbu
    metal1 = db.Region(canvas.top.begin_shapes_rec(canvas.index("Metal1"))).merged()
    bus = db.Region(db.Box(*(round(value * units) for value in (
        placed.source.x0, placed.source.y0, placed.source.x1, placed.source.y1))))
    net = metal1.interacting(bus)
    strips = sorted((rect for rect in placed.placed.shapes("Metal1") if rect.height > rect.width
                     and rect.y1 > placed.active.y0), key=lambda rect: rect.x0)
    joined = [not net.interacting(db.Region(db.Box(*(round(value * units) for value in (
        strip.x0, strip.cy, strip.x1, strip.cy + 0.01))))).is_empty() for strip in strips]
    first = fingers if mirror else 0
    assert joined == [abs(number - first) % 2 == 1 for number in range(fingers + 1)]
    edge = placed.active.x1 if mirror else placed.active.x0
    assert edge == pytest.approx(0.0)


def test_mos_buses_in_line():
    # unequal fingers in one row: the buses follow the taller device
    canvas = Canvas("row")
    short = devices.mos(canvas, 0.0, 0.0, design.Mos("sg13_lv_nmos", 10.0, 0.13, 2), row_top=5.5)
    tall = devices.mos(canvas, 10.0, 0.0, design.Mos("sg13_lv_nmos", 55.0, 0.13, 10), row_top=5.5)
    assert tall.active.y1 == pytest.approx(5.5)
    assert (short.drain.y0, short.source.y0) == (tall.drain.y0, tall.source.y0)


@pytest.mark.parametrize("name", sorted(SIZES))
def test_other_sizes_draw(name, tmp_path):
    # sizes the sizing may choose; CI draws them and checks the shield and the mirror image
    data = yaml.safe_load(SHIPPED.read_text())
    data["sense"] = str(SHIPPED.parent / "sense.yaml")
    for section, value in SIZES[name].items():
        if isinstance(value, dict):
            data["core"][section].update(value)
        else:
            data["core"][section] = value
    path = tmp_path / "sized.yaml"
    path.write_text(yaml.safe_dump(data))
    written = core.write(design.load(path), tmp_path / "gds")
    assert shield.check(written).passed
    assert band_select_mirrored(written)


def test_same_design_same_geometry(built, tmp_path):
    again = core.write(design.load(SHIPPED), tmp_path)
    _, _, first = regions(built)
    _, _, second = regions(again)
    for name in kit.LAYERS:
        assert (first[name] ^ second[name]).is_empty(), name


# BAND SELECT
def band_select_mirrored(path):
    """Whether everything drawn above the pair is its own mirror image about the cell's centre line."""
    layout, top, shapes = regions(path)
    pair = [instance.bbox() for instance in top.each_inst() if instance.cell.name == "npn13G2"]
    outline = top.bbox()
    above = db.Region(db.Box(outline.left, max(box.top for box in pair), outline.right, outline.top))
    flip = db.Trans(2, True, outline.left + outline.right, 0)
    return all(((shapes[name] & above) ^ (shapes[name] & above).transformed(flip)).is_empty()
               for name in ("Activ", "GatPoly", "Cont", "MIM", *kit.METALS[:-1], *kit.VIAS[:-1]))


def test_band_select_mirrored(built):
    assert band_select_mirrored(built)


def test_band_select_beside_tank(built):
    # each side's band-select capacitors stand on its tank capacitor, inner edges in line
    sized = design.load(SHIPPED).core
    layout, top, shapes = regions(built)
    plates = sorted((polygon.bbox() for polygon in shapes["MIM"].merged().each()), key=lambda box: box.bottom)
    width = top.bbox().right + top.bbox().left
    left = [box for box in plates if box.right < width / 2 and box.bottom > plates[0].top]
    widths = [sized.tank_cap.w_um] + [bit.cap.w_um for bit in sized.band_select]
    assert len(left) == len(widths) == 5
    assert len({box.right for box in left}) == 1
    assert [box.width() * layout.dbu for box in left] == pytest.approx(widths)


@pytest.mark.parametrize("where", ["coupling_cap", "tank_cap", "band_select"])
def test_small_plate_refused(where):
    # Magic's cap_cmim is drawn clean from 1.6 um; a smaller plate must stop the layout, not
    # come out as a larger capacitor or an open top plate
    sized = design.load(STARTING).core
    small = design.Plate(1.55, 2.0)
    if where == "band_select":
        bits = list(sized.band_select)
        bits[3] = dataclasses.replace(bits[3], cap=small)
        sized = dataclasses.replace(sized, band_select=tuple(bits))
        name = r"band_select\[3\]\.cap"
    else:
        sized = dataclasses.replace(sized, **{where: small})
        name = where
    with pytest.raises(design.DesignError, match=rf"core\.{name}: 1\.55 x 2 um is below the 1\.6 um side"):
        core.draw(sized)


# SENSE
def metal_nets(path):
    """The flattened layout's nets on metal and vias, and the label places."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    nets = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: nets.make_layer(layout.layer(*kit.LAYERS[name]), name) for name in kit.METALS + kit.VIAS}
    for metal in kit.METALS:
        nets.connect(layers[metal])
    for below, via, above in zip(kit.METALS, kit.VIAS, kit.METALS[1:]):
        nets.connect(layers[below], layers[via])
        nets.connect(layers[via], layers[above])
    nets.extract_netlist()

    def probe(metal, point):
        return nets.probe_net(layers[metal], point).cluster_id

    labels = {}
    for metal, (number, datatype) in kit.LABELS.items():
        index = layout.find_layer(number, datatype)
        if index is not None:
            for text in top.shapes(index).each(db.Shapes.STexts):
                labels[text.text.string] = (metal, text.text.bbox().center().to_dtype(layout.dbu))
    return layout, top, probe, labels


def test_minj_source_on_sense(built):
    # Minj's sources reach the SENSE pin at the lower edge on a net of their own; Mdummy's stay on VSS
    layout, top, probe, labels = metal_nets(built)
    net = {name: probe(metal, point) for name, (metal, point) in labels.items()}
    assert labels["SENSE"][1].y < core.RING
    assert len(set(net.values())) == len(net)

    transistors = [instance for instance in top.each_inst() if instance.cell.name.startswith("sg13_lv_nmos_")]
    row = sorted(transistors, key=lambda instance: instance.dbbox().bottom)[:2]
    minj, mdummy = sorted(row, key=lambda instance: instance.dbbox().left)
    assert mdummy.cell.name == minj.cell.name
    metal1 = layout.layer(*kit.LAYERS["Metal1"])
    for instance, source, drain in ((minj, net["SENSE"], net["TAIL"]), (mdummy, net["VSS"], net["VSS"])):
        shapes = db.Region(instance.cell.begin_shapes_rec(metal1)).transformed(instance.trans)
        strips = sorted((box for box in (polygon.bbox() for polygon in shapes.each()) if box.height() > box.width()),
                        key=lambda box: box.left)
        # Magic's first strip is a drain
        on = [probe("Metal1", strip.center().to_dtype(layout.dbu)) for strip in strips]
        assert on[1::2] == [source] * (len(strips) // 2)
        assert on[0::2] == [drain] * ((len(strips) + 1) // 2)


# SHIELD
def test_shield_passes(built):
    report = shield.check(built)
    assert report.passed, report.text()
    assert report.worst_gap_um <= 1.0
    assert all(net.far_plates == 1 for net in report.nets)


def test_shield_fault_caught(tmp_path):
    if shutil.which("patch") is None:
        pytest.fail("patch is not installed")
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "darlock", copy / "darlock", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "designs", copy / "designs")
    subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(FAULTS / "shield_removed.patch")],
                   cwd=copy, check=True, capture_output=True)
    script = "import sys; from darlock import design; from darlock.layout import core; " \
             "core.write(design.load('designs/ilfd2.yaml'), 'gds')"
    env = {"PYTHONPATH": str(copy), "PDK_ROOT": kit.pdk_root().parent.as_posix(), "PATH": os.environ["PATH"]}
    subprocess.run([sys.executable, "-c", script], cwd=copy, check=True, env=env)
    report = shield.check(copy / "gds" / f"{core.NAME}.gds")
    assert not report.passed
    assert {gap.layer for gap in report.failures} == {"Metal3"}


@pytest.mark.parametrize("patch", sorted(path.name for path in FAULTS.glob("*.patch")))
def test_fault_patches_say_so(patch):
    head = (FAULTS / patch).read_text().splitlines()[:3]
    assert head[0].startswith("deliberate test bug")


# COMMAND
def test_layout_command(tmp_path):
    result = CliRunner().invoke(main, ["layout", str(SHIPPED), "-o", str(tmp_path)])
    assert result.exit_code == 0, result.output
    assert (tmp_path / "gds" / f"{core.NAME}.gds").is_file()
    assert (tmp_path / "netlist" / f"{core.NAME}.spice").is_file()
    model = (tmp_path / "spice" / "inductor3.spice").read_text()
    assert f"Generated by `darlock layout {SHIPPED} -o {tmp_path}`" in model
    assert "nr_r=2" in model.splitlines()[0]


@pytest.mark.parametrize("key,value,message", [
    ("kit", "nokit", "nokit"),
    ("tank_inductor.turns", 3, "odd turn count"),
    ("core.tail", {"model": "sg13_lv_nmos", "w_um": 18.0, "l_um": 0.5, "ng": 6}, "the layout draws no Mtail"),
], ids=["kit", "odd_turns", "tail"])
def test_layout_command_refuses_bad_design(tmp_path, key, value, message):
    data = yaml.safe_load(SHIPPED.read_text())
    data["sense"] = str(SHIPPED.parent / "sense.yaml")
    *parents, last = key.split(".")
    target = data
    for parent in parents:
        target = target[parent]
    target[last] = value
    bad = tmp_path / "bad.yaml"
    bad.write_text(yaml.safe_dump(data))
    result = CliRunner().invoke(main, ["layout", str(bad), "-o", str(tmp_path / "out")])
    assert result.exit_code != 0
    assert message in result.output
    assert not (tmp_path / "out" / "gds").exists()
