# make -f flow/flow.mk flow, from the project's root

PYTHON ?= python3

.PHONY: flow

flow:
	$(PYTHON) -m measure.flow build/flow
