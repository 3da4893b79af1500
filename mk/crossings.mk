CROSSINGS_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

.PHONY: crossings

crossings: extract
	python3 $(CROSSINGS_ROOT)/benches/crossings/run.py
