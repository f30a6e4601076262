import numpy as np

MU0_OVER_4PI = 1e-7
PARALLEL = 1 - 1e-9


# Past FAR section sizes the closed form of the geometric mean distance
# loses digits to cancellation, and its expansion to second order is exact
# to 1e-7. Angled bars closer than NEAR section sizes are summed as 3 by 3
# filaments each, at the Gauss-Legendre points of their sections.
FAR = 20.0
NEAR = 2.0


def _asinh_term(x, y, z):
    across = np.sqrt(y * y + z * z)
    return np.where(across > 0, x * np.arcsinh(x / np.where(across > 0, across, 1.0)), 0.0)


def _atan_term(x, y, z, rho):
    return np.where(z > 0, np.arctan(x * y / np.where(z > 0, z * rho, 1.0)), 0.0)


# A sixth antiderivative of 1 / rho, with d6F / dx2 dy2 dz2 = 1 / sqrt(x^2 + y^2 + z^2),
# even in x, y and z (Hoer and Love, Exact inductance equations for
# rectangular conductors).
def _bar_antiderivative(x, y, z):
    x, y, z = np.abs(x), np.abs(y), np.abs(z)
    xx, yy, zz = x * x, y * y, z * z
    rho = np.sqrt(xx + yy + zz)
    return ((yy * zz / 4 - yy * yy / 24 - zz * zz / 24) * _asinh_term(x, y, z)
            + (xx * zz / 4 - xx * xx / 24 - zz * zz / 24) * _asinh_term(y, x, z)
            + (xx * yy / 4 - xx * xx / 24 - yy * yy / 24) * _asinh_term(z, x, y)
            + (xx * xx + yy * yy + zz * zz - 3 * xx * yy - 3 * yy * zz - 3 * xx * zz) * rho / 60
            - x * y * z * (zz * _atan_term(x, y, z, rho) + yy * _atan_term(x, z, y, rho)
                           + xx * _atan_term(y, z, x, rho)) / 6)


def self_inductance(length, width, thickness):
    """Exact partial self-inductance of a straight rectangular bar at uniform current, lengths in metres.

    The sum loses digits on long thin bars, 2e-7 of the result on a bar 1000 um long and 1 um wide."""
    length, width, thickness = np.broadcast_arrays(*(np.asarray(value, dtype=float) * 1e6
                                                     for value in (length, width, thickness)))
    total = np.zeros(length.shape)
    for x, sign_x in ((length, 1), (0 * length, -1)):
        for y, sign_y in ((width, 1), (0 * width, -1)):
            for z, sign_z in ((thickness, 1), (0 * thickness, -1)):
                total += sign_x * sign_y * sign_z * _bar_antiderivative(x, y, z)
    return 8 * MU0_OVER_4PI * 1e-6 * total / (width * thickness) ** 2


def _geometry(bars):
    start, end = bars[:, 0:3] * 1e6, bars[:, 3:6] * 1e6
    length = np.linalg.norm(end - start, axis=1)
    return start, (end - start) / length[:, None], length


# A fourth antiderivative of ln r, with d4F / dx2 dy2 = ln sqrt(x^2 + y^2),
# even in x and in y.
def _antiderivative(x, y):
    x, y = np.abs(x), np.abs(y)
    squared = x * x + y * y
    log = np.log(np.where(squared > 0, squared, 1.0))
    return ((6 * x * x * y * y - x ** 4 - y ** 4) * log / 48
            + (x ** 3 * y * np.arctan2(y, x) + x * y ** 3 * np.arctan2(x, y)) / 6 - 25 / 48 * x * x * y * y)


def section_gmd(across, up, width_a, thickness_a, width_b, thickness_b):
    """Geometric mean distance of two rectangular sections, width along across and thickness along up.

    The second section's centre lies at (across, up) from the first's. The sections may touch or overlap,
    and a section against itself gives its own mean distance. Any consistent unit."""
    values = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in
                                   (across, up, width_a, thickness_a, width_b, thickness_b)))
    shape = values[0].shape
    across, up, width_a, thickness_a, width_b, thickness_b = (value.ravel() for value in values)
    sizes = np.stack([width_a, thickness_a, width_b, thickness_b])
    if not (np.isfinite(sizes).all() and (sizes > 0).all() and np.isfinite(across).all() and np.isfinite(up).all()):
        raise ValueError("a section needs a finite width and thickness above zero at a finite offset")
    squared = across * across + up * up
    size = sizes.max(axis=0)
    with np.errstate(divide="ignore", invalid="ignore"):
        spread = (width_a ** 2 + width_b ** 2 - thickness_a ** 2 - thickness_b ** 2) / 12
        found = np.log(squared) / 2 + spread * (up * up - across * across) / (2 * squared * squared)
    near = squared <= (FAR * size) ** 2
    if near.any():
        across, up = across[near], up[near]
        width_a, thickness_a, width_b, thickness_b = sizes[:, near]
        sign = np.array([1.0, 1.0, -1.0, -1.0])
        x = across + np.stack([width_a + width_b, -width_a - width_b, width_b - width_a, width_a - width_b]) / 2
        y = up + np.stack([thickness_a + thickness_b, -thickness_a - thickness_b, thickness_b - thickness_a,
                           thickness_a - thickness_b]) / 2
        summed = np.tensordot(np.outer(sign, sign), _antiderivative(x[:, None], y[None, :]), axes=2)
        found[near] = summed / (width_a * thickness_a * width_b * thickness_b)
    return np.exp(found).reshape(shape)


def _parallel_integral(s0, s1, u0, u1, distance):
    def f(x):
        return x * np.arcsinh(x / distance) - np.sqrt(x * x + distance * distance)
    return -f(s1 - u1) + f(s1 - u0) + f(s0 - u1) - f(s0 - u0)


def _xlogy(x, y):
    return np.where(x == 0, 0.0, x * np.log(np.where(x == 0, 1.0, np.maximum(y, 1e-300))))


# The double integral of 1/r over two straight filaments at an angle, with
# s and t measured from the feet of their common perpendicular, distance d
# apart (Grover's formula for filaments in any position).
def _inclined_integral(s, t, cosine, distance):
    sine = np.sqrt(1 - cosine * cosine)
    r = np.sqrt(s * s + t * t - 2 * s * t * cosine + distance * distance)
    value = _xlogy(s, t - s * cosine + r) + _xlogy(t, s - t * cosine + r)
    skew = distance > 1e-9
    safe = np.where(skew, distance, 1.0)
    solid = np.arctan((safe * safe * cosine + s * t * sine * sine) / (safe * np.maximum(r, 1e-300) * sine))
    return value - np.where(skew, safe / sine * solid, 0.0)


# The feet of the common perpendicular of two lines that are not parallel,
# as distances along each from its start, and the distance between them.
def _feet(start_a, unit_a, start_b, unit_b):
    cosine = np.clip(np.sum(unit_a * unit_b, axis=-1), -1.0, 1.0)
    offset = start_b - start_a
    along, from_b = np.sum(offset * unit_a, axis=-1), np.sum(offset * unit_b, axis=-1)
    denominator = 1 - cosine * cosine
    foot_a, foot_b = (along - cosine * from_b) / denominator, (cosine * along - from_b) / denominator
    skew = np.linalg.norm(offset + foot_b[..., None] * unit_b - foot_a[..., None] * unit_a, axis=-1)
    return cosine, foot_a, foot_b, skew


# The double integral of ds dt / r over two straight filaments at an angle,
# each given by its start, unit direction and length.
def _angled_integral(start_a, unit_a, length_a, start_b, unit_b, length_b):
    cosine, foot_a, foot_b, skew = _feet(start_a, unit_a, start_b, unit_b)
    s0, s1 = -foot_a, length_a - foot_a
    t0, t1 = -foot_b, length_b - foot_b
    return cosine * (_inclined_integral(s1, t1, cosine, skew) - _inclined_integral(s1, t0, cosine, skew)
                     - _inclined_integral(s0, t1, cosine, skew) + _inclined_integral(s0, t0, cosine, skew))


# The least distance between two segments that are not parallel.
def _segment_gap(start_a, unit_a, length_a, start_b, unit_b, length_b):
    def to_segment(point, start, unit, length):
        along = np.clip(np.sum((point - start) * unit, axis=-1), 0, length)
        return np.linalg.norm(point - start - along[..., None] * unit, axis=-1)
    end_a, end_b = start_a + length_a[..., None] * unit_a, start_b + length_b[..., None] * unit_b
    gap = np.minimum.reduce([to_segment(start_a, start_b, unit_b, length_b), to_segment(end_a, start_b, unit_b, length_b),
                             to_segment(start_b, start_a, unit_a, length_a), to_segment(end_b, start_a, unit_a, length_a)])
    _, foot_a, foot_b, skew = _feet(start_a, unit_a, start_b, unit_b)
    inside = (foot_a > 0) & (foot_a < length_a) & (foot_b > 0) & (foot_b < length_b)
    return np.where(inside, np.minimum(gap, skew), gap)


# A planar bar's section lies across it in the plane and along z.
def _section_points(unit, width, thickness):
    nodes, weights = np.polynomial.legendre.leggauss(3)
    across = np.stack([-unit[:, 1], unit[:, 0], np.zeros(len(unit))], axis=1)
    wide, thick = (grid.ravel() / 2 for grid in np.meshgrid(nodes, nodes, indexing="ij"))
    points = (wide[None, :, None] * width[:, None, None] * across[:, None, :]
              + thick[None, :, None] * thickness[:, None, None] * np.array([0.0, 0.0, 1.0]))
    return points, np.outer(weights, weights).ravel() / 4


def mutual_matrix(first, second):
    """Partial mutual inductance in henry of every bar of one array with every bar of the other."""
    start_a, unit_a, length_a = _geometry(first)
    start_b, unit_b, length_b = _geometry(second)
    width_a, thickness_a = first[:, 6] * 1e6, first[:, 7] * 1e6
    width_b, thickness_b = second[:, 6] * 1e6, second[:, 7] * 1e6
    cosine = np.clip(unit_a @ unit_b.T, -1.0, 1.0)
    matrix = np.zeros(cosine.shape)
    with np.errstate(divide="ignore", invalid="ignore"):
        # parallel bars
        row, column = np.nonzero(np.abs(cosine) > PARALLEL)
        offset = start_b[column] - start_a[row]
        along = np.sum(offset * unit_a[row], axis=-1)
        across = offset - along[:, None] * unit_a[row]
        gmd = section_gmd(np.hypot(across[:, 0], across[:, 1]), across[:, 2], width_a[row], thickness_a[row],
                          width_b[column], thickness_b[column])
        forward = cosine[row, column] > 0
        low = np.where(forward, along, along - length_b[column])
        high = np.where(forward, along + length_b[column], along)
        matrix[row, column] = np.where(forward, 1.0, -1.0) * _parallel_integral(0.0, length_a[row], low, high, gmd)

        # angled bars as filaments
        row, column = np.nonzero((np.abs(cosine) <= PARALLEL) & (np.abs(cosine) > 1e-9))
        pair = (start_a[row], unit_a[row], length_a[row], start_b[column], unit_b[column], length_b[column])
        matrix[row, column] = _angled_integral(*pair)

        # angled bars near each other as 3 by 3 filaments each
        size = np.maximum.reduce([width_a[row], thickness_a[row], width_b[column], thickness_b[column]])
        near = _segment_gap(*pair) < NEAR * size
        row, column = row[near], column[near]
        points_a, weights = _section_points(unit_a[row], width_a[row], thickness_a[row])
        points_b, _ = _section_points(unit_b[column], width_b[column], thickness_b[column])
        grid = _angled_integral((start_a[row, None] + points_a)[:, :, None], unit_a[row, None, None],
                                length_a[row, None, None], (start_b[column, None] + points_b)[:, None],
                                unit_b[column, None, None], length_b[column, None, None])
        matrix[row, column] = np.einsum("pij,i,j->p", grid, weights, weights)
    matrix *= MU0_OVER_4PI * 1e-6

    # a bar met again, as the T-coil's tap lead is in both of its paths
    own = self_inductance(length_a * 1e-6, first[:, 6], first[:, 7])[:, None]
    end_a, end_b = start_a + length_a[:, None] * unit_a, start_b + length_b[:, None] * unit_b

    def apart(one, other):
        return np.linalg.norm(one[:, None] - other[None, :], axis=-1)
    same = apart(start_a, start_b) + apart(end_a, end_b) < 1e-6
    turned = apart(start_a, end_b) + apart(end_a, start_b) < 1e-6
    return np.where(same, own, np.where(turned, -own, matrix))


def column_matrix(first, second):
    """Partial mutual inductance in henry of every vertical bar of one array with every one of the other."""
    first, second = first * 1e6, second * 1e6
    dx = second[:, 0][None, :] - first[:, 0][:, None]
    dy = second[:, 1][None, :] - first[:, 1][:, None]
    low_a, high_a = (function(first[:, [2, 5]], axis=1)[:, None] for function in (np.min, np.max))
    low_b, high_b = (function(second[:, [2, 5]], axis=1)[None, :] for function in (np.min, np.max))
    sense = np.sign(first[:, 5] - first[:, 2])[:, None] * np.sign(second[:, 5] - second[:, 2])[None, :]
    apart = section_gmd(dx, dy, first[:, 6][:, None], first[:, 7][:, None], second[:, 6][None, :], second[:, 7][None, :])
    integral = MU0_OVER_4PI * 1e-6 * _parallel_integral(low_a, high_a, low_b, high_b, apart)
    # a column met again, as the T-coil's tap landing is in both of its paths
    own = self_inductance((high_a - low_a) * 1e-6, first[:, 6][:, None] * 1e-6, first[:, 7][:, None] * 1e-6)
    met = (np.hypot(dx, dy) < 1e-3) & (np.abs(low_a - low_b) < 1e-3) & (np.abs(high_a - high_b) < 1e-3)
    return sense * np.where(met, own, integral)


def _upright(bars):
    return np.hypot(bars[:, 3] - bars[:, 0], bars[:, 4] - bars[:, 1]) < 1e-12


def inductance(first, second=None):
    """Partial inductance of one path (self) or of two paths (mutual), the sum over every pair of bars.

    A vertical bar is a via column, from x0 y0 z0 to x0 y0 z1, with its width along x and its thickness
    along y. It is perpendicular to every planar bar and couples with the other columns only."""
    second = first if second is None else second
    upright_a, upright_b = _upright(first), _upright(second)
    total = 0.0
    if (~upright_a).any() and (~upright_b).any():
        total += mutual_matrix(first[~upright_a], second[~upright_b]).sum()
    if upright_a.any() and upright_b.any():
        total += column_matrix(first[upright_a], second[upright_b]).sum()
    return float(total)
