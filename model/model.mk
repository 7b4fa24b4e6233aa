# Full-code records of the real-number model, outside CI

MODEL_CORNERS ?= tt ss_cold ff_hot
# parameter files that the full-code model testbench wrote in the last whole run of signoff/biltick.toml
MODEL_PARAMS ?= $(foreach corner,$(MODEL_CORNERS),build/signoff/biltick/spec/model_fullcode/$(corner)/model_params.txt)
MODEL_SIMULATOR ?= verilator
PYTHON ?= python3

.PHONY: model_records

# ramp and sine at every corner, nominal and over 20 ring mismatch draws
model_records:
	$(PYTHON) -m measure.model_records --simulator $(MODEL_SIMULATOR) $(MODEL_PARAMS)
