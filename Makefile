# LAZOR: 2.4 GHz integer-N charge-pump PLL with an LC oscillator (SKY130)
#   make        netlists the leaf cells, runs the typical lock (loop bench, tt) and prints the results
#   make test   the project's sign-off: signoff run signoff/lazor.toml, then the pending list
SHELL := /bin/bash
SCH   := $(wildcard cells/*.sch)
SPICE := $(SCH:.sch=.spice)
CONFIG := signoff/lazor.toml

.PHONY: all cells lock osc test plots clean

all: cells lock

cells: $(SPICE)

cells/%.spice: cells/%.sch cells/netlist.sh
	sh cells/netlist.sh $<

# The whole transistor loop at the typical corner, with the behavioural loop beside it.
lock: cells
	signoff sim $(CONFIG) loop --corner tt

osc: cells
	signoff sim $(CONFIG) osc --corner tt

test: cells
	mkdir -p build; set -o pipefail; signoff run $(CONFIG) 2>&1 | tee build/signoff-run.txt; rc=$$?; \
	echo; echo "== signoff/pending (open items, each with its reason)"; cat signoff/pending; exit $$rc

plots:
	python3 doc/plots/plot_tuning.py
	python3 doc/plots/plot_lock.py

clean:
	rm -rf build
