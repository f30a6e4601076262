import numpy as np

from .record import bars as chain_bars

# The 2019 SI moves mu0/4pi off 1e-7 H/m by less than one part in 1e9.
MU0_OVER_4PI = 1e-7

# Filaments on the first side of a pair of coincident bars, of bars closer
# than NEAR_SIZES cross-section sizes and of bars closer than MIDDLE_SIZES.
# Farther bars are one filament each.
FILAMENTS = 48
NEAR_FILAMENTS = 8
MIDDLE_FILAMENTS = 4
NEAR_SIZES = 2.0
MIDDLE_SIZES = 8.0

# Gauss-Legendre nodes a panel, and the ratio of successive panel lengths
# away from the point where two filaments come closest.
ORDER = 6
GRADING = 4.0

# Filament pairs and outer nodes taken at once, which bounds the working
# arrays to some tens of MB.
BATCH = 4000
OUTER_NODES = 8192


class Unusable(ValueError):
    pass


class NotBars(Unusable):
    pass


class NoBars(Unusable):
    pass


class NotFinite(Unusable):
    pass


class ZeroLength(Unusable):
    pass


class ZeroSection(Unusable):
    pass


class Tilted(Unusable):
    pass


class BadSetting(Unusable):
    pass


class NotCoil(Unusable):
    pass


class NoLanding(Unusable):
    pass


def _checked(bars, name):
    try:
        bars = np.array(bars, dtype=float)
    except (TypeError, ValueError) as error:
        raise NotBars(f"{name} is not an array of numbers: {error}") from None
    if bars.size == 0:
        raise NoBars(f"{name} holds no bar")
    if bars.ndim != 2 or bars.shape[1] != 8:
        raise NotBars(f"{name} has shape {bars.shape}, not (n, 8) rows of x0 y0 z0 x1 y1 z1 width thickness")
    bad = ~np.isfinite(bars).all(axis=1)
    if bad.any():
        raise NotFinite(f"bar {np.flatnonzero(bad)[0]} of {name} holds a value that is not a finite number: "
                        f"{bars[bad][0].tolist()}")
    length = np.linalg.norm(bars[:, 3:6] - bars[:, 0:3], axis=1)
    if (length <= 0).any():
        index = np.flatnonzero(length <= 0)[0]
        raise ZeroLength(f"bar {index} of {name} has zero length at {bars[index, 0:3].tolist()}")
    thin = (bars[:, 6] <= 0) | (bars[:, 7] <= 0)
    if thin.any():
        index = np.flatnonzero(thin)[0]
        raise ZeroSection(f"bar {index} of {name} has width {bars[index, 6]} m and thickness {bars[index, 7]} m, "
                          f"and both must be above zero")
    flat = np.abs(bars[:, 5] - bars[:, 2]) <= 1e-9 * length
    upright = np.hypot(bars[:, 3] - bars[:, 0], bars[:, 4] - bars[:, 1]) <= 1e-9 * length
    tilted = ~(flat | upright)
    if tilted.any():
        index = np.flatnonzero(tilted)[0]
        raise Tilted(f"bar {index} of {name} runs from {bars[index, 0:3].tolist()} m to {bars[index, 3:6].tolist()} m, "
                     f"and a bar must be horizontal or vertical")
    return bars


def _setting(value, name, least):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < least:
        raise BadSetting(f"{name} is {value!r}, not a whole number of at least {least}")
    return int(value)


def _dot(left, right):
    return np.einsum("...i,...i->...", left, right)


def _point_distance(point, start, direction, length):
    along = np.clip(_dot(point - start, direction), 0, length)
    return np.linalg.norm(point - start - along[..., None] * direction, axis=-1)


# The shortest distance between two segments is either between an end and
# the other segment or between interior points where the lines come closest.
def _segment_distance(start_a, direction_a, length_a, start_b, direction_b, length_b):
    end_a = start_a + length_a[:, None] * direction_a
    end_b = start_b + length_b[:, None] * direction_b
    distance = np.minimum.reduce([
        _point_distance(start_a, start_b, direction_b, length_b),
        _point_distance(end_a, start_b, direction_b, length_b),
        _point_distance(start_b, start_a, direction_a, length_a),
        _point_distance(end_b, start_a, direction_a, length_a)])
    cosine = _dot(direction_a, direction_b)
    sine_squared = 1 - cosine ** 2
    skew = sine_squared > 1e-12
    offset = start_b - start_a
    along_a = _dot(offset, direction_a)
    along_b = _dot(offset, direction_b)
    denominator = np.where(skew, sine_squared, 1)
    closest_a = (along_a - cosine * along_b) / denominator
    closest_b = (cosine * along_a - along_b) / denominator
    inside = skew & (closest_a > 0) & (closest_a < length_a) & (closest_b > 0) & (closest_b < length_b)
    gap = np.linalg.norm(start_a + closest_a[:, None] * direction_a - start_b - closest_b[:, None] * direction_b,
                         axis=1)
    return np.where(inside, np.minimum(distance, gap), distance), closest_a


def _nodes(order):
    points, weights = np.polynomial.legendre.leggauss(order)
    return (points + 1) / 2, weights / 2


# Breakpoints graded geometrically on both sides of centre, clipped to the
# segment. Clipping keeps them in order, and panels it empties are dropped.
def _graded(centre, scale, length):
    levels = int(np.ceil(np.log(max(np.max(length / scale), 1.0)) / np.log(GRADING))) + 1
    offsets = scale[:, None] * GRADING ** np.arange(levels)
    count = len(centre)
    points = np.concatenate([np.zeros((count, 1)), centre[:, None] - offsets[:, ::-1], centre[:, None] + offsets,
                             length[:, None]], axis=1)
    return np.minimum(np.maximum(points, 0), length[:, None])


def _panels(breaks):
    low, high = breaks[:, :-1], breaks[:, 1:]
    keep = high > low
    owner = np.broadcast_to(np.arange(len(breaks))[:, None], low.shape)[keep]
    return low[keep], (high - low)[keep], owner


# The outer panels along a grade toward the points of a nearest the ends of b
# and nearest the line of b. The inner panels along b grade toward the foot
# of each outer node. Each panel is then about as long as its distance from
# the other filament, where composite Gauss-Legendre converges fast.
def _integrals(start_a, direction_a, length_a, start_b, direction_b, length_b, order):
    """The double integral of ds dt / r along each pair of filaments, in metres."""
    points, weights = _nodes(order)
    count = len(length_a)
    floor = 1e-9 * (length_a + length_b)

    # outer panels
    offset = start_b - start_a
    near_start = _dot(offset, direction_a)
    near_end = _dot(offset + length_b[:, None] * direction_b, direction_a)
    _, closest = _segment_distance(start_a, direction_a, length_a, start_b, direction_b, length_b)
    skew = 1 - _dot(direction_a, direction_b) ** 2 > 1e-12
    closest = np.where(skew, closest, near_start)
    breaks = []
    for centre in (near_start, near_end, closest):
        centre = np.clip(centre, 0, length_a)
        point = start_a + centre[:, None] * direction_a
        scale = np.maximum(_point_distance(point, start_b, direction_b, length_b), floor)
        breaks.append(_graded(centre, scale, length_a))
    low, size, owner = _panels(np.sort(np.concatenate(breaks, axis=1), axis=1))
    position = (low[:, None] + size[:, None] * points).ravel()
    weight = (size[:, None] * weights).ravel()
    owner = np.repeat(owner, order)

    # inner panels about each foot
    relative = start_a[owner] + position[:, None] * direction_a[owner] - start_b[owner]
    foot = _dot(relative, direction_b[owner])
    across = relative - foot[:, None] * direction_b[owner]
    across_squared = _dot(across, across)
    length = length_b[owner]
    centre = np.clip(foot, 0, length)
    scale = np.maximum(np.sqrt(across_squared + (foot - centre) ** 2), floor[owner])
    inner = np.empty(len(position))
    for first in range(0, len(position), OUTER_NODES):
        part = slice(first, first + OUTER_NODES)
        low, size, parent = _panels(_graded(centre[part], scale[part], length[part]))
        distance = (low - foot[part][parent])[:, None] + size[:, None] * points
        distance *= distance
        distance += across_squared[part][parent][:, None]
        np.sqrt(distance, out=distance)
        inner[part] = np.bincount(parent, (weights / distance).sum(axis=1) * size, minlength=len(centre[part]))
    return np.bincount(owner, weight * inner, minlength=count)


# Cells of the cross-section about square, count of them or a little more.
def _grid(width, thickness, count):
    across = min(count, max(1, round(np.sqrt(count * thickness / width))))
    along = max(1, round(count / across))
    return along, across


def _offsets(along, across):
    width = (np.arange(along) + 0.5) / along - 0.5
    height = (np.arange(across) + 0.5) / across - 0.5
    return np.stack(np.meshgrid(width, height, indexing="ij"), axis=-1).reshape(-1, 2)


# A horizontal bar has its width across it in the plane and its thickness
# along z. A vertical bar, a via column, has its width along x and its
# thickness along y.
def _frames(bars):
    start = bars[:, 0:3]
    axis = bars[:, 3:6] - start
    length = np.linalg.norm(axis, axis=1)
    direction = axis / length[:, None]
    upright = np.abs(direction[:, 2]) > 0.5
    sideways = np.stack([-direction[:, 1], direction[:, 0], np.zeros(len(bars))], axis=1)
    sideways[upright] = [1.0, 0.0, 0.0]
    sideways /= np.linalg.norm(sideways, axis=1)[:, None]
    through = np.where(upright[:, None], [0.0, 1.0, 0.0], [0.0, 0.0, 1.0])
    return start, direction, length, (sideways, through)


def _filaments(bars, index, start, section, grid):
    sideways, through = section
    width = grid[None, :, 0, None] * bars[index, None, 6, None] * sideways[index, None]
    height = grid[None, :, 1, None] * bars[index, None, 7, None] * through[index, None]
    return start[index, None] + width + height


def _sum(bars_a, bars_b, first, second, factor, filaments, order):
    start_a, direction_a, length_a, section_a = _frames(bars_a)
    start_b, direction_b, length_b, section_b = _frames(bars_b)
    cosine = _dot(direction_a[first], direction_b[second])
    # perpendicular bars add nothing
    keep = np.abs(cosine) > 1e-12
    first, second, cosine, factor = first[keep], second[keep], cosine[keep], factor[keep]

    # filaments by distance
    distance, _ = _segment_distance(start_a[first], direction_a[first], length_a[first],
                                    start_b[second], direction_b[second], length_b[second])
    size = np.maximum(bars_a[first, 6:8].max(axis=1), bars_b[second, 6:8].max(axis=1))
    offset = start_b[second] - start_a[first]
    near_start = _dot(offset, direction_a[first])
    near_end = _dot(offset + length_b[second, None] * direction_b[second], direction_a[first])
    apart = np.linalg.norm(offset - near_start[:, None] * direction_a[first], axis=1)
    overlap = (np.minimum(length_a[first], np.maximum(near_start, near_end))
               - np.maximum(0, np.minimum(near_start, near_end)))
    coincident = (np.abs(cosine) > 1 - 1e-12) & (apart < 1e-6 * size) & (overlap > 0)
    count = np.where(coincident, filaments,
                     np.where(distance < NEAR_SIZES * size, NEAR_FILAMENTS,
                              np.where(distance < MIDDLE_SIZES * size, MIDDLE_FILAMENTS, 1)))

    # Two grids never share a filament when the second has one more row and
    # one more column, so no pair of filaments meets and 1/r stays finite.
    shapes = np.ones((len(first), 4), dtype=int)
    for index in np.flatnonzero(coincident | (distance < MIDDLE_SIZES * size)):
        along, across = _grid(bars_a[first[index], 6], bars_a[first[index], 7], count[index])
        shapes[index] = along, across, along + 1, across + 1
    # filament pairs by grid shape
    total = 0.0
    for shape in np.unique(shapes, axis=0):
        chosen = (shapes == shape).all(axis=1)
        grid_a, grid_b = _offsets(*shape[:2]), _offsets(*shape[2:])
        each = len(grid_a) * len(grid_b)
        layout = (np.count_nonzero(chosen), len(grid_a), len(grid_b), 3)
        filament_a = np.broadcast_to(_filaments(bars_a, first[chosen], start_a, section_a, grid_a)[:, :, None],
                                     layout).reshape(-1, 3)
        filament_b = np.broadcast_to(_filaments(bars_b, second[chosen], start_b, section_b, grid_b)[:, None, :],
                                     layout).reshape(-1, 3)
        share = np.repeat(factor[chosen] * cosine[chosen] / each, each)
        bar_a, bar_b = np.repeat(first[chosen], each), np.repeat(second[chosen], each)
        for low in range(0, len(share), BATCH):
            part = slice(low, low + BATCH)
            total += _dot(share[part], _integrals(
                filament_a[part], direction_a[bar_a[part]], length_a[bar_a[part]],
                filament_b[part], direction_b[bar_b[part]], length_b[bar_b[part]], order))
    return MU0_OVER_4PI * total


def mutual(bars_a, bars_b, filaments=FILAMENTS, order=ORDER):
    """Partial mutual inductance in henry of two paths of bars, each carrying one ampere its own way along its bars."""
    bars_a = _checked(bars_a, "the first bars")
    bars_b = _checked(bars_b, "the second bars")
    filaments = _setting(filaments, "filaments", 1)
    order = _setting(order, "order", 2)
    # each pair once on one path
    if bars_a.shape == bars_b.shape and np.array_equal(bars_a, bars_b):
        first, second = np.triu_indices(len(bars_a))
        factor = np.where(first == second, 1.0, 2.0)
    else:
        first, second = (index.ravel() for index in np.indices((len(bars_a), len(bars_b))))
        factor = np.ones(len(first))
    return _sum(bars_a, bars_b, first, second, factor, filaments, order)


def inductance(bars, filaments=FILAMENTS, order=ORDER):
    """Partial self-inductance in henry of one path of bars."""
    return mutual(bars, bars, filaments, order)


def reverse(bars):
    """The same bars in the opposite order, each running from its end to its start."""
    bars = np.asarray(bars, dtype=float)
    return bars[::-1][:, [3, 4, 5, 0, 1, 2, 6, 7]]


# Where a path changes layer its current rises or falls through the via
# cuts of the landing there. Each such column is a vertical bar at the
# centre of the landing's cut area, from the middle of the layer the path
# leaves to the middle of the layer it enters.
def _columns(record, values, legs):
    travelled = []
    for segments, backwards in legs:
        for segment in (segments[::-1] if backwards else segments):
            travelled.append((segment["layer"], segment["start"] if backwards else segment["end"]))
    rows = []
    for (leaving, point), (entering, _) in zip(travelled, travelled[1:]):
        if leaving == entering:
            continue
        cuts = [via["cut"] for via in record.get("vias", [])
                if via["pad"][0] <= point[0] <= via["pad"][2] and via["pad"][1] <= point[1] <= via["pad"][3]]
        if len(cuts) != 1:
            raise NoLanding(f"the path changes from {leaving} to {entering} at {list(point)} nm, "
                            f"where {len(cuts)} landings lie, not one")
        x0, y0, x1, y1 = (value * 1e-9 for value in cuts[0])
        centre = [(x0 + x1) / 2, (y0 + y1) / 2]
        rows.append([*centre, values[f"coil.{leaving}_height_um"] * 1e-6,
                     *centre, values[f"coil.{entering}_height_um"] * 1e-6, x1 - x0, y1 - y0])
    return np.array(rows, dtype=float).reshape(-1, 8)


def coil(record, values, filaments=FILAMENTS, order=ORDER):
    """Lp, Ls and M in henry of a transformer, and end_to_end too for a T-coil, with the via columns."""
    chains = record.get("chains") if isinstance(record, dict) else None
    mode = record.get("mode") if isinstance(record, dict) else None
    names = {"transformer": ["P", "S"], "tcoil": ["A", "B", "CT"]}.get(mode)
    if names is None or not isinstance(chains, dict) or sorted(chains) != sorted(names):
        raise NotCoil(f"the geometry is not a loaded record of a transformer or a T-coil: mode {mode!r}, "
                      f"windings {sorted(chains) if isinstance(chains, dict) else None}")
    bars = {name: chain_bars(chains[name], values) for name in names}

    def path(*legs):
        planar = [reverse(bars[name]) if backwards else bars[name] for name, backwards in legs]
        return np.concatenate(planar + [_columns(record, values, [(chains[name], backwards) for name, backwards in legs])])

    if mode == "transformer":
        first, second = path(("P", False)), path(("S", False))
    else:
        first, second = path(("A", False), ("CT", False)), path(("CT", True), ("B", False))
    result = {"Lp": inductance(first, filaments, order), "Ls": inductance(second, filaments, order),
              "M": mutual(first, second, filaments, order)}
    if mode == "tcoil":
        result["end_to_end"] = inductance(path(("A", False), ("B", False)), filaments, order)
    return result
