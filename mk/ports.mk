PORTS_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

# the port bench runs on the extracted core; make ports PORTS_NETLIST=schematic
# runs the netlist of the schematic leaves
PORTS_NETLIST ?= extracted

.PHONY: ports

ports: $(if $(filter extracted,$(PORTS_NETLIST)),extract,netlist)
	python3 $(PORTS_ROOT)/benches/datasheet/thresholds.py $(PORTS_NETLIST)
