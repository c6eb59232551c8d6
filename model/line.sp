* model_line: pedestal and plate steps on the sum line, for the column model
* ==============================================================================
* line.sp
* Pedestal and plate steps of the sum line
* ==============================================================================
* The model bench runs this deck in its run folder, beside the corner's header,
* the cells that signoff supplies (cim_column extracted), the periphery and
* the kit's standard cells.
.include header.spice
.include cells.spice
.include abolut.sp
.include sg13g2_stdcell.spice

* supplies
VDDA  vdda  0 {vdd}
VBNCH vbnch 0 {vdd}
VREF  vrst_src 0 0.40
RRST  vrst_src vrst 1k

* ------------------------------------------------------------------------------
* Controller nets through kit buffers
* ------------------------------------------------------------------------------
* Each step has a 5 ns window and is read 2.45 ns after its edge, as the MAC
* phase is read after EVAL and DAC4. At low SL the comparator's input pair
* keeps moving SL for nanoseconds, so a later reading would not match.
*   5 ns       RSTL opens                    pedestal
*   10 ns      EVAL rises, row 0 active      cell step at VRST
*   15 ns      HALF rises                    half unit
*   20-55 ns   DAC0, DAC1, DAC2 and DAC4     each group from VRST + 1.5 counts
*              fall and return
*   60 ns      DAC3 falls and stays down
*   65 ns      row 2 active                  cell step 6.5 counts below VRST
* CMPCLK stays low, so the comparator sits in reset as in the MAC phase.
VRSTL  rstl_in  0 PWL(0 {vdd}  5n {vdd}  5.05n 0)
VEVAL  eval_in  0 PWL(0 0  10n 0  10.05n {vdd})
VHALF  half_in  0 PWL(0 0  15n 0  15.05n {vdd})
VDAC0  dac0_in  0 PWL(0 {vdd}  20n {vdd}  20.05n 0  25n 0  25.05n {vdd})
VDAC1  dac1_in  0 PWL(0 {vdd}  30n {vdd}  30.05n 0  35n 0  35.05n {vdd})
VDAC2  dac2_in  0 PWL(0 {vdd}  40n {vdd}  40.05n 0  45n 0  45.05n {vdd})
VDAC4  dac4_in  0 PWL(0 {vdd}  50n {vdd}  50.05n 0  55n 0  55.05n {vdd})
VDAC3  dac3_in  0 PWL(0 {vdd}  60n {vdd}  60.05n 0)
VACT2  actq2_in 0 PWL(0 0  65n 0  65.05n {vdd})
XBRSTL rstl  rstl_in  vbnch 0 sg13g2_buf_1
XBEVAL eval  eval_in  vbnch 0 sg13g2_buf_1
XBHALF half  half_in  vbnch 0 sg13g2_buf_1
XBDAC0 dac0  dac0_in  vbnch 0 sg13g2_buf_1
XBDAC1 dac1  dac1_in  vbnch 0 sg13g2_buf_1
XBDAC2 dac2  dac2_in  vbnch 0 sg13g2_buf_1
XBDAC3 dac3  dac3_in  vbnch 0 sg13g2_buf_1
XBDAC4 dac4  dac4_in  vbnch 0 sg13g2_buf_1
XBACT2 actq2 actq2_in vbnch 0 sg13g2_buf_1
XBHI   hi    vbnch    vbnch 0 sg13g2_buf_1
XBLO   lo    0        vbnch 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Column
* ------------------------------------------------------------------------------
* Rows 0 and 2 hold a one, every other row a zero.
xarray lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo hi hi
+ actl0 actl1 actl2 actl3 actl4 actl5 actl6 actl7 actl8 actl9 actl10 actl11 actl12 actl13
+ actl14 actl15 db0 db1 db2 db3 db4 dbh hmid hmidr rpc rpd sl ref vdda 0 cim_column
xperiphery vdda 0 vrst hi lo actq2 lo lo lo lo lo lo lo lo lo lo lo lo lo
+ eval half dac0 dac1 dac2 dac3 dac4 rstl lo lo cmpout
+ actl0 actl1 actl2 actl3 actl4 actl5 actl6 actl7 actl8 actl9 actl10 actl11 actl12 actl13
+ actl14 actl15 db0 db1 db2 db3 db4 dbh hmid hmidr rpc rpd sl ref abolut_periphery
XBOUT cmpout_load cmpout vbnch 0 sg13g2_buf_1

* The extracted column is flat, so its latch nodes are xrowN_q and xrowN_qb.
.ic v(xarray.xrow0_q)={vdd}  v(xarray.xrow0_qb)=0
.ic v(xarray.xrow1_q)=0      v(xarray.xrow1_qb)={vdd}
.ic v(xarray.xrow2_q)={vdd}  v(xarray.xrow2_qb)=0
.ic v(xarray.xrow3_q)=0      v(xarray.xrow3_qb)={vdd}
.ic v(xarray.xrow4_q)=0      v(xarray.xrow4_qb)={vdd}
.ic v(xarray.xrow5_q)=0      v(xarray.xrow5_qb)={vdd}
.ic v(xarray.xrow6_q)=0      v(xarray.xrow6_qb)={vdd}
.ic v(xarray.xrow7_q)=0      v(xarray.xrow7_qb)={vdd}
.ic v(xarray.xrow8_q)=0      v(xarray.xrow8_qb)={vdd}
.ic v(xarray.xrow9_q)=0      v(xarray.xrow9_qb)={vdd}
.ic v(xarray.xrow10_q)=0     v(xarray.xrow10_qb)={vdd}
.ic v(xarray.xrow11_q)=0     v(xarray.xrow11_qb)={vdd}
.ic v(xarray.xrow12_q)=0     v(xarray.xrow12_qb)={vdd}
.ic v(xarray.xrow13_q)=0     v(xarray.xrow13_qb)={vdd}
.ic v(xarray.xrow14_q)=0     v(xarray.xrow14_qb)={vdd}
.ic v(xarray.xrow15_q)=0     v(xarray.xrow15_qb)={vdd}

* Gear integration, because with the trapezoidal rule the line deck stopped
* at its last time point at ss, 0 C with a time step too small. The model
* bench's decks share it, so that the steps and the MAC phase are integrated
* alike.
.option method=gear

.control
set num_threads=1
save v(sl) v(ref) v(vdda) v(vrst_src) v(eval) v(half) v(dac0) v(dac1) v(dac2) v(dac3) v(dac4)
+ v(xarray.xrow0_q) v(xarray.xrow1_q) v(xarray.xrow2_q) v(xarray.xrow3_q)
+ v(xarray.xrow4_q) v(xarray.xrow5_q) v(xarray.xrow6_q) v(xarray.xrow7_q)
+ v(xarray.xrow8_q) v(xarray.xrow9_q) v(xarray.xrow10_q) v(xarray.xrow11_q)
+ v(xarray.xrow12_q) v(xarray.xrow13_q) v(xarray.xrow14_q) v(xarray.xrow15_q)
+ v(xarray.xrow0_qb) v(xarray.xrow1_qb) v(xarray.xrow2_qb) v(xarray.xrow3_qb)
+ v(xarray.xrow4_qb) v(xarray.xrow5_qb) v(xarray.xrow6_qb) v(xarray.xrow7_qb)
+ v(xarray.xrow8_qb) v(xarray.xrow9_qb) v(xarray.xrow10_qb) v(xarray.xrow11_qb)
+ v(xarray.xrow12_qb) v(xarray.xrow13_qb) v(xarray.xrow14_qb) v(xarray.xrow15_qb)
tran 20p 68.3n 0 20p
let vsup = v(vdda)[0]
echo "vdda_v = $&vsup"
let vrst_level = v(vrst_src)[0]
echo "vrst_v = $&vrst_level"

* ------------------------------------------------------------------------------
* Line levels
* ------------------------------------------------------------------------------
* One level at the end of each window. A level of -1 V marks a measure that
* failed, which the bench rejects.
let window = 0
while window < 13
  let at_time = 7.45n + window*5n
  let level = -1
  let replica = -1
  meas tran level find v(sl) at=$&at_time
  meas tran replica find v(ref) at=$&at_time
  echo "sl_$&window = $&level"
  echo "ref_$&window = $&replica"
  let window = window + 1
end

* ------------------------------------------------------------------------------
* Settling
* ------------------------------------------------------------------------------
* As the settle bench times the plates and the DAC: each source's pin at half
* the supply to the last time SL lies more than 1/128 count from its reading.
* The count is the cell step 6.5 counts below VRST. A time of -1 or less marks
* a measure that failed, which the bench rejects.
let half_supply = vsup/2
let count_low = -1
let count_high = -1
meas tran count_low find v(sl) at=62.45n
meas tran count_high find v(sl) at=67.45n
let band = (count_high - count_low)/128

* cell of row 0, EVAL rising at 10 ns
meas tran reading find v(sl) at=12.45n
let distance = abs(v(sl) - reading)
let t_pin = -1
let t_out = -1
meas tran t_pin when v(eval)=$&half_supply rise=1 from=10n to=12.45n
meas tran t_out when distance=$&band cross=last from=10n to=12.45n
let settle = (t_out - t_pin)*1e9
echo "settle_cell_ns = $&settle"

* half unit, HALF rising at 15 ns
meas tran reading find v(sl) at=17.45n
let distance = abs(v(sl) - reading)
let t_pin = -1
let t_out = -1
meas tran t_pin when v(half)=$&half_supply rise=1 from=15n to=17.45n
meas tran t_out when distance=$&band cross=last from=15n to=17.45n
let settle = (t_out - t_pin)*1e9
echo "settle_half_ns = $&settle"

* DAC groups falling: DAC0 at 20 ns, DAC1 at 30, DAC2 at 40, DAC4 at 50, DAC3 at 60
meas tran reading find v(sl) at=22.45n
let distance = abs(v(sl) - reading)
let t_pin = -1
let t_out = -1
meas tran t_pin when v(dac0)=$&half_supply fall=1 from=20n to=22.45n
meas tran t_out when distance=$&band cross=last from=20n to=22.45n
let settle = (t_out - t_pin)*1e9
echo "settle_dac0_ns = $&settle"

meas tran reading find v(sl) at=32.45n
let distance = abs(v(sl) - reading)
let t_pin = -1
let t_out = -1
meas tran t_pin when v(dac1)=$&half_supply fall=1 from=30n to=32.45n
meas tran t_out when distance=$&band cross=last from=30n to=32.45n
let settle = (t_out - t_pin)*1e9
echo "settle_dac1_ns = $&settle"

meas tran reading find v(sl) at=42.45n
let distance = abs(v(sl) - reading)
let t_pin = -1
let t_out = -1
meas tran t_pin when v(dac2)=$&half_supply fall=1 from=40n to=42.45n
meas tran t_out when distance=$&band cross=last from=40n to=42.45n
let settle = (t_out - t_pin)*1e9
echo "settle_dac2_ns = $&settle"

meas tran reading find v(sl) at=52.45n
let distance = abs(v(sl) - reading)
let t_pin = -1
let t_out = -1
meas tran t_pin when v(dac4)=$&half_supply fall=1 from=50n to=52.45n
meas tran t_out when distance=$&band cross=last from=50n to=52.45n
let settle = (t_out - t_pin)*1e9
echo "settle_dac4_ns = $&settle"

meas tran reading find v(sl) at=62.45n
let distance = abs(v(sl) - reading)
let t_pin = -1
let t_out = -1
meas tran t_pin when v(dac3)=$&half_supply fall=1 from=60n to=62.45n
meas tran t_out when distance=$&band cross=last from=60n to=62.45n
let settle = (t_out - t_pin)*1e9
echo "settle_dac3_ns = $&settle"

* ------------------------------------------------------------------------------
* Latch check
* ------------------------------------------------------------------------------
* Rows 0 and 2 hold a one, so their q sits at VDDA; q of every other row at VSS,
* and qb at the other rail.
meas tran q0  find v(xarray.xrow0_q)  at=68.2n
meas tran q1  find v(xarray.xrow1_q)  at=68.2n
meas tran q2  find v(xarray.xrow2_q)  at=68.2n
meas tran q3  find v(xarray.xrow3_q)  at=68.2n
meas tran q4  find v(xarray.xrow4_q)  at=68.2n
meas tran q5  find v(xarray.xrow5_q)  at=68.2n
meas tran q6  find v(xarray.xrow6_q)  at=68.2n
meas tran q7  find v(xarray.xrow7_q)  at=68.2n
meas tran q8  find v(xarray.xrow8_q)  at=68.2n
meas tran q9  find v(xarray.xrow9_q)  at=68.2n
meas tran q10 find v(xarray.xrow10_q) at=68.2n
meas tran q11 find v(xarray.xrow11_q) at=68.2n
meas tran q12 find v(xarray.xrow12_q) at=68.2n
meas tran q13 find v(xarray.xrow13_q) at=68.2n
meas tran q14 find v(xarray.xrow14_q) at=68.2n
meas tran q15 find v(xarray.xrow15_q) at=68.2n
meas tran qb0  find v(xarray.xrow0_qb)  at=68.2n
meas tran qb1  find v(xarray.xrow1_qb)  at=68.2n
meas tran qb2  find v(xarray.xrow2_qb)  at=68.2n
meas tran qb3  find v(xarray.xrow3_qb)  at=68.2n
meas tran qb4  find v(xarray.xrow4_qb)  at=68.2n
meas tran qb5  find v(xarray.xrow5_qb)  at=68.2n
meas tran qb6  find v(xarray.xrow6_qb)  at=68.2n
meas tran qb7  find v(xarray.xrow7_qb)  at=68.2n
meas tran qb8  find v(xarray.xrow8_qb)  at=68.2n
meas tran qb9  find v(xarray.xrow9_qb)  at=68.2n
meas tran qb10 find v(xarray.xrow10_qb) at=68.2n
meas tran qb11 find v(xarray.xrow11_qb) at=68.2n
meas tran qb12 find v(xarray.xrow12_qb) at=68.2n
meas tran qb13 find v(xarray.xrow13_qb) at=68.2n
meas tran qb14 find v(xarray.xrow14_qb) at=68.2n
meas tran qb15 find v(xarray.xrow15_qb) at=68.2n
compose weight values 1 0 1 0 0 0 0 0 0 0 0 0 0 0 0 0
compose level values q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
compose level_bar values qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 qb15
let off_rail = (abs(level - weight*vsup) gt 0.1*vsup) + (abs(level_bar - (1 - weight)*vsup) gt 0.1*vsup)
let latch_errors = length(off_rail)*mean(off_rail gt 0)
echo "latch_errors = $&latch_errors"
if latch_errors > 0
  echo "model_line: a latch has lost its weight"
  quit 1
end
.endc
.end
