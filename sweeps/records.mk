# Datasheet records outside CI

SWEEP_JOBS ?= 2
CANCELLATION := build/sweeps/cancellation
CANCELLATION_CORNERS := tt,ss_cold,ff_hot

.PHONY: cancellation

# V/I third harmonic with and without the small pair, both on the schematic core
# The variant is simulated in a patched copy of the tree, since signoff reads its cells from the
# project's root. signoff sim exits 1 on a missed row, which the variant is expected to give, so its
# verdict is not acted on; the table fails on a missing figure.
cancellation:
	rm -rf $(CANCELLATION)
	mkdir -p $(CANCELLATION)/variant
	cp -r benches cells measure signoff $(CANCELLATION)/variant/
	patch -d $(CANCELLATION)/variant -p1 --quiet < sweeps/vi_core_no_small_pair.patch
	-$(SIGNOFF) sim signoff/biltick.toml vi_linearity --schematic --corner $(CANCELLATION_CORNERS) \
		-j $(SWEEP_JOBS) --out $(CURDIR)/$(CANCELLATION)/with_small_pair
	-cd $(CANCELLATION)/variant && $(SIGNOFF) sim signoff/biltick.toml vi_linearity --schematic \
		--corner $(CANCELLATION_CORNERS) -j $(SWEEP_JOBS) --out $(CURDIR)/$(CANCELLATION)/without_small_pair
	$(PYTHON) -m measure.cancellation $(CANCELLATION)/with_small_pair $(CANCELLATION)/without_small_pair \
		--corners $(CANCELLATION_CORNERS)
