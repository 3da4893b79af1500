SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/lna.toml
BENCHES := sparam noise bias function

.PHONY: all typical test pytest signoff clean

all: netlist typical

include mk/netlist.mk
include mk/technique.mk

typical: netlist
	set -e; for bench in $(BENCHES); do $(SIGNOFF) sim $(CONFIG) $$bench --corner tt; done

test: netlist pytest signoff

pytest:
	$(PYTHON) -m pytest -q

signoff: netlist
	set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml|*/corners.toml) continue ;; esac; \
	  $(SIGNOFF) run $$config; \
	done

clean:
	rm -rf build
