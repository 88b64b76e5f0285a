# ----------------------------------------------------------------------
# Makefile  Netlists, typical benches and sign-off of KOSBAL
# ----------------------------------------------------------------------

CONFIG   := signoff/kosbal.toml
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES  := ac noise servo power startup function blocker twotone balance
PYTHON   ?= python3

.PHONY: all netlist layout results test signoff check clean

all: results

include xschem/netlist.mk
include layout/layout.mk

# typical corner, one bench after another
results: netlist
	@for bench in $(BENCHES); do \
	    signoff sim $(CONFIG) $$bench --corner tt > build/$$bench.tt.log 2>&1 \
	        || { cat build/$$bench.tt.log; exit 1; }; \
	done
	@echo "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
	@echo "|---|---|---|---|---|---|---|---|"
	@for bench in $(BENCHES); do \
	    tail -n +3 build/signoff/kosbal.sim.$$bench/spec/table.md || exit 1; \
	done

test:
	$(PYTHON) -m pytest -q tests

# Every configuration is run whole, and the pending list is printed even
# when a run fails, so that the log shows what was still open.
signoff: netlist layout
	@status=0; \
	for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; \
	echo; echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

check: netlist test signoff

clean:
	rm -rf build
