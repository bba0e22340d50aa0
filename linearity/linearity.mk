# ---------------------------------------------------------------------------
# linearity.mk  compression and two-tone record, outside CI
# ---------------------------------------------------------------------------
LINEARITY_CONFIG ?= $(CONFIG)

.PHONY: linearity

# The drawn core is needed only by a configuration that names it.
linearity: $(if $(filter $(CONFIG),$(LINEARITY_CONFIG)),layout)
	$(PYTHON) linearity/record.py --config $(LINEARITY_CONFIG) \
	    --command "make linearity LINEARITY_CONFIG=$(LINEARITY_CONFIG)"
