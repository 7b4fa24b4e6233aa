# Crossings and mismatch records, outside CI

SWEEP_JOBS ?= 2
CROSSINGS := ff_hot_low,ff_cold_rc_high,ss_cold_rc_low

.PHONY: crossings mismatch mismatch_rings

# each block's shortest testbench at the crossings of the specification's ranges
crossings: logic
	$(SIGNOFF) sim sweeps/crossings.toml ring_frequency power_down vi_offset vi_linearity wake \
		--corner $(CROSSINGS) --samples 0 -j $(SWEEP_JOBS) --out build/sweeps/crossings

# ring pair over 20 samples, V/I linearity over 10 and wake-up over 5, at tt
mismatch: logic mismatch_rings
	$(SIGNOFF) sim sweeps/mismatch.toml vi_linearity wake --corner tt -j $(SWEEP_JOBS) --out build/sweeps/mismatch

mismatch_rings:
	$(SIGNOFF) sim sweeps/mismatch.toml ring_pair_mismatch --corner tt -j $(SWEEP_JOBS) --out build/sweeps/mismatch_rings
