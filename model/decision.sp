* model_decision: decision times of strongarm at 1 mV and 25 mV, for the column model
* ==============================================================================
* decision.sp
* Decision times of strongarm at 1 mV and 25 mV
* ==============================================================================
.include header.spice
.include cells.spice
.include sg13g2_stdcell.spice

* supplies
VVDDA  vdda   0 {vdd}
VBENCH vbench 0 {vdd}

* ------------------------------------------------------------------------------
* Clock
* ------------------------------------------------------------------------------
* Five decisions at 200 MHz, CLK rising at 2.5 ns and every 5 ns after.
VCLK   clk_source 0 PULSE(0 {vdd} 2.475n 50p 50p 2.45n 5n)
XCLK   clk clk_source vbench 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------
* Each input is a 560 fF line fed through 1 kOhm around VRST. The decisions
* read -25, +1, -1, +25 and -25 mV, so OUT turns over at 1 mV both ways and
* then at 25 mV both ways. Each level is set 1.5 ns after the previous rising
* edge, once that decision has formed at ss, which leaves 6 time constants to
* settle.
VINP   inp_source 0 PWL(0 0.3875  4n 0.3875  4.05n 0.4005  9n 0.4005  9.05n 0.3995
+ 14n 0.3995  14.05n 0.4125  19n 0.4125  19.05n 0.3875)
VINM   inm_source 0 PWL(0 0.4125  4n 0.4125  4.05n 0.3995  9n 0.3995  9.05n 0.4005
+ 14n 0.4005  14.05n 0.3875  19n 0.3875  19.05n 0.4125)
RINP   inp_source inp 1k
RINM   inm_source inm 1k
XCINP  inp 0 cap_cmim w=19.3u l=19.3u
XCINM  inm 0 cap_cmim w=19.3u l=19.3u

* ------------------------------------------------------------------------------
* Comparator and its load
* ------------------------------------------------------------------------------
xdut   inp inm clk out vdda 0 strongarm
XLOAD  out_load out vbench 0 sg13g2_buf_1

* Gear integration, because with the trapezoidal rule the line deck stopped
* at its last time point at ss, 0 C with a time step too small. The model
* bench's decks share it, so that the steps and the MAC phase are integrated
* alike.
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
let out_fast_rise = -1
let out_fast_fall = -1
meas tran out_slow_rise find v(out) at=9.9n
meas tran out_slow_fall find v(out) at=14.9n
meas tran out_fast_rise find v(out) at=19.9n
meas tran out_fast_fall find v(out) at=24.9n
echo "out_fast_rise_v = $&out_fast_rise"
echo "out_slow_fall_v = $&out_slow_fall"
echo "out_slow_rise_v = $&out_slow_rise"
echo "out_fast_fall_v = $&out_fast_fall"

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------
* CLK at the comparator's pin to OUT, both at half the supply. A time of -1
* marks a measure that failed.
let fast_rise = -1
let slow_fall = -1
let slow_rise = -1
let fast_fall = -1
meas tran slow_rise trig v(clk) val=$&half td=7n rise=1 targ v(out) val=$&half td=7n rise=1
meas tran slow_fall trig v(clk) val=$&half td=12n rise=1 targ v(out) val=$&half td=12n fall=1
meas tran fast_rise trig v(clk) val=$&half td=17n rise=1 targ v(out) val=$&half td=17n rise=1
meas tran fast_fall trig v(clk) val=$&half td=22n rise=1 targ v(out) val=$&half td=22n fall=1
let fast_rise_ns = 1e9*fast_rise
let slow_fall_ns = 1e9*slow_fall
let slow_rise_ns = 1e9*slow_rise
let fast_fall_ns = 1e9*fast_fall
echo "fast_rise_ns = $&fast_rise_ns"
echo "slow_fall_ns = $&slow_fall_ns"
echo "slow_rise_ns = $&slow_rise_ns"
echo "fast_fall_ns = $&fast_fall_ns"
.endc
.end
