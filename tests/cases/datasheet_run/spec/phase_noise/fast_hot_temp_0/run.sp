* run at ff, 1.32 V, 0 C, res bcs, cap bcs, hbt bcs
.subckt coil TP TN
L1 TP MID 22.4n
R1 MID TN 10.8
.ends coil
