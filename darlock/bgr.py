from dataclasses import dataclass
from pathlib import Path

from darlock.design import DesignError, Mos, Plate, _number, _section
from darlock.kit import require_kit
from darlock.tools import read_yaml

CELL = "bgr"
PORTS = ("VDDA", "VREF", "IREF", "VSS")
GROUPS = ("hbt", "amplifier", "mirror", "resistors", "other")    # mismatch shares of darlock mc
NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
VREF_TARGET = 0.3               # V (R12)
SHARES = {"hbt": 0.0030, "amplifier": 0.0020, "mirror": 0.0015, "resistors": 0.0010}   # sigma/mean of VREF
SPREAD_BUDGET = 0.0040          # sigma/mean of VREF, root sum of the shares

# Every fixed device of the amplifiers, the start-up and their bias: name, drain, gate, source,
# body, model, the design's key. Their sizes come from designs/bgr.yaml.
FIXED = (
    ("XMc3", "VREF", "cg", "d3", "d3", PMOS, "cascode_r3"),
    ("XMcR", "IREF", "cg", "dr", "dr", PMOS, "cascode"),
    ("XMps", "nbias", "VSS", "VDDA", "VDDA", PMOS, "standing"),
    ("XMnb", "nbias", "nbias", "VSS", "VSS", NMOS, "tail"),
    ("XMt1", "t1", "nbias", "VSS", "VSS", NMOS, "tail"),
    ("XMt2", "t2", "nbias", "VSS", "VSS", NMOS, "tail_second"),
    ("XM7", "cg", "nbias", "VSS", "VSS", NMOS, "tail_second"),
    ("XMn1", "o1x", "nb", "t1", "VSS", NMOS, "pair"),
    ("XMn2", "pg", "na", "t1", "VSS", NMOS, "pair"),
    ("XMn3", "o2x", "d3", "t2", "VSS", NMOS, "pair_second"),
    ("XMn4", "o2", "na", "t2", "VSS", NMOS, "pair_second"),
    ("XMl1", "o1x", "o1x", "VDDA", "VDDA", PMOS, "load"),
    ("XMl2", "pg", "o1x", "VDDA", "VDDA", PMOS, "load"),
    ("XMl3", "o2x", "o2x", "VDDA", "VDDA", PMOS, "load_second"),
    ("XMl4", "o2", "o2x", "VDDA", "VDDA", PMOS, "load_second"),
    ("XM6", "cg", "o2", "VDDA", "VDDA", PMOS, "output_second"),
    ("XMpd", "cs", "cs", "VDDA", "VDDA", PMOS, "sense_mirror"),
    ("XMpd2", "s", "cs", "VDDA", "VDDA", PMOS, "sense_mirror"),
    ("XMpdn", "s", "VDDA", "VSS", "VSS", NMOS, "release_pull"),
    ("XMst", "na", "s", "VDDA", "VDDA", PMOS, "start"),
    ("XMsb", "nbias", "s", "VDDA", "VDDA", PMOS, "start_bias"),
)
# fingers of the mirror's small size: name, drain, the design's key
MIRROR = (
    ("XMPA", "na", "a_fingers"),
    ("XMPR", "dr", "iref_fingers"),
    ("XMPT", "nbias", "bias_fingers"),
)
# the R1 branch's device and its copy in the R3 branch: one large size, the finger's W/L
COPIES = (("XMPB", "nb"), ("XMP3", "d3"))
AMPLIFIER = {"XMn1", "XMn2", "XMl1", "XMl2", "XMn3", "XMn4", "XMl3", "XMl4", "XM6", "XMc3", "XMcR"}
MIRRORED = {"XMPA", "XMPB", "XMP3", "XMPR"}
RESISTORS = (("XR1", "nb", "nb1", "r1"), ("XR2a", "na", "VSS", "r2a"), ("XR2b", "nb", "VSS", "r2b"),
             ("XR3", "VREF", "VSS", "r3"))


@dataclass(frozen=True)
class Array:
    group: int              # units beside the single one (8)
    m: int                  # npn13G2 instances of each of the group's units, Nx = 1
    k: int                  # current of the single unit over the group's
    rows: int
    columns: int
    dummies: int
    sense: int
    single_instance_ua: float
    single_nx: int = 1          # emitters (Nx) of every instance of the single unit
    group_nx: tuple = ()        # Nx of every instance of each of the group's units; () is all 1
    single_m: int = 0           # npn13G2 instances of the single unit; 0 is m

    @property
    def single(self):
        return self.single_m or self.m

    def nx(self, unit):
        """Nx of the instances of one of the group's units."""
        return self.group_nx[unit] if self.group_nx else 1

    @property
    def total(self):
        return self.active + self.dummies + self.sense

    @property
    def active(self):
        return self.single + self.group * self.m


@dataclass(frozen=True)
class Bandgap:
    path: Path
    kit: str
    origin: str
    supply_v: float
    array: Array
    unit: Plate                 # rppd segment
    segments: dict              # r1, r2a, r2b, r3: unit segments in series
    finger: Plate               # sg13_lv_pmos finger of the mirror
    fingers: dict               # MIRROR's keys
    copy: Mos                   # XMPB and XMP3
    devices: dict               # FIXED's keys: Mos
    compensation: Plate         # cap_cmim, pg to VDDA, repeated compensation_instances times
    miller: Plate               # cap_cmim, second amplifier
    r1_segment: Plate | None = None     # R1's own segment, which tunes the TC; None: the unit
    r3_segment: Plate | None = None     # R3's own segment, wide for its mismatch; None: the unit
    compensation_instances: int = 1

    def segment(self, key):
        own = {"r1": self.r1_segment, "r3": self.r3_segment}.get(key)
        return own if own is not None else self.unit


def spice_subcircuit(cell, ports, table):
    """A cell's SPICE subcircuit from its instance list, name -> (nets, model, parameters), for
    the benches of the sizing and the study."""
    lines = [f".subckt {cell} {' '.join(ports)}"]
    for name, (nets, model, params) in table.items():
        values = " ".join(f"{key}={value:.6g}" for key, value in params.items())
        lines.append(f"{name} {' '.join(nets)} {model} {values}")
    lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n"


def read_cell(path, cell):
    """The mapping of a cell's design file, its kit and cell checked."""
    data = read_yaml(path, DesignError, "design", "no such design file")
    if "kit" not in data:
        raise DesignError(f"{path}: 'kit' is missing")
    require_kit(data["kit"])
    if data.get("cell") != cell:
        raise DesignError(f"{path}: 'cell' is {data.get('cell')!r}, not '{cell}'")
    return data


def load(path):
    path = Path(path)
    data = read_cell(path, CELL)
    where = str(path)
    supply = data.get("supply_v")
    if isinstance(supply, bool) or not isinstance(supply, (int, float)) or not supply > 0:
        raise DesignError(f"{where}.supply_v: {supply!r} is not a positive supply")

    array = _section(data, "array", where)
    a = f"{where}.array"
    unit = _section(data, "resistors", where)
    mirror = _section(data, "mirror", where)
    devices = _section(data, "devices", where)
    caps = _section(data, "capacitors", where)
    bandgap = Bandgap(
        path=path, kit=data["kit"], origin=str(data.get("command", "")), supply_v=float(supply),
        array=Array(_number(array, "group", a, 1, int), _number(array, "unit_instances", a, 1, int),
                    _number(array, "k", a, 1, int), _number(array, "rows", a, 1, int),
                    _number(array, "columns", a, 1, int), _number(array, "dummies", a, 0, int),
                    _number(array, "sense", a, 1, int), _number(array, "single_instance_ua", a, 1e-3),
                    *_emitters(array, a), _number(array, "single_instances", a, 1, int)),
        unit=_plate(unit, "unit", f"{where}.resistors"),
        segments={key: _number(unit, f"{key}_segments", f"{where}.resistors", 1, int) for key in ("r1", "r2a", "r2b", "r3")},
        finger=_plate(mirror, "finger", f"{where}.mirror"),
        fingers={key: _number(mirror, key, f"{where}.mirror", 1, int) for _, _, key in MIRROR},
        copy=_mos(mirror, "copy", f"{where}.mirror", PMOS),
        devices={key: _mos(devices, key, f"{where}.devices", model) for *_, model, key in FIXED},
        compensation=_plate(caps, "compensation", f"{where}.capacitors"),
        compensation_instances=_number(caps, "compensation_instances", f"{where}.capacitors", 1, int),
        miller=_plate(caps, "miller", f"{where}.capacitors"),
        r1_segment=_plate(unit, "r1_segment", f"{where}.resistors") if "r1_segment" in unit else None,
        r3_segment=_plate(unit, "r3_segment", f"{where}.resistors") if "r3_segment" in unit else None)

    if bandgap.array.rows * bandgap.array.columns != bandgap.array.active:
        raise DesignError(f"{a}: rows x columns is not the {bandgap.array.active} active instances")
    if bandgap.array.sense != 1:
        raise DesignError(f"{a}.sense: {bandgap.array.sense}; the start-up has exactly one sense device")
    if bandgap.segments["r2b"] != bandgap.array.k * bandgap.segments["r2a"]:
        raise DesignError(f"{where}.resistors: r2b_segments must be k = {bandgap.array.k} times r2a_segments, "
                          "so that the two core branches keep the ratio k")
    if bandgap.fingers["a_fingers"] != bandgap.array.k:
        raise DesignError(f"{where}.mirror: a_fingers must be k = {bandgap.array.k}, one finger for each copy of branch B")
    finger_ratio = bandgap.finger.w_um / bandgap.finger.l_um
    copy_ratio = bandgap.copy.w_um / bandgap.copy.l_um
    if abs(copy_ratio / finger_ratio - 1) > 0.005:
        raise DesignError(f"{where}.mirror: copy W/L {copy_ratio:.4f} is not the finger's {finger_ratio:.4f}")
    return bandgap


def _emitters(array, where):
    """Nx of the single unit and of each of the group's units. The array's emitter-count fault
    changes them, and the schematic follows."""
    section = _section(array, "emitters", where)
    inner = f"{where}.emitters"
    single = _number(section, "single", inner, 1, int)
    group = section.get("group")
    count = array.get("group")
    if not isinstance(group, list) or len(group) != count:
        raise DesignError(f"{inner}.group: {group!r} is not a list of {count} emitter counts, one for each unit")
    values = []
    for index, value in enumerate(group):
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise DesignError(f"{inner}.group[{index}]: {value!r} is not a whole number of emitters of 1 or more")
        values.append(value)
    return single, tuple(values)


def _plate(data, key, where):
    section = _section(data, key, where)
    return Plate(_number(section, "w_um", f"{where}.{key}", 0.15), _number(section, "l_um", f"{where}.{key}", 0.13))


def _mos(data, key, where, model):
    section = _section(data, key, where)
    inner = f"{where}.{key}"
    return Mos(model, _number(section, "w_um", inner, 0.15), _number(section, "l_um", inner, 0.13),
               _number(section, "ng", inner, 1, int) if "ng" in section else 1)


# INSTANCES

def _m(value_um):
    return value_um * 1e-6


def instances(design):
    """Every instance of the cell: name -> (nets, model, parameters, mismatch group). This list
    is the reference that the xschem netlist is checked against, and the study's netlist."""
    array = design.array
    table = {}
    npn = {"Nx": 1}
    for index in range(array.single):
        table[f"XQA{index}"] = (("na", "na", "VSS", "VSS"), "npn13G2", {"Nx": array.single_nx}, "hbt")
    for unit in range(array.group):
        for index in range(array.m):
            table[f"XQB{unit}_{index}"] = (("nb1", "nb1", "VSS", "VSS"), "npn13G2", {"Nx": array.nx(unit)}, "hbt")
    for index in range(array.dummies):
        table[f"XQD{index}"] = (("VSS", "VSS", "VSS", "VSS"), "npn13G2", npn, "hbt")
    table["XQS"] = (("cs", "na", "VSS", "VSS"), "npn13G2", npn, "other")

    for name, start, end, key in RESISTORS:
        plate = design.segment(key)
        segment = {"w": _m(plate.w_um), "l": _m(plate.l_um), "b": 0}
        count = design.segments[key]
        nodes = [start] + [f"{key}_{index}" for index in range(1, count)] + [end]
        for index in range(count):
            table[f"{name}_{index}"] = ((nodes[index], nodes[index + 1], "VSS"), "rppd", segment, "resistors")

    finger = design.finger
    for name, drain, key in MIRROR:
        count = design.fingers[key]
        group = "mirror" if name in MIRRORED else "other"
        table[name] = ((drain, "pg", "VDDA", "VDDA"), PMOS,
                       {"w": _m(finger.w_um * count), "l": _m(finger.l_um), "ng": count}, group)
    copy = design.copy
    for name, drain in COPIES:
        table[name] = ((drain, "pg", "VDDA", "VDDA"), PMOS, {"w": _m(copy.w_um), "l": _m(copy.l_um), "ng": copy.ng}, "mirror")
    for name, drain, gate, source, body, model, key in FIXED:
        device = design.devices[key]
        group = "amplifier" if name in AMPLIFIER else "other"
        table[name] = ((drain, gate, source, body), model,
                       {"w": _m(device.w_um), "l": _m(device.l_um), "ng": device.ng}, group)

    for index in range(design.compensation_instances):
        table[f"XCpg{index}"] = (("pg", "VDDA"), "cap_cmim", {"w": _m(design.compensation.w_um),
                                                            "l": _m(design.compensation.l_um)}, "other")
    table["XCc2"] = (("cg", "o2"), "cap_cmim", {"w": _m(design.miller.w_um), "l": _m(design.miller.l_um)}, "other")
    return table


def subcircuit(design, mismatch=GROUPS, offset_v=0.0, probes=False):
    """The cell as a SPICE subcircuit for the study's benches. Instances outside the groups in
    mismatch get mm_ok=0. offset_v puts a source in series with the first amplifier's input on
    the nb side (the schematic has none), and probes adds 0 V sources in the branches whose
    currents the benches read."""
    lines = [f".subckt {CELL} {' '.join(PORTS)}"]
    for name, (nets, model, params, group) in instances(design).items():
        values = " ".join(f"{key}={value:.6g}" for key, value in params.items())
        flag = "" if group in mismatch else " mm_ok=0"
        if offset_v and name == "XMn1":
            nets = (nets[0], "nbp") + nets[2:]
            lines.append(f"Voffset nbp nb {offset_v:.6g}")
        if probes and name in ("XMPA", "XMP3", "XMPR", "XMPB"):
            nets = (f"{nets[0]}_probe",) + nets[1:]
            lines.append(f"V{name[1:]} {nets[0]} {nets[0][:-6]} 0")
        lines.append(f"{name} {' '.join(nets)} {model} {values}{flag}")
    lines.append(f".ends {CELL}")
    return "\n".join(lines) + "\n"
