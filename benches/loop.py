"""The loop bench: the phase margin of each amplifier loop of a cell, by Middlebrook's double
injection (darlock/loop.py), with every loop's DC path kept. signoff runs it as a command bench
from the project's root, once for each corner and sample:

    .venv/bin/python -m benches.loop benches/loop_bgr.sp pg cg

The first argument is the fixture: a deck that feeds the cell, instance X1, with no control
block. Each further argument is a net of the cell that carries one loop, or INSTANCE.PORT: a port of a
cell placed inside it, cut with everything outside that cell on the load side (the bias cell's
VB in the macro: `benches/loop_bias.sp xbias.VB`). The netlist of
$SIGNOFF_NETLIST is cut at every net (each loop is injected with the others closed), put in one
deck with $SIGNOFF_HEADER and the fixture, and run in $SIGNOFF_DIR. It prints for each net

    NET_margin_deg = phase margin      NET_crossover_hz = unity-gain frequency
    margin_deg = phase margin          (once for each net: the row judges every loop)

A missing variable or file, a failed run, a table that is short or garbled, a loop without a
unity crossing in 10 Hz to 10 GHz or one that is positive feedback at 10 Hz exits 1 and prints
no figure. `python -m` from the root takes darlock from this tree.
"""
import os
import sys
from pathlib import Path

from darlock import loop, spice

ROOT = Path(__file__).resolve().parents[1]
TIMEOUT_S = 600


class BenchError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"${name} is not set; signoff runs this bench")
    return value


def read(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise BenchError(f"{what} {path}: can't be read ({error.strerror})") from None


def instance(fixture):
    """The cell and the instance name of the fixture's X1 line."""
    for line in fixture.splitlines():
        tokens = [token for token in line.split() if "=" not in token]
        if tokens and tokens[0].lower() == "x1":
            if len(tokens) < 3:
                raise BenchError(f"the fixture's X1 line names no cell: {line.strip()!r}")
            return tokens[-1], "x1"
    raise BenchError("the fixture has no instance X1 of the cell")


def inner(netlist, cell, name):
    """The cell and the ports of instance name inside the subcircuit cell: {port: net outside}."""
    lines, inside, call = loop._logical_lines(netlist), False, None
    definitions = {}
    for line in lines:
        tokens = line.split()
        if tokens and tokens[0].lower() == ".subckt" and len(tokens) > 1:
            definitions[tokens[1]] = tokens[2:]
            inside = tokens[1] == cell
        elif tokens and tokens[0].lower() == ".ends":
            inside = False
        elif inside and tokens and tokens[0].lower() == name.lower():
            call = [token for token in tokens[1:] if "=" not in token]
    if call is None:
        raise BenchError(f"the subcircuit {cell} has no instance {name}")
    subcell, nets = call[-1], call[:-1]
    if subcell not in definitions:
        raise BenchError(f"{name} of {cell} is a {subcell}, which the netlist does not define")
    if len(definitions[subcell]) != len(nets):
        raise BenchError(f"{name} of {cell} has {len(nets)} nets where {subcell} has {len(definitions[subcell])} ports")
    return subcell, dict(zip(definitions[subcell], nets))


def deck(header, netlist, fixture, nets):
    """nets are nets of the fixture's cell, or INSTANCE.PORT: a port of a cell inside it, cut with
    whatever lies outside that cell on the load side."""
    cell, name = instance(fixture)
    lines = []
    for net in nets:
        if "." in net:
            child, port = net.split(".", 1)
            subcell, ports = inner(netlist, cell, child)
            if port not in ports:
                raise BenchError(f"{subcell} has no port {port}")
            netlist = loop.split(netlist, subcell, port, port=True)
            lines.append(loop.analysis([port], f"{name}.{child}", outer={port: f"{name}.{ports[port]}"}))
        else:
            netlist = loop.split(netlist, cell, net)
            lines.append(loop.analysis([net], name))
    # signoff fills in $ROOT only in the decks it runs itself
    body = [line.replace("$ROOT", str(ROOT)) for line in fixture.splitlines() if line.strip().lower() != ".end"]
    title, rest = body[0], body[1:]
    return (f"{title}\n.include {header}\n{netlist}\n" + "\n".join(rest)
            + "\n.control\n" + "".join(lines) + ".endc\n.end\n")


def main(argv):
    if len(argv) < 2:
        raise BenchError("usage: python -m benches.loop FIXTURE NET [NET ...]")
    fixture_path, nets = argv[0], argv[1:]
    folder = Path(environment("SIGNOFF_DIR"))
    header, netlist_path = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    read(header, "the header")
    text = deck(header, read(netlist_path, "the netlist"), read(fixture_path, "the fixture"), nets)
    try:
        spice.batch(text, folder, "loop", TIMEOUT_S)
    except spice.SpiceError as error:
        raise BenchError(str(error)) from None
    figures = []
    for net in nets:
        frequency, gain = loop.loop_gain(folder, net.split(".")[-1])
        figures.append((net.split(".")[-1], *loop.margin(frequency, gain)))
    for net, margin, crossover in figures:
        print(f"{net}_margin_deg = {margin:.4g}")
        print(f"{net}_crossover_hz = {crossover:.4g}")
    for net, margin, _ in figures:
        print(f"margin_deg = {margin:.4g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BenchError, loop.LoopError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
