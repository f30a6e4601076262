import functools
import math
import numbers

import numpy as np

from .record import Unusable

EPSILON0 = 8.8541878128e-12
PANELS = 16


def permittivity(area_af_um2, bottom_um):
    """Relative permittivity that gives a plate's area capacitance at its height over the substrate."""
    return area_af_um2 * 1e-6 * bottom_um * 1e-6 / EPSILON0


def _panels(left, bottom, right, top, count):
    corners = [(left, bottom), (right, bottom), (right, top), (left, top), (left, bottom)]
    grade = (1 - np.cos(np.linspace(0, np.pi, count + 1))) / 2
    rows = []
    for (x0, y0), (x1, y1) in zip(corners[:-1], corners[1:]):
        for low, high in zip(grade[:-1], grade[1:]):
            rows.append((x0 + (x1 - x0) * low, y0 + (y1 - y0) * low, x0 + (x1 - x0) * high, y0 + (y1 - y0) * high))
    return np.array(rows)


# The integral of ln r along a straight panel, seen from each point, with t
# along the panel from the point's foot and d the distance to its line.
def _log_integral(x, y, panels):
    x0, y0, x1, y1 = (panels[:, column][None, :] for column in range(4))
    length = np.hypot(x1 - x0, y1 - y0)
    ux, uy = (x1 - x0) / length, (y1 - y0) / length
    low = (x0 - x[:, None]) * ux + (y0 - y[:, None]) * uy
    high = low + length
    distance = np.abs((x0 - x[:, None]) * uy - (y0 - y[:, None]) * ux)

    def primitive(t):
        square = t * t + distance * distance
        safe = np.where(square > 0, square, 1.0)
        logarithm = np.where(square > 0, 0.5 * t * np.log(safe), 0.0)
        angle = np.where(distance > 0, distance * np.arctan(t / np.where(distance > 0, distance, 1.0)), 0.0)
        return logarithm - t + angle

    return primitive(high) - primitive(low)


@functools.lru_cache(maxsize=None)
def _coupling(first_width, second_width, thickness, gap, bottom, relative):
    rectangles = [(0.0, bottom, first_width, bottom + thickness),
                  (first_width + gap, bottom, first_width + gap + second_width, bottom + thickness)]
    panels = np.vstack([_panels(*rectangle, PANELS) for rectangle in rectangles])
    owner = np.repeat([0, 1], len(panels) // 2)
    x, y = (panels[:, 0] + panels[:, 2]) / 2, (panels[:, 1] + panels[:, 3]) / 2
    image = panels * np.array([1, -1, 1, -1])
    # the ground plane at the substrate is an image of opposite charge
    potential = (_log_integral(x, y, image) - _log_integral(x, y, panels)) / (2 * math.pi * relative * EPSILON0)
    length = np.hypot(panels[:, 2] - panels[:, 0], panels[:, 3] - panels[:, 1])
    # the mean of both excitations, as collocation leaves the matrix a little asymmetric
    density = np.linalg.solve(potential, np.stack([owner == 0, owner == 1], axis=1).astype(float))
    charge = [np.sum(density[owner == line] * length[owner == line, None], axis=0) for line in (0, 1)]
    return -float(charge[1][0] + charge[0][1]) / 2 * 1e12


def coupling(first_width, second_width, thickness, gap, bottom, relative):
    """Capacitance in aF per um of run between two parallel lines of one layer over a ground plane.

    Widths, thickness, gap and the height of the lines' bottom over the ground are in um. The
    solve is two-dimensional, by uniform charge on panels graded towards the corners.
    """
    sizes = (first_width, second_width, thickness, gap, bottom, relative)
    if not all(isinstance(size, numbers.Real) and not isinstance(size, bool) and math.isfinite(size) and size > 0 for size in sizes):
        raise Unusable(f"a cross-section of widths {first_width} and {second_width} um, thickness {thickness} um, "
                       f"gap {gap} um, height {bottom} um and permittivity {relative} has a size that is not positive")
    return _coupling(*(round(float(size), 6) for size in sizes))
