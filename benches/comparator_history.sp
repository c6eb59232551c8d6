* comparator_history: threshold of a decision after a decision of each sign
* ==============================================================================
* comparator_history.sp
* Threshold of strongarm after a previous decision
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and clock
* ------------------------------------------------------------------------------
VVDDA  vdda   0 {vdd}
VBENCH vbench 0 {vdd}

* two decisions, CLK rising at 2.5 ns and 7.5 ns
VCLK   clk_source 0 PWL(0 0 2.475n 0 2.525n {vdd} 4.975n {vdd} 5.025n 0
+ 7.475n 0 7.525n {vdd})
XCLK   clk clk_source vbench 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------
* VDIFFP and VDIFFM split the difference around VRST: the first decision's
* level, then from 5.3 ns the trial level of the second. The lines are fed
* through 100 Ohm switches that open 0.1 ns before each rising edge, so they
* float during both decisions, as SL and REF do in the column, and start the
* second one from a level set again.
.param first = 20m
.param second = 0
VCM    cm 0 0.40
VDIFFP inp_drive cm PWL(0 {first/2} 5.3n {first/2} 5.35n {second/2})
VDIFFM cm inm_drive PWL(0 {first/2} 5.3n {first/2} 5.35n {second/2})
VFEED  feed 0 PWL(0 1 2.35n 1 2.4n 0 5.2n 0 5.25n 1 7.35n 1 7.4n 0)
SINP   inp_drive inp feed 0 line_switch
SINM   inm_drive inm feed 0 line_switch
.model line_switch sw vt=0.5 vh=0 ron=100 roff=1e12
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
let range = 10m
let halvings = 14
let bad = 0
let pass = 0
let after_high_mv = 0
let after_low_mv = 0

* ------------------------------------------------------------------------------
* One search per sign of the first decision
* ------------------------------------------------------------------------------
while pass < 2
  let level = 20m
  if pass = 1
    let level = -20m
  end
  alterparam first = $&level

* Both ends of the range, with the first decision checked as well
  let step = 0
  while step < 2
    let trial = range
    if step = 0
      let trial = -range
    end
    alterparam second = $&trial
    reset
    tran 10p 9.9n 0 10p
    let vsup = v(vdda)[0]
    let first_om = -1
    let first_op = 2*vsup
    let first_out = vsup/2
    meas tran first_om find v(xdut.om) at=4.9n
    meas tran first_op find v(xdut.op) at=4.9n
    meas tran first_out find v(out) at=4.9n
    let first_win = first_om
    let first_lose = first_op
    let first_level = first_out
    if pass = 1
      let first_win = first_op
      let first_lose = first_om
      let first_level = vsup - first_out
    end
    let last = length(v(out)) - 1
    let winner = v(xdut.om)[last]
    let loser = v(xdut.op)[last]
    let out_level = v(out)[last]
    if step = 0
      let winner = v(xdut.op)[last]
      let loser = v(xdut.om)[last]
      let out_level = vsup - v(out)[last]
    end
    if first_win < 0.9*vsup or first_lose > 0.1*vsup or first_level < 0.9*vsup
      let bad = bad + 1
    end
    if winner < 0.9*vsup or loser > 0.1*vsup or out_level < 0.9*vsup
      let bad = bad + 1
    end
    destroy all
    let step = step + 1
  end
  if bad > 0
    echo "comparator_history: wrong or unsettled decision at +-10 mV or in the first decision"
    quit 1
  end

* Bisection of the second decision
  let lower = -range
  let upper = range
  let step = 0
  while step < halvings
    let middle = (lower + upper)/2
    alterparam second = $&middle
    reset
    tran 10p 9.9n 0 10p
    let last = length(v(xdut.om)) - 1
    if v(xdut.om)[last] > v(xdut.op)[last]
      let upper = middle
    else
      let lower = middle
    end
    destroy all
    let step = step + 1
  end
  if pass = 0
    let after_high_mv = 500*(lower + upper)
  else
    let after_low_mv = 500*(lower + upper)
  end
  let pass = pass + 1
end

let history_mv = after_high_mv - after_low_mv
echo "after_high_mv = $&after_high_mv"
echo "after_low_mv = $&after_low_mv"
echo "history_mv = $&history_mv"
.endc
.end
