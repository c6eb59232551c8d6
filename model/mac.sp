* model_mac: MAC phase of the transistor column for sums 0 to 16
* ==============================================================================
* mac.sp
* MAC phase of the column, sums 0 to 16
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
* Sequence
* ------------------------------------------------------------------------------
* Sum N has its sample edge S at 5 ns + N * 10.5 ns, with rows 0 to N-1
* active. As in a conversion, RSTL opens at S, and EVAL and HALF rise and DAC4
* falls at S+1. V(SL) is read at S+1.5 less 50 ps, where CMPCLK would rise.
* The plates return at S+1.5 and RSTL closes half a cycle later, as at S+6
* and S+6.5 of a conversion. RSTL then stays closed for 2.5 ns, where back-
* to-back conversions give it 0.5 ns: their plates return by half a count,
* these by up to 15.5 counts, which the short reset would carry into the next
* sum. CMPCLK stays low, so the comparator sits in reset throughout.
VRSTL  rstl_in 0 PULSE({vdd} 0 5n 50p 50p 7.95n 10.5n)
VEVAL  eval_in 0 PULSE(0 {vdd} 10n 50p 50p 2.45n 10.5n)
VDAC4  dac4_in 0 PULSE({vdd} 0 10n 50p 50p 2.45n 10.5n)
XBRSTL rstl rstl_in vbnch 0 sg13g2_buf_1
XBEVAL eval eval_in vbnch 0 sg13g2_buf_1
XBHALF half eval_in vbnch 0 sg13g2_buf_1
XBDAC4 dac4 dac4_in vbnch 0 sg13g2_buf_1
XBHI   hi   vbnch   vbnch 0 sg13g2_buf_1
XBLO   lo   0       vbnch 0 sg13g2_buf_1

* Row i becomes active at the sample edge of sum i+1.
VACT0  actq0_in  0 PWL(0 0  15.5n 0  15.55n {vdd})
VACT1  actq1_in  0 PWL(0 0  26n 0  26.05n {vdd})
VACT2  actq2_in  0 PWL(0 0  36.5n 0  36.55n {vdd})
VACT3  actq3_in  0 PWL(0 0  47n 0  47.05n {vdd})
VACT4  actq4_in  0 PWL(0 0  57.5n 0  57.55n {vdd})
VACT5  actq5_in  0 PWL(0 0  68n 0  68.05n {vdd})
VACT6  actq6_in  0 PWL(0 0  78.5n 0  78.55n {vdd})
VACT7  actq7_in  0 PWL(0 0  89n 0  89.05n {vdd})
VACT8  actq8_in  0 PWL(0 0  99.5n 0  99.55n {vdd})
VACT9  actq9_in  0 PWL(0 0  110n 0  110.05n {vdd})
VACT10 actq10_in 0 PWL(0 0  120.5n 0  120.55n {vdd})
VACT11 actq11_in 0 PWL(0 0  131n 0  131.05n {vdd})
VACT12 actq12_in 0 PWL(0 0  141.5n 0  141.55n {vdd})
VACT13 actq13_in 0 PWL(0 0  152n 0  152.05n {vdd})
VACT14 actq14_in 0 PWL(0 0  162.5n 0  162.55n {vdd})
VACT15 actq15_in 0 PWL(0 0  173n 0  173.05n {vdd})
XBACT0  actq0  actq0_in  vbnch 0 sg13g2_buf_1
XBACT1  actq1  actq1_in  vbnch 0 sg13g2_buf_1
XBACT2  actq2  actq2_in  vbnch 0 sg13g2_buf_1
XBACT3  actq3  actq3_in  vbnch 0 sg13g2_buf_1
XBACT4  actq4  actq4_in  vbnch 0 sg13g2_buf_1
XBACT5  actq5  actq5_in  vbnch 0 sg13g2_buf_1
XBACT6  actq6  actq6_in  vbnch 0 sg13g2_buf_1
XBACT7  actq7  actq7_in  vbnch 0 sg13g2_buf_1
XBACT8  actq8  actq8_in  vbnch 0 sg13g2_buf_1
XBACT9  actq9  actq9_in  vbnch 0 sg13g2_buf_1
XBACT10 actq10 actq10_in vbnch 0 sg13g2_buf_1
XBACT11 actq11 actq11_in vbnch 0 sg13g2_buf_1
XBACT12 actq12 actq12_in vbnch 0 sg13g2_buf_1
XBACT13 actq13 actq13_in vbnch 0 sg13g2_buf_1
XBACT14 actq14 actq14_in vbnch 0 sg13g2_buf_1
XBACT15 actq15 actq15_in vbnch 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Column
* ------------------------------------------------------------------------------
* Every row holds a one.
xarray lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo hi hi
+ actl0 actl1 actl2 actl3 actl4 actl5 actl6 actl7 actl8 actl9 actl10 actl11 actl12 actl13
+ actl14 actl15 db0 db1 db2 db3 db4 dbh hmid hmidr rpc rpd sl ref vdda 0 cim_column
xperiphery vdda 0 vrst actq0 actq1 actq2 actq3 actq4 actq5 actq6 actq7
+ actq8 actq9 actq10 actq11 actq12 actq13 actq14 actq15
+ eval half hi hi hi hi dac4 rstl lo lo cmpout
+ actl0 actl1 actl2 actl3 actl4 actl5 actl6 actl7 actl8 actl9 actl10 actl11 actl12 actl13
+ actl14 actl15 db0 db1 db2 db3 db4 dbh hmid hmidr rpc rpd sl ref abolut_periphery
XBOUT cmpout_load cmpout vbnch 0 sg13g2_buf_1

* The extracted column is flat, so its latch nodes are xrowN_q and xrowN_qb.
.ic v(xarray.xrow0_q)={vdd}  v(xarray.xrow0_qb)=0
.ic v(xarray.xrow1_q)={vdd}  v(xarray.xrow1_qb)=0
.ic v(xarray.xrow2_q)={vdd}  v(xarray.xrow2_qb)=0
.ic v(xarray.xrow3_q)={vdd}  v(xarray.xrow3_qb)=0
.ic v(xarray.xrow4_q)={vdd}  v(xarray.xrow4_qb)=0
.ic v(xarray.xrow5_q)={vdd}  v(xarray.xrow5_qb)=0
.ic v(xarray.xrow6_q)={vdd}  v(xarray.xrow6_qb)=0
.ic v(xarray.xrow7_q)={vdd}  v(xarray.xrow7_qb)=0
.ic v(xarray.xrow8_q)={vdd}  v(xarray.xrow8_qb)=0
.ic v(xarray.xrow9_q)={vdd}  v(xarray.xrow9_qb)=0
.ic v(xarray.xrow10_q)={vdd} v(xarray.xrow10_qb)=0
.ic v(xarray.xrow11_q)={vdd} v(xarray.xrow11_qb)=0
.ic v(xarray.xrow12_q)={vdd} v(xarray.xrow12_qb)=0
.ic v(xarray.xrow13_q)={vdd} v(xarray.xrow13_qb)=0
.ic v(xarray.xrow14_q)={vdd} v(xarray.xrow14_qb)=0
.ic v(xarray.xrow15_q)={vdd} v(xarray.xrow15_qb)=0

* Gear integration, because with the trapezoidal rule the line deck stopped
* at its last time point at ss, 0 C with a time step too small. The model
* bench's decks share it, so that the steps and the MAC phase are integrated
* alike.
.option method=gear

.control
set num_threads=1
save v(sl) v(ref) v(vdda)
+ v(xarray.xrow0_q) v(xarray.xrow1_q) v(xarray.xrow2_q) v(xarray.xrow3_q)
+ v(xarray.xrow4_q) v(xarray.xrow5_q) v(xarray.xrow6_q) v(xarray.xrow7_q)
+ v(xarray.xrow8_q) v(xarray.xrow9_q) v(xarray.xrow10_q) v(xarray.xrow11_q)
+ v(xarray.xrow12_q) v(xarray.xrow13_q) v(xarray.xrow14_q) v(xarray.xrow15_q)
+ v(xarray.xrow0_qb) v(xarray.xrow1_qb) v(xarray.xrow2_qb) v(xarray.xrow3_qb)
+ v(xarray.xrow4_qb) v(xarray.xrow5_qb) v(xarray.xrow6_qb) v(xarray.xrow7_qb)
+ v(xarray.xrow8_qb) v(xarray.xrow9_qb) v(xarray.xrow10_qb) v(xarray.xrow11_qb)
+ v(xarray.xrow12_qb) v(xarray.xrow13_qb) v(xarray.xrow14_qb) v(xarray.xrow15_qb)
* 50 ps largest step: at ss_1v08_0c and 85 C no reading of SL or REF moved by
* more than 0.019 mV (0.001 count) at 25 ps, and the run takes 60% of the time
* of one at 20 ps (design notes, 1.34).
tran 50p 180.5n 0 50p
let vsup = v(vdda)[0]
echo "vdda_v = $&vsup"

* ------------------------------------------------------------------------------
* Readings
* ------------------------------------------------------------------------------
* A level of -1 V marks a measure that failed, which the bench rejects.
let total = 0
while total < 17
  let at_time = 12.45n + total*10.5n
  let level = -1
  let replica = -1
  meas tran level find v(sl) at=$&at_time
  meas tran replica find v(ref) at=$&at_time
  echo "sl_$&total = $&level"
  echo "ref_$&total = $&replica"
  let total = total + 1
end

* ------------------------------------------------------------------------------
* Latch check
* ------------------------------------------------------------------------------
* Every row holds a one, so q must sit within 10% of VDDA of VDDA and qb of VSS.
meas tran q0  find v(xarray.xrow0_q)   at=180.4n
meas tran q1  find v(xarray.xrow1_q)   at=180.4n
meas tran q2  find v(xarray.xrow2_q)   at=180.4n
meas tran q3  find v(xarray.xrow3_q)   at=180.4n
meas tran q4  find v(xarray.xrow4_q)   at=180.4n
meas tran q5  find v(xarray.xrow5_q)   at=180.4n
meas tran q6  find v(xarray.xrow6_q)   at=180.4n
meas tran q7  find v(xarray.xrow7_q)   at=180.4n
meas tran q8  find v(xarray.xrow8_q)   at=180.4n
meas tran q9  find v(xarray.xrow9_q)   at=180.4n
meas tran q10 find v(xarray.xrow10_q)  at=180.4n
meas tran q11 find v(xarray.xrow11_q)  at=180.4n
meas tran q12 find v(xarray.xrow12_q)  at=180.4n
meas tran q13 find v(xarray.xrow13_q)  at=180.4n
meas tran q14 find v(xarray.xrow14_q)  at=180.4n
meas tran q15 find v(xarray.xrow15_q)  at=180.4n
meas tran qb0  find v(xarray.xrow0_qb)  at=180.4n
meas tran qb1  find v(xarray.xrow1_qb)  at=180.4n
meas tran qb2  find v(xarray.xrow2_qb)  at=180.4n
meas tran qb3  find v(xarray.xrow3_qb)  at=180.4n
meas tran qb4  find v(xarray.xrow4_qb)  at=180.4n
meas tran qb5  find v(xarray.xrow5_qb)  at=180.4n
meas tran qb6  find v(xarray.xrow6_qb)  at=180.4n
meas tran qb7  find v(xarray.xrow7_qb)  at=180.4n
meas tran qb8  find v(xarray.xrow8_qb)  at=180.4n
meas tran qb9  find v(xarray.xrow9_qb)  at=180.4n
meas tran qb10 find v(xarray.xrow10_qb) at=180.4n
meas tran qb11 find v(xarray.xrow11_qb) at=180.4n
meas tran qb12 find v(xarray.xrow12_qb) at=180.4n
meas tran qb13 find v(xarray.xrow13_qb) at=180.4n
meas tran qb14 find v(xarray.xrow14_qb) at=180.4n
meas tran qb15 find v(xarray.xrow15_qb) at=180.4n
compose level values q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
compose level_bar values qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 qb15
let off_rail = (abs(level - vsup) gt 0.1*vsup) + (abs(level_bar) gt 0.1*vsup)
let latch_errors = length(off_rail)*mean(off_rail gt 0)
echo "latch_errors = $&latch_errors"
if latch_errors > 0
  echo "model_mac: a latch has lost its weight"
  quit 1
end
.endc
.end
