SHELL := /bin/bash

CONFIG := signoff/thistle.toml
OUT := build/signoff/thistle
TCLSH := tclsh

.PHONY: all sndr test tcl-test signoff deps clean layout layout-plot

all: sndr

# Main job: the whole front end's SNDR transient at the typical corner
sndr: deps
	signoff sim $(CONFIG) sndr --corner tt --out build/sim/sndr
	@cat build/sim/sndr/spec/table.md 2>/dev/null || true

test: deps tcl-test signoff
	@echo "--- signoff/pending"
	@cat signoff/pending
	@tail -n 1 build/tcl-test.log

tcl-test: deps
	@mkdir -p build
	$(TCLSH) tests/run.tcl 2>&1 | tee build/tcl-test.log; exit $${PIPESTATUS[0]}

signoff: deps
	@mkdir -p build
	signoff run $(CONFIG) 2>&1 | tee build/signoff-run.log; exit $${PIPESTATUS[0]}

# Tools the project needs and Debian can give; signoff, ngspice and the kit come with the machine.
deps:
	@command -v $(TCLSH) >/dev/null && echo 'package require tcltest' | $(TCLSH) >/dev/null 2>&1 || \
	  { apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq tcl >/dev/null; }
	@for tool in signoff ngspice; do command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	@test -d "$$PDK_ROOT/sky130A" || { echo "missing kit: PDK_ROOT/sky130A"; exit 1; }

# Drawn core: Magic writes the cells and the GDS into build/layout
layout:
	@mkdir -p build/layout
	rm -f build/layout/*.mag build/layout/*.gds
	cd build/layout && magic -dnull -noconsole -rcfile $$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
	  ../../layout/sampler_array.tcl > magic.log 2>&1 || { tail -n 20 magic.log; exit 1; }
	@! grep "Error parsing" build/layout/magic.log
	@test -s build/layout/sampler_array.gds
	@tail -n 1 build/layout/magic.log

layout-plot: layout
	$$PYTHON_EXE layout/plot_layout.py build/layout/sampler_array.gds build/layout/sampler_array_layout.png

clean:
	rm -rf build
