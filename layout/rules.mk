# LAYOUT OF THE VTC CORE

MAGIC      ?= magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
NETGEN     ?= netgen -batch
KLAYOUT    ?= klayout -b
LAYOUT_DIR := build/layout

.PHONY: layout layout-drc layout-lvs layout-picture

layout: $(LAYOUT_DIR)/vtc.gds $(LAYOUT_DIR)/vtc_drawn.spice

$(LAYOUT_DIR)/vtc.gds: layout/vtc.tcl build/netlist/vtc.spice
	@rm -rf $(LAYOUT_DIR) && mkdir -p $(LAYOUT_DIR)
	$(MAGIC) layout/vtc.tcl > $(LAYOUT_DIR)/vtc.log 2>&1
	@grep -q '^VTC size' $(LAYOUT_DIR)/vtc.log || { tail -20 $(LAYOUT_DIR)/vtc.log; exit 1; }

# The schematic as drawn: its wire estimates and well-junction capacitors are
# ideal capacitors, which the extraction replaces with the layout's own.
$(LAYOUT_DIR)/vtc_drawn.spice: build/netlist/vtc.spice | $(LAYOUT_DIR)/vtc.gds
	sed -e '/^[Cc]/d' $< > $@

# CHECKS

layout-drc: layout
	$(MAGIC) layout/drc.tcl > $(LAYOUT_DIR)/drc_magic.log 2>&1
	@grep '^DRC errors' $(LAYOUT_DIR)/drc_magic.log
	@grep -q '^DRC errors 0$$' $(LAYOUT_DIR)/drc_magic.log
	$(KLAYOUT) -r $(PDK_ROOT)/sky130A/libs.tech/klayout/drc/sky130A_mr.drc \
	  -rd input=$(LAYOUT_DIR)/vtc.gds -rd top_cell=vtc -rd report=$(CURDIR)/$(LAYOUT_DIR)/drc_klayout.lyrdb \
	  -rd thr=1 -rd feol=1 -rd beol=1 -rd offgrid=1 > $(LAYOUT_DIR)/drc_klayout.log 2>&1
	@count=$$(grep -c '<item>' $(LAYOUT_DIR)/drc_klayout.lyrdb); echo "KLayout DRC errors $$count"; test $$count -eq 0

# Netgen keeps dummies whose drain, gate and source are one net, so they are
# dropped from the extracted netlist first, as signoff drops them.
layout-lvs: layout
	$(MAGIC) layout/extract.tcl > $(LAYOUT_DIR)/extract.log 2>&1
	awk '!(/^X/ && $$2 == $$3 && $$3 == $$4)' $(LAYOUT_DIR)/vtc_extracted.spice > $(LAYOUT_DIR)/vtc_lvs.spice
	$(NETGEN) lvs "$(LAYOUT_DIR)/vtc_lvs.spice vtc" "$(LAYOUT_DIR)/vtc_drawn.spice vtc" \
	  $(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl $(LAYOUT_DIR)/lvs.out > $(LAYOUT_DIR)/lvs.log 2>&1
	@grep -E 'Circuits match uniquely|Netlists do not match|MISMATCH' $(LAYOUT_DIR)/lvs.out | tail -3
	@grep -q 'Circuits match uniquely' $(LAYOUT_DIR)/lvs.out && ! grep -q 'Netlists do not match\|MISMATCH' $(LAYOUT_DIR)/lvs.out

layout-picture: layout
	$(PYTHON) layout/picture.py $(LAYOUT_DIR)/vtc.gds doc/vtc_core.png
