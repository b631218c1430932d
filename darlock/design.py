import math
from dataclasses import dataclass
from pathlib import Path


from darlock.inductor.geometry import Geometry
from darlock.kit import require_kit
from darlock.tools import read_yaml


class DesignError(ValueError):
    pass


@dataclass(frozen=True)
class Mos:
    model: str
    w_um: float
    l_um: float
    ng: int

    @property
    def finger_um(self):
        return self.w_um / self.ng


@dataclass(frozen=True)
class Plate:
    w_um: float
    l_um: float


@dataclass(frozen=True)
class Bit:
    cap: Plate              # output to the switch node, cap_cmim
    switch: Mos             # switch node to VSS, gate on CALn


@dataclass(frozen=True)
class Core:
    nx: int
    injection: Mos
    tail: Mos | None        # None: Minj carries the whole tail
    coupling_cap: Plate
    bias_resistor: Plate
    tank_cap: Plate
    load_resistor: Plate    # rppd from OUT_P to OUT_N; sets the loaded Q
    band_select: tuple      # Bit for CAL0 to CAL3, the same on each side


@dataclass(frozen=True)
class Design:
    path: Path
    kit: str
    origin: str
    core: Core
    inductor: Geometry
    sense: object = None    # sense.Sense: Rs in Minj's source and Rref, from the file the YAML names


def _section(data, key, where):
    value = data.get(key) if isinstance(data, dict) else None
    if not isinstance(value, dict):
        raise DesignError(f"{where}: '{key}' is missing or not a mapping")
    return value


def _number(data, key, where, low, kind=float):
    if key not in data:
        raise DesignError(f"{where}: '{key}' is missing")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DesignError(f"{where}.{key}: {value!r} is not a number")
    if not math.isfinite(value):
        raise DesignError(f"{where}.{key}: {value!r} is not a finite number")
    if kind is int and value != int(value):
        raise DesignError(f"{where}.{key}: {value!r} is not a whole number")
    if value < low:
        raise DesignError(f"{where}.{key}: {value} is below the least allowed {low}")
    return kind(value)


def _mos(data, where):
    model = data.get("model")
    if model != "sg13_lv_nmos":
        raise DesignError(f"{where}.model: {model!r} is not sg13_lv_nmos")
    mos = Mos(model, _number(data, "w_um", where, 0.15), _number(data, "l_um", where, 0.13),
              _number(data, "ng", where, 1, int))
    if mos.finger_um < 0.3 or round(mos.finger_um * 100, 6) != round(mos.finger_um * 100):
        # the PCell draws no contacts on a narrower finger, or one off the 10 nm grid
        raise DesignError(f"{where}: finger width {mos.finger_um:g} um must be 0.3 um or more, "
                          "on a 10 nm grid")
    return mos


def _plate(data, where, low_w, low_l):
    return Plate(_number(data, "w_um", where, low_w), _number(data, "l_um", where, low_l))


BITS = 4


def _band_select(core):
    bits = core.get("band_select")
    if not isinstance(bits, list) or len(bits) != BITS:
        raise DesignError(f"core.band_select: a list of {BITS} bits (CAL0 to CAL{BITS - 1}) is needed")
    result = []
    for index, bit in enumerate(bits):
        where = f"core.band_select[{index}]"
        if not isinstance(bit, dict):
            raise DesignError(f"{where}: not a mapping")
        result.append(Bit(_plate(_section(bit, "cap", where), f"{where}.cap", 1.14, 1.14),
                          _mos(_section(bit, "switch", where), f"{where}.switch")))
    return tuple(result)


def load(path):
    path = Path(path)
    data = read_yaml(path, DesignError, "design", "no such design file")
    if "kit" not in data:
        raise DesignError(f"{path}: 'kit' is missing")
    require_kit(data["kit"])
    core = _section(data, "core", "design")
    pair = _section(core, "pair", "core")
    if pair.get("model") != "npn13G2":
        raise DesignError(f"core.pair.model: {pair.get('model')!r} is not npn13G2")
    nx = _number(pair, "nx", "core.pair", 1, int)
    if nx > 10:
        raise DesignError(f"core.pair.nx: {nx} is above the PCell's 10 emitters")
    tank = _section(data, "tank_inductor", "design")
    sense_file = data.get("sense")
    if not isinstance(sense_file, str) or not sense_file:
        raise DesignError(f"{path}: 'sense' must name the sense cell's design file, relative to this one")
    # the sense cell's loader builds on this module's helpers, so it is imported here
    from darlock import sense as senses
    sense = senses.load(path.parent / sense_file)
    if sense.kit != data["kit"]:
        raise DesignError(f"{sense.path}: kit {sense.kit}, not {data['kit']} as {path}")
    inductor = Geometry(_number(tank, "w_um", "tank_inductor", 0.0), _number(tank, "s_um", "tank_inductor", 0.0),
                        _number(tank, "d_um", "tank_inductor", 0.0), _number(tank, "turns", "tank_inductor", 1, int))
    return Design(
        path=path,
        kit=data["kit"],
        origin=str(data.get("origin", "")),
        core=Core(
            nx=nx,
            injection=_mos(_section(core, "injection", "core"), "core.injection"),
            tail=_mos(_section(core, "tail", "core"), "core.tail") if core.get("tail") is not None else None,
            coupling_cap=_plate(_section(core, "coupling_cap", "core"), "core.coupling_cap", 1.14, 1.14),
            bias_resistor=_plate(_section(core, "bias_resistor", "core"), "core.bias_resistor", 0.5, 0.96),
            tank_cap=_plate(_section(core, "tank_cap", "core"), "core.tank_cap", 1.14, 1.14),
            load_resistor=_plate(_section(core, "load_resistor", "core"), "core.load_resistor", 0.5, 0.5),
            band_select=_band_select(core),
        ),
        inductor=inductor,
        sense=sense,
    )
