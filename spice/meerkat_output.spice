* meerkat_output: floating class-AB control and common-source output devices
.subckt meerkat_output GP GN VABP VABN EN ENB MODE MODEB OUT VDD VSS

* class-AB control; the pMOS sits in a well tied to GP
XM0 GN VABP GP GP sg13_hv_pmos w=10u l=1u
* The control nMOS holds GP - GN, 2.6 V at 3.6 V, and its substrate current leaves GP and grows
* as GN falls. In slow mode only the narrow, long device conducts, at low gm/ID, so that this
* current can't outweigh the cascodes' output conductance and turn the open-loop gain negative.
* The wide device joins in fast mode, where it keeps the VABN stack out of the rail. In slow
* mode its gate is tied to its source, so no node is left floating.
XM1 GP VABN GN VSS sg13_hv_nmos w=0.5u l=4u
XM12 GP VABNF GN VSS sg13_hv_nmos w=4u l=1u
XM13 VABNF MODE VABN VSS sg13_hv_nmos w=1u l=0.45u
XM15 VABNF MODEB VABN VDD sg13_hv_pmos w=2u l=0.45u
XM14 VABNF MODEB GN VSS sg13_hv_nmos w=1u l=0.45u

* output devices, 300 uA at rest in fast mode, gm/ID about 12; the nMOS is long because
* its DIBL at VDS near VDD would otherwise raise the slow-mode current at the top of the range
XM2 OUT GP VDD VDD sg13_hv_pmos w=120u l=0.5u ng=12
XM3 OUT GN VSS VSS sg13_hv_nmos w=51u l=1u ng=5

* Three quarters of each output device is parked in slow mode. The remaining quarter then runs
* at four times the density, which lifts GP and GN by about 60 mV from the rails and keeps the
* summing-stage cascodes in saturation at the fast hot corner.
XM4 OUT GPFAST VDD VDD sg13_hv_pmos w=360u l=0.5u ng=36
XM5 GPFAST MODEB GP VDD sg13_hv_pmos w=4u l=0.45u
XM6 GPFAST MODE VDD VDD sg13_hv_pmos w=2u l=0.45u
XM7 OUT GNFAST VSS VSS sg13_hv_nmos w=153u l=1u ng=15
XM8 GNFAST MODE GN VSS sg13_hv_nmos w=2u l=0.45u
XM9 GNFAST MODEB VSS VSS sg13_hv_nmos w=1u l=0.45u

* power-down: both output devices off, OUT left to the load
XM10 GP EN VDD VDD sg13_hv_pmos w=2u l=0.45u
XM11 GN ENB VSS VSS sg13_hv_nmos w=1u l=0.45u
.ends meerkat_output
