WC_PYTHON ?= .venv/bin/python
WC_BUILD ?= build
WC_THREADS ?= 2

.PHONY: block
block:
	$(WC_PYTHON) -m wirecode.cli --build $(WC_BUILD) row
	WC_BUILD=$(WC_BUILD) WC_THREADS=$(WC_THREADS) openroad -exit -no_init block/row.tcl > $(WC_BUILD)/block/openroad.log 2>&1 || { tail -20 $(WC_BUILD)/block/openroad.log; exit 1; }
	WC_BUILD=$(WC_BUILD) $(WC_PYTHON) block/stream.py
