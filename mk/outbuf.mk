.PHONY: outbuf-sizing ring-sizing

outbuf-sizing:
	$(PYTHON) sizing/outbuf.py --build $(BUILD)

ring-sizing:
	$(PYTHON) sizing/ring_core.py --build $(BUILD)
