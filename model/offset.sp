* model_offset: threshold of strongarm with nominal devices, for the column model
* ==============================================================================
* offset.sp
* Threshold of strongarm by bisection
* ==============================================================================
.include header.spice
.include cells.spice
.include sg13g2_stdcell.spice

* supplies
VVDDA  vdda   0 {vdd}
VBENCH vbench 0 {vdd}

* one decision per transient, CLK rising at 2.5 ns
VCLK   clk_source 0 PULSE(0 {vdd} 2.475n 50p 50p 2.45n 5n)
XCLK   clk clk_source vbench 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------
* VDIFFP and VDIFFM split the difference around VRST. The lines float during
* the decision, as SL and REF do in the column; the operating point charges
* them through 1 MOhm.
VCM    cm 0 0.40
VDIFFP inp_source cm 0
VDIFFM cm inm_source 0
RINP   inp_source inp 1meg
RINM   inm_source inm 1meg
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
save v(vdda) v(out) v(xdut.op) v(xdut.om)

* ------------------------------------------------------------------------------
* Range check
* ------------------------------------------------------------------------------
* At -5 mV and +5 mV the decision must go its own way with both outputs at
* their rails, or the threshold lies outside the search range.
let range = 5m
let bad = 0
let half_difference = -range/2
alter VDIFFP dc = $&half_difference
alter VDIFFM dc = $&half_difference
tran 10p 4.9n 0 10p
let vsup = v(vdda)[0]
let last = length(v(out)) - 1
if v(xdut.op)[last] < 0.9*vsup or v(xdut.om)[last] > 0.1*vsup or v(out)[last] > 0.1*vsup
  let bad = bad + 1
end
destroy all
let half_difference = range/2
alter VDIFFP dc = $&half_difference
alter VDIFFM dc = $&half_difference
tran 10p 4.9n 0 10p
let vsup = v(vdda)[0]
let last = length(v(out)) - 1
if v(xdut.om)[last] < 0.9*vsup or v(xdut.op)[last] > 0.1*vsup or v(out)[last] < 0.9*vsup
  let bad = bad + 1
end
destroy all
echo "range_errors = $&bad"
if bad > 0
  echo "model_offset: wrong or unsettled decision at the ends of the range"
  quit 1
end

* ------------------------------------------------------------------------------
* Bisection
* ------------------------------------------------------------------------------
* Ten halvings leave 10 uV of the 10 mV range.
let lower = -range
let upper = range
let step = 0
while step < 10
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
let threshold_mv = 500*(lower + upper)
echo "threshold_mv = $&threshold_mv"
.endc
.end
