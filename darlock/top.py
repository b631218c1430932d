import re
from pathlib import Path

from darlock import bgr, bias, design, schematic, sense, tools
from darlock.design import BITS, DesignError

CELL = "ilfd2"
PORTS = ("VCC", "VDDA", "VSS", "INJ_P", "INJ_N", "OUT_P", "OUT_N", *(f"CAL{bit}" for bit in range(BITS)), "VREF")
KINDS = {"VCC": "iopin", "VDDA": "iopin", "VSS": "iopin", "OUT_P": "opin", "OUT_N": "opin", "VREF": "opin"}
BENCH_INCLUDE = "ilfd2_bench.inc"
RATIO_TOLERANCE = 0.02          # the sense cell's Rref/Rs against the core's tail over the bandgap's IREF


def cells():
    """Each cell of the top: instance, cell, its ports and the top's nets on them, in order."""
    core = dict(zip(schematic.PORTS, schematic.PORTS))
    return (("xcore", schematic.CELL, schematic.PORTS, tuple(core[port] for port in schematic.PORTS)),
            ("xbgr", bgr.CELL, bgr.PORTS, bgr.PORTS),
            ("xbias", bias.CELL, bias.PORTS, bias.PORTS),
            ("xsense", sense.CELL, sense.PORTS, sense.PORTS))


def expected(core):
    inductor = core.inductor
    table = {name: (nets, cell, {}) for name, cell, _, nets in cells()}
    table["XL1"] = (("OUT_P", "VCC", "OUT_N", "VSS"), "inductor3",
                    {"w": inductor.w_um * 1e-6, "s": inductor.s_um * 1e-6, "d": inductor.d_um * 1e-6,
                     "nr_r": inductor.turns})
    return table


def tail_ratio(core_path, bgr_path, sense_design):
    """Rref over Rs of the sense cell, which must be the tail current that the core was sized at
    over the IREF that the bandgap was sized to deliver, within RATIO_TOLERANCE."""
    sizing = tools.read_yaml(core_path, DesignError, "design", "no such design file").get("sizing")
    bandgap = tools.read_yaml(bgr_path, DesignError, "design", "no such design file").get("sizing")
    try:
        itail = float(sizing["itail_a"])
        iref = float(bandgap["iref_finger_ua"]) * 1e-6 * int(bandgap["iref_fingers"])
    except (KeyError, TypeError, ValueError):
        raise DesignError(f"{core_path} needs sizing.itail_a and {bgr_path} sizing.iref_finger_ua and iref_fingers: "
                          "write them with darlock size ilfd and darlock size bgr --iref") from None
    if not (itail > 0 and iref > 0):
        raise DesignError(f"the tail ({itail:g} A) and IREF ({iref:g} A) of the designs must be above zero")
    wanted = itail / iref
    if abs(sense_design.ratio / wanted - 1) > RATIO_TOLERANCE:
        raise DesignError(f"{sense_design.path}: Rref is {sense_design.ratio} times Rs, but the core's "
                          f"{itail * 1e3:g} mA over the bandgap's {iref * 1e6:.1f} uA of IREF is {wanted:.3f}")
    return sense_design.ratio


def load(core_path, bgr_path, bias_path):
    """The designs of the macro, checked against one another."""
    core = design.load(core_path)
    bandgap = bgr.load(bgr_path)
    bias_design = bias.load(bias_path)
    for other in (bandgap, bias_design):
        if other.kit != core.kit:
            raise DesignError(f"{other.path}: kit {other.kit}, not {core.kit} as {core.path}")
    if core.core.tail is not None:
        raise DesignError(f"{core_path}: the bias cell sets Minj alone; a design with Mtail has no top")
    if len(core.core.band_select) != BITS:
        raise DesignError(f"{core_path}: {len(core.core.band_select)} band bits, not the top's {BITS}")
    bias.parked_ratio(core.core, bias_design)
    ratio = tail_ratio(core_path, bgr_path, core.sense)
    return core, bandgap, bias_design, ratio


def symbol(cell, ports):
    return tools.templates().get_template("cell.sym.j2").render(cell=cell, ports=ports)


def render(core, sources, folder):
    environment = tools.templates()
    environment.filters["si"] = schematic.si
    # symbols by absolute path: xschem runs in a scratch folder
    placed = [(name, str((folder / f"{cell}.sym").resolve()), nets, -500 + 450 * index, -200)
              for index, (name, cell, _, nets) in enumerate(cells())]
    ports = [(port, KINDS.get(port, "ipin")) for port in PORTS]
    return environment.get_template("ilfd2.sch.j2").render(sources=sources, ports=ports, cells=placed,
                                                           inductor=core.inductor)


def write(core_path, bgr_path, bias_path, out):
    """The top's schematic and symbols in OUT/xschem, its netlist in OUT/netlist and the benches'
    include in OUT/spice. A netlist that does not match the designs is not written, and one of an
    earlier run is removed."""
    core, _, _, ratio = load(core_path, bgr_path, bias_path)
    out = Path(out)
    folder = out / "xschem"
    target = out / "netlist" / f"{CELL}.spice"
    for name, cell, ports, _ in cells():
        schematic._replace(folder / f"{cell}.sym", symbol(cell, ports))
    sources = ", ".join(re.sub(r"[{}\\]", "", Path(path).name) for path in (core_path, bgr_path, bias_path))
    top = folder / f"{CELL}.sch"
    schematic._replace(top, render(core, sources, folder))
    try:
        text = schematic.netlist(top)
        schematic.compare(text, CELL, PORTS, expected(core))
    except schematic.SchematicError:
        target.unlink(missing_ok=True)
        raise
    schematic._replace(target, text)
    include = out / "spice" / BENCH_INCLUDE
    schematic._replace(include, "* ilfd2 bench constants, written by darlock top from the designs; do not edit\n"
                                "* Rref over Rs of the sense cell: the tail's programmed value over IREF\n"
                                f".param mirror_ratio={ratio:g}\n")
    return target, include
