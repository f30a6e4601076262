SHELL := /bin/bash
KITS = sky130
PDK_ROOT ?= /opt/pdk
MAGIC = magic -dnull -noconsole
MAGICRC_sky130 = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SOURCES = $(wildcard domlay/*.tcl domlay/rules/*.tcl)

# Each configuration is run once for each value of its variant; the mirror
# benches of the two polarities can't share a run, because a 3-sigma row takes
# one value a sample.
SIGNOFF_RUNS = domlay_sky130:polarity=n domlay_sky130:polarity=p

export TIMEFORMAT = step %R s

all: $(foreach kit,$(KITS),build/$(kit)/layouts.done build/$(kit)/netlists.done)

build/%/netlists.done: gallery/%.tcl $(SOURCES)
	@echo "netlists $*"
	@time tclsh domlay/build.tcl netlists $* build/$*
	@touch $@

build/%/layouts.done: gallery/%.tcl $(SOURCES)
	@test -f $(MAGICRC_$*) || (echo "no Magic start-up file for $* under PDK_ROOT=$(PDK_ROOT)"; exit 1)
	@mkdir -p build/$*
	@echo "layouts $*"
	@time (cd build/$* && $(MAGIC) -rcfile $(MAGICRC_$*) ../../domlay/build.tcl layouts $* . < /dev/null > magic.log 2>&1) \
	    || (cat build/$*/magic.log; exit 1)
	@grep -q "^built " build/$*/magic.log || (cat build/$*/magic.log; exit 1)
	@touch $@

unit:
	@echo "unit tests"
	@time python3 -m pytest -q tests

signoff: all
	@status=0; for run in $(SIGNOFF_RUNS); do \
	    config=$${run%%:*}; variant=$${run#*:}; \
	    echo "signoff $$config $$variant"; \
	    time signoff run signoff/$$config.toml -D $$variant || status=1; \
	done; exit $$status

test: all unit signoff

clean:
	rm -rf build

.PHONY: all unit signoff test clean
