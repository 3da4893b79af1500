MODEL_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

.PHONY: model

model: $(MODEL_ROOT)/build/model/lna.osdi

$(MODEL_ROOT)/build/model/lna.osdi: $(MODEL_ROOT)/model/lna.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@

# records from the model at each corner, fitted by the model bench
.PHONY: linearity

linearity: model netlist layout build/requirements.stamp
	$(SIGNOFF) sim signoff/lna.toml model
	$(PYTHON) benches/model/linearity.py
