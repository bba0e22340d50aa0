# ---------------------------------------------------------------------------
# Makefile  build, test and sign-off targets of Sniffhold
# ---------------------------------------------------------------------------
PYTHON ?= python3
CONFIG := signoff/sniffhold.toml

.PHONY: all setup tables test agc signoff crossings pending clean

all: rtl

include synth/rtl.mk
include layout/layout.mk
include linearity/linearity.mk
include burst/burst.mk
include flow/flow.mk

setup:
	bash scripts/setup.sh

tables:
	$(PYTHON) scripts/sizing_tables.py

test: rtl
	$(PYTHON) -m pytest -q tests

agc: rtl layout
	signoff sim $(CONFIG) agc --corner typical

signoff: rtl layout
	signoff run $(CONFIG)

crossings: rtl layout
	$(PYTHON) scripts/crossings.py

pending:
	@cat signoff/pending

clean:
	rm -rf build
