# ----------------------------------------------------------------------
# netlist.mk  Leaf cell netlists from the xschem schematics
# ----------------------------------------------------------------------

PDK_ROOT     ?= /opt/pdk
XSCHEM       ?= xschem
XSCHEM_RC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM_CELLS := lna_core replica_bias servo_ota supply_filter
XSCHEM_NETS  := $(XSCHEM_CELLS:%=build/%.spice)

.PHONY: netlist
netlist: $(XSCHEM_NETS)

# xschem runs one job at a time, so each netlist waits for the one before
build/replica_bias.spice: | build/lna_core.spice
build/servo_ota.spice: | build/replica_bias.spice
build/supply_filter.spice: | build/servo_ota.spice

# xschem heads the file with a comment holding the absolute schematic
# path, which is deleted so that the netlist is the same on every machine.
build/%.spice: xschem/%.sch xschem/netlist.mk
	@mkdir -p $(@D) "$(HOME)/.xschem"
	PDK_ROOT=$(PDK_ROOT) $(XSCHEM) -n -s -q -x --rcfile $(XSCHEM_RC) \
	    --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o $(CURDIR)/$(@D) -N $(@F) $<
	sed -i '/^\*\* sch_path:/d' $@
	@grep -q '^\.subckt $* ' $@ || { rm -f $@; echo "$@: no .subckt $*"; exit 1; }
