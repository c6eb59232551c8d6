* cell: write through the bit lines, then leakage with the weight held
* ==============================================================================
* cell.sp
* Write and power-down leakage of one cim_cell
* ==============================================================================
.include circuits/cim_cell.sp

* supplies
VDDA  vdda  0 {vdd}
VBNCH vbnch 0 {vdd}

* write drivers through kit buffers, VDDA levels
VWWL  wwl_in 0 PWL(0 0  2n 0  2.05n {vdd}  4n {vdd}  4.05n 0  8n 0  8.05n {vdd}  10n {vdd}  10.05n 0)
VBL   bl_in  0 PWL(0 {vdd}  6n {vdd}  6.05n 0  12n 0  12.05n {vdd})
VBLB  blb_in 0 PWL(0 0  6n 0  6.05n {vdd})
XBWWL wwl wwl_in vbnch 0 sg13g2_buf_1
XBBL  bl  bl_in  vbnch 0 sg13g2_buf_1
XBBLB blb blb_in vbnch 0 sg13g2_buf_1

* activation held low, sum line on its reset level
XBACT actl 0 vbnch 0 sg13g2_buf_1
VSL   sl 0 0.4

XDUT  wwl bl blb actl sl vdda 0 cim_cell

.ic v(xdut.q)=0 v(xdut.qb)={vdd}

.control
set num_threads=1
save v(xdut.q) v(xdut.qb) i(VDDA) v(vdda)
tran 5p 40n 0 5p
let vsup = v(vdda)[0]

* writes of one then zero
meas tran q_one  find v(xdut.q) at=5.9n
meas tran q_zero find v(xdut.q) at=11.9n
let one_err  = abs(q_one - vsup) gt 0.1*vsup
let zero_err = q_zero gt 0.1*vsup
let errors = one_err + zero_err
echo "write_errors = $&errors"

* leakage with the zero held, BL and BLB high
meas tran ileak avg i(VDDA) from=25n to=40n
let leak = -ileak*1e9
echo "leak_na = $&leak"

* latch check over the leakage window, the zero held on both nodes
meas tran q_high  max v(xdut.q)  from=25n to=40n
meas tran qb_low  min v(xdut.qb) from=25n to=40n
let latch_errors = (q_high gt 0.1*vsup) + (qb_low lt 0.9*vsup)
echo "latch_errors = $&latch_errors"
if latch_errors > 0
  echo "cell: the latch has lost its weight"
  quit 1
end
.endc
.end
