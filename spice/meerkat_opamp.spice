* meerkat_opamp: rail-to-rail class-AB op-amp macro
.subckt meerkat_opamp INP INN OUT EN MODE IBIAS VDD VSS

XBIAS IBIAS EN MODE VBPT VSW VBPS VBNS VBPA VCP VCN VABP VABN ENB MODEB VDD VSS meerkat_bias
XIN INP INN VBPT VSW VBPA NP NM PP PM VDD VSS meerkat_input
XSUM NP NM PP PM VBPS VCP VCN VABP GP GN VDD VSS meerkat_summing
XOUT GP GN VABP VABN EN ENB MODE MODEB OUT VDD VSS meerkat_output
* the compensation returns at the output-side folding nodes NP and PP
XCOMP OUT NP PP GP GN MODE MODEB EN ENB VDD VSS meerkat_comp

* estimated wire loads between blocks
XW0 VBPT VSS cparasitic c=15f
XW1 VSW VSS cparasitic c=15f
XW2 VBPS VSS cparasitic c=15f
XW3 VBNS VSS cparasitic c=15f
XW4 VBPA VSS cparasitic c=15f
XW5 VCP VSS cparasitic c=15f
XW6 VCN VSS cparasitic c=15f
XW7 VABP VSS cparasitic c=15f
XW8 VABN VSS cparasitic c=15f
XW9 ENB VSS cparasitic c=15f
XW10 MODEB VSS cparasitic c=15f
XW11 NP VSS cparasitic c=15f
XW12 NM VSS cparasitic c=15f
XW13 PP VSS cparasitic c=15f
XW14 PM VSS cparasitic c=15f
XW15 GP VSS cparasitic c=15f
XW16 GN VSS cparasitic c=15f
XW17 OUT VSS cparasitic c=50f
.ends meerkat_opamp
