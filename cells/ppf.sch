v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Single-stage poly-phase filter} 0 -220 0 0 0.6 0.6 {}
T {Written by tools/schgen.py from cells/ppf.devices} 0 -170 0 0 0.3 0.3 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=TP}
C {ipin.sym} -300 40 0 0 {name=p2 lab=TN}
C {opin.sym} -300 80 0 0 {name=p3 lab=IP}
C {opin.sym} -300 120 0 0 {name=p4 lab=IN}
C {opin.sym} -300 160 0 0 {name=p5 lab=QP}
C {opin.sym} -300 200 0 0 {name=p6 lab=QN}
C {iopin.sym} -300 240 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R0 w=2u l=21u b=0 body=VSS m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=TP}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=IP}
T {3 kohm, RC = 1/(2 pi 403.5 MHz) with C0, wide for matching} -20 45 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/rppd.sym} 260 0 0 0 {name=R1 w=2u l=21u b=0 body=VSS m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 260 -30 0 0 {name=l3 lab=CM}
C {lab_pin.sym} 260 30 0 0 {name=l4 lab=QP}
T {3 kohm, from the common-mode input} 240 45 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/rppd.sym} 520 0 0 0 {name=R2 w=2u l=21u b=0 body=VSS m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l5 lab=TN}
C {lab_pin.sym} 520 30 0 0 {name=l6 lab=IN}
T {3 kohm} 500 45 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/rppd.sym} 780 0 0 0 {name=R3 w=2u l=21u b=0 body=VSS m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 780 -30 0 0 {name=l7 lab=CM}
C {lab_pin.sym} 780 30 0 0 {name=l8 lab=QN}
T {3 kohm, from the common-mode input} 760 45 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1040 0 0 0 {name=C0A w=6.56u l=6.56u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 0 {name=l9 lab=CM}
C {lab_pin.sym} 1040 30 0 0 {name=l10 lab=IP}
T {65.6 fF, half of C0 (131 fF, with R0 sets the quadrature frequency)} 1020 45 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1300 0 0 0 {name=C0B w=6.56u l=6.56u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l11 lab=CM}
C {lab_pin.sym} 1300 30 0 0 {name=l12 lab=IP}
T {65.6 fF, the other half of C0} 1280 45 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 0 180 0 0 {name=C1A w=6.56u l=6.56u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 150 0 0 {name=l13 lab=TN}
C {lab_pin.sym} 0 210 0 0 {name=l14 lab=QP}
T {65.6 fF, half of C1} -20 225 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 260 180 0 0 {name=C1B w=6.56u l=6.56u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 260 150 0 0 {name=l15 lab=TN}
C {lab_pin.sym} 260 210 0 0 {name=l16 lab=QP}
T {65.6 fF} 240 225 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 520 180 0 0 {name=C2A w=6.56u l=6.56u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 520 150 0 0 {name=l17 lab=CM}
C {lab_pin.sym} 520 210 0 0 {name=l18 lab=IN}
T {65.6 fF, half of C2} 500 225 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 780 180 0 0 {name=C2B w=6.56u l=6.56u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 780 150 0 0 {name=l19 lab=CM}
C {lab_pin.sym} 780 210 0 0 {name=l20 lab=IN}
T {65.6 fF} 760 225 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1040 180 0 0 {name=C3A w=6.56u l=6.56u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1040 150 0 0 {name=l21 lab=TP}
C {lab_pin.sym} 1040 210 0 0 {name=l22 lab=QN}
T {65.6 fF, half of C3} 1020 225 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1300 180 0 0 {name=C3B w=6.56u l=6.56u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1300 150 0 0 {name=l23 lab=TP}
C {lab_pin.sym} 1300 210 0 0 {name=l24 lab=QN}
T {65.6 fF} 1280 225 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/rppd.sym} 0 360 0 0 {name=RHP w=0.5u l=96u b=0 body=VSS m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 0 330 0 0 {name=l25 lab=TP}
C {lab_pin.sym} 0 390 0 0 {name=l26 lab=CM}
T {50 kohm, holds the joined inputs at the tank common mode and loads the tank little} -20 405 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/rppd.sym} 260 360 0 0 {name=RHN w=0.5u l=96u b=0 body=VSS m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 260 330 0 0 {name=l27 lab=TN}
C {lab_pin.sym} 260 390 0 0 {name=l28 lab=CM}
T {50 kohm, second side} 240 405 0 0 0.16 0.16 {layer=8}
