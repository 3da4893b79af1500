CROSSINGS_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

.PHONY: crossings

crossings: netlist
	python3 $(CROSSINGS_ROOT)/benches/crossings/run.py
