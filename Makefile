SHELL := /bin/bash
KITS = sky130 sg13g2
PDK_ROOT ?= /opt/pdk
MAGIC = magic -dnull -noconsole
MAGICRC_sky130 = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGICRC_sg13g2 = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
SOURCES = $(wildcard domlay/*.tcl domlay/rules/*.tcl)

# Every configuration in signoff/ is run, once for each value listed for it
# here and once without -D where none is. The mirror benches of the two
# polarities can't share a run, because a 3-sigma row takes one value a sample.
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VARIANTS_domlay_sky130 = polarity=n polarity=p
VARIANTS_domlay_sg13g2 = polarity=n polarity=p

export TIMEFORMAT = step %R s

signoff_run = echo "signoff $(1) $(2)"; time signoff run $(1) $(if $(2),-D $(2)) || status=1;
signoff_runs = $(if $(2),$(foreach variant,$(2),$(call signoff_run,$(1),$(variant))),$(call signoff_run,$(1),))

all: $(foreach kit,$(KITS),build/$(kit)/layouts.done build/$(kit)/netlists.done build/$(kit)/extracted.done build/$(kit)/rules.json) python

build/%/netlists.done: gallery/%.tcl $(SOURCES)
	@echo "netlists $*"
	@time tclsh domlay/build.tcl netlists $* build/$*
	@touch $@

# the rule table as JSON for the model builder
build/%/rules.json: domlay/rules/%.tcl domlay/domlay.tcl domlay/build.tcl
	@tclsh domlay/build.tcl table $* build/$* > /dev/null

# Magic writes no inductor layers of SG13G2 but its own marker, so the coils'
# markers, pins and texts are added to the GDS from the geometry record. It
# writes no EXTBlock over an rppd either, which resblock.py adds to every
# resistor array from the rule table.
build/%/layouts.done: gallery/%.tcl $(SOURCES) domlay/inductor.py domlay/resblock.py build/%/rules.json | python
	@test -f $(MAGICRC_$*) || (echo "no Magic start-up file for $* under PDK_ROOT=$(PDK_ROOT)"; exit 1)
	@mkdir -p build/$*
	@echo "layouts $*"
	@time (cd build/$* && $(MAGIC) -rcfile $(MAGICRC_$*) ../../domlay/build.tcl layouts $* . < /dev/null > magic.log 2>&1) \
	    || (cat build/$*/magic.log; exit 1)
	@grep -q "^built " build/$*/magic.log || (cat build/$*/magic.log; exit 1)
	@for cell in $$(awk '$$1 == "cell" && $$3 == "coil" {print $$2}' gallery/$*.tcl); do \
	    $(PYTHON) domlay/inductor.py build/$*/$$cell.gds build/$*/$$cell.json || exit 1; \
	done
	@for cell in $$(awk '$$1 == "cell" && $$3 == "resarray" {print $$2}' gallery/$*.tcl); do \
	    $(PYTHON) domlay/resblock.py build/$*/$$cell.gds build/$*/rules.json || exit 1; \
	done
	@touch $@

# the project's own extraction of every coil under an inductor marker
build/%/extracted.done: build/%/layouts.done build/%/netlists.done domlay/coil_extract.py
	@echo "coil extraction $*"
	@time (for cell in $$(awk '$$1 == "cell" && $$3 == "coil" {print $$2}' gallery/$*.tcl); do \
	    if grep -q '"inductor": {' build/$*/$$cell.json; then \
	        $(PYTHON) domlay/coil_extract.py $* build/$*/$$cell.gds build/$*/$$cell.json build/$*/$$cell.spice \
	            build/$*/$$cell.extracted.spice || exit 1; \
	    fi; \
	done)
	@touch $@

# Every package of requirements.txt goes into build/python when python3 lacks
# it or has another version, so that the tests and checks need neither root
# nor a writable HOME. The folder is emptied first, because pip --target does
# not replace a package that is already there. pip warns that
# build/python/klayout already exists, because the klayout wheel carries its
# py.typed a second time as a data file. Only that copy is left out. The
# model builder's package is copied in beside them on every run, so that a
# patched copy of the project tests its own model builder.
PYTHON_PACKAGES = build/python
PYTHON = PYTHONPATH=$(PYTHON_PACKAGES) python3
PIP_INSTALL = python3 -m pip install -q --disable-pip-version-check --no-cache-dir --root-user-action=ignore

python:
	@$(PYTHON) tests/packages.py requirements.txt 2>/dev/null \
	    || { rm -rf $(PYTHON_PACKAGES) \
	        && $(PIP_INSTALL) --target $(PYTHON_PACKAGES) -r requirements.txt \
	        && $(PYTHON) tests/packages.py requirements.txt; }
	@rm -rf $(PYTHON_PACKAGES)/domlay_model && cp -r model/domlay_model $(PYTHON_PACKAGES)/

unit: python
	@echo "unit tests"
	@time $(PYTHON) -m pytest -q -p no:cacheprovider tests

# The trend report builds the grid of the reference thesis on each kit and
# prints the model beside the thesis's values. A refused point or a trend
# that differs is printed only. An unreadable record stops the target.
trends: python $(foreach kit,$(KITS),build/$(kit)/rules.json)
	@echo "trend reports"
	@time (for kit in $(KITS); do \
	    tclsh domlay/build.tcl trends $$kit build/$$kit/trends > /dev/null || exit 1; \
	    $(PYTHON) -m domlay_model trends build/$$kit/trends build/$$kit/rules.json || exit 1; \
	done)

# The coil checks run on every coil of each kit's gallery, the LU.b check
# of SG13G2 on every SG13G2 cell that draws transistors, and the wide-metal
# spacing check on every SG13G2 cell.
checks: $(foreach kit,$(KITS),build/$(kit)/layouts.done build/$(kit)/rules.json) python guard_rings
	@echo "coil checks"
	@time (status=0; for kit in $(KITS); do \
	    for cell in $$(awk '$$1 == "cell" && $$3 == "coil" {print $$2}' gallery/$$kit.tcl); do \
	        for check in symmetry ports connectivity; do \
	            $(PYTHON) checks/coil_$$check.py build/$$kit/$$cell.gds build/$$kit/$$cell.json || status=1; \
	        done; \
	    done; \
	done; exit $$status)
	@echo "latch-up checks"
	@time (status=0; \
	for cell in $$(awk '$$1 == "cell" && $$3 ~ /^(mos|mirror|ccpair)$$/ {print $$2}' gallery/sg13g2.tcl); do \
	    $(PYTHON) checks/ihp_latchup.py build/sg13g2/$$cell.gds || status=1; \
	done; exit $$status)
	@echo "wide-metal spacing checks"
	@time (status=0; cells=$$(awk '$$1 == "cell" {print $$2}' gallery/sg13g2.tcl); \
	test -n "$$cells" || { echo "gallery/sg13g2.tcl lists no cell"; exit 1; }; \
	for cell in $$cells; do \
	    $(PYTHON) checks/ihp_wide_space.py build/sg13g2/$$cell.gds || status=1; \
	done; exit $$status)
	@echo "FastCap2 checks"
	@time (status=0; $(foreach kit,$(KITS),$(call fastcap_run,$(kit),$(FASTCAP_$(kit)))) exit $$status)

# the guard ring check on every cell of each kit's gallery
guard_rings: $(foreach kit,$(KITS),build/$(kit)/layouts.done build/$(kit)/rules.json) python
	@echo "guard ring checks"
	@time (status=0; for kit in $(KITS); do \
	    cells=$$(awk '$$1 == "cell" {print "build/'$$kit'/" $$2 ".gds"}' gallery/$$kit.tcl); \
	    test -n "$$cells" || { echo "gallery/$$kit.tcl lists no cell"; exit 1; }; \
	    $(PYTHON) checks/guard_ring.py build/$$kit/rules.json $$cells || status=1; \
	done; exit $$status)

# The field solver check holds the model's capacitance to FastCap2 on one
# transformer and one T-coil of each kit in the checks, and on every coil of
# both galleries here.
FASTCAP_sky130 = coil_1x1 tcoil_2x2
FASTCAP_sg13g2 = coil_2x2 tcoil_1x1

fastcap_run = mkdir -p build/$(1)/fastcap; pairs=""; \
	for cell in $(2); do \
	    $(PYTHON) -m domlay_model build build/$(1)/$$cell.json build/$(1)/rules.json \
	        --json build/$(1)/fastcap/$$cell.json > /dev/null || status=1; \
	    pairs="$$pairs build/$(1)/$$cell.json build/$(1)/fastcap/$$cell.json"; \
	done; \
	$(PYTHON) checks/coil_fastcap.py build/$(1)/rules.json $$pairs || status=1;

fastcap: $(foreach kit,$(KITS),build/$(kit)/layouts.done build/$(kit)/rules.json) python
	@echo "FastCap2 checks of every gallery coil"
	@time (status=0; $(foreach kit,$(KITS),$(call fastcap_run,$(kit),$$(awk '$$1 == "cell" && $$3 == "coil" {print $$2}' gallery/$(kit).tcl))) exit $$status)

# The coil sweep draws the cells of gallery/KIT_sweep.tcl for each kit and runs
# signoff's drc on them, and fails when any cell fails. The SG13G2 coils get
# their inductor layers as in the gallery.
coil_sweep: $(foreach kit,$(KITS),build/coil_sweep/$(kit)/layouts.done)
	@status=0; for kit in $(KITS); do \
	    echo "signoff build/coil_sweep/$$kit/sweep.toml"; \
	    time signoff run build/coil_sweep/$$kit/sweep.toml --only drc || status=1; \
	done; exit $$status

build/coil_sweep/%/layouts.done: gallery/%_sweep.tcl $(SOURCES) domlay/inductor.py | python
	@test -f $(MAGICRC_$*) || (echo "no Magic start-up file for $* under PDK_ROOT=$(PDK_ROOT)"; exit 1)
	@rm -rf build/coil_sweep/$* && mkdir -p build/coil_sweep/$*
	@echo "coil sweep $*"
	@$(MAGIC) -rcfile $(MAGICRC_$*) domlay/build.tcl sweep $* build/coil_sweep/$* < /dev/null \
	    > build/coil_sweep/$*.log 2>&1 || (cat build/coil_sweep/$*.log; exit 1)
	@grep -q "^built " build/coil_sweep/$*.log || (cat build/coil_sweep/$*.log; exit 1)
	@grep "^refused " build/coil_sweep/$*.log || true
	@for record in build/coil_sweep/$*/*.json; do \
	    $(PYTHON) domlay/inductor.py $${record%.json}.gds $$record || exit 1; \
	done
	@touch $@

signoff: all
	@status=0; $(foreach config,$(CONFIGS),$(call signoff_runs,$(config),$(VARIANTS_$(basename $(notdir $(config)))))) exit $$status

test: all unit trends checks signoff

clean:
	rm -rf build

.PHONY: all python unit trends checks guard_rings fastcap coil_sweep signoff test clean
