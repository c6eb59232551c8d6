abolut leakage: VDDA current in power-down with the weights held
* ==============================================================================
* leakage.sp
* Power-down leakage of the column
* ==============================================================================
.include circuits/cim_column.sp
.include circuits/abolut.sp
.include benches/include/column_harness.sp

* SAR control from its RTL, held in power-down while a pattern is written
.model column_rtl d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/cosim/column_tb.vvp" "+stimulus:$ROOT/tests/cases/leakage.stim"]
+ lib_args=["libvvp"] delay=0.35n queue_size=256 irreversible=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

save v(clk) v(pd) v(vdda) i(vvdda) v(xdut.xdrv0.vgate)
+ v(xdut.xarray.xrow0.q) v(xdut.xarray.xrow1.q) v(xdut.xarray.xrow2.q) v(xdut.xarray.xrow3.q) v(xdut.xarray.xrow4.q) v(xdut.xarray.xrow5.q)
+ v(xdut.xarray.xrow6.q) v(xdut.xarray.xrow7.q) v(xdut.xarray.xrow8.q) v(xdut.xarray.xrow9.q) v(xdut.xarray.xrow10.q) v(xdut.xarray.xrow11.q)
+ v(xdut.xarray.xrow12.q) v(xdut.xarray.xrow13.q) v(xdut.xarray.xrow14.q) v(xdut.xarray.xrow15.q)

* PD is high from the first edge, so the operating point already holds every
* gated rail at its power-down level. The post script takes the mean current
* over 200 to 300 ns and requires 300 to 400 ns to agree with it.
tran 0.5n 400n 0 0.5n

* gated rails over the two windows
meas tran rail_start find v(xdut.xdrv0.vgate) at=200n
meas tran rail_stop find v(xdut.xdrv0.vgate) at=400n
let rail_drift_mv = 1e3*abs(rail_stop - rail_start)
echo "rail_drift_mv = $&rail_drift_mv"

wrdata column.dat v(clk) v(pd) v(vdda) i(vvdda)
+ v(xdut.xarray.xrow0.q) v(xdut.xarray.xrow1.q) v(xdut.xarray.xrow2.q) v(xdut.xarray.xrow3.q) v(xdut.xarray.xrow4.q) v(xdut.xarray.xrow5.q)
+ v(xdut.xarray.xrow6.q) v(xdut.xarray.xrow7.q) v(xdut.xarray.xrow8.q) v(xdut.xarray.xrow9.q) v(xdut.xarray.xrow10.q) v(xdut.xarray.xrow11.q)
+ v(xdut.xarray.xrow12.q) v(xdut.xarray.xrow13.q) v(xdut.xarray.xrow14.q) v(xdut.xarray.xrow15.q)
.endc
.end
