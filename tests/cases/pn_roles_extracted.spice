* Test input written for tests/test_figures.py: vco_core as an extracted
* netlist names it, renumbered devices and lower-case inner nets
.subckt vco_core VDD VSS TP TN TAILG VCTRL PD
X0 s2n BANK2 s2p VSS sg13_lv_nmos w=160u l=0.13u ng=40
X2 VSS TN TP VSS sg13_lv_nmos w=200u l=1u ng=20
X6 vt TP TN vt sg13_lv_pmos w=320u l=0.8u ng=32
X8 vt TAILG VDD VDD sg13_lv_pmos w=855u l=1.5u ng=38
X14 TN TP VSS VSS sg13_lv_nmos w=200u l=1u ng=20
X30 TP TN vt vt sg13_lv_pmos w=320u l=0.8u ng=32
X76 vt vt vt vt sg13_lv_pmos w=40u l=0.8u ng=4
X84 TN gna cap_cmim l=44u w=44u
.ends
