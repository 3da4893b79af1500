FRIIS_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

.PHONY: friis

friis: netlist
	python3 $(FRIIS_ROOT)/benches/blocks/friis.py
