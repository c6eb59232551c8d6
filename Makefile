# ==============================================================================
# Makefile
# Build, test and sign-off targets of abolut
# ==============================================================================

SHELL   := /bin/bash
PYTHON  ?= python3
CONFIG  := signoff/abolut.toml
CORNER  ?= tt_1v20_27c

.PHONY: all python-packages netlists test pytest conversion crossings halve-step energy-split \
        plots signoff clean

all: python-packages netlists cosim

# ------------------------------------------------------------------------------
# Python packages
# ------------------------------------------------------------------------------
# Installed once for each change of requirements.txt, so that a fresh machine
# can run every target as it stands.
python-packages: build/python-packages.stamp

build/python-packages.stamp: requirements.txt
	@mkdir -p $(@D)
	PIP_DISABLE_PIP_VERSION_CHECK=1 PIP_ROOT_USER_ACTION=ignore $(PYTHON) -m pip install --quiet --requirement requirements.txt
	@touch $@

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

pytest: python-packages
	$(PYTHON) -m pytest -q tests

# ------------------------------------------------------------------------------
# Column runs
# ------------------------------------------------------------------------------
# Sums 0 to 16 through the transistor column; prints each code against its sum.
conversion: all
	signoff sim $(CONFIG) transfer --corner $(CORNER) --samples 0
	@grep '^column: line' build/signoff/abolut.sim.transfer/spec/transfer/$(CORNER)/post.log

# ------------------------------------------------------------------------------
# Records made outside CI
# ------------------------------------------------------------------------------
# Short block benches at the corners that cross the locked ones.
CROSSING_CORNERS := ss_1v32_0c,ff_1v08_85c,ss_1v08_0c_bcs,ff_1v32_85c_wcs
CROSSING_BENCHES := cell count settle block_leakage comparator_delay comparator_history column_threshold

crossings: all
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --samples 0 -j 4 --out build/crossings

# Every bench at one corner with its largest time step halved, beside the same
# run at the step that the decks give.
HALVE_CORNER ?= $(CORNER)
# comparator_offset is left out: its only row holds mismatch samples, which the
# record does not run.
BENCHES      ?= function transfer wake leakage cell count settle block_leakage \
                comparator_delay comparator_noise comparator_history column_threshold

# A row that misses does not stop the record; the comparison fails when a figure
# is missing from either run.
halve-step: all
	$(PYTHON) benches/halve_step.py $(CONFIG) --out build/halve_step
	-signoff sim $(CONFIG) $(BENCHES) --corner $(HALVE_CORNER) --samples 0 -j 4 --out build/halve_step/full
	-signoff sim build/halve_step/abolut.toml $(BENCHES) --corner $(HALVE_CORNER) --samples 0 -j 4 --out build/halve_step/half
	$(PYTHON) benches/halve_step.py --compare build/halve_step/full/spec/values.csv build/halve_step/half/spec/values.csv > build/halve_step/compare.txt
	cat build/halve_step/compare.txt

# Energy of one conversion split by block, at the typical corner
energy-split: all
	signoff sim benches/records.toml energy --corner $(CORNER) --samples 0 --out build/energy

# Datasheet plots from the last whole run of signoff/abolut.toml; committed
plots: python-packages
	$(PYTHON) doc/plots.py --runs build/signoff/abolut/spec --out doc

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build

include rtl/rtl.mk
include sizer/sizer.mk
include model/model.mk
include layout/layout.mk
