import math

import numpy as np

from . import section
from .record import Unusable

# Magic's extractor spreads an edge's fringe capacitance over the distance
# from the edge as (2/pi) atan(0.02 * area capacitance * distance), with the
# area capacitance in aF/um2 and the distance in um. A neighbour at a gap g
# thus leaves that fraction of the edge's fringe to the substrate. The same
# form is used here, with the table's values.
FRINGE_SPREAD = 0.02


def _cuts(length, values):
    border, size, space = (values[f"coil.via_cut_{name}_nm"] for name in ("border", "size", "space"))
    return max(math.floor((length - 2 * border + space) / (size + space)), 0)


def via_resistance(record, point, values):
    pads = [via for via in record["vias"] if via["pad"][0] <= point[0] <= via["pad"][2] and via["pad"][1] <= point[1] <= via["pad"][3]]
    if len(pads) != 1:
        raise Unusable(f"the change of layer at {point} lies in {len(pads)} landings, not one")
    cut = pads[0]["cut"]
    count = _cuts(cut[2] - cut[0], values) * _cuts(cut[3] - cut[1], values)
    if count == 0:
        raise Unusable(f"the landing at {point} holds no via cut")
    return values["coil.via_cut_mohm"] / 1000 / count


def chain_resistance(record, chain, values):
    ohms = 0.0
    for before, segment in zip([None] + chain, chain):
        length = math.dist(segment["start"], segment["end"])
        ohms += length / segment["width"] * values[f"coil.{segment['layer']}_sheet_mohm"] / 1000
        if before is not None and before["layer"] != segment["layer"]:
            ohms += via_resistance(record, segment["start"], values)
    return ohms


def resistances(record, values):
    """Branch resistances, and the DC resistance between each pair of ports that a winding joins."""
    chains = record["chains"]
    branch = {name: chain_resistance(record, chain, values) for name, chain in chains.items()}
    if record["mode"] == "transformer":
        return branch, {"P1-P2": branch["P"], "S1-S2": branch["S"]}
    # the landing at the junction belongs to the half that ends there
    if chains["A"][-1]["layer"] != chains["CT"][0]["layer"]:
        branch["A"] += via_resistance(record, chains["A"][-1]["end"], values)
    if chains["B"][0]["layer"] != chains["CT"][0]["layer"]:
        branch["B"] += via_resistance(record, chains["B"][0]["start"], values)
    return branch, {"A-CT": branch["A"] + branch["CT"], "CT-B": branch["CT"] + branch["B"]}


def _bars(record):
    rows = []
    for name, chain in record["chains"].items():
        for segment in chain:
            (x0, y0), (x1, y1) = segment["start"], segment["end"]
            rows.append((name, segment["layer"], x0 / 1000, y0 / 1000, x1 / 1000, y1 / 1000, segment["width"] / 1000))
    return rows


# Where a chain turns on one layer, the edge on the outside of the turn runs
# past the centre line's corner by (W / 2) tan(turn / 2), and the edge on the
# inside stops as far short of it, as the drawn octagon is mitred. Each bar
# gets those two lengths at its start and its end for its left (+1) and
# right (-1) edge.
def _edges(record):
    found = []
    for chain in record["chains"].values():
        for position, segment in enumerate(chain):
            edges = {1: [0.0, 0.0], -1: [0.0, 0.0]}
            for end, other in ((0, position - 1), (1, position + 1)):
                if not 0 <= other < len(chain) or chain[other]["layer"] != segment["layer"]:
                    continue
                before, after = (chain[other], segment) if end == 0 else (segment, chain[other])
                if before["end"] != after["start"]:
                    continue
                (x0, y0), (x1, y1), (x2, y2) = before["start"], before["end"], after["end"]
                turn = math.atan2((x1 - x0) * (y2 - y1) - (y1 - y0) * (x2 - x1), (x1 - x0) * (x2 - x1) + (y1 - y0) * (y2 - y1))
                run = segment["width"] / 2000 * math.tan(abs(turn) / 2)
                edges[1][end] = -run if turn > 0 else run
                edges[-1][end] = -edges[1][end]
            found.append(edges)
    return found


def _subtract(intervals, low, high):
    left = []
    for start, end in intervals:
        if end <= low or start >= high:
            left.append((start, end))
            continue
        if start < low:
            left.append((start, low))
        if end > high:
            left.append((high, end))
    return left


def _manhattan(unit):
    return min(abs(unit[0]), abs(unit[1])) < 1e-9


def _spread(multiplier, distance):
    return 2 / math.pi * math.atan(multiplier * distance)


def capacitances(record, values, magic=False):
    """Capacitance in farad of each winding to the substrate, and between each pair of windings.

    With magic, an edge that is neither horizontal nor vertical neither couples to nor shields its
    neighbours and sends no fringe to the other layer, as in Magic's extraction, which skips every
    non-Manhattan edge in those searches.
    """
    bars = _bars(record)
    start = np.array([[bar[2], bar[3]] for bar in bars])
    end = np.array([[bar[4], bar[5]] for bar in bars])
    length = np.linalg.norm(end - start, axis=1)
    unit = (end - start) / length[:, None]
    normal = np.stack([-unit[:, 1], unit[:, 0]], axis=1)
    width = np.array([bar[6] for bar in bars])
    edges = _edges(record)
    halo = values["coil.sidewall_halo_um"]
    substrate, between, shields = {}, {}, {}

    def add(table, key, farads):
        table[key] = table.get(key, 0.0) + farads

    for index, (winding, layer, *_rest) in enumerate(bars):
        area, fringe = values[f"coil.{layer}_area_af_um2"], values[f"coil.{layer}_fringe_af_um"]
        sidewall, offset = values[f"coil.{layer}_sidewall_af"], values[f"coil.{layer}_sidewall_offset_um"]
        thickness = values[f"coil.{layer}_thickness_um"]
        bottom = values[f"coil.{layer}_height_um"] - thickness / 2
        relative = section.permittivity(area, bottom)
        add(substrate, winding, area * length[index] * width[index] * 1e-18)
        if magic and not _manhattan(unit[index]):
            add(substrate, winding, fringe * sum(length[index] + sum(edges[index][side]) for side in (1, -1)) * 1e-18)
            continue
        same = [other for other in range(len(bars)) if other != index and bars[other][1] == layer
                and abs(abs(np.dot(unit[index], unit[other])) - 1) < 1e-9]
        for side in (1, -1):
            first, last = -edges[index][side][0], length[index] + edges[index][side][1]
            facing = []
            for other in same:
                across = side * np.dot(start[other] - start[index], normal[index])
                gap = across - (width[index] + width[other]) / 2
                if not 0 < gap < halo:
                    continue
                towards = -side * round(np.dot(unit[other], unit[index]))
                points = (start[other] - edges[other][towards][0] * unit[other], end[other] + edges[other][towards][1] * unit[other])
                ends = sorted(np.dot(point - start[index], unit[index]) for point in points)
                low, high = max(ends[0], first), min(ends[1], last)
                if high > low:
                    facing.append((gap, low, high, other))
            shields[(index, side)] = facing
            open_edge = [(first, last)]
            for gap, low, high, other in sorted(facing):
                covered = sum(min(end_, high) - max(start_, low) for start_, end_ in open_edge if min(end_, high) > max(start_, low))
                if covered <= 0:
                    continue
                open_edge = _subtract(open_edge, low, high)
                kept = _spread(FRINGE_SPREAD * area, gap)
                add(substrate, winding, fringe * covered * kept * 1e-18)
                if bars[other][0] != winding:
                    # Magic's sidewall rule is about half the field solve on
                    # SG13G2's 3 um TopMetal2, so the whole model takes the
                    # cross-section's own coupling and the Magic share the rule
                    if magic:
                        per_um = sidewall / (gap + offset)
                    else:
                        per_um = section.coupling(width[index], width[other], thickness, gap, bottom, relative)
                    # each facing edge carries half, so that a pair counts once
                    add(between, tuple(sorted((winding, bars[other][0]))), per_um * covered / 2 * 1e-18)
            add(substrate, winding, fringe * sum(end_ - start_ for start_, end_ in open_edge) * 1e-18)

    # An edge's fringe reaches the other layer's bar beyond it, out to the halo or to the nearest
    # bar beside the edge on its own layer, whichever is nearer. This is the fringe that Magic
    # extracts by the sideoverlap rules of its technology file.
    def beyond(edge, other, side, at, across):
        facing = [gap for gap, low, high, _other in shields.get((edge, side), []) if low <= at <= high]
        outward = np.dot(unit[other], side * normal[edge])
        run = length[other] - across if outward > 0 else across
        return min([halo, (run + width[other] / 2) * abs(outward) - width[edge] / 2] + facing)

    crossing = values["coil.crossing_area_af_um2"]
    for upper, (winding, layer, *_rest) in enumerate(bars):
        if layer != "winding":
            continue
        for lower, other in enumerate(bars):
            if other[1] != "underpass" or other[0] == winding:
                continue
            sine = abs(unit[upper][0] * unit[lower][1] - unit[upper][1] * unit[lower][0])
            if sine < 1e-9:
                continue
            matrix = np.array([unit[upper], -unit[lower]]).T
            along = np.linalg.solve(matrix, start[lower] - start[upper])
            if not (0 < along[0] < length[upper] and 0 < along[1] < length[lower]):
                continue
            pair = tuple(sorted((winding, other[0])))
            overlap = width[upper] * width[lower] / sine
            add(substrate, winding, -values["coil.winding_area_af_um2"] * overlap * 1e-18)
            add(between, pair, crossing * overlap * 1e-18)
            for edge, bar, at, across in ((upper, lower, along[0], along[1]), (lower, upper, along[1], along[0])):
                if magic and not _manhattan(unit[edge]):
                    continue
                edge_layer, bar_layer = bars[edge][1], bars[bar][1]
                onto = values[f"coil.{edge_layer}_fringe_{bar_layer}_af_um"]
                run = width[bar] / sine
                for side in (1, -1):
                    reach = beyond(edge, bar, side, at, across)
                    if reach <= 0:
                        continue
                    add(between, pair, onto * _spread(FRINGE_SPREAD * crossing, reach) * run * 1e-18)
                    if edge_layer == "winding":
                        add(substrate, winding, -values["coil.winding_fringe_af_um"]
                            * _spread(FRINGE_SPREAD * values["coil.winding_area_af_um2"], reach) * run * 1e-18)
    return substrate, between
