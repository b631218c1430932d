import math
import os
import re
import shutil
import tempfile
from dataclasses import dataclass
from pathlib import Path

from darlock import bgr, bias, sense, tools
from darlock.design import BITS, Design
from darlock.kit import xschem_rc

CELL = "ilfd2_core"
PORTS = ("OUT_P", "OUT_N", "INJ_P", "INJ_N", "TAIL", "SENSE", "VB", *(f"CAL{bit}" for bit in range(BITS)), "VSS")
XSCHEM_TIMEOUT_S = 120

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*")


class SchematicError(RuntimeError):
    pass


@dataclass(frozen=True)
class Instance:
    name: str
    nets: tuple
    model: str
    params: dict


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple
    kind: type              # the design class that this cell is drawn from
    expected: object        # design -> {instance: (nets, model, params)}
    context: object         # design -> template variables


# RENDER

def si(value_um):
    """Micrometres as an xschem value in metres, e.g. 54.0 -> 54e-6."""
    text = f"{value_um:.6f}".rstrip("0").rstrip(".")
    return f"{text}e-6"


def _divider(design):
    core = design.core
    return dict(nx=core.nx, injection=core.injection, coupling_cap=core.coupling_cap,
                bias_resistor=core.bias_resistor, tank_cap=core.tank_cap,
                load_resistor=core.load_resistor, band_select=core.band_select)


def _bandgap(design):
    return dict(array=design.array, unit=design.unit, segments=design.segments,
                plates={key: design.segment(key) for key in design.segments},
                finger=design.finger, fingers=design.fingers, copy=design.copy, devices=design.devices,
                compensation=design.compensation, compensation_instances=design.compensation_instances,
                miller=design.miller)


def _bias(design):
    placed = []
    for index, (name, drain, gate, source, body, model, key) in enumerate(bias.FIXED):
        kind = "pmos" if model == bias.PMOS else "nmos"
        column, row = index % 6, index // 6
        placed.append((name, drain, gate, source, body, kind, key, -300 + 220 * column, -750 + 180 * row))
    split = next(index for index, entry in enumerate(placed) if entry[0].startswith("XMh"))
    hold = [(*entry[:7], entry[7], entry[8] + 500) for entry in placed[split:]]
    return dict(replica=design.replica, instances=design.instances, amplifier=placed[:split], hold=hold,
                devices=design.devices, resistors=design.resistors, capacitors=design.capacitors)


def _sense(design):
    return dict(unit=design.unit, rs_units=design.rs_units, rref_units=design.rref_units)


def cell_of(design):
    for cell in CELLS:
        if isinstance(design, cell.kind):
            return cell
    raise SchematicError(f"no schematic is drawn from a {type(design).__name__}")


def render(design):
    cell = cell_of(design)
    environment = tools.templates()
    environment.filters["si"] = si
    source = re.sub(r"[{}\\]", "", Path(design.path).name)
    return environment.get_template(f"{cell.name}.sch.j2").render(source=source, **cell.context(design))


# NETLIST

def xschem_command(program, schematic, folder, cell):
    return [program, "-n", "-s", "-q", "-x",
            "--rcfile", str(xschem_rc()),
            "--tcl", "set undo_type memory; set top_is_subckt 1",
            "-o", str(folder), "-N", f"{cell}.spice",
            str(Path(schematic).resolve())]


def netlist(schematic):
    # xschem names the .subckt after the file, so the file must be named after its cell
    cell = Path(schematic).stem
    program = shutil.which("xschem")
    if program is None:
        raise SchematicError("xschem is not on PATH: install xschem to netlist the schematic")
    rc = xschem_rc()
    if not rc.is_file():
        raise SchematicError(f"the kit has no xschemrc at {rc}")

    with tempfile.TemporaryDirectory(prefix="darlock-xschem-") as scratch:
        folder = Path(scratch)
        # xschem exits quietly without a netlist when HOME has no .xschem folder, so run it
        # with a HOME of its own that has one; this also keeps a user's xschemrc out of the run.
        home = folder / "home"
        (home / ".xschem").mkdir(parents=True)
        env = dict(os.environ, HOME=str(home), PWD=str(folder))
        command = xschem_command(program, schematic, folder, cell)
        result = tools.run(command, folder, env, XSCHEM_TIMEOUT_S, SchematicError, schematic)
        produced = folder / f"{cell}.spice"
        if not produced.is_file() or produced.stat().st_size == 0:
            raise SchematicError(f"xschem wrote no netlist for {schematic}{tools.tail(result.stderr)}")
        return produced.read_text(errors="replace")


# CHECK

def number(text):
    match = NUMBER.fullmatch(text.strip().lower())
    if match is None:
        raise ValueError(f"{text!r} is not a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def _equal(text, value):
    try:
        return text is not None and math.isclose(number(text), value, rel_tol=1e-9)
    except ValueError:
        return False


def parse(text, cell=CELL):
    """Return the port list and the instances of the subcircuit named cell in a netlist."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line:
            lines.append(line)

    start = next((i for i, line in enumerate(lines)
                  if line.split()[0].lower() == ".subckt" and line.split()[1:2] == [cell]), None)
    if start is None:
        raise SchematicError(f"the netlist has no .subckt {cell}")
    end = next((i for i in range(start + 1, len(lines)) if lines[i].split()[0].lower() == ".ends"),
               None)
    if end is None:
        raise SchematicError(f"the .subckt {cell} has no .ends")
    ports = tuple(lines[start].split()[2:])

    instances = {}
    for line in lines[start + 1:end]:
        if line.startswith(("*", ".")):
            continue
        tokens = line.split()
        bare = [token for token in tokens[1:] if "=" not in token]
        params = dict(token.split("=", 1) for token in tokens[1:] if "=" in token)
        if not bare:
            raise SchematicError(f"instance line without nets: {line}")
        if tokens[0] in instances:
            raise SchematicError(f"instance {tokens[0]} appears twice")
        instances[tokens[0]] = Instance(tokens[0], tuple(bare[:-1]), bare[-1], params)
    return ports, instances


def expected(design):
    core = design.core

    def mos(device):
        return {"w": device.w_um * 1e-6, "l": device.l_um * 1e-6, "ng": device.ng}

    def plate(device):
        return {"w": device.w_um * 1e-6, "l": device.l_um * 1e-6}

    pair = {"Nx": core.nx}
    coupling = plate(core.coupling_cap)
    bias = {**plate(core.bias_resistor), "b": 0}
    tank = plate(core.tank_cap)
    instances = {
        "XQ1": (("OUT_P", "OUT_N", "TAIL", "VSS"), "npn13G2", pair),
        "XQ2": (("OUT_N", "OUT_P", "TAIL", "VSS"), "npn13G2", pair),
        "XMinj": (("TAIL", "GINJ", "SENSE", "VSS"), "sg13_lv_nmos", mos(core.injection)),
        "XMdummy": (("VSS", "GDUM", "VSS", "VSS"), "sg13_lv_nmos", mos(core.injection)),
        "XCinjp": (("INJ_P", "GINJ"), "cap_cmim", coupling),
        "XCinjn": (("INJ_N", "GDUM"), "cap_cmim", coupling),
        "XRbinj": (("VB", "GINJ", "VSS"), "rhigh", bias),
        "XRbdum": (("VB", "GDUM", "VSS"), "rhigh", bias),
        "XCtp": (("OUT_P", "VSS"), "cap_cmim", tank),
        "XCtn": (("OUT_N", "VSS"), "cap_cmim", tank),
        "XRload": (("OUT_P", "OUT_N", "VSS"), "rppd", {**plate(core.load_resistor), "b": 0}),
    }
    if core.tail is not None:
        instances["XMtail"] = (("TAIL", "VB", "VSS", "VSS"), "sg13_lv_nmos", mos(core.tail))
    for index, bit in enumerate(core.band_select):
        for side, output in (("p", "OUT_P"), ("n", "OUT_N")):
            node = f"SB{index}{side.upper()}"
            instances[f"XCb{index}{side}"] = ((output, node), "cap_cmim", plate(bit.cap))
            instances[f"XMb{index}{side}"] = ((node, f"CAL{index}", "VSS", "VSS"), "sg13_lv_nmos", mos(bit.switch))
    return instances


def _bandgap_expected(design):
    return {name: (nets, model, params) for name, (nets, model, params, _) in bgr.instances(design).items()}


CELLS = (Cell(CELL, PORTS, Design, expected, _divider),
         Cell(bgr.CELL, bgr.PORTS, bgr.Bandgap, _bandgap_expected, _bandgap),
         Cell(bias.CELL, bias.PORTS, bias.Bias, bias.instances, _bias),
         Cell(sense.CELL, sense.PORTS, sense.Sense, sense.instances, _sense))


def check(text, design):
    """Raise SchematicError unless the netlist holds exactly the circuit of DESIGN."""
    cell = cell_of(design)
    return compare(text, cell.name, cell.ports, cell.expected(design))


def compare(text, cell, ports, wanted):
    """Raise SchematicError unless the .subckt cell of the netlist has exactly these ports and
    the instances of wanted, {name: (nets, model, params)}, and nothing else."""
    declared, instances = parse(text, cell)
    problems = []
    if declared != ports:
        problems.append(f".subckt {cell} ports are {' '.join(declared)}, not {' '.join(ports)}")

    for name, instance in instances.items():
        multiplier = instance.params.get("m", "1")
        if not _equal(multiplier, 1):
            problems.append(f"{name} has m={multiplier}; only m=1 is allowed")
        if name not in wanted:
            kind = "an ideal element" if not name.upper().startswith("X") else "not in the design"
            problems.append(f"instance {name} is {kind}")
    for name, (nets, model, params) in wanted.items():
        instance = instances.get(name)
        if instance is None:
            problems.append(f"instance {name} is missing")
            continue
        if instance.model != model:
            problems.append(f"{name} is a {instance.model}, not a {model}")
        if instance.nets != nets:
            problems.append(f"{name} connects {' '.join(instance.nets)}, not {' '.join(nets)}")
        for key, value in params.items():
            found = instance.params.get(key)
            if not _equal(found, value):
                problems.append(f"{name} has {key}={found}, not {value:g}")

    if problems:
        raise SchematicError(f"the {cell} netlist does not match the design:\n  "
                             + "\n  ".join(problems))
    return instances


# WRITE

def _replace(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(f".{path.name}.partial")
    partial.write_text(text)
    os.replace(partial, path)


def write(design, out):
    cell = cell_of(design)
    out = Path(out)
    schematic = out / "xschem" / f"{cell.name}.sch"
    target = out / "netlist" / f"{cell.name}.spice"
    _replace(schematic, render(design))
    # xschem takes a subcircuit's port order from a symbol beside the schematic, so an old
    # symbol of the cell is written again first
    symbol = out / "xschem" / f"{cell.name}.sym"
    if symbol.exists():
        _replace(symbol, tools.templates().get_template("cell.sym.j2").render(cell=cell.name, ports=cell.ports))

    # Drop the netlist of an earlier run on failure: it no longer matches the schematic.
    try:
        text = netlist(schematic)
        check(text, design)
    except SchematicError:
        target.unlink(missing_ok=True)
        raise
    _replace(target, text)
    return target


# STUDY NETLIST

def subcircuit(design, shift=None):
    """The circuit of DESIGN as a SPICE subcircuit, from the same instance list that the
    xschem netlist is checked against, for the sizing's benches. shift, (um, V), lengthens Minj
    and raises its threshold through a source in series with its gate."""
    lines = [f".subckt {CELL} {' '.join(PORTS)}"]
    for name, (nets, model, params) in expected(design).items():
        if shift is not None and name == "XMinj":
            length_um, threshold_v = shift
            params = {**params, "l": params["l"] + length_um * 1e-6}
            nets = (nets[0], "GINJ_SHIFTED") + nets[2:]
            lines.append(f"VSHIFT GINJ_SHIFTED GINJ {-threshold_v:.6g}")
        values = " ".join(f"{key}={value:.6g}" for key, value in params.items())
        lines.append(f"{name} {' '.join(nets)} {model} {values}")
    lines.append(f".ends {CELL}")
    return "\n".join(lines) + "\n"
