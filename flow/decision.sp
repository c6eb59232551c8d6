* flow_decision: CLK to OUT of strongarm at 1 mV and at the ends of the sum line's swing
* ==============================================================================
* decision.sp
* Comparator round trip for the CMPOUT input delay
* ==============================================================================
* flow/decision.py runs this deck in its own folder beside the corner's model
* header, the comparator's netlist and the kit's standard cells.
.include header.spice
.include strongarm.sp
.include sg13g2_stdcell.spice

* supplies
VVDDA  vdda   0 {vdd}
VBENCH vbench 0 {vdd}

* ------------------------------------------------------------------------------
* Clock
* ------------------------------------------------------------------------------
* Five decisions at 200 MHz, CLK rising at 2.5 ns and every 5 ns after. CLK
* reaches the comparator through one kit gate, as CMPCLK leaves sar_ctrl.
VCLK   clk_source 0 PULSE(0 {vdd} 2.475n 50p 50p 2.45n 5n)
XCLK   clk clk_source vbench 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------
* INP is SL and INM is REF, each a 560 fF line fed through 1 kOhm. The
* decisions read -25 mV, +1 mV and -1 mV around VRST, then SL at the top and
* at the bottom of its swing (VRST + 16.5 and VRST - 15.5 counts at 1.32 V)
* against REF at VRST, so OUT turns over at every decision after the first.
* Each level is set 1.5 ns after the previous rising edge, which leaves the
* lines over 6 time constants to settle.
VINP   inp_source 0 PWL(0 0.3875  4n 0.3875  4.05n 0.4005  9n 0.4005  9.05n 0.3995
+ 14n 0.3995  14.05n 0.79  19n 0.79  19.05n 0.03)
VINM   inm_source 0 PWL(0 0.4125  4n 0.4125  4.05n 0.3995  9n 0.3995  9.05n 0.4005
+ 14n 0.4005  14.05n 0.40)
RINP   inp_source inp 1k
RINM   inm_source inm 1k
XCINP  inp 0 cap_cmim w=19.3u l=19.3u
XCINM  inm 0 cap_cmim w=19.3u l=19.3u

* ------------------------------------------------------------------------------
* Comparator and its load
* ------------------------------------------------------------------------------
* OUT drives one kit gate, the buffer that the flow puts on the cmpout port
* as its driving cell.
xdut   inp inm clk out vdda 0 strongarm
XLOAD  out_load out vbench 0 sg13g2_buf_1

.option method=gear

.control
set num_threads=1
save v(vdda) v(clk) v(out)
tran 5p 25.2n 0 10p

let vsup = v(vdda)[0]
let half = vsup/2
echo "vdda_v = $&vsup"

* ------------------------------------------------------------------------------
* Levels
* ------------------------------------------------------------------------------
* OUT just before CLK falls after each decision that turns it over
let out_slow_rise = -1
let out_slow_fall = -1
let out_top_rise = -1
let out_bottom_fall = -1
meas tran out_slow_rise find v(out) at=9.9n
meas tran out_slow_fall find v(out) at=14.9n
meas tran out_top_rise find v(out) at=19.9n
meas tran out_bottom_fall find v(out) at=24.9n
echo "out_slow_rise_v = $&out_slow_rise"
echo "out_slow_fall_v = $&out_slow_fall"
echo "out_top_rise_v = $&out_top_rise"
echo "out_bottom_fall_v = $&out_bottom_fall"

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------
* CLK at the comparator's pin to OUT, both at half the supply. A time of -1
* marks a measure that failed.
let slow_rise = -1
let slow_fall = -1
let top_rise = -1
let bottom_fall = -1
meas tran slow_rise trig v(clk) val=$&half td=7n rise=1 targ v(out) val=$&half td=7n rise=1
meas tran slow_fall trig v(clk) val=$&half td=12n rise=1 targ v(out) val=$&half td=12n fall=1
meas tran top_rise trig v(clk) val=$&half td=17n rise=1 targ v(out) val=$&half td=17n rise=1
meas tran bottom_fall trig v(clk) val=$&half td=22n rise=1 targ v(out) val=$&half td=22n fall=1
let slow_rise_ns = 1e9*slow_rise
let slow_fall_ns = 1e9*slow_fall
let top_rise_ns = 1e9*top_rise
let bottom_fall_ns = 1e9*bottom_fall
echo "slow_rise_ns = $&slow_rise_ns"
echo "slow_fall_ns = $&slow_fall_ns"
echo "top_rise_ns = $&top_rise_ns"
echo "bottom_fall_ns = $&bottom_fall_ns"
.endc
.end
