EXTRACT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

.PHONY: extract

# the flat netlist of the drawn core that the recorded runs simulate
extract: netlist layout
	cd $(EXTRACT_ROOT) && $(SIGNOFF) extract signoff/lna_core.toml lna_core
