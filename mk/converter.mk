.PHONY: converter-sizing converter-cvin converter-mismatch

converter-sizing:
	$(PYTHON) sizing/converter.py --build $(BUILD)

converter-cvin: $(BUILD)/blocks/converter_cvin.txt

$(BUILD)/blocks/converter_cvin.txt: ip/itaro_converter.spice benches/converter_cvin.sp benches/converter_cvin.py
	$(PYTHON) benches/converter_cvin.py --build $(BUILD)

# 30 mismatch seeds at typical, code 8
converter-mismatch: $(BUILD)/blocks/converter_mismatch.txt

$(BUILD)/blocks/converter_mismatch.txt: ip/itaro_converter.spice benches/converter_cvin.sp benches/converter_cvin.py
	$(PYTHON) benches/converter_cvin.py --build $(BUILD) --mismatch
