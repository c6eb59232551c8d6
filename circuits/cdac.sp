* ==============================================================================
* cdac.sp
* Bottom-plate drivers of the DAC and half unit
* ==============================================================================
* Each plate follows its control bit through two inverters on VDDA. The
* capacitors themselves are units of the cim_column array. In power-down the
* DAC plates rest at VDDA, so the NMOS plate drivers sit off with the full
* supply across them; they pull down through a footer that PDA turns off.
.subckt cdac DAC0 DAC1 DAC2 DAC3 DAC4 HALF DB0 DB1 DB2 DB3 DB4 DBH RPC RPD PDA VDD VSS

* first stage
* PMOS at 0.3 um length: these sit off with the full supply across them while
* the DAC rests at VDDA, and the long device leaks a tenth as much. Each stage
* keeps the 16-unit stage's first ratio of 0.24 um (PMOS) and 0.12 um (NMOS)
* per um of plate-driver gate.
XFP4   nd4  DAC4 VDD  VDD  sg13_lv_pmos w=1.47u l=0.30u  $ plate-driver gate of 6.2 um, 6.6 um since XDN4 was widened
XFN4   nd4  DAC4 VSS  VSS  sg13_lv_nmos w=0.73u l=0.13u
XFP3   nd3  DAC3 VDD  VDD  sg13_lv_pmos w=0.91u l=0.30u  $ 3.9 um
XFN3   nd3  DAC3 VSS  VSS  sg13_lv_nmos w=0.46u l=0.13u
XFP2   nd2  DAC2 VDD  VDD  sg13_lv_pmos w=0.60u l=0.30u  $ 2.5 um
XFN2   nd2  DAC2 VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u
XFP1   nd1  DAC1 VDD  VDD  sg13_lv_pmos w=0.39u l=0.30u  $ 1.7 um
XFN1   nd1  DAC1 VSS  VSS  sg13_lv_nmos w=0.20u l=0.13u
XFP0   nd0  DAC0 VDD  VDD  sg13_lv_pmos w=0.30u l=0.30u  $ minimum for the last two
XFN0   nd0  DAC0 VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u
XFPH   ndh  HALF VDD  VDD  sg13_lv_pmos w=0.30u l=0.30u
XFNH   ndh  HALF VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u

* plate drivers
* Each pair holds the RC of the 16-unit stage's first sizing, 1.1 kOhm into
* 160 fF, on its own plate net: its units plus the extracted wiring of the
* first drawn column (DB4 136 fF, DB3 103 fF, DB2 81 fF, DB1 58 fF, DB0 10 fF,
* DBH 50 fF) and the estimate below. The column as drawn now, with VSS lines
* between the plate lines, gives 113, 90, 74, 54, 9 and 49 fF, so the drivers
* keep some margin. Sizer queries cdac.XDN4 to cdac.XDPH.
XDP4   DB4  nd4  VDD  VDD  sg13_lv_pmos w=4.67u l=0.13u  $ 16 units, 297 fF: 595 Ohm
XDN4   DB4  nd4  nsrc VSS  sg13_lv_nmos w=1.94u l=0.13u  $ the trial edge: 452 Ohm, which with the footer in series settles as 595 Ohm alone did not
XDP3   DB3  nd3  VDD  VDD  sg13_lv_pmos w=2.86u l=0.13u  $ 8 units, 183 fF: 963 Ohm
XDN3   DB3  nd3  nsrc VSS  sg13_lv_nmos w=0.99u l=0.13u
XDP2   DB2  nd2  VDD  VDD  sg13_lv_pmos w=1.87u l=0.13u  $ 4 units, 121 fF: 1.46 kOhm
XDN2   DB2  nd2  nsrc VSS  sg13_lv_nmos w=0.69u l=0.13u
XDP1   DB1  nd1  VDD  VDD  sg13_lv_pmos w=1.19u l=0.13u  $ 2 units, 78 fF: 2.26 kOhm
XDN1   DB1  nd1  nsrc VSS  sg13_lv_nmos w=0.46u l=0.13u
XDP0   DB0  nd0  VDD  VDD  sg13_lv_pmos w=0.28u l=0.13u  $ 1 unit, 20 fF: 8.8 kOhm
XDN0   DB0  nd0  nsrc VSS  sg13_lv_nmos w=0.15u l=0.13u  $ minimum, below 8.8 kOhm
XDPH   DBH  ndh  VDD  VDD  sg13_lv_pmos w=1.66u l=0.30u  $ half unit, two Cu in series, 55 fF: 3.2 kOhm; long, as it sits off in power-down
XDNH   DBH  ndh  VSS  VSS  sg13_lv_nmos w=0.33u l=0.13u

* replica plate holders
* The plates on SL sit behind their drivers' on-resistance, so a comparator
* kick lifts SL further than a REF whose plates were tied to a rail. REF's
* plates rest on VDDA through the same resistance, so the kick is common to
* both lines. PMOS holders track the plate paths, which are PMOS at the first
* trial (DAC plates at VDDA, active cells through XTGP and the driver).
* XRPD first held the DAC's 31.5 units through 560 Ohm, the first 1.1 kOhm
* 16-unit driver scaled to 31.5 units. With the drivers resized for the drawn
* wiring, the plates on SL answer faster than that, and the column's threshold
* sat at +0.11 to +0.14 count; 360 Ohm gave +0.04 and 300 Ohm -0.013 to
* +0.005 count over the five corners.
XRPC   RPC  VSS  VDD  VDD  sg13_lv_pmos w=8.02u l=0.13u  $ 350 Ohm, a cell plate path over 16 (sizer query cdac.XRPC)
XRPD   RPD  VSS  VDD  VDD  sg13_lv_pmos w=9.37u l=0.13u  $ 300 Ohm, set in column_threshold on the drawn column (sizer query cdac.XRPD)

* power-down footer under the NMOS plate drivers of the DAC
* XDNH is left out: the half unit's plate rests at VSS in power-down, with its
* NMOS on. The footer's width is set by its leakage, not by a sizer query: in
* block_leakage at ff_1v32_85c, 4 um left the converter at 19.70 nA and 5 um
* at 20.08 nA against 20 nA, and XDN4 was widened so that the 16-unit edge
* still settles (dac_settle 1.63 ns at ss_1v08_0c).
XFTP   pdan PDA  VDD  VDD  sg13_lv_pmos w=0.30u l=0.30u  $ least width; long, as it sits off in power-down
XFTN   pdan PDA  VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u  $ least width; drives only the footer's gate
XFOOT  nsrc pdan VSS  VSS  sg13_lv_nmos w=4.00u l=0.13u  $ off in power-down; about 200 Ohm at ss (sizer tables) on every trial edge

* estimated wire loads from the drivers to the column's pins
Cdb4   DB4  VSS  4.0f
Cdb3   DB3  VSS  2.0f
Cdb2   DB2  VSS  1.0f
Cdb1   DB1  VSS  0.6f
Cdb0   DB0  VSS  0.4f
Cdbh   DBH  VSS  0.4f
Cnsrc  nsrc VSS  2.0f                                    $ footer strap under the five drivers
Crpc   RPC  VSS  4.0f                                    $ strap across the 16 replica cell units
Crpd   RPD  VSS  8.0f                                    $ strap across the 32 replica DAC and half units
.ends cdac
