# ==============================================================================
# sar_ctrl.sdc
# Timing constraints of the SAR control
# ==============================================================================

source /opt/signoff/sdc.tcl

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------
create_clock -name clk -period 5.0 [get_ports clk]

# CMPCLK is CLK inverted and gated by cmp_en at one kit cell. A combinational
# clock on the gate's output keeps the latency off the enable's register, and
# the clock forwarded on the port carries the output buffer into the loop.
create_generated_clock -name cmpclk_gate -source [get_ports clk] -combinational -invert \
    [get_pins cmpclk_gate/Y]
create_generated_clock -name cmpclk -source [get_pins cmpclk_gate/Y] -combinational \
    [get_ports cmpclk]

set_clock_uncertainty 0.05 [all_clocks]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# cmp_en may move only while CLK is high. OpenSTA infers a gating check only
# where the gated clock reaches a register of the block, and CMPCLK leaves it,
# so the gate's setup and hold checks are given as data checks: cmp_en settles
# before CLK falls at the gate and holds until CLK has risen there.
set_data_check -fall_from [get_pins cmpclk_gate/A] -to [get_pins cmpclk_gate/B_N] -setup 0.05
set_data_check -rise_from [get_pins cmpclk_gate/A] -to [get_pins cmpclk_gate/B_N] -hold  0.05

# A data check is timed on one edge by default, which puts the fall that the
# enable must meet half a cycle before its launch. These move the setup check
# to the next fall and the hold check to the launching rise.
set_multicycle_path -setup  1 -through [get_pins cmpclk_gate/B_N]
set_multicycle_path -hold  -1 -through [get_pins cmpclk_gate/B_N]

# ------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
set inputs  [get_ports {pd start act[*]}]
set outputs [get_ports {actq[*] eval dac[*] half pda code[*] valid ready}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk rst_n pd start act[*]}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports cmpout]
set_load 0.010 [all_outputs]

set outside [at_mean_arrival clk]
set_input_delay  {*}$outside -max 2.0 $inputs
set_input_delay  {*}$outside -min 0.1 $inputs
set_output_delay {*}$outside -max 2.0 $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# RSTL also changes after a falling edge, so its budget leaves it 1 ns of the
# half cycle that follows.
set_output_delay {*}$outside -max 1.5 [get_ports rstl]
set_output_delay {*}$outside -min 0.0 [get_ports rstl]

# CMPOUT returns after CMPCLK rises by the comparator's decision and its SR
# latch, which flow/decision.py measures on the decision deck before the flow
# starts: the slower sign at 1 mV at ss_1v08_0c is the latest, and SL at either
# end of its swing at ff, 1.32 V (85 C and -40 C) the earliest. The IP has no
# buffer between these ports and the comparator, and the buffer on CMPOUT is
# the port's driving cell above.
source [file join [file dirname $::env(SAR_CTRL_SDC)] cmpout_delay.tcl]
lassign [read_cmpout_delays $::env(CMPOUT_DELAY_FILE)] cmpout_latest cmpout_earliest
set_input_delay -clock cmpclk -max $cmpout_latest   [get_ports cmpout]
set_input_delay -clock cmpclk -min $cmpout_earliest [get_ports cmpout]

# RST_N is released through the synchroniser, so its path keeps only a bound.
set_max_delay 2.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
