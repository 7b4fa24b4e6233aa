# Full-code records of the real-number model, outside CI

MODEL_CORNERS ?= tt ss_cold ff_hot
# parameter files that the conversion testbench wrote in the last whole run of signoff/biltick.toml
MODEL_PARAMS ?= $(foreach corner,$(MODEL_CORNERS),build/signoff/biltick/spec/conversion/$(corner)/model_params.txt)
MODEL_SIMULATOR ?= verilator
PYTHON ?= python3

.PHONY: model model_records

# the model's record testbench, built once for every model testbench of a run
model: build/model_sim/simulator

build/model_sim/simulator: model/biltick_model.sv model/biltick_model_tb.sv $(sort $(wildcard rtl/*.sv)) measure/model_sim.py
	$(PYTHON) -m measure.model_sim build/model_sim

# ramp and sine at every corner, nominal and over 20 ring mismatch draws
model_records:
	$(PYTHON) -m measure.model_records --simulator $(MODEL_SIMULATOR) $(MODEL_PARAMS)
