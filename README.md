# domlay

domlay is a Magic Tcl library of analog layout primitives. It draws the same circuits on SKY130 (sky130A) and IHP SG13G2 from one source, and every number of a kit comes from that kit's rule table in `domlay/rules/`. Each generator draws one Magic cell and writes its schematic as a SPICE subcircuit from the same parameters. The design is described in `doc/`, and the reference page of each cell gives its ports, parameters and signed-off figures.

This release carries the SKY130 and SG13G2 rule tables, NMOS and PMOS finger rows, p-substrate and n-well tie rings of any width with as many contact rows as fit, the current mirror with dummies inside its guard ring, the common-centroid pair in one row (ABBA) or two (ABBA over BAAB), the poly resistor array (res_xhigh_po on SKY130, rppd on SG13G2) in series and parallel groups with dummies and taps, the common-centroid MIM capacitor array (cap_mim_m3_1 on SKY130, cap_cmim on SG13G2) with a ring of dummy units, and the octagonal interleaved transformer and T-coil with their geometry record and own layout checks. The guard ring check of `checks/` holds every transistor, poly resistor and MIM capacitor of the gallery inside a closed, contacted tie ring of its type. The rows, rings, mirrors, pairs, arrays and coils are drawn on both kits and pass drc and pex there, and the arrays meet carray_ratio, and rarray_ratio on a netlist with their wiring resistance. They pass lvs too, but for the SG13G2 transformer, which the kit's LVS deck can't recognise and which stays open in `signoff/pending`. On SG13G2 the T-coil is the kit's inductor3, and signoff simulates the project's own extraction of each coil.

The coil model builder, the Python package `domlay_model` in `model/`, gives each coil's inductances, coupling, T-network, resistance, capacitance and self-resonance from its geometry record and the kit's rule table, and writes the two inductors and one coupling that a simulation takes (`doc/model.rst`). Its winding resistance meets coil_rdc on both kits. It reports beside its whole capacitance the share that Magic extracts, which follows Magic's conventions on 45-degree edges, and the coil bench holds that share to the extraction. That share meets coil_cap on SG13G2. On SKY130 it misses the row on coil_4x5_w10p995 alone, whose 45-degree crossings Magic overstates, and the row stays open in `signoff/pending`.

## Use

Load the library into Magic, choose a kit, and call a generator with its parameters in um.

```tcl
source domlay/domlay.tcl
domlay::use sky130
domlay::mirror::draw mirror_n_1x4 {type n w 4.0 l 4.0 ratio 4 dummies 2}
set schematic [domlay::mirror::netlist mirror_n_1x4 {type n w 4.0 l 4.0 ratio 4 dummies 2}]
```

A parameter that a cell leaves out takes the generator's default. The defaults that depend on the kit, the bus and guard ring widths and the coil's width and spacing, come from the kit's rule table, so every generator's defaults pass its check on both kits.

Each generator has `defaults`, `check`, `geometry`, `draw` and `netlist`, and the coil also `record`, which gives the geometry record that the layout step writes beside its GDS. `check` refuses a value below a rule of the kit and names the parameter, its value, the rule and the kit. `geometry` runs in plain tclsh.

## Build and test

On a fresh machine the first two commands do all the set-up.

| Command | What it does |
|---|---|
| `make` | Builds every layout (GDS) and schematic of the gallery of each kit into `build/`, the project's own extraction of each SG13G2 coil and each kit's rule table as JSON, and installs the Python packages and the model builder into `build/python` |
| `make test` | Builds, runs the unit tests, prints the trend report (`doc/trends.rst`), runs the guard ring check of every gallery cell (`make guard_rings`), the coil checks, the SG13G2 LU.b and wide-metal spacing checks and the FastCap2 check of four coils of `checks/`, then `signoff run` on every configuration in `signoff/`, whole |
| `make fastcap` | Holds the coil model's capacitance to FastCap2 on every gallery coil of both kits (`doc/model.rst`) |

`make coil_sweep` draws coils across the widths at which the kits' decks change their rules for the coil metals and runs signoff's drc on them, as `doc/coil.rst` describes. It is not part of `make test`.

`make test` takes its Python packages from `requirements.txt`, which pins each of them to one version. When python3 lacks any package of the list or has another version of it, `make test` empties `build/python` and installs the whole list there from PyPI with `pip install --target`, so it needs neither root nor a writable HOME. The tests and checks then run with `build/python` first on `PYTHONPATH`. The list is for Python 3.11 or newer.

| Package | Use |
|---|---|
| fastcap2 | Solves the coil's capacitance with FastCap2's multipole method in the field solver check |
| klayout | Reads the GDS in the guard ring, coil, LU.b and wide-metal spacing checks and their tests, adds the inductor layers to the SG13G2 coils and cuts their leads for extraction, adds EXTBlock over the SG13G2 rppd bodies, and counts the SKY130 coils' via cuts for the coil bench |
| numpy | Computes the coil model builder's sums and integrals, and measures width and gap across the coil's diagonal edges in the coil geometry test |
| packaging | Reads the requirements of each pinned package in the package list test, and is needed by pytest |
| pytest | Runs the tests |
| iniconfig, pluggy, pygments | Needed by pytest |

`tests/test_packages.py` fails when a module imported by a Python file of the project belongs to no package of the list, and when a package of the list needs one that the list lacks. `.ci/run` installs tcl, make, python3 and pip from Debian where they are missing, then calls `make test` and prints `signoff/pending` and `tests/misses`. It needs `PDK_ROOT` to point at the kits (it defaults to `/opt/pdk`).

## Tools

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off: DRC, LVS, extraction and the benches. Only its last line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that all that failed is on `signoff/pending` |
| Magic 8.3 | Draws the layouts with the kit's start-up file, and extracts the capacitance of each SG13G2 coil for its own netlist (`domlay/coil_extract.py`) |
| ngspice | Runs the benches under `signoff` and the bench test |
| tclsh 8.6 | Runs the geometry and netlists outside Magic |
| Python 3.11 | Runs the tests, checks, coil bench and model builder, with the packages of `requirements.txt` |

Every package that the project needs is served on this machine, so no stand-in package is used.

## Open items

`signoff/pending` lists every figure not met yet and every part not built yet, one exact item a row. `tests/misses` lists the project's own test cases that fail now. CI prints both.
