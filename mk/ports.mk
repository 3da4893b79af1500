PORTS_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

# the drawn core does not hold the gain switch yet, so the port bench runs on
# the schematic; make ports PORTS_NETLIST=extracted runs the extracted core
PORTS_NETLIST ?= schematic

.PHONY: ports

ports: $(if $(filter extracted,$(PORTS_NETLIST)),extract,netlist)
	python3 $(PORTS_ROOT)/benches/datasheet/thresholds.py $(PORTS_NETLIST)
