# ---------------------------------------------------------------------------
# Makefile  build, test and sign-off targets of Sniffhold
# ---------------------------------------------------------------------------
PYTHON ?= python3
CONFIG := signoff/sniffhold.toml

.PHONY: all setup tables test agc signoff crossings datasheet datasheet-plots pending clean

all: rtl

include synth/rtl.mk
include layout/layout.mk
include linearity/linearity.mk
include burst/burst.mk
include flow/flow.mk
include model/model.mk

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

# DATASHEET_RUN names the sign-off run in build/signoff/sniffhold, as the
# datasheet and every plot give it
datasheet: datasheet-plots
	$(PYTHON) scripts/datasheet.py --run build/signoff/sniffhold --label "$(DATASHEET_RUN)"

datasheet-plots:
	@test -n "$(DATASHEET_RUN)" || { echo "set DATASHEET_RUN to the run that the plots come from"; exit 1; }
	$(PYTHON) scripts/datasheet_plots.py --run build/signoff/sniffhold --label "$(DATASHEET_RUN)"

pending:
	@cat signoff/pending

clean:
	rm -rf build
