* meerkat_input: complementary pairs with constant-gm current switching
.subckt meerkat_input INP INN VBPT VSW VBPA NP NM PP PM ENB VDD VSS

* Tail, 32 uA fast and 3.2 uA slow, same density as the scaled root. The fast-mode gain
* margin goes as the cascodes' gm over the input gm, so the tail was cut from 40 uA.
XM0 PT VBPT VDD VDD sg13_hv_pmos w=64u l=2u ng=8

* p pair near IC 1 (gm/ID 17), wells at the tail node
XM1 PP INP PT PT sg13_hv_pmos w=240u l=1u ng=24
XM2 PM INN PT PT sg13_hv_pmos w=240u l=1u ng=24

* current switch: takes the tail once the common mode nears VSW
XM3 SWD VSW PT PT sg13_hv_pmos w=60u l=1u ng=6

* Switch mirror at 0.8, about the p pair's gm over the n pair's at the same current, so the
* n-only range gives the same gm as the p-only one; XM6 feeds the adders In/2
XM4 SWD SWD VSS VSS sg13_hv_nmos w=40u l=2u ng=5
XM5 NT SWD VSS VSS sg13_hv_nmos w=32u l=2u ng=4
XM6 VBPA SWD VSS VSS sg13_hv_nmos w=16u l=2u ng=2

* n pair at gm/ID 20, close to the p pair's gm at full tail
XM7 NP INP NT VSS sg13_hv_nmos w=90u l=1u ng=9
XM8 NM INN NT VSS sg13_hv_nmos w=90u l=1u ng=9

* In/2 back into each top node, so the floating branches carry a constant current. A small
* step at the hand-over moves the split, and with the diode at In/4 and 2 um devices VBPA
* left a 30 uV tail in the settling at ss_hot, so the diode runs at In/2 and all three at 1 um.
XM9 VBPA VBPA VDD VDD sg13_hv_pmos w=40u l=1u ng=4
XM10 NP VBPA VDD VDD sg13_hv_pmos w=40u l=1u ng=4
XM11 NM VBPA VDD VDD sg13_hv_pmos w=40u l=1u ng=4

* Power-down clamps on the tail node and the switch-mirror gate. Left free, both kept their
* enabled levels through power-down, and at the next wake-up the input stage conducted ahead of
* the top sources, with both output devices on.
XM12 PT ENB VSS VSS sg13_hv_nmos w=1u l=0.45u
XM13 SWD ENB VSS VSS sg13_hv_nmos w=1u l=0.45u
.ends meerkat_input
