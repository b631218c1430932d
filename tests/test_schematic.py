import random
import re
from pathlib import Path

import pytest

from darlock import schematic
from darlock.design import load
from darlock.schematic import PORTS, SchematicError, check, number, parse, render

SHIPPED = Path(__file__).parent.parent / "designs" / "ilfd2.yaml"
STARTING = Path(__file__).parent / "cases" / "design" / "ilfd2.yaml"  # the design of the committed netlists
CASES = Path(__file__).parent / "cases" / "schematic"
KNOWN_MISSES = {}


# BUILDING
@pytest.fixture(scope="module")
def shipped():
    return load(SHIPPED)


@pytest.fixture(scope="module")
def design():
    return load(STARTING)


def case(name):
    return (CASES / f"{name}.spice").read_text()


def cases(table, known=KNOWN_MISSES):
    return [
        pytest.param(name, pattern, id=name, marks=pytest.mark.xfail(strict=False, reason=known[name]))
        if name in known else pytest.param(name, pattern, id=name)
        for name, pattern in table.items()
    ]


# NETLIST FROM XSCHEM
def test_netlist_of_shipped_design(shipped, tmp_path):
    source = tmp_path / f"{schematic.CELL}.sch"
    source.write_text(render(shipped))
    text = schematic.netlist(source)

    instances = check(text, shipped)
    assert set(instances) == set(schematic.expected(shipped))
    subckt = next(line for line in text.splitlines() if line.lower().startswith(".subckt"))
    assert subckt.split()[1:] == ["ilfd2_core", "OUT_P", "OUT_N", "INJ_P", "INJ_N", "TAIL", "SENSE", "VB",
                                  "CAL0", "CAL1", "CAL2", "CAL3", "VSS"]


def test_render_names_source(shipped):
    text = render(shipped)
    assert "T {from ilfd2.yaml}" in text
    assert "{{" not in text and "}}" not in text


def test_render_sets_no_multiplier(shipped):
    assert not re.search(r"^m=", render(shipped), re.MULTILINE)


@pytest.mark.parametrize("which", [SHIPPED, STARTING], ids=["shipped", "starting"])
def test_write(which, tmp_path):
    sized = load(which)
    target = schematic.write(sized, tmp_path)
    assert target == tmp_path / "netlist" / "ilfd2_core.spice"
    assert (tmp_path / "xschem" / "ilfd2_core.sch").read_text() == render(sized)
    check(target.read_text(), sized)


# COMMITTED NETLISTS
def test_good_is_xschem_output(design, tmp_path):
    source = tmp_path / f"{schematic.CELL}.sch"
    source.write_text(render(design))
    assert schematic.netlist(source).splitlines()[1:] == case("good").splitlines()[1:]


def test_good(design):
    ports, instances = parse(case("good"))
    assert ports == PORTS
    assert set(check(case("good"), design)) == set(instances)


FAULTS = {
    "xq2_not_cross_coupled": r"XQ2 connects OUT_P OUT_N TAIL VSS, not OUT_N OUT_P TAIL VSS",
    "minj_gate_on_vb": r"XMinj connects TAIL VB SENSE VSS, not TAIL GINJ SENSE VSS",
    "minj_source_on_vss": r"XMinj connects TAIL GINJ VSS VSS, not TAIL GINJ SENSE VSS",
    "missing_ctn": r"instance XCtn is missing",
    "ideal_capacitor": r"instance C1 is an ideal element",
    "ideal_resistor": r"instance R1 is an ideal element",
    "minj_m2": r"XMinj has m=2; only m=1 is allowed",
    "minj_ng_off_by_one": r"XMinj has ng=45, not 46",
    "mb2n_w_one_percent_off": r"XMb2n has w=16\.16e-6, not 1\.6e-05",
    "mb0p_gate_on_cal1": r"XMb0p connects SB0P CAL1 VSS VSS, not SB0P CAL0 VSS VSS",
    "cb1n_plates_swapped": r"XCb1n connects SB1N OUT_N, not OUT_N SB1N",
    "cb2p_on_out_n": r"XCb2p connects OUT_N SB2P, not OUT_P SB2P",
    "missing_cb3p": r"instance XCb3p is missing",
    "missing_rload": r"instance XRload is missing",
    "rload_rhigh": r"XRload is a rhigh, not a rppd",
    "mtail_left_in": r"instance XMtail is not in the design",
    "ports_reordered": r"ports are OUT_P OUT_N INJ_N INJ_P TAIL SENSE VB CAL0 CAL1 CAL2 CAL3 VSS, not "
                       r"OUT_P OUT_N INJ_P INJ_N TAIL SENSE VB CAL0 CAL1 CAL2 CAL3 VSS",
    "no_cal_ports": r"ports are OUT_P OUT_N INJ_P INJ_N TAIL SENSE VB VSS, not "
                    r"OUT_P OUT_N INJ_P INJ_N TAIL SENSE VB CAL0 CAL1 CAL2 CAL3 VSS",
    "no_subckt": r"the netlist has no \.subckt ilfd2_core",
    "no_ends": r"the \.subckt ilfd2_core has no \.ends",
}


@pytest.mark.parametrize("name, pattern", cases(FAULTS))
def test_fault(name, pattern, design):
    with pytest.raises(SchematicError, match=pattern):
        check(case(name), design)


def test_fault_is_only_difference():
    good = case("good").splitlines()[1:]
    for name in FAULTS:
        changed = case(name).splitlines()[1:]
        assert changed != good, name
        assert len(set(changed) ^ set(good)) <= 2, name


def test_every_fault_listed(design):
    switch = "XMb2p SB2P CAL2 VSS VSS sg13_lv_nmos w=16e-6 l=0.13e-6 ng=4 m=1"
    text = case("missing_ctn").replace(switch, switch.replace("m=1", "m=3")).replace("Nx=4\nXQ2", "Nx=5\nXQ2")
    with pytest.raises(SchematicError) as caught:
        check(text, design)
    message = str(caught.value)
    assert "XCtn is missing" in message
    assert "XMb2p has m=3" in message
    assert "XQ1 has Nx=5, not 4" in message
    assert len(message.splitlines()) == 4


def test_extra_subcircuit_instance(design):
    text = case("good").replace(".ends", "XCextra OUT_P OUT_N cap_cmim w=8e-6 l=8e-6 m=1\n.ends")
    with pytest.raises(SchematicError, match="instance XCextra is not in the design"):
        check(text, design)


def test_duplicate_instance(design):
    text = case("good").replace(".ends", "XQ1 OUT_P OUT_N TAIL VSS npn13G2 Nx=4\n.ends")
    with pytest.raises(SchematicError, match="instance XQ1 appears twice"):
        check(text, design)


def test_continuation_lines(design):
    text = case("good").replace(" l=0.13e-6 ng=46", "\n+ l=0.13e-6\n+ ng=46")
    assert text.count("\n+ ng=46") == 2
    check(text, design)


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_garbled(seed, design):
    text = random.Random(seed).randbytes(4096).decode(errors="replace")
    with pytest.raises(SchematicError, match=r"no \.subckt ilfd2_core"):
        check(text, design)


# WRITE WITHOUT XSCHEM
def test_write_without_xschem_drops_stale_netlist(design, tmp_path, monkeypatch):
    stale = tmp_path / "netlist" / "ilfd2_core.spice"
    stale.parent.mkdir(parents=True)
    stale.write_text(case("good"))
    monkeypatch.setattr(schematic.shutil, "which", lambda name: None)

    with pytest.raises(SchematicError, match="xschem is not on PATH"):
        schematic.write(design, tmp_path)
    assert not stale.exists()
    assert (tmp_path / "xschem" / "ilfd2_core.sch").is_file()


def test_write_with_empty_path(design, tmp_path, monkeypatch):
    stale = tmp_path / "netlist" / "ilfd2_core.spice"
    stale.parent.mkdir(parents=True)
    stale.write_text(case("good"))
    monkeypatch.setenv("PATH", "")

    with pytest.raises(SchematicError, match="xschem"):
        schematic.write(design, tmp_path)
    assert not stale.exists()


def test_write_mismatch_drops_stale_netlist(design, tmp_path, monkeypatch):
    stale = tmp_path / "netlist" / "ilfd2_core.spice"
    stale.parent.mkdir(parents=True)
    stale.write_text(case("good"))
    monkeypatch.setattr(schematic, "netlist", lambda path: case("minj_m2"))

    with pytest.raises(SchematicError, match="XMinj has m=2"):
        schematic.write(design, tmp_path)
    assert not stale.exists()


# NUMBERS
@pytest.mark.parametrize("text, value", [
    ("54e-6", 54e-6),
    ("0.5u", 0.5e-6),
    ("14u", 14e-6),
    ("1meg", 1e6),
    ("1MEG", 1e6),
    ("50f", 50e-15),
    ("10k", 1e4),
    ("2m", 2e-3),
    ("18", 18.0),
    (".5", 0.5),
    ("0.5e-6", 0.5e-6),
])
def test_number(text, value):
    assert number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("width, matches", [
    ("16.0000000144e-6", True),
    ("15.9999999856e-6", True),
    ("16.0000000176e-6", False),
    ("15.9999999824e-6", False),
], ids=["high_inside", "low_inside", "high_past", "low_past"])
def test_parameter_tolerance(width, matches, design):
    # 0.9e-9 and 1.1e-9 of 16 um, either side of the 1e-9 relative tolerance
    assert schematic._equal(width, 16e-6) is matches
    line = "XMb2n SB2N CAL2 VSS VSS sg13_lv_nmos w=16e-6"
    text = case("good").replace(line, line.replace("16e-6", width))
    assert text != case("good")
    if matches:
        check(text, design)
    else:
        with pytest.raises(SchematicError, match=f"XMb2n has w={width}, not 1.6e-05"):
            check(text, design)


@pytest.mark.parametrize("text", ["abc", "", "u", "1..2", "e-6"])
def test_number_refused(text):
    with pytest.raises(ValueError, match=re.escape(repr(text))):
        number(text)
