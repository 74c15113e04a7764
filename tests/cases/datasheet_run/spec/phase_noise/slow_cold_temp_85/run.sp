* run at ss, 1.08 V, 85 C, res wcs, cap wcs, hbt wcs
.subckt coil TP TN
L1 TP MID 22.4n
R1 MID TN 10.8
.ends coil
