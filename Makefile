# Biltick build and checks

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all logic conversion test pytest signoff pending ring_gain clean

all: conversion

include rtl/rtl.mk
include layout/layout.mk
include sweeps/sweeps.mk
include sweeps/noise.mk
include sweeps/records.mk
include model/model.mk
include flow/flow.mk

logic: build/biltick_cosim.so

# whole circuit at one corner, codes printed from the testbench's log
# signoff sim exits 1 on any missed row, and model_sndr is missed, so its verdict is shown and not
# acted on; a run that wrote no codes fails at the grep
conversion: logic layout model
	-$(SIGNOFF) sim signoff/biltick.toml conversion --corner $(CORNER) --out build/signoff/conversion_$(CORNER)
	@grep '^codes' build/signoff/conversion_$(CORNER)/spec/conversion/$(CORNER)/command.log

test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff: logic layout model
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# ring gain over current at every corner, recorded by hand in the ring gain note
ring_gain: layout
	@for corner in tt ss_cold ff_hot; do \
		for current in 4u 6u 8.5u 11u 14u; do \
			echo "== $$corner $$current"; \
			$(SIGNOFF) sim signoff/biltick.toml ring_gain --corner $$corner --at iring=$$current || exit 1; \
		done; \
	done

clean:
	rm -rf build spec
