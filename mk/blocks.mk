.PHONY: band-map ring-fc

BAND_MAP_CORNERS := tt_027C_1v80 ss_n40C_1v62 ff_085C_1v98 ss_085C_1v62 ff_n40C_1v98 ss_n40C_1v98 \
  ss_085C_1v98 ff_085C_1v62 ff_n40C_1v62 ss_n40C_1v62_rlow ff_085C_1v98_rhigh

band-map: logic-cosim layout
	$(SIGNOFF) extract signoff/ring_core.toml itaro_ring_core
	for corner in $(BAND_MAP_CORNERS); do \
	  PYTHONPATH=. $(PYTHON) benches/band_map.py --corner $$corner --build $(BUILD) || exit 1; \
	done

ring-fc: layout
	$(SIGNOFF) extract signoff/ring_core.toml itaro_ring_core itaro_ring_plain
	PYTHONPATH=. $(PYTHON) benches/ring_fc.py --build $(BUILD)

# tuning and kvco over 30 mismatch samples at typical, outside CI
MISMATCH_SAMPLES ?= 30

.PHONY: mismatch-tuning

mismatch-tuning: logic
	$(SIGNOFF) sim signoff/itaro.toml tuning --corner tt_027C_1v80 --samples $(MISMATCH_SAMPLES) \
	  --out $(BUILD)/mismatch_tuning

# shortest bench of each block and the wake at the crossings, outside CI: the supply and
# temperature crossings through signoff's --at, the passive crossings through their own headers
.PHONY: crossings

crossings: logic layout
	$(SIGNOFF) extract signoff/ring_core.toml itaro_ring_core
	$(SIGNOFF) sim signoff/itaro.toml function bias_start startup --corner ss_n40C_1v62 --at vdd=1.98 \
	  --out $(BUILD)/crossings/ss_n40C_1v98
	$(SIGNOFF) sim signoff/itaro.toml function bias_start startup --corner ff_085C_1v98 --at vdd=1.62 \
	  --out $(BUILD)/crossings/ff_085C_1v62
	$(SIGNOFF) sim signoff/itaro.toml function bias_start startup --corner ss_085C_1v62 --at vdd=1.98 \
	  --out $(BUILD)/crossings/ss_085C_1v98
	$(SIGNOFF) sim signoff/itaro.toml function bias_start startup --corner ff_n40C_1v98 --at vdd=1.62 \
	  --out $(BUILD)/crossings/ff_n40C_1v62
	$(SIGNOFF) sim signoff/itaro.toml function startup --corner tt_027C_1v80 --at vdd=1.62 --at temp=-40 \
	  --out $(BUILD)/crossings/tt_n40C_1v62
	$(SIGNOFF) sim signoff/ring_core.toml ring_core_fc --corner ss_n40C_1v62,ff_085C_1v98 \
	  --at vdd=1.62,1.98 --out $(BUILD)/crossings/ring_core
	PYTHONPATH=. $(PYTHON) benches/crossings.py --build $(BUILD)

# start-up with VCTRL at 0.4 and at 1.4 V, each under one mismatch sample, outside CI
.PHONY: startup-ends

startup-ends: logic layout
	$(SIGNOFF) extract signoff/ring_core.toml itaro_ring_core
	PYTHONPATH=. $(PYTHON) benches/startup_ends.py --build $(BUILD)
