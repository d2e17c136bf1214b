* meerkat_comp: cascode Miller capacitors, with plain Miller capacitors added in slow mode
.subckt meerkat_comp OUT CCP CCN GP GN MODE MODEB EN ENB VDD VSS

* 5.6 pF to the cascode sources, bottom plates on OUT, the stiffest node. 2.1 pF returns at
* CCP, which follows VDD, and 3.5 pF at CCN, which follows VSS, so less supply ripple reaches
* OUT. With a quarter or less at CCP the extracted core's gain margin fell under 10 dB with the
* input near VDD, where the n pair drives the top cascodes alone.
XC0 CCP OUT cap_cmim w=43.2u l=32.4u
XC1 CCN OUT cap_cmim w=43.2u l=54u

* Slow-mode pair, switched in at the output gates. Returned at the cascode sources as well,
* it closed an inner loop through the cascodes' small slow-mode gm that rang at 15 to 25 MHz
* whenever the output stage carried the load current near a rail.
XC2 CPSLOW OUT cap_cmim w=43.2u l=21.6u
XC3 CNSLOW OUT cap_cmim w=43.2u l=21.6u
XM0 CPSLOW MODE GP VDD sg13_hv_pmos w=4u l=0.45u
XM1 CNSLOW MODEB GN VSS sg13_hv_nmos w=2u l=0.45u

* Gate-to-gate capacitor, 2.5 pF, with its bottom plate on GP. The p pair's signal lands on GN
* alone, and while OUT sources the load the output nMOS idles near its minimum, so the only
* other path on to GP is the control nMOS, which is narrow in slow mode. Across the gates the
* capacitor carries that signal near the slow-mode crossing. It shares the left column of the
* array with the slow pair, which is 1.4 pF on each side.
XC4 GN GP cap_cmim w=42.8u l=39.1u

* fast mode: free plates tied to OUT, so they hold no charge and stay inside the rails
XM2 CPSLOW MODE OUT VSS sg13_hv_nmos w=1u l=0.45u
XM3 CPSLOW MODEB OUT VDD sg13_hv_pmos w=2u l=0.45u
XM4 CNSLOW MODE OUT VSS sg13_hv_nmos w=1u l=0.45u
XM5 CNSLOW MODEB OUT VDD sg13_hv_pmos w=2u l=0.45u

* power-down clamps
XM6 CCP EN VDD VDD sg13_hv_pmos w=2u l=0.45u
XM7 CCN ENB VSS VSS sg13_hv_nmos w=1u l=0.45u
.ends meerkat_comp
