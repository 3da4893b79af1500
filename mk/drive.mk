DRIVE_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

.PHONY: vce-drive

vce-drive: extract
	python3 $(DRIVE_ROOT)/benches/drive/run.py
