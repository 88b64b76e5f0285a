# ----------------------------------------------------------------------
# Makefile  Netlists, typical benches and sign-off of KOSBAL
# ----------------------------------------------------------------------

CONFIG   := signoff/kosbal.toml
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES  := ac noise noise_rg servo power startup function blocker twotone balance supply model
PYTHON   ?= python3

# crossing corners, the ones that the crossing configuration adds
empty            :=
space            := $(empty) $(empty)
comma            := ,
CROSSING_CONFIG  := crossings/kosbal.toml
CROSSING_NAMES   := $(shell sed -n '/^\[\[corner\]\]/{n;s/^name *= *"\(.*\)"/\1/p;}' $(CROSSING_CONFIG))
CROSSING_CORNERS := $(subst $(space),$(comma),$(strip $(CROSSING_NAMES)))
CROSSING_OUT     := build/crossings
CROSSING_JOBS    ?= 3

# VIEW=schematic simulates the schematics where a layout is listed too
VIEW ?= configured

.PHONY: all netlist layout model results test signoff check crossings locked mismatch \
        curves blocker-sweep datasheet-plots records records-points records-model clean

all: results

include xschem/netlist.mk
include layout/layout.mk

# The benches need the layout as well as the netlists: noise_rg reads the
# gate file that the layout writes, and every bench simulates the drawn
# core once the configuration lists it.

# typical corner, one bench after another
results: netlist layout model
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

# The corners of a run build the model at once, so each compiles to its
# own name and renames the result into place.
MODEL_OSDI := build/model/kosbal.osdi

model: $(MODEL_OSDI)

$(MODEL_OSDI): model/kosbal.va
	@mkdir -p $(@D)
	openvaf $< -o $(@D)/kosbal.$$$$.osdi > $(@D)/openvaf.$$$$.log 2>&1 \
	    || { cat $(@D)/openvaf.$$$$.log; rm -f $(@D)/openvaf.$$$$.log; exit 1; }; \
	rm -f $(@D)/openvaf.$$$$.log; mv $(@D)/kosbal.$$$$.osdi $@

# Every configuration is run whole, and the pending list is printed even
# when a run fails, so that the log shows what was still open.
signoff: netlist layout model
	@status=0; \
	for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; \
	echo; echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

check: netlist test signoff

# Every bench at the crossing corners, outside CI. A missed row or a bench
# that gave no figure is recorded in the table and does not stop the
# target; only a run that left no values fails it.
crossings: netlist layout model
	@mkdir -p build
	signoff sim $(CROSSING_CONFIG) $(BENCHES) --corner $(CROSSING_CORNERS) \
	    --samples 0 -j $(CROSSING_JOBS) --out $(CROSSING_OUT) \
	    $(if $(filter schematic,$(VIEW)),--schematic) 2>&1 | tee build/crossings.log
	$(PYTHON) doc/corner_table.py $(CROSSING_OUT) --config $(CROSSING_CONFIG) \
	    --corners $(CROSSING_CORNERS) --title "KOSBAL Crossing Corners" \
	    --output doc/crossings.rst --part

# Long records, outside CI. The transistor points run the record benches
# of records/kosbal.toml on the extracted core (about 2 hours on 2 cores,
# most of it settled compression at 2.5 GHz). The model part fits the
# model at each record's corners and sweeps it, then writes the tables
# and plots of doc/records. RECORDS_POINTS names an earlier points run to
# reuse.
RECORDS_OUT    := build/records
RECORDS_POINTS ?= $(RECORDS_OUT)/transistors
RECORDS_CONFIG := records/kosbal.toml

records: records-points records-model

records-points: netlist layout model
	signoff sim $(RECORDS_CONFIG) record_iip3 record_p1db --corner tt,ss_cold --samples 0 \
	    -j $(CROSSING_JOBS) --out $(RECORDS_POINTS)/band
	signoff sim $(RECORDS_CONFIG) record_iip2 --corner tt --samples 0 \
	    --out $(RECORDS_POINTS)/iip2_nominal
	signoff sim $(RECORDS_CONFIG) record_iip2 --corner tt --samples 2 --seed 22 \
	    -j $(CROSSING_JOBS) --out $(RECORDS_POINTS)/iip2_samples

records-model: netlist layout model
	signoff sim $(CONFIG) model --corner tt,ss_cold,ff_cold -j $(CROSSING_JOBS) \
	    --out $(RECORDS_OUT)/fit
	$(PYTHON) doc/records.py --fits $(RECORDS_OUT)/fit --transistors $(RECORDS_POINTS) \
	    --work $(RECORDS_OUT)/model --output doc/records

# Every bench at the locked corners on the schematic and on the drawn
# core, side by side, for the design note
LOCKED_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot

locked: netlist layout model
	@mkdir -p build
	signoff sim $(CONFIG) $(BENCHES) --corner $(LOCKED_CORNERS) -j $(CROSSING_JOBS) \
	    --schematic --out build/locked/schematic > build/locked.log 2>&1 || true
	signoff sim $(CONFIG) $(BENCHES) --corner $(LOCKED_CORNERS) -j $(CROSSING_JOBS) \
	    --out build/locked/extracted >> build/locked.log 2>&1 || true
	$(PYTHON) doc/corner_table.py build/locked/schematic build/locked/extracted \
	    --config $(CONFIG) --corners $(LOCKED_CORNERS) --title "KOSBAL Locked Corners" \
	    --output doc/locked.rst --part

# The blocker, two-tone and servo benches over the 30 fixed seeds of the
# balance row, outside CI, on the drawn core (VIEW=schematic for the
# schematic, about a fifth of the run time). The rows of the mismatch
# configuration hold each seed; a miss is recorded in the table and does
# not stop the target.
MISMATCH_CONFIG  := mismatch/kosbal.toml
MISMATCH_OUT     := build/mismatch
MISMATCH_CORNERS := tt,ff_cold,ff_hv_cold_wcs
MISMATCH_JOBS    ?= 3

mismatch: netlist layout model
	@mkdir -p build
	signoff sim $(MISMATCH_CONFIG) blocker twotone servo --corner $(MISMATCH_CORNERS) \
	    --samples 30 -j $(MISMATCH_JOBS) --out $(MISMATCH_OUT) \
	    $(if $(filter schematic,$(VIEW)),--schematic) > build/mismatch.log 2>&1 || true
	@tail -n 3 build/mismatch.log
	$(PYTHON) doc/mismatch_table.py $(MISMATCH_OUT) --config $(MISMATCH_CONFIG) \
	    --title "KOSBAL Mismatch" --output doc/mismatch.rst --part

# Curves of the ac and noise benches at the locked and crossing corners,
# one run of the crossing configuration, which holds both. A missed row
# does not stop the target, only a run that left no values does, and
# datasheet-plots fails on a missing curve.
CURVES_OUT     := build/curves
CURVES_CORNERS := $(LOCKED_CORNERS),$(CROSSING_CORNERS)

curves: netlist layout
	@mkdir -p build
	signoff sim $(CROSSING_CONFIG) ac noise --corner $(CURVES_CORNERS) \
	    -j $(CROSSING_JOBS) --out $(CURVES_OUT) > build/curves.log 2>&1 || true
	@tail -n 3 build/curves.log
	@test -f $(CURVES_OUT)/spec/values.csv \
	    || { echo "curves: the run left no values, see build/curves.log"; exit 1; }

# Blocker level sweep at tt and at the worst blocker corner. The -10 dBm
# point is the bench's default, so it repeats the locked row.
BLOCKER_OUT     := build/blocker_sweep
BLOCKER_CORNERS := tt,ff_cold
BLOCKER_LEVELS  := -25,-20,-15,-10,-5

blocker-sweep: netlist layout
	@mkdir -p build
	signoff sim $(CONFIG) blocker --corner $(BLOCKER_CORNERS) \
	    --at blocker_dbm=$(BLOCKER_LEVELS) -j $(CROSSING_JOBS) \
	    --out $(BLOCKER_OUT) > build/blocker_sweep.log 2>&1 || true
	@tail -n 3 build/blocker_sweep.log
	@test -f $(BLOCKER_OUT)/spec/values.csv \
	    || { echo "blocker-sweep: the run left no values, see build/blocker_sweep.log"; exit 1; }

datasheet-plots:
	$(PYTHON) doc/datasheet_plots.py --curves $(CURVES_OUT) --corners $(CURVES_CORNERS) \
	    --locked $(LOCKED_CORNERS) --blocker $(BLOCKER_OUT) \
	    --blocker-corners $(BLOCKER_CORNERS) --levels=$(BLOCKER_LEVELS) \
	    --output doc/datasheet

clean:
	rm -rf build
