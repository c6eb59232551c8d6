# ==============================================================================
# model.mk
# Workload record of the column model
# ==============================================================================

PYTHON ?= python3
CONFIG ?= signoff/abolut.toml

MODEL_CONFIG         ?= $(CONFIG)
MODEL_CORNER         ?= tt_1v20_27c
WORKLOAD_CONVERSIONS ?= 100000
WORKLOAD_DRAWS       ?= 100
WORKLOAD_SEED        ?= 1

.PHONY: model-workload

# ------------------------------------------------------------------------------
# Code-error rate over mismatch draws
# ------------------------------------------------------------------------------
# The block runs of the model bench give the model's parameters; the 100
# offset samples and the .noise estimate give its offset sigma, noise and
# reset kT/C.
model-workload: all
	signoff sim $(MODEL_CONFIG) model --corner $(MODEL_CORNER) --out build/model/workload/model
	signoff sim $(CONFIG) comparator_offset comparator_noise --corner $(MODEL_CORNER) -j 2 \
		--out build/model/workload/comparator
	$(PYTHON) -m model.workload --model-run build/model/workload/model \
		--comparator-run build/model/workload/comparator --corner $(MODEL_CORNER) \
		--conversions $(WORKLOAD_CONVERSIONS) --draws $(WORKLOAD_DRAWS) --seed $(WORKLOAD_SEED) \
		--out build/model/workload/icarus
