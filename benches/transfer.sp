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
+ lib_args=["libvvp"] delay=0.35n queue_size=256 irreversible=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

save v(clk) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(vdda) i(vvdda)
+ v(xdut.sl) v(xdut.ref)
+ v(xdut.xarray.xrow0.q) v(xdut.xarray.xrow1.q) v(xdut.xarray.xrow2.q) v(xdut.xarray.xrow3.q) v(xdut.xarray.xrow4.q) v(xdut.xarray.xrow5.q)
+ v(xdut.xarray.xrow6.q) v(xdut.xarray.xrow7.q) v(xdut.xarray.xrow8.q) v(xdut.xarray.xrow9.q) v(xdut.xarray.xrow10.q) v(xdut.xarray.xrow11.q)
+ v(xdut.xarray.xrow12.q) v(xdut.xarray.xrow13.q) v(xdut.xarray.xrow14.q) v(xdut.xarray.xrow15.q)

* 142 stimulus lines, one a cycle
tran 0.5n 710n 0 0.5n

wrdata column.dat v(clk) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(vdda) i(vvdda)
+ v(xdut.sl) v(xdut.ref)
+ v(xdut.xarray.xrow0.q) v(xdut.xarray.xrow1.q) v(xdut.xarray.xrow2.q) v(xdut.xarray.xrow3.q) v(xdut.xarray.xrow4.q) v(xdut.xarray.xrow5.q)
+ v(xdut.xarray.xrow6.q) v(xdut.xarray.xrow7.q) v(xdut.xarray.xrow8.q) v(xdut.xarray.xrow9.q) v(xdut.xarray.xrow10.q) v(xdut.xarray.xrow11.q)
+ v(xdut.xarray.xrow12.q) v(xdut.xarray.xrow13.q) v(xdut.xarray.xrow14.q) v(xdut.xarray.xrow15.q)
.endc
.end
