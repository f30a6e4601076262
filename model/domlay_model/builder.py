import dataclasses
import math

import numpy as np

from . import electrical, greenhouse, record as records


@dataclasses.dataclass
class Model:
    cell: str
    kit: str
    mode: str
    lp: float
    ls: float
    m: float
    resistance: dict
    ports: dict
    substrate: dict
    between: dict
    lengths: dict
    magic_substrate: dict
    magic_between: dict

    @property
    def k(self):
        return self.m / math.sqrt(self.lp * self.ls)

    def t_network(self):
        if self.mode == "transformer":
            return {"L1": self.lp - self.m, "L2": self.ls - self.m, "LM": self.m}
        return {"L1": self.lp + self.m, "L2": self.ls + self.m, "centre": -self.m}

    def windings(self):
        return ("P", "S") if self.mode == "transformer" else ("A", "B")

    def capacitance(self, substrate=None, between=None):
        substrate = self.substrate if substrate is None else substrate
        between = self.between if between is None else between
        found = {"substrate": sum(substrate.values())}
        if self.mode == "transformer":
            found["between"] = between.get(("P", "S"), 0.0)
        return found

    def magic_capacitance(self):
        return self.capacitance(self.magic_substrate, self.magic_between)

    def remainder_capacitance(self):
        magic = self.magic_capacitance()
        return {name: value - magic[name] for name, value in self.capacitance().items()}

    def total_capacitance(self, winding):
        return self.substrate.get(winding, 0.0) + sum(value for pair, value in self.between.items() if winding in pair)

    def self_resonance(self):
        return {winding: 1 / (2 * math.pi * math.sqrt(inductance * self.total_capacitance(winding)))
                for winding, inductance in zip(self.windings(), (self.lp, self.ls))}

    def summary(self):
        found = {"cell": self.cell, "kit": self.kit, "mode": self.mode,
                 "inductance_h": {"Lp": self.lp, "Ls": self.ls, "M": self.m, "k": self.k},
                 "t_network_h": self.t_network(),
                 "resistance_ohm": self.ports, "branch_resistance_ohm": self.resistance,
                 "capacitance_f": self.capacitance(),
                 "magic_capacitance_f": self.magic_capacitance(),
                 "remainder_capacitance_f": self.remainder_capacitance(),
                 "winding_capacitance_f": {winding: self.total_capacitance(winding) for winding in self.windings()},
                 "self_resonance_hz": self.self_resonance(),
                 "length_m": self.lengths}
        if self.mode == "tcoil":
            found["end_to_end_h"] = self.lp + self.ls + 2 * self.m
        return found

    def spice(self):
        if self.mode == "transformer":
            ports, first, second = "P1 P2 S1 S2", "P1 P2", "S1 S2"
        else:
            ports, first, second = "A B CT", "A CT", "CT B"
        return "\n".join([f"* {self.cell} on {self.kit}, written by domlay_model from its geometry record",
                          f".subckt {self.cell}_model {ports}",
                          f"Lp {first} {self.lp:.6g}",
                          f"Ls {second} {self.ls:.6g}",
                          f"Kps Lp Ls {self.k:.6f}",
                          f".ends {self.cell}_model", ""])

    def report(self):
        summary = self.summary()
        rows = [("Lp", f"{self.lp * 1e9:.4f} nH"), ("Ls", f"{self.ls * 1e9:.4f} nH"), ("M", f"{self.m * 1e9:.4f} nH"),
                ("k", f"{self.k:.4f}")]
        rows += [(name, f"{value * 1e9:.4f} nH") for name, value in summary["t_network_h"].items()]
        if self.mode == "tcoil":
            rows.append(("A to B, tap open", f"{summary['end_to_end_h'] * 1e9:.4f} nH"))
        rows += [(f"R {pair}", f"{value:.4f} ohm") for pair, value in self.ports.items()]
        rows += [(f"C {name}", f"{value * 1e15:.3f} fF") for name, value in summary["capacitance_f"].items()]
        rows += [(f"C {name}, Magic's share", f"{value * 1e15:.3f} fF") for name, value in summary["magic_capacitance_f"].items()]
        rows += [(f"C {name}, beyond Magic", f"{value * 1e15:.3f} fF")
                 for name, value in summary["remainder_capacitance_f"].items()]
        rows += [(f"C of {name}", f"{value * 1e15:.3f} fF") for name, value in summary["winding_capacitance_f"].items()]
        rows += [(f"self-resonance of {name}", f"{value / 1e9:.3f} GHz") for name, value in summary["self_resonance_hz"].items()]
        width = max(len(name) for name, _ in rows)
        return "\n".join([f"{self.cell} ({self.mode}, {self.kit})"] + [f"  {name:<{width}}  {value}" for name, value in rows]) + "\n"


def reversed_bars(bars):
    return bars[::-1][:, [3, 4, 5, 0, 1, 2, 6, 7]]


# The via column of a change of layer stands at the centre of its landing's
# cut area, with that area as its section, from the middle of one layer to
# the middle of the other. The cuts carry the current between the layers.
def _column(record, before, after, values):
    point = after["start"]
    landings = [via for via in record["vias"]
                if via["pad"][0] <= point[0] <= via["pad"][2] and via["pad"][1] <= point[1] <= via["pad"][3]]
    if len(landings) != 1:
        raise records.Unusable(f"the change of layer at {point} lies in {len(landings)} landings, not one")
    left, bottom, right, top = landings[0]["cut"]
    x, y = (left + right) / 2 * 1e-9, (bottom + top) / 2 * 1e-9
    return (x, y, values[f"coil.{before['layer']}_height_um"] * 1e-6, x, y, values[f"coil.{after['layer']}_height_um"] * 1e-6,
            (right - left) * 1e-9, (top - bottom) * 1e-9)


def path_bars(record, segments, values):
    """A path of segments as bars, with a vertical bar wherever it changes layer."""
    rows = []
    for before, segment in zip([None] + segments, segments):
        if before is not None and before["layer"] != segment["layer"]:
            rows.append(_column(record, before, segment, values))
        rows.extend(records.bars([segment], values).tolist())
    return np.array(rows, dtype=float).reshape(-1, 8)


def _turned(chain):
    return [dict(segment, start=segment["end"], end=segment["start"]) for segment in reversed(chain)]


def paths(record, values):
    """The two current paths of the model, as bars: P and S, or A to the tap port and the tap port to B."""
    chains = record["chains"]
    if record["mode"] == "transformer":
        return path_bars(record, chains["P"], values), path_bars(record, chains["S"], values)
    return (path_bars(record, chains["A"] + chains["CT"], values),
            path_bars(record, _turned(chains["CT"]) + chains["B"], values))


def build(record, values):
    primary, secondary = paths(record, values)
    branch, ports = electrical.resistances(record, values)
    substrate, between = electrical.capacitances(record, values)
    magic_substrate, magic_between = electrical.capacitances(record, values, magic=True)
    lengths = {name: sum(math.dist(segment["start"], segment["end"]) for segment in chain) * 1e-9
               for name, chain in record["chains"].items()}
    return Model(record["cell"], record.get("kit", ""), record["mode"],
                 greenhouse.inductance(primary), greenhouse.inductance(secondary), greenhouse.inductance(primary, secondary),
                 branch, ports, substrate, between, lengths, magic_substrate, magic_between)
