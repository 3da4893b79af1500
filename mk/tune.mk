TUNE_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

.PHONY: tune-coils

tune-coils: extract
	python3 $(TUNE_ROOT)/benches/tune/coils.py
