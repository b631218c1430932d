from dataclasses import dataclass
from pathlib import Path

from darlock.bgr import NMOS, PMOS, _mos, _plate, read_cell
from darlock.design import DesignError, Mos, Plate, _number, _section

CELL = "bias"
PORTS = ("VDDA", "VCC", "IREF", "TAIL", "VB", "VSS")

# name, drain, gate, source, body, model, the design's key
FIXED = (
    # amplifier: PMOS pair, diode loads, both sides mirrored to VB
    ("XMp1", "n1", "IREF", "ps", "VDDA", PMOS, "pair"),
    ("XMp2", "n2", "TAILF", "ps", "VDDA", PMOS, "pair"),
    ("XMn1", "n1", "n1", "VSS", "VSS", NMOS, "load"),
    ("XMn2", "n2", "n2", "VSS", "VSS", NMOS, "load"),
    ("XMn3", "VB", "n1", "VSS", "VSS", NMOS, "load"),
    ("XMn4", "p4", "n2", "VSS", "VSS", NMOS, "load"),
    ("XMp4", "p4", "p4", "VDDA", "VDDA", PMOS, "mirror"),
    ("XMp3", "VB", "p4", "VDDA", "VDDA", PMOS, "mirror"),
    ("XMpb", "pb", "pb", "VDDA", "VDDA", PMOS, "tail"),
    ("XMpt", "ps", "pb", "VDDA", "VDDA", PMOS, "tail"),
    # hold: VCC sensed on gates only, so that VCC feeds nothing but the tank
    ("XMh1p", "dn", "VCC", "VDDA", "VDDA", PMOS, "sense_p"),
    ("XMh1n", "dn", "VCC", "VSS", "VSS", NMOS, "sense_n"),
    ("XMh2p", "up", "dn", "VDDA", "VDDA", PMOS, "logic_p"),
    ("XMh2n", "up", "dn", "VSS", "VSS", NMOS, "logic_n"),
    ("XMh3p", "swb", "sw", "VDDA", "VDDA", PMOS, "logic_p"),
    ("XMh3n", "swb", "sw", "VSS", "VSS", NMOS, "logic_n"),
    ("XMswp", "VB", "sw", "IREF", "VDDA", PMOS, "switch_p"),
    ("XMswn", "VB", "swb", "IREF", "VSS", NMOS, "switch_n"),
)
RESISTORS = (("XRf", "TAIL", "TAILF", "filter"), ("XRb", "pb", "VSS", "bias"), ("XRd", "up", "sw", "delay"))
CAPACITORS = (("XCf", "TAILF", "VSS", "filter"), ("XCc", "VB", "VSS", "compensation"), ("XCd", "sw", "VSS", "delay"))


@dataclass(frozen=True)
class Bias:
    path: Path
    kit: str
    reference: Mos              # one instance: a finger of Minj, drain IREF, gate VB
    instances: int              # reference instances in parallel
    devices: dict               # FIXED's keys: Mos
    resistors: dict             # RESISTORS' keys: rhigh Plate
    capacitors: dict            # CAPACITORS' keys: cap_cmim Plate


def load(path):
    path = Path(path)
    data = read_cell(path, CELL)
    where = str(path)
    reference = _section(data, "reference", where)
    devices = _section(data, "devices", where)
    resistors = _section(data, "resistors", where)
    capacitors = _section(data, "capacitors", where)
    mos = _mos(data, "reference", where, NMOS)
    if mos.ng != 1:
        raise DesignError(f"{where}.reference.ng: {mos.ng}; the reference device is repeated, one finger an instance")
    return Bias(
        path=path, kit=data["kit"], reference=mos,
        instances=_number(reference, "instances", f"{where}.reference", 1, int),
        devices={key: _mos(devices, key, f"{where}.devices", model) for *_, model, key in FIXED},
        resistors={key: _plate(resistors, key, f"{where}.resistors") for *_, key in RESISTORS},
        capacitors={key: _plate(capacitors, key, f"{where}.capacitors") for *_, key in CAPACITORS})


def _m(value_um):
    return value_um * 1e-6


def instances(design):
    """Every instance of the cell: name -> (nets, model, parameters). This list is the reference
    that the xschem netlist is checked against."""
    table = {}
    reference = design.reference
    for index in range(design.instances):
        table[f"XMref{index}"] = (("IREF", "VB", "VSS", "VSS"), NMOS,
                                  {"w": _m(reference.w_um), "l": _m(reference.l_um), "ng": 1})
    for name, drain, gate, source, body, model, key in FIXED:
        device = design.devices[key]
        table[name] = ((drain, gate, source, body), model,
                       {"w": _m(device.w_um), "l": _m(device.l_um), "ng": device.ng})
    for name, start, end, key in RESISTORS:
        plate = design.resistors[key]
        table[name] = ((start, end, "VSS"), "rhigh", {"w": _m(plate.w_um), "l": _m(plate.l_um), "b": 0})
    for name, top, bottom, key in CAPACITORS:
        plate = design.capacitors[key]
        table[name] = ((top, bottom), "cap_cmim", {"w": _m(plate.w_um), "l": _m(plate.l_um)})
    return table


def mirror_ratio(core, design):
    """Minj's fingers over the reference device's: the tail current's programmed value is this
    times IREF. Both must be drawn of the same finger."""
    injection = core.injection
    finger = Plate(injection.w_um / injection.ng, injection.l_um)
    if (abs(finger.w_um - design.reference.w_um) > 1e-6 or abs(finger.l_um - design.reference.l_um) > 1e-6):
        raise DesignError(f"{design.path}: the reference device is {design.reference.w_um:g}/{design.reference.l_um:g} um, "
                          f"not a finger of Minj ({finger.w_um:g}/{finger.l_um:g} um)")
    return injection.ng / design.instances
