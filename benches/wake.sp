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
+ lib_args=["libvvp"] delay=0.35n queue_size=256 irreversible=1

* The gated driver rails start discharged, as after a long power-down.
.ic v(xdut.xdrv0.vgate)=0
.ic v(xdut.xdrv1.vgate)=0
.ic v(xdut.xdrv2.vgate)=0
.ic v(xdut.xdrv3.vgate)=0
.ic v(xdut.xdrv4.vgate)=0
.ic v(xdut.xdrv5.vgate)=0
.ic v(xdut.xdrv6.vgate)=0
.ic v(xdut.xdrv7.vgate)=0
.ic v(xdut.xdrv8.vgate)=0
.ic v(xdut.xdrv9.vgate)=0
.ic v(xdut.xdrv10.vgate)=0
.ic v(xdut.xdrv11.vgate)=0
.ic v(xdut.xdrv12.vgate)=0
.ic v(xdut.xdrv13.vgate)=0
.ic v(xdut.xdrv14.vgate)=0
.ic v(xdut.xdrv15.vgate)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

save v(clk) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(vdda) i(vvdda)
+ v(xdut.sl) v(xdut.ref) v(pd)
+ v(xdut.xarray.xrow0.q) v(xdut.xarray.xrow1.q) v(xdut.xarray.xrow2.q) v(xdut.xarray.xrow3.q) v(xdut.xarray.xrow4.q) v(xdut.xarray.xrow5.q)
+ v(xdut.xarray.xrow6.q) v(xdut.xarray.xrow7.q) v(xdut.xarray.xrow8.q) v(xdut.xarray.xrow9.q) v(xdut.xarray.xrow10.q) v(xdut.xarray.xrow11.q)
+ v(xdut.xarray.xrow12.q) v(xdut.xarray.xrow13.q) v(xdut.xarray.xrow14.q) v(xdut.xarray.xrow15.q)

* 49 stimulus lines, one a cycle
tran 0.5n 245n 0 0.5n

wrdata column.dat v(clk) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(vdda) i(vvdda)
+ v(xdut.sl) v(xdut.ref) v(pd)
+ v(xdut.xarray.xrow0.q) v(xdut.xarray.xrow1.q) v(xdut.xarray.xrow2.q) v(xdut.xarray.xrow3.q) v(xdut.xarray.xrow4.q) v(xdut.xarray.xrow5.q)
+ v(xdut.xarray.xrow6.q) v(xdut.xarray.xrow7.q) v(xdut.xarray.xrow8.q) v(xdut.xarray.xrow9.q) v(xdut.xarray.xrow10.q) v(xdut.xarray.xrow11.q)
+ v(xdut.xarray.xrow12.q) v(xdut.xarray.xrow13.q) v(xdut.xarray.xrow14.q) v(xdut.xarray.xrow15.q)
.endc
.end
