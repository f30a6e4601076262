import dataclasses
import json
import math
import pathlib

import numpy as np

from . import builder, record as records

RESISTANCE = 50.0

# Monolithic Transformers for RF Electronics, section 4.4, by N_P + N_S:
# the bandwidth in GHz of table 4.4 (W 10 um, D_in 120 um) and the relative
# bandwidth of tables 4.2 (D_in 120 um, by W) and 4.3 (W 10 um, by D_in).
THESIS_BANDWIDTH = {7: 23.8, 8: 15.3, 9: 15.2, 10: 13.9, 11: 10.4, 12: 6.0}
THESIS_RBW_BY_WIDTH = {10: {7: 1.3, 8: 1.45, 9: 1.36, 10: 1.59, 11: 1.42, 12: 1.4},
                       15: {7: 1.33, 8: 1.37, 9: 1.37, 10: 1.59, 11: 1.42, 12: 1.59},
                       20: {7: 1.37, 8: 1.45, 9: 1.43, 10: 1.59, 11: 1.45, 12: 1.6}}
THESIS_RBW_BY_OPENING = {120: THESIS_RBW_BY_WIDTH[10],
                         135: {7: 1.19, 8: 1.56, 9: 1.3, 10: 1.51, 11: 1.39, 12: 1.54},
                         150: {7: 1.15, 8: 1.38, 9: 1.27, 10: 1.42, 11: 1.36, 12: 1.48}}
THESIS_COUPLING = ("k rises almost linearly with turns, W and D_in, and NT 7 and NT 12 differ by less than 10 %. "
                   "Figures 4.8 and 4.9 hold no numbers in the text copy.")
THESIS_LENGTH = "Lp rises almost linearly with the primary's wire length. Figure 4.10 holds no numbers in the text copy."
THESIS_CUTOFFS = ("The thesis's bandwidths are between -1 dB cut-offs of field-solver S-parameters, "
                  "and its relative bandwidths come from the same cut-offs.")


@dataclasses.dataclass
class Point:
    name: str
    np: int
    ns: int
    w: float
    din: float
    model: builder.Model = None
    refusal: str = ""

    @property
    def turns(self):
        return self.np + self.ns

    @property
    def ratio(self):
        return f"{self.np}:{self.ns}"


def _poles(lp, ls, k):
    if not (lp > 0 and ls > 0):
        raise records.Unusable(f"inductances Lp {lp!r} H and Ls {ls!r} H must be above zero")
    if not abs(k) < 1:
        raise records.Unusable(f"coupling k {k!r} must lie between -1 and 1")
    a = lp * ls * (1 - k * k)
    b = lp + ls
    return a, b, math.sqrt(b * b - 4 * a)


def bandwidth(lp, ls, k, resistance=RESISTANCE):
    """Equation 2.54 with source and load resistance R, in rad/s."""
    a, _, root = _poles(lp, ls, k)
    return resistance * root / a


def relative_bandwidth(lp, ls, k):
    """Equation 2.56."""
    _, b, root = _poles(lp, ls, k)
    return 2 * root / b


def line(x, y):
    """The least-squares line through the points, with the residual of each point."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if len(x) < 2 or np.ptp(x) == 0:
        return None
    slope, intercept = np.polyfit(x, y, 1)
    return slope, intercept, y - (slope * x + intercept)


def largest(residuals):
    """The index of the residual of largest size, the first of equal ones."""
    return int(np.argmax(np.abs(residuals)))


def load(folder, table):
    folder = pathlib.Path(folder)
    manifest = folder / "points.json"
    if not manifest.is_file():
        raise records.Unusable(f"no list of points {manifest}")
    try:
        listed = json.loads(manifest.read_text())
        kit = listed["kit"]
        entries = [(entry["name"], int(entry["np"]), int(entry["ns"]), float(entry["w_um"]), float(entry["din_um"]))
                   for entry in listed["points"]]
    except (json.JSONDecodeError, UnicodeDecodeError, KeyError, TypeError, ValueError) as error:
        raise records.Unusable(f"list of points {manifest} is garbled: {error!r}") from None
    values = records.table(table)
    points = []
    for name, np_, ns, w, din in entries:
        path, refused = folder / f"{name}.json", folder / f"{name}.refused"
        point = Point(name, np_, ns, w, din)
        if path.exists() and refused.exists():
            raise records.Unusable(f"point {name} has both a record and a refusal in {folder}")
        if refused.exists():
            point.refusal = refused.read_text().strip()
            if not point.refusal:
                raise records.Unusable(f"refusal {refused} is empty")
        else:
            found = records.load(path)
            if found["cell"] != name:
                raise records.Unusable(f"record {path} is of cell {found['cell']!r}, not {name}")
            point.model = builder.build(found, values)
        points.append(point)
    return kit, points


def _table(headings, rows):
    cells = [headings] + [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[column]) for row in cells if column < len(row)) for column in range(len(headings))]
    lines = []
    for row in cells:
        text = "  ".join(cell.rjust(width) if index else cell.ljust(width)
                         for index, (cell, width) in enumerate(zip(row, widths)))
        lines.append("  " + text.rstrip())
    return lines


def _find(points, w, din, turns):
    for point in points:
        if point.w == w and point.din == din and point.turns == turns:
            return point
    return None


def _number(point, value, digits):
    if point is None:
        return "-"
    if point.model is None:
        return "refused"
    return f"{value(point.model):.{digits}f}"


def _coupling(model):
    return model.k


def _relative(model):
    return relative_bandwidth(model.lp, model.ls, model.k)


def _gigahertz(model):
    return bandwidth(model.lp, model.ls, model.k) / (2 * math.pi) / 1e9


def _change(points, w, din):
    first, last = _find(points, w, din, 7), _find(points, w, din, 12)
    if first is None or last is None or first.model is None or last.model is None:
        return "-"
    return f"{(last.model.k / first.model.k - 1) * 100:+.1f} %"


def _turns(points):
    return sorted({point.turns for point in points})


def _ratio(points, turns):
    return next(point.ratio for point in points if point.turns == turns)


def _coupling_section(points, title, columns):
    rows = [[turns, _ratio(points, turns)] + [_number(_find(points, w, din, turns), _coupling, 4) for _, w, din in columns]
            for turns in _turns(points)]
    rows.append(["NT 7 to 12", ""] + [_change(points, w, din) for _, w, din in columns])
    return [title] + _table(["NT", "NP:NS"] + [heading for heading, _, _ in columns], rows) + ["  Thesis: " + THESIS_COUPLING, ""]


def _length_section(points):
    built = [point for point in points if point.model is not None]
    fit = line([point.model.lengths["P"] * 1e3 for point in built], [point.model.lp * 1e9 for point in built])
    residual = {}
    if fit is not None:
        residual = {point.name: value for point, value in zip(built, fit[2])}
    rows = []
    for point in points:
        head = [point.name, point.turns, f"{point.w:g}", f"{point.din:g}"]
        if point.model is None:
            rows.append(head + ["refused"])
            continue
        rows.append(head + [f"{point.model.lengths['P'] * 1e3:.3f}", f"{point.model.lp * 1e9:.3f}",
                            f"{residual[point.name]:+.3f}" if residual else "-"])
    lines = ["Primary inductance against the primary's wire length (figure 4.10)"]
    lines += _table(["point", "NT", "W (um)", "D_in (um)", "length (mm)", "Lp (nH)", "residual (nH)"], rows)
    if fit is None:
        lines.append("  No line: fewer than two built points of different length.")
    else:
        slope, intercept, residuals = fit
        worst = largest(residuals)
        rms = math.sqrt(float(np.mean(residuals ** 2)))
        lines.append(f"  Least-squares line over {len(built)} built points: Lp = {slope:.3f} nH/mm x length "
                     f"{intercept:+.3f} nH. RMS residual {rms:.3f} nH, largest {residuals[worst]:+.3f} nH "
                     f"at {built[worst].name}.")
    return lines + ["  Thesis: " + THESIS_LENGTH, ""]


def _bandwidth_section(points):
    rows = []
    for turns in _turns(points):
        point = _find(points, 10, 120, turns)
        rows.append([turns, _ratio(points, turns), _number(point, lambda model: model.lp * 1e9, 3),
                     _number(point, lambda model: model.ls * 1e9, 3), _number(point, _coupling, 4),
                     _number(point, _gigahertz, 2), f"{THESIS_BANDWIDTH[turns]:g}" if turns in THESIS_BANDWIDTH else "-"])
    title = (f"Bandwidth of equation 2.54 at R = {RESISTANCE:g} ohm source and load, in GHz, against turns "
             "at W 10 um and D_in 120 um (table 4.4)")
    headings = ["NT", "NP:NS", "Lp (nH)", "Ls (nH)", "k", "BW (GHz)", "thesis (GHz)"]
    return [title] + _table(headings, rows) + ["  " + THESIS_CUTOFFS, ""]


def _relative_section(points, title, columns):
    rows = []
    for turns in _turns(points):
        row = [turns, _ratio(points, turns)]
        for _, w, din, thesis in columns:
            row += [_number(_find(points, w, din, turns), _relative, 3), f"{thesis[turns]:g}" if turns in thesis else "-"]
        rows.append(row)
    headings = ["NT", "NP:NS"]
    for heading, _, _, _ in columns:
        headings += [heading, "thesis"]
    return [title] + _table(headings, rows) + [""]


def report(kit, points):
    refused = [point for point in points if point.model is None]
    lines = [f"Trend report on {kit}: {len(points)} points of the grid of section 4.4 of Monolithic Transformers for "
             f"RF Electronics, transformer mode, S 10 um, {len(points) - len(refused)} built, {len(refused)} refused", ""]
    if refused:
        lines += ["Refused points"] + [f"  {point.name}  refused: {point.refusal}" for point in refused] + [""]
    lines += _coupling_section(points, "Coupling k against turns at W 10 um (figure 4.8)",
                               [(f"D_in {din}", 10, din) for din in (120, 135, 150)])
    lines += _coupling_section(points, "Coupling k against turns at D_in 120 um (figure 4.9)",
                               [(f"W {w}", w, 120) for w in (10, 15, 20)])
    lines += _coupling_section(points, "Coupling k against turns at D_in 150 um, where the wider windings fit",
                               [(f"W {w}", w, 150) for w in (10, 15, 20)])
    lines += _length_section(points)
    lines += _bandwidth_section(points)
    lines += _relative_section(points, "Relative bandwidth of equation 2.56 against turns at D_in 120 um (table 4.2)",
                               [(f"W {w}", w, 120, THESIS_RBW_BY_WIDTH[w]) for w in (10, 15, 20)])
    lines += _relative_section(points, "Relative bandwidth of equation 2.56 against turns at W 10 um (table 4.3)",
                               [(f"D_in {din}", 10, din, THESIS_RBW_BY_OPENING[din]) for din in (120, 135, 150)])
    return "\n".join(lines)
