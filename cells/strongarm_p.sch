v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM comparator, PMOS input} 0 -220 0 0 0.6 0.6 {}
T {Written by tools/schgen.py from cells/strongarm_p.devices} 0 -170 0 0 0.3 0.3 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 80 0 0 {name=p3 lab=CLK}
C {ipin.sym} -300 120 0 0 {name=p4 lab=INP}
C {ipin.sym} -300 160 0 0 {name=p5 lab=INM}
C {opin.sym} -300 200 0 0 {name=p6 lab=OUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MCP w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=CLKB}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=CLK}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {drives the tail, four reset gates and the kickback pair} -20 45 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MCN w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=CLKB}
C {lab_pin.sym} 240 0 0 1 {name=l6 lab=CLK}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=VSS}
T {half the PMOS width for a centred trip point} 240 45 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MT w=4u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 30 0 0 {name=l9 lab=TAIL}
C {lab_pin.sym} 500 0 0 1 {name=l10 lab=CLKB}
C {lab_pin.sym} 540 -30 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=VDD}
T {tail switch, twice the NMOS width for the lower hole mobility} 500 45 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=M1 w=4u l=0.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 30 0 0 {name=l13 lab=P}
C {lab_pin.sym} 760 0 0 1 {name=l14 lab=INP}
C {lab_pin.sym} 800 -30 0 0 {name=l15 lab=TAIL}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=VDD}
T {2 um2 of gate for about 2 mV sigma of pair offset at 2.2 mV um} 760 45 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=M2 w=4u l=0.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 30 0 0 {name=l17 lab=Q}
C {lab_pin.sym} 1020 0 0 1 {name=l18 lab=INM}
C {lab_pin.sym} 1060 -30 0 0 {name=l19 lab=TAIL}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=VDD}
T {matches M1} 1020 45 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MKP w=4u l=0.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 30 0 0 {name=l21 lab=CLKB}
C {lab_pin.sym} 1280 0 0 1 {name=l22 lab=INP}
C {lab_pin.sym} 1320 -30 0 0 {name=l23 lab=CLKB}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=VDD}
T {channel on CLKB injects the charge that M1 gives INP as the tail rises} 1280 45 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 180 0 0 {name=MKM w=4u l=0.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 0 {name=l25 lab=CLKB}
C {lab_pin.sym} -20 180 0 1 {name=l26 lab=INM}
C {lab_pin.sym} 20 150 0 0 {name=l27 lab=CLKB}
C {lab_pin.sym} 20 180 0 0 {name=l28 lab=VDD}
T {same for M2, keeps the 1.35 pF reference tap still} -20 225 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 180 0 0 {name=M3 w=1u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 210 0 0 {name=l29 lab=X}
C {lab_pin.sym} 240 180 0 1 {name=l30 lab=Y}
C {lab_pin.sym} 280 150 0 0 {name=l31 lab=P}
C {lab_pin.sym} 280 180 0 0 {name=l32 lab=VDD}
T {latch PMOS, its offset is divided by the pair gain} 240 225 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 180 0 0 {name=M4 w=1u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 210 0 0 {name=l33 lab=Y}
C {lab_pin.sym} 500 180 0 1 {name=l34 lab=X}
C {lab_pin.sym} 540 150 0 0 {name=l35 lab=Q}
C {lab_pin.sym} 540 180 0 0 {name=l36 lab=VDD}
T {matches M3} 500 225 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 180 0 0 {name=M5 w=0.5u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 150 0 0 {name=l37 lab=X}
C {lab_pin.sym} 760 180 0 1 {name=l38 lab=Y}
C {lab_pin.sym} 800 210 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 800 180 0 0 {name=l40 lab=VSS}
T {latch NMOS, pulls the losing output back to VSS} 760 225 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 180 0 0 {name=M6 w=0.5u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 150 0 0 {name=l41 lab=Y}
C {lab_pin.sym} 1020 180 0 1 {name=l42 lab=X}
C {lab_pin.sym} 1060 210 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 1060 180 0 0 {name=l44 lab=VSS}
T {matches M5} 1020 225 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 180 0 0 {name=MRX w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 150 0 0 {name=l45 lab=X}
C {lab_pin.sym} 1280 180 0 1 {name=l46 lab=CLKB}
C {lab_pin.sym} 1320 210 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1320 180 0 0 {name=l48 lab=VSS}
T {resets X within 1 ns of CLK low} 1280 225 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 360 0 0 {name=MRY w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l49 lab=Y}
C {lab_pin.sym} -20 360 0 1 {name=l50 lab=CLKB}
C {lab_pin.sym} 20 390 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 20 360 0 0 {name=l52 lab=VSS}
T {matches MRX} -20 405 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 360 0 0 {name=MRP w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 330 0 0 {name=l53 lab=P}
C {lab_pin.sym} 240 360 0 1 {name=l54 lab=CLKB}
C {lab_pin.sym} 280 390 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 280 360 0 0 {name=l56 lab=VSS}
T {resets P so no memory of the last decision stays} 240 405 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 360 0 0 {name=MRQ w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 330 0 0 {name=l57 lab=Q}
C {lab_pin.sym} 500 360 0 1 {name=l58 lab=CLKB}
C {lab_pin.sym} 540 390 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 540 360 0 0 {name=l60 lab=VSS}
T {matches MRP} 500 405 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 360 0 0 {name=MIXP w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 390 0 0 {name=l61 lab=XB}
C {lab_pin.sym} 760 360 0 1 {name=l62 lab=X}
C {lab_pin.sym} 800 330 0 0 {name=l63 lab=VDD}
C {lab_pin.sym} 800 360 0 0 {name=l64 lab=VDD}
T {keeps the state-dependent load of the SR latch off X, where it shows as hysteresis} 760 405 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 360 0 0 {name=MIXN w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 330 0 0 {name=l65 lab=XB}
C {lab_pin.sym} 1020 360 0 1 {name=l66 lab=X}
C {lab_pin.sym} 1060 390 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 1060 360 0 0 {name=l68 lab=VSS}
T {minimum size to keep load on X small} 1020 405 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 360 0 0 {name=MIYP w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 390 0 0 {name=l69 lab=YB}
C {lab_pin.sym} 1280 360 0 1 {name=l70 lab=Y}
C {lab_pin.sym} 1320 330 0 0 {name=l71 lab=VDD}
C {lab_pin.sym} 1320 360 0 0 {name=l72 lab=VDD}
T {matches MIXP} 1280 405 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 540 0 0 {name=MIYN w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 510 0 0 {name=l73 lab=YB}
C {lab_pin.sym} -20 540 0 1 {name=l74 lab=Y}
C {lab_pin.sym} 20 570 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 20 540 0 0 {name=l76 lab=VSS}
T {matches MIXN} -20 585 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 540 0 0 {name=MAP1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 570 0 0 {name=l77 lab=OUT}
C {lab_pin.sym} 240 540 0 1 {name=l78 lab=YB}
C {lab_pin.sym} 280 510 0 0 {name=l79 lab=VDD}
C {lab_pin.sym} 280 540 0 0 {name=l80 lab=VDD}
T {NAND(YB, OUTB)} 240 585 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 540 0 0 {name=MAP2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 570 0 0 {name=l81 lab=OUT}
C {lab_pin.sym} 500 540 0 1 {name=l82 lab=OUTB}
C {lab_pin.sym} 540 510 0 0 {name=l83 lab=VDD}
C {lab_pin.sym} 540 540 0 0 {name=l84 lab=VDD}
T {NAND feedback input} 500 585 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 540 0 0 {name=MAN1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 510 0 0 {name=l85 lab=OUT}
C {lab_pin.sym} 760 540 0 1 {name=l86 lab=YB}
C {lab_pin.sym} 800 570 0 0 {name=l87 lab=MA}
C {lab_pin.sym} 800 540 0 0 {name=l88 lab=VSS}
T {NAND pull-down, series pair} 760 585 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 540 0 0 {name=MAN2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 510 0 0 {name=l89 lab=MA}
C {lab_pin.sym} 1020 540 0 1 {name=l90 lab=OUTB}
C {lab_pin.sym} 1060 570 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 1060 540 0 0 {name=l92 lab=VSS}
T {NAND pull-down, series pair} 1020 585 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 540 0 0 {name=MBP1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 570 0 0 {name=l93 lab=OUTB}
C {lab_pin.sym} 1280 540 0 1 {name=l94 lab=XB}
C {lab_pin.sym} 1320 510 0 0 {name=l95 lab=VDD}
C {lab_pin.sym} 1320 540 0 0 {name=l96 lab=VDD}
T {NAND(XB, OUT)} 1280 585 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 720 0 0 {name=MBP2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l97 lab=OUTB}
C {lab_pin.sym} -20 720 0 1 {name=l98 lab=OUT}
C {lab_pin.sym} 20 690 0 0 {name=l99 lab=VDD}
C {lab_pin.sym} 20 720 0 0 {name=l100 lab=VDD}
T {NAND feedback input} -20 765 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 720 0 0 {name=MBN1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 690 0 0 {name=l101 lab=OUTB}
C {lab_pin.sym} 240 720 0 1 {name=l102 lab=XB}
C {lab_pin.sym} 280 750 0 0 {name=l103 lab=MB}
C {lab_pin.sym} 280 720 0 0 {name=l104 lab=VSS}
T {NAND pull-down, series pair} 240 765 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 720 0 0 {name=MBN2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 690 0 0 {name=l105 lab=MB}
C {lab_pin.sym} 500 720 0 1 {name=l106 lab=OUT}
C {lab_pin.sym} 540 750 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 540 720 0 0 {name=l108 lab=VSS}
T {NAND pull-down, series pair} 500 765 0 0 0.16 0.16 {layer=8}
C {capa.sym} 780 720 0 0 {name=CWO value=3f}
C {lab_pin.sym} 780 690 0 0 {name=l109 lab=OUT}
C {lab_pin.sym} 780 750 0 0 {name=l110 lab=VSS}
T {estimated wire load} 760 765 0 0 0.16 0.16 {layer=8}
C {capa.sym} 1040 720 0 0 {name=CWX value=1f}
C {lab_pin.sym} 1040 690 0 0 {name=l111 lab=X}
C {lab_pin.sym} 1040 750 0 0 {name=l112 lab=VSS}
T {estimated wire load} 1020 765 0 0 0.16 0.16 {layer=8}
C {capa.sym} 1300 720 0 0 {name=CWY value=1f}
C {lab_pin.sym} 1300 690 0 0 {name=l113 lab=Y}
C {lab_pin.sym} 1300 750 0 0 {name=l114 lab=VSS}
T {estimated wire load} 1280 765 0 0 0.16 0.16 {layer=8}
C {capa.sym} 0 900 0 0 {name=CWC value=1f}
C {lab_pin.sym} 0 870 0 0 {name=l115 lab=CLKB}
C {lab_pin.sym} 0 930 0 0 {name=l116 lab=VSS}
T {estimated wire load} -20 945 0 0 0.16 0.16 {layer=8}
