SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/lna.toml
BENCHES := sparam noise routes routes_tone bias function enable model

.PHONY: all typical test pytest signoff noise-resistors bias-spread clean

all: netlist typical

include mk/netlist.mk
include mk/technique.mk
include mk/friis.mk
include mk/route.mk
include mk/crossings.mk
include mk/drive.mk
include mk/layout.mk
include mk/extract.mk
include mk/tune.mk
include mk/noise_budget.mk
include mk/model.mk
include mk/datasheet.mk
include mk/ports.mk

# the Python packages of the measurement posts and tests
build/requirements.stamp: requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@mkdir -p build
	@touch $@

typical: netlist layout model build/requirements.stamp
	set -e; for bench in $(BENCHES); do $(SIGNOFF) sim $(CONFIG) $$bench --corner tt; done

test: netlist pytest signoff

pytest: build/requirements.stamp
	$(PYTHON) -m pytest -q

signoff: netlist layout model build/requirements.stamp
	@echo "open items (signoff/pending):"
	@grep -v '^#' signoff/pending
	set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml|*/corners.toml) continue ;; esac; \
	  $(SIGNOFF) run $$config; \
	done

noise-resistors: netlist
	$(PYTHON) benches/checks/noise_resistors.py

bias-spread: netlist layout
	$(SIGNOFF) sim $(CONFIG) bias --corner tt --samples 20
	set -e; for corner in tt slow_cold slow_hot fast_cold fast_hot; do \
	  $(SIGNOFF) sim $(CONFIG) bias --corner $$corner --at vdd=2.0,2.1,2.2; \
	done

clean:
	rm -rf build
