v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Constant-gm tail bias} 0 -220 0 0 0.6 0.6 {}
T {Written by tools/schgen.py from cells/bias.devices} 0 -170 0 0 0.3 0.3 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 80 0 0 {name=p3 lab=PD}
C {opin.sym} -300 120 0 0 {name=p4 lab=TAILG}
C {opin.sym} -300 160 0 0 {name=p5 lab=VARP}
C {opin.sym} -300 200 0 0 {name=p6 lab=VARN}
C {opin.sym} -300 240 0 0 {name=p7 lab=BYP}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPI w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=PDB}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=PD}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {logic inverter, leakage only} -20 45 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MNI w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=PDB}
C {lab_pin.sym} 240 0 0 1 {name=l6 lab=PD}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=VSS}
T {logic inverter, leakage only} 240 45 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MN1 w=80u l=2u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=VN}
C {lab_pin.sym} 500 0 0 1 {name=l10 lab=VN}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=VSS}
T {reference diode, 86 uA at tt, twice the current at the same density halves the reference's share of the tail noise} 500 45 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=MN2 w=320u l=2u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=NK}
C {lab_pin.sym} 760 0 0 1 {name=l14 lab=VN}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=NS}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=VSS}
T {four copies of MN1, K = 4 sets gm = 1/RS} 760 45 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MN2S w=16u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 lab=VP}
C {lab_pin.sym} 1020 0 0 1 {name=l18 lab=PDB}
C {lab_pin.sym} 1060 30 0 0 {name=l19 lab=NK}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=VSS}
T {opens MN2's drain in power-down, long NMOS leaks at fast_hot} 1020 45 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/rppd.sym} 1300 0 0 0 {name=RS w=8u l=9.7u b=1 body=VSS m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l21 lab=NS}
C {lab_pin.sym} 1300 30 0 0 {name=l22 lab=VSS}
T {half of the first cut's resistance for twice the reference current, length trimmed to keep the tail current at tt} 1280 45 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 180 0 0 {name=MP1 w=160u l=2u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 0 {name=l23 lab=VN}
C {lab_pin.sym} -20 180 0 1 {name=l24 lab=VP}
C {lab_pin.sym} 20 150 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 20 180 0 0 {name=l26 lab=VDD}
T {mirror top, L = 2 um for its flicker noise} -20 225 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 180 0 0 {name=MP2 w=160u l=2u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 210 0 0 {name=l27 lab=VP}
C {lab_pin.sym} 240 180 0 1 {name=l28 lab=VP}
C {lab_pin.sym} 280 150 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 280 180 0 0 {name=l30 lab=VDD}
T {matched to MP1} 240 225 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 180 0 0 {name=MSP w=0.15u l=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 210 0 0 {name=l31 lab=X}
C {lab_pin.sym} 500 180 0 1 {name=l32 lab=PD}
C {lab_pin.sym} 540 150 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 540 180 0 0 {name=l34 lab=VDD}
T {weak pull-up, about 0.3 uA while PD is low} 500 225 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 180 0 0 {name=MSN w=1u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 150 0 0 {name=l35 lab=X}
C {lab_pin.sym} 760 180 0 1 {name=l36 lab=VN}
C {lab_pin.sym} 800 210 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 800 180 0 0 {name=l38 lab=VSS}
T {pulls X low once VN is up} 760 225 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 180 0 0 {name=MSD w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 150 0 0 {name=l39 lab=X}
C {lab_pin.sym} 1020 180 0 1 {name=l40 lab=PD}
C {lab_pin.sym} 1060 210 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 1060 180 0 0 {name=l42 lab=VSS}
T {holds X low in power-down} 1020 225 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 180 0 0 {name=MSI w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 150 0 0 {name=l43 lab=VP}
C {lab_pin.sym} 1280 180 0 1 {name=l44 lab=X}
C {lab_pin.sym} 1320 210 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 1320 180 0 0 {name=l46 lab=VSS}
T {injects current into the loop while X is high, short to leak little} 1280 225 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 360 0 0 {name=MPPV w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 390 0 0 {name=l47 lab=VP}
C {lab_pin.sym} -20 360 0 1 {name=l48 lab=PDB}
C {lab_pin.sym} 20 330 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 20 360 0 0 {name=l50 lab=VDD}
T {mirror gate to VDD} -20 405 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 360 0 0 {name=MNPN w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 330 0 0 {name=l51 lab=VN}
C {lab_pin.sym} 240 360 0 1 {name=l52 lab=PD}
C {lab_pin.sym} 280 390 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} 280 360 0 0 {name=l54 lab=VSS}
T {reference gate to VSS} 240 405 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 360 0 0 {name=MPPD w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 390 0 0 {name=l55 lab=DIODE}
C {lab_pin.sym} 500 360 0 1 {name=l56 lab=PDB}
C {lab_pin.sym} 540 330 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 540 360 0 0 {name=l58 lab=VDD}
T {diode node to VDD} 500 405 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 360 0 0 {name=MPPT w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 390 0 0 {name=l59 lab=TAILG}
C {lab_pin.sym} 760 360 0 1 {name=l60 lab=PDB}
C {lab_pin.sym} 800 330 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 800 360 0 0 {name=l62 lab=VDD}
T {tail gate to VDD, tail off, small and long because its leakage flows through RF} 760 405 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 360 0 0 {name=MN3 w=80u l=2u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 330 0 0 {name=l63 lab=NM}
C {lab_pin.sym} 1020 360 0 1 {name=l64 lab=VN}
C {lab_pin.sym} 1060 390 0 0 {name=l65 lab=VSS}
C {lab_pin.sym} 1060 360 0 0 {name=l66 lab=VSS}
T {one copy of MN1, 86 uA into MPD at tt} 1020 405 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 360 0 0 {name=MN3S w=8u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 330 0 0 {name=l67 lab=DIODE}
C {lab_pin.sym} 1280 360 0 1 {name=l68 lab=PDB}
C {lab_pin.sym} 1320 390 0 0 {name=l69 lab=NM}
C {lab_pin.sym} 1320 360 0 0 {name=l70 lab=VSS}
T {opens MN3's drain in power-down} 1280 405 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 540 0 0 {name=MPD w=45u l=1.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l71 lab=DIODE}
C {lab_pin.sym} -20 540 0 1 {name=l72 lab=DIODE}
C {lab_pin.sym} 20 510 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 20 540 0 0 {name=l74 lab=VDD}
T {two fingers of the tail device, 1:19, twice the gm to settle the large CF} -20 585 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 540 0 0 {name=MP3 w=10u l=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 570 0 0 {name=l75 lab=VARP}
C {lab_pin.sym} 240 540 0 1 {name=l76 lab=VP}
C {lab_pin.sym} 280 510 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 280 540 0 0 {name=l78 lab=VDD}
T {a sixteenth of MP2, about 6 uA into the varactor replica, off with VP at VDD in power-down} 240 585 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 540 0 0 {name=MN4 w=5u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 510 0 0 {name=l79 lab=VARN}
C {lab_pin.sym} 500 540 0 1 {name=l80 lab=VN}
C {lab_pin.sym} 540 570 0 0 {name=l81 lab=VSS}
C {lab_pin.sym} 540 540 0 0 {name=l82 lab=VSS}
T {a sixteenth of MN1, takes the replica current back out of the divider tap} 500 585 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/rppd.sym} 780 540 0 0 {name=RF w=0.5u l=10u b=37 body=VSS m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 780 510 0 0 {name=l83 lab=DIODE}
C {lab_pin.sym} 780 570 0 0 {name=l84 lab=TAILG}
T {about 200 kohm} 760 585 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1040 540 0 0 {name=CF w=334u l=334u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1040 510 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} 1040 570 0 0 {name=l86 lab=TAILG}
T {about 167 pF to VDD, sized for RF's own noise at the tail (C sqrt(R)), corner near 4 kHz with the tail's gate} 1020 585 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 540 0 0 {name=MNB w=40u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 510 0 0 {name=l87 lab=DIODE}
C {lab_pin.sym} 1280 540 0 1 {name=l88 lab=BYP}
C {lab_pin.sym} 1320 570 0 0 {name=l89 lab=TAILG}
C {lab_pin.sym} 1320 540 0 0 {name=l90 lab=VSS}
T {passes the low end of the swing, wide because its resistance with CF slowed the start at slow_cold} 1280 585 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 720 0 0 {name=MPB w=40u l=0.13u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l91 lab=DIODE}
C {lab_pin.sym} -20 720 0 1 {name=l92 lab=BYPB}
C {lab_pin.sym} 20 690 0 0 {name=l93 lab=TAILG}
C {lab_pin.sym} 20 720 0 0 {name=l94 lab=VDD}
T {passes the high end of the swing} -20 765 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 720 0 0 {name=MNBK w=320u l=2u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 690 0 0 {name=l95 lab=DIODE}
C {lab_pin.sym} 240 720 0 1 {name=l96 lab=VN}
C {lab_pin.sym} 280 750 0 0 {name=l97 lab=NBS}
C {lab_pin.sym} 280 720 0 0 {name=l98 lab=VSS}
T {four copies of MN1 against nine fingers of MPBK, which ends the boost nearest the operating point} 240 765 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 720 0 0 {name=MNBS w=12u l=0.13u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 690 0 0 {name=l99 lab=NBS}
C {lab_pin.sym} 500 720 0 1 {name=l100 lab=BST}
C {lab_pin.sym} 540 750 0 0 {name=l101 lab=VSS}
C {lab_pin.sym} 540 720 0 0 {name=l102 lab=VSS}
T {source switch, full gate drive keeps the ratio} 500 765 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 720 0 0 {name=MPBK w=202.5u l=1.5u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 750 0 0 {name=l103 lab=DIODE}
C {lab_pin.sym} 760 720 0 1 {name=l104 lab=DIODE}
C {lab_pin.sym} 800 690 0 0 {name=l105 lab=NBV}
C {lab_pin.sym} 800 720 0 0 {name=l106 lab=VDD}
T {nine fingers of the tail device} 760 765 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 720 0 0 {name=MPBS w=24u l=0.13u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 750 0 0 {name=l107 lab=NBV}
C {lab_pin.sym} 1020 720 0 1 {name=l108 lab=BSTB}
C {lab_pin.sym} 1060 690 0 0 {name=l109 lab=VDD}
C {lab_pin.sym} 1060 720 0 0 {name=l110 lab=VDD}
T {source switch, full gate drive keeps the ratio} 1020 765 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 720 0 0 {name=MPT w=3u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 750 0 0 {name=l111 lab=TC}
C {lab_pin.sym} 1280 720 0 1 {name=l112 lab=VP}
C {lab_pin.sym} 1320 690 0 0 {name=l113 lab=VDD}
C {lab_pin.sym} 1320 720 0 0 {name=l114 lab=VDD}
T {about 2 uA from the mirror, at MP2's current density} 1280 765 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 0 900 0 0 {name=CT w=45u l=45u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 870 0 0 {name=l115 lab=TC}
C {lab_pin.sym} 0 930 0 0 {name=l116 lab=VSS}
T {about 3 pF, holds the bypass about 1.1 us at tt so that CF settles before RF takes over} -20 945 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 900 0 0 {name=MNTR w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 870 0 0 {name=l117 lab=TC}
C {lab_pin.sym} 240 900 0 1 {name=l118 lab=PD}
C {lab_pin.sym} 280 930 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 280 900 0 0 {name=l120 lab=VSS}
T {timer reset in power-down} 240 945 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 900 0 0 {name=MPE1 w=0.15u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 930 0 0 {name=l121 lab=NE1}
C {lab_pin.sym} 500 900 0 1 {name=l122 lab=PD}
C {lab_pin.sym} 540 870 0 0 {name=l123 lab=VDD}
C {lab_pin.sym} 540 900 0 0 {name=l124 lab=VDD}
T {weak pull-up sets a low threshold on TC} 500 945 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 900 0 0 {name=MPE2 w=0.15u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 930 0 0 {name=l125 lab=BE}
C {lab_pin.sym} 760 900 0 1 {name=l126 lab=TC}
C {lab_pin.sym} 800 870 0 0 {name=l127 lab=NE1}
C {lab_pin.sym} 800 900 0 0 {name=l128 lab=VDD}
T {weak pull-up sets a low threshold on TC} 760 945 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 900 0 0 {name=MNE1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 870 0 0 {name=l129 lab=BE}
C {lab_pin.sym} 1020 900 0 1 {name=l130 lab=TC}
C {lab_pin.sym} 1060 930 0 0 {name=l131 lab=VSS}
C {lab_pin.sym} 1060 900 0 0 {name=l132 lab=VSS}
T {strong pull-down} 1020 945 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 900 0 0 {name=MNE2 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 870 0 0 {name=l133 lab=BE}
C {lab_pin.sym} 1280 900 0 1 {name=l134 lab=PD}
C {lab_pin.sym} 1320 930 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 1320 900 0 0 {name=l136 lab=VSS}
T {boost off in power-down} 1280 945 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1080 0 0 {name=MPE3 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1110 0 0 {name=l137 lab=BSTB}
C {lab_pin.sym} -20 1080 0 1 {name=l138 lab=BE}
C {lab_pin.sym} 20 1050 0 0 {name=l139 lab=VDD}
C {lab_pin.sym} 20 1080 0 0 {name=l140 lab=VDD}
T {sharpens the slow edge of BE} -20 1125 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1080 0 0 {name=MNE3 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1050 0 0 {name=l141 lab=BSTB}
C {lab_pin.sym} 240 1080 0 1 {name=l142 lab=BE}
C {lab_pin.sym} 280 1110 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 280 1080 0 0 {name=l144 lab=VSS}
T {sharpens the slow edge of BE} 240 1125 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1080 0 0 {name=MPE4 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1110 0 0 {name=l145 lab=BST}
C {lab_pin.sym} 500 1080 0 1 {name=l146 lab=BSTB}
C {lab_pin.sym} 540 1050 0 0 {name=l147 lab=VDD}
C {lab_pin.sym} 540 1080 0 0 {name=l148 lab=VDD}
T {both boost switches open within a gate delay} 500 1125 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1080 0 0 {name=MNE4 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1050 0 0 {name=l149 lab=BST}
C {lab_pin.sym} 760 1080 0 1 {name=l150 lab=BSTB}
C {lab_pin.sym} 800 1110 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 800 1080 0 0 {name=l152 lab=VSS}
T {both boost switches open within a gate delay} 760 1125 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1080 0 0 {name=MPY1 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1110 0 0 {name=l153 lab=NY1}
C {lab_pin.sym} 1020 1080 0 1 {name=l154 lab=PD}
C {lab_pin.sym} 1060 1050 0 0 {name=l155 lab=VDD}
C {lab_pin.sym} 1060 1080 0 0 {name=l156 lab=VDD}
T {NOR of TC and PD} 1020 1125 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1080 0 0 {name=MPY2 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1110 0 0 {name=l157 lab=BY}
C {lab_pin.sym} 1280 1080 0 1 {name=l158 lab=TC}
C {lab_pin.sym} 1320 1050 0 0 {name=l159 lab=NY1}
C {lab_pin.sym} 1320 1080 0 0 {name=l160 lab=VDD}
T {NOR of TC and PD} 1280 1125 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1260 0 0 {name=MNY1 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=l161 lab=BY}
C {lab_pin.sym} -20 1260 0 1 {name=l162 lab=TC}
C {lab_pin.sym} 20 1290 0 0 {name=l163 lab=VSS}
C {lab_pin.sym} 20 1260 0 0 {name=l164 lab=VSS}
T {NOR of TC and PD} -20 1305 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1260 0 0 {name=MNY2 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1230 0 0 {name=l165 lab=BY}
C {lab_pin.sym} 240 1260 0 1 {name=l166 lab=PD}
C {lab_pin.sym} 280 1290 0 0 {name=l167 lab=VSS}
C {lab_pin.sym} 280 1260 0 0 {name=l168 lab=VSS}
T {bypass off in power-down} 240 1305 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1260 0 0 {name=MPY3 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1290 0 0 {name=l169 lab=BYPB}
C {lab_pin.sym} 500 1260 0 1 {name=l170 lab=BY}
C {lab_pin.sym} 540 1230 0 0 {name=l171 lab=VDD}
C {lab_pin.sym} 540 1260 0 0 {name=l172 lab=VDD}
T {sharpens the slow edge of BY} 500 1305 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1260 0 0 {name=MNY3 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1230 0 0 {name=l173 lab=BYPB}
C {lab_pin.sym} 760 1260 0 1 {name=l174 lab=BY}
C {lab_pin.sym} 800 1290 0 0 {name=l175 lab=VSS}
C {lab_pin.sym} 800 1260 0 0 {name=l176 lab=VSS}
T {sharpens the slow edge of BY} 760 1305 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1260 0 0 {name=MPY4 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1290 0 0 {name=l177 lab=BYP}
C {lab_pin.sym} 1020 1260 0 1 {name=l178 lab=BYPB}
C {lab_pin.sym} 1060 1230 0 0 {name=l179 lab=VDD}
C {lab_pin.sym} 1060 1260 0 0 {name=l180 lab=VDD}
T {drives MNB, and holds BYP within the rails against the ripple coupled in the core} 1020 1305 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1260 0 0 {name=MNY4 w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1230 0 0 {name=l181 lab=BYP}
C {lab_pin.sym} 1280 1260 0 1 {name=l182 lab=BYPB}
C {lab_pin.sym} 1320 1290 0 0 {name=l183 lab=VSS}
C {lab_pin.sym} 1320 1260 0 0 {name=l184 lab=VSS}
T {drives MNB} 1280 1305 0 0 0.16 0.16 {layer=8}
C {capa.sym} 0 1440 0 0 {name=CWV value=5f}
C {lab_pin.sym} 0 1410 0 0 {name=l185 lab=VN}
C {lab_pin.sym} 0 1470 0 0 {name=l186 lab=VSS}
T {estimated wire load} -20 1485 0 0 0.16 0.16 {layer=8}
C {capa.sym} 260 1440 0 0 {name=CWP value=5f}
C {lab_pin.sym} 260 1410 0 0 {name=l187 lab=VP}
C {lab_pin.sym} 260 1470 0 0 {name=l188 lab=VSS}
T {estimated wire load} 240 1485 0 0 0.16 0.16 {layer=8}
C {capa.sym} 520 1440 0 0 {name=CWD value=10f}
C {lab_pin.sym} 520 1410 0 0 {name=l189 lab=DIODE}
C {lab_pin.sym} 520 1470 0 0 {name=l190 lab=VSS}
T {estimated wire load} 500 1485 0 0 0.16 0.16 {layer=8}
C {capa.sym} 780 1440 0 0 {name=CWT value=20f}
C {lab_pin.sym} 780 1410 0 0 {name=l191 lab=TAILG}
C {lab_pin.sym} 780 1470 0 0 {name=l192 lab=VSS}
T {estimated wire load} 760 1485 0 0 0.16 0.16 {layer=8}
C {capa.sym} 1040 1440 0 0 {name=CWC value=5f}
C {lab_pin.sym} 1040 1410 0 0 {name=l193 lab=TC}
C {lab_pin.sym} 1040 1470 0 0 {name=l194 lab=VSS}
T {estimated wire load} 1020 1485 0 0 0.16 0.16 {layer=8}
