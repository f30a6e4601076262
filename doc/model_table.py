import pathlib
import sys
import time

from domlay_model import builder, neumann, record

ROOT = pathlib.Path(__file__).resolve().parent.parent
HEADINGS = ["Cell", "Lp (nH)", "Ls (nH)", "k", "Lp, Ls, k by Neumann", "R (ohm)", "C (fF)", "Self-resonance (GHz)"]


def rows(kit):
    values = record.table(ROOT / "build" / kit / "rules.json")
    for path in sorted((ROOT / "build" / kit).glob("*coil*.json")):
        found = record.load(path)
        started = time.process_time()
        model = builder.build(found, values)
        modelled = time.process_time() - started
        started = time.process_time()
        integral = neumann.coil(found, values)
        integrated = time.process_time() - started
        coupling = integral["M"] / (integral["Lp"] * integral["Ls"]) ** 0.5
        summary = model.summary()
        yield [found["cell"], f"{model.lp * 1e9:.3f}", f"{model.ls * 1e9:.3f}", f"{model.k:.3f}",
               f"{integral['Lp'] * 1e9:.3f}, {integral['Ls'] * 1e9:.3f}, {coupling:.3f}",
               ", ".join(f"{value:.2f}" for value in summary["resistance_ohm"].values()),
               ", ".join(f"{value * 1e15:.1f}" for value in summary["winding_capacitance_f"].values()),
               ", ".join(f"{value / 1e9:.1f}" for value in summary["self_resonance_hz"].values())], modelled, integrated


def table_row(cells):
    return "\n".join(f"   * - {cell}" if index == 0 else f"     - {cell}" for index, cell in enumerate(cells))


def main(kit):
    print(".. list-table::\n   :header-rows: 1\n")
    print(table_row(HEADINGS))
    timing = []
    for row, modelled, integrated in rows(kit):
        print(table_row(row))
        timing.append(f"{row[0]}: model {modelled:.3f} s, Neumann {integrated:.1f} s of processor time")
    print("\n" + "\n".join(timing))


if __name__ == "__main__":
    main(sys.argv[1])
