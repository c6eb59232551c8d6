* ==============================================================================
* cdac.sp
* Bottom-plate drivers of the DAC and half unit
* ==============================================================================
* Each plate follows its control bit through two inverters on VDDA. The
* capacitors themselves are units of the cim_column array.
.subckt cdac DAC0 DAC1 DAC2 DAC3 DAC4 HALF DB0 DB1 DB2 DB3 DB4 DBH RPC RPD VDD VSS

* first stage
* PMOS at 0.3 um length: these sit off with the full supply across them while
* the DAC rests at VDDA, and the long device leaks a tenth as much.
XFP4   nd4  DAC4 VDD  VDD  sg13_lv_pmos w=0.80u l=0.30u  $ gate load of the 16-unit stage, 3.4 um
XFN4   nd4  DAC4 VSS  VSS  sg13_lv_nmos w=0.40u l=0.13u
XFP3   nd3  DAC3 VDD  VDD  sg13_lv_pmos w=0.40u l=0.30u
XFN3   nd3  DAC3 VSS  VSS  sg13_lv_nmos w=0.20u l=0.13u
XFP2   nd2  DAC2 VDD  VDD  sg13_lv_pmos w=0.30u l=0.30u
XFN2   nd2  DAC2 VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u
XFP1   nd1  DAC1 VDD  VDD  sg13_lv_pmos w=0.30u l=0.30u
XFN1   nd1  DAC1 VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u
XFP0   nd0  DAC0 VDD  VDD  sg13_lv_pmos w=0.30u l=0.30u
XFN0   nd0  DAC0 VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u
XFPH   ndh  HALF VDD  VDD  sg13_lv_pmos w=0.30u l=0.30u
XFNH   ndh  HALF VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u

* plate drivers, scaled with the units they switch
XDP4   DB4  nd4  VDD  VDD  sg13_lv_pmos w=2.50u l=0.13u  $ 16 units: 1.1 kOhm settles 1/128 count in 2 ns at ss (sizer query cdac.XDP4)
XDN4   DB4  nd4  VSS  VSS  sg13_lv_nmos w=0.88u l=0.13u  $ the trial edge, 1.1 kOhm as XDP4 (sizer query cdac.XDN4)
XDP3   DB3  nd3  VDD  VDD  sg13_lv_pmos w=1.25u l=0.13u  $ 8 units, half the 16-unit widths
XDN3   DB3  nd3  VSS  VSS  sg13_lv_nmos w=0.44u l=0.13u
XDP2   DB2  nd2  VDD  VDD  sg13_lv_pmos w=0.62u l=0.13u  $ 4 units
XDN2   DB2  nd2  VSS  VSS  sg13_lv_nmos w=0.22u l=0.13u
XDP1   DB1  nd1  VDD  VDD  sg13_lv_pmos w=0.32u l=0.13u  $ 2 units
XDN1   DB1  nd1  VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u  $ minimum from here down
XDP0   DB0  nd0  VDD  VDD  sg13_lv_pmos w=0.16u l=0.13u  $ 1 unit
XDN0   DB0  nd0  VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u
XDPH   DBH  ndh  VDD  VDD  sg13_lv_pmos w=0.16u l=0.13u  $ half unit, two Cu in series
XDNH   DBH  ndh  VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u

* replica plate holders
* The plates on SL sit behind their drivers' on-resistance, so a comparator
* kick lifts SL further than a REF whose plates were tied to a rail. REF's
* plates rest on VDDA through the same resistance, so the kick is common to
* both lines. PMOS holders track the plate paths, which are PMOS at the first
* trial (DAC plates at VDDA, active cells through XTGP and the driver).
XRPC   RPC  VSS  VDD  VDD  sg13_lv_pmos w=8.02u l=0.13u  $ 350 Ohm, a cell plate path over 16 (sizer query cdac.XRPC)
XRPD   RPD  VSS  VDD  VDD  sg13_lv_pmos w=4.97u l=0.13u  $ 560 Ohm, XDP4 scaled to 31.5 units (sizer query cdac.XRPD)

* estimated wire loads
Cdb4   DB4  VSS  4.0f                                    $ plate strap across 16 units
Cdb3   DB3  VSS  2.0f
Cdb2   DB2  VSS  1.0f
Cdb1   DB1  VSS  0.6f
Cdb0   DB0  VSS  0.4f
Cdbh   DBH  VSS  0.4f
Crpc   RPC  VSS  4.0f                                    $ strap across the 16 replica cell units
Crpd   RPD  VSS  8.0f                                    $ strap across the 32 replica DAC and half units
.ends cdac
