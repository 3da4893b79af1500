TECHNIQUE_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

.PHONY: technique

technique:
	python3 $(TECHNIQUE_ROOT)/benches/technique/table.py
