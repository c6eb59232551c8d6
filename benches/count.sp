* count: unit step of one cell and of one DAC unit on the sum line
* ==============================================================================
* count.sp
* Unit step of a cell and of a DAC unit
* ==============================================================================
.include circuits/cim_column.sp
.include circuits/abolut.sp

* supplies
VDDA  vdda  0 {vdd}
VBNCH vbnch 0 {vdd}
VREF  vrst_src 0 0.40
RRST  vrst_src vrst 1k

* controller nets through kit buffers
* RSTL opens at 5 ns; row 0 is activated at 10 ns; DAC0 falls at 20 ns.
* CMPCLK rises at 32 ns and row 2 is activated at 40 ns, so the second cell
* step is taken with the input pair conducting, as at a decision.
VRSTL  rstl_in   0 PWL(0 {vdd}  5n {vdd}  5.05n 0)
VEVAL  eval_in   0 PWL(0 0  10n 0  10.05n {vdd})
VACT0  actq0_in  0 {vdd}
VDAC0  dac0_in   0 PWL(0 {vdd}  20n {vdd}  20.05n 0)
VCLK   cmpclk_in 0 PWL(0 0  32n 0  32.05n {vdd})
VACT2  actq2_in  0 PWL(0 0  40n 0  40.05n {vdd})
XBRSTL rstl   rstl_in   vbnch 0 sg13g2_buf_1
XBEVAL eval   eval_in   vbnch 0 sg13g2_buf_1
XBACT0 actq0  actq0_in  vbnch 0 sg13g2_buf_1
XBDAC0 dac0   dac0_in   vbnch 0 sg13g2_buf_1
XBCLK  cmpclk cmpclk_in vbnch 0 sg13g2_buf_1
XBACT2 actq2  actq2_in  vbnch 0 sg13g2_buf_1
XBHI   hi     vbnch     vbnch 0 sg13g2_buf_1
XBLO   lo     0         vbnch 0 sg13g2_buf_1

* column with rows 0 and 2 holding a one, every other row a zero
xarray lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo hi hi
+ actl0 actl1 actl2 actl3 actl4 actl5 actl6 actl7 actl8 actl9 actl10 actl11 actl12 actl13
+ actl14 actl15 db0 db1 db2 db3 db4 dbh hmid hmidr rpc rpd sl ref vdda 0 cim_column
xperiphery vdda 0 vrst actq0 lo actq2 lo lo lo lo lo lo lo lo lo lo lo lo lo
+ eval lo dac0 hi hi hi hi rstl cmpclk lo cmpout
+ actl0 actl1 actl2 actl3 actl4 actl5 actl6 actl7 actl8 actl9 actl10 actl11 actl12 actl13
+ actl14 actl15 db0 db1 db2 db3 db4 dbh hmid hmidr rpc rpd sl ref abolut_periphery
XBOUT cmpout_load cmpout vbnch 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Integration point
* ------------------------------------------------------------------------------
* Once CMPCLK is high, dp and dm are held at 0.45 V through 100 Ohm, so the
* input pair stays saturated as at the start of integration instead of running
* into triode with dp, dm and tail at VDDA. Before that the hold sits at VSS,
* where the reset switches keep dp and dm anyway.
VHOLD  hold 0 PWL(0 0  32n 0  32.05n 0.45)
RHOLDP hold xperiphery.xcmp.dp 100
RHOLDM hold xperiphery.xcmp.dm 100

.ic v(xarray.xrow0.q)={vdd}  v(xarray.xrow0.qb)=0
.ic v(xarray.xrow1.q)=0      v(xarray.xrow1.qb)={vdd}
.ic v(xarray.xrow2.q)={vdd}  v(xarray.xrow2.qb)=0
.ic v(xarray.xrow3.q)=0      v(xarray.xrow3.qb)={vdd}
.ic v(xarray.xrow4.q)=0      v(xarray.xrow4.qb)={vdd}
.ic v(xarray.xrow5.q)=0      v(xarray.xrow5.qb)={vdd}
.ic v(xarray.xrow6.q)=0      v(xarray.xrow6.qb)={vdd}
.ic v(xarray.xrow7.q)=0      v(xarray.xrow7.qb)={vdd}
.ic v(xarray.xrow8.q)=0      v(xarray.xrow8.qb)={vdd}
.ic v(xarray.xrow9.q)=0      v(xarray.xrow9.qb)={vdd}
.ic v(xarray.xrow10.q)=0     v(xarray.xrow10.qb)={vdd}
.ic v(xarray.xrow11.q)=0     v(xarray.xrow11.qb)={vdd}
.ic v(xarray.xrow12.q)=0     v(xarray.xrow12.qb)={vdd}
.ic v(xarray.xrow13.q)=0     v(xarray.xrow13.qb)={vdd}
.ic v(xarray.xrow14.q)=0     v(xarray.xrow14.qb)={vdd}
.ic v(xarray.xrow15.q)=0     v(xarray.xrow15.qb)={vdd}

.control
set num_threads=1
save v(sl) v(ref) v(vdda) v(xperiphery.xcmp.dp) v(xperiphery.xcmp.dm)
+ v(xarray.xrow0.q) v(xarray.xrow1.q) v(xarray.xrow2.q) v(xarray.xrow3.q)
+ v(xarray.xrow4.q) v(xarray.xrow5.q) v(xarray.xrow6.q) v(xarray.xrow7.q)
+ v(xarray.xrow8.q) v(xarray.xrow9.q) v(xarray.xrow10.q) v(xarray.xrow11.q)
+ v(xarray.xrow12.q) v(xarray.xrow13.q) v(xarray.xrow14.q) v(xarray.xrow15.q)
tran 50p 50n 0 50p
let vsup = v(vdda)[0]
let diff = v(sl) - v(ref)

* steps of a cell and of a DAC unit, comparator in reset
meas tran d_open find diff at=9.5n
meas tran d_cell find diff at=19.5n
meas tran d_dac  find diff at=29.5n
let cell = (d_cell - d_open)*1e3
let dac  = (d_cell - d_dac)*1e3
let ratio = (cell/dac - 1)*100
echo "cell_mv = $&cell"
echo "dac_mv = $&dac"
echo "mismatch_pct = $&ratio"

* step of a cell with the pair saturated
meas tran d_eval   find diff at=39.5n
meas tran d_second find diff at=49.5n
let decision = (d_second - d_eval)*1e3
echo "decision_mv = $&decision"

* The pair must carry current into the holds at both readings, at least 10 uA
* a side, or the step was taken with the comparator off.
meas tran dp_eval   find v(xperiphery.xcmp.dp) at=39.5n
meas tran dm_eval   find v(xperiphery.xcmp.dm) at=39.5n
meas tran dp_second find v(xperiphery.xcmp.dp) at=49.5n
meas tran dm_second find v(xperiphery.xcmp.dm) at=49.5n
compose held values dp_eval dm_eval dp_second dm_second
let hold_drop_mv = 1e3*(vecmin(held) - 0.45)
echo "hold_drop_mv = $&hold_drop_mv"
if hold_drop_mv < 1
  echo "count: the input pair carries no current at the readings"
  quit 1
end

* latch check, every row within 10% of VDDA of its weight's rail
meas tran q0  find v(xarray.xrow0.q)  at=49.5n
meas tran q1  find v(xarray.xrow1.q)  at=49.5n
meas tran q2  find v(xarray.xrow2.q)  at=49.5n
meas tran q3  find v(xarray.xrow3.q)  at=49.5n
meas tran q4  find v(xarray.xrow4.q)  at=49.5n
meas tran q5  find v(xarray.xrow5.q)  at=49.5n
meas tran q6  find v(xarray.xrow6.q)  at=49.5n
meas tran q7  find v(xarray.xrow7.q)  at=49.5n
meas tran q8  find v(xarray.xrow8.q)  at=49.5n
meas tran q9  find v(xarray.xrow9.q)  at=49.5n
meas tran q10 find v(xarray.xrow10.q) at=49.5n
meas tran q11 find v(xarray.xrow11.q) at=49.5n
meas tran q12 find v(xarray.xrow12.q) at=49.5n
meas tran q13 find v(xarray.xrow13.q) at=49.5n
meas tran q14 find v(xarray.xrow14.q) at=49.5n
meas tran q15 find v(xarray.xrow15.q) at=49.5n
compose weight values 1 0 1 0 0 0 0 0 0 0 0 0 0 0 0 0
compose level values q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
let off_rail = abs(level - weight*vsup) gt 0.1*vsup
let latch_errors = length(off_rail)*mean(off_rail)
echo "latch_errors = $&latch_errors"
if latch_errors > 0
  echo "count: a latch has lost its weight"
  quit 1
end
.endc
.end
