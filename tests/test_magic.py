import os
import stat
from pathlib import Path

import klayout.db as db
import pytest
from click.testing import CliRunner

from darlock import kit, tools
from darlock.cli import main
from darlock.layout import magic

SHIPPED = Path(__file__).resolve().parent.parent / "designs" / "ilfd2.yaml"
NMOS = {"w": "3", "l": "0.5", "nf": "4"}


def fake_magic(folder, body):
    """A stand-in `magic` on PATH that runs body in the generator's folder."""
    folder.mkdir(exist_ok=True)
    program = folder / "magic"
    program.write_text(f"#!/bin/sh\n{body}\n")
    program.chmod(program.stat().st_mode | stat.S_IEXEC)
    return folder


def layer(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*kit.LAYERS[name])))


def texts(layout, cell):
    return sum(cell.shapes(index).size() for index in layout.layer_indexes()
               if any(True for _ in cell.shapes(index).each(db.Shapes.STexts)))


# SCRIPT
def gencell(text):
    line = next(line for line in text.splitlines() if "gencell" in line)
    words = line.split("gencell ", 1)[1].split("}", 1)[0].split()
    return words[0], dict(zip(words[2::2], words[3::2]))


def test_script_takes_finger_width():
    generator, parameters = gencell(magic.script("nmos", NMOS, "device.gds"))
    assert generator == "sg13g2::sg13_lv_nmos"
    assert (parameters["w"], parameters["l"], parameters["nf"]) == ("3", "0.5", "4")
    assert (parameters["guard"], parameters["viasrc"]) == ("0", "0")


def test_script_resistor_without_bar():
    generator, parameters = gencell(magic.script("rhigh", {"w": "0.5", "l": "10"}, "d.gds"))
    assert generator == "sg13g2::rhigh"
    assert (parameters["bar"], parameters["vias"], parameters["w"], parameters["l"]) == ("0", "0", "0.5", "10")


def test_script_mim_floor():
    # Magic's generator would clamp a 1.8 um plate to 2 um without a word
    generator, parameters = gencell(magic.script("cmim", {"w": "1.8", "l": "1.8"}, "d.gds"))
    assert generator == "sg13g2::cap_cmim"
    assert (parameters["wmin"], parameters["lmin"], parameters["w"], parameters["l"]) == ("1.6", "1.6", "1.8", "1.8")


def test_script_rppd_without_bar():
    generator, parameters = gencell(magic.script("rppd", {"w": "10", "l": "7.7"}, "d.gds"))
    assert generator == "sg13g2::rppd"
    assert (parameters["bar"], parameters["guard"], parameters["w"], parameters["l"]) == ("0", "0", "10", "7.7")


def test_cell_names_follow_parameters():
    assert magic.cell_name("nmos", NMOS) == "sg13_lv_nmos_l0p5_nf4_w3"
    assert magic.cell_name("nmos", NMOS) != magic.cell_name("nmos", dict(NMOS, nf="5"))


# DEVICES FROM MAGIC
@pytest.fixture(scope="module")
def library():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, magic.Library(layout)


def test_nmos_cell(library):
    layout, devices = library
    cell = devices.cell("nmos", NMOS)
    active = layer(layout, cell, "Activ").bbox().to_dtype(layout.dbu)
    assert (active.left, active.bottom) == (0.0, 0.0)
    assert active.height() == pytest.approx(3.0)
    assert layer(layout, cell, "GatPoly").count() == 4
    assert texts(layout, cell) == 0
    assert devices.cell("nmos", dict(NMOS)) is cell


def test_rhigh_gets_its_blocks(library):
    layout, devices = library
    cell = devices.cell("rhigh", {"w": "0.5", "l": "10"})
    psd = layer(layout, cell, "pSD")
    assert not psd.is_empty()
    assert (psd - layer(layout, cell, "nSD")).is_empty()
    blocked = layer(layout, cell, "EXTBlock")
    assert (psd - blocked).is_empty()
    assert (layer(layout, cell, "SalBlock") - blocked).is_empty()
    body = layer(layout, cell, "PolyRes").bbox().to_dtype(layout.dbu)
    assert (body.left, body.bottom, body.width(), body.height()) == pytest.approx((0, 0, 0.5, 10))


def test_rppd_gets_its_block(library):
    # EXTBlock over the pSD and the SalBlock as the kit's PCell draws it, and no nSD
    layout, devices = library
    cell = devices.cell("rppd", {"w": "10", "l": "7.7"})
    psd = layer(layout, cell, "pSD")
    assert not psd.is_empty()
    assert layer(layout, cell, "nSD").is_empty()
    blocked = layer(layout, cell, "EXTBlock")
    assert (psd - blocked).is_empty()
    assert (layer(layout, cell, "SalBlock") - blocked).is_empty()
    body = layer(layout, cell, "PolyRes").bbox().to_dtype(layout.dbu)
    assert (body.left, body.bottom, body.width(), body.height()) == pytest.approx((0, 0, 10, 7.7))
    assert texts(layout, cell) == 0


def test_mim_cell(library):
    layout, devices = library
    cell = devices.cell("cmim", {"w": "14", "l": "14"})
    plate = layer(layout, cell, "MIM").bbox().to_dtype(layout.dbu)
    assert (plate.left, plate.bottom, plate.width(), plate.height()) == pytest.approx((0, 0, 14, 14))


# ERRORS
def test_missing_magic(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(magic.MagicError, match="magic is not on PATH"):
        magic.generate("nmos", NMOS, tmp_path)


def test_generator_writes_no_gds(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(fake_magic(tmp_path / "bin", "exit 0")))
    with pytest.raises(magic.MagicError, match="magic wrote no GDS for sg13_lv_nmos"):
        magic.generate("nmos", NMOS, tmp_path)


def test_generator_writes_empty_gds(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(fake_magic(tmp_path / "bin", ": > device.gds")))
    with pytest.raises(magic.MagicError, match="magic wrote no GDS"):
        magic.generate("rhigh", {"w": "0.5", "l": "10"}, tmp_path)


def test_generator_fails(tmp_path, monkeypatch):
    body = "echo 'darlock: No import routine for sg13g2 library cell' >&2; exit 3"
    monkeypatch.setenv("PATH", str(fake_magic(tmp_path / "bin", body)))
    with pytest.raises(magic.MagicError, match="(?s)code 3 on sg13_lv_nmos.*No import routine"):
        magic.generate("nmos", NMOS, tmp_path)


def test_garbled_gds(tmp_path, monkeypatch):
    junk = tmp_path / "junk.gds"
    junk.write_bytes(os.urandom(2048))
    monkeypatch.setenv("PATH", str(fake_magic(tmp_path / "bin", f"/bin/cp {junk} device.gds")))
    layout = db.Layout()
    with pytest.raises(magic.MagicError, match="not readable GDS"):
        magic.Library(layout).cell("nmos", NMOS)


def test_gds_without_device(tmp_path, monkeypatch):
    empty = db.Layout()
    empty.create_cell(magic.TOP)
    written = tmp_path / "empty.gds"
    empty.write(str(written))
    monkeypatch.setenv("PATH", str(fake_magic(tmp_path / "bin", f"/bin/cp {written} device.gds")))
    with pytest.raises(magic.MagicError, match="holds 0 device cells"):
        magic.Library(db.Layout()).cell("cmim", {"w": "14", "l": "14"})


def test_unknown_device(tmp_path):
    with pytest.raises(magic.MagicError, match="no Magic generator"):
        magic.generate("npn13G2", {"Nx": "4"}, tmp_path)


def test_layout_command_without_magic(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    result = CliRunner().invoke(main, ["layout", str(SHIPPED), "-o", str(tmp_path / "out")])
    assert result.exit_code != 0
    assert "magic is not on PATH" in result.output
    assert not (tmp_path / "out" / "gds").exists()


def test_time_out_fails(tmp_path):
    with pytest.raises(magic.MagicError, match="sleep did not finish rhigh within 0.2 s"):
        tools.run(["sleep", "5"], tmp_path, dict(os.environ), 0.2, magic.MagicError, "rhigh")
