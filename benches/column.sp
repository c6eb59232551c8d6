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
* RSTL opens at 1 ns. EVAL and HALF rise and the DAC takes code N at 6 ns; the
* settling window ends at 8.45 ns, where CMPCLK would rise. DAC0 then moves one
* unit at 9 ns, towards VDDA when bit 0 of N is set and away from it otherwise,
* and the step read at 11.45 ns is the count of this run. The post script
* turns the two readings of each sum into its distance from half a count. The
* operating point is the reset state, so nothing moves before RSTL opens.
* The loop below sets ACTQ and the DAC code of each sum in place, so that the
* deck is loaded only once. The levels written here are those of sum 0.
VDDA  vdda  0 {vdd}
VBNCH vbnch 0 {vdd}
VREF  vrst_src 0 0.40
RRST  vrst_src vrst 1k
VRSTL  rstl_in  0 PWL(0 {vdd}  1n {vdd}  1.05n 0)
VEVAL  eval_in  0 PWL(0 0  6n 0  6.05n {vdd})
VDAC0  dac0_in  0 PWL(0 {vdd}  6n {vdd}  6.05n {vdd}  9n {vdd}  9.05n 0)
VDAC1  dac1_in  0 PWL(0 {vdd}  6n {vdd}  6.05n {vdd})
VDAC2  dac2_in  0 PWL(0 {vdd}  6n {vdd}  6.05n {vdd})
VDAC3  dac3_in  0 PWL(0 {vdd}  6n {vdd}  6.05n {vdd})
VDAC4  dac4_in  0 PWL(0 {vdd}  6n {vdd}  6.05n {vdd})
VACT0   actq0_in 0 0
VACT1   actq1_in 0 0
VACT2   actq2_in 0 0
VACT3   actq3_in 0 0
VACT4   actq4_in 0 0
VACT5   actq5_in 0 0
VACT6   actq6_in 0 0
VACT7   actq7_in 0 0
VACT8   actq8_in 0 0
VACT9   actq9_in 0 0
VACT10  actq10_in 0 0
VACT11  actq11_in 0 0
VACT12  actq12_in 0 0
VACT13  actq13_in 0 0
VACT14  actq14_in 0 0
VACT15  actq15_in 0 0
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
let vsup = @vdda[dc]
let latch_errors = 0
let index = 0
while index <= 16
  * rows 0 to N-1 active, DAC code N, DAC0 stepped towards bit 0 of N
  let levels = vsup*(vector(16) lt index)
  alter vact0 dc = levels[0]
  alter vact1 dc = levels[1]
  alter vact2 dc = levels[2]
  alter vact3 dc = levels[3]
  alter vact4 dc = levels[4]
  alter vact5 dc = levels[5]
  alter vact6 dc = levels[6]
  alter vact7 dc = levels[7]
  alter vact8 dc = levels[8]
  alter vact9 dc = levels[9]
  alter vact10 dc = levels[10]
  alter vact11 dc = levels[11]
  alter vact12 dc = levels[12]
  alter vact13 dc = levels[13]
  alter vact14 dc = levels[14]
  alter vact15 dc = levels[15]
  let bits = floor(index/2^vector(5)) - 2*floor(index/2^(vector(5) + 1))
  let codes = vsup*(1 - bits)
  let step_level = vsup*bits[0]
  let code = codes[0]
  alter @vdac0[pwl] = [ 0 $&vsup  6n $&vsup  6.05n $&code  9n $&code  9.05n $&step_level ]
  let code = codes[1]
  alter @vdac1[pwl] = [ 0 $&vsup  6n $&vsup  6.05n $&code ]
  let code = codes[2]
  alter @vdac2[pwl] = [ 0 $&vsup  6n $&vsup  6.05n $&code ]
  let code = codes[3]
  alter @vdac3[pwl] = [ 0 $&vsup  6n $&vsup  6.05n $&code ]
  let code = codes[4]
  alter @vdac4[pwl] = [ 0 $&vsup  6n $&vsup  6.05n $&code ]

  * CMPCLK stays low and no latch decides, so the largest step can be 50 ps.
  * At 25 ps no residue moves by 0.0002 count.
  tran 10p 12n 0 50p
  let diff = v(sl) - v(ref)
  meas tran window find diff at=8.45n
  meas tran stepped find diff at=11.45n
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
