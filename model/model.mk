# ---------------------------------------------------------------------------
# model.mk  fading records of the envelope model, outside CI
# ---------------------------------------------------------------------------
PYTHON         ?= python3
FADING_RUN     ?= build/signoff/model
FADING_SOURCE  ?= the model bench run in $(FADING_RUN) at the typical corner

.PHONY: fading

# The parameters are those that a model bench run saved, for example
# `signoff sim signoff/sniffhold.toml model --corner typical --out build/signoff/model`.
fading:
	$(PYTHON) -m model.fading --parameters $(FADING_RUN)/spec/model/typical/model_parameters.json \
	    --source "$(FADING_SOURCE)" --command "make fading FADING_RUN=$(FADING_RUN)"
