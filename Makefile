SHELL := /bin/bash

CONFIG := signoff/thistle.toml
CORE := signoff/thistle_core.toml
TCLSH := tclsh

# Crossed corners and the short bench of each block, nominal devices, run outside CI
CROSSED := ss_cold_plow,ff_lv_hot,ff_cold,sf_lv_cold,fs_lv_cold,sf_hv_hot,fs_hv_hot
CROSSED_BENCHES := tau settle noise_est stab bsw_stress test_path tm_entry

.PHONY: all sndr test tcl-test signoff crossed deps clean layout layout-plot

all: sndr

# Main job: the whole front end's SNDR transient at the typical corner
sndr: deps layout
	signoff sim $(CONFIG) sndr --corner tt --out build/sim/sndr
	@cat build/sim/sndr/spec/table.md 2>/dev/null || true

# Real-number model against block simulations of the front end at the typical corner
.PHONY: model
model: deps layout
	signoff sim $(CONFIG) model --corner tt --out build/model
	@cat build/model/spec/table.md 2>/dev/null || true

test: deps tcl-test signoff
	@echo "--- signoff/pending"
	@cat signoff/pending
	@tail -n 1 build/tcl-test.log

tcl-test: deps
	@mkdir -p build
	$(TCLSH) tests/run.tcl 2>&1 | tee build/tcl-test.log; exit $${PIPESTATUS[0]}

# Both configurations run whole, the drawn core first; either failing fails the target.
signoff: deps layout
	@mkdir -p build
	signoff run $(CORE) 2>&1 | tee build/signoff-core.log; core=$${PIPESTATUS[0]}; \
	signoff run $(CONFIG) 2>&1 | tee build/signoff-run.log; front=$${PIPESTATUS[0]}; \
	exit $$(( core || front ))

crossed: deps layout
	signoff sim crossed/thistle_crossed.toml $(CROSSED_BENCHES) --corner $(CROSSED) --samples 0 --out build/crossed; \
	  $(TCLSH) scripts/corner_table.tcl build/crossed/spec/values.csv signoff/thistle.limits.toml signoff/thistle.toml \
	  > build/crossed/corners.md && cat build/crossed/corners.md

# Tools the project needs and Debian can give; signoff, ngspice and the kit come with the machine.
deps:
	@command -v $(TCLSH) >/dev/null && echo 'package require tcltest; package require csv' | $(TCLSH) >/dev/null 2>&1 || \
	  { apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq tcl tcllib >/dev/null; }
	@for tool in signoff ngspice magic iverilog vvp openroad sta yosys; do command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	@test -d "$$PDK_ROOT/sky130A" || { echo "missing kit: PDK_ROOT/sky130A"; exit 1; }
	@test -f "$$FLOW_HOME/Makefile" || { echo "missing flow: FLOW_HOME/Makefile"; exit 1; }

# Drawn core: Magic writes the cells and the GDS into build/layout
layout: deps
	@mkdir -p build/layout
	rm -f build/layout/*.mag build/layout/*.gds
	cd build/layout && magic -dnull -noconsole -rcfile $$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
	  ../../layout/sampler_array.tcl > magic.log 2>&1 || { tail -n 20 magic.log; exit 1; }
	@! grep "Error parsing" build/layout/magic.log
	@test -s build/layout/sampler_array.gds
	@tail -n 1 build/layout/magic.log

# Tester bench at both ends of the clk duty range (R5); the table and the printed figures are kept
# when rows fail. signoff leaves a mismatch row out with --samples 0 and takes no fewer than 2.
.PHONY: tester-duty
tester-duty: deps layout
	@mkdir -p build
	signoff sim $(CONFIG) tester -j 2 --corner tt --samples 2 --at duty=0.45,0.55 --out build/tester-duty \
	  2>&1 | tee build/tester-duty.log; status=$${PIPESTATUS[0]}; \
	  cat build/tester-duty/spec/table.md 2>/dev/null || echo "no table in build/tester-duty"; exit $$status

# Datasheet plots (doc/plots) from a whole signoff run's folder, with Debian's gnuplot-nox
RUN ?= build/signoff/thistle
.PHONY: plots
plots: deps
	@command -v gnuplot >/dev/null || { apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq gnuplot-nox >/dev/null; }
	$(TCLSH) scripts/plots.tcl $(RUN) build/plots doc/plots

layout-plot: layout
	$$PYTHON_EXE layout/plot_layout.py build/layout/sampler_array.gds build/layout/sampler_array_layout.png

clean:
	rm -rf build

# Tester sequencer: the stock OpenROAD flow, and its routed netlist in the sequencer's bench
SEQ_NETLIST := build/flow/results/sky130hd/sequencer/base/6_final.v
SC_VERILOG := $$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog

.PHONY: flow seq-netlist

flow: deps
	$(TCLSH) flow/run_flow.tcl build/flow

$(SEQ_NETLIST): rtl/sequencer.sv circuits/clock_gen.spice scripts/cell_netlist.tcl scripts/seq_flow.tcl $(wildcard flow/*)
	$(TCLSH) flow/run_flow.tcl build/flow

# Zero-delay check through the kit's Verilog models. The netlist comes last, so that it
# takes their timescale.
seq-netlist: deps $(SEQ_NETLIST)
	@mkdir -p build/seq-netlist
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -o build/seq-netlist/seq_bench.vvp benches/seq_bench.sv \
	  model/thistle_model.sv $(SC_VERILOG)/primitives.v $(SC_VERILOG)/sky130_fd_sc_hd.v $(SEQ_NETLIST)
	vvp -n build/seq-netlist/seq_bench.vvp | tee build/seq-netlist/seq_bench.txt; exit $${PIPESTATUS[0]}
	@grep -qx 'failures = 0' build/seq-netlist/seq_bench.txt
