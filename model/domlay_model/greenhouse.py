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


# Past this many section sizes the closed form below loses digits to
# cancellation, and its expansion to second order is exact to 1e-7.
FAR = 20.0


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


def mutual_matrix(first, second):
    """Partial mutual inductance in henry of every bar of one array with every bar of the other."""
    start_a, unit_a, length_a = (value[:, None] for value in _geometry(first))
    start_b, unit_b, length_b = (value[None, :] for value in _geometry(second))
    cosine = np.clip(np.sum(unit_a * unit_b, axis=-1), -1.0, 1.0)
    offset = start_b - start_a
    along = np.sum(offset * unit_a, axis=-1)
    across = offset - along[..., None] * unit_a
    parallel = np.abs(cosine) > PARALLEL
    with np.errstate(divide="ignore", invalid="ignore"):
        low = np.where(cosine > 0, along, along - length_b)
        high = np.where(cosine > 0, along + length_b, along)
        gmd = np.ones(cosine.shape)
        sections = np.broadcast_arrays(first[:, 6:7] * 1e6, first[:, 7:8] * 1e6, second[None, :, 6] * 1e6, second[None, :, 7] * 1e6)
        gmd[parallel] = section_gmd(np.hypot(across[..., 0], across[..., 1])[parallel], across[..., 2][parallel],
                                    *(section[parallel] for section in sections))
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


def column_matrix(first, second):
    """Partial mutual inductance in henry of every vertical bar of one array with every one of the other."""
    first, second = first * 1e6, second * 1e6
    dx = second[:, 0][None, :] - first[:, 0][:, None]
    dy = second[:, 1][None, :] - first[:, 1][:, None]
    low_a, high_a = (function(first[:, [2, 5]], axis=1)[:, None] for function in (np.min, np.max))
    low_b, high_b = (function(second[:, [2, 5]], axis=1)[None, :] for function in (np.min, np.max))
    sense = np.sign(first[:, 5] - first[:, 2])[:, None] * np.sign(second[:, 5] - second[:, 2])[None, :]
    # A column met again, as the T-coil's tap landing is in both of its
    # paths, takes the filament formula at its section's own mean distance.
    # Grover's long-bar formula is far above that on a landing as wide as it is tall.
    apart = section_gmd(dx, dy, first[:, 6][:, None], first[:, 7][:, None], second[:, 6][None, :], second[:, 7][None, :])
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
