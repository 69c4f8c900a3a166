# LAYOUT OF THE DRAWN BLOCKS
# Each block has one Magic script, layout/BLOCK.tcl, which writes BLOCK.gds and its
# scratch cells (named BLOCK_*) into build/layout.

MAGIC      ?= magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
NETGEN     ?= netgen -batch
KLAYOUT    ?= klayout -b
LAYOUT_DIR := build/layout
DRAWN      := $(filter-out drc extract,$(basename $(notdir $(wildcard layout/*.tcl))))

.PHONY: layout layout-drc layout-lvs layout-picture $(DRAWN:%=layout-drc-%) $(DRAWN:%=layout-lvs-%)

layout: $(DRAWN:%=$(LAYOUT_DIR)/%.gds) $(DRAWN:%=$(LAYOUT_DIR)/%_drawn.spice)

$(LAYOUT_DIR)/%.gds: layout/%.tcl build/netlist/%.spice
	@mkdir -p $(LAYOUT_DIR)
	@rm -f $(LAYOUT_DIR)/$*.gds $(LAYOUT_DIR)/$*.mag $(LAYOUT_DIR)/$*_*.mag
	$(MAGIC) layout/$*.tcl > $(LAYOUT_DIR)/$*.log 2>&1
	@grep -qi '^$* size' $(LAYOUT_DIR)/$*.log && test -s $@ || { tail -20 $(LAYOUT_DIR)/$*.log; exit 1; }

# The schematic as drawn: its wire estimates and well-junction capacitors are
# ideal capacitors, which the extraction replaces with the layout's own.
$(LAYOUT_DIR)/%_drawn.spice: build/netlist/%.spice | $(LAYOUT_DIR)/%.gds
	sed -e '/^[Cc]/d' $< > $@

# CHECKS
# The Magic scripts take the block's name from BLOCK.

layout-drc: $(DRAWN:%=layout-drc-%)
layout-lvs: $(DRAWN:%=layout-lvs-%)

$(DRAWN:%=layout-drc-%): layout-drc-%: $(LAYOUT_DIR)/%.gds
	BLOCK=$* $(MAGIC) layout/drc.tcl > $(LAYOUT_DIR)/$*_drc_magic.log 2>&1
	@grep '^DRC errors' $(LAYOUT_DIR)/$*_drc_magic.log
	@grep -q '^DRC errors 0$$' $(LAYOUT_DIR)/$*_drc_magic.log
	$(KLAYOUT) -r $(PDK_ROOT)/sky130A/libs.tech/klayout/drc/sky130A_mr.drc \
	  -rd input=$(LAYOUT_DIR)/$*.gds -rd top_cell=$* -rd report=$(CURDIR)/$(LAYOUT_DIR)/$*_drc_klayout.lyrdb \
	  -rd thr=1 -rd feol=1 -rd beol=1 -rd offgrid=1 > $(LAYOUT_DIR)/$*_drc_klayout.log 2>&1
	@count=$$(grep -c '<item>' $(LAYOUT_DIR)/$*_drc_klayout.lyrdb); echo "$* KLayout DRC errors $$count"; test $$count -eq 0

# Netgen keeps dummies whose drain, gate and source are one net, so they are
# dropped from the extracted netlist first, as signoff drops them.
$(DRAWN:%=layout-lvs-%): layout-lvs-%: $(LAYOUT_DIR)/%.gds $(LAYOUT_DIR)/%_drawn.spice
	BLOCK=$* $(MAGIC) layout/extract.tcl > $(LAYOUT_DIR)/$*_extract.log 2>&1
	awk '!(/^X/ && $$2 == $$3 && $$3 == $$4)' $(LAYOUT_DIR)/$*_extracted.spice > $(LAYOUT_DIR)/$*_lvs.spice
	$(NETGEN) lvs "$(LAYOUT_DIR)/$*_lvs.spice $*" "$(LAYOUT_DIR)/$*_drawn.spice $*" \
	  $(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl $(LAYOUT_DIR)/$*_lvs.out > $(LAYOUT_DIR)/$*_lvs.log 2>&1
	@grep -E 'Circuits match uniquely|Netlists do not match|MISMATCH' $(LAYOUT_DIR)/$*_lvs.out | tail -3
	@grep -q 'Circuits match uniquely' $(LAYOUT_DIR)/$*_lvs.out && ! grep -q 'Netlists do not match\|MISMATCH' $(LAYOUT_DIR)/$*_lvs.out

layout-picture: $(DRAWN:%=doc/%_core.png)

doc/%_core.png: $(LAYOUT_DIR)/%.gds
	$(PYTHON) layout/picture.py $< $@
