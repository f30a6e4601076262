import numpy as np

MU0_OVER_4PI = 1e-7
PARALLEL = 1 - 1e-9


def self_inductance(length, width, thickness):
    """Grover's self-inductance of a straight rectangular bar, lengths in metres."""
    size = width + thickness
    return 2 * MU0_OVER_4PI * length * (np.log(2 * length / size) + 0.50049 + size / (3 * length))


def _geometry(bars):
    start, end = bars[:, 0:3] * 1e6, bars[:, 3:6] * 1e6
    length = np.linalg.norm(end - start, axis=1)
    return start, (end - start) / length[:, None], length


# Greenhouse's geometric mean distance of two equal side-by-side strips at a
# centre distance d. Where the strips overlap, the bar's own GMD stands in.
def _gmd(distance, width, size):
    ratio = np.maximum(distance / width, 1.0) ** 2
    series = 1 / (12 * ratio) + 1 / (60 * ratio ** 2) + 1 / (168 * ratio ** 3) + 1 / (360 * ratio ** 4) + 1 / (660 * ratio ** 5)
    return np.where(distance < width, np.maximum(distance, 0.2235 * size), distance * np.exp(-series))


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


def mutual_matrix(first, second):
    """Partial mutual inductance in henry of every bar of one array with every bar of the other."""
    start_a, unit_a, length_a = (value[:, None] for value in _geometry(first))
    start_b, unit_b, length_b = (value[None, :] for value in _geometry(second))
    cosine = np.clip(np.sum(unit_a * unit_b, axis=-1), -1.0, 1.0)
    offset = start_b - start_a
    along = np.sum(offset * unit_a, axis=-1)
    across = offset - along[..., None] * unit_a
    distance = np.linalg.norm(across, axis=-1)
    width = (first[:, 6][:, None] + second[:, 6][None, :]) / 2 * 1e6
    size = (first[:, 6][:, None] + first[:, 7][:, None] + second[:, 6][None, :] + second[:, 7][None, :]) / 2 * 1e6
    parallel = np.abs(cosine) > PARALLEL
    with np.errstate(divide="ignore", invalid="ignore"):
        low = np.where(cosine > 0, along, along - length_b)
        high = np.where(cosine > 0, along + length_b, along)
        gmd = _gmd(distance, width, size)
        side = np.sign(cosine) * _parallel_integral(0.0, length_a, low, high, gmd)
        denominator = np.where(parallel, 1.0, 1 - cosine * cosine)
        from_b = np.sum(offset * unit_b, axis=-1)
        foot_a = (along - cosine * from_b) / denominator
        foot_b = (cosine * along - from_b) / denominator
        gap = offset + foot_b[..., None] * unit_b - foot_a[..., None] * unit_a
        skew = np.linalg.norm(gap, axis=-1)
        s0, s1 = -foot_a, length_a - foot_a
        t0, t1 = -foot_b, length_b - foot_b
        angled = cosine * (_inclined_integral(s1, t1, cosine, skew) - _inclined_integral(s1, t0, cosine, skew)
                           - _inclined_integral(s0, t1, cosine, skew) + _inclined_integral(s0, t0, cosine, skew))
    matrix = MU0_OVER_4PI * 1e-6 * np.where(parallel, side, angled)
    # a bar met again, as the T-coil's tap lead is in both of its paths
    own = self_inductance(length_a * 1e-6, first[:, 6][:, None], first[:, 7][:, None])
    end_a, end_b = start_a + length_a[..., None] * unit_a, start_b + length_b[..., None] * unit_b
    same = np.linalg.norm(start_a - start_b, axis=-1) + np.linalg.norm(end_a - end_b, axis=-1) < 1e-6
    turned = np.linalg.norm(start_a - end_b, axis=-1) + np.linalg.norm(end_a - start_b, axis=-1) < 1e-6
    return np.where(same, own, np.where(turned, -own, matrix))


# Greenhouse's strip distance generalised to two rectangular sections at a
# centre offset (dx, dy), to second order in their sizes. The term vanishes
# for squares, whose spread is the same along x and y.
def _section_gmd(dx, dy, first, second):
    spread_x = (first[:, 6][:, None] ** 2 + second[:, 6][None, :] ** 2) / 12
    spread_y = (first[:, 7][:, None] ** 2 + second[:, 7][None, :] ** 2) / 12
    squared = np.maximum(dx * dx + dy * dy, 1e-300)
    return np.sqrt(squared) * np.exp((spread_x - spread_y) * (dy * dy - dx * dx) / (2 * squared * squared))


def column_matrix(first, second):
    """Partial mutual inductance in henry of every vertical bar of one array with every one of the other."""
    first, second = first * 1e6, second * 1e6
    dx = second[:, 0][None, :] - first[:, 0][:, None]
    dy = second[:, 1][None, :] - first[:, 1][:, None]
    low_a, high_a = (function(first[:, [2, 5]], axis=1)[:, None] for function in (np.min, np.max))
    low_b, high_b = (function(second[:, [2, 5]], axis=1)[None, :] for function in (np.min, np.max))
    sense = np.sign(first[:, 5] - first[:, 2])[:, None] * np.sign(second[:, 5] - second[:, 2])[None, :]
    # A column met again, as the T-coil's tap landing is in both of its
    # paths, takes the filament formula at its own mean distance. Grover's
    # long-bar formula is far above that on a landing as wide as it is tall.
    size = (first[:, 6][:, None] + first[:, 7][:, None] + second[:, 6][None, :] + second[:, 7][None, :]) / 2
    with np.errstate(divide="ignore", invalid="ignore"):
        apart = np.where(np.hypot(dx, dy) < 1e-3, 0.2235 * size, _section_gmd(dx, dy, first, second))
        integral = _parallel_integral(low_a, high_a, low_b, high_b, apart)
    return MU0_OVER_4PI * 1e-6 * sense * integral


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
