v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Comparator window reference} 0 -220 0 0 0.6 0.6 {}
T {Written by tools/schgen.py from cells/window_ref.devices} 0 -170 0 0 0.3 0.3 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 80 0 0 {name=p3 lab=PD}
C {opin.sym} -300 120 0 0 {name=p4 lab=VH}
C {opin.sym} -300 160 0 0 {name=p5 lab=VL}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 w=4u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=TOP}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=PD}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {PD switch, 50 ohm on against a 120 kohm ladder} -20 45 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/rppd.sym} 260 0 0 0 {name=RT w=1u l=8u b=13 body=VSS m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 260 -30 0 0 {name=l5 lab=TOP}
C {lab_pin.sym} 260 30 0 0 {name=l6 lab=VH}
T {14 units of 2.1 kohm, 10 uA through the ladder at 1.2 V} 240 45 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/rppd.sym} 520 0 0 0 {name=RM w=1u l=8u b=27 body=VSS m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l7 lab=VH}
C {lab_pin.sym} 520 30 0 0 {name=l8 lab=VL}
T {28 units, the same unit as RT for ratio matching} 500 45 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/rppd.sym} 780 0 0 0 {name=RB w=1u l=8u b=13 body=VSS m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 780 -30 0 0 {name=l9 lab=VL}
C {lab_pin.sym} 780 30 0 0 {name=l10 lab=VSS}
T {14 units} 760 45 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1040 0 0 0 {name=CH w=30u l=30u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 0 {name=l11 lab=VH}
C {lab_pin.sym} 1040 30 0 0 {name=l12 lab=VSS}
T {1.35 pF holds VH against comparator kickback, 30 ns with the ladder} 1020 45 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1300 0 0 0 {name=CL w=30u l=30u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l13 lab=VL}
C {lab_pin.sym} 1300 30 0 0 {name=l14 lab=VSS}
T {same for VL} 1280 45 0 0 0.16 0.16 {layer=8}
C {capa.sym} 0 180 0 0 {name=CWH value=10f}
C {lab_pin.sym} 0 150 0 0 {name=l15 lab=VH}
C {lab_pin.sym} 0 210 0 0 {name=l16 lab=VSS}
T {estimated wire load} -20 225 0 0 0.16 0.16 {layer=8}
C {capa.sym} 260 180 0 0 {name=CWL value=10f}
C {lab_pin.sym} 260 150 0 0 {name=l17 lab=VL}
C {lab_pin.sym} 260 210 0 0 {name=l18 lab=VSS}
T {estimated wire load} 240 225 0 0 0.16 0.16 {layer=8}
