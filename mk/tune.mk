TUNE_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

.PHONY: tune-coils coil-tolerance

tune-coils: extract
	python3 $(TUNE_ROOT)/benches/tune/coils.py

coil-tolerance: extract
	python3 $(TUNE_ROOT)/benches/tune/tolerance.py
