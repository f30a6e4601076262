import json
import math
import pathlib

import numpy as np

WINDINGS = {"transformer": (("P", "P1", "P2"), ("S", "S1", "S2")),
            "tcoil": (("A", "A", None), ("B", None, "B"), ("CT", None, "CT"))}
LAYERS = ("winding", "underpass")
NUMBERS = ("coil.winding_thickness_um", "coil.underpass_thickness_um", "coil.winding_height_um",
           "coil.underpass_height_um", "coil.winding_sheet_mohm", "coil.underpass_sheet_mohm",
           "coil.via_cut_mohm", "coil.via_cut_border_nm", "coil.via_cut_size_nm", "coil.via_cut_space_nm",
           "coil.winding_area_af_um2", "coil.winding_fringe_af_um", "coil.winding_sidewall_af",
           "coil.winding_sidewall_offset_um", "coil.underpass_area_af_um2", "coil.underpass_fringe_af_um",
           "coil.underpass_sidewall_af", "coil.underpass_sidewall_offset_um", "coil.crossing_area_af_um2",
           "coil.winding_fringe_underpass_af_um", "coil.underpass_fringe_winding_af_um", "coil.sidewall_halo_um")


class Unusable(Exception):
    pass


def _json(path, what):
    path = pathlib.Path(path)
    if not path.is_file():
        raise Unusable(f"no {what} {path}")
    try:
        return json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise Unusable(f"{what} {path} is not JSON: {error}") from None


def table(path):
    found = _json(path, "rule table")
    if not isinstance(found, dict):
        raise Unusable(f"rule table {path} is not one JSON object")
    values = {}
    for key in NUMBERS:
        if key not in found:
            raise Unusable(f"rule table {path} has no key {key}")
        try:
            values[key] = float(found[key])
        except (TypeError, ValueError):
            raise Unusable(f"rule table {path} gives {key} as {found[key]!r}, not a number") from None
        if not values[key] >= 0 or math.isinf(values[key]):
            raise Unusable(f"rule table {path} gives {key} as {found[key]!r}")
    for key in ("coil.winding_thickness_um", "coil.underpass_thickness_um", "coil.via_cut_size_nm"):
        if values[key] <= 0:
            raise Unusable(f"rule table {path} gives {key} as {found[key]!r}, which must be above zero")
    return values


def _point(value, where):
    if not (isinstance(value, list) and len(value) == 2 and all(isinstance(v, (int, float)) for v in value)):
        raise Unusable(f"{where} is not a point [x, y] in nm: {value!r}")
    return tuple(float(v) for v in value)


def _inside(point, box):
    return box[0] <= point[0] <= box[2] and box[1] <= point[1] <= box[3]


def load(path):
    record = _json(path, "geometry record")
    if not isinstance(record, dict):
        raise Unusable(f"geometry record {path} is not one JSON object")
    for key in ("cell", "mode", "segments", "vias", "ports"):
        if key not in record:
            raise Unusable(f"geometry record {path} has no key {key}")
    if record["mode"] not in WINDINGS:
        raise Unusable(f"geometry record {path} has mode {record['mode']!r}, not transformer or tcoil")
    ports = {}
    for port in record["ports"]:
        box = port.get("box") if isinstance(port, dict) else None
        if not (isinstance(box, list) and len(box) == 4 and all(isinstance(v, (int, float)) for v in box)):
            raise Unusable(f"geometry record {path} has a port without a box: {port!r}")
        ports[port.get("name")] = box
    chains = {}
    for index, segment in enumerate(record["segments"]):
        where = f"segment {index} of {path}"
        if not isinstance(segment, dict):
            raise Unusable(f"{where} is not an object")
        start, end = _point(segment.get("start"), f"{where} start"), _point(segment.get("end"), f"{where} end")
        if segment.get("layer") not in LAYERS:
            raise Unusable(f"{where} is on layer {segment.get('layer')!r}, not winding or underpass")
        width = segment.get("width_nm")
        if not isinstance(width, (int, float)) or not width > 0:
            raise Unusable(f"{where} has width {width!r}")
        if start == end:
            raise Unusable(f"{where} ({segment.get('path')}) has zero length at {start}")
        chains.setdefault(segment.get("winding"), []).append(
            {"start": start, "end": end, "width": float(width), "layer": segment["layer"], "path": segment.get("path")})
    _closed(record, chains, ports, path)
    record["chains"] = chains
    return record


# Each winding is one chain from its first port to its second. The T-coil's
# halves and its tap lead meet at one junction point.
def _closed(record, chains, ports, path):
    names = [name for name, _, _ in WINDINGS[record["mode"]]]
    if sorted(chains) != sorted(names):
        raise Unusable(f"geometry record {path} has windings {sorted(map(str, chains))}, not {names}")
    for name, first, last in WINDINGS[record["mode"]]:
        chain = chains[name]
        for before, after in zip(chain, chain[1:]):
            if before["end"] != after["start"]:
                raise Unusable(f"winding {name} of {path} does not close: {before['path']} ends at {before['end']} "
                               f"and {after['path']} starts at {after['start']}")
        for port, point in ((first, chain[0]["start"]), (last, chain[-1]["end"])):
            if port is None:
                continue
            if port not in ports:
                raise Unusable(f"geometry record {path} has no port {port}")
            if not _inside(point, ports[port]):
                raise Unusable(f"winding {name} of {path} does not close: it reaches {point}, not its port {port}")
    if record["mode"] == "tcoil":
        junction = {chains["A"][-1]["end"], chains["B"][0]["start"], chains["CT"][0]["start"]}
        if len(junction) != 1:
            raise Unusable(f"the halves and the tap lead of {path} do not meet at one point: {sorted(junction)}")


def bars(chain, values):
    """The chain's segments as bars, an array of rows x0 y0 z0 x1 y1 z1 width thickness in metres."""
    rows = []
    for segment in chain:
        height = values[f"coil.{segment['layer']}_height_um"] * 1e-6
        thickness = values[f"coil.{segment['layer']}_thickness_um"] * 1e-6
        (x0, y0), (x1, y1) = segment["start"], segment["end"]
        rows.append((x0 * 1e-9, y0 * 1e-9, height, x1 * 1e-9, y1 * 1e-9, height, segment["width"] * 1e-9, thickness))
    return np.array(rows, dtype=float).reshape(-1, 8)
