NOISE_BUDGET_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

.PHONY: noise-budget

noise-budget: extract
	python3 $(NOISE_BUDGET_ROOT)/benches/noise_budget/run.py
