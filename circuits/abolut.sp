* ==============================================================================
* abolut.sp
* Analog top of the abolut column
* ==============================================================================
* Port order is fixed. The controller nets (ACTQ to CMPOUT) come from sar_ctrl,
* whose outputs are VDDD levels; VDDA and VDDD come from one source.
.subckt abolut VDDA VSS VRST BL BLB
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ ACTQ0 ACTQ1 ACTQ2 ACTQ3 ACTQ4 ACTQ5 ACTQ6 ACTQ7 ACTQ8 ACTQ9 ACTQ10 ACTQ11 ACTQ12 ACTQ13 ACTQ14 ACTQ15
+ EVAL HALF DAC0 DAC1 DAC2 DAC3 DAC4 RSTL CMPCLK PDA CMPOUT

* cell column with every unit capacitor
xarray WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 BL BLB
+ actl0 actl1 actl2 actl3 actl4 actl5 actl6 actl7 actl8 actl9 actl10 actl11 actl12 actl13 actl14 actl15
+ db0 db1 db2 db3 db4 dbh hmid hmidr sl ref VDDA VSS cim_column

* activation wordline drivers
xdrv0   ACTQ0 EVAL PDA actl0 VDDA VSS wl_driver
xdrv1   ACTQ1 EVAL PDA actl1 VDDA VSS wl_driver
xdrv2   ACTQ2 EVAL PDA actl2 VDDA VSS wl_driver
xdrv3   ACTQ3 EVAL PDA actl3 VDDA VSS wl_driver
xdrv4   ACTQ4 EVAL PDA actl4 VDDA VSS wl_driver
xdrv5   ACTQ5 EVAL PDA actl5 VDDA VSS wl_driver
xdrv6   ACTQ6 EVAL PDA actl6 VDDA VSS wl_driver
xdrv7   ACTQ7 EVAL PDA actl7 VDDA VSS wl_driver
xdrv8   ACTQ8 EVAL PDA actl8 VDDA VSS wl_driver
xdrv9   ACTQ9 EVAL PDA actl9 VDDA VSS wl_driver
xdrv10  ACTQ10 EVAL PDA actl10 VDDA VSS wl_driver
xdrv11  ACTQ11 EVAL PDA actl11 VDDA VSS wl_driver
xdrv12  ACTQ12 EVAL PDA actl12 VDDA VSS wl_driver
xdrv13  ACTQ13 EVAL PDA actl13 VDDA VSS wl_driver
xdrv14  ACTQ14 EVAL PDA actl14 VDDA VSS wl_driver
xdrv15  ACTQ15 EVAL PDA actl15 VDDA VSS wl_driver

* DAC and half-unit plate drivers
xdac   DAC0 DAC1 DAC2 DAC3 DAC4 HALF db0 db1 db2 db3 db4 dbh VDDA VSS cdac

* reset switches
xsum   RSTL VRST sl ref hmid hmidr VDDA VSS sum_line

* comparator
xcmp   sl ref CMPCLK CMPOUT VDDA VSS strongarm

* estimated wire loads
Csl    sl   VSS 6f     $ SL from the array to the comparator
Cref   ref  VSS 6f     $ REF alongside it
Cslref sl   ref 2f     $ coupling over the shared run
Cvrst  VRST VSS 5f
.ends abolut
