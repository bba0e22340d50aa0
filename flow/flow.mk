# ---------------------------------------------------------------------------
# flow.mk  ORFS flow of the gain controller, run by hand
# ---------------------------------------------------------------------------
# Included by the top Makefile, or run alone from the repository root as
# `make -f flow/flow.mk flow`.

PYTHON     ?= python3
FLOW_BUILD := build/flow

ifeq ($(firstword $(MAKEFILE_LIST)),flow/flow.mk)
.DEFAULT_GOAL := flow
endif

.PHONY: flow
flow:
	$(PYTHON) -m sniffhold.flow --out $(FLOW_BUILD)
