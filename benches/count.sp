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
* step is taken with the input pair in inversion, as at a decision.
VRSTL  rstl_in  0 PWL(0 {vdd}  5n {vdd}  5.05n 0)
VEVAL  eval_in  0 PWL(0 0  10n 0  10.05n {vdd})
VACT0  actq0_in 0 {vdd}
VDAC0  dac0_in  0 PWL(0 {vdd}  20n {vdd}  20.05n 0)
VCLK   cmpclk_in 0 PWL(0 0  32n 0  32.05n {vdd})
VACT2  actq2_in 0 PWL(0 0  40n 0  40.05n {vdd})
XBRSTL rstl  rstl_in  vbnch 0 sg13g2_buf_1
XBEVAL eval  eval_in  vbnch 0 sg13g2_buf_1
XBACT0 actq0 actq0_in vbnch 0 sg13g2_buf_1
XBDAC0 dac0  dac0_in  vbnch 0 sg13g2_buf_1
XBCLK  cmpclk cmpclk_in vbnch 0 sg13g2_buf_1
XBACT2 actq2 actq2_in vbnch 0 sg13g2_buf_1
XBHI   hi    vbnch    vbnch 0 sg13g2_buf_1
XBLO   lo    0        vbnch 0 sg13g2_buf_1

* column with rows 0 and 2 holding a one, every other row a zero
XDUT vdda 0 vrst hi hi
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ actq0 lo actq2 lo lo lo lo lo lo lo lo lo lo lo lo lo
+ eval lo dac0 hi hi hi hi rstl cmpclk lo cmpout abolut
XBOUT cmpout_load cmpout vbnch 0 sg13g2_buf_1

.ic v(xdut.xarray.xrow0.q)={vdd} v(xdut.xarray.xrow0.qb)=0
.ic v(xdut.xarray.xrow1.q)=0 v(xdut.xarray.xrow1.qb)={vdd}
.ic v(xdut.xarray.xrow2.q)={vdd} v(xdut.xarray.xrow2.qb)=0

.control
set num_threads=1
save v(xdut.sl) v(xdut.ref) v(vdda) v(xdut.xarray.xrow0.q) v(xdut.xarray.xrow1.q)
+ v(xdut.xarray.xrow2.q)
tran 50p 50n 0 50p
let vsup = v(vdda)[0]
let diff = v(xdut.sl) - v(xdut.ref)

meas tran d_open find diff at=9.5n
meas tran d_cell find diff at=19.5n
meas tran d_dac  find diff at=29.5n
let cell = (d_cell - d_open)*1e3
let dac  = (d_cell - d_dac)*1e3
let ratio = (cell/dac - 1)*100
meas tran d_eval find diff at=39.5n
meas tran d_second find diff at=49.5n
let decision = (d_second - d_eval)*1e3
echo "cell_mv = $&cell"
echo "decision_mv = $&decision"
echo "dac_mv = $&dac"
echo "mismatch_pct = $&ratio"

* latch check
meas tran q0 find v(xdut.xarray.xrow0.q) at=49.5n
meas tran q1 find v(xdut.xarray.xrow1.q) at=49.5n
meas tran q2 find v(xdut.xarray.xrow2.q) at=49.5n
let latch_errors = (abs(q0 - vsup) gt 0.1*vsup) + (q1 gt 0.1*vsup) + (abs(q2 - vsup) gt 0.1*vsup)
echo "latch_errors = $&latch_errors"
.endc
.end
