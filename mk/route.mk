ROUTE_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

.PHONY: route-sweep

route-sweep: extract
	python3 $(ROUTE_ROOT)/benches/route/route.py
