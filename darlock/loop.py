"""Loop gain of an amplifier loop by Middlebrook's double injection, without opening its DC
path: the net is cut in two with a 0 V source between the halves, and a voltage injection in
that source and a current injection into the load half each give one ratio. Both are exact for
a loop through one net, wherever the cut falls (R. D. Middlebrook, "Measurement of loop gain
in feedback systems"); T follows from the two ratios.

The cut: MOS drains and capacitors drive (NET_drive), MOS gates and resistors load (NET)."""
from pathlib import Path

import numpy as np

from darlock import wrdata

MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
CAPACITORS = ("cap_cmim", "cap_rfcmim")
RESISTORS = ("rppd", "rhigh", "rsil")
SWEEP = "dec 20 10 10g"
LEAST_MARGIN_DEG = 45.0


class LoopError(RuntimeError):
    pass


# BREAK

def _logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _side(tokens, net):
    """Which side of the break each terminal of an instance on net takes, by position: 'drive',
    'load' or None where the instance does not touch net."""
    name = tokens[0]
    kind = name[0].upper()
    if kind == "X":
        model = next((token for token in tokens[1:] if "=" not in token and token.lower() in
                      {*MOS, *CAPACITORS, *RESISTORS, "npn13g2"}), None)
        if model is None:
            nets = [token for token in tokens[1:] if "=" not in token][:-1]
            if net in nets:
                raise LoopError(f"{name} on {net} is no kit device; flatten the cell before breaking its loop")
            return None
        nets = tokens[1:tokens.index(model)]
        model = model.lower()
    elif kind in "CR":
        nets, model = tokens[1:3], {"C": "capacitor", "R": "resistor"}[kind]
    elif kind in "GE":
        # a controlled source: its output pair drives, its controlling pair loads
        nets = tokens[1:5]
        positions = {index for index, node in enumerate(nets) if node == net}
        if not positions:
            return None
        if positions <= {0, 1}:
            return "drive"
        if positions <= {2, 3}:
            return "load"
        raise LoopError(f"{name}: {net} is on both its output and its controlling pair")
    elif kind in "MQDJVIFHBLK":
        if net in tokens[1:5]:
            raise LoopError(f"{name} on {net}: a SPICE primitive of kind {kind} can't be put on either side of the break")
        return None
    else:
        return None
    if net not in nets:
        return None
    positions = [index for index, node in enumerate(nets) if node == net]
    if model in MOS:
        if positions == [0]:
            return "drive"
        if positions == [1]:
            return "load"
        raise LoopError(f"{name}: {net} is on a terminal other than a MOS drain or gate")
    if model in CAPACITORS or model == "capacitor":
        return "drive"
    if (model in RESISTORS or model == "resistor") and positions in ([0], [1]):
        return "load"
    raise LoopError(f"{name} ({model}) on {net} can't be put on either side of the break")


def split(netlist, cell, net, port=False):
    """The netlist with cell's net cut in two. MOS drains and capacitors go to NET_drive, MOS gates
    and resistors stay on NET, and a 0 V source Vloop_NET from NET to NET_drive and a current
    source Iloop_NET into NET stand in the cut for the two injections. With port, net may be a
    port of cell, and whatever the cell drives through it stays on the load side."""
    lines = _logical_lines(netlist)
    inside, found, sides, out = False, False, [], []
    for line in lines:
        tokens = line.split()
        head = tokens[0].lower() if tokens else ""
        if head == ".subckt" and len(tokens) > 1 and tokens[1] == cell:
            inside, found = True, True
            if net in tokens[2:] and not port:
                raise LoopError(f"{net} is a port of {cell}; break an inner net")
        elif inside and head == ".ends":
            if not sides:
                raise LoopError(f"{cell} has no net {net}")
            if "drive" not in sides or ("load" not in sides and not port):
                raise LoopError(f"{net} of {cell} has no {'drain or capacitor' if 'drive' not in sides else 'gate or resistor'}: "
                                "nothing to break")
            out.append(f"Vloop_{net} {net} {net}_drive dc 0 ac 0")
            out.append(f"Iloop_{net} 0 {net} dc 0 ac 0")
            inside = False
        elif inside and tokens and not head.startswith(("*", ".")):
            if any(token.startswith(f"{net}__") for token in tokens[1:]):
                raise LoopError(f"{net} of {cell} is in RC pieces; break it on a netlist without them")
            side = _side(tokens, net)
            if side:
                sides.append(side)
            if side == "drive":
                tokens = [f"{net}_drive" if token == net else token for token in tokens]
                line = " ".join(tokens)
        out.append(line)
    if not found:
        raise LoopError(f"the netlist has no subcircuit {cell}")
    if inside:
        raise LoopError(f"the subcircuit {cell} has no .ends")
    return "\n".join(out) + "\n"


# DECK

def analysis(nets, instance="x1", sweep=SWEEP, outer=None):
    """The lines of a control block for each net of split(): a voltage injection and then a current
    injection, each with every other cut closed, and their tables loop_NET_v.txt and
    loop_NET_i.txt. outer names the node of a net cut at a port, {net: node}, since ngspice
    knows a port by its net outside the cell."""
    outer = outer or {}
    lines = []
    for net in nets:
        source, current = f"v.{instance}.vloop_{net}", f"i.{instance}.iloop_{net}"
        load = outer.get(net, f"{instance}.{net}")
        lines += [f"alter {source} acmag=1", f"ac {sweep}",
                  f"wrdata loop_{net}_v.txt v({load}) v({instance}.{net}_drive)",
                  f"alter {source} acmag=0", f"alter {current} acmag=1", f"ac {sweep}",
                  f"wrdata loop_{net}_i.txt i({source})", f"alter {current} acmag=0"]
    return "\n".join(lines) + "\n"


# RESULTS

def _complex_table(path, vectors):
    """wrdata of AC vectors: frequency, real, imaginary for each vector."""
    rows = wrdata.rows(path, 3 * vectors, LoopError)
    if len(rows) < 3:
        raise LoopError(f"{path}: {len(rows)} rows, too few for a loop gain")
    data = np.array(rows)
    frequency = data[:, 0]
    for index in range(1, vectors):
        if not np.array_equal(data[:, 3 * index], frequency):
            raise LoopError(f"{path}: the vectors have different frequencies")
    return frequency, [data[:, 3 * index + 1] + 1j * data[:, 3 * index + 2] for index in range(vectors)]


def double_injection(voltage_ratio, current_ratio):
    """Middlebrook's loop gain from the voltage ratio Tv = -v(drive)/v(load) and the current ratio
    Ti = i(towards the drive)/i(into the load): T = (Tv Ti - 1) / (Tv + Ti + 2)."""
    tv, ti = np.asarray(voltage_ratio, dtype=complex), np.asarray(current_ratio, dtype=complex)
    return (tv * ti - 1) / (tv + ti + 2)


def loop_gain(folder, net):
    """Frequency and T of the loop through net from the two tables that control() writes."""
    frequency, (load, drive) = _complex_table(Path(folder) / f"loop_{net}_v.txt", 2)
    current_frequency, (towards_drive,) = _complex_table(Path(folder) / f"loop_{net}_i.txt", 1)
    if not np.array_equal(frequency, current_frequency):
        raise LoopError(f"{folder}: the two injections of {net} have different sweeps")
    if np.any(load == 0) or np.any(towards_drive == 1):
        raise LoopError(f"{folder}: the injection of {net} reached nothing")
    return frequency, double_injection(-drive / load, towards_drive / (1 - towards_drive))


def margin(frequency, gain):
    """Phase margin in degrees and the unity-gain frequency of a loop gain T (negative feedback
    reads T > 0 at low frequency). Where |T| crosses unity more than once, the least margin."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.size < 3 or frequency.size != gain.size:
        raise LoopError("a loop gain needs three or more points, one for each frequency")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))):
        raise LoopError("the loop gain is not finite")
    if not (frequency[0] > 0 and np.all(np.diff(frequency) > 0)):
        raise LoopError("the frequencies do not rise from above zero")
    magnitude = np.abs(gain)
    if not magnitude[0] > 1:
        raise LoopError(f"|T| is {magnitude[0]:.3g} at {frequency[0]:.3g} Hz: the loop gain never exceeds unity")
    if not gain[0].real > 0:
        raise LoopError(f"T is {gain[0]:.3g} at {frequency[0]:.3g} Hz: the loop is positive feedback at low frequency")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    above = magnitude > 1
    crossings = np.flatnonzero(above[:-1] != above[1:])
    if not crossings.size or above[-1]:
        raise LoopError(f"|T| is still {magnitude[-1]:.3g} at {frequency[-1]:.3g} Hz: no unity crossing within the sweep")
    found = []
    for index in crossings:
        low, high = np.log(magnitude[index]), np.log(magnitude[index + 1])
        share = low / (low - high)
        log_f = np.log(frequency[index]) + share * (np.log(frequency[index + 1]) - np.log(frequency[index]))
        angle = phase[index] + share * (phase[index + 1] - phase[index])
        found.append((180.0 + angle, float(np.exp(log_f))))
    least = min(found, key=lambda entry: entry[0])
    return float(least[0]), least[1]
