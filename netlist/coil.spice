* Tank coil
* 22.4 nH with 10.8 ohm in series, Q = 5.2 at 400 MHz
.subckt coil TP TN
L1 TP MID 22.4n
R1 MID TN 10.8
.ends coil
