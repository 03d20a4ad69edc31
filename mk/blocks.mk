.PHONY: band-map ring-fc

BAND_MAP_CORNERS := tt_027C_1v80 ss_n40C_1v62 ff_085C_1v98 ss_n40C_1v98 ff_085C_1v62

band-map: logic-cosim
	for corner in $(BAND_MAP_CORNERS); do \
	  PYTHONPATH=. $(PYTHON) benches/band_map.py --corner $$corner --build $(BUILD) || exit 1; \
	done

ring-fc:
	PYTHONPATH=. $(PYTHON) benches/ring_fc.py --build $(BUILD)

# tuning and kvco over 30 mismatch samples at typical, outside CI
MISMATCH_SAMPLES ?= 30

.PHONY: mismatch-tuning

mismatch-tuning: logic
	$(SIGNOFF) sim signoff/itaro.toml tuning --corner tt_027C_1v80 --samples $(MISMATCH_SAMPLES) \
	  --out $(BUILD)/mismatch_tuning
