* meerkat_bias: reference tree, cascode and class-AB references, power-down clamps
.subckt meerkat_bias IBIAS EN MODE VBPT VSW VBPS VBNS VBPA VCP VCN VABP VABN ENB MODEB VDD VSS

* enable and mode inverters
XMIE1 ENB EN VSS VSS sg13_hv_nmos w=1u l=0.45u
XMIE2 ENB EN VDD VDD sg13_hv_pmos w=2u l=0.45u
XMIM1 MODEB MODE VSS VSS sg13_hv_nmos w=1u l=0.45u
XMIM2 MODEB MODE VDD VDD sg13_hv_pmos w=2u l=0.45u

* root: IBIAS is cut off in power-down so the pin draws nothing
XMRS NR EN IBIAS VSS sg13_hv_nmos w=4u l=0.45u
* 5 uA at 0.5 uA/um, IC about 5
XMR0 NR NR VSS VSS sg13_hv_nmos w=10u l=2u

* unscaled legs from the root
* 1 uA feed into the scaled root
XMR1 VBPT NR VSS VSS sg13_hv_nmos w=2u l=2u
* 1 uA through the switch-reference stack
XMR2 VSW NR VSS VSS sg13_hv_nmos w=2u l=2u
* 2 uA through the VCP level shift, and 14 uA more in fast mode so that VCP settles inside
* the wake-up
XMR3 VCP NR VSS VSS sg13_hv_nmos w=4u l=2u
XMR5 VCP NFAST VSS VSS sg13_hv_nmos w=28u l=2u ng=4
XMR6 NFAST MODE NR VSS sg13_hv_nmos w=1u l=0.45u
XMR7 NFAST MODEB VSS VSS sg13_hv_nmos w=1u l=0.45u
* 1 uA into the VCN feed diode
XMR4 VCNREF NR VSS VSS sg13_hv_nmos w=2u l=2u

* scaled root, also the tail gate: 1 uA into 2 um (fast) or 20 um (slow)
XMP0 VBPT VBPT VDD VDD sg13_hv_pmos w=2u l=2u
XMP1 PSLOW VBPT VDD VDD sg13_hv_pmos w=18u l=2u ng=2
XMP2 PSLOW MODE VBPT VDD sg13_hv_pmos w=2u l=0.45u

* VBNS leg, 16 uA in fast mode so the node settles inside the wake-up budget
XMN0 VBNS VBPT VDD VDD sg13_hv_pmos w=32u l=2u ng=4
XMN1 VBNS VBNS VSS VSS sg13_hv_nmos w=24u l=2u ng=2

* VBPS leg, 16 uA, diode at the top sources' density (0.125 uA/um), degenerated like them
XMS0 VBPS VBNS VSS VSS sg13_hv_nmos w=24u l=2u ng=2
XMS1 VBPS VBPS SBPS VDD sg13_hv_pmos w=128u l=2u ng=16
XRS1 VDD SBPS VSS rppd w=2u l=28.75u

* switch reference: two pMOS drops below VDD, mode independent
XMW1 SWREF SWREF VDD VDD sg13_hv_pmos w=16u l=2u ng=2
XMW2 VSW VSW SWREF SWREF sg13_hv_pmos w=16u l=2u ng=2

* VCP: 0.3 V across rppd at 16 uA in fast mode and 0.25 V at 2 uA in slow mode, where the
* output pMOS leaves the top cascode less room, then a diode at the cascodes' density in each mode
XRCP0 VDD RCP1 VSS rppd w=0.5u l=204u
XMCPR RCP1 MODEB VDD VDD sg13_hv_pmos w=16u l=0.45u ng=2
XRCP1 RCP1 RCP VSS rppd w=0.5u l=34.8u
XMC0 VCP VCP RCP VDD sg13_hv_pmos w=96u l=1u ng=8
XMC1 CPSLOW VCP RCP VDD sg13_hv_pmos w=24u l=1u ng=2
XMC2 CPSLOW MODE VCP VDD sg13_hv_pmos w=2u l=0.45u

* VCN: the same from below, fed from a small diode of its own. Fed from the switch
* reference, it waited for the 1 uA that charges the switch gate and came up last after EN.
* Fast mode adds 14 uA, so VCN sits behind an eighth of the resistance and the kick that
* the summing nodes give it through the bottom cascodes dies out inside a small step's settling.
XMD4 VCNREF VCNREF VDD VDD sg13_hv_pmos w=2u l=1u
XMD0 VCN VCNREF VDD VDD sg13_hv_pmos w=4u l=1u
XMD5 VCN DFAST VDD VDD sg13_hv_pmos w=28u l=1u ng=4
XMD6 DFAST MODEB VCNREF VDD sg13_hv_pmos w=2u l=0.45u
XMD7 DFAST MODE VDD VDD sg13_hv_pmos w=2u l=0.45u
XMD1 VCN VCN RCN VSS sg13_hv_nmos w=38.4u l=1u ng=8
XMD2 CNSLOW VCN RCN VSS sg13_hv_nmos w=9.6u l=1u ng=2
XMD3 CNSLOW MODEB VCN VSS sg13_hv_nmos w=2u l=0.45u

* shift 0.33 V at 16 uA in fast mode, which leaves room for the bottom mirror's degeneration,
* and 0.25 V at 2 uA in slow mode
XRCN0 RCN RCN1 VSS rppd w=0.5u l=39.6u
XMCNR RCN1 MODE VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2
XRCN1 RCN1 VSS VSS rppd w=0.5u l=204u

* VABP stack: output-pMOS replica and control-pMOS replica in its own well; the replica
* follows the part of the output device that is active in each mode
XMA0 ABP1 ABP1 VDD VDD sg13_hv_pmos w=8u l=0.5u
XMA1 ABPFAST ABP1 VDD VDD sg13_hv_pmos w=3.6u l=0.5u
XMA2 ABPFAST MODEB ABP1 VDD sg13_hv_pmos w=2u l=0.45u
XMA3 VABP VABP ABP1 ABP1 sg13_hv_pmos w=10u l=1u
XMA4 VABP VBNS VSS VSS sg13_hv_nmos w=15u l=2u ng=2

* VABN stack: output-nMOS replica and control-nMOS replica, body at VSS like the control device;
* both follow the parts of the output and control devices that are active in each mode
XMB0 ABN1 ABN1 VSS VSS sg13_hv_nmos w=3.4u l=1u
XMB1 ABNFAST ABN1 VSS VSS sg13_hv_nmos w=1.5u l=1u
XMB2 ABNFAST MODE ABN1 VSS sg13_hv_nmos w=2u l=0.45u
XMB3 VABN VABN ABN1 VSS sg13_hv_nmos w=0.5u l=4u
XMB5 VABN ABNCTRL ABN1 VSS sg13_hv_nmos w=4u l=1u
* transmission gate, because at 2.7 V and -40 C an nMOS alone is below threshold at VABN
XMB6 ABNCTRL MODE VABN VSS sg13_hv_nmos w=1u l=0.45u
XMB8 ABNCTRL MODEB VABN VDD sg13_hv_pmos w=2u l=0.45u
XMB7 ABNCTRL MODEB ABN1 VSS sg13_hv_nmos w=1u l=0.45u
* Fed from the scaled root rather than from VBPS, so that VABN rises ahead of VABP after EN
* and the class-AB control can't turn both output devices on.
XMB4 VABN VBPT VDD VDD sg13_hv_pmos w=12.5u l=2u ng=2

* power-down clamps
XMK0 NR ENB VSS VSS sg13_hv_nmos w=1u l=0.45u
XMK1 VBPT EN VDD VDD sg13_hv_pmos w=2u l=0.45u
XMK2 VBNS ENB VSS VSS sg13_hv_nmos w=1u l=0.45u
XMK3 VBPS EN VDD VDD sg13_hv_pmos w=2u l=0.45u
XMK4 VSW EN VDD VDD sg13_hv_pmos w=2u l=0.45u
XMK5 VBPA EN VDD VDD sg13_hv_pmos w=2u l=0.45u
XMK6 VCP EN VDD VDD sg13_hv_pmos w=2u l=0.45u
XMK7 VCN ENB VSS VSS sg13_hv_nmos w=1u l=0.45u
XMK10 VCNREF EN VDD VDD sg13_hv_pmos w=2u l=0.45u
XMK8 VABP EN VDD VDD sg13_hv_pmos w=2u l=0.45u
XMK9 VABN ENB VSS VSS sg13_hv_nmos w=1u l=0.45u
.ends meerkat_bias
