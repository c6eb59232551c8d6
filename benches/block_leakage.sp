* block_leakage: power-down current of each block on VDDA
* ==============================================================================
* block_leakage.sp
* Power-down leakage of each analog block
* ==============================================================================
.include circuits/cim_column.sp

* supplies, one sense source per block
VDDA   vdda   0 {vdd}
VBNCH  vbnch  0 {vdd}
VCELLS vdda vcells 0
VDRV   vdda vdrv   0
VDACS  vdda vdacs  0
VSUM   vdda vsum   0
VCMP   vdda vcmp   0
VREF   vrst_src 0 0.40
RRST   vrst_src vrst 1k

* power-down levels through kit buffers: PDA and RSTL high, the rest low
XBHI   hi  vbnch vbnch 0 sg13g2_buf_1
XBLO   lo  0     vbnch 0 sg13g2_buf_1
XBHIA  hia vbnch vbnch 0 sg13g2_buf_1

* cells: a pattern of ones and zeros, BL and BLB high, WWL low
xarray lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo hia hia
+ actl0 actl1 actl2 actl3 actl4 actl5 actl6 actl7 actl8 actl9 actl10 actl11 actl12 actl13 actl14 actl15
+ db0 db1 db2 db3 db4 dbh hmid hmidr rpc rpd sl ref vcells 0 cim_column

* wordline drivers, ACTQ left as the last conversion had it
xdrv0   hi lo hi actl0 vdrv 0 wl_driver
xdrv1   lo lo hi actl1 vdrv 0 wl_driver
xdrv2   lo lo hi actl2 vdrv 0 wl_driver
xdrv3   hi lo hi actl3 vdrv 0 wl_driver
xdrv4   lo lo hi actl4 vdrv 0 wl_driver
xdrv5   lo lo hi actl5 vdrv 0 wl_driver
xdrv6   hi lo hi actl6 vdrv 0 wl_driver
xdrv7   lo lo hi actl7 vdrv 0 wl_driver
xdrv8   lo lo hi actl8 vdrv 0 wl_driver
xdrv9   hi lo hi actl9 vdrv 0 wl_driver
xdrv10  lo lo hi actl10 vdrv 0 wl_driver
xdrv11  lo lo hi actl11 vdrv 0 wl_driver
xdrv12  hi lo hi actl12 vdrv 0 wl_driver
xdrv13  lo lo hi actl13 vdrv 0 wl_driver
xdrv14  lo lo hi actl14 vdrv 0 wl_driver
xdrv15  hi lo hi actl15 vdrv 0 wl_driver

* DAC plates at VDDA
xdac   hi hi hi hi hi lo db0 db1 db2 db3 db4 dbh rpc rpd hi vdacs 0 cdac

* reset switches closed
xsum   hi vrst sl ref hmid hmidr vsum 0 sum_line

* comparator with CMPCLK low
xcmp   sl ref lo cmpout vcmp 0 strongarm
XBOUT  cmpout_load cmpout vbnch 0 sg13g2_buf_1

.ic v(xarray.xrow0.q)={vdd} v(xarray.xrow0.qb)=0
.ic v(xarray.xrow1.q)=0 v(xarray.xrow1.qb)={vdd}
.ic v(xarray.xrow2.q)={vdd} v(xarray.xrow2.qb)=0
.ic v(xarray.xrow3.q)=0 v(xarray.xrow3.qb)={vdd}
.ic v(xarray.xrow4.q)={vdd} v(xarray.xrow4.qb)=0
.ic v(xarray.xrow5.q)=0 v(xarray.xrow5.qb)={vdd}
.ic v(xarray.xrow6.q)={vdd} v(xarray.xrow6.qb)=0
.ic v(xarray.xrow7.q)=0 v(xarray.xrow7.qb)={vdd}
.ic v(xarray.xrow8.q)={vdd} v(xarray.xrow8.qb)=0
.ic v(xarray.xrow9.q)=0 v(xarray.xrow9.qb)={vdd}
.ic v(xarray.xrow10.q)={vdd} v(xarray.xrow10.qb)=0
.ic v(xarray.xrow11.q)=0 v(xarray.xrow11.qb)={vdd}
.ic v(xarray.xrow12.q)={vdd} v(xarray.xrow12.qb)=0
.ic v(xarray.xrow13.q)=0 v(xarray.xrow13.qb)={vdd}
.ic v(xarray.xrow14.q)={vdd} v(xarray.xrow14.qb)=0
.ic v(xarray.xrow15.q)=0 v(xarray.xrow15.qb)={vdd}

* The operating point holds only the latches; every other node, the gated
* rails among them, starts from its settled power-down value.
.control
set num_threads=1
save i(VCELLS) i(VDRV) i(VDACS) i(VSUM) i(VCMP) v(vdda)
+ v(xarray.xrow0.q) v(xarray.xrow1.q) v(xarray.xrow2.q) v(xarray.xrow3.q)
+ v(xarray.xrow4.q) v(xarray.xrow5.q) v(xarray.xrow6.q) v(xarray.xrow7.q)
+ v(xarray.xrow8.q) v(xarray.xrow9.q) v(xarray.xrow10.q) v(xarray.xrow11.q)
+ v(xarray.xrow12.q) v(xarray.xrow13.q) v(xarray.xrow14.q) v(xarray.xrow15.q)
tran 1n 300n 0 1n
let vsup = v(vdda)[0]

* two windows; the second must agree with the first
meas tran cells_a avg i(VCELLS) from=100n to=200n
meas tran cells_b avg i(VCELLS) from=200n to=300n
meas tran drv_a   avg i(VDRV)   from=100n to=200n
meas tran drv_b   avg i(VDRV)   from=200n to=300n
meas tran dac_a   avg i(VDACS)  from=100n to=200n
meas tran dac_b   avg i(VDACS)  from=200n to=300n
meas tran sum_a   avg i(VSUM)   from=100n to=200n
meas tran sum_b   avg i(VSUM)   from=200n to=300n
meas tran cmp_a   avg i(VCMP)   from=100n to=200n
meas tran cmp_b   avg i(VCMP)   from=200n to=300n
let cells_na = cells_b*1e9
let driver_na = drv_b*1e9
let dac_na = dac_b*1e9
let switch_na = sum_b*1e9
let comparator_na = cmp_b*1e9
let converter_na = dac_na + switch_na + comparator_na
let total_na = cells_na + driver_na + converter_na
let drift_pct = 100*abs((cells_b + drv_b + dac_b + sum_b + cmp_b)/(cells_a + drv_a + dac_a + sum_a + cmp_a) - 1)
echo "cells_na = $&cells_na"
echo "driver_na = $&driver_na"
echo "dac_na = $&dac_na"
echo "switch_na = $&switch_na"
echo "comparator_na = $&comparator_na"
echo "converter_na = $&converter_na"
echo "total_na = $&total_na"
echo "drift_pct = $&drift_pct"

* latch check, every row within 10% of VDDA of its weight's rail
meas tran q0  find v(xarray.xrow0.q)  at=299n
meas tran q1  find v(xarray.xrow1.q)  at=299n
meas tran q2  find v(xarray.xrow2.q)  at=299n
meas tran q3  find v(xarray.xrow3.q)  at=299n
meas tran q4  find v(xarray.xrow4.q)  at=299n
meas tran q5  find v(xarray.xrow5.q)  at=299n
meas tran q6  find v(xarray.xrow6.q)  at=299n
meas tran q7  find v(xarray.xrow7.q)  at=299n
meas tran q8  find v(xarray.xrow8.q)  at=299n
meas tran q9  find v(xarray.xrow9.q)  at=299n
meas tran q10 find v(xarray.xrow10.q) at=299n
meas tran q11 find v(xarray.xrow11.q) at=299n
meas tran q12 find v(xarray.xrow12.q) at=299n
meas tran q13 find v(xarray.xrow13.q) at=299n
meas tran q14 find v(xarray.xrow14.q) at=299n
meas tran q15 find v(xarray.xrow15.q) at=299n
compose weight values 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0
compose level values q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
let off_rail = abs(level - weight*vsup) gt 0.1*vsup
let latch_errors = length(off_rail)*mean(off_rail)
echo "latch_errors = $&latch_errors"
if latch_errors > 0
  echo "block_leakage: a latch has lost its weight"
  quit 1
end
.endc
.end
