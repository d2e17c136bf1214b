* meerkat_summing: folded-cascode summing stage with the floating current source
.subckt meerkat_summing NP NM PP PM VBPS VCP VCN VABP GP GN VDD VSS

* top sources, 20 uA fast, IC about 3 with long L
XM0 NM VBPS VDD VDD sg13_hv_pmos w=160u l=2u ng=16
XM1 NP VBPS VDD VDD sg13_hv_pmos w=160u l=2u ng=16

* Top cascodes, below IC 1, 1 um long for output resistance. Their gm damps the inner loop
* that the cascode Miller capacitors close through the output stage, so they were doubled
* to lift the fast-mode gain margin.
XM2 LP VCP NM VDD sg13_hv_pmos w=240u l=1u ng=24
XM3 GP VCP NP VDD sg13_hv_pmos w=240u l=1u ng=24

* Floating source: a pMOS at the control pMOS's density, gate at VABP, so LP sits near GP.
* Its nMOS twin was left out because the mirror diode holds LN below GN, so the nMOS took the
* whole branch and dropped LP to triode.
XM4 LN VABP LP LP sg13_hv_pmos w=16u l=1u ng=2

* bottom cascodes, below IC 1, doubled with the top ones
XM6 LN VCN PM VSS sg13_hv_nmos w=96u l=1u ng=8
XM7 GN VCN PP VSS sg13_hv_nmos w=96u l=1u ng=8

* bottom mirror, input at the left cascode drain
XM8 PM LN VSS VSS sg13_hv_nmos w=120u l=2u ng=12
XM9 PP LN VSS VSS sg13_hv_nmos w=120u l=2u ng=12
.ends meerkat_summing
