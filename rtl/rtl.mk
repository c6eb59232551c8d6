# ==============================================================================
# rtl.mk
# SAR control test, co-simulation build and stimulus files
# ==============================================================================

PYTHON   ?= python3
IVERILOG ?= iverilog
VVP      ?= vvp

RTL_SOURCES := rtl/sar_ctrl.sv rtl/sg13g2_cells.sv
STIMULI     := function transfer wake leakage

.PHONY: rtl-test reset-test cosim stimulus

# ------------------------------------------------------------------------------
# Icarus tests of the SAR control and the stimulus player
# ------------------------------------------------------------------------------
rtl-test: build/rtl/sar_ctrl_tb.vvp build/rtl/player_tb.vvp
	$(VVP) -n build/rtl/sar_ctrl_tb.vvp
	$(VVP) -n build/rtl/player_tb.vvp +stimulus:tests/cases/player.stim

build/rtl/sar_ctrl_tb.vvp: $(RTL_SOURCES) tests/rtl/sar_ctrl_tb.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -o $@ $^

build/rtl/player_tb.vvp: $(RTL_SOURCES) benches/cosim/column_tb.sv tests/rtl/player_tb.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s player_tb -o $@ $^

# ------------------------------------------------------------------------------
# Controller and stimulus player for ngspice's d_cosim
# ------------------------------------------------------------------------------
cosim: build/cosim/column_tb.vvp

build/cosim/column_tb.vvp: $(RTL_SOURCES) benches/cosim/column_tb.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s column_tb -o $@ $^

# ------------------------------------------------------------------------------
# Stimulus files, committed beside their script
# ------------------------------------------------------------------------------
stimulus:
	$(PYTHON) tests/cases/make_stimulus.py $(foreach name,$(STIMULI),tests/cases/$(name).stim)

# ------------------------------------------------------------------------------
# Reset test, unknown outputs after an asynchronous reset
# ------------------------------------------------------------------------------
reset-test: build/rtl/sar_ctrl_reset_tb.vvp
	$(VVP) -n build/rtl/sar_ctrl_reset_tb.vvp

build/rtl/sar_ctrl_reset_tb.vvp: $(RTL_SOURCES) tests/rtl/sar_ctrl_reset_tb.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s sar_ctrl_reset_tb -o $@ $^

# ------------------------------------------------------------------------------
# Logic bench around the column model
# ------------------------------------------------------------------------------
build/rtl/logic_bench.vvp: $(RTL_SOURCES) benches/cosim/control_outputs.sv model/column_model.sv \
                           model/column_system.sv tests/rtl/logic_bench.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s logic_bench -o $@ $^
