* comparator_delay: decision time at 1 mV, energy and power-down leakage
* ==============================================================================
* comparator_delay.sp
* Decision time, energy and leakage of strongarm
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* The clock buffer and the output load sit on a supply of their own, so that
* VVDDA carries the comparator's current alone.
VVDDA  vdda   0 {vdd}
VBENCH vbench 0 {vdd}

* ------------------------------------------------------------------------------
* Clock
* ------------------------------------------------------------------------------
* Four decisions at 200 MHz, then CLK stays low for the leakage window.
VCLK   clk_source 0 PWL(0 0 2.475n 0 2.525n {vdd} 4.975n {vdd} 5.025n 0
+ 7.475n 0 7.525n {vdd} 9.975n {vdd} 10.025n 0
+ 12.475n 0 12.525n {vdd} 14.975n {vdd} 15.025n 0
+ 17.475n 0 17.525n {vdd} 19.975n {vdd} 20.025n 0)
XCLK   clk clk_source vbench 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------
* Each input is a 560 fF line fed through 1 kOhm. The decisions read -25 mV,
* +1 mV, +25 mV and -1 mV, so both 1 mV decisions turn OUT over. Each 1 mV
* level is set at the previous rising edge, after that decision has formed,
* which leaves 7.6 time constants to settle.
VINP   inp_source 0 PWL(0 0.3875 2.8n 0.3875 2.85n 0.4005 10.1n 0.4005 10.15n 0.4125
+ 12.8n 0.4125 12.85n 0.3995)
VINM   inm_source 0 PWL(0 0.4125 2.8n 0.4125 2.85n 0.3995 10.1n 0.3995 10.15n 0.3875
+ 12.8n 0.3875 12.85n 0.4005)
RINP   inp_source inp 1k
RINM   inm_source inm 1k
XCINP  inp 0 cap_cmim w=19.3u l=19.3u
XCINM  inm 0 cap_cmim w=19.3u l=19.3u

* ------------------------------------------------------------------------------
* Comparator and its load
* ------------------------------------------------------------------------------
xdut   inp inm clk out vdda 0 strongarm
XLOAD  out_load out vbench 0 sg13g2_buf_1

.control
set num_threads=1
save v(vdda) v(clk) v(out) v(xdut.op) v(xdut.om) i(VVDDA)
tran 5p 320n 0 20p

let vsup = v(vdda)[0]
let half = vsup/2
let high = 0.9*vsup
let low  = 0.1*vsup

* ------------------------------------------------------------------------------
* Decisions
* ------------------------------------------------------------------------------
* Each decision is read just before CLK falls, with the winner at its rail,
* the loser and OUT where they belong. Every level starts at mid-rail, so a
* measure that fails reads as wrong.
let wrong = 0
let out0 = half
let op1 = half
let om1 = half
let out1 = half
let out2 = half
let op3 = half
let om3 = half
let out3 = half
meas tran out0 find v(out) at=4.9n
meas tran op1 find v(xdut.op) at=9.9n
meas tran om1 find v(xdut.om) at=9.9n
meas tran out1 find v(out) at=9.9n
meas tran out2 find v(out) at=14.9n
meas tran op3 find v(xdut.op) at=19.9n
meas tran om3 find v(xdut.om) at=19.9n
meas tran out3 find v(out) at=19.9n
if out0 > low
  let wrong = wrong + 1
end
if om1 < high
  let wrong = wrong + 1
end
if op1 > low
  let wrong = wrong + 1
end
if out1 < high
  let wrong = wrong + 1
end
if out2 < high
  let wrong = wrong + 1
end
if op3 < high
  let wrong = wrong + 1
end
if om3 > low
  let wrong = wrong + 1
end
if out3 > low
  let wrong = wrong + 1
end
if wrong > 0
  echo "comparator_delay: $&wrong levels wrong or off their rails after a decision"
  quit 1
end

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------
* The sentinels catch a measure that fails and keeps an older value.
let rise_decision = -1
let fall_decision = -1
let rise_out = -1
let fall_out = -1
meas tran rise_decision trig v(clk) val=$&half td=7n rise=1 targ v(xdut.om) val=$&half td=7n rise=1
meas tran fall_decision trig v(clk) val=$&half td=17n rise=1 targ v(xdut.op) val=$&half td=17n rise=1
meas tran rise_out trig v(clk) val=$&half td=7n rise=1 targ v(out) val=$&half rise=last
meas tran fall_out trig v(clk) val=$&half td=17n rise=1 targ v(out) val=$&half fall=last
if rise_decision <= 0 or fall_decision <= 0 or rise_out <= 0 or fall_out <= 0
  echo "comparator_delay: a timing measure failed"
  quit 1
end
let decision_ns = 1e9*max(rise_decision, fall_decision)
let out_ns = 1e9*max(rise_out, fall_out)

* ------------------------------------------------------------------------------
* Energy and leakage
* ------------------------------------------------------------------------------
* Energy covers four whole clock periods. Leakage is averaged over 100 ns
* from 200 ns after the last falling edge. The tail node is still drifting
* down then, which makes the figure a little high.
let charge = 0
let idle = 0
meas tran charge integ i(VVDDA) from=2.5n to=22.5n
meas tran idle avg i(VVDDA) from=220n to=320n
if charge >= 0 or idle >= 0
  echo "comparator_delay: supply measures failed"
  quit 1
end
let energy_fj = -1e15*charge*vsup/4
let energy_five_pj = 5e-3*energy_fj
let leakage_na = -1e9*idle

echo "decision_ns = $&decision_ns"
echo "out_ns = $&out_ns"
echo "energy_fj = $&energy_fj"
echo "energy_five_pj = $&energy_five_pj"
echo "leakage_na = $&leakage_na"
.endc
.end
