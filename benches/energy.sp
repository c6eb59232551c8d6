abolut energy: one conversion of a sum of 16, supply charge by block
* ==============================================================================
* energy.sp
* Energy of one conversion, split by block
* ==============================================================================
.include circuits/cim_column.sp
.include circuits/wl_driver.sp
.include circuits/cdac.sp
.include circuits/sum_line.sp
.include circuits/strongarm.sp

* ------------------------------------------------------------------------------
* Supplies, one sense source a block group
* ------------------------------------------------------------------------------
VDDA  vdda  0 {vdd}
VBNCH vbnch 0 {vdd}
VCELL vdda vcell 0
VDRV  vdda vdrv  0
VDACS vdda vdac  0
VRSW  vdda vrsw  0
VCMP  vdda vcmp  0
VREF  vrst_src 0 0.40
RRST  vrst_src vrst 1k

* ------------------------------------------------------------------------------
* Controller nets through kit buffers
* ------------------------------------------------------------------------------
* The SAR sequence of a sum of 16 with S at 5 ns: the trial of 16 is kept and
* the trials of 8, 4, 2 and 1 are returned. CMPCLK rises half a cycle after
* each trial is set. S+6 at 35 ns returns every plate, S+6.5 closes the reset.
VRSTL  rstl_in   0 PWL(0 {vdd}  5n {vdd}  5.05n 0  37.5n 0  37.55n {vdd})
VEVAL  eval_in   0 PWL(0 0  10n 0  10.05n {vdd}  35n {vdd}  35.05n 0)
VDAC4  dac4_in   0 PWL(0 {vdd}  10n {vdd}  10.05n 0  35n 0  35.05n {vdd})
VDAC3  dac3_in   0 PWL(0 {vdd}  15n {vdd}  15.05n 0  20n 0  20.05n {vdd})
VDAC2  dac2_in   0 PWL(0 {vdd}  20n {vdd}  20.05n 0  25n 0  25.05n {vdd})
VDAC1  dac1_in   0 PWL(0 {vdd}  25n {vdd}  25.05n 0  30n 0  30.05n {vdd})
VDAC0  dac0_in   0 PWL(0 {vdd}  30n {vdd}  30.05n 0  35n 0  35.05n {vdd})
VCLK   cmpclk_in 0 PWL(0 0  12.5n 0  12.55n {vdd}  15n {vdd}  15.05n 0
+ 17.5n 0  17.55n {vdd}  20n {vdd}  20.05n 0  22.5n 0  22.55n {vdd}  25n {vdd}  25.05n 0
+ 27.5n 0  27.55n {vdd}  30n {vdd}  30.05n 0  32.5n 0  32.55n {vdd}  35n {vdd}  35.05n 0)
XBRSTL rstl   rstl_in   vbnch 0 sg13g2_buf_1
XBEVAL eval   eval_in   vbnch 0 sg13g2_buf_1
XBHALF half   eval_in   vbnch 0 sg13g2_buf_1
XBDAC4 dac4   dac4_in   vbnch 0 sg13g2_buf_1
XBDAC3 dac3   dac3_in   vbnch 0 sg13g2_buf_1
XBDAC2 dac2   dac2_in   vbnch 0 sg13g2_buf_1
XBDAC1 dac1   dac1_in   vbnch 0 sg13g2_buf_1
XBDAC0 dac0   dac0_in   vbnch 0 sg13g2_buf_1
XBCLK  cmpclk cmpclk_in vbnch 0 sg13g2_buf_1
XBHI   hi     vbnch     vbnch 0 sg13g2_buf_1
XBLO   lo     0         vbnch 0 sg13g2_buf_1
XBACT  act    vbnch     vbnch 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Column, every weight one and every row active
* ------------------------------------------------------------------------------
xarray lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo hi hi
+ actl0 actl1 actl2 actl3 actl4 actl5 actl6 actl7 actl8 actl9 actl10 actl11 actl12 actl13
+ actl14 actl15 db0 db1 db2 db3 db4 dbh hmid hmidr rpc rpd sl ref vcell 0 cim_column

* ------------------------------------------------------------------------------
* Periphery as in abolut_periphery, each group on its own supply
* ------------------------------------------------------------------------------
xdrv0  act eval lo actl0  vdrv 0 wl_driver
xdrv1  act eval lo actl1  vdrv 0 wl_driver
xdrv2  act eval lo actl2  vdrv 0 wl_driver
xdrv3  act eval lo actl3  vdrv 0 wl_driver
xdrv4  act eval lo actl4  vdrv 0 wl_driver
xdrv5  act eval lo actl5  vdrv 0 wl_driver
xdrv6  act eval lo actl6  vdrv 0 wl_driver
xdrv7  act eval lo actl7  vdrv 0 wl_driver
xdrv8  act eval lo actl8  vdrv 0 wl_driver
xdrv9  act eval lo actl9  vdrv 0 wl_driver
xdrv10 act eval lo actl10 vdrv 0 wl_driver
xdrv11 act eval lo actl11 vdrv 0 wl_driver
xdrv12 act eval lo actl12 vdrv 0 wl_driver
xdrv13 act eval lo actl13 vdrv 0 wl_driver
xdrv14 act eval lo actl14 vdrv 0 wl_driver
xdrv15 act eval lo actl15 vdrv 0 wl_driver
xdac   dac0 dac1 dac2 dac3 dac4 half db0 db1 db2 db3 db4 dbh rpc rpd lo vdac 0 cdac
xsum   rstl vrst sl ref hmid hmidr vrsw 0 sum_line
xcmp   sl ref cmpclk cmpout vcmp 0 strongarm
XBOUT  cmpout_load cmpout vbnch 0 sg13g2_buf_1
Csl    sl   0   6f
Cref   ref  0   6f
Cslref sl   ref 2f
Cvrst  vrst 0   5f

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
save v(vdda) v(cmpout) i(vcell) i(vdrv) i(vdacs) i(vrsw) i(vcmp)
+ v(xarray.xrow0.q) v(xarray.xrow1.q) v(xarray.xrow2.q) v(xarray.xrow3.q)
+ v(xarray.xrow4.q) v(xarray.xrow5.q) v(xarray.xrow6.q) v(xarray.xrow7.q)
+ v(xarray.xrow8.q) v(xarray.xrow9.q) v(xarray.xrow10.q) v(xarray.xrow11.q)
+ v(xarray.xrow12.q) v(xarray.xrow13.q) v(xarray.xrow14.q) v(xarray.xrow15.q)
tran 20p 42n 0 20p
let vsup = v(vdda)[0]

* ------------------------------------------------------------------------------
* Energy from S to S+7, each source's charge times the supply
* ------------------------------------------------------------------------------
meas tran q_cell integ i(vcell) from=5n to=40n
meas tran q_drv  integ i(vdrv)  from=5n to=40n
meas tran q_dac  integ i(vdacs) from=5n to=40n
meas tran q_rsw  integ i(vrsw)  from=5n to=40n
meas tran q_cmp  integ i(vcmp)  from=5n to=40n
let cells_pj      = q_cell*vsup*1e12
let drivers_pj    = q_drv*vsup*1e12
let dac_pj        = q_dac*vsup*1e12
let reset_pj      = q_rsw*vsup*1e12
let comparator_pj = q_cmp*vsup*1e12
let total_pj      = cells_pj + drivers_pj + dac_pj + reset_pj + comparator_pj
echo "cells_pj = $&cells_pj"
echo "drivers_pj = $&drivers_pj"
echo "dac_pj = $&dac_pj"
echo "reset_pj = $&reset_pj"
echo "comparator_pj = $&comparator_pj"
echo "total_pj = $&total_pj"

* the sequence must have read 16: the first decision high, the last four low
meas tran out_16 find v(cmpout) at=14.9n
meas tran out_1  find v(cmpout) at=34.9n
if out_16 < 0.9*vsup or out_1 > 0.1*vsup
  echo "energy: the comparator did not read the sequence of a sum of 16"
  quit 1
end

* latch check, every row within 10% of VDDA of its weight's rail
meas tran q0  find v(xarray.xrow0.q)  at=41n
meas tran q1  find v(xarray.xrow1.q)  at=41n
meas tran q2  find v(xarray.xrow2.q)  at=41n
meas tran q3  find v(xarray.xrow3.q)  at=41n
meas tran q4  find v(xarray.xrow4.q)  at=41n
meas tran q5  find v(xarray.xrow5.q)  at=41n
meas tran q6  find v(xarray.xrow6.q)  at=41n
meas tran q7  find v(xarray.xrow7.q)  at=41n
meas tran q8  find v(xarray.xrow8.q)  at=41n
meas tran q9  find v(xarray.xrow9.q)  at=41n
meas tran q10 find v(xarray.xrow10.q) at=41n
meas tran q11 find v(xarray.xrow11.q) at=41n
meas tran q12 find v(xarray.xrow12.q) at=41n
meas tran q13 find v(xarray.xrow13.q) at=41n
meas tran q14 find v(xarray.xrow14.q) at=41n
meas tran q15 find v(xarray.xrow15.q) at=41n
compose latches values q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
let low = vecmin(latches)
let latch_errors = 0
if low < 0.9*vsup
  let latch_errors = 1
end
echo "latch_errors = $&latch_errors"
if latch_errors > 0
  echo "energy: a latch left its rail"
  quit 1
end
.endc
.end
