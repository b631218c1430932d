import math

import numpy as np

from darlock.inductor import formulas

MU0_4PI = 1e-7  # H/m
TOUCHING = 0.05  # um; closer bars are taken as one trace
NODES, WEIGHTS = np.polynomial.legendre.leggauss(32)


class Bar:
    """A straight piece of trace: centre line in um, width and thickness in um."""

    def __init__(self, segment, height, thickness):
        self.start = np.array([segment.start[0], segment.start[1], height])
        self.end = np.array([segment.end[0], segment.end[1], height])
        self.length = float(np.linalg.norm(self.end - self.start))
        self.direction = (self.end - self.start) / self.length
        self.width = segment.width
        self.thickness = thickness
        self.layer = segment.layer


def self_inductance(bar):
    return formulas.bar_self(bar.length * 1e-6, bar.width * 1e-6, bar.thickness * 1e-6)


def _parallel(a, b, side_by_side):
    origin = a.start
    u = a.direction
    offset = b.start - origin
    across = offset - np.dot(offset, u) * u
    distance = float(np.linalg.norm(across))
    if distance < TOUCHING:
        distance = formulas.GMD_BAR * (a.width + a.thickness)
    elif side_by_side and distance >= a.width:
        distance = formulas.gmd_side_by_side(distance, a.width)
    b0, b1 = sorted((float(np.dot(b.start - origin, u)), float(np.dot(b.end - origin, u))))
    g = formulas.filament_g
    integral = g(b1 - a.length, distance) - g(b0 - a.length, distance) - g(b1, distance) + g(b0, distance)
    return -integral * 1e-6


def _vertex(a_length, b_length, cosine):
    """Neumann integral of two filaments leaving one point at an angle with this cosine."""
    r = math.sqrt(max(a_length ** 2 + b_length ** 2 - 2 * a_length * b_length * cosine, 0.0))
    return 2 * (a_length * math.atanh(b_length / (a_length + r)) + b_length * math.atanh(a_length / (b_length + r)))


def _inclined(a, b):
    s = (NODES + 1) / 2 * a.length
    points = a.start + np.outer(s, a.direction)
    offset = points - b.start
    along = offset @ b.direction
    across = np.linalg.norm(offset - np.outer(along, b.direction), axis=1)
    across = np.maximum(across, 1e-9)
    inner = np.arcsinh((b.length - along) / across) - np.arcsinh(-along / across)
    return float(np.sum(WEIGHTS * inner) * a.length / 2)


def mutual(a, b):
    """Partial mutual inductance in H of two bars, positive where their currents run alike."""
    cosine = float(np.dot(a.direction, b.direction))
    if abs(cosine) < 1e-9:
        return 0.0
    if abs(cosine) > 1 - 1e-9:
        side_by_side = a.layer == b.layer
        return MU0_4PI * math.copysign(1.0, cosine) * _parallel(a, b, side_by_side)
    for p, ray_a in ((a.start, 1), (a.end, -1)):
        for q, ray_b in ((b.start, 1), (b.end, -1)):
            if np.linalg.norm(p - q) < TOUCHING:
                return MU0_4PI * cosine * _vertex(a.length, b.length, ray_a * ray_b * cosine) * 1e-6
    return MU0_4PI * cosine * _inclined(a, b) * 1e-6
