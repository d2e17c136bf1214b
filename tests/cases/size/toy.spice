* toy_top: two levels of subcircuits for the drawn-size parser
.subckt toy_leaf D G S VDD VSS
* fingers keep the total width
XM1 D G S VDD sg13_hv_pmos w=12u l=0.5u ng=4
XM2 D G VSS VSS sg13_hv_nmos
+ w = 3.4u l=1u m=2
XM3 D G VSS VSS sg13_hv_nmos l=1u
XW0 D VSS cparasitic c=5f
.ends toy_leaf

.subckt toy_top A B VDD VSS
XLEAF A B VDD VDD VSS toy_leaf
.ends toy_top
