* settle: plate, DAC and reset settling on the sum line
* ==============================================================================
* settle.sp
* Settling of the plates, the DAC and the reset
* ==============================================================================
.include circuits/cim_column.sp
.include circuits/abolut.sp

* supplies
VDDA  vdda  0 {vdd}
VBNCH vbnch 0 {vdd}
VREF  vrst_src 0 0.40
RRST  vrst_src vrst 1k

* controller nets through kit buffers
* S at 5 ns: RSTL opens. S+1: EVAL and HALF rise with every row active.
* DAC4 falls at 15 ns, in a window of its own. S+6 at 35 ns, S+6.5 at 37.5 ns.
VRSTL  rstl_in 0 PWL(0 {vdd}  5n {vdd}  5.05n 0  37.5n 0  37.55n {vdd})
VEVAL  eval_in 0 PWL(0 0  10n 0  10.05n {vdd}  35n {vdd}  35.05n 0)
VDAC4  dac4_in 0 PWL(0 {vdd}  15n {vdd}  15.05n 0  35n 0  35.05n {vdd})
XBRSTL rstl rstl_in vbnch 0 sg13g2_buf_1
XBEVAL eval eval_in vbnch 0 sg13g2_buf_1
XBHALF half eval_in vbnch 0 sg13g2_buf_1
XBDAC4 dac4 dac4_in vbnch 0 sg13g2_buf_1
XBHI   hi   vbnch   vbnch 0 sg13g2_buf_1
XBLO   lo   0       vbnch 0 sg13g2_buf_1
XBACT  act  vbnch   vbnch 0 sg13g2_buf_1

* column with every weight one and every row active
xarray lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo hi hi
+ actl0 actl1 actl2 actl3 actl4 actl5 actl6 actl7 actl8 actl9 actl10 actl11 actl12 actl13
+ actl14 actl15 db0 db1 db2 db3 db4 dbh hmid hmidr rpc rpd sl ref vdda 0 cim_column
xperiphery vdda 0 vrst act act act act act act act act act act act act act act act act
+ eval half hi hi hi hi dac4 rstl lo lo cmpout
+ actl0 actl1 actl2 actl3 actl4 actl5 actl6 actl7 actl8 actl9 actl10 actl11 actl12 actl13
+ actl14 actl15 db0 db1 db2 db3 db4 dbh hmid hmidr rpc rpd sl ref abolut_periphery
XBOUT cmpout_load cmpout vbnch 0 sg13g2_buf_1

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
save v(sl) v(ref) v(vdda) v(eval) v(dac4) v(rstl)
+ v(xarray.xrow0.q) v(xarray.xrow1.q) v(xarray.xrow2.q) v(xarray.xrow3.q)
+ v(xarray.xrow4.q) v(xarray.xrow5.q) v(xarray.xrow6.q) v(xarray.xrow7.q)
+ v(xarray.xrow8.q) v(xarray.xrow9.q) v(xarray.xrow10.q) v(xarray.xrow11.q)
+ v(xarray.xrow12.q) v(xarray.xrow13.q) v(xarray.xrow14.q) v(xarray.xrow15.q)
tran 20p 42n 0 20p
let vsup = v(vdda)[0]
let half_supply = vsup/2
let diff = v(sl) - v(ref)

* the count from the step of 16.5 units
meas tran v_open find diff at=9.5n
meas tran v_eval find diff at=14.8n
meas tran v_dac  find diff at=34.8n
let count = (v_eval - v_open)/16.5
let band = count/128
let count_mv = count*1e3
echo "count_mv = $&count_mv"

* plates: last time SL leaves its band around the settled value
let err_eval = abs(diff - v_eval)
meas tran t_eval_pin when v(eval)=half_supply rise=1
meas tran t_eval_out when err_eval=band from=10n to=14.8n cross=last
let plate_ns = (t_eval_out - t_eval_pin)*1e9
echo "plate_ns = $&plate_ns"

* DAC: 16 units fall
let err_dac = abs(diff - v_dac)
meas tran t_dac_pin when v(dac4)=half_supply fall=1
meas tran t_dac_out when err_dac=band from=15n to=34.8n cross=last
let dac_ns = (t_dac_out - t_dac_pin)*1e9
echo "dac_ns = $&dac_ns"

* reset: SL against REF 2.5 ns after the switches close
meas tran t_close when v(rstl)=half_supply rise=1
let t_read = t_close + 2.5e-9
meas tran v_residue find diff at=t_read
let residue = abs(v_residue)/count
echo "reset_residue_counts = $&residue"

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
compose weight values 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1
compose level values q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
let off_rail = abs(level - weight*vsup) gt 0.1*vsup
let latch_errors = length(off_rail)*mean(off_rail)
echo "latch_errors = $&latch_errors"
if latch_errors > 0
  echo "settle: a latch has lost its weight"
  quit 1
end
.endc
.end
