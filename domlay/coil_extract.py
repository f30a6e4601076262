import json
import math
import os
import pathlib
import re
import subprocess
import sys
import tempfile

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parent.parent
KEYS = ("grid.nm", "coil.winding_sheet_mohm", "coil.underpass_sheet_mohm", "coil.via_cut_mohm")
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9}
MAGIC_SCRIPT = """crashbackups stop
drc off
gds read {gds}
load {cell}
select top cell
expand
extract do local
ext2spice hierarchy off
ext2spice cthresh 0
extract all
ext2spice -o {spice}
quit -noprompt
"""


class Unusable(Exception):
    pass


def table(kit):
    script = f"source {ROOT / 'domlay' / 'domlay.tcl'}\ndomlay::use {kit}\n"
    script += "".join(f"puts [domlay::rule {key}]\n" for key in KEYS)
    result = subprocess.run(["tclsh"], input=script, capture_output=True, text=True, timeout=60)
    if result.returncode != 0:
        raise Unusable(f"the rule table of {kit} can't be read: {result.stderr.strip()}")
    values = result.stdout.split()
    if len(values) != len(KEYS):
        raise Unusable(f"the rule table of {kit} gave {values} for {KEYS}")
    return dict(zip(KEYS, map(float, values)))


def winding_of(port):
    return port.rstrip("12") if re.fullmatch(r"[PS][12]", port) else ""


# Each lead is cut by one grid step of both coil layers on the inside of the
# marker's edge, so that the port's label lies wholly on the lead outside.
# The body keeps a label of its own on each piece, which names its net.
def cut_copy(gds, record, grid, folder):
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.top_cells()[0]
    marker = db.Box(*record["inductor"]["marker"])
    cuts, labels = db.Region(), []
    for port in record["ports"]:
        box = db.Box(*port["box"])
        if box.bottom >= marker.top:
            edge, inside = marker.top, -1
        elif box.top <= marker.bottom:
            edge, inside = marker.bottom, 1
        else:
            raise Unusable(f"port {port['name']} does not lie beyond the marker's top or bottom edge")
        cuts.insert(db.Box(box.left, min(edge, edge + inside * grid), box.right, max(edge, edge + inside * grid)))
        body = "coil_body" + (f"_{winding_of(port['name'])}" if winding_of(port["name"]) else "")
        labels.append((body, port["layer"], db.Point(box.center().x, edge + inside * 4 * grid)))
    for name in ("winding", "underpass"):
        index = layout.layer(*record["layers"][name]["gds"])
        kept = db.Region(cell.shapes(index)) - cuts
        cell.shapes(index).clear()
        cell.shapes(index).insert(kept)
    for text, layer, point in labels:
        cell.shapes(layout.layer(*record["layers"][layer]["label"])).insert(db.Text(text, db.Trans(point)))
    path = folder / gds.name
    layout.write(str(path))
    return path


def magic(kit, gds, cell, folder):
    pdk = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    rcfile = {"sg13g2": pdk / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"}.get(kit)
    if rcfile is None or not rcfile.is_file():
        raise Unusable(f"no Magic start-up file for {kit} under {pdk}")
    spice = folder / f"{cell}.magic.spice"
    script = folder / "extract.tcl"
    script.write_text(MAGIC_SCRIPT.format(gds=gds, cell=cell, spice=spice))
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)],
                            stdin=subprocess.DEVNULL, capture_output=True, text=True, cwd=folder, timeout=600)
    if result.returncode != 0 or not spice.is_file():
        raise Unusable(f"Magic did not extract {gds}: {result.stdout[-400:]} {result.stderr[-400:]}")
    return spice


def capacitors(spice):
    found = []
    for line in spice.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*") or words[0].lower() in (".end", ".ends", ".subckt"):
            continue
        value = re.fullmatch(r"([0-9.eE+-]+)([afpn])", words[3]) if len(words) == 4 else None
        if words[0][0] not in "Cc" or not value:
            raise Unusable(f"unexpected line in Magic's netlist: {line}")
        found.append((words[1], words[2], float(value[1]) * SCALE[value[2]]))
    return found


def clipped_length(start, end, box):
    (x1, y1), (x2, y2) = start, end
    low, high = 0.0, 1.0
    for origin, step, lower, upper in ((x1, x2 - x1, box.left, box.right), (y1, y2 - y1, box.bottom, box.top)):
        if step == 0:
            if not lower <= origin <= upper:
                return 0.0
            continue
        a, b = (lower - origin) / step, (upper - origin) / step
        low, high = max(low, min(a, b)), min(high, max(a, b))
    return max(high - low, 0.0) * math.hypot(x2 - x1, y2 - y1)


# The resistance of each winding under the marker: every centre-line segment
# at the sheet resistance of its layer, and every change of layer through the
# cuts of its landing, counted in the GDS. A change of layer where one winding
# ends and others start, as at the T-coil's tap, belongs to the winding that
# ends there.
def resistances(record, layout, cell, values):
    marker = db.Box(*record["inductor"]["marker"])
    sheet = {"winding": values["coil.winding_sheet_mohm"], "underpass": values["coil.underpass_sheet_mohm"]}
    cuts = db.Region(cell.begin_shapes_rec(layout.layer(*record["layers"]["via"]["gds"])))
    pads = [db.Box(*via["pad"]) for via in record["vias"]]

    def landing(winding, start):
        point = db.Point(*[round(value) for value in start])
        if not marker.contains(point):
            return 0.0
        pad = [box for box in pads if box.contains(point)]
        if len(pad) != 1:
            raise Unusable(f"{winding} changes layer at {point} outside one landing")
        count = (cuts & db.Region(pad[0])).count()
        if not count:
            raise Unusable(f"the landing at {point} has no via cut")
        return values["coil.via_cut_mohm"] / 1000 / count

    ohms, lengths, first, last = {}, {}, {}, {}
    for segment in record["segments"]:
        winding = segment["winding"]
        if segment["width_nm"] <= 0:
            raise Unusable(f"a segment of {winding} has width {segment['width_nm']}")
        length = clipped_length(segment["start"], segment["end"], marker)
        ohms[winding] = ohms.get(winding, 0.0) + length / segment["width_nm"] * sheet[segment["layer"]] / 1000
        lengths[winding] = lengths.get(winding, 0.0) + length
        before = last.get(winding)
        if before and before["layer"] != segment["layer"] and before["end"] == segment["start"]:
            ohms[winding] += landing(winding, segment["start"])
        first.setdefault(winding, segment)
        last[winding] = segment
    for winding, segment in last.items():
        if any(other != winding and start["start"] == segment["end"] and start["layer"] != segment["layer"]
               for other, start in first.items()):
            ohms[winding] += landing(winding, segment["end"])
    return ohms, lengths


# The capacitance that Magic finds on a body net goes to the ends of its
# winding. Each half of a winding puts half of its share at each of its two
# ends, the shares in proportion to the centre-line lengths under the marker,
# and the T-coil's tap lead puts its share on the tap. A capacitor between a
# body and one of its own leads is mostly the cut's own sliver, and is
# dropped, as the whole coil has both on one net.
def shares(record, lengths):
    if record["mode"] == "tcoil":
        total = lengths["A"] + lengths["B"] + lengths.get("CT", 0.0)
        return {"coil_body": {"A": lengths["A"] / 2 / total, "B": lengths["B"] / 2 / total,
                              "CT": (lengths["A"] / 2 + lengths["B"] / 2 + lengths.get("CT", 0.0)) / total}}
    return {f"coil_body_{winding}": {f"{winding}1": 0.5, f"{winding}2": 0.5} for winding in ("P", "S")}


def assemble(record, schematic, found, ohms, lengths):
    cell = record["cell"]
    ports = [port["name"] for port in record["ports"]]
    bodies = shares(record, lengths)
    inner = {port: f"{port}_coil" for port in ports}

    def split(node):
        if node in bodies:
            return [(inner[port], share, port) for port, share in bodies[node].items()]
        if node in ports:
            return [(node, 1.0, node)]
        return [("sub", 1.0, "sub")]

    nodes = {node for a, b, _ in found for node in (a, b)}
    unknown = nodes - set(ports) - set(bodies)
    if len(unknown) > 1:
        raise Unusable(f"Magic's netlist has nets that are neither ports, bodies nor the substrate: {sorted(unknown)}")
    missing = set(bodies) - nodes
    if missing:
        raise Unusable(f"Magic's netlist has no body net {sorted(missing)}")
    def own_lead(body, port):
        return body in bodies and port in bodies[body]

    lines = []
    for a, b, farads in found:
        if own_lead(a, b) or own_lead(b, a):
            continue
        for node_a, share_a, end_a in split(a):
            for node_b, share_b, end_b in split(b):
                if end_a != end_b:
                    lines.append((node_a, node_b, farads * share_a * share_b))
    lines_of_schematic = schematic.read_text().splitlines()
    devices = [line for line in lines_of_schematic if line[:1] in "Ll"]
    heads = [line.split() for line in lines_of_schematic if line.lower().startswith(".subckt")]
    if not devices or len(heads) != 1 or sorted(heads[0][2:]) != sorted(ports):
        raise Unusable(f"{schematic} is not one .subckt {cell} with the ports {ports} and an inductor line")
    text = [f"* {cell}, extracted by domlay/coil_extract.py from Magic's capacitance of a copy cut at the marker",
            f".subckt {cell} {' '.join(heads[0][2:])}"]
    for line in devices:
        words = line.split()
        words[1:] = [inner.get(word, word) for word in words[1:]]
        text.append(" ".join(words))
    for port in ports:
        winding = "CT" if port == "CT" else (winding_of(port) or port)
        resistance = ohms[winding] if record["mode"] == "tcoil" else ohms[winding] / 2
        text.append(f"Rcoil_{port} {port} {inner[port]} {resistance:.6g}")
    text += [f"C{index} {a} {b} {farads:.6g}" for index, (a, b, farads) in enumerate(lines)]
    text += ["Rsubstrate sub 0 1m", f".ends {cell}", ""]
    return "\n".join(text)


def extract(kit, gds, record_path, schematic, out):
    gds, record_path, schematic, out = map(pathlib.Path, (gds, record_path, schematic, out))
    for path in (gds, record_path, schematic):
        if not path.is_file():
            raise Unusable(f"no file {path}")
    record = json.loads(record_path.read_text())
    if not record.get("inductor"):
        raise Unusable(f"{record_path} has no inductor marker")
    values = table(kit)
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.top_cells()[0]
    ohms, lengths = resistances(record, layout, cell, values)
    with tempfile.TemporaryDirectory() as folder:
        folder = pathlib.Path(folder)
        copy = cut_copy(gds, record, int(values["grid.nm"]), folder)
        found = capacitors(magic(kit, copy, record["cell"], folder))
    out.write_text(assemble(record, schematic, found, ohms, lengths))


if __name__ == "__main__":
    if len(sys.argv) != 6:
        print("usage: python3 domlay/coil_extract.py KIT CELL.gds CELL.json CELL.spice OUT.spice", file=sys.stderr)
        sys.exit(2)
    try:
        extract(*sys.argv[1:])
    except (Unusable, OSError, KeyError, ValueError, json.JSONDecodeError) as error:
        print(f"coil_extract: cannot run: {error}", file=sys.stderr)
        sys.exit(2)
