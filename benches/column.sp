* column: centring of every sum on the drawn column, SL against REF
* ==============================================================================
* column.sp
* Centring of each sum against REF on the drawn column
* ==============================================================================
.include circuits/cim_column.sp
.include circuits/wl_driver.sp
.include circuits/cdac.sp
.include circuits/sum_line.sp
.include circuits/strongarm.sp

* ------------------------------------------------------------------------------
* Supplies and controller nets
* ------------------------------------------------------------------------------
* RSTL opens at 5 ns. EVAL and HALF rise and the DAC takes code N at 10 ns; the
* settling window ends at 12.45 ns, where CMPCLK would rise. DAC0 then moves one
* unit at 13 ns, towards VDDA when bit 0 of N is set and away from it otherwise,
* and the step read at 15.45 ns is the count of this run. The post script
* turns the two readings of each sum into its distance from half a count.
.param sum = 16
.param bit0 = {floor(sum/1)  - 2*floor(sum/2)}
.param bit1 = {floor(sum/2)  - 2*floor(sum/4)}
.param bit2 = {floor(sum/4)  - 2*floor(sum/8)}
.param bit3 = {floor(sum/8)  - 2*floor(sum/16)}
.param bit4 = {floor(sum/16) - 2*floor(sum/32)}
VDDA  vdda  0 {vdd}
VBNCH vbnch 0 {vdd}
VREF  vrst_src 0 0.40
RRST  vrst_src vrst 1k
VRSTL  rstl_in  0 PWL(0 {vdd}  5n {vdd}  5.05n 0)
VEVAL  eval_in  0 PWL(0 0  10n 0  10.05n {vdd})
VDAC0  dac0_in  0 PWL(0 {vdd}  10n {vdd}  10.05n {vdd*(1-bit0)}  13n {vdd*(1-bit0)}  13.05n {vdd*bit0})
VDAC1  dac1_in  0 PWL(0 {vdd}  10n {vdd}  10.05n {vdd*(1-bit1)})
VDAC2  dac2_in  0 PWL(0 {vdd}  10n {vdd}  10.05n {vdd*(1-bit2)})
VDAC3  dac3_in  0 PWL(0 {vdd}  10n {vdd}  10.05n {vdd*(1-bit3)})
VDAC4  dac4_in  0 PWL(0 {vdd}  10n {vdd}  10.05n {vdd*(1-bit4)})
VACT0   actq0_in 0 {vdd*(sum > 0)}
VACT1   actq1_in 0 {vdd*(sum > 1)}
VACT2   actq2_in 0 {vdd*(sum > 2)}
VACT3   actq3_in 0 {vdd*(sum > 3)}
VACT4   actq4_in 0 {vdd*(sum > 4)}
VACT5   actq5_in 0 {vdd*(sum > 5)}
VACT6   actq6_in 0 {vdd*(sum > 6)}
VACT7   actq7_in 0 {vdd*(sum > 7)}
VACT8   actq8_in 0 {vdd*(sum > 8)}
VACT9   actq9_in 0 {vdd*(sum > 9)}
VACT10  actq10_in 0 {vdd*(sum > 10)}
VACT11  actq11_in 0 {vdd*(sum > 11)}
VACT12  actq12_in 0 {vdd*(sum > 12)}
VACT13  actq13_in 0 {vdd*(sum > 13)}
VACT14  actq14_in 0 {vdd*(sum > 14)}
VACT15  actq15_in 0 {vdd*(sum > 15)}
XBRSTL rstl  rstl_in  vbnch 0 sg13g2_buf_1
XBEVAL eval  eval_in  vbnch 0 sg13g2_buf_1
XBHALF half  eval_in  vbnch 0 sg13g2_buf_1
XBDAC0 dac0  dac0_in vbnch 0 sg13g2_buf_1
XBDAC1 dac1  dac1_in vbnch 0 sg13g2_buf_1
XBDAC2 dac2  dac2_in vbnch 0 sg13g2_buf_1
XBDAC3 dac3  dac3_in vbnch 0 sg13g2_buf_1
XBDAC4 dac4  dac4_in vbnch 0 sg13g2_buf_1
XBACT0   actq0 actq0_in vbnch 0 sg13g2_buf_1
XBACT1   actq1 actq1_in vbnch 0 sg13g2_buf_1
XBACT2   actq2 actq2_in vbnch 0 sg13g2_buf_1
XBACT3   actq3 actq3_in vbnch 0 sg13g2_buf_1
XBACT4   actq4 actq4_in vbnch 0 sg13g2_buf_1
XBACT5   actq5 actq5_in vbnch 0 sg13g2_buf_1
XBACT6   actq6 actq6_in vbnch 0 sg13g2_buf_1
XBACT7   actq7 actq7_in vbnch 0 sg13g2_buf_1
XBACT8   actq8 actq8_in vbnch 0 sg13g2_buf_1
XBACT9   actq9 actq9_in vbnch 0 sg13g2_buf_1
XBACT10  actq10 actq10_in vbnch 0 sg13g2_buf_1
XBACT11  actq11 actq11_in vbnch 0 sg13g2_buf_1
XBACT12  actq12 actq12_in vbnch 0 sg13g2_buf_1
XBACT13  actq13 actq13_in vbnch 0 sg13g2_buf_1
XBACT14  actq14 actq14_in vbnch 0 sg13g2_buf_1
XBACT15  actq15 actq15_in vbnch 0 sg13g2_buf_1
XBHI   hi    vbnch    vbnch 0 sg13g2_buf_1
XBLO   lo    0        vbnch 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Column and its blocks
* ------------------------------------------------------------------------------
* The column sits at the deck's own level, so that its latch probes reach the
* extracted netlist. Every row holds a one; rows 0 to N-1 are active. The
* comparator loads SL and REF with CMPCLK low.
xcol lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo hi hi
+ actl0 actl1 actl2 actl3 actl4 actl5 actl6 actl7 actl8 actl9 actl10 actl11 actl12 actl13 actl14 actl15
+ db0 db1 db2 db3 db4 dbh hmid hmidr rpc rpd sl ref vdda 0 cim_column
xdrv0   actq0 eval lo actl0 vdda 0 wl_driver
xdrv1   actq1 eval lo actl1 vdda 0 wl_driver
xdrv2   actq2 eval lo actl2 vdda 0 wl_driver
xdrv3   actq3 eval lo actl3 vdda 0 wl_driver
xdrv4   actq4 eval lo actl4 vdda 0 wl_driver
xdrv5   actq5 eval lo actl5 vdda 0 wl_driver
xdrv6   actq6 eval lo actl6 vdda 0 wl_driver
xdrv7   actq7 eval lo actl7 vdda 0 wl_driver
xdrv8   actq8 eval lo actl8 vdda 0 wl_driver
xdrv9   actq9 eval lo actl9 vdda 0 wl_driver
xdrv10  actq10 eval lo actl10 vdda 0 wl_driver
xdrv11  actq11 eval lo actl11 vdda 0 wl_driver
xdrv12  actq12 eval lo actl12 vdda 0 wl_driver
xdrv13  actq13 eval lo actl13 vdda 0 wl_driver
xdrv14  actq14 eval lo actl14 vdda 0 wl_driver
xdrv15  actq15 eval lo actl15 vdda 0 wl_driver
xdac   dac0 dac1 dac2 dac3 dac4 half db0 db1 db2 db3 db4 dbh rpc rpd lo vdda 0 cdac
xsum   rstl vrst sl ref hmid hmidr vdda 0 sum_line
xcmp   sl ref lo cmpout vdda 0 strongarm
XBOUT  cmpout_load cmpout vbnch 0 sg13g2_buf_1

.ic v(xcol.xrow0.q)={vdd} v(xcol.xrow0.qb)=0
.ic v(xcol.xrow1.q)={vdd} v(xcol.xrow1.qb)=0
.ic v(xcol.xrow2.q)={vdd} v(xcol.xrow2.qb)=0
.ic v(xcol.xrow3.q)={vdd} v(xcol.xrow3.qb)=0
.ic v(xcol.xrow4.q)={vdd} v(xcol.xrow4.qb)=0
.ic v(xcol.xrow5.q)={vdd} v(xcol.xrow5.qb)=0
.ic v(xcol.xrow6.q)={vdd} v(xcol.xrow6.qb)=0
.ic v(xcol.xrow7.q)={vdd} v(xcol.xrow7.qb)=0
.ic v(xcol.xrow8.q)={vdd} v(xcol.xrow8.qb)=0
.ic v(xcol.xrow9.q)={vdd} v(xcol.xrow9.qb)=0
.ic v(xcol.xrow10.q)={vdd} v(xcol.xrow10.qb)=0
.ic v(xcol.xrow11.q)={vdd} v(xcol.xrow11.qb)=0
.ic v(xcol.xrow12.q)={vdd} v(xcol.xrow12.qb)=0
.ic v(xcol.xrow13.q)={vdd} v(xcol.xrow13.qb)=0
.ic v(xcol.xrow14.q)={vdd} v(xcol.xrow14.qb)=0
.ic v(xcol.xrow15.q)={vdd} v(xcol.xrow15.qb)=0

.control
set num_threads=1
save v(vdda) v(sl) v(ref) v(xcol.xrow0.q) v(xcol.xrow1.q) v(xcol.xrow2.q) v(xcol.xrow3.q) v(xcol.xrow4.q) v(xcol.xrow5.q)
+ v(xcol.xrow6.q) v(xcol.xrow7.q) v(xcol.xrow8.q) v(xcol.xrow9.q) v(xcol.xrow10.q) v(xcol.xrow11.q) v(xcol.xrow12.q) v(xcol.xrow13.q) v(xcol.xrow14.q) v(xcol.xrow15.q)

* ------------------------------------------------------------------------------
* Sums 0 to 16
* ------------------------------------------------------------------------------
let latch_errors = 0
let index = 0
while index <= 16
  alterparam sum = $&index
  reset
  tran 10p 16n 0 20p
  let vsup = v(vdda)[0]
  let diff = v(sl) - v(ref)
  meas tran window find diff at=12.45n
  meas tran stepped find diff at=15.45n
  echo "column: sum $&index window $&window stepped $&stepped"

  * latch check at the end of the run
  let last = length(v(vdda)) - 1
  let latch_errors = latch_errors + (abs(v(xcol.xrow0.q)[last] - vsup) gt 0.1*vsup)
  let latch_errors = latch_errors + (abs(v(xcol.xrow1.q)[last] - vsup) gt 0.1*vsup)
  let latch_errors = latch_errors + (abs(v(xcol.xrow2.q)[last] - vsup) gt 0.1*vsup)
  let latch_errors = latch_errors + (abs(v(xcol.xrow3.q)[last] - vsup) gt 0.1*vsup)
  let latch_errors = latch_errors + (abs(v(xcol.xrow4.q)[last] - vsup) gt 0.1*vsup)
  let latch_errors = latch_errors + (abs(v(xcol.xrow5.q)[last] - vsup) gt 0.1*vsup)
  let latch_errors = latch_errors + (abs(v(xcol.xrow6.q)[last] - vsup) gt 0.1*vsup)
  let latch_errors = latch_errors + (abs(v(xcol.xrow7.q)[last] - vsup) gt 0.1*vsup)
  let latch_errors = latch_errors + (abs(v(xcol.xrow8.q)[last] - vsup) gt 0.1*vsup)
  let latch_errors = latch_errors + (abs(v(xcol.xrow9.q)[last] - vsup) gt 0.1*vsup)
  let latch_errors = latch_errors + (abs(v(xcol.xrow10.q)[last] - vsup) gt 0.1*vsup)
  let latch_errors = latch_errors + (abs(v(xcol.xrow11.q)[last] - vsup) gt 0.1*vsup)
  let latch_errors = latch_errors + (abs(v(xcol.xrow12.q)[last] - vsup) gt 0.1*vsup)
  let latch_errors = latch_errors + (abs(v(xcol.xrow13.q)[last] - vsup) gt 0.1*vsup)
  let latch_errors = latch_errors + (abs(v(xcol.xrow14.q)[last] - vsup) gt 0.1*vsup)
  let latch_errors = latch_errors + (abs(v(xcol.xrow15.q)[last] - vsup) gt 0.1*vsup)
  destroy all
  let index = index + 1
end
if latch_errors > 0
  echo "column: $&latch_errors latch nodes off their rail"
  quit 1
end
.endc
.end
