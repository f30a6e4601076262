import numbers

from coil_record import LAYERS, SHOWN, Unusable, boxes, db, layer, places, read, region, run, um, whole

KEYS = ("cell", "grid_nm", "axis_x_nm", "layers", "windows", "asymmetric", "vias")


def mirror_of(record):
    axis = record["axis_x_nm"]
    if isinstance(axis, bool) or not isinstance(axis, numbers.Real) or 2 * axis != int(2 * axis):
        raise Unusable(f"axis_x_nm is {axis!r}, not a multiple of 0.5 nm")
    return db.Trans(db.Trans.M90, db.Vector(int(2 * axis), 0))


def off_grid(layout, cell, grid):
    points = []
    for index in layout.layer_indexes():
        for polygon in db.Region(cell.begin_shapes_rec(index)).each():
            points += [edge.p1 for edge in polygon.each_edge() if edge.p1.x % grid or edge.p1.y % grid]
    return sorted(set((point.x, point.y) for point in points), key=lambda point: (point[1], point[0]))


def check(gds, record_path):
    layout, cell, record = read(gds, record_path, KEYS)
    grid = whole(record["grid_nm"], "grid_nm")
    if grid <= 0:
        raise Unusable(f"grid_nm is {grid}")
    mirror = mirror_of(record)
    if not isinstance(record["vias"], list):
        raise Unusable("record key 'vias' is not a list")
    # a coil without crossings, such as a 1:1 transformer, has no underpass
    required = ("winding", "underpass", "via") if record["vias"] else ("winding",)
    shapes = {}
    for name in LAYERS:
        pair = layer(record, name)
        shapes[name] = region(layout, cell, pair)
        if name in required and shapes[name].is_empty():
            raise Unusable(f"{gds} has no {name} shapes on {pair[0]}/{pair[1]}")
    windows = db.Region(boxes(record, "windows"))
    asymmetric = db.Region(boxes(record, "asymmetric"))
    windows += windows.transformed(mirror)
    asymmetric += asymmetric.transformed(mirror)
    crossings = windows - asymmetric
    findings = []

    # outside the windows and asymmetric boxes
    for name in LAYERS:
        outside = shapes[name] - windows - asymmetric
        difference = outside ^ outside.transformed(mirror)
        if not difference.is_empty():
            findings.append(f"{name} outside the windows differs from its mirror image, {places(difference)}")

    # inside the windows
    image = shapes["winding"].transformed(mirror) & crossings
    difference = image ^ (shapes["underpass"] & crossings)
    if not difference.is_empty():
        findings.append("underpass inside the windows differs from the mirror image of the winding, "
                        + places(difference))
    vias = shapes["via"] & crossings
    difference = vias ^ vias.transformed(mirror)
    if not difference.is_empty():
        findings.append(f"via inside the windows differs from its mirror image, {places(difference)}")

    # grid
    points = off_grid(layout, cell, grid)
    if points:
        shown = " ".join(f"({um(x)} {um(y)})" for x, y in points[:SHOWN])
        more = f" and {len(points) - SHOWN} more" if len(points) > SHOWN else ""
        findings.append(f"vertices off the {grid} nm grid, {len(points)} at {shown}{more} um")
    return cell.name, findings


if __name__ == "__main__":
    run("coil_symmetry", check)
