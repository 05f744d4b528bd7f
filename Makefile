# LAZOR: 2.4 GHz integer-N charge-pump PLL with an LC oscillator (SKY130)
#   make        netlists the leaf cells, runs the typical lock (loop bench, tt) and prints the results
#   make test   the known-answer tests, then the project's sign-off: signoff run signoff/tank_caps.toml
#               (the drawn cell) and signoff/lazor.toml, and the pending list
#   make check  the known-answer tests alone (tests/, pytest)
#   make logic  the ctrl testbench under Icarus and Verilator; make lint, make reset-test
#   make layout tank_caps drawn by layout/tank_caps.tcl in Magic (build/layout/tank_caps.mag and .gds)
#   make flow   ctrl through the stock OpenROAD flow on sky130hd (flow/flow.tcl, build/flow): slack, DRC, LVS
#   make cosim  ctrl with a behavioural fcnt as a d_cosim library for ngspice (build/model/ctrl_cosim.so)
#   make lock-full  the 2 us whole transistor loop at tt (about 75 minutes of one core; not in CI)
#   make crossings  each block's shortest bench at the crossings of the ranges (not in CI)
#   make div-window the 2/3 chain released across the old 1 ps window at tt and ss_hot (not in CI)
#   make counts     fcnt's band and trim counts on the transistor oscillator, taps, buffers and div2
#                   beside model/cal.py's (COUNTS_CORNER=tt; up to 2.3 hours of one core a window; not in CI)
SHELL := /bin/bash
SCH   := $(wildcard cells/*.sch)
SPICE := $(SCH:.sch=.spice)
CONFIG := signoff/lazor.toml

.PHONY: all cells layout flow lock lock-full counts crossings div-window osc test check logic lint reset-test cosim plots clean

all: cells lock

cells: $(SPICE)

PARTS := $(wildcard cells/parts/*.sch cells/parts/*.sym)

cells/%.spice: cells/%.sch cells/netlist.sh $(PARTS)
	sh cells/netlist.sh $<

layout: build/layout/tank_caps.gds build/layout/tank_caps.pex.spice

# The netlist that the PLL's benches simulate: signoff's extraction of the drawn cell with its
# fingers and MIM units merged (layout/merge_fingers.tcl), capacitors as extracted
build/layout/tank_caps.pex.spice: build/layout/tank_caps.gds cells/tank_caps.spice layout/merge_fingers.tcl
	signoff extract signoff/tank_caps.toml tank_caps
	tclsh layout/merge_fingers.tcl build/extracted/tank_caps.spice $@

build/layout/tank_caps.gds: layout/tank_caps.tcl
	rm -rf build/layout; mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/tank_caps.tcl \
	  build/layout < /dev/null > build/layout/magic.log 2>&1 || { cat build/layout/magic.log; exit 1; }
	@test -s $@ || { cat build/layout/magic.log; echo "layout: no $@"; exit 1; }

flow:
	tclsh flow/flow.tcl

# The whole transistor loop at the typical corner, with the behavioural loop beside it.
lock: cells
	signoff sim $(CONFIG) loop --corner tt

# The whole transistor PLL for 2 us from vctrl = c1top = 0.9 V and the sequencer's release, with
# the codes of the calibration arithmetic; it reads the corner from the loop bench's run folder.
LOOP_TT := build/signoff/lazor.sim.loop/spec/loop/tt
lock-full: lock
	mkdir -p build; set -o pipefail; python3 benches/loop.py full $(LOOP_TT) | tee build/lock-full-tt.txt

# The joint counter bench takes the corner's header and cells from a loop run's folder; the three
# windows run side by side, one core each.
COUNTS_CORNER ?= tt
COUNTS_DIR := build/signoff/lazor.sim.loop/spec/loop/$(COUNTS_CORNER)
COUNTS_WINDOWS := band lower upper

$(COUNTS_DIR)/cells.spice: $(SPICE) $(CONFIG)
	signoff sim $(CONFIG) loop --corner $(COUNTS_CORNER)

counts: cells $(COUNTS_DIR)/cells.spice
	python3 benches/counts.py plan $(COUNTS_DIR)
	pids=; for w in $(COUNTS_WINDOWS); do \
	  python3 benches/counts.py window $(COUNTS_DIR) $$w > $(COUNTS_DIR)/counts/$$w.txt 2>&1 & pids="$$pids $$!"; \
	done; rc=0; for p in $$pids; do wait $$p || rc=1; done; exit $$rc
	mkdir -p build; set -o pipefail; python3 benches/counts.py report $(COUNTS_DIR) | tee build/counts-$(COUNTS_CORNER).txt

osc: cells
	signoff sim $(CONFIG) osc --corner tt

# Every bench runs every deck that it reads in its own run folder. On more than four cores the
# sign-off leaves two idle, because with every core busy each ngspice run takes about a third more CPU time
# (doc/notes/ci-jobs.md).
JOBS ?= $(shell n=$$(nproc); if [ $$n -gt 4 ]; then echo $$((n - 2)); else echo $$n; fi)
test: cells layout check lint reset-test
	mkdir -p build
	set -o pipefail; signoff run signoff/tank_caps.toml -j $(JOBS) 2>&1 | tee build/signoff-tank_caps.txt; rc_tank=$$?; \
	signoff run $(CONFIG) -j $(JOBS) 2>&1 | tee build/signoff-run.txt; rc=$$?; \
	echo; echo "== signoff/pending (open items, each with its reason)"; cat signoff/pending; \
	if [ $$rc_tank -ne 0 ]; then exit $$rc_tank; fi; exit $$rc

check:
	python3 -m pytest -q tests

logic:
	tclsh tb/logic.tcl bench

lint:
	tclsh tb/logic.tcl lint

reset-test:
	tclsh tb/logic.tcl reset

cosim: build/model/ctrl_cosim.so

build/model/ctrl_cosim.so: $(wildcard rtl/*.sv) model/fcnt.sv model/ctrl_cosim.sv model/cosim.py
	python3 model/cosim.py build/model

# Each block's shortest bench at the crossings of the specification's ranges, two runs at a time
# and the shortest benches first; each run's output is kept in build/crossings/BENCH.CORNER.txt.
# Its configuration is outside signoff/, so CI never runs it. Each run is given its corner's own
# temperature, so that the rows held at -40 C do not run the bench a second time.
CROSS_BENCHES := bias_tb_startup vtap_tb cp_tb_match buf_tb vco_tb polarity div_tb_speed startup osc \
                 pfd_tb_pe fcnt_tb
CROSS_CORNERS := ss_cold ff_hot_lv ff_rc_high ss_rc_low
TEMP_ss_cold := -40
TEMP_ff_hot_lv := 125
TEMP_ff_rc_high := -40
TEMP_ss_rc_low := 125
CROSS_RUNS := $(foreach b,$(CROSS_BENCHES),$(foreach c,$(CROSS_CORNERS),build/crossings/$(b).$(c).txt))

crossings: cells
	$(MAKE) -k -j2 $(CROSS_RUNS)

build/crossings/%.txt: crossings/lazor-crossings.toml
	@mkdir -p build/crossings
	set -o pipefail; signoff sim crossings/lazor-crossings.toml $(word 1,$(subst ., ,$*)) \
	  --corner $(word 2,$(subst ., ,$*)) --at temp=$(TEMP_$(word 2,$(subst ., ,$*))) \
	  --out build/crossings/$(subst .,/,$*) -j 1 2>&1 | tee $@.part && mv $@.part $@

# The divider released across the old window in 0.125 ps steps, N = 16, one corner after the other;
# each run's output is kept in build/div-window/CORNER.txt. Its configuration is outside signoff/.
DIV_WINDOW_CORNERS := tt ss_hot
div-window: cells
	@mkdir -p build/div-window
	set -o pipefail; for c in $(DIV_WINDOW_CORNERS); do \
	  signoff sim sweeps/lazor-sweeps.toml div_tb_window --corner $$c --out build/div-window/$$c -j 1 2>&1 \
	    | tee build/div-window/$$c.txt || exit 1; \
	done

plots: layout
	python3 doc/plots/plot_tuning.py
	python3 doc/plots/plot_lock.py
	python3 doc/plots/plot_layout.py

clean:
	rm -rf build
