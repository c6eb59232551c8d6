abolut transfer: sums 0 to 16 back to back through the whole column
* ==============================================================================
* transfer.sp
* MAC transfer, conversion time and energy of the column
* ==============================================================================
.include circuits/cim_column.sp
.include circuits/abolut.sp
.include benches/include/column_harness.sp

* SAR control from its RTL, playing all weights one and 17 sums
.model column_rtl d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/cosim/column_tb.vvp" "+stimulus:$ROOT/tests/cases/transfer.stim"]
+ lib_args=["libvvp"] delay=1p queue_size=256 irreversible=1

* Every latch starts at one from the operating point, as the stimulus's preset
* line says, so the run spends no cycles on writes. The function bench writes
* through the bit lines.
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
set wr_singlescale
set wr_vecnames

save v(clk) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4)
+ v(bridge_code0) v(bridge_code1) v(bridge_code2) v(bridge_code3)
+ v(bridge_code4) v(bridge_valid) v(bridge_ready) v(bridge_pda_n) v(vdda) i(vvdda) v(sl)
+ v(ref) v(xarray.xrow0.q) v(xarray.xrow1.q) v(xarray.xrow2.q) v(xarray.xrow3.q)
+ v(xarray.xrow4.q) v(xarray.xrow5.q) v(xarray.xrow6.q) v(xarray.xrow7.q)
+ v(xarray.xrow8.q) v(xarray.xrow9.q) v(xarray.xrow10.q) v(xarray.xrow11.q)
+ v(xarray.xrow12.q) v(xarray.xrow13.q) v(xarray.xrow14.q) v(xarray.xrow15.q)

* 126 stimulus lines, one a cycle
tran 0.5n 630n 0 0.5n

* probes under plain names, which stay when an extracted array renames its nets
let latch0  = v(xarray.xrow0.q)
let latch1  = v(xarray.xrow1.q)
let latch2  = v(xarray.xrow2.q)
let latch3  = v(xarray.xrow3.q)
let latch4  = v(xarray.xrow4.q)
let latch5  = v(xarray.xrow5.q)
let latch6  = v(xarray.xrow6.q)
let latch7  = v(xarray.xrow7.q)
let latch8  = v(xarray.xrow8.q)
let latch9  = v(xarray.xrow9.q)
let latch10 = v(xarray.xrow10.q)
let latch11 = v(xarray.xrow11.q)
let latch12 = v(xarray.xrow12.q)
let latch13 = v(xarray.xrow13.q)
let latch14 = v(xarray.xrow14.q)
let latch15 = v(xarray.xrow15.q)
wrdata column.dat v(clk) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4)
+ v(bridge_code0) v(bridge_code1) v(bridge_code2) v(bridge_code3)
+ v(bridge_code4) v(bridge_valid) v(bridge_ready) v(bridge_pda_n) v(vdda) i(vvdda) v(sl)
+ v(ref) latch0 latch1 latch2 latch3 latch4 latch5 latch6 latch7 latch8 latch9 latch10
+ latch11 latch12 latch13 latch14 latch15
.endc
.end
