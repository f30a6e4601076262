import json
import sys

import klayout.db as db


def layer(layout, text):
    number, datatype = (int(part) for part in text.split("/"))
    return layout.layer(number, datatype)


# Magic writes no EXTBlock on SG13G2, so the block is drawn here around the
# poly and the body of every resistor that the kit's marker shows. A rule table
# whose entries have no block layer leaves the GDS as it is.
def add(gds, rules_path):
    with open(rules_path) as handle:
        rules = json.load(handle)
    layout = db.Layout()
    layout.read(gds)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SystemExit(f"resblock.py: {gds} holds {len(tops)} top cells, not one")
    cell = tops[0]
    changed = False
    for entry in rules["res.entries"].split():
        block = rules[f"res.{entry}.block_gds"]
        if not block:
            continue
        nm = layout.dbu * 1000
        grid = int(rules["grid.nm"])
        enclosure = round(int(rules[f"res.{entry}.block_enclosure"]) / nm)
        # half the least space, rounded up to the grid
        half = round(-(-int(rules[f"res.{entry}.block_space"]) // (2 * grid)) * grid / nm)
        markers = db.Region(cell.begin_shapes_rec(layer(layout, rules[f"res.{entry}.marker_gds"])))
        if markers.is_empty():
            raise SystemExit(f"resblock.py: {gds} has no {rules[f'res.{entry}.name']} body on {rules[f'res.{entry}.marker_gds']}")
        # Magic writes the body on the marker alone and the ends on poly
        poly = db.Region(cell.begin_shapes_rec(layer(layout, rules["check.poly_gds"])))
        bodies = (poly + markers).merged().interacting(markers)
        # a gap narrower than the least space is closed, as the grow and shrink of Magic's own block layers do
        region = bodies.sized(enclosure).sized(half).sized(-half)
        cell.shapes(layer(layout, block)).insert(region.merged())
        changed = True
    if changed:
        layout.write(gds)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: python3 domlay/resblock.py CELL.gds RULES.json")
    add(*sys.argv[1:])
