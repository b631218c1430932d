import re
from pathlib import Path

from darlock import bgr, bias, design, schematic, tools
from darlock.design import BITS, DesignError

CELL = "ilfd2"
PORTS = ("VCC", "VDDA", "VSS", "INJ_P", "INJ_N", "OUT_P", "OUT_N", *(f"CAL{bit}" for bit in range(BITS)), "VREF")
KINDS = {"VCC": "iopin", "VDDA": "iopin", "VSS": "iopin", "OUT_P": "opin", "OUT_N": "opin", "VREF": "opin"}
BENCH_INCLUDE = "ilfd2_bench.inc"


def cells():
    """Each cell of the top: instance, cell, its ports and the top's nets on them, in order."""
    core = dict(zip(schematic.PORTS, schematic.PORTS))
    return (("xcore", schematic.CELL, schematic.PORTS, tuple(core[port] for port in schematic.PORTS)),
            ("xbgr", bgr.CELL, bgr.PORTS, bgr.PORTS),
            ("xbias", bias.CELL, bias.PORTS, bias.PORTS))


def expected(core):
    inductor = core.inductor
    table = {name: (nets, cell, {}) for name, cell, _, nets in cells()}
    table["XL1"] = (("OUT_P", "VCC", "OUT_N", "VSS"), "inductor3",
                    {"w": inductor.w_um * 1e-6, "s": inductor.s_um * 1e-6, "d": inductor.d_um * 1e-6,
                     "nr_r": inductor.turns})
    return table


def load(core_path, bgr_path, bias_path):
    """The three designs of the macro, checked against one another."""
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
    ratio = bias.mirror_ratio(core.core, bias_design)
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
                                f"* Minj's fingers over the bias cell's reference instances\n.param mirror_ratio={ratio:g}\n")
    return target, include
