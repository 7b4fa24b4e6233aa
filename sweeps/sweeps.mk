# Crossings and mismatch records, outside CI

SWEEP_JOBS ?= 2
CROSSINGS := ff_hot_low,ff_cold_rc_high,ss_cold_rc_low

.PHONY: crossings mismatch mismatch_rings mismatch_small_input mismatch_offset rails

# each block's shortest testbench at the crossings of the specification's ranges
crossings: logic layout model
	$(SIGNOFF) sim sweeps/crossings.toml ring_frequency power_down vi_offset vi_linearity wake conversion small_input \
		--corner $(CROSSINGS) --samples 0 -j $(SWEEP_JOBS) --out build/sweeps/crossings

# ring pair over 20 samples, V/I linearity and the offset at zero input over 10, wake-up and small inputs over 5, at tt
mismatch: logic layout mismatch_rings mismatch_small_input mismatch_offset
	$(SIGNOFF) sim sweeps/mismatch.toml vi_linearity wake --corner tt -j $(SWEEP_JOBS) --out build/sweeps/mismatch

mismatch_rings: layout
	$(SIGNOFF) sim sweeps/mismatch.toml ring_pair_mismatch --corner tt -j $(SWEEP_JOBS) --out build/sweeps/mismatch_rings

mismatch_small_input: logic layout
	$(SIGNOFF) sim sweeps/mismatch.toml small_input --corner tt -j $(SWEEP_JOBS) --out build/sweeps/mismatch_small_input

mismatch_offset: logic layout
	$(SIGNOFF) sim sweeps/mismatch.toml offset_chain --corner tt -j $(SWEEP_JOBS) --out build/sweeps/mismatch_offset

# small inputs with a resistive supply and ground grid in place of the ideal sources, at tt
rails: logic layout
	$(SIGNOFF) sim sweeps/rails.toml small_input_rails --corner tt --out build/sweeps/rails
