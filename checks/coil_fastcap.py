import argparse
import collections
import math
import os
import pathlib
import sys
import tempfile
import time
import traceback

try:
    import fastcap2
    import klayout.db as db
except ImportError as error:
    print(f"coil_fastcap: cannot run: {error}", file=sys.stderr)
    sys.exit(2)

from coil_connectivity import mitred_outline, paths_of, segments_of
from coil_record import box, read_json
from gds_file import Unusable

# the coil_cap row of the specification
LIMIT_PCT = 25.0

# Panels are graded across the narrower side of each face, seven to a face
# and four up each wall, and no longer than three times the face's width
# over seven along it. Along a wall they double in length from the ends up
# to the length of those on the faces of the layer's narrowest line. With
# six to a face the solve of coil_4x5_w10p995 of SKY130 had not ended after
# 13 minutes, for a cause not found, and with seven it took one minute. A
# coil with more panels than the rule's most fails rather than run for hours.
# Each solve stops at a relative residual of 1e-3, ten times tighter than
# FastCap2's default. Expansion order 2 left the matrix up to 6 % asymmetric
# on the wide coils and order 4 within 0.2 %.
Rule = collections.namedtuple("Rule", "across aspect wall_rows most")
PANELS = Rule(7, 3, 4, 60000)
ITERATION_TOLERANCE = 1e-3
EXPANSION_ORDER = 4
ASYMMETRY = 0.01
PER_CUBE = 4
LEAST_DEPTH = 6

EPSILON0 = 8.8541878128e-12
LAYERS = ("winding", "underpass")
TABLE_KEYS = tuple(f"coil.{layer}_{name}" for layer in LAYERS
                   for name in ("height_um", "thickness_um", "area_af_um2"))
RECORD_KEYS = ("cell", "mode", "segments", "vias")
NETS = {"transformer": {"P": "P", "S": "S"}, "tcoil": {"A": "coil", "B": "coil", "CT": "coil"}}


def positive(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise Unusable(f"{what} is {value!r}, not a number above zero")
    return float(value)


def stack(path):
    """Bottom and top of each coil layer in um, and the kit's effective relative permittivity."""
    table = read_json(path, "rule table")
    for key in TABLE_KEYS:
        if key not in table:
            raise Unusable(f"rule table {path} has no key {key}")
    values = {}
    for key in TABLE_KEYS:
        try:
            values[key] = positive(float(table[key]), f"{key} of rule table {path}")
        except (TypeError, ValueError):
            raise Unusable(f"{key} of rule table {path} is {table[key]!r}, not a number")
    layers = {}
    for layer in LAYERS:
        middle, thickness = values[f"coil.{layer}_height_um"], values[f"coil.{layer}_thickness_um"]
        if thickness / 2 >= middle:
            raise Unusable(f"rule table {path} puts the {layer} layer below the substrate")
        layers[layer] = (middle - thickness / 2, middle + thickness / 2)
    if layers["underpass"][1] >= layers["winding"][0]:
        raise Unusable(f"rule table {path} puts the underpass layer into the winding layer")
    # The table's area capacitance is that of a plate over the substrate, so
    # it gives the oxide's permittivity over the winding layer's bottom.
    permittivity = values["coil.winding_area_af_um2"] * 1e-6 * layers["winding"][0] * 1e-6 / EPSILON0
    return layers, permittivity


def conductors(path):
    """The record's cell and mode, the drawn metal of each net as a region a layer, in nm, and the narrowest line of each layer in um."""
    record = read_json(path, "geometry record")
    for key in RECORD_KEYS:
        if key not in record:
            raise Unusable(f"geometry record {path} has no key '{key}'")
    if record["mode"] not in NETS:
        raise Unusable(f"geometry record {path} has mode {record['mode']!r}, not transformer or tcoil")
    net_of = NETS[record["mode"]]
    segments = segments_of(record)
    if not isinstance(record["vias"], list):
        raise Unusable(f"record key 'vias' of {path} is not a list of vias")
    nets = {net: {layer: db.Region() for layer in LAYERS} for net in set(net_of.values())}
    for segment in segments:
        if segment.winding not in net_of:
            raise Unusable(f"geometry record {path} has winding {segment.winding!r}, not one of {sorted(net_of)}")
    for path_segments in paths_of(segments):
        nets[net_of[path_segments[0].winding]][path_segments[0].layer].insert(mitred_outline(path_segments))
    for index, entry in enumerate(record["vias"]):
        if not isinstance(entry, dict) or entry.get("winding") not in net_of:
            raise Unusable(f"via {index} of {path} belongs to no winding of the coil: {entry!r}")
        net = nets[net_of[entry["winding"]]]
        pad = box(entry.get("pad"), f"the pad of via {index}")
        for layer in LAYERS:
            net[layer].insert(pad)
    missing = sorted(set(net_of) - {segment.winding for segment in segments})
    if missing:
        raise Unusable(f"geometry record {path} draws no metal of winding {', '.join(missing)}")
    for net in nets.values():
        for layer in LAYERS:
            net[layer].merge()
    widths = {layer: min(segment.width for segment in segments if segment.layer == layer) / 1000
              for layer in LAYERS if any(segment.layer == layer for segment in segments)}
    return record["cell"], record["mode"], nets, widths


def strips(low, high, size):
    count = max(1, math.ceil((high - low) / size - 1e-9))
    return [low + (high - low) * step / count for step in range(count + 1)]


# Charge crowds to the edges of a face, so the strips across it are graded,
# narrowest at both edges.
def graded(count):
    return [(1 - math.cos(math.pi * step / count)) / 2 for step in range(count + 1)]


def trapezoid_panels(points, z, rule):
    """Panels tiling one trapezoid with horizontal parallel sides, in um."""
    bottom, top = min(y for _, y in points), max(y for _, y in points)

    def sides(y):
        xs = [x for x, point_y in points if point_y == y]
        for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]):
            if min(y0, y1) < y < max(y0, y1):
                xs.append(x0 + (x1 - x0) * (y - y0) / (y1 - y0))
        return min(xs), max(xs)

    (left0, right0), (left1, right1) = sides(bottom), sides(top)
    height, width = top - bottom, max(right0 - left0, right1 - left1)
    short = min(height, width) / rule.across
    if height > width:
        rows, columns = strips(0.0, 1.0, short * rule.aspect / height), graded(rule.across)
    else:
        rows, columns = graded(rule.across), strips(0.0, 1.0, short * rule.aspect / width)
    panels = []
    for a, b in zip(rows, rows[1:]):
        edges = []
        for t in (a, b):
            y = bottom + (top - bottom) * t
            edges.append((left0 + (left1 - left0) * t, right0 + (right1 - right0) * t, y))
        (la, ra, ya), (lb, rb, yb) = edges
        for c, d in zip(columns, columns[1:]):
            corners = [(la + (ra - la) * c, ya), (la + (ra - la) * d, ya), (lb + (rb - lb) * d, yb), (lb + (rb - lb) * c, yb)]
            distinct = [corner for index, corner in enumerate(corners) if math.dist(corner, corners[index - 1]) > 1e-9]
            if len(distinct) >= 3:
                panels.append([(x, y, z) for x, y in distinct])
    return panels


def flat_panels(region, z, rule):
    """Panels tiling a region in the plane at height z, in um."""
    panels = []
    for polygon in region.each():
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_simple):
            points = [(point.x / 1000, point.y / 1000) for point in piece.each_point()]
            panels += trapezoid_panels(points, z, rule)
    return panels


# Charge crowds to the corners of a wall, so its panels are shortest at
# both ends and double in length towards the middle.
def doubling(length, shortest, longest):
    ramp = []
    while shortest * 2 ** len(ramp) < longest:
        ramp.append(shortest * 2 ** len(ramp))
    if 2 * sum(ramp) >= length:
        return strips(0.0, 1.0, shortest / length)
    middle = length - 2 * sum(ramp)
    count = max(1, math.ceil(middle / longest - 1e-9))
    sizes = ramp + [middle / count] * count + ramp[::-1]
    cuts = [0.0]
    for size in sizes:
        cuts.append(cuts[-1] + size / length)
    cuts[-1] = 1.0
    return cuts


def wall_panels(region, bottom, top, width, rule):
    """Panels tiling the vertical faces of a region's outline between two heights, in um."""
    panels = []
    heights = [bottom + (top - bottom) * step for step in graded(rule.wall_rows)]
    shortest = (top - bottom) / rule.wall_rows * rule.aspect
    longest = max(shortest, width / rule.across * rule.aspect)
    for edge in region.edges().each():
        (x0, y0), (x1, y1) = (edge.p1.x / 1000, edge.p1.y / 1000), (edge.p2.x / 1000, edge.p2.y / 1000)
        along = doubling(math.hypot(x1 - x0, y1 - y0), shortest, longest)
        for a, b in zip(along, along[1:]):
            xa, ya, xb, yb = x0 + (x1 - x0) * a, y0 + (y1 - y0) * a, x0 + (x1 - x0) * b, y0 + (y1 - y0) * b
            for z0, z1 in zip(heights, heights[1:]):
                panels.append([(xa, ya, z0), (xb, yb, z0), (xb, yb, z1), (xa, ya, z1)])
    return panels


# The via cuts are left out. The pads above and below them are one net, so
# the gap between the pads holds almost no field, and the narrow faces of a
# drawn cut slow the solve a hundredfold.
def net_panels(net, layers, widths, rule):
    panels = []
    for layer in LAYERS:
        bottom, top = layers[layer]
        panels += flat_panels(net[layer], top, rule) + flat_panels(net[layer], bottom, rule)
        panels += wall_panels(net[layer], bottom, top, widths.get(layer, 0.0), rule)
    return panels


class Failed(Exception):
    pass


# FastCap2's own choice of partitioning depth left the gallery's small
# coils three to seven times slower than one level deeper, and a shallower
# depth than its own was slower still. The depth is therefore set so that
# the panels with their images average at most PER_CUBE to a cube of one
# plane of the finest level, and never less than LEAST_DEPTH.
def depth(count):
    return max(LEAST_DEPTH, math.ceil(math.log(2 * count / PER_CUBE, 4)))


# FastCap2 reports a solve that did not converge only in its printed output,
# so the solver's standard output and error are taken at the file descriptor
# while it runs, and read back.
def solve(nets, layers, widths, permittivity, rule, tolerance=ITERATION_TOLERANCE):
    """The capacitance matrix in farad of the nets over a grounded substrate, with the panel count."""
    names = sorted(nets)
    panels = {name: net_panels(nets[name], layers, widths, rule) for name in names}
    count = sum(len(panels[name]) for name in names)
    if count > rule.most:
        raise Failed(f"the rule gives {count} panels, more than the {rule.most} that the check solves")
    problem = fastcap2.Problem(title="coil")
    problem.expansion_order = EXPANSION_ORDER
    problem.iter_tol = tolerance
    for name in names:
        surface = fastcap2.Surface(name=name, title=name)
        for panel in panels[name]:
            corners = [tuple(value * 1e-6 for value in corner) for corner in panel]
            if len(corners) == 4:
                surface.add_quad(*corners)
            else:
                # Surface.add_tri of fastcap2 2.1 hands a triangle to the
                # quad method and fails, so the core's own method is called.
                surface._add_tri(*corners)
        # the substrate is the plane z = 0, taken as the mirror image of each net
        problem.add(surface, group="real", outside_perm=permittivity)
        problem.add(surface, group="image", outside_perm=permittivity, flipz=True)
    problem.skip_conductors = [f"{name}%image" for name in names]
    problem.partitioning_depth = depth(count)
    with tempfile.TemporaryFile(mode="w+") as log:
        sys.stdout.flush()
        sys.stderr.flush()
        saved = [os.dup(1), os.dup(2)]
        os.dup2(log.fileno(), 1)
        os.dup2(log.fileno(), 2)
        try:
            matrix = problem.solve()
            error = None
        except Exception as raised:
            error = raised
        finally:
            sys.stdout.flush()
            sys.stderr.flush()
            os.dup2(saved[0], 1)
            os.dup2(saved[1], 2)
            for descriptor in saved:
                os.close(descriptor)
        log.seek(0)
        printed = log.read()
    if error is not None:
        raise Failed(f"FastCap2 failed: {error} {printed.strip()}")
    for word in ("NONCONVERGENCE", "without converging"):
        if word in printed:
            raise Failed(f"FastCap2 did not converge: {' '.join(printed.split())[:300]}")
    order = problem.conductors()
    index = {name: order.index(f"{name}%real") for name in names}
    image = {name: order.index(f"{name}%image") for name in names}
    grounded = {}
    for first in names:
        for second in names:
            # the image of a net is at the opposite potential
            grounded[first, second] = matrix[index[first]][index[second]] - matrix[image[second]][index[first]]
    for value in grounded.values():
        if not math.isfinite(value):
            raise Failed(f"FastCap2 gave a capacitance of {value}")
    # The matrix of an exact solution is symmetric, so a pair that differs
    # by more than ASYMMETRY marks a solve too coarse to judge by.
    for first in names:
        for second in names:
            one, other = grounded[first, second], grounded[second, first]
            if first < second and abs(one - other) > ASYMMETRY * abs(one + other) / 2:
                raise Failed(f"FastCap2 gave {one * 1e15:.3f} fF from {first} to {second} but "
                             f"{other * 1e15:.3f} fF back, more than {ASYMMETRY:.0%} apart")
    return grounded, count


def number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise Unusable(f"{what} is {value!r}, not a number")
    return float(value)


def model_figures(path, cell, mode):
    """The model's capacitances in farad that the solve can judge, by name."""
    model = read_json(path, "model output")
    if model.get("cell") != cell or model.get("mode") != mode:
        raise Unusable(f"model output {path} is of {model.get('cell')!r} ({model.get('mode')!r}), "
                       f"not of {cell} ({mode})")
    capacitance, windings = model.get("capacitance_f"), model.get("winding_capacitance_f")
    if not isinstance(capacitance, dict) or not isinstance(windings, dict):
        raise Unusable(f"model output {path} has no capacitance_f or winding_capacitance_f")
    if mode == "tcoil":
        return {"coil to substrate": number(capacitance.get("substrate"), f"capacitance_f substrate of {path}")}
    between = number(capacitance.get("between"), f"capacitance_f between of {path}")
    return {"P to substrate": number(windings.get("P"), f"winding_capacitance_f P of {path}") - between,
            "S to substrate": number(windings.get("S"), f"winding_capacitance_f S of {path}") - between,
            "P to S": between}


def solver_figures(grounded, mode):
    if mode == "tcoil":
        return {"coil to substrate": grounded["coil", "coil"]}
    return {"P to substrate": grounded["P", "P"] + grounded["P", "S"],
            "S to substrate": grounded["S", "S"] + grounded["S", "P"],
            "P to S": -(grounded["P", "S"] + grounded["S", "P"]) / 2}


def judge(rows):
    """Rows of cell, figure, model and solver value, each with its error in %, and the worst of them."""
    judged = []
    for cell, name, model, solver in rows:
        if not solver > 0:
            raise Failed(f"FastCap2 gave {solver * 1e15:.3f} fF for {name} of {cell}")
        judged.append((cell, name, model, solver, (model - solver) / solver * 100))
    worst = max(judged, key=lambda row: abs(row[4]))
    return judged, worst


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 checks/coil_fastcap.py",
                                     description="holds the coil model's capacitance to FastCap2")
    parser.add_argument("table", help="the kit's rule table, build/KIT/rules.json")
    parser.add_argument("pairs", nargs="+", metavar="RECORD MODEL",
                        help="a coil's geometry record and the model builder's JSON output of it")
    parser.add_argument("--half-panels", action="store_true", help="panels half as large each way, for the mesh check")
    options = parser.parse_args(arguments)
    if len(options.pairs) % 2:
        parser.error("records and model outputs come in pairs")
    rule = PANELS
    if options.half_panels:
        rule = Rule(PANELS.across * 2, PANELS.aspect, PANELS.wall_rows * 2, PANELS.most * 4)
    rows = []
    try:
        layers, permittivity = stack(options.table)
        coils = []
        for record, model in zip(options.pairs[::2], options.pairs[1::2]):
            cell, mode, nets, widths = conductors(record)
            coils.append((cell, mode, nets, widths, model_figures(model, cell, mode)))
        print(f"coil_fastcap: relative permittivity {permittivity:.3f}, panels {rule.across} across a face "
              f"and {rule.wall_rows} up a wall, graded to the edges, and {rule.aspect}/{rule.across} of the face's width long")
        for cell, mode, nets, widths, model in coils:
            start = time.process_time()
            grounded, count = solve(nets, layers, widths, permittivity, rule)
            print(f"{cell}: {count} panels, solved in {time.process_time() - start:.1f} s")
            solver = solver_figures(grounded, mode)
            rows += [(cell, name, model[name], solver[name]) for name in model]
        judged, worst = judge(rows)
    except (Unusable, Failed) as error:
        print(f"coil_fastcap: cannot run: {error}", file=sys.stderr)
        return 2
    except Exception:
        traceback.print_exc()
        print("coil_fastcap: cannot run: the check itself failed", file=sys.stderr)
        return 2
    for cell, name, model, solver, error in judged:
        mark = "" if abs(error) <= LIMIT_PCT else "  past the limit"
        print(f"{cell}: {name:<18} model {model * 1e15:9.3f} fF  FastCap2 {solver * 1e15:9.3f} fF  "
              f"error {error:+7.1f} %{mark}")
    past = [row for row in judged if abs(row[4]) > LIMIT_PCT]
    cell, name, _, _, error = worst
    print(f"coil_fastcap: worst {cell} {name} {error:+.1f} % against a limit of {LIMIT_PCT:.0f} %")
    if past:
        print(f"coil_fastcap fail, {len(past)} of {len(judged)} figures past the limit")
        return 1
    print(f"coil_fastcap pass, {len(judged)} figures")
    return 0


if __name__ == "__main__":
    sys.exit(main())
