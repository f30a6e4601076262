KITS = sky130
MAGIC = magic -dnull -noconsole
MAGICRC_sky130 = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SOURCES = $(wildcard domlay/*.tcl domlay/rules/*.tcl)

all: $(foreach kit,$(KITS),build/$(kit)/layouts.done build/$(kit)/netlists.done)

build/%/netlists.done: gallery/%.tcl $(SOURCES)
	tclsh domlay/build.tcl netlists $* build/$*
	touch $@

build/%/layouts.done: gallery/%.tcl $(SOURCES)
	mkdir -p build/$*
	cd build/$* && $(MAGIC) -rcfile $(MAGICRC_$*) ../../domlay/build.tcl layouts $* . < /dev/null > magic.log 2>&1 || (cat magic.log; exit 1)
	grep -q "^built " build/$*/magic.log || (cat build/$*/magic.log; exit 1)
	touch $@

test: all
	python3 -m pytest -q tests
	for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue;; esac; \
	    signoff run $$config || exit 1; \
	done

clean:
	rm -rf build

.PHONY: all test clean
