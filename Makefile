# ==============================================================================
# Makefile
# Build, test and sign-off targets of abolut
# ==============================================================================

SHELL   := /bin/bash
PYTHON  ?= python3
CONFIG  := signoff/abolut.toml
CORNER  ?= tt_1v20_27c

.PHONY: all netlists test pytest conversion signoff clean

all: netlists cosim

# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------
# cim_column.sp and abolut.sp are typed out by their scripts and committed;
# this target fails when a committed file no longer matches its script.
netlists:
	$(PYTHON) circuits/make_cim_column.py --check
	$(PYTHON) circuits/make_abolut.py --check

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------
test: all rtl-test pytest sizing

pytest:
	$(PYTHON) -m pytest -q tests

# ------------------------------------------------------------------------------
# Column runs
# ------------------------------------------------------------------------------
conversion: all
	signoff sim $(CONFIG) transfer --corner $(CORNER)

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build

include rtl/rtl.mk
include sizer/sizer.mk
