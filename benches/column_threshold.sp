* column_threshold: comparator threshold in the column, SL against REF
* ==============================================================================
* column_threshold.sp
* Comparator threshold on the column's own lines
* ==============================================================================
.include circuits/cim_column.sp
.include circuits/abolut.sp

* ------------------------------------------------------------------------------
* Supplies and controller nets
* ------------------------------------------------------------------------------
VDDA  vdda  0 {vdd}
VBNCH vbnch 0 {vdd}
VREF  vrst_src 0 0.40
RRST  vrst_src vrst 1k

* RSTL opens at 1 ns, EVAL and HALF rise and DAC3 falls at 6 ns (a trial of
* 8 against a sum of 8), CMPCLK rises at 8.5 ns. The operating point is the
* reset state, so nothing moves before RSTL opens.
VRSTL  rstl_in   0 PWL(0 {vdd}  1n {vdd}  1.05n 0)
VEVAL  eval_in   0 PWL(0 0  6n 0  6.05n {vdd})
VDAC3  dac3_in   0 PWL(0 {vdd}  6n {vdd}  6.05n 0)
VCLK   cmpclk_in 0 PWL(0 0  8.5n 0  8.55n {vdd})
XBRSTL rstl   rstl_in   vbnch 0 sg13g2_buf_1
XBEVAL eval   eval_in   vbnch 0 sg13g2_buf_1
XBHALF half   eval_in   vbnch 0 sg13g2_buf_1
XBDAC3 dac3   dac3_in   vbnch 0 sg13g2_buf_1
XBCLK  cmpclk cmpclk_in vbnch 0 sg13g2_buf_1
XBHI   hi     vbnch     vbnch 0 sg13g2_buf_1
XBLO   lo     0         vbnch 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Column
* ------------------------------------------------------------------------------
* Every row holds a one and rows 0 to 7 are active, so eight plates are driven
* through their gates and eight sit on their pull-downs, as in a conversion.
xarray lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo hi hi
+ actl0 actl1 actl2 actl3 actl4 actl5 actl6 actl7 actl8 actl9 actl10 actl11 actl12 actl13
+ actl14 actl15 db0 db1 db2 db3 db4 dbh hmid hmidr rpc rpd sl ref vdda 0 cim_column
xperiphery vdda 0 vrst hi hi hi hi hi hi hi hi lo lo lo lo lo lo lo lo
+ eval half hi hi hi dac3 hi rstl cmpclk lo cmpout
+ actl0 actl1 actl2 actl3 actl4 actl5 actl6 actl7 actl8 actl9 actl10 actl11 actl12 actl13
+ actl14 actl15 db0 db1 db2 db3 db4 dbh hmid hmidr rpc rpd sl ref abolut_periphery
XBOUT cmpout_load cmpout vbnch 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Probe
* ------------------------------------------------------------------------------
* A 1 fF probe on each line moves SL by about 1.8 mV per volt of VINJ, which
* is stepped once the lines float. The probe on REF only balances the load.
* The search alters the step of VINJ in place, so the deck is loaded once.
VINJ   inj 0 PWL(0 0  3n 0  3.05n 0)
CINJ   inj     sl  1f
CINJR  0       ref 1f

.ic v(xarray.xrow0.q)={vdd}  v(xarray.xrow0.qb)=0
.ic v(xarray.xrow1.q)={vdd}  v(xarray.xrow1.qb)=0
.ic v(xarray.xrow2.q)={vdd}  v(xarray.xrow2.qb)=0
.ic v(xarray.xrow3.q)={vdd}  v(xarray.xrow3.qb)=0
.ic v(xarray.xrow4.q)={vdd}  v(xarray.xrow4.qb)=0
.ic v(xarray.xrow5.q)={vdd}  v(xarray.xrow5.qb)=0
.ic v(xarray.xrow6.q)={vdd}  v(xarray.xrow6.qb)=0
.ic v(xarray.xrow7.q)={vdd}  v(xarray.xrow7.qb)=0
.ic v(xarray.xrow8.q)={vdd}  v(xarray.xrow8.qb)=0
.ic v(xarray.xrow9.q)={vdd}  v(xarray.xrow9.qb)=0
.ic v(xarray.xrow10.q)={vdd} v(xarray.xrow10.qb)=0
.ic v(xarray.xrow11.q)={vdd} v(xarray.xrow11.qb)=0
.ic v(xarray.xrow12.q)={vdd} v(xarray.xrow12.qb)=0
.ic v(xarray.xrow13.q)={vdd} v(xarray.xrow13.qb)=0
.ic v(xarray.xrow14.q)={vdd} v(xarray.xrow14.qb)=0
.ic v(xarray.xrow15.q)={vdd} v(xarray.xrow15.qb)=0

.control
set num_threads=1
save v(vdda) v(sl) v(ref) v(xperiphery.xcmp.op) v(xperiphery.xcmp.om)
+ v(xarray.xrow0.q) v(xarray.xrow1.q) v(xarray.xrow2.q) v(xarray.xrow3.q) v(xarray.xrow4.q) v(xarray.xrow5.q) v(xarray.xrow6.q) v(xarray.xrow7.q)
+ v(xarray.xrow8.q) v(xarray.xrow9.q) v(xarray.xrow10.q) v(xarray.xrow11.q) v(xarray.xrow12.q) v(xarray.xrow13.q) v(xarray.xrow14.q) v(xarray.xrow15.q)
+ v(xarray.xrow0.qb) v(xarray.xrow1.qb) v(xarray.xrow2.qb) v(xarray.xrow3.qb) v(xarray.xrow4.qb) v(xarray.xrow5.qb) v(xarray.xrow6.qb) v(xarray.xrow7.qb)
+ v(xarray.xrow8.qb) v(xarray.xrow9.qb) v(xarray.xrow10.qb) v(xarray.xrow11.qb) v(xarray.xrow12.qb) v(xarray.xrow13.qb) v(xarray.xrow14.qb) v(xarray.xrow15.qb)

* ------------------------------------------------------------------------------
* Bisection
* ------------------------------------------------------------------------------
* The residue before the probe is +0.5 count. At -20 V the probe takes SL
* about one count below REF, at +10 V about one count further above. Twelve
* halvings of the 30 V range leave 7.3 mV of VINJ, about 13 uV (under 0.001
* count) on SL.
let lower = -20
let upper = 10
let steps = 12
let middles = vector(steps)*0
let settled = vector(steps)*0
let lines = vector(4)*0
let lower_lines = vector(4)*0
let upper_lines = vector(4)*0
let step = 0
while step < steps
  let middle = (lower + upper)/2
  alter @vinj[pwl] = [ 0 0 3n 0 3.05n $&middle ]
  * At a 20 ps largest step the worst sample at ff_1v32_85c moved by 0.0011
  * count when the step was halved, and at 10 ps by 0.00005 count.
  tran 10p 11n 0 10p
  let vsup = v(vdda)[0]
  let last = length(time) - 1
  let high = v(xperiphery.xcmp.om)[last]
  let low = v(xperiphery.xcmp.op)[last]
  let middles[step] = middle
  if high > low
    let settled[step] = (high gt 0.9*vsup)*(low lt 0.1*vsup)
  else
    let settled[step] = (low gt 0.9*vsup)*(high lt 0.1*vsup)
  end

  * SL and REF before EVAL and before CMPCLK, interpolated as meas does
  let below = time le 5.9n
  let index = length(below)*mean(below) - 1
  let weight = (5.9n - time[index])/(time[index + 1] - time[index])
  let lines[0] = (1 - weight)*v(sl)[index] + weight*v(sl)[index + 1]
  let lines[1] = (1 - weight)*v(ref)[index] + weight*v(ref)[index + 1]
  let below = time le 8.4n
  let index = length(below)*mean(below) - 1
  let weight = (8.4n - time[index])/(time[index + 1] - time[index])
  let lines[2] = (1 - weight)*v(sl)[index] + weight*v(sl)[index + 1]
  let lines[3] = (1 - weight)*v(ref)[index] + weight*v(ref)[index + 1]

  if high > low
    let upper = middle
    let upper_lines = lines
  else
    let lower = middle
    let lower_lines = lines
  end
  let step = step + 1
  if step < steps
    destroy all
  end
end

* ------------------------------------------------------------------------------
* Range and decisions
* ------------------------------------------------------------------------------
* A threshold outside the range leaves an end of it unmoved, and so does a
* comparator that decides the wrong way. Every run more than 1 V of VINJ
* (about 0.08 count) from the threshold must end with both outputs at their
* rails. A run closer to it may still be regenerating when the transient ends.
if lower = -20 or upper = 10
  echo "column_threshold: threshold outside the range, or a wrong decision"
  quit 1
end
let far = abs(middles - (lower + upper)/2) gt 1
let unsettled = far*(1 - settled)
if mean(unsettled) > 0
  echo "column_threshold: unsettled decision far from the threshold"
  quit 1
end

* ------------------------------------------------------------------------------
* Threshold
* ------------------------------------------------------------------------------
* SL against REF just before CMPCLK rises, at the middle of the last bracket.
* The lines move linearly with VINJ while they float, so the mean of the two
* ends' readings stands for a run at the middle.
let line_sl = (lower_lines[2] + upper_lines[2])/2
let line_ref = (lower_lines[3] + upper_lines[3])/2
let before_sl = (lower_lines[0] + upper_lines[0])/2
let before_ref = (lower_lines[1] + upper_lines[1])/2
echo "line_sl = $&line_sl"
echo "line_ref = $&line_ref"
let threshold_mv = 1e3*(line_sl - line_ref)
echo "threshold_mv = $&threshold_mv"

* EVAL adds 8.5 counts and DAC3 takes 8 away, so the lines move half a count
echo "before_sl = $&before_sl"
echo "before_ref = $&before_ref"
let count_mv = 2*(threshold_mv - 1e3*(before_sl - before_ref))
echo "count_mv = $&count_mv"
if count_mv < 5
  echo "column_threshold: the half-count step is missing"
  quit 1
end
let threshold_counts = threshold_mv/count_mv
echo "threshold_counts = $&threshold_counts"

* ------------------------------------------------------------------------------
* Latch check
* ------------------------------------------------------------------------------
* Every row holds a one, so q must sit within 10% of VDDA of VDDA and qb of VSS,
* read in the last run of the search.
meas tran q0 find v(xarray.xrow0.q) at=10.9n
meas tran q1 find v(xarray.xrow1.q) at=10.9n
meas tran q2 find v(xarray.xrow2.q) at=10.9n
meas tran q3 find v(xarray.xrow3.q) at=10.9n
meas tran q4 find v(xarray.xrow4.q) at=10.9n
meas tran q5 find v(xarray.xrow5.q) at=10.9n
meas tran q6 find v(xarray.xrow6.q) at=10.9n
meas tran q7 find v(xarray.xrow7.q) at=10.9n
meas tran q8 find v(xarray.xrow8.q) at=10.9n
meas tran q9 find v(xarray.xrow9.q) at=10.9n
meas tran q10 find v(xarray.xrow10.q) at=10.9n
meas tran q11 find v(xarray.xrow11.q) at=10.9n
meas tran q12 find v(xarray.xrow12.q) at=10.9n
meas tran q13 find v(xarray.xrow13.q) at=10.9n
meas tran q14 find v(xarray.xrow14.q) at=10.9n
meas tran q15 find v(xarray.xrow15.q) at=10.9n
meas tran qb0 find v(xarray.xrow0.qb) at=10.9n
meas tran qb1 find v(xarray.xrow1.qb) at=10.9n
meas tran qb2 find v(xarray.xrow2.qb) at=10.9n
meas tran qb3 find v(xarray.xrow3.qb) at=10.9n
meas tran qb4 find v(xarray.xrow4.qb) at=10.9n
meas tran qb5 find v(xarray.xrow5.qb) at=10.9n
meas tran qb6 find v(xarray.xrow6.qb) at=10.9n
meas tran qb7 find v(xarray.xrow7.qb) at=10.9n
meas tran qb8 find v(xarray.xrow8.qb) at=10.9n
meas tran qb9 find v(xarray.xrow9.qb) at=10.9n
meas tran qb10 find v(xarray.xrow10.qb) at=10.9n
meas tran qb11 find v(xarray.xrow11.qb) at=10.9n
meas tran qb12 find v(xarray.xrow12.qb) at=10.9n
meas tran qb13 find v(xarray.xrow13.qb) at=10.9n
meas tran qb14 find v(xarray.xrow14.qb) at=10.9n
meas tran qb15 find v(xarray.xrow15.qb) at=10.9n
compose level values q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
compose level_bar values qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 qb15
let off_rail = (abs(level - vsup) gt 0.1*vsup) + (abs(level_bar) gt 0.1*vsup)
let latch_errors = length(off_rail)*mean(off_rail)
echo "latch_errors = $&latch_errors"
if latch_errors > 0
  echo "column_threshold: a latch has lost its weight"
  quit 1
end
.endc
.end
