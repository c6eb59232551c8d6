# ==============================================================================
# sizer.mk
# Targets of the table look-up sizer
# ==============================================================================

PYTHON        ?= python3
SIZER_BUILD   ?= build/sizer
SIZER_CORNERS ?= tt ss ff
SIZER_SOURCES := sizer/tables.py sizer/spice.py sizer/mismatch.py sizer/corner.py sizer/confirm.py
SIZER_QUERIES := $(wildcard sizer/queries/*.toml)

.PHONY: tables sizer-test sizer-bench sizing

# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------
# One folder per corner holds the nmos and pmos tables and the Pelgrom fit.
tables: $(foreach corner,$(SIZER_CORNERS),$(SIZER_BUILD)/$(corner)/summary.json)

$(SIZER_BUILD)/%/summary.json: $(SIZER_SOURCES)
	$(PYTHON) -m sizer tables --corner $* --tables $(SIZER_BUILD)

# ------------------------------------------------------------------------------
# Tests, benchmark and recorded queries
# ------------------------------------------------------------------------------
# tests/test_sizer.py sizes one query on the ss tables and fills them when they
# are stale. Both test targets wait for them here, because a fill from the test
# beside the tables target of a parallel make would write the same files.
pytest: $(SIZER_BUILD)/ss/summary.json

sizer-test: $(SIZER_BUILD)/ss/summary.json
	$(PYTHON) -m pytest -q tests/test_sizer.py

sizer-bench: $(SIZER_BUILD)/tt/summary.json
	$(PYTHON) -m sizer benchmark --corner tt --tables $(SIZER_BUILD)

sizing: tables
	$(PYTHON) -m sizer check --tables $(SIZER_BUILD) $(SIZER_QUERIES)
