# Noise estimates from .noise, outside CI

SWEEP_JOBS ?= 2

.PHONY: noise

# converter through the conversion window, and ring jitter, at the three corners
noise: layout
	$(SIGNOFF) sim sweeps/noise.toml vi_core_noise ring_jitter --corner tt,ss_cold,ff_hot \
		-j $(SWEEP_JOBS) --out build/sweeps/noise
