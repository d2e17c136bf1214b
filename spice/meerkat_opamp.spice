* meerkat_opamp: rail-to-rail class-AB op-amp macro
.subckt meerkat_opamp INP INN OUT EN MODE IBIAS VDD VSS

XBIAS IBIAS EN MODE VBPT VSW VBPS VBNS VBPA VCP VCN VABP VABN ENB MODEB VDD VSS meerkat_bias
XIN INP INN VBPT VSW VBPA NP NM PP PM ENB VDD VSS meerkat_input
XSUM NP NM PP PM VBPS VCP VCN VABP GP GN ENB MODE VDD VSS meerkat_summing
XOUT GP GN VABP VABN EN ENB MODE MODEB OUT VDD VSS meerkat_output
* the compensation returns at the output-side folding nodes NP and PP
XCOMP OUT NP PP GP GN MODE MODEB EN ENB VDD VSS meerkat_comp
.ends meerkat_opamp
