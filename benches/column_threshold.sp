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

* RSTL opens at 5 ns, EVAL and HALF rise and DAC3 falls at 10 ns (a trial of
* 8 against a sum of 8), CMPCLK rises at 12.5 ns.
VRSTL  rstl_in   0 PWL(0 {vdd}  5n {vdd}  5.05n 0)
VEVAL  eval_in   0 PWL(0 0  10n 0  10.05n {vdd})
VDAC3  dac3_in   0 PWL(0 {vdd}  10n {vdd}  10.05n 0)
VCLK   cmpclk_in 0 PWL(0 0  12.5n 0  12.55n {vdd})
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
XDUT vdda 0 vrst hi hi
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ hi hi hi hi hi hi hi hi lo lo lo lo lo lo lo lo
+ eval half hi hi hi dac3 hi rstl cmpclk lo cmpout abolut
XBOUT cmpout_load cmpout vbnch 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Probe
* ------------------------------------------------------------------------------
* A 1 fF probe on each line moves SL by about 1.8 mV per volt of VINJ, which
* is stepped once the lines float. The probe on REF only balances the load.
.param inject = 0
VINJ   inj 0 PWL(0 0  7n 0  7.05n {inject})
CINJ   inj     xdut.sl  1f
CINJR  0       xdut.ref 1f

.ic v(xdut.xarray.xrow0.q)={vdd}  v(xdut.xarray.xrow0.qb)=0
.ic v(xdut.xarray.xrow1.q)={vdd}  v(xdut.xarray.xrow1.qb)=0
.ic v(xdut.xarray.xrow2.q)={vdd}  v(xdut.xarray.xrow2.qb)=0
.ic v(xdut.xarray.xrow3.q)={vdd}  v(xdut.xarray.xrow3.qb)=0
.ic v(xdut.xarray.xrow4.q)={vdd}  v(xdut.xarray.xrow4.qb)=0
.ic v(xdut.xarray.xrow5.q)={vdd}  v(xdut.xarray.xrow5.qb)=0
.ic v(xdut.xarray.xrow6.q)={vdd}  v(xdut.xarray.xrow6.qb)=0
.ic v(xdut.xarray.xrow7.q)={vdd}  v(xdut.xarray.xrow7.qb)=0
.ic v(xdut.xarray.xrow8.q)={vdd}  v(xdut.xarray.xrow8.qb)=0
.ic v(xdut.xarray.xrow9.q)={vdd}  v(xdut.xarray.xrow9.qb)=0
.ic v(xdut.xarray.xrow10.q)={vdd} v(xdut.xarray.xrow10.qb)=0
.ic v(xdut.xarray.xrow11.q)={vdd} v(xdut.xarray.xrow11.qb)=0
.ic v(xdut.xarray.xrow12.q)={vdd} v(xdut.xarray.xrow12.qb)=0
.ic v(xdut.xarray.xrow13.q)={vdd} v(xdut.xarray.xrow13.qb)=0
.ic v(xdut.xarray.xrow14.q)={vdd} v(xdut.xarray.xrow14.qb)=0
.ic v(xdut.xarray.xrow15.q)={vdd} v(xdut.xarray.xrow15.qb)=0

.control
set num_threads=1
save v(vdda) v(xdut.sl) v(xdut.ref) v(xdut.xcmp.op) v(xdut.xcmp.om) v(xdut.xarray.xrow0.q)
+ v(xdut.xarray.xrow15.q)

* ------------------------------------------------------------------------------
* Range check
* ------------------------------------------------------------------------------
* The residue before the probe is +0.5 count. At -20 V the probe takes SL
* about one count below REF, at +10 V about one count further above, and each
* end must decide its own way with both outputs at their rails.
let lower = -20
let upper = 10
let bad = 0
alterparam inject = $&lower
reset
tran 20p 15n 0 20p
let vsup = v(vdda)[0]
let last = length(v(xdut.xcmp.om)) - 1
if v(xdut.xcmp.op)[last] < 0.9*vsup or v(xdut.xcmp.om)[last] > 0.1*vsup
  let bad = bad + 1
end
destroy all
alterparam inject = $&upper
reset
tran 20p 15n 0 20p
let vsup = v(vdda)[0]
let last = length(v(xdut.xcmp.om)) - 1
if v(xdut.xcmp.om)[last] < 0.9*vsup or v(xdut.xcmp.op)[last] > 0.1*vsup
  let bad = bad + 1
end
destroy all
if bad > 0
  echo "column_threshold: wrong or unsettled decision at an end of the range"
  quit 1
end

* ------------------------------------------------------------------------------
* Bisection
* ------------------------------------------------------------------------------
* Sixteen halvings of the 30 V range leave 0.5 mV of VINJ, under 1 uV on SL.
let step = 0
while step < 16
  let middle = (lower + upper)/2
  alterparam inject = $&middle
  reset
  tran 20p 15n 0 20p
let vsup = v(vdda)[0]
  let last = length(v(xdut.xcmp.om)) - 1
  if v(xdut.xcmp.om)[last] > v(xdut.xcmp.op)[last]
    let upper = middle
  else
    let lower = middle
  end
  destroy all
  let step = step + 1
end

* ------------------------------------------------------------------------------
* Threshold
* ------------------------------------------------------------------------------
* SL against REF just before CMPCLK rises, with the probe at the threshold
let middle = (lower + upper)/2
alterparam inject = $&middle
reset
tran 20p 15n 0 20p
let vsup = v(vdda)[0]
meas tran line_sl find v(xdut.sl) at=12.4n
meas tran line_ref find v(xdut.ref) at=12.4n
let threshold_mv = 1e3*(line_sl - line_ref)
echo "threshold_mv = $&threshold_mv"

* EVAL adds 8.5 counts and DAC3 takes 8 away, so the lines move half a count
meas tran before_sl find v(xdut.sl) at=9.9n
meas tran before_ref find v(xdut.ref) at=9.9n
let count_mv = 2*(threshold_mv - 1e3*(before_sl - before_ref))
let threshold_counts = threshold_mv/count_mv
echo "count_mv = $&count_mv"
echo "threshold_counts = $&threshold_counts"

* latch check
meas tran q0 find v(xdut.xarray.xrow0.q) at=14.9n
meas tran q15 find v(xdut.xarray.xrow15.q) at=14.9n
let latch_errors = (abs(q0 - vsup) gt 0.1*vsup) + (abs(q15 - vsup) gt 0.1*vsup)
echo "latch_errors = $&latch_errors"
.endc
.end
