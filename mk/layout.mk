LAYOUT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
LAYOUT_DIR := $(LAYOUT_ROOT)/build/layout
LAYOUT_KLAYOUT = KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
LAYOUT_MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_NPN := $(foreach nx,1 2 4 6 8,$(LAYOUT_DIR)/npn13g2_nx$(nx).gds)
LAYOUT_GDS := $(LAYOUT_DIR)/lna_core.gds

.PHONY: layout layout-picture

layout: $(LAYOUT_GDS)

layout-picture: $(LAYOUT_ROOT)/doc/lna_core.png

# the kit's npn13G2 pcell, one size per run
$(LAYOUT_DIR)/npn13g2_nx%.gds: $(LAYOUT_ROOT)/layout/npn_cell.py
	@mkdir -p $(@D)
	$(LAYOUT_KLAYOUT) -rd nx=$* -rd out=$(@:.gds=.tmp.gds) -r $<
	@mv $(@:.gds=.tmp.gds) $@

# magic draws the core, then the resistor and pad markers that it leaves out
# are added; the routes it measures are in lna_core.log
$(LAYOUT_GDS): $(LAYOUT_ROOT)/layout/lna_core.tcl $(LAYOUT_ROOT)/layout/mark_layers.py $(LAYOUT_NPN)
	@rm -f $@ $(LAYOUT_DIR)/lna_core.magic.gds
	cd $(LAYOUT_ROOT) && $(LAYOUT_MAGIC) layout/lna_core.tcl </dev/null >$(LAYOUT_DIR)/lna_core.log 2>&1 \
	  || { tail -n 20 $(LAYOUT_DIR)/lna_core.log; exit 1; }
	@test -s $(LAYOUT_DIR)/lna_core.magic.gds || { tail -n 20 $(LAYOUT_DIR)/lna_core.log; exit 1; }
	@grep '^route' $(LAYOUT_DIR)/lna_core.log
	$(LAYOUT_KLAYOUT) -rd src=$(LAYOUT_DIR)/lna_core.magic.gds -rd dst=$(@:.gds=.tmp.gds) -r $(LAYOUT_ROOT)/layout/mark_layers.py
	@mv $(@:.gds=.tmp.gds) $@

$(LAYOUT_ROOT)/doc/lna_core.png: $(LAYOUT_GDS) $(LAYOUT_ROOT)/layout/render.py
	$(LAYOUT_KLAYOUT) -rd gds=$< -rd png=$@ -r $(LAYOUT_ROOT)/layout/render.py
