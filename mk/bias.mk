.PHONY: bias-sizing bias-dac band-spread band-law

bias-sizing:
	$(PYTHON) sizing/bias.py

bias-dac:
	$(PYTHON) benches/bias_dac.py --build $(BUILD)

band-spread:
	$(PYTHON) benches/band_map.py --spread --build $(BUILD)

# the ring core's need for 800 MHz against the bias block's current, at every corner of itaro.spice
band-law: layout
	$(SIGNOFF) extract signoff/ring_core.toml itaro_ring_core
	$(PYTHON) benches/band_law.py --all --build $(BUILD)
