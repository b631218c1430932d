from dataclasses import dataclass
from pathlib import Path

from darlock.bgr import NMOS, PMOS, _mos, _plate, read_cell, spice_subcircuit
from darlock.design import DesignError, Plate, _number, _section

CELL = "bias"
PORTS = ("VDDA", "VCC", "IREF", "REF", "SENSE", "VB", "VSS")

# name, drain, gate, source, body, model, the design's key
FIXED = (
    # amplifier: PMOS pair folded into long NMOS sinks, NMOS cascodes, PMOS mirror onto VB
    ("XMpb", "pb", "pb", "VDDA", "VDDA", PMOS, "bias_p"),
    ("XMpt", "ps", "pb", "VDDA", "VDDA", PMOS, "tail"),
    ("XMp1", "f1", "REF", "ps", "VDDA", PMOS, "pair"),
    ("XMp2", "f2", "SENSEF", "ps", "VDDA", PMOS, "pair"),
    ("XMpn", "nb", "pb", "VDDA", "VDDA", PMOS, "bias_p"),
    ("XMnb", "nb", "nb", "VSS", "VSS", NMOS, "sink_bias"),
    ("XMs1", "f1", "nb", "VSS", "VSS", NMOS, "sink"),
    ("XMs2", "f2", "nb", "VSS", "VSS", NMOS, "sink"),
    ("XMpc", "nc", "pb", "VDDA", "VDDA", PMOS, "bias_p"),
    ("XMnc", "nc", "nc", "x", "VSS", NMOS, "cascode"),
    ("XMc1", "m1", "nc", "f1", "VSS", NMOS, "cascode"),
    ("XMc2", "VB", "nc", "f2", "VSS", NMOS, "cascode"),
    ("XMm1", "m1", "m1", "VDDA", "VDDA", PMOS, "mirror"),
    ("XMm2", "VB", "m1", "VDDA", "VDDA", PMOS, "mirror"),
    # hold: VCC sensed on gates only, so that VCC feeds nothing but the tank
    ("XMh1p", "dn", "VCC", "VDDA", "VDDA", PMOS, "sense_p"),
    ("XMh1n", "dn", "VCC", "VSS", "VSS", NMOS, "sense_n"),
    ("XMh2p", "up", "dn", "VDDA", "VDDA", PMOS, "logic_p"),
    ("XMh2n", "up", "dn", "VSS", "VSS", NMOS, "logic_n"),
    ("XMh3p", "swb", "sw", "VDDA", "VDDA", PMOS, "logic_p"),
    ("XMh3n", "swb", "sw", "VSS", "VSS", NMOS, "logic_n"),
    ("XMswp", "VB", "sw", "IREF", "VDDA", PMOS, "switch_p"),
    ("XMswn", "VB", "swb", "IREF", "VSS", NMOS, "switch_n"),
    ("XMrp", "VB", "sw", "rd", "VDDA", PMOS, "switch_p"),
    ("XMrn", "VB", "swb", "rd", "VSS", NMOS, "switch_n"),
    ("XMrun", "REF", "sw", "IREF", "VSS", NMOS, "run"),
)
RESISTORS = (("XRf", "SENSE", "SENSEF", "filter"), ("XRb", "pb", "VSS", "bias"), ("XRx", "x", "VSS", "fold"),
             ("XRd", "up", "sw", "delay"))
CAPACITORS = (("XCf", "SENSEF", "VSS", "filter"), ("XCc", "VB", "VSS", "compensation"), ("XCd", "sw", "VSS", "delay"))
# devices whose currents are copied from one another: each set must be drawn of one finger,
# because the kit's narrow-width shift of a finger moves a weak-inversion copy by a factor
SHARED_FINGER = (("bias_p", "tail"), ("sink_bias", "sink"))


@dataclass(frozen=True)
class Bias:
    path: Path
    kit: str
    replica: object             # Mos, one instance: a finger of Minj, gate VB, drain rd
    instances: int              # replica instances in parallel
    devices: dict               # FIXED's keys: Mos
    resistors: dict             # RESISTORS' keys: rhigh Plate
    capacitors: dict            # CAPACITORS' keys: cap_cmim Plate


def load(path):
    path = Path(path)
    data = read_cell(path, CELL)
    where = str(path)
    replica = _section(data, "replica", where)
    devices = _section(data, "devices", where)
    resistors = _section(data, "resistors", where)
    capacitors = _section(data, "capacitors", where)
    mos = _mos(data, "replica", where, NMOS)
    if mos.ng != 1:
        raise DesignError(f"{where}.replica.ng: {mos.ng}; the replica is repeated, one finger an instance")
    design = Bias(
        path=path, kit=data["kit"], replica=mos,
        instances=_number(replica, "instances", f"{where}.replica", 1, int),
        devices={key: _mos(devices, key, f"{where}.devices", model) for *_, model, key in FIXED},
        resistors={key: _plate(resistors, key, f"{where}.resistors") for *_, key in RESISTORS},
        capacitors={key: _plate(capacitors, key, f"{where}.capacitors") for *_, key in CAPACITORS})
    for keys in SHARED_FINGER:
        fingers = {(round(design.devices[key].finger_um, 6), design.devices[key].l_um) for key in keys}
        if len(fingers) != 1:
            raise DesignError(f"{where}.devices: {' and '.join(keys)} copy one another's current and must share "
                              f"one finger, not {' and '.join(f'{w:g}/{l:g} um' for w, l in sorted(fingers))}")
    return design


def _m(value_um):
    return value_um * 1e-6


def instances(design):
    """Every instance of the cell: name -> (nets, model, parameters). This list is the reference
    that the xschem netlist is checked against."""
    table = {}
    replica = design.replica
    for index in range(design.instances):
        table[f"XMrep{index}"] = (("rd", "VB", "VSS", "VSS"), NMOS,
                                  {"w": _m(replica.w_um), "l": _m(replica.l_um), "ng": 1})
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


def subcircuit(design):
    """The cell as a SPICE subcircuit for the sizing's benches, from the same instance list."""
    return spice_subcircuit(CELL, PORTS, instances(design))


def parked_ratio(core, design):
    """Minj's fingers over the replica's: while VCC is low the replica carries IREF, so Minj
    starts near this times IREF, less its degeneration by Rs. Both must be drawn of the same finger."""
    injection = core.injection
    finger = Plate(injection.w_um / injection.ng, injection.l_um)
    if (abs(finger.w_um - design.replica.w_um) > 1e-6 or abs(finger.l_um - design.replica.l_um) > 1e-6):
        raise DesignError(f"{design.path}: the replica is {design.replica.w_um:g}/{design.replica.l_um:g} um, "
                          f"not a finger of Minj ({finger.w_um:g}/{finger.l_um:g} um)")
    return injection.ng / design.instances
