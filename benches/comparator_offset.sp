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

* one decision per transient, CLK rising at 2.5 ns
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
* Range check
* ------------------------------------------------------------------------------
* At both ends of the search range the decision must be right and every output
* at its rail, or the sample is outside the range and the run fails.
let range = 10m
let step = 0
let bad = 0
while step < 2
  let half_difference = range/2
  if step = 0
    let half_difference = -range/2
  end
  alter VDIFFP dc = $&half_difference
  alter VDIFFM dc = $&half_difference
  tran 10p 4.9n 0 10p
  let vsup = v(vdda)[0]
  let last = length(v(out)) - 1
  let winner = v(xdut.om)[last]
  let loser = v(xdut.op)[last]
  let level = v(out)[last]
  if step = 0
    let winner = v(xdut.op)[last]
    let loser = v(xdut.om)[last]
    let level = vsup - v(out)[last]
  end
  if winner < 0.9*vsup or loser > 0.1*vsup or level < 0.9*vsup
    let bad = bad + 1
  end
  destroy all
  let step = step + 1
end
if bad > 0
  echo "comparator_offset: wrong or unsettled decision at +-10 mV"
  quit 1
end

* ------------------------------------------------------------------------------
* Bisection
* ------------------------------------------------------------------------------
* Eleven halvings leave 10 uV of the 20 mV range, under 1% of the offset's sigma.
let lower = -range
let upper = range
let step = 0
while step < 11
  let middle = (lower + upper)/2
  let half_difference = middle/2
  alter VDIFFP dc = $&half_difference
  alter VDIFFM dc = $&half_difference
  tran 10p 4.9n 0 10p
  let last = length(v(xdut.om)) - 1
  if v(xdut.om)[last] > v(xdut.op)[last]
    let upper = middle
  else
    let lower = middle
  end
  destroy all
  let step = step + 1
end
let offset_mv = 500*(lower + upper)
echo "offset_mv = $&offset_mv"
.endc
.end
