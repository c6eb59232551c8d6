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
XDUT vdda 0 vrst hi hi
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ act act act act act act act act act act act act act act act act
+ eval half hi hi hi hi dac4 rstl lo lo cmpout abolut
XBOUT cmpout_load cmpout vbnch 0 sg13g2_buf_1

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
save v(xdut.sl) v(xdut.ref) v(vdda) v(eval) v(dac4) v(rstl) v(xdut.xarray.xrow0.q) v(xdut.xarray.xrow15.q)
tran 20p 42n 0 20p
let vsup = v(vdda)[0]
let half_supply = vsup/2
let diff = v(xdut.sl) - v(xdut.ref)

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

* latch check
meas tran q0  find v(xdut.xarray.xrow0.q) at=41n
meas tran q15 find v(xdut.xarray.xrow15.q) at=41n
let latch_errors = (abs(q0 - vsup) gt 0.1*vsup) + (abs(q15 - vsup) gt 0.1*vsup)
echo "latch_errors = $&latch_errors"
.endc
.end
