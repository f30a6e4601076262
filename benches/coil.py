import argparse
import json
import math
import os
import pathlib
import re
import subprocess
import sys

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "checks"))
import gds_file  # noqa: E402

# Magic's netlist of a SKY130 coil holds the marked sides only, so the bench
# adds the rest of each winding. The SG13G2 netlist is the project's own
# extraction and carries each winding whole.
ADDS_REMAINDER = {"sky130": True, "sg13g2": False}
MEASURED = {"transformer": (("P1", "P2"), ("S1", "S2")), "tcoil": (("A", "CT"), ("CT", "B"))}
GROUPS = {"transformer": {"P": ("P1", "P2"), "S": ("S1", "S2")}, "tcoil": {"coil": ("A", "B", "CT")}}
INDUCTOR_PINS = {"inductor": 2, "inductor3": 3}
KEYS = ("coil.winding_sheet_mohm", "coil.underpass_sheet_mohm", "coil.via_cut_mohm")
# A resistor of 1e12 ohm or more is a tie to ground for ngspice and no part of
# a winding. signoff ties floating metal by 1e15 ohm, and the bench ties the
# ports that it does not drive by 1e12 ohm.
TIE_OHMS = 1e12
CURRENT = 1e-3
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?", re.I)
NGSPICE_ERROR = re.compile(r"^\s*(error|fatal)\b|error:|singular matrix|timestep too small|simulation\(s\) aborted|"
                           r"no such vector|unable to open|can't find|unknown subckt|too (few|many) (parameters|nodes)|"
                           r"could not find", re.I)


class Unusable(Exception):
    pass


def number(word):
    match = NUMBER.fullmatch(word)
    if not match:
        return None
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


def gallery_coils(kit):
    path = ROOT / "gallery" / f"{kit}.tcl"
    return re.findall(r"^\s*cell\s+(\S+)\s+coil\b", path.read_text(), re.M)


def table(path):
    try:
        values = json.loads(pathlib.Path(path).read_text())
        return {key: float(values[key]) for key in KEYS}
    except (OSError, json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise Unusable(f"the rule table {path} lacks a number for {', '.join(KEYS)}: {error}") from None


def read_record(path):
    try:
        record = json.loads(pathlib.Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise Unusable(f"the geometry record {path} can't be read: {error}") from None
    if not isinstance(record, dict):
        raise Unusable(f"the geometry record {path} is not a JSON object")
    missing = [key for key in ("cell", "mode", "ports", "segments", "vias", "resistors", "layers") if key not in record]
    if missing:
        raise Unusable(f"the geometry record {path} lacks {', '.join(missing)}")
    if record["mode"] not in MEASURED:
        raise Unusable(f"the geometry record {path} has mode {record['mode']}")
    return record


# subcircuits

def subcircuits(path):
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise Unusable(f"the netlist can't be read: {error}") from None
    lines = []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    found, inside = {}, None
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) < 2:
            raise Unusable(f"the netlist has a .subckt line without a name: {line}")
        if head == ".subckt":
            if inside is not None:
                raise Unusable(f"the netlist nests .subckt {words[1]} inside {inside['name']}")
            ports = [word for word in words[2:] if "=" not in word]
            inside = {"name": words[1], "ports": ports, "lines": []}
            found[words[1].lower()] = inside
        elif head == ".ends":
            inside = None
        elif inside is not None:
            inside["lines"].append(line)
    return found


def elements(cell, circuit):
    joins, capacitors, nodes = [], [], set()
    for line in circuit["lines"]:
        words = line.lower().split()
        kind = words[0][0]
        if kind == "c":
            value = number(words[3]) if len(words) == 4 else None
            if value is None or value < 0:
                raise Unusable(f"{cell}: the capacitor line '{line}' is not NAME NODE NODE FARADS")
            capacitors.append((words[1], words[2], value))
            nodes.update(words[1:3])
        elif kind == "r":
            if len(words) < 4:
                raise Unusable(f"{cell}: the resistor line '{line}' is not NAME NODE NODE VALUE")
            value = number(words[3])
            if value is None and not re.fullmatch(r"[a-z_]\w*", words[3]):
                raise Unusable(f"{cell}: the resistor line '{line}' has neither a value nor a model")
            if value is None or value < TIE_OHMS:
                joins.append(words[1:3])
            nodes.update(words[1:3])
        elif kind == "l":
            if len(words) < 4:
                raise Unusable(f"{cell}: the inductor line '{line}' is not NAME NODE NODE VALUE")
            joins.append(words[1:3])
            nodes.update(words[1:3])
        elif kind == "x":
            plain = [word for word in words[1:] if "=" not in word] or [""]
            model, pins = plain[-1], plain[:-1]
            if model not in INDUCTOR_PINS or len(pins) <= INDUCTOR_PINS[model]:
                raise Unusable(f"{cell}: '{line}' is no inductor of the kit with its substrate pin")
            joins.append(pins[:INDUCTOR_PINS[model]])
            nodes.update(pins)
        elif line.startswith("."):
            raise Unusable(f"{cell}: the card '{line}' has no place in a coil's netlist")
        else:
            raise Unusable(f"{cell}: '{line}' is no resistor, capacitor or inductor")
    return joins, capacitors, nodes


class Nets:
    def __init__(self, joins):
        self.parent = {}
        self.join("0", "gnd")
        for pins in joins:
            for pin in pins[1:]:
                self.join(pins[0], pin)

    def root(self, node):
        self.parent.setdefault(node, node)
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, a, b):
        self.parent[self.root(a)] = self.root(b)


# floating bodies

def magic_planes(record):
    planes = {}
    for layer in ("winding", "underpass"):
        digits = re.search(r"\d+$", record["layers"][layer]["magic"])
        if digits:
            planes[f"m{digits[0]}"] = layer
    return planes


def name_points(words):
    def coordinate(parts):
        if len(parts) == 1 and re.fullmatch(r"n?\d+", parts[0]):
            return float(parts[0].replace("n", "-"))
        if len(parts) == 2 and re.fullmatch(r"n?\d+", parts[0]) and re.fullmatch(r"\d+", parts[1]):
            return float(parts[0].replace("n", "-") + "." + parts[1])
        return None

    points = []
    for split in range(1, len(words)):
        x, y = coordinate(words[:split]), coordinate(words[split:])
        if x is not None and y is not None:
            points.append((round(x * 1000), round(y * 1000)))
    return points


# signoff names an unlabelled net after the place that Magic's own name gives,
# the lower left corner of the net's first tile, in um with n for minus and _
# for the point, and the plane last, as net_20_n8_285_m5. A marked side's
# body is a rectangle under its marker, so that corner is the lower left
# corner of the marker's box in the record. The integer and fraction parts
# can be split in more than one way, and every way is tried.
def body_windings(node, record):
    match = re.fullmatch(r"net_((?:n?\d+_)+)(m\d+)_*", node)
    layer = match and magic_planes(record).get(match[2])
    if not layer:
        return set()
    found = set()
    for x, y in name_points(match[1].rstrip("_").split("_")):
        for resistor in record["resistors"]:
            left, bottom = resistor["box"][:2]
            if resistor["layer"] == layer and abs(left - x) <= 1 and abs(bottom - y) <= 1:
                found.add(resistor["winding"])
    return found


def group_of(record, winding):
    if record["mode"] == "tcoil":
        return "coil"
    if winding not in GROUPS["transformer"]:
        raise Unusable(f"{record['cell']}: the record names a winding {winding}")
    return winding


def sides(cell, circuit, record, remainder):
    joins, capacitors, nodes = elements(cell, circuit)
    nets = Nets(joins)
    ground = nets.root("0")
    ports = {port.lower() for port in circuit["ports"]}
    groups = GROUPS[record["mode"]]
    roots = {}
    for group, members in groups.items():
        if any(port.lower() not in ports for port in members):
            raise Unusable(f"{cell}: the netlist's ports {' '.join(circuit['ports'])} lack one of {' '.join(members)}")
        found = {nets.root(port.lower()) for port in members}
        if len(found) != 1:
            raise Unusable(f"{cell}: the ports {' '.join(members)} are not joined by the netlist's resistors")
        if ground in found:
            raise Unusable(f"{cell}: the ports {' '.join(members)} are joined to the substrate")
        roots[found.pop()] = group
    if len(roots) != len(groups):
        raise Unusable(f"{cell}: the windings {' and '.join(groups)} are joined by the netlist's resistors")
    side = {}
    for node in sorted(nodes - {"0", "gnd"}):
        root = nets.root(node)
        if root == ground:
            side[node] = "substrate"
        elif root in roots:
            side[node] = roots[root]
        else:
            windings = body_windings(node, record) if remainder else set()
            owners = {group_of(record, winding) for winding in windings}
            if not owners:
                raise Unusable(f"{cell}: the node {node} is joined to no port and is the body of no marked side")
            if len(owners) > 1:
                raise Unusable(f"{cell}: the node {node} is the body of sides of {' and '.join(sorted(windings))}")
            side[node] = owners.pop()
    side["0"] = side["gnd"] = "substrate"
    return side, capacitors


def capacitance(cell, circuit, record, remainder):
    side, capacitors = sides(cell, circuit, record, remainder)
    found = {"substrate": 0.0}
    if record["mode"] == "transformer":
        found["between"] = 0.0
    for a, b, farads in capacitors:
        pair = {side[a], side[b]}
        if len(pair) == 1:
            continue
        found["substrate" if "substrate" in pair else "between"] += farads
    return found


# the plain metal of SKY130

def cut_counter(record, gds):
    try:
        layout, top = gds_file.read(gds)
    except gds_file.Unusable as error:
        raise Unusable(str(error)) from None
    layer = layout.layer(*record["layers"]["via"]["gds"])
    cuts = db.Region(top.begin_shapes_rec(layer)).merged()

    def count(pad):
        return cuts.inside(db.Region(db.Box(*pad))).count()

    return count


def first_port(record, winding):
    port = winding if record["mode"] == "tcoil" else f"{winding}1"
    if port not in {entry["name"] for entry in record["ports"]}:
        raise Unusable(f"{record['cell']}: the record's winding {winding} has no port {port}")
    return port


# The remainder of each winding is its centre line at the table's sheet
# resistance, less the squares of its marked sides, plus one landing wherever
# it changes layer. A landing is one cut's resistance over the cuts that the
# GDS holds in its pad. Where one winding ends and others start, as at the
# T-coil's junction, the landing belongs to the winding that ends there.
def remainders(record, values, count):
    sheet = {"winding": values["coil.winding_sheet_mohm"] / 1000, "underpass": values["coil.underpass_sheet_mohm"] / 1000}
    chains = {}
    for segment in record["segments"]:
        if segment["width_nm"] <= 0:
            raise Unusable(f"{record['cell']}: a segment of {segment['winding']} has width {segment['width_nm']}")
        chains.setdefault(segment["winding"], []).append(segment)

    def landing(winding, point):
        pads = [via["pad"] for via in record["vias"]
                if via["pad"][0] <= point[0] <= via["pad"][2] and via["pad"][1] <= point[1] <= via["pad"][3]]
        if len(pads) != 1:
            raise Unusable(f"{record['cell']}: {winding} changes layer at {point}, in {len(pads)} landings")
        cuts = count(pads[0])
        if not cuts:
            raise Unusable(f"{record['cell']}: the landing at {point} holds no via cut in the GDS")
        return values["coil.via_cut_mohm"] / 1000 / cuts

    ohms = {}
    for winding, chain in chains.items():
        total = sum(math.dist(one["start"], one["end"]) / one["width_nm"] * sheet[one["layer"]] for one in chain)
        for before, after in zip(chain, chain[1:]):
            if before["layer"] != after["layer"]:
                if before["end"] != after["start"]:
                    raise Unusable(f"{record['cell']}: {winding} changes layer between {before['end']} and {after['start']}")
                total += landing(winding, after["start"])
        end = chain[-1]
        if any(other != winding and start[0]["start"] == end["end"] and start[0]["layer"] != end["layer"]
               for other, start in chains.items()):
            total += landing(winding, end["end"])
        marked = sum(resistor["l_nm"] / resistor["w_nm"] * sheet[resistor["layer"]]
                     for resistor in record["resistors"] if resistor["winding"] == winding)
        if marked > total:
            raise Unusable(f"{record['cell']}: the marked sides of {winding} hold more squares than its centre line")
        ohms[first_port(record, winding)] = total - marked
    if {resistor["winding"] for resistor in record["resistors"]} - set(chains):
        raise Unusable(f"{record['cell']}: the record marks sides of a winding that has no segment")
    return ohms


# resistance

def deck(coils, header, netlist):
    lines = [f"* coil bench, {CURRENT:g} A through each winding", f'.include "{header}"', f'.include "{netlist}"']
    printed, measurements = [], []
    for cell, circuit, record, added in coils:
        for first, second in MEASURED[record["mode"]]:
            index = len(measurements)
            outer = {}
            inner = []
            for port in circuit["ports"]:
                name = f"m{index}_{port.lower()}"
                inner.append(name)
                outer[port.upper()] = name
                if added.get(port.upper()):
                    outer[port.upper()] = f"{name}_lead"
                    lines.append(f"Rremainder{index}_{port.lower()} {name}_lead {name} {added[port.upper()]:.9g}")
            lines.append(f"Xmeasure{index} {' '.join(inner)} {circuit['name']}")
            lines.append(f"Idrive{index} 0 {outer[first]} dc {CURRENT:g}")
            lines.append(f"Vreturn{index} {outer[second]} 0 dc 0")
            for port, node in outer.items():
                if port not in (first, second):
                    lines.append(f"Rtie{index}_{port.lower()} {node} 0 {TIE_OHMS:g}")
            printed += [f"print v({outer[first]})", f"print i(vreturn{index})"]
            measurements.append((cell, f"{first}-{second}", outer[first], f"vreturn{index}"))
    lines += [".control", "set numdgt=12", "op", *printed, ".endc", ".end", ""]
    return "\n".join(lines), measurements


def resistances(coils, header, netlist, folder):
    text, measurements = deck(coils, header, netlist)
    path = folder / "coil.sp"
    path.write_text(text)
    log = folder / "coil_ngspice.log"
    try:
        done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder, timeout=1200,
                              env={**os.environ, "OMP_NUM_THREADS": "1"})
    except FileNotFoundError:
        raise Unusable("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise Unusable(f"ngspice ran out of time on {path}") from None
    output = done.stdout + done.stderr
    log.write_text(output)
    errors = [line.strip() for line in output.splitlines() if NGSPICE_ERROR.search(line)]
    if done.returncode != 0 or errors:
        raise Unusable(f"ngspice failed on {path} (exit {done.returncode}): {'; '.join(errors[:2])}; see {log}")
    found = {}
    for kind, node, value in re.findall(r"^([vi])\((\S+)\) = (\S+)$", done.stdout, re.M):
        found[(kind, node)] = number(value)
    ohms = {}
    for cell, pair, node, source in measurements:
        volts, amperes = found.get(("v", node)), found.get(("i", source))
        if volts is None or amperes is None:
            raise Unusable(f"ngspice printed no voltage or current for {cell} {pair}; see {log}")
        if abs(amperes - CURRENT) > 1e-6 * CURRENT:
            raise Unusable(f"{cell} {pair}: {amperes:g} A of the {CURRENT:g} A came back through the winding")
        ohms[(cell, pair)] = volts / CURRENT
    return ohms


# the model builder's figures

def model(cell, record_path, rules, folder, mode):
    out = folder / f"{cell}.model.json"
    out.unlink(missing_ok=True)
    command = [sys.executable, "-m", "domlay_model", "build", str(record_path), str(rules), "--json", str(out)]
    try:
        done = subprocess.run(command, capture_output=True, text=True, cwd=ROOT, timeout=1200)
    except subprocess.TimeoutExpired:
        raise Unusable(f"the model builder ran out of time on {cell}") from None
    if done.returncode != 0:
        raise Unusable(f"the model builder failed on {cell} (exit {done.returncode}): {done.stderr.strip()[-400:]}")
    try:
        summary = json.loads(out.read_text())
        pairs = [f"{first}-{second}" for first, second in MEASURED[mode]]
        names = ("substrate", "between") if mode == "transformer" else ("substrate",)
        resistance = {pair: float(summary["resistance_ohm"][pair]) for pair in pairs}
        farads = {name: float(summary["magic_capacitance_f"][name]) for name in names}
    except (OSError, json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise Unusable(f"the model builder's {out} lacks a figure: {error!r}") from None
    for name, value in {**resistance, **farads}.items():
        if not math.isfinite(value) or value <= 0:
            raise Unusable(f"the model builder gives {cell} {name} as {value}")
    return resistance, farads


def error_pct(netlist, model_value):
    return 100 * abs(model_value - netlist) / netlist


def arguments(argv):
    parser = argparse.ArgumentParser(prog="benches/coil.py")
    parser.add_argument("kit")
    parser.add_argument("cells", nargs="*", help="the coils, by default every coil of the kit's gallery")
    parser.add_argument("--build", help="the folder of the records and GDS, by default build/KIT")
    parser.add_argument("--rules", help="the rule table as JSON, by default rules.json in the build folder")
    return parser.parse_intermixed_args(argv)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise Unusable(f"${name} is not set; signoff sets it for a command bench")
    return pathlib.Path(value)


def measure(argv):
    options = arguments(argv)
    if options.kit not in ADDS_REMAINDER:
        raise Unusable(f"no kit {options.kit}; the coil bench knows {', '.join(ADDS_REMAINDER)}")
    netlist, header, folder = (environment(name) for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR"))
    for path in (netlist, header):
        if not path.is_file():
            raise Unusable(f"no file {path}")
    folder.mkdir(parents=True, exist_ok=True)
    build = pathlib.Path(options.build) if options.build else ROOT / "build" / options.kit
    rules = pathlib.Path(options.rules) if options.rules else build / "rules.json"
    cells = options.cells or gallery_coils(options.kit)
    if not cells:
        raise Unusable(f"gallery/{options.kit}.tcl lists no coil")
    remainder = ADDS_REMAINDER[options.kit]
    values = table(rules)
    circuits = subcircuits(netlist)
    coils, figures = [], {}
    for cell in cells:
        circuit = circuits.get(cell.lower())
        if circuit is None:
            raise Unusable(f"{netlist} holds no .subckt {cell}")
        record = read_record(build / f"{cell}.json")
        try:
            if {port.upper() for port in circuit["ports"]} != {port["name"] for port in record["ports"]}:
                raise Unusable(f"{cell}: the netlist's ports {' '.join(circuit['ports'])} are not the record's")
            added = remainders(record, values, cut_counter(record, build / f"{cell}.gds")) if remainder else {}
            figures[cell] = {"capacitance": capacitance(cell, circuit, record, remainder), "record": record}
        except (KeyError, TypeError, ValueError, IndexError) as error:
            raise Unusable(f"{cell}: the geometry record {build / cell}.json is garbled: {error!r}") from None
        coils.append((cell, circuit, record, added))
    ohms = resistances(coils, header, netlist, folder)
    lines = []
    for cell in cells:
        percent = []
        record = figures[cell]["record"]
        resistance, farads = model(cell, build / f"{cell}.json", rules, folder, record["mode"])
        for pair, value in resistance.items():
            measured = ohms[(cell, pair)]
            if measured <= 0:
                raise Unusable(f"{cell} {pair}: ngspice gives {measured:g} ohm")
            lines.append(f"{cell} {pair} resistance: {measured:.5g} ohm in the netlist, {value:.5g} ohm in the model, "
                         f"error {error_pct(measured, value):.3g} %")
            percent.append(("rdc_err_pct", error_pct(measured, value)))
        for name, value in farads.items():
            measured = figures[cell]["capacitance"][name]
            if measured <= 0:
                raise Unusable(f"{cell}: the netlist holds no capacitance {name}")
            what = "to the substrate" if name == "substrate" else "between the windings"
            lines.append(f"{cell} capacitance {what}: {measured * 1e15:.5g} fF in the netlist, "
                         f"{value * 1e15:.5g} fF in the model, error {error_pct(measured, value):.3g} %")
            percent.append(("cap_err_pct", error_pct(measured, value)))
        lines += [f"{name} = {value:.4g}" for name, value in percent]
    return lines


def main(argv):
    try:
        lines = measure(argv)
    except Unusable as error:
        print(f"coil bench: cannot run: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
