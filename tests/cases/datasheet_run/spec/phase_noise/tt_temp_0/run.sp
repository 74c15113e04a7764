* run at tt, 1.2 V, 0 C
.subckt coil TP TN
L1 TP MID 22.4n
R1 MID TN 10.8
.ends coil
