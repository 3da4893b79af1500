NETLIST_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
NETLIST_DIR := $(NETLIST_ROOT)/build/netlist
NETLIST_LEAVES := lna_rfin lna_stage1 lna_stage2 lna_bias lna_gain
NETLIST_FILES := $(NETLIST_LEAVES:%=$(NETLIST_DIR)/%.spice)
NETLIST_XSCHEMRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

# xschem crashes when HOME is unset and writes /.xschem when it is empty
NETLIST_HOME := $(if $(HOME),$(HOME),$(NETLIST_ROOT)/build/home)

.PHONY: netlist

netlist: $(NETLIST_FILES)

# PDK is set because the machine default names another kit. HOME/.xschem is
# made first because xschem exits 1 when it cannot create it. xschem exits 0
# on an unreadable sheet, so the new file must hold the .subckt line with its
# ports, a device, no missing symbol and a final .ends.
$(NETLIST_FILES): $(NETLIST_DIR)/%.spice: $(NETLIST_ROOT)/design/%.sch
	@test -f $(NETLIST_XSCHEMRC) || { echo "no xschemrc at $(NETLIST_XSCHEMRC)" >&2; exit 1; }
	@mkdir -p $(@D) $(NETLIST_HOME)/.xschem
	@rm -f $@ $@.tmp
	HOME=$(NETLIST_HOME) PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(NETLIST_XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(@D) -N $(@F).tmp $< </dev/null || { rm -f $@.tmp; exit 1; }
	@grep -q '^\.subckt $* [a-z]' $@.tmp && grep -q '^[^*.]' $@.tmp \
	  && ! grep -q 'IS MISSING' $@.tmp && tail -n 1 $@.tmp | grep -qx '\.ends' \
	  || { echo "incomplete netlist of $*" >&2; rm -f $@.tmp; exit 1; }
	@mv $@.tmp $@

# the core's schematic for LVS and the benches: the leaves and the level that wires them
NETLIST_CORE := $(NETLIST_DIR)/lna_core.spice

netlist: $(NETLIST_CORE)

$(NETLIST_CORE): $(NETLIST_FILES) $(NETLIST_ROOT)/design/lna_core.spice
	cat $(NETLIST_FILES) $(NETLIST_ROOT)/design/lna_core.spice > $@.tmp
	@mv $@.tmp $@
