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
# cim_column.sp and abolut.sp are typed out by their script and committed;
# this target fails when a committed file no longer matches it.
netlists:
	$(PYTHON) circuits/make_netlists.py --check

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------
test: all rtl-test pytest sizing

pytest:
	$(PYTHON) -m pytest -q tests

# ------------------------------------------------------------------------------
# Column runs
# ------------------------------------------------------------------------------
# Sums 0 to 16 through the transistor column; prints each code against its sum.
conversion: all
	signoff sim $(CONFIG) transfer --corner $(CORNER) --samples 0
	@grep '^column: line' build/signoff/abolut.sim.transfer/spec/transfer/$(CORNER)/post.log

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build

include rtl/rtl.mk
include sizer/sizer.mk
