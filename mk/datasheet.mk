DATASHEET_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

.PHONY: datasheet-curves

datasheet-curves: extract
	python3 $(DATASHEET_ROOT)/benches/datasheet/curves.py
