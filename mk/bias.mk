.PHONY: bias-sizing bias-dac band-spread

bias-sizing:
	$(PYTHON) sizing/bias.py

bias-dac:
	$(PYTHON) benches/bias_dac.py --build $(BUILD)

band-spread:
	$(PYTHON) benches/band_map.py --spread --build $(BUILD)
