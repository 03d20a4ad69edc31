# model records outside CI: tuning curves in 10 mV steps at every code, and the 1024-cycle count
# sequence through the tester procedure, at the five sign-off corners
.PHONY: model-records

model-records: logic layout
	$(SIGNOFF) extract signoff/ring_core.toml itaro_ring_core
	$(PYTHON) benches/model_records.py --out $(BUILD)/records
