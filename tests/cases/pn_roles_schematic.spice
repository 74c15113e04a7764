* Test input written for tests/test_figures.py: vco_core with the schematic's
* device names, a second subcircuit that must be ignored, and a continuation line
.subckt other TP TN VSS
XMN9 TP TN VSS VSS sg13_lv_nmos w=1u l=1u
.ends
.subckt vco_core VDD VSS TP TN TAILG VCTRL
XMT VT TAILG VDD VDD sg13_lv_pmos w=855u l=1.5u ng=38 m=1
XMP1 TP TN VT VT sg13_lv_pmos w=320u l=0.8u ng=32 m=1
XMP2 TN TP VT VT
+ sg13_lv_pmos w=320u l=0.8u ng=32 m=1
XMN1 TP TN VSS VSS sg13_lv_nmos w=200u l=1u ng=20 m=1
XMN2 TN TP VSS VSS sg13_lv_nmos w=200u l=1u ng=20 m=1
XMD VT VT VT VT sg13_lv_pmos w=40u l=0.8u ng=4 m=1
XC1 TP G1 cap_cmim w=15u l=15u
.ends
