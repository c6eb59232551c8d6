abolut wake: power-down release to the first correct code
* ==============================================================================
* wake.sp
* Wake-up from power-down of the column
* ==============================================================================
.include circuits/cim_column.sp
.include circuits/abolut.sp
.include benches/include/column_harness.sp

* SAR control from its RTL, released from power-down with START high
.model column_rtl d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/cosim/column_tb.vvp" "+stimulus:$ROOT/tests/cases/wake.stim"]
+ lib_args=["libvvp"] delay=1p queue_size=256 irreversible=1

* The gated driver rails start discharged, as after a long power-down, and the
* post script requires them still at VSS when PD falls.
.ic v(xperiphery.xdrv0.vgate)=0
.ic v(xperiphery.xdrv1.vgate)=0
.ic v(xperiphery.xdrv2.vgate)=0
.ic v(xperiphery.xdrv3.vgate)=0
.ic v(xperiphery.xdrv4.vgate)=0
.ic v(xperiphery.xdrv5.vgate)=0
.ic v(xperiphery.xdrv6.vgate)=0
.ic v(xperiphery.xdrv7.vgate)=0
.ic v(xperiphery.xdrv8.vgate)=0
.ic v(xperiphery.xdrv9.vgate)=0
.ic v(xperiphery.xdrv10.vgate)=0
.ic v(xperiphery.xdrv11.vgate)=0
.ic v(xperiphery.xdrv12.vgate)=0
.ic v(xperiphery.xdrv13.vgate)=0
.ic v(xperiphery.xdrv14.vgate)=0
.ic v(xperiphery.xdrv15.vgate)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

save v(clk) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4)
+ v(bridge_code0) v(bridge_code1) v(bridge_code2) v(bridge_code3)
+ v(bridge_code4) v(bridge_valid) v(bridge_ready) v(bridge_pda_n) v(vdda) i(vvdda) v(sl)
+ v(ref) v(pd) v(xarray.xrow0.q) v(xarray.xrow1.q) v(xarray.xrow2.q) v(xarray.xrow3.q)
+ v(xarray.xrow4.q) v(xarray.xrow5.q) v(xarray.xrow6.q) v(xarray.xrow7.q)
+ v(xarray.xrow8.q) v(xarray.xrow9.q) v(xarray.xrow10.q) v(xarray.xrow11.q)
+ v(xarray.xrow12.q) v(xarray.xrow13.q) v(xarray.xrow14.q) v(xarray.xrow15.q)
+ v(xperiphery.xdrv0.vgate) v(xperiphery.xdrv1.vgate) v(xperiphery.xdrv2.vgate)
+ v(xperiphery.xdrv3.vgate) v(xperiphery.xdrv4.vgate) v(xperiphery.xdrv5.vgate)
+ v(xperiphery.xdrv6.vgate) v(xperiphery.xdrv7.vgate) v(xperiphery.xdrv8.vgate)
+ v(xperiphery.xdrv9.vgate) v(xperiphery.xdrv10.vgate) v(xperiphery.xdrv11.vgate)
+ v(xperiphery.xdrv12.vgate) v(xperiphery.xdrv13.vgate) v(xperiphery.xdrv14.vgate)
+ v(xperiphery.xdrv15.vgate)

* 49 stimulus lines, one a cycle
tran 0.5n 245n 0 0.5n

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
let rail0   = v(xperiphery.xdrv0.vgate)
let rail1   = v(xperiphery.xdrv1.vgate)
let rail2   = v(xperiphery.xdrv2.vgate)
let rail3   = v(xperiphery.xdrv3.vgate)
let rail4   = v(xperiphery.xdrv4.vgate)
let rail5   = v(xperiphery.xdrv5.vgate)
let rail6   = v(xperiphery.xdrv6.vgate)
let rail7   = v(xperiphery.xdrv7.vgate)
let rail8   = v(xperiphery.xdrv8.vgate)
let rail9   = v(xperiphery.xdrv9.vgate)
let rail10  = v(xperiphery.xdrv10.vgate)
let rail11  = v(xperiphery.xdrv11.vgate)
let rail12  = v(xperiphery.xdrv12.vgate)
let rail13  = v(xperiphery.xdrv13.vgate)
let rail14  = v(xperiphery.xdrv14.vgate)
let rail15  = v(xperiphery.xdrv15.vgate)
wrdata column.dat v(clk) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4)
+ v(bridge_code0) v(bridge_code1) v(bridge_code2) v(bridge_code3)
+ v(bridge_code4) v(bridge_valid) v(bridge_ready) v(bridge_pda_n) v(vdda) i(vvdda) v(sl)
+ v(ref) v(pd) latch0 latch1 latch2 latch3 latch4 latch5 latch6 latch7 latch8 latch9
+ latch10 latch11 latch12 latch13 latch14 latch15 rail0 rail1 rail2 rail3 rail4 rail5
+ rail6 rail7 rail8 rail9 rail10 rail11 rail12 rail13 rail14 rail15
.endc
.end
