import heapq
import math
from dataclasses import dataclass, field

import klayout.db as db

from darlock.kit import LAYERS

TOLERANCE = 0.05  # um, for edges and joins drawn on the kit's 5 nm grid
DBU = 0.001
METAL = ("TopMetal2", "TopMetal1")
PORT_TEXT = (27, 25)  # IND text, where the PCell writes LA, LB and LC


class InductorError(ValueError):
    pass


class Node:
    """A point of a centre line; traces that join share the node."""

    def __init__(self, x, y):
        self.x, self.y = x, y

    @property
    def xy(self):
        return (self.x, self.y)


@dataclass
class Trace:
    """Centre line of one drawn shape of constant width."""
    layer: str
    nodes: list
    width: float
    polygon: db.DPolygon = field(repr=False)

    @property
    def points(self):
        return [node.xy for node in self.nodes]

    @property
    def region(self):
        return db.Region(self.polygon.to_itype(DBU))

    def end(self, index):
        return self.nodes[0 if index == 0 else -1]

    def direction(self, index):
        """Unit vector pointing out of the trace at end 0 or 1."""
        if index == 0:
            return _unit(self.nodes[1].xy, self.nodes[0].xy)
        return _unit(self.nodes[-2].xy, self.nodes[-1].xy)


@dataclass(frozen=True)
class Segment:
    layer: str
    start: tuple
    end: tuple
    width: float

    @property
    def length(self):
        return math.dist(self.start, self.end)


@dataclass
class Drawing:
    """The PCell's metal as drawn, in um."""
    shapes: dict        # layer -> [DPolygon], one per shape the PCell made
    vias: list          # [DBox]
    ports: dict         # LA, LB, LC -> (x, y)


@dataclass
class Path:
    """Current path of the spiral: LA to the tap point, the tap point to LB, and the tap
    point to LC, with the TopVia2 cuts at each change of layer."""
    a: list
    b: list
    tap: list
    cuts: dict          # a, b, tap -> [cuts at each change of layer]
    overlap_um2: float  # TopMetal1 under TopMetal2 where the two are not joined


# DRAWING
def drawing_of(layout, cell):
    def each(number, datatype):
        index = layout.find_layer(number, datatype)
        if index is None:
            return
        iterator = cell.begin_shapes_rec(index)
        while not iterator.at_end():
            yield iterator.shape(), iterator.dtrans()
            iterator.next()

    shapes = {layer: [shape.dpolygon.transformed(trans) for shape, trans in each(*LAYERS[layer])
                      if shape.is_polygon() or shape.is_box() or shape.is_path()]
              for layer in METAL}
    vias = [shape.dbbox().transformed(trans) for shape, trans in each(*LAYERS["TopVia2"]) if shape.is_box()]
    ports = {}
    for shape, trans in each(*PORT_TEXT):
        if shape.is_text() and shape.text_string in ("LA", "LB", "LC"):
            text = shape.dtext.transformed(trans)
            ports[shape.text_string] = (text.x, text.y)
    return Drawing(shapes, vias, ports)


# GEOMETRY
def _sub(p, q):
    return (p[0] - q[0], p[1] - q[1])


def _dot(p, q):
    return p[0] * q[0] + p[1] * q[1]


def _cross(p, q):
    return p[0] * q[1] - p[1] * q[0]


def _unit(p, q):
    length = math.dist(p, q)
    return ((q[0] - p[0]) / length, (q[1] - p[1]) / length)


def _middle(p, q):
    return ((p[0] + q[0]) / 2, (p[1] + q[1]) / 2)


def _meet(p, u, q, v):
    """Crossing of the line through p along u with the line through q along v, or None."""
    denominator = _cross(u, v)
    if abs(denominator) < 1e-9:
        return None
    t = _cross(_sub(q, p), v) / denominator
    return (p[0] + t * u[0], p[1] + t * u[1])


def _inside(polygon, point):
    return polygon.sized(TOLERANCE).inside(db.DPoint(*point))


# CENTRE LINES
def centre_line(polygon, width, layer):
    """Every edge of a trace pairs with an opposite edge one width away, except the two end caps."""
    points = [(point.x, point.y) for point in polygon.each_point_hull()]
    count = len(points)
    edges = [(points[i], points[(i + 1) % count]) for i in range(count)]
    partners = {i: [] for i in range(count)}
    for i, (p0, p1) in enumerate(edges):
        u = _unit(p0, p1)
        for j, (q0, q1) in enumerate(edges):
            v = _unit(q0, q1)
            if j == i or _dot(u, v) > -0.999:
                continue
            if abs(abs(_cross(u, _sub(q0, p0))) - width) > TOLERANCE:
                continue
            low, high = sorted((_dot(_sub(q0, p0), u), _dot(_sub(q1, p0), u)))
            if min(high, math.dist(p0, p1)) - max(low, 0.0) > TOLERANCE:
                partners[i].append(j)
    caps = [i for i in range(count) if not partners[i]]
    if len(caps) != 2:
        raise InductorError(f"the {layer} shape at ({points[0][0]:.3f}, {points[0][1]:.3f}) is not "
                            f"a trace of width {width:g} um with two ends")
    first, last = caps
    lines = []
    for i in ((first + k) % count for k in range(1, (last - first) % count)):
        p0, p1 = edges[i]
        u = _unit(p0, p1)
        side = 1.0 if _cross(u, _sub(edges[partners[i][0]][0], p0)) > 0 else -1.0
        origin = (p0[0] - side * u[1] * width / 2, p0[1] + side * u[0] * width / 2)
        if lines and abs(_cross(lines[-1][1], u)) < 1e-9 \
                and abs(_cross(u, _sub(origin, lines[-1][0]))) < TOLERANCE:
            continue
        lines.append((origin, u))
    centre = [_middle(*edges[first])]
    for (p, u), (q, v) in zip(lines, lines[1:]):
        corner = _meet(p, u, q, v)
        if corner is not None:
            centre.append(corner)
    centre.append(_middle(*edges[last]))
    return Trace(layer, [Node(*point) for point in centre], width, polygon)


# JOINS
def _merge(traces, keep, drop, point):
    keep.x, keep.y = point
    if drop is keep:
        return
    for trace_ in traces:
        trace_.nodes = [keep if node is drop else node for node in trace_.nodes]


def join(traces, a, b):
    """Let a and b share the node where the current passes from one to the other: the
    crossing of their centre lines, or for a T junction the foot on the through trace."""
    ends_a = [k for k in (0, 1) if _inside(b.polygon, a.end(k).xy)]
    ends_b = [k for k in (0, 1) if _inside(a.polygon, b.end(k).xy)]
    if ends_a and ends_b:
        k, m = min(((k, m) for k in ends_a for m in ends_b),
                   key=lambda pair: math.dist(a.end(pair[0]).xy, b.end(pair[1]).xy))
        pa, pb = a.end(k).xy, b.end(m).xy
        point = _meet(pa, a.direction(k), pb, b.direction(m))
        if point is None:
            if abs(_cross(a.direction(k), _sub(pb, pa))) > TOLERANCE:
                raise InductorError(f"a {a.layer} and a {b.layer} trace meet side by side near "
                                    f"({pa[0]:.3f}, {pa[1]:.3f})")
            point = _middle(pa, pb)
        _merge(traces, a.end(k), b.end(m), point)
        return a.end(k)
    if ends_b and not ends_a:
        a, b, ends_a = b, a, ends_b
    for k in ends_a:
        pa, ua = a.end(k).xy, a.direction(k)
        for i, (n0, n1) in enumerate(zip(b.nodes, b.nodes[1:])):
            q0, q1 = n0.xy, n1.xy
            v = _unit(q0, q1)
            point = _meet(pa, ua, q0, v)
            if point is None or math.dist(point, pa) > a.width:
                continue
            along = _dot(_sub(point, q0), v)
            if along < -TOLERANCE or along > math.dist(q0, q1) + TOLERANCE:
                continue
            if along < TOLERANCE:
                _merge(traces, n0, a.end(k), q0)
            elif along > math.dist(q0, q1) - TOLERANCE:
                _merge(traces, n1, a.end(k), q1)
            else:
                b.nodes.insert(i + 1, a.end(k))
                a.end(k).x, a.end(k).y = point
            return a.end(k)
    near = a.points[0]
    raise InductorError(f"a {a.layer} and a {b.layer} trace near ({near[0]:.3f}, {near[1]:.3f}) "
                        "touch, but not end to end or as a T")


# PATH
def _shortest(graph, start, goal):
    distance = {start: 0.0}
    order = 0
    before = {}
    queue = [(0.0, 0, start)]
    while queue:
        length, _, node = heapq.heappop(queue)
        if node == goal:
            break
        if length > distance[node]:
            continue
        for other, edge in graph.get(node, ()):
            total = length + edge.length
            if total < distance.get(other, math.inf):
                distance[other] = total
                before[other] = node
                order += 1
                heapq.heappush(queue, (total, order, other))
    if goal not in distance:
        return None
    nodes = [goal]
    while nodes[-1] != start:
        nodes.append(before[nodes[-1]])
    return nodes[::-1]


def trace(drawing, width):
    """Current path of an inductor3 drawing whose traces are all `width` wide."""
    for port in ("LA", "LB", "LC"):
        if port not in drawing.ports:
            raise InductorError(f"the drawing has no {port} port label")
    traces = [centre_line(polygon, width, layer)
              for layer, polygons in drawing.shapes.items() for polygon in polygons]
    if not traces:
        raise InductorError("the drawing has no TopMetal1 or TopMetal2 shapes")
    cuts = db.Region()
    for box in drawing.vias:
        cuts.insert(box.to_itype(DBU))

    # joins: touching shapes on one layer, or TopVia2 cuts between the two layers
    regions = [trace.region for trace in traces]
    joins = {}
    overlap = 0
    for i, a in enumerate(traces):
        for j in range(i + 1, len(traces)):
            b = traces[j]
            if a.layer == b.layer:
                if not regions[i].interacting(regions[j]).is_empty():
                    joins[(i, j)] = 0
                continue
            both = regions[i] & regions[j]
            if both.is_empty():
                continue
            count = cuts.interacting(both).count()
            if count:
                joins[(i, j)] = count
            else:
                overlap += both.area()
    for i, j in joins:
        join(traces, traces[i], traces[j])

    graph = {}
    segments = {}
    for trace_ in traces:
        for p, q in zip(trace_.nodes, trace_.nodes[1:]):
            if p is q:
                continue
            segment = Segment(trace_.layer, p.xy, q.xy, width)
            segments[(p, q)] = segment
            graph.setdefault(p, []).append((q, segment))
            graph.setdefault(q, []).append((p, segment))

    ends = {}
    for port, where in drawing.ports.items():
        near = min((trace_.end(k) for trace_ in traces for k in (0, 1)), key=lambda n: math.dist(n.xy, where))
        if math.dist(near.xy, where) > width:
            raise InductorError(f"no trace ends at the {port} port ({where[0]:.3f}, {where[1]:.3f})")
        ends[port] = near
    to_a = _shortest(graph, ends["LC"], ends["LA"])
    to_b = _shortest(graph, ends["LC"], ends["LB"])
    if to_a is None or to_b is None:
        raise InductorError("LA and LB are not both joined to LC through the drawn metal")
    shared = 0
    while shared < min(len(to_a), len(to_b)) and to_a[shared] == to_b[shared]:
        shared += 1
    if shared == 0:
        raise InductorError("the paths from LC to LA and to LB do not start together")

    def oriented(nodes):
        result = []
        for p, q in zip(nodes, nodes[1:]):
            segment = segments.get((p, q)) or segments[(q, p)]
            result.append(Segment(segment.layer, p.xy, q.xy, width))
        return result

    tap = oriented(to_a[:shared][::-1])
    half_a = oriented(to_a[shared - 1:][::-1])
    half_b = oriented(to_b[shared - 1:])
    used = {frozenset(pair) for nodes in (to_a, to_b) for pair in zip(nodes, nodes[1:])}
    idle = [s for edge, s in segments.items() if frozenset(edge) not in used]
    if idle:
        length = sum(s.length for s in idle)
        where = idle[0].start
        raise InductorError(f"{length:.1f} um of drawn metal carries no current from LA or LB to LC, "
                            f"the first piece near ({where[0]:.2f}, {where[1]:.2f})")

    def cuts_on(nodes):
        on = {id(node) for node in nodes}
        found = []
        for (i, j), count in joins.items():
            common = {id(node) for node in traces[i].nodes} & {id(node) for node in traces[j].nodes}
            if count and common & on:
                found.append(count)
        return found

    return Path(half_a, half_b, tap,
                {"a": cuts_on(to_a[shared - 1:]), "b": cuts_on(to_b[shared - 1:]),
                 "tap": cuts_on(to_a[:shared])},
                overlap * DBU * DBU)
