.PHONY: bias-sizing bias-dac

bias-sizing:
	$(PYTHON) sizing/bias.py

bias-dac:
	$(PYTHON) benches/bias_dac.py
