from pathlib import Path

from darlock.layout import devices
from darlock.layout.draw import Canvas, Rect, snap

NAME = "ilfd2_core"
PORTS = ["OUT_P", "OUT_N", "INJ_P", "INJ_N", "TAIL", "VB", "VSS"]

RING = 0.62             # width of the substrate rings
DEVICE_GAP = 1.0        # between the tail devices
RESISTOR_ROOM = 5.2     # row width beyond both bias resistors: gate offsets and the VB riser
ROW_RING_GAP = 1.2      # devices to their substrate ring
CAP_GAP = 5.0           # between the coupling capacitors, where VB runs down
TRACE_TM1 = 2.0         # injection and output traces on TopMetal1
SIDE_SPACE_TM1 = 1.8    # trace to its side shields
SIDE_TM1 = 1.64
ROUTE = 0.5             # injection gate routes on Metal3
SIDE_SPACE = 0.3
SIDE = 0.5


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
    canvas = Canvas(NAME)
    coupling = core.coupling_cap
    plate = (coupling.w_um + 1.2, coupling.l_um + 1.2)

    # FLOORPLAN
    # x: coupling capacitors side by side; the tail row is centred over them
    left = RING + 2.0
    cap_left = left
    cap_right = cap_left + plate[0] + CAP_GAP
    centre = cap_left + plate[0] + CAP_GAP / 2
    mim_bottom = RING + 5.5

    # COUPLING CAPACITORS
    cinj_p = devices.mim(canvas, cap_left + 0.6, mim_bottom, coupling)
    cinj_n = devices.mim(canvas, cap_right + 0.6, mim_bottom, coupling)

    # TAIL ROW
    inj_width = canvas.extent("nmos", devices.mos_parameters(core.injection)).width
    tail_width = canvas.extent("nmos", devices.mos_parameters(core.tail)).width
    resistor = core.bias_resistor
    extent = canvas.extent("rhigh", devices.rhigh_parameters(resistor), rotation=90)
    # the bias resistors lie under the row, one from each outer gate towards the middle, with
    # VB's riser between them: short devices get wider gaps to make room
    gap = max(DEVICE_GAP, snap((2 * extent.width + RESISTOR_ROOM - 2 * inj_width - tail_width) / 2))
    row_width = 2 * inj_width + tail_width + 2 * gap
    row_bottom = cinj_p.bottom.y1 + 1.2 + RING + ROW_RING_GAP + 2.6  # room for the bias resistors
    x_inj = snap(centre - row_width / 2)
    x_tail = snap(x_inj + inj_width + gap)
    x_dummy = snap(x_tail + tail_width + gap)
    row_top = row_bottom + max(core.injection.finger_um, core.tail.finger_um)
    minj = devices.mos(canvas, x_inj, row_bottom, core.injection, row_top)
    mtail = devices.mos(canvas, x_tail, row_bottom, core.tail, row_top)
    mdummy = devices.mos(canvas, x_dummy, row_bottom, core.injection, row_top)

    # tail and ground buses of the row
    canvas.rect("Metal2", minj.drain.x1 - 0.01, minj.drain.y0, mtail.drain.x0 + 0.01, minj.drain.y1)
    canvas.rect("Metal1", minj.source.x1 - 0.01, minj.source.y0, mdummy.source.x0 + 0.01, minj.source.y1)
    for end in (mdummy.drain.x0, mdummy.drain.x1 - 0.4):
        tie = Rect(end, mdummy.source.y0, end + 0.4, mdummy.drain.y1)
        canvas.rect("Metal1", tie)
        canvas.rect("Metal2", tie)
        canvas.cuts("Via1", Rect(tie.x0 + 0.05, mdummy.source.y0 + 0.05, tie.x1 - 0.05, mdummy.source.y1 - 0.05))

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
    riser = Rect(mtail.gate.cx - 0.21, vb_line.y0, mtail.gate.cx + 0.21, mtail.gate.y1)
    canvas.rect("Metal1", riser)
    canvas.cuts("Via1", Rect(riser.x0, vb_line.y0, riser.x1, vb_line.y1).grown(-0.05))
    vb_down = canvas.rect("Metal2", centre - 0.3, 0.0, centre + 0.3, vb_line.y1)

    # TAIL ROW RING
    row_ring = Rect(min(minj.gate_poly.x0, rb_inj.body.x0) - ROW_RING_GAP - RING,
                    rb_inj.body.y0 - ROW_RING_GAP - RING,
                    max(mdummy.gate_poly.x1, rb_dum.body.x1) + ROW_RING_GAP + RING,
                    mdummy.drain.y1 + ROW_RING_GAP + RING)
    devices.ptap_ring(canvas, row_ring, RING)
    canvas.rect("Metal1", minj.source.x0 + 0.01, minj.source.y0, row_ring.x0 + RING, minj.source.y1)
    canvas.rect("Metal1", mdummy.source.x1 - 0.01, mdummy.source.y0, row_ring.x1 - RING, mdummy.source.y1)

    # INJECTION GATE ROUTES
    for cap, gate, x_route in ((cinj_p, minj.gate, minj.gate_poly.x0 + 0.3),
                               (cinj_n, mdummy.gate, mdummy.gate_poly.x1 - 0.3)):
        _gate_route(canvas, cap, gate, x_route, row_ring)

    # PAIR
    nx = core.nx
    extent_q = canvas.extent("npn13G2", {"Nx": nx})
    extent_m = canvas.extent("npn13G2", {"Nx": nx}, mirror=True)
    y_emitter = snap(row_ring.y1 + 1.2 - min(extent_q.y0, extent_m.y0))
    q1 = devices.npn(canvas, centre - 0.5 - extent_q.x1, y_emitter, nx)
    q2 = devices.npn(canvas, centre + 0.5 - extent_m.x0, y_emitter, nx, mirror=True)
    canvas.rect("Metal2", q1.emitter.x1 - 0.01, y_emitter - 0.5, q2.emitter.x0 + 0.01, y_emitter + 0.5)
    tail = canvas.rect("Metal2", centre - 0.6, minj.drain.y0, centre + 0.6, y_emitter + 0.5)  # the whole 2 mA tail
    top_bridge = Rect(q1.collector.x1 - 0.01, max(q1.collector.y0, q2.base.y0),
                      q2.base.x0 + 0.01, min(q1.collector.y1, q2.base.y1))
    low_bridge = Rect(q1.base.x1 - 0.01, max(q1.base.y0, q2.collector.y0),
                      q2.collector.x0 + 0.01, min(q1.base.y1, q2.collector.y1))
    canvas.rect("Metal1", top_bridge)
    canvas.rect("Metal1", low_bridge)

    # TANK CAPACITORS
    tank = core.tank_cap
    stack_p = Rect(q1.outline.x0 - 0.6 - 1.64, q1.collector.cy - 0.82, q1.outline.x0 - 0.6, q1.collector.cy + 0.82)
    stack_n = Rect(q2.outline.x1 + 0.6, q2.collector.cy - 0.82, q2.outline.x1 + 0.6 + 1.64, q2.collector.cy + 0.82)
    for stack, bar in ((stack_p, q1.collector), (stack_n, q2.collector)):
        canvas.via("Metal1", "TopMetal1", stack)
        canvas.rect("Metal1", min(stack.x1, bar.x1) - 0.01, bar.y0, max(stack.x0, bar.x0) + 0.01, bar.y1)
    tank_bottom = row_ring.y1 + 1.8
    ct_p = devices.mim(canvas, stack_p.x0 - 2.0 - tank.w_um, tank_bottom, tank)
    ct_n = devices.mim(canvas, stack_n.x1 + 2.0, tank_bottom, tank)
    for cap, stack in ((ct_p, stack_p), (ct_n, stack_n)):
        canvas.rect("TopMetal1", min(cap.top.x1, stack.x1) - 0.1, stack.y0, max(cap.top.x0, stack.x0) + 0.1, stack.y1)

    # OUTLINE
    width = snap(max(cap_right + plate[0], ct_n.bottom.x1) + 2.0 + RING)
    height = snap(max(ct_p.top.y1, q1.outline.y1, q2.outline.y1) + 3.0 + RING)
    outline = Rect(0.0, 0.0, width, height)
    devices.ptap_ring(canvas, outline, RING)
    # join the tail row's ring to the cell's with metal; through the substrate alone, Minj's and
    # Mdummy's sources would hang on the substrate resistance
    for x0, x1 in ((RING - 0.01, row_ring.x0 + 0.01), (row_ring.x1 - 0.01, width - RING + 0.01)):
        canvas.rect("Metal1", x0, row_ring.cy - 1.0, x1, row_ring.cy + 1.0)

    # TANK GROUND AND OUTPUTS
    for cap, edge in ((ct_p, 0.0), (ct_n, width)):
        x_stack = (0.05, RING - 0.05) if edge == 0.0 else (width - RING + 0.05, width - 0.05)
        tab = Rect(x_stack[0], cap.bottom.cy - 0.6, x_stack[1], cap.bottom.cy + 0.6)
        canvas.via("Metal1", "Metal5", tab)
        canvas.rect("Metal5", min(tab.x0, cap.bottom.x0) , tab.y0, max(tab.x1, cap.bottom.x1), tab.y1)
    for cap, name in ((ct_p, "OUT_P"), (ct_n, "OUT_N")):
        trace = canvas.rect("TopMetal1", cap.top.cx - TRACE_TM1 / 2, cap.top.y1 - 0.1,
                            cap.top.cx + TRACE_TM1 / 2, height)
        canvas.label("TopMetal1", name, trace.cx, height - 0.5)

    # INJECTION INPUTS
    for cap, name in ((cinj_p, "INJ_P"), (cinj_n, "INJ_N")):
        trace = _injection_trace(canvas, cap)
        canvas.label("TopMetal1", name, trace.cx, 0.5)

    # LABELS
    canvas.label("Metal2", "VB", vb_down.cx, 0.3)
    canvas.label("Metal2", "TAIL", tail.cx, tail.cy)
    canvas.label("Metal1", "VSS", RING / 2, height / 2)
    return canvas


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

