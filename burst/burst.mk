# ---------------------------------------------------------------------------
# burst.mk  largest abrupt burst in mode 4, doc/burst.rst
# ---------------------------------------------------------------------------
BURST_CONFIG ?= burst/burst.toml

.PHONY: burst

burst: rtl layout
	$(PYTHON) scripts/burst_record.py --config $(BURST_CONFIG)
