from pathlib import Path

from darlock.design import BITS, DesignError
from darlock.layout import devices, magic
from darlock.layout.draw import Canvas, Rect, snap

NAME = "ilfd2_core"
PORTS = ["OUT_P", "OUT_N", "INJ_P", "INJ_N", "TAIL", "SENSE", "VB", *(f"CAL{bit}" for bit in range(BITS)), "VSS"]

RING = 0.62             # width of the substrate rings
RISER = 1.2             # tail riser on Metal2
SENSE = 2.2             # Minj's source route, for the whole tail at the kit's 1 mA/um on Metal1
SENSE_SPACE = 0.3       # SENSE to Minj, the tail and VB
RESISTOR_ROOM = 5.2     # row width beyond both bias resistors: gate offsets and VB's drop
ROW_RING_GAP = 1.2      # devices to their substrate ring
CAP_GAP = 5.0           # between the coupling capacitors, where VB runs down
TRACE_TM1 = 2.0         # injection and output traces on TopMetal1
SIDE_SPACE_TM1 = 1.8    # trace to its side shields
SIDE_TM1 = 1.64
ROUTE = 0.5             # injection gate routes on Metal3
ROUTE_MARGIN = 1.5      # gate route to the outer edge of its coupling capacitor
SIDE_SPACE = 0.3
SIDE = 0.5
STACK_TM1 = 1.64        # Metal1 to TopMetal1 stacks
COLUMN_GAP = 2.0        # collector stack to the capacitor column
CAP_SPACE = 2.0         # between the MIM plates of a column
NODE_STACK = 1.0        # switch node, Metal2 to Metal5
SWITCH_SPACE = 0.5      # drain bus of a switch to the gate strap of the one above
LOAD_SPACE = 1.0        # top switch to the load resistor
DRAIN_CENTRE = sum(devices.DRAIN_BUS) / 2
DRAIN_HALF = (devices.DRAIN_BUS[1] - devices.DRAIN_BUS[0]) / 2


def write(design, folder):
    canvas = draw(design.core)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{NAME}.gds"
    partial = folder / f"{NAME}.part.gds"
    canvas.write(partial)
    partial.replace(path)
    return path


def draw(core):
    if core.tail is not None:
        raise DesignError("core.tail: the layout draws no Mtail, as Minj carries the whole tail, "
                          "so a design with a tail section can't be drawn")
    plates = {"core.coupling_cap": core.coupling_cap, "core.tank_cap": core.tank_cap,
              **{f"core.band_select[{number}].cap": bit.cap for number, bit in enumerate(core.band_select)}}
    for where, plate in plates.items():
        if min(plate.w_um, plate.l_um) < magic.CMIM_LEAST_UM:
            raise DesignError(f"{where}: {plate.w_um:g} x {plate.l_um:g} um is below the "
                              f"{magic.CMIM_LEAST_UM:g} um side that Magic's cap_cmim draws cleanly")
    canvas = Canvas(NAME)
    coupling = core.coupling_cap
    plate = (coupling.w_um + 1.2, coupling.l_um + 1.2)
    bits = core.band_select

    # FLOORPLAN
    # x: symmetric about the centre, as wide as the widest of the coupling capacitors, the tail
    # row and the two capacitor columns beside the pair
    inj_width = canvas.extent("nmos", devices.mos_parameters(core.injection)).width
    resistor = core.bias_resistor
    extent = canvas.extent("rhigh", devices.resistor_parameters(resistor), rotation=90)
    # the bias resistors lie under the row, one from each outer gate towards the middle, with
    # VB's drop between them: short devices get a wider gap to make room. SENSE drops from
    # Minj's side of the gap into the capacitors' gap, so the row's gap is never narrower.
    gap = max(CAP_GAP + 2 * SENSE_SPACE, 2 * snap((2 * extent.width + RESISTOR_ROOM - 2 * inj_width) / 2))
    row_width = 2 * inj_width + gap
    nx = core.nx
    extent_q = canvas.extent("npn13G2", {"Nx": nx})
    extent_m = canvas.extent("npn13G2", {"Nx": nx}, mirror=True)
    column_offset = 0.5 + extent_q.width + 0.6 + STACK_TM1 + COLUMN_GAP
    widest = max([core.tank_cap.w_um] + [bit.cap.w_um for bit in bits])
    centre = snap(max(CAP_GAP / 2 + plate[0], row_width / 2 + ROW_RING_GAP + RING, column_offset + widest + 0.6)
                  + 2.0 + RING)
    width = 2 * centre
    mim_bottom = RING + 5.5

    # TAIL ROW
    row_bottom = mim_bottom + coupling.l_um + 0.6 + 1.2 + RING + ROW_RING_GAP + 2.6  # room for the bias resistors
    x_inj = snap(centre - row_width / 2)
    x_dummy = snap(x_inj + inj_width + gap)
    row_top = row_bottom + core.injection.finger_um
    minj = devices.mos(canvas, x_inj, row_bottom, core.injection, row_top)
    mdummy = devices.mos(canvas, x_dummy, row_bottom, core.injection, row_top)
    x_routes = (minj.gate_poly.x0 + 0.3, mdummy.gate_poly.x1 - 0.3)

    # tail bus, and Mdummy's drain on its source
    canvas.rect("Metal2", minj.drain.x1 - 0.01, minj.drain.y0, centre + RISER / 2, minj.drain.y1)
    for end in (mdummy.drain.x0, mdummy.drain.x1 - 0.4):
        tie = Rect(end, mdummy.source.y0, end + 0.4, mdummy.drain.y1)
        canvas.rect("Metal1", tie)
        canvas.rect("Metal2", tie)
        canvas.cuts("Via1", Rect(tie.x0 + 0.05, mdummy.source.y0 + 0.05, tie.x1 - 0.05, mdummy.source.y1 - 0.05))

    # COUPLING CAPACITORS
    # a row wider than the capacitors pushes them apart, so that each gate route rises
    # straight from its capacitor's bottom plate
    x_coupling = min(centre - CAP_GAP / 2 - plate[0] + 0.6, snap(x_routes[0] - ROUTE_MARGIN))
    cinj_p = devices.mim(canvas, x_coupling, mim_bottom, coupling)
    cinj_n = devices.mim(canvas, width - x_coupling - coupling.w_um, mim_bottom, coupling)

    # BIAS RESISTORS
    res_y = snap(minj.gate_poly.y0 - 0.6 - extent.y1)
    rb_inj = devices.rhigh(canvas, minj.gate_poly.x0 + 1.4 - extent.x0, res_y, resistor, rotation=90)
    rb_dum = devices.rhigh(canvas, mdummy.gate_poly.x1 - 1.4 - extent.x1, res_y, resistor, rotation=90)
    for end, gate in ((rb_inj.ends[0], minj.gate), (rb_dum.ends[-1], mdummy.gate)):
        canvas.rect("Metal1", end.cx - 0.15, end.cy, end.cx + 0.15, gate.y0 + 0.01)

    # VB
    # the resistor's end pads are too narrow for a Via1 with its end-cap enclosure: widen them
    level = rb_inj.ends[-1].cy
    vb_line = Rect(rb_inj.ends[-1].cx - 0.21, level - 0.23, rb_dum.ends[0].cx + 0.21, level + 0.23)
    canvas.rect("Metal2", vb_line)
    for end in (rb_inj.ends[-1], rb_dum.ends[0]):
        pad = canvas.rect("Metal1", end.cx - 0.21, end.y0, end.cx + 0.21, end.y1)
        canvas.cuts("Via1", pad.grown(-0.05))
    vb_down = canvas.rect("Metal2", centre - 0.3, 0.0, centre + 0.3, vb_line.y1)

    # SENSE
    # Minj's source bus is strapped on Metal1 and drops to Metal2 beside the device. The
    # capacitors' gap leaves under 2 um beside VB, so SENSE runs down it as a Metal2 to Metal4
    # stack, with Metal3 and Metal4 alone over the VB line.
    column = Rect(centre - CAP_GAP / 2, 0.0, vb_down.x0 - SENSE_SPACE, minj.drain.y0 - SENSE_SPACE)
    run = Rect(max(minj.drain.x1, minj.active.x1) + SENSE_SPACE, column.y1 - SENSE, column.x1, column.y1)
    canvas.rect("Metal1", minj.source.x0, minj.source.y0, min(run.x0 + SENSE, run.x1), minj.source.y0 + SENSE)
    canvas.via("Metal1", "Metal2", run)
    canvas.via("Metal2", "Metal4", Rect(column.x0, vb_line.y1 + SENSE_SPACE, column.x1, column.y1))
    canvas.via("Metal3", "Metal4", Rect(column.x0, vb_line.y0 - SENSE_SPACE, column.x1, vb_line.y1 + SENSE_SPACE))
    sense = canvas.via("Metal2", "Metal4", Rect(column.x0, 0.0, column.x1, vb_line.y0 - SENSE_SPACE))

    # TAIL ROW RING
    row_ring = Rect(min(minj.gate_poly.x0, rb_inj.body.x0) - ROW_RING_GAP - RING,
                    rb_inj.body.y0 - ROW_RING_GAP - RING,
                    max(mdummy.gate_poly.x1, rb_dum.body.x1) + ROW_RING_GAP + RING,
                    mdummy.drain.y1 + ROW_RING_GAP + RING)
    devices.ptap_ring(canvas, row_ring, RING)
    canvas.rect("Metal1", mdummy.source.x1 - 0.01, mdummy.source.y0, row_ring.x1 - RING, mdummy.source.y1)

    # INJECTION GATE ROUTES
    for cap, gate, x_route in zip((cinj_p, cinj_n), (minj.gate, mdummy.gate), x_routes):
        _gate_route(canvas, cap, gate, x_route, row_ring)

    # PAIR
    y_emitter = snap(row_ring.y1 + 1.2 - min(extent_q.y0, extent_m.y0))
    q1 = devices.npn(canvas, centre - 0.5 - extent_q.x1, y_emitter, nx)
    q2 = devices.npn(canvas, centre + 0.5 - extent_m.x0, y_emitter, nx, mirror=True)
    canvas.rect("Metal2", q1.emitter.x1 - 0.01, y_emitter - 0.5, q2.emitter.x0 + 0.01, y_emitter + 0.5)
    tail = canvas.rect("Metal2", centre - RISER / 2, minj.drain.y0,
                       centre + RISER / 2, y_emitter + 0.5)  # the whole 2 mA tail
    top_bridge = Rect(q1.collector.x1 - 0.01, max(q1.collector.y0, q2.base.y0),
                      q2.base.x0 + 0.01, min(q1.collector.y1, q2.base.y1))
    low_bridge = Rect(q1.base.x1 - 0.01, max(q1.base.y0, q2.collector.y0),
                      q2.collector.x0 + 0.01, min(q1.base.y1, q2.collector.y1))
    canvas.rect("Metal1", top_bridge)
    canvas.rect("Metal1", low_bridge)

    # TANK CAPACITORS
    tank = core.tank_cap
    half = STACK_TM1 / 2
    stack_p = Rect(q1.outline.x0 - 0.6 - STACK_TM1, q1.collector.cy - half,
                   q1.outline.x0 - 0.6, q1.collector.cy + half)
    stack_n = Rect(q2.outline.x1 + 0.6, q2.collector.cy - half,
                   q2.outline.x1 + 0.6 + STACK_TM1, q2.collector.cy + half)
    for stack, bar in ((stack_p, q1.collector), (stack_n, q2.collector)):
        canvas.via("Metal1", "TopMetal1", stack)
        canvas.rect("Metal1", min(stack.x1, bar.x1) - 0.01, bar.y0, max(stack.x0, bar.x0) + 0.01, bar.y1)
    inner_p, inner_n = centre - column_offset, centre + column_offset  # inner MIM edges of the two columns
    tank_bottom = row_ring.y1 + 1.8
    ct_p = devices.mim(canvas, inner_p - tank.w_um, tank_bottom, tank)
    ct_n = devices.mim(canvas, inner_n, tank_bottom, tank)

    # BAND SELECT
    ring_bottom = max(q1.outline.y1, q2.outline.y1, stack_p.y1, stack_n.y1) + ROW_RING_GAP
    rows = _band_rows(canvas, bits, ct_p.mim.y1, ring_bottom + RING + ROW_RING_GAP)
    ring_x0 = snap(inner_p + 0.6 + NODE_STACK + 0.3)
    x_switch = ring_x0 + RING + ROW_RING_GAP
    switches = []
    caps = ([ct_p], [ct_n])
    for bit, y in zip(bits, rows):
        sides = []
        for side, inner in ((-1, inner_p), (1, inner_n)):
            x_cap = inner - bit.cap.w_um if side < 0 else inner
            caps[side > 0].append(devices.mim(canvas, x_cap, y - bit.cap.l_um / 2, bit.cap))
            x_device = x_switch if side < 0 else width - x_switch
            y_device = y - DRAIN_CENTRE - bit.switch.finger_um  # drain bus level with the capacitor's centre
            switch = devices.mos(canvas, x_device, y_device, bit.switch, mirror=side > 0)
            # switch node from the bottom plate, down the stack and along Metal2 to the drains
            node = Rect(inner - side * 0.5, y - NODE_STACK / 2,
                        inner - side * (0.6 + NODE_STACK), y + NODE_STACK / 2)
            canvas.via("Metal2", "Metal5", node)
            drain_end = switch.drain.x0 if side < 0 else switch.drain.x1
            canvas.rect("Metal2", node.cx, switch.drain.y0, drain_end - side * 0.01, switch.drain.y1)
            sides.append(switch)
        switches.append(sides)

    # LOAD RESISTOR
    load = core.load_resistor
    extent_r = canvas.extent("rppd", devices.resistor_parameters(load), rotation=90)
    lead = max(load.w_um, TRACE_TM1)
    load_bottom = rows[-1] + DRAIN_HALF + LOAD_SPACE + (lead - load.w_um) / 2
    rload = devices.rppd(canvas, centre - (extent_r.x0 + extent_r.x1) / 2, load_bottom - extent_r.y0, load,
                         rotation=90)
    stacks = []
    for end, side in zip(rload.ends, (-1, 1)):
        outer = end.x0 if side < 0 else end.x1
        reach = outer + side * (0.3 + STACK_TM1)
        pad = canvas.rect("Metal1", reach, end.cy - lead / 2, end.x1 if side < 0 else end.x0, end.cy + lead / 2)
        stacks.append(canvas.via("Metal1", "TopMetal1", Rect(reach, pad.y0, reach - side * STACK_TM1, pad.y1)))

    # BAND SELECT RING
    ring_x0 = min(ring_x0, stacks[0].x0 - ROW_RING_GAP - RING)
    ring_top = max(rows[-1] + DRAIN_HALF, rload.body.y1, stacks[0].y1) + ROW_RING_GAP + RING
    band_ring = Rect(ring_x0, ring_bottom, width - ring_x0, ring_top)
    devices.ptap_ring(canvas, band_ring, RING)
    for left, right in switches:
        canvas.rect("Metal1", band_ring.x0 + RING - 0.01, left.source.y0, left.source.x0 + 0.01, left.source.y1)
        canvas.rect("Metal1", right.source.x1 - 0.01, right.source.y0, band_ring.x1 - RING + 0.01, right.source.y1)

    # OUTLINE
    column_top = max(y + bit.cap.l_um / 2 + 0.6 for bit, y in zip(bits, rows))
    height = snap(max(column_top, band_ring.y1, q1.outline.y1, q2.outline.y1) + 3.0 + RING)
    outline = Rect(0.0, 0.0, width, height)
    devices.ptap_ring(canvas, outline, RING)
    # join the inner rings to the cell's with metal; through the substrate alone, the sources
    # of Mdummy and the switches would hang on the substrate resistance
    for x0, x1 in ((RING - 0.01, row_ring.x0 + 0.01), (row_ring.x1 - 0.01, width - RING + 0.01)):
        canvas.rect("Metal1", x0, row_ring.cy - 1.0, x1, row_ring.cy + 1.0)
    canvas.rect("Metal1", centre - 1.0, band_ring.y1 - 0.01, centre + 1.0, height - RING + 0.01)

    # TANK GROUND
    for cap, edge in ((ct_p, 0.0), (ct_n, width)):
        x_stack = (0.05, RING - 0.05) if edge == 0.0 else (width - RING + 0.05, width - 0.05)
        tab = Rect(x_stack[0], cap.bottom.cy - 0.6, x_stack[1], cap.bottom.cy + 0.6)
        canvas.via("Metal1", "Metal5", tab)
        canvas.rect("Metal5", min(tab.x0, cap.bottom.x0), tab.y0, max(tab.x1, cap.bottom.x1), tab.y1)

    # OUTPUTS
    # The spine's inner edge lines up with the widest top plate of its column. Magic widens the
    # plate of a capacitor under 2.04 um to 1.64 um, and the 20 nm step it would leave beside
    # the spine is a notch under TM1.b.
    for side, stack, column, load_stack, name in ((-1, stack_p, caps[0], stacks[0], "OUT_P"),
                                                  (1, stack_n, caps[1], stacks[1], "OUT_N")):
        plates = [cap.top for cap in column]
        edge = max(plate.x1 for plate in plates) if side < 0 else min(plate.x0 for plate in plates)
        spine = canvas.rect("TopMetal1", edge, min(stack.y0, plates[0].y0), edge + side * TRACE_TM1, height)
        facing = stack.x0 if side < 0 else stack.x1
        canvas.rect("TopMetal1", edge + side * 0.1, stack.y0, facing - side * 0.1, stack.y1)
        facing = load_stack.x1 if side < 0 else load_stack.x0
        canvas.rect("TopMetal1", edge + side * 0.1, load_stack.y0, facing, load_stack.y1)
        canvas.label("TopMetal1", name, spine.cx, height - 0.5)

    # INJECTION INPUTS
    for cap, name in ((cinj_p, "INJ_P"), (cinj_n, "INJ_N")):
        trace = _injection_trace(canvas, cap)
        canvas.label("TopMetal1", name, trace.cx, 0.5)

    # BAND CONTROL
    for number, (left, right) in enumerate(switches):
        line = canvas.rect("Metal1", left.gate.x1 - 0.01, left.gate.y0, right.gate.x0 + 0.01, left.gate.y1)
        canvas.label("Metal1", f"CAL{number}", centre, line.cy)

    # LABELS
    canvas.label("Metal2", "VB", vb_down.cx, 0.3)
    canvas.label("Metal2", "SENSE", sense.cx, 0.3)
    canvas.label("Metal2", "TAIL", tail.cx, tail.cy)
    canvas.label("Metal1", "VSS", RING / 2, height / 2)
    return canvas


def _band_rows(canvas, bits, tank_top, floor):
    """Centre heights of the band-select rows, lowest bit first, each row as tall as the
    taller of its capacitor and its switch."""
    rows = []
    for number, bit in enumerate(bits):
        extent = canvas.extent("nmos", devices.mos_parameters(bit.switch))
        below = DRAIN_CENTRE + bit.switch.finger_um - extent.y0  # drain bus centre to the gate's foot
        if number == 0:
            y = max(tank_top + CAP_SPACE + bit.cap.l_um / 2, floor + below)
        else:
            y = max(rows[-1] + bits[number - 1].cap.l_um / 2 + CAP_SPACE + bit.cap.l_um / 2,
                    rows[-1] + DRAIN_HALF + SWITCH_SPACE + below)
        rows.append(snap(y))
    return rows


def _gate_route(canvas, cap, gate, x_route, row_ring):
    """Metal3 from the coupling capacitor's bottom plate to the gate strap, over a Metal2 ground plane."""
    cap_stack = Rect(x_route - 0.21, cap.mim.y1 + 0.1, x_route + 0.21, cap.mim.y1 + 0.52)
    canvas.via("Metal3", "Metal5", cap_stack)
    # below the strap: centred on it, the stack's Metal1 and Metal2 would come too close to
    # the device's own strips
    gate_stack = Rect(x_route - 0.21, gate.y0 - 0.32, x_route + 0.21, gate.y0 + 0.1)
    canvas.via("Metal1", "Metal3", gate_stack)
    canvas.rect("Metal3", x_route - ROUTE / 2, cap_stack.y0, x_route + ROUTE / 2, gate_stack.y1)

    reach = ROUTE / 2 + SIDE_SPACE + SIDE
    plane = Rect(x_route - reach - 0.1, cap.mim.y1 - 0.5, x_route + reach + 0.1, gate_stack.y0 - 0.3)
    canvas.rect("Metal2", plane)
    for sign in (-1, 1):
        inner = x_route + sign * (ROUTE / 2 + SIDE_SPACE)
        side = canvas.rect("Metal3", inner, plane.y0, inner + sign * SIDE, plane.y1)
        canvas.cuts("Via2", side.grown(-0.05))
    canvas.cuts("Via1", Rect(plane.x0, row_ring.y0, plane.x1, row_ring.y0 + RING).grown(-0.06))


def _injection_trace(canvas, cap):
    """TopMetal1 from the cell's lower edge to the capacitor's top plate, between and over ground."""
    centre = cap.top.cx
    trace = canvas.rect("TopMetal1", centre - TRACE_TM1 / 2, 0.0, centre + TRACE_TM1 / 2, cap.top.y0 + 0.1)
    reach = TRACE_TM1 / 2 + SIDE_SPACE_TM1 + SIDE_TM1
    plane = canvas.rect("Metal5", centre - reach - 0.3, 0.05, centre + reach + 0.3, cap.mim.y0 - 0.9)
    for sign in (-1, 1):
        inner = centre + sign * (TRACE_TM1 / 2 + SIDE_SPACE_TM1)
        side = canvas.rect("TopMetal1", inner, 0.0, inner + sign * SIDE_TM1, cap.top.y0 - 1.69)
        canvas.cuts("TopVia1", side.grown(-0.42))
    canvas.via("Metal1", "Metal4", Rect(plane.x0 + 0.05, 0.05, plane.x1 - 0.05, RING - 0.05))
    canvas.cuts("Via4", Rect(plane.x0 + 0.1, 0.1, plane.x1 - 0.1, RING - 0.1))
    return trace

