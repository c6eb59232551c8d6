* comparator_noise: input-referred noise of strongarm at its decision point
* ==============================================================================
* comparator_noise.sp
* Input-referred noise estimate of strongarm
* ==============================================================================
* This is an estimate. ngspice has no periodic noise analysis and its devices
* are silent in a transient, so the comparator is frozen as it stands at the
* end of its integration, with CLK high, the tail on and dp and dm held at
* the threshold of the cross-coupled PMOS through 100 Ohm each. The pair's
* current difference shows across these resistors. The input-referred density
* is integrated up to 1/(2 tint), the noise bandwidth of an integration window
* tint long. tint is the time from CLK to dp and dm reaching 0.45 V, 0.23 ns at
* tt and 0.40 ns at ss in the delay testbench, and the shorter one is taken.
* Noise that enters during regeneration is left out.
*
* The reset kT/C of SL and REF is added. It is taken from a .noise run of a
* replica of the two lines, each a 1 kOhm feed into a line capacitor of the
* same size, integrated far past the corner, so it holds the corner's
* temperature and capacitance.

* ------------------------------------------------------------------------------
* Supplies and clock
* ------------------------------------------------------------------------------
VVDDA  vdda   0 {vdd}
VBENCH vbench 0 {vdd}
VCLK   clk_source 0 {vdd}
XCLK   clk clk_source vbench 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------
* Both lines sit at VRST. VNOISE at the INP pin carries the unit AC input, so
* the figure is referred to INP - INM at the pins. The 1 kOhm feeds are kept
* silent, since the sum lines float during a decision and their reset kT/C is
* budgeted with the reset switches.
VCM    cm 0 0.40
RINP   cm inp 1k noisy=0
RINM   cm inm 1k noisy=0
XCINP  inp 0 cap_cmim w=19.3u l=19.3u
XCINM  inm 0 cap_cmim w=19.3u l=19.3u
VNOISE inp_pin inp 0 ac 1

* replica lines for the reset kT/C
VKT    cm ktsource 0 ac 1
RKTP   ktsource ktp 1k
RKTM   cm ktm 1k
XCKTP  ktp 0 cap_cmim w=19.3u l=19.3u
XCKTM  ktm 0 cap_cmim w=19.3u l=19.3u

* ------------------------------------------------------------------------------
* Comparator and its load
* ------------------------------------------------------------------------------
xdut   inp_pin inm clk out vdda 0 strongarm
XLOAD  out_load out vbench 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Integration point
* ------------------------------------------------------------------------------
VHOLD  hold 0 0.45
RHOLDP hold xdut.dp 100 noisy=0
RHOLDM hold xdut.dm 100 noisy=0

* The default solver is kept, because KLU breaks .noise.
.control
set num_threads=1
save v(xdut.dp) v(xdut.dm) v(xdut.tail)

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------
* The pair must be saturated, so the tail must sit well above dp and dm.
op
let split = abs(v(xdut.dp) - v(xdut.dm))
let headroom = v(xdut.tail) - v(xdut.dp)
if split > 1m or headroom < 0.2
  echo "comparator_noise: the pair is not at its integration point"
  quit 1
end
destroy all

* ------------------------------------------------------------------------------
* Noise
* ------------------------------------------------------------------------------
* The save list is dropped first, because a noise run with one saves nothing.
delete all
* The integral stops at the last point of the sweep, so the sweep starts six
* decades below fstop and ends a little past it, to land a point on fstop.
let tint = 0.23n
let fstop = 1/(2*tint)
let fstart = 1e-6*fstop
let fend = 1.0001*fstop
noise v(xdut.dp, xdut.dm) VNOISE dec 20 $&fstart $&fend
setplot noise2
let total = -1
let total = inoise_total
if total <= 0
  echo "comparator_noise: the noise integral failed"
  quit 1
end
let noise_uv = 1e6*total
set comparator_uv = "$&noise_uv"

* ------------------------------------------------------------------------------
* Reset kT/C
* ------------------------------------------------------------------------------
* The corner of 1 kOhm and the line is near 0.3 GHz, so 100 GHz holds all but
* 0.1% of the sigma.
noise v(ktp, ktm) VKT dec 20 1k 100g
setplot noise4
let line_total = -1
let line_total = onoise_total
if line_total <= 0
  echo "comparator_noise: the reset kT/C integral failed"
  quit 1
end
let ktc_uv = 1e6*line_total
let noise_uv = $comparator_uv

* ------------------------------------------------------------------------------
* Counts
* ------------------------------------------------------------------------------
* A count is taken at its floor of 19.3 mV. The two terms are independent.
let count_mv = 19.3
let comparator_counts_3sigma = 3e-3*noise_uv/count_mv
let ktc_counts_3sigma = 3e-3*ktc_uv/count_mv
let noise_counts_3sigma = 3e-3*sqrt(noise_uv^2 + ktc_uv^2)/count_mv

echo "noise_uv = $&noise_uv"
echo "ktc_uv = $&ktc_uv"
echo "comparator_counts_3sigma = $&comparator_counts_3sigma"
echo "ktc_counts_3sigma = $&ktc_counts_3sigma"
echo "noise_counts_3sigma = $&noise_counts_3sigma"
.endc
.end
