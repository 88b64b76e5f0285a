# ----------------------------------------------------------------------
# layout.mk  lna_core layout, Magic DRC, GDS fix and picture
# ----------------------------------------------------------------------

MAGIC        ?= magic
PYTHON_EXE   ?= python3
MAGIC_RC     := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_DIR   := build/layout
LAYOUT_GDS   := $(LAYOUT_DIR)/lna_core.gds
LAYOUT_GATES := $(LAYOUT_DIR)/lna_core_gates.csv
LAYOUT_PNG   := doc/lna_core_layout.png

.PHONY: layout layout-png

layout: $(LAYOUT_GDS)

# Magic returns 0 even when the script stops on an error, so success is
# the script's last line in the log, with the gate geometry file beside
# the GDS.
$(LAYOUT_DIR)/lna_core_magic.gds: layout/lna_core.tcl layout/layout.mk
	@mkdir -p $(@D)
	$(MAGIC) -dnull -noconsole -rcfile $(MAGIC_RC) layout/lna_core.tcl \
	    < /dev/null > build/layout.log 2>&1 || true
	@grep -q '^lna_core: written, Magic DRC errors 0$$' build/layout.log \
	    || { grep -E '^(drc:|lna_core:|    -?[0-9])|rror' build/layout.log; \
	         echo "layout: Magic did not finish lna_core cleanly, see build/layout.log"; \
	         rm -f $@; exit 1; }
	@grep '^lna_core:' build/layout.log
	@test -s $(LAYOUT_GATES) \
	    || { echo "layout: Magic wrote no $(LAYOUT_GATES)"; rm -f $@; exit 1; }

$(LAYOUT_GDS): $(LAYOUT_DIR)/lna_core_magic.gds layout/fix_gds.py
	$(PYTHON_EXE) layout/fix_gds.py $< $@

layout-png: $(LAYOUT_GDS) layout/png.py
	$(PYTHON_EXE) layout/png.py $< $(LAYOUT_PNG) 700
