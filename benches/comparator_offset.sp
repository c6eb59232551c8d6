* comparator_offset: input offset of one mismatch sample by bisection
* ==============================================================================
* comparator_offset.sp
* Input offset of strongarm by bisection
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and clock
* ------------------------------------------------------------------------------
VVDDA  vdda   0 {vdd}
VBENCH vbench 0 {vdd}

* One decision per transient, CLK rising at 2.5 ns. The output latch can find
* itself balanced between its rails at the operating point (fs_1v08_85c), and
* its state at the clock edge moves the offset, so the clock keeps its delay.
VCLK   clk_source 0 PULSE(0 {vdd} 2.475n 50p 50p 2.45n 5n)
XCLK   clk clk_source vbench 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------
* VDIFFP and VDIFFM split the difference around VRST. The search alters them,
* so the mismatch draw of the run is never touched.
VCM    cm 0 0.40
VDIFFP inp_source cm 0
VDIFFM cm inm_source 0
* The lines float during a decision, as SL and REF do in the column. The
* operating point charges them through 1 MOhm, which is open over a decision.
RINP   inp_source inp 1meg
RINM   inm_source inm 1meg
XCINP  inp 0 cap_cmim w=19.3u l=19.3u
XCINM  inm 0 cap_cmim w=19.3u l=19.3u

* ------------------------------------------------------------------------------
* Comparator and its load
* ------------------------------------------------------------------------------
xdut   inp inm clk out vdda 0 strongarm
XLOAD  out_load out vbench 0 sg13g2_buf_1

.control
set num_threads=1
save v(vdda) v(out) v(xdut.op) v(xdut.om)

* ------------------------------------------------------------------------------
* Bisection
* ------------------------------------------------------------------------------
* Eleven halvings leave 10 uV of the 20 mV range, under 1% of the offset's sigma.
let range = 10m
let lower = -range
let upper = range
let steps = 11
let middles = vector(steps)*0
let settled = vector(steps)*0
let step = 0
while step < steps
  let middle = (lower + upper)/2
  let half_difference = middle/2
  alter VDIFFP dc = $&half_difference
  alter VDIFFM dc = $&half_difference
  tran 10p 4.9n 0 10p
  let vsup = v(vdda)[0]
  let last = length(v(xdut.om)) - 1
  let high = v(xdut.om)[last]
  let low = v(xdut.op)[last]
  let level = v(out)[last]
  let middles[step] = middle
  if high > low
    let settled[step] = (high gt 0.9*vsup)*(low lt 0.1*vsup)*(level gt 0.9*vsup)
    let upper = middle
  else
    let settled[step] = (low gt 0.9*vsup)*(high lt 0.1*vsup)*(level lt 0.1*vsup)
    let lower = middle
  end
  destroy all
  let step = step + 1
end

* ------------------------------------------------------------------------------
* Range and decisions
* ------------------------------------------------------------------------------
* An offset outside +-10 mV leaves an end of the range unmoved, and so does a
* comparator that decides the wrong way. Every run more than 1 mV from the
* offset must end with each output at its rail. A run closer to it may still
* be regenerating when the transient ends.
if lower = -range or upper = range
  echo "comparator_offset: offset outside +-10 mV, or a wrong decision"
  quit 1
end
let far = abs(middles - (lower + upper)/2) gt 1m
let unsettled = far*(1 - settled)
if mean(unsettled) > 0
  echo "comparator_offset: unsettled decision more than 1 mV from the offset"
  quit 1
end
let offset_mv = 500*(lower + upper)
echo "offset_mv = $&offset_mv"
.endc
.end
