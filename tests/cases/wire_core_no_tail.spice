* A core whose tail is missing
.subckt vco_core VDD VSS
X0 VSS__t0 TP__t0 VSS__t1 VSS__t2 sg13_lv_nmos w=10u l=1u
Rw0 VSS VSS__t1 0.5
Rw1 VDD VDD__n0 0.5
.ends vco_core
