v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Quadrature LC VCO core} 0 -220 0 0 0.6 0.6 {}
T {Written by tools/schgen.py from cells/vco_core.devices} 0 -170 0 0 0.3 0.3 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 80 0 0 {name=p3 lab=TP}
C {iopin.sym} -300 120 0 0 {name=p4 lab=TN}
C {ipin.sym} -300 160 0 0 {name=p5 lab=TAILG}
C {ipin.sym} -300 200 0 0 {name=p6 lab=VCTRL}
C {ipin.sym} -300 240 0 0 {name=p7 lab=PD}
C {ipin.sym} -300 280 0 0 {name=p8 lab=BANK0}
C {ipin.sym} -300 320 0 0 {name=p9 lab=BANK1}
C {ipin.sym} -300 360 0 0 {name=p10 lab=BANK2}
C {ipin.sym} -300 400 0 0 {name=p11 lab=FSK0}
C {ipin.sym} -300 440 0 0 {name=p12 lab=FSK1}
C {ipin.sym} -300 480 0 0 {name=p13 lab=VARP}
C {ipin.sym} -300 520 0 0 {name=p14 lab=VARN}
C {ipin.sym} -300 560 0 0 {name=p15 lab=BYP}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MT w=855u l=1.5u ng=38 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=VT}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=TAILG}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {tail, 38 fingers of the bias diode for 1.7 mA at tt, wide for headroom at 1.08 V, long for its flicker noise through the pushing} -20 45 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 260 0 0 0 {name=CT w=40u l=40u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 260 -30 0 0 {name=l5 lab=VT}
C {lab_pin.sym} 260 30 0 0 {name=l6 lab=VSS}
T {tail node to ground, shunts tail noise near 2 f0} 240 45 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MP1 w=320u l=0.8u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 30 0 0 {name=l7 lab=TP}
C {lab_pin.sym} 500 0 0 1 {name=l8 lab=TN}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=VT}
C {lab_pin.sym} 540 0 0 0 {name=l10 lab=VT}
T {PMOS pair, area for a flicker corner near 1 MHz, n-well tied to the sources} 500 45 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=MP2 w=320u l=0.8u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 30 0 0 {name=l11 lab=TN}
C {lab_pin.sym} 760 0 0 1 {name=l12 lab=TP}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=VT}
C {lab_pin.sym} 800 0 0 0 {name=l14 lab=VT}
T {PMOS pair, second side} 760 45 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MN1 w=200u l=1u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l15 lab=TP}
C {lab_pin.sym} 1020 0 0 1 {name=l16 lab=TN}
C {lab_pin.sym} 1060 30 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} 1060 0 0 0 {name=l18 lab=VSS}
T {NMOS pair, area for a flicker corner near 1 MHz, W/L kept for headroom} 1020 45 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MN2 w=200u l=1u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l19 lab=TN}
C {lab_pin.sym} 1280 0 0 1 {name=l20 lab=TP}
C {lab_pin.sym} 1320 30 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 1320 0 0 0 {name=l22 lab=VSS}
T {NMOS pair, second side} 1280 45 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 0 180 0 0 {name=CF1 w=27.7u l=27.7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 150 0 0 {name=l23 lab=TP}
C {lab_pin.sym} 0 210 0 0 {name=l24 lab=TN}
T {fixed tank capacitance, trimmed on the extracted band to centre the crossings margins} -20 225 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 260 180 0 0 {name=CF2 w=27.7u l=27.7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 260 150 0 0 {name=l25 lab=TN}
C {lab_pin.sym} 260 210 0 0 {name=l26 lab=TP}
T {fixed tank capacitance, mirrored plates} 240 225 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 520 180 0 0 {name=CB0P w=20.7u l=20.7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 520 150 0 0 {name=l27 lab=TP}
C {lab_pin.sym} 520 210 0 0 {name=l28 lab=S0P}
T {bank LSB, 0.64 pF a side, 0.32 pF differential when on: a 10 MHz step from code 6 to 7 at tt, extracted} 500 225 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 780 180 0 0 {name=CB0N w=20.7u l=20.7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 780 150 0 0 {name=l29 lab=TN}
C {lab_pin.sym} 780 210 0 0 {name=l30 lab=S0N}
T {bank LSB, second side} 760 225 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 180 0 0 {name=MS0 w=40u l=0.13u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 150 0 0 {name=l31 lab=S0P}
C {lab_pin.sym} 1020 180 0 1 {name=l32 lab=SG0}
C {lab_pin.sym} 1060 210 0 0 {name=l33 lab=S0N}
C {lab_pin.sym} 1060 180 0 0 {name=l34 lab=VSS}
T {LSB switch, on resistance sized for Q above 50} 1020 225 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 180 0 0 {name=MD0P w=0.3u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 150 0 0 {name=l35 lab=S0P}
C {lab_pin.sym} 1280 180 0 1 {name=l36 lab=SG0}
C {lab_pin.sym} 1320 210 0 0 {name=l37 lab=VLO}
C {lab_pin.sym} 1320 180 0 0 {name=l38 lab=VSS}
T {pulls the on node to VLO, above the 2 f0 ripple coupled through the bank capacitor} 1280 225 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 360 0 0 {name=MD0N w=0.3u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l39 lab=S0N}
C {lab_pin.sym} -20 360 0 1 {name=l40 lab=SG0}
C {lab_pin.sym} 20 390 0 0 {name=l41 lab=VLO}
C {lab_pin.sym} 20 360 0 0 {name=l42 lab=VSS}
T {pulls the on node to VLO} -20 405 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 360 0 0 {name=MU0P w=0.3u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 330 0 0 {name=l43 lab=S0P}
C {lab_pin.sym} 240 360 0 1 {name=l44 lab=BB0}
C {lab_pin.sym} 280 390 0 0 {name=l45 lab=VPK}
C {lab_pin.sym} 280 360 0 0 {name=l46 lab=VSS}
T {parks the off node near VDD/2, 30 to 160 kohm, so the swing stays within 1.32 V} 240 405 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 360 0 0 {name=MU0N w=0.3u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 330 0 0 {name=l47 lab=S0N}
C {lab_pin.sym} 500 360 0 1 {name=l48 lab=BB0}
C {lab_pin.sym} 540 390 0 0 {name=l49 lab=VPK}
C {lab_pin.sym} 540 360 0 0 {name=l50 lab=VSS}
T {parks the off node near VDD/2} 500 405 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 780 360 0 0 {name=CB1P w=29.15u l=29.15u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 780 330 0 0 {name=l51 lab=TP}
C {lab_pin.sym} 780 390 0 0 {name=l52 lab=S1P}
T {bank bit 1, 1.98 times the LSB area: its extracted step was 2.05 LSB steps} 760 405 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1040 360 0 0 {name=CB1N w=29.15u l=29.15u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1040 330 0 0 {name=l53 lab=TN}
C {lab_pin.sym} 1040 390 0 0 {name=l54 lab=S1N}
T {bank bit 1, second side} 1020 405 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 360 0 0 {name=MS1 w=80u l=0.13u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 330 0 0 {name=l55 lab=S1P}
C {lab_pin.sym} 1280 360 0 1 {name=l56 lab=SG1}
C {lab_pin.sym} 1320 390 0 0 {name=l57 lab=S1N}
C {lab_pin.sym} 1320 360 0 0 {name=l58 lab=VSS}
T {bit 1 switch, twice the LSB} 1280 405 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 540 0 0 {name=MD1P w=0.3u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 510 0 0 {name=l59 lab=S1P}
C {lab_pin.sym} -20 540 0 1 {name=l60 lab=SG1}
C {lab_pin.sym} 20 570 0 0 {name=l61 lab=VLO}
C {lab_pin.sym} 20 540 0 0 {name=l62 lab=VSS}
T {pulls the on node to VLO} -20 585 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 540 0 0 {name=MD1N w=0.3u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 510 0 0 {name=l63 lab=S1N}
C {lab_pin.sym} 240 540 0 1 {name=l64 lab=SG1}
C {lab_pin.sym} 280 570 0 0 {name=l65 lab=VLO}
C {lab_pin.sym} 280 540 0 0 {name=l66 lab=VSS}
T {pulls the on node to VLO} 240 585 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 540 0 0 {name=MU1P w=0.3u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 510 0 0 {name=l67 lab=S1P}
C {lab_pin.sym} 500 540 0 1 {name=l68 lab=BB1}
C {lab_pin.sym} 540 570 0 0 {name=l69 lab=VPK}
C {lab_pin.sym} 540 540 0 0 {name=l70 lab=VSS}
T {parks the off node near VDD/2} 500 585 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 540 0 0 {name=MU1N w=0.3u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 510 0 0 {name=l71 lab=S1N}
C {lab_pin.sym} 760 540 0 1 {name=l72 lab=BB1}
C {lab_pin.sym} 800 570 0 0 {name=l73 lab=VPK}
C {lab_pin.sym} 800 540 0 0 {name=l74 lab=VSS}
T {parks the off node near VDD/2} 760 585 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1040 540 0 0 {name=CB2P w=41.45u l=41.45u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1040 510 0 0 {name=l75 lab=TP}
C {lab_pin.sym} 1040 570 0 0 {name=l76 lab=S2P}
T {bank bit 2, 4.01 times the LSB area, trimmed with bit 1 on the extracted steps} 1020 585 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1300 540 0 0 {name=CB2N w=41.45u l=41.45u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1300 510 0 0 {name=l77 lab=TN}
C {lab_pin.sym} 1300 570 0 0 {name=l78 lab=S2N}
T {bank bit 2, second side} 1280 585 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=MS2 w=160u l=0.13u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 0 {name=l79 lab=S2P}
C {lab_pin.sym} -20 720 0 1 {name=l80 lab=SG2}
C {lab_pin.sym} 20 750 0 0 {name=l81 lab=S2N}
C {lab_pin.sym} 20 720 0 0 {name=l82 lab=VSS}
T {bit 2 switch, four times the LSB} -20 765 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 720 0 0 {name=MD2P w=0.3u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 690 0 0 {name=l83 lab=S2P}
C {lab_pin.sym} 240 720 0 1 {name=l84 lab=SG2}
C {lab_pin.sym} 280 750 0 0 {name=l85 lab=VLO}
C {lab_pin.sym} 280 720 0 0 {name=l86 lab=VSS}
T {pulls the on node to VLO} 240 765 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 720 0 0 {name=MD2N w=0.3u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 690 0 0 {name=l87 lab=S2N}
C {lab_pin.sym} 500 720 0 1 {name=l88 lab=SG2}
C {lab_pin.sym} 540 750 0 0 {name=l89 lab=VLO}
C {lab_pin.sym} 540 720 0 0 {name=l90 lab=VSS}
T {pulls the on node to VLO} 500 765 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 720 0 0 {name=MU2P w=0.3u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 690 0 0 {name=l91 lab=S2P}
C {lab_pin.sym} 760 720 0 1 {name=l92 lab=BB2}
C {lab_pin.sym} 800 750 0 0 {name=l93 lab=VPK}
C {lab_pin.sym} 800 720 0 0 {name=l94 lab=VSS}
T {parks the off node near VDD/2} 760 765 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 720 0 0 {name=MU2N w=0.3u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 690 0 0 {name=l95 lab=S2N}
C {lab_pin.sym} 1020 720 0 1 {name=l96 lab=BB2}
C {lab_pin.sym} 1060 750 0 0 {name=l97 lab=VPK}
C {lab_pin.sym} 1060 720 0 0 {name=l98 lab=VSS}
T {parks the off node near VDD/2} 1020 765 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1300 720 0 0 {name=CK0P w=2.9u l=2.9u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1300 690 0 0 {name=l99 lab=TP}
C {lab_pin.sym} 1300 750 0 0 {name=l100 lab=K0P}
T {FSK bit 0, 12.6 fF a side: about 23 fF of wiring, shield and junction on each switch node lie in series when off} 1280 765 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 0 900 0 0 {name=CK0N w=2.9u l=2.9u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 870 0 0 {name=l101 lab=TN}
C {lab_pin.sym} 0 930 0 0 {name=l102 lab=K0N}
T {FSK bit 0, second side} -20 945 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 900 0 0 {name=MK0 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 870 0 0 {name=l103 lab=K0P}
C {lab_pin.sym} 240 900 0 1 {name=l104 lab=KG0}
C {lab_pin.sym} 280 930 0 0 {name=l105 lab=K0N}
C {lab_pin.sym} 280 900 0 0 {name=l106 lab=VSS}
T {FSK switch, small so its off capacitance stays under 1 fF} 240 945 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 900 0 0 {name=MKD0P w=0.15u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 870 0 0 {name=l107 lab=K0P}
C {lab_pin.sym} 500 900 0 1 {name=l108 lab=KG0}
C {lab_pin.sym} 540 930 0 0 {name=l109 lab=VLO}
C {lab_pin.sym} 540 900 0 0 {name=l110 lab=VSS}
T {pulls the on node to VLO} 500 945 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 900 0 0 {name=MKD0N w=0.15u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 870 0 0 {name=l111 lab=K0N}
C {lab_pin.sym} 760 900 0 1 {name=l112 lab=KG0}
C {lab_pin.sym} 800 930 0 0 {name=l113 lab=VLO}
C {lab_pin.sym} 800 900 0 0 {name=l114 lab=VSS}
T {pulls the on node to VLO} 760 945 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 900 0 0 {name=MKU0P w=0.15u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 870 0 0 {name=l115 lab=K0P}
C {lab_pin.sym} 1020 900 0 1 {name=l116 lab=KB0}
C {lab_pin.sym} 1060 930 0 0 {name=l117 lab=VPK}
C {lab_pin.sym} 1060 900 0 0 {name=l118 lab=VSS}
T {parks the off node near VDD/2} 1020 945 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 900 0 0 {name=MKU0N w=0.15u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 870 0 0 {name=l119 lab=K0N}
C {lab_pin.sym} 1280 900 0 1 {name=l120 lab=KB0}
C {lab_pin.sym} 1320 930 0 0 {name=l121 lab=VPK}
C {lab_pin.sym} 1320 900 0 0 {name=l122 lab=VSS}
T {parks the off node near VDD/2} 1280 945 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 0 1080 0 0 {name=CK1P w=2.9u l=2.9u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 1050 0 0 {name=l123 lab=TP}
C {lab_pin.sym} 0 1110 0 0 {name=l124 lab=K1P}
T {FSK bit 1, 12.6 fF a side} -20 1125 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 260 1080 0 0 {name=CK1N w=2.9u l=2.9u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 260 1050 0 0 {name=l125 lab=TN}
C {lab_pin.sym} 260 1110 0 0 {name=l126 lab=K1N}
T {FSK bit 1, second side} 240 1125 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1080 0 0 {name=MK1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1050 0 0 {name=l127 lab=K1P}
C {lab_pin.sym} 500 1080 0 1 {name=l128 lab=KG1}
C {lab_pin.sym} 540 1110 0 0 {name=l129 lab=K1N}
C {lab_pin.sym} 540 1080 0 0 {name=l130 lab=VSS}
T {FSK switch} 500 1125 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1080 0 0 {name=MKD1P w=0.15u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1050 0 0 {name=l131 lab=K1P}
C {lab_pin.sym} 760 1080 0 1 {name=l132 lab=KG1}
C {lab_pin.sym} 800 1110 0 0 {name=l133 lab=VLO}
C {lab_pin.sym} 800 1080 0 0 {name=l134 lab=VSS}
T {pulls the on node to VLO} 760 1125 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1080 0 0 {name=MKD1N w=0.15u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1050 0 0 {name=l135 lab=K1N}
C {lab_pin.sym} 1020 1080 0 1 {name=l136 lab=KG1}
C {lab_pin.sym} 1060 1110 0 0 {name=l137 lab=VLO}
C {lab_pin.sym} 1060 1080 0 0 {name=l138 lab=VSS}
T {pulls the on node to VLO} 1020 1125 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1080 0 0 {name=MKU1P w=0.15u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1050 0 0 {name=l139 lab=K1P}
C {lab_pin.sym} 1280 1080 0 1 {name=l140 lab=KB1}
C {lab_pin.sym} 1320 1110 0 0 {name=l141 lab=VPK}
C {lab_pin.sym} 1320 1080 0 0 {name=l142 lab=VSS}
T {parks the off node near VDD/2} 1280 1125 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1260 0 0 {name=MKU1N w=0.15u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=l143 lab=K1N}
C {lab_pin.sym} -20 1260 0 1 {name=l144 lab=KB1}
C {lab_pin.sym} 20 1290 0 0 {name=l145 lab=VPK}
C {lab_pin.sym} 20 1260 0 0 {name=l146 lab=VSS}
T {parks the off node near VDD/2} -20 1305 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1260 0 0 {name=MKI0P w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1290 0 0 {name=l147 lab=KB0}
C {lab_pin.sym} 240 1260 0 1 {name=l148 lab=FSK0}
C {lab_pin.sym} 280 1230 0 0 {name=l149 lab=VHI}
C {lab_pin.sym} 280 1260 0 0 {name=l150 lab=VDD}
T {local inverter on the park rails} 240 1305 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1260 0 0 {name=MKI0N w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1230 0 0 {name=l151 lab=KB0}
C {lab_pin.sym} 500 1260 0 1 {name=l152 lab=FSK0}
C {lab_pin.sym} 540 1290 0 0 {name=l153 lab=VLO}
C {lab_pin.sym} 540 1260 0 0 {name=l154 lab=VSS}
T {local inverter on the park rails} 500 1305 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1260 0 0 {name=MKI1P w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1290 0 0 {name=l155 lab=KB1}
C {lab_pin.sym} 760 1260 0 1 {name=l156 lab=FSK1}
C {lab_pin.sym} 800 1230 0 0 {name=l157 lab=VHI}
C {lab_pin.sym} 800 1260 0 0 {name=l158 lab=VDD}
T {local inverter on the park rails} 760 1305 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1260 0 0 {name=MKI1N w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1230 0 0 {name=l159 lab=KB1}
C {lab_pin.sym} 1020 1260 0 1 {name=l160 lab=FSK1}
C {lab_pin.sym} 1060 1290 0 0 {name=l161 lab=VLO}
C {lab_pin.sym} 1060 1260 0 0 {name=l162 lab=VSS}
T {local inverter on the park rails} 1020 1305 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1260 0 0 {name=MKGP0 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1290 0 0 {name=l163 lab=KG0}
C {lab_pin.sym} 1280 1260 0 1 {name=l164 lab=KB0}
C {lab_pin.sym} 1320 1230 0 0 {name=l165 lab=VHI}
C {lab_pin.sym} 1320 1260 0 0 {name=l166 lab=VDD}
T {switch gate driver on the park rails} 1280 1305 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1440 0 0 {name=MKGN0 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1410 0 0 {name=l167 lab=KG0}
C {lab_pin.sym} -20 1440 0 1 {name=l168 lab=KB0}
C {lab_pin.sym} 20 1470 0 0 {name=l169 lab=VLO}
C {lab_pin.sym} 20 1440 0 0 {name=l170 lab=VSS}
T {switch gate driver on the park rails} -20 1485 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1440 0 0 {name=MKGP1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1470 0 0 {name=l171 lab=KG1}
C {lab_pin.sym} 240 1440 0 1 {name=l172 lab=KB1}
C {lab_pin.sym} 280 1410 0 0 {name=l173 lab=VHI}
C {lab_pin.sym} 280 1440 0 0 {name=l174 lab=VDD}
T {switch gate driver on the park rails} 240 1485 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1440 0 0 {name=MKGN1 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1410 0 0 {name=l175 lab=KG1}
C {lab_pin.sym} 500 1440 0 1 {name=l176 lab=KB1}
C {lab_pin.sym} 540 1470 0 0 {name=l177 lab=VLO}
C {lab_pin.sym} 540 1440 0 0 {name=l178 lab=VSS}
T {switch gate driver on the park rails} 500 1485 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 780 1440 0 0 {name=CCPA w=44u l=44u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 780 1410 0 0 {name=l179 lab=TP}
C {lab_pin.sym} 780 1470 0 0 {name=l180 lab=GPA}
T {coupling, 2.9 pF, over three times the half's largest capacitance} 760 1485 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1040 1440 0 0 {name=CCPB w=44u l=44u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1040 1410 0 0 {name=l181 lab=TP}
C {lab_pin.sym} 1040 1470 0 0 {name=l182 lab=GPB}
T {coupling of the second half} 1020 1485 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1300 1440 0 0 {name=CCNA w=44u l=44u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1300 1410 0 0 {name=l183 lab=TN}
C {lab_pin.sym} 1300 1470 0 0 {name=l184 lab=GNA}
T {coupling, second side} 1280 1485 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 0 1620 0 0 {name=CCNB w=44u l=44u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 1590 0 0 {name=l185 lab=TN}
C {lab_pin.sym} 0 1650 0 0 {name=l186 lab=GNB}
T {coupling, second side, second half} -20 1665 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1620 0 0 {name=MVPA w=144u l=0.5u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1590 0 0 {name=l187 lab=VCTRL}
C {lab_pin.sym} 240 1620 0 1 {name=l188 lab=GPA}
C {lab_pin.sym} 280 1650 0 0 {name=l189 lab=VCTRL}
C {lab_pin.sym} 280 1620 0 0 {name=l190 lab=VSS}
T {inversion-mode varactor half, 0.9 pF at full inversion, sets Kvco at code 7} 240 1665 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1620 0 0 {name=MVPB w=144u l=0.5u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1590 0 0 {name=l191 lab=VCTRL}
C {lab_pin.sym} 500 1620 0 1 {name=l192 lab=GPB}
C {lab_pin.sym} 540 1650 0 0 {name=l193 lab=VCTRL}
C {lab_pin.sym} 540 1620 0 0 {name=l194 lab=VSS}
T {second half} 500 1665 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1620 0 0 {name=MVNA w=144u l=0.5u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1590 0 0 {name=l195 lab=VCTRL}
C {lab_pin.sym} 760 1620 0 1 {name=l196 lab=GNA}
C {lab_pin.sym} 800 1650 0 0 {name=l197 lab=VCTRL}
C {lab_pin.sym} 800 1620 0 0 {name=l198 lab=VSS}
T {varactor half, second side} 760 1665 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1620 0 0 {name=MVNB w=144u l=0.5u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1590 0 0 {name=l199 lab=VCTRL}
C {lab_pin.sym} 1020 1620 0 1 {name=l200 lab=GNB}
C {lab_pin.sym} 1060 1650 0 0 {name=l201 lab=VCTRL}
C {lab_pin.sym} 1060 1620 0 0 {name=l202 lab=VSS}
T {varactor half, second side} 1020 1665 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/rppd.sym} 1300 1620 0 0 {name=RVPA w=0.5u l=24u b=0 body=VSS m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 1300 1590 0 0 {name=l203 lab=GPA}
C {lab_pin.sym} 1300 1650 0 0 {name=l204 lab=VB}
T {gate bias, 13 kohm, under the 20 kohm noise bound} 1280 1665 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/rppd.sym} 0 1800 0 0 {name=RVPB w=0.5u l=24u b=0 body=VSS m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 0 1770 0 0 {name=l205 lab=GPB}
C {lab_pin.sym} 0 1830 0 0 {name=l206 lab=VB}
T {gate bias of the second half} -20 1845 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/rppd.sym} 260 1800 0 0 {name=RVNA w=0.5u l=24u b=0 body=VSS m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 260 1770 0 0 {name=l207 lab=GNA}
C {lab_pin.sym} 260 1830 0 0 {name=l208 lab=VB}
T {gate bias, second side} 240 1845 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/rppd.sym} 520 1800 0 0 {name=RVNB w=0.5u l=24u b=0 body=VSS m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 520 1770 0 0 {name=l209 lab=GNB}
C {lab_pin.sym} 520 1830 0 0 {name=l210 lab=VB}
T {gate bias, second side, second half} 500 1845 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 780 1800 0 0 {name=CC0P w=11u l=11u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 780 1770 0 0 {name=l211 lab=TP}
C {lab_pin.sym} 780 1830 0 0 {name=l212 lab=G0P}
T {coupling of the LSB unit, over three times its largest capacitance} 760 1845 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1040 1800 0 0 {name=CC0N w=11u l=11u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1040 1770 0 0 {name=l213 lab=TN}
C {lab_pin.sym} 1040 1830 0 0 {name=l214 lab=G0N}
T {second side} 1020 1845 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1800 0 0 {name=MV0P w=9u l=0.5u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1770 0 0 {name=l215 lab=VCTRL}
C {lab_pin.sym} 1280 1800 0 1 {name=l216 lab=G0P}
C {lab_pin.sym} 1320 1830 0 0 {name=l217 lab=VCTRL}
C {lab_pin.sym} 1320 1800 0 0 {name=l218 lab=VSS}
T {LSB unit, 6% of a half, active with bank bit 0} 1280 1845 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1980 0 0 {name=MV0N w=9u l=0.5u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1950 0 0 {name=l219 lab=VCTRL}
C {lab_pin.sym} -20 1980 0 1 {name=l220 lab=G0N}
C {lab_pin.sym} 20 2010 0 0 {name=l221 lab=VCTRL}
C {lab_pin.sym} 20 1980 0 0 {name=l222 lab=VSS}
T {second side} -20 2025 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/rppd.sym} 260 1980 0 0 {name=RV0P w=0.5u l=38u b=0 body=VSS m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 260 1950 0 0 {name=l223 lab=G0P}
C {lab_pin.sym} 260 2010 0 0 {name=l224 lab=VS0}
T {20 kohm, its noise reaches only the unit's share of Kvco} 240 2025 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/rppd.sym} 520 1980 0 0 {name=RV0N w=0.5u l=38u b=0 body=VSS m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 520 1950 0 0 {name=l225 lab=G0N}
C {lab_pin.sym} 520 2010 0 0 {name=l226 lab=VS0}
T {second side} 500 2025 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 780 1980 0 0 {name=CC1P w=15u l=15u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 780 1950 0 0 {name=l227 lab=TP}
C {lab_pin.sym} 780 2010 0 0 {name=l228 lab=G1P}
T {coupling of the bit 1 unit} 760 2025 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1040 1980 0 0 {name=CC1N w=15u l=15u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1040 1950 0 0 {name=l229 lab=TN}
C {lab_pin.sym} 1040 2010 0 0 {name=l230 lab=G1N}
T {second side} 1020 2025 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1980 0 0 {name=MV1P w=18u l=0.5u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1950 0 0 {name=l231 lab=VCTRL}
C {lab_pin.sym} 1280 1980 0 1 {name=l232 lab=G1P}
C {lab_pin.sym} 1320 2010 0 0 {name=l233 lab=VCTRL}
C {lab_pin.sym} 1320 1980 0 0 {name=l234 lab=VSS}
T {bit 1 unit, twice the LSB unit} 1280 2025 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2160 0 0 {name=MV1N w=18u l=0.5u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2130 0 0 {name=l235 lab=VCTRL}
C {lab_pin.sym} -20 2160 0 1 {name=l236 lab=G1N}
C {lab_pin.sym} 20 2190 0 0 {name=l237 lab=VCTRL}
C {lab_pin.sym} 20 2160 0 0 {name=l238 lab=VSS}
T {second side} -20 2205 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/rppd.sym} 260 2160 0 0 {name=RV1P w=0.5u l=38u b=0 body=VSS m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 260 2130 0 0 {name=l239 lab=G1P}
C {lab_pin.sym} 260 2190 0 0 {name=l240 lab=VS1}
T {20 kohm gate bias} 240 2205 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/rppd.sym} 520 2160 0 0 {name=RV1N w=0.5u l=38u b=0 body=VSS m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 520 2130 0 0 {name=l241 lab=G1N}
C {lab_pin.sym} 520 2190 0 0 {name=l242 lab=VS1}
T {second side} 500 2205 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 780 2160 0 0 {name=CC2P w=21.5u l=21.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 780 2130 0 0 {name=l243 lab=TP}
C {lab_pin.sym} 780 2190 0 0 {name=l244 lab=G2P}
T {coupling of the bit 2 unit} 760 2205 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1040 2160 0 0 {name=CC2N w=21.5u l=21.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1040 2130 0 0 {name=l245 lab=TN}
C {lab_pin.sym} 1040 2190 0 0 {name=l246 lab=G2N}
T {second side} 1020 2205 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2160 0 0 {name=MV2P w=36u l=0.5u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 2130 0 0 {name=l247 lab=VCTRL}
C {lab_pin.sym} 1280 2160 0 1 {name=l248 lab=G2P}
C {lab_pin.sym} 1320 2190 0 0 {name=l249 lab=VCTRL}
C {lab_pin.sym} 1320 2160 0 0 {name=l250 lab=VSS}
T {bit 2 unit, four times the LSB unit} 1280 2205 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2340 0 0 {name=MV2N w=36u l=0.5u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2310 0 0 {name=l251 lab=VCTRL}
C {lab_pin.sym} -20 2340 0 1 {name=l252 lab=G2N}
C {lab_pin.sym} 20 2370 0 0 {name=l253 lab=VCTRL}
C {lab_pin.sym} 20 2340 0 0 {name=l254 lab=VSS}
T {second side} -20 2385 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/rppd.sym} 260 2340 0 0 {name=RV2P w=0.5u l=38u b=0 body=VSS m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 260 2310 0 0 {name=l255 lab=G2P}
C {lab_pin.sym} 260 2370 0 0 {name=l256 lab=VS2}
T {20 kohm gate bias} 240 2385 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/rppd.sym} 520 2340 0 0 {name=RV2N w=0.5u l=38u b=0 body=VSS m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 520 2310 0 0 {name=l257 lab=G2N}
C {lab_pin.sym} 520 2370 0 0 {name=l258 lab=VS2}
T {second side} 500 2385 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 2340 0 0 {name=MIP0 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 2370 0 0 {name=l259 lab=BB0}
C {lab_pin.sym} 760 2340 0 1 {name=l260 lab=BANK0}
C {lab_pin.sym} 800 2310 0 0 {name=l261 lab=VHI}
C {lab_pin.sym} 800 2340 0 0 {name=l262 lab=VDD}
T {local inverter on the park rails, so the ripple on BANK stays within 1.32 V of its output} 760 2385 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2340 0 0 {name=MIN0 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2310 0 0 {name=l263 lab=BB0}
C {lab_pin.sym} 1020 2340 0 1 {name=l264 lab=BANK0}
C {lab_pin.sym} 1060 2370 0 0 {name=l265 lab=VLO}
C {lab_pin.sym} 1060 2340 0 0 {name=l266 lab=VSS}
T {local inverter on the park rails} 1020 2385 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 2340 0 0 {name=MGP0 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 2370 0 0 {name=l267 lab=SG0}
C {lab_pin.sym} 1280 2340 0 1 {name=l268 lab=BB0}
C {lab_pin.sym} 1320 2310 0 0 {name=l269 lab=VHI}
C {lab_pin.sym} 1320 2340 0 0 {name=l270 lab=VDD}
T {switch gate driver on the park rails, so the 2 f0 ripple coupled from the switch channel stays inside the rails} 1280 2385 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2520 0 0 {name=MGN0 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2490 0 0 {name=l271 lab=SG0}
C {lab_pin.sym} -20 2520 0 1 {name=l272 lab=BB0}
C {lab_pin.sym} 20 2550 0 0 {name=l273 lab=VLO}
C {lab_pin.sym} 20 2520 0 0 {name=l274 lab=VSS}
T {switch gate driver} -20 2565 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 2520 0 0 {name=MWP0 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2550 0 0 {name=l275 lab=VS0}
C {lab_pin.sym} 240 2520 0 1 {name=l276 lab=BB0}
C {lab_pin.sym} 280 2490 0 0 {name=l277 lab=VB}
C {lab_pin.sym} 280 2520 0 0 {name=l278 lab=VDD}
T {passes VB, carries no DC current} 240 2565 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2520 0 0 {name=MWN0 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2490 0 0 {name=l279 lab=VS0}
C {lab_pin.sym} 500 2520 0 1 {name=l280 lab=BB0}
C {lab_pin.sym} 540 2550 0 0 {name=l281 lab=VPL}
C {lab_pin.sym} 540 2520 0 0 {name=l282 lab=VSS}
T {holds the unit's gates at VPL, below its C-V edge and within 1.32 V of VCTRL at either rail} 500 2565 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 2520 0 0 {name=MIP1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 2550 0 0 {name=l283 lab=BB1}
C {lab_pin.sym} 760 2520 0 1 {name=l284 lab=BANK1}
C {lab_pin.sym} 800 2490 0 0 {name=l285 lab=VHI}
C {lab_pin.sym} 800 2520 0 0 {name=l286 lab=VDD}
T {local inverter on the park rails} 760 2565 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2520 0 0 {name=MIN1 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2490 0 0 {name=l287 lab=BB1}
C {lab_pin.sym} 1020 2520 0 1 {name=l288 lab=BANK1}
C {lab_pin.sym} 1060 2550 0 0 {name=l289 lab=VLO}
C {lab_pin.sym} 1060 2520 0 0 {name=l290 lab=VSS}
T {local inverter on the park rails} 1020 2565 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 2520 0 0 {name=MGP1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 2550 0 0 {name=l291 lab=SG1}
C {lab_pin.sym} 1280 2520 0 1 {name=l292 lab=BB1}
C {lab_pin.sym} 1320 2490 0 0 {name=l293 lab=VHI}
C {lab_pin.sym} 1320 2520 0 0 {name=l294 lab=VDD}
T {switch gate driver on the park rails} 1280 2565 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2700 0 0 {name=MGN1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2670 0 0 {name=l295 lab=SG1}
C {lab_pin.sym} -20 2700 0 1 {name=l296 lab=BB1}
C {lab_pin.sym} 20 2730 0 0 {name=l297 lab=VLO}
C {lab_pin.sym} 20 2700 0 0 {name=l298 lab=VSS}
T {switch gate driver} -20 2745 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 2700 0 0 {name=MWP1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2730 0 0 {name=l299 lab=VS1}
C {lab_pin.sym} 240 2700 0 1 {name=l300 lab=BB1}
C {lab_pin.sym} 280 2670 0 0 {name=l301 lab=VB}
C {lab_pin.sym} 280 2700 0 0 {name=l302 lab=VDD}
T {passes VB} 240 2745 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2700 0 0 {name=MWN1 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2670 0 0 {name=l303 lab=VS1}
C {lab_pin.sym} 500 2700 0 1 {name=l304 lab=BB1}
C {lab_pin.sym} 540 2730 0 0 {name=l305 lab=VPL}
C {lab_pin.sym} 540 2700 0 0 {name=l306 lab=VSS}
T {holds the unit's gates at VPL} 500 2745 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 2700 0 0 {name=MIP2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 2730 0 0 {name=l307 lab=BB2}
C {lab_pin.sym} 760 2700 0 1 {name=l308 lab=BANK2}
C {lab_pin.sym} 800 2670 0 0 {name=l309 lab=VHI}
C {lab_pin.sym} 800 2700 0 0 {name=l310 lab=VDD}
T {local inverter on the park rails} 760 2745 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2700 0 0 {name=MIN2 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2670 0 0 {name=l311 lab=BB2}
C {lab_pin.sym} 1020 2700 0 1 {name=l312 lab=BANK2}
C {lab_pin.sym} 1060 2730 0 0 {name=l313 lab=VLO}
C {lab_pin.sym} 1060 2700 0 0 {name=l314 lab=VSS}
T {local inverter on the park rails} 1020 2745 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 2700 0 0 {name=MGP2 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 2730 0 0 {name=l315 lab=SG2}
C {lab_pin.sym} 1280 2700 0 1 {name=l316 lab=BB2}
C {lab_pin.sym} 1320 2670 0 0 {name=l317 lab=VHI}
C {lab_pin.sym} 1320 2700 0 0 {name=l318 lab=VDD}
T {switch gate driver on the park rails} 1280 2745 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2880 0 0 {name=MGN2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2850 0 0 {name=l319 lab=SG2}
C {lab_pin.sym} -20 2880 0 1 {name=l320 lab=BB2}
C {lab_pin.sym} 20 2910 0 0 {name=l321 lab=VLO}
C {lab_pin.sym} 20 2880 0 0 {name=l322 lab=VSS}
T {switch gate driver} -20 2925 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 2880 0 0 {name=MWP2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2910 0 0 {name=l323 lab=VS2}
C {lab_pin.sym} 240 2880 0 1 {name=l324 lab=BB2}
C {lab_pin.sym} 280 2850 0 0 {name=l325 lab=VB}
C {lab_pin.sym} 280 2880 0 0 {name=l326 lab=VDD}
T {passes VB} 240 2925 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2880 0 0 {name=MWN2 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2850 0 0 {name=l327 lab=VS2}
C {lab_pin.sym} 500 2880 0 1 {name=l328 lab=BB2}
C {lab_pin.sym} 540 2910 0 0 {name=l329 lab=VPL}
C {lab_pin.sym} 540 2880 0 0 {name=l330 lab=VSS}
T {holds the unit's gates at VPL} 500 2925 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 2880 0 0 {name=MPK w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 2910 0 0 {name=l331 lab=VPT}
C {lab_pin.sym} 760 2880 0 1 {name=l332 lab=PD}
C {lab_pin.sym} 800 2850 0 0 {name=l333 lab=VDD}
C {lab_pin.sym} 800 2880 0 0 {name=l334 lab=VDD}
T {PD switch of the park divider} 760 2925 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/rppd.sym} 1040 2880 0 0 {name=RPK0 w=0.5u l=8.5u b=0 body=VSS m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 1040 2850 0 0 {name=l335 lab=VPT}
C {lab_pin.sym} 1040 2910 0 0 {name=l336 lab=VHI}
T {4.4 kohm, about 15 uA through the 80 kohm divider at tt} 1020 2925 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/rppd.sym} 1300 2880 0 0 {name=RPK1 w=0.5u l=69u b=0 body=VSS m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 1300 2850 0 0 {name=l337 lab=VHI}
C {lab_pin.sym} 1300 2910 0 0 {name=l338 lab=VPK}
T {35.6 kohm, VPK at VDD/2} 1280 2925 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/rppd.sym} 0 3060 0 0 {name=RPK2 w=0.5u l=21.5u b=0 body=VSS m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 0 3030 0 0 {name=l339 lab=VPK}
C {lab_pin.sym} 0 3090 0 0 {name=l340 lab=VPL}
T {11.2 kohm, VPL near 0.36 VDD, above the off units' 0.4 V gate swing at fast_hot} -20 3105 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/rppd.sym} 260 3060 0 0 {name=RPK3 w=0.5u l=47u b=0 body=VSS m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 260 3030 0 0 {name=l341 lab=VPL}
C {lab_pin.sym} 260 3090 0 0 {name=l342 lab=VLO}
T {24.4 kohm} 240 3105 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/rppd.sym} 520 3060 0 0 {name=RPK4 w=0.5u l=8.5u b=0 body=VSS m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 520 3030 0 0 {name=l343 lab=VLO}
C {lab_pin.sym} 520 3090 0 0 {name=l344 lab=VSS}
T {4.4 kohm} 500 3105 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 3060 0 0 {name=MCH w=10u l=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 3030 0 0 {name=l345 lab=VSS}
C {lab_pin.sym} 760 3060 0 1 {name=l346 lab=VHI}
C {lab_pin.sym} 800 3090 0 0 {name=l347 lab=VSS}
C {lab_pin.sym} 800 3060 0 0 {name=l348 lab=VSS}
T {about 0.7 pF gate capacitor, holds VHI while a switch gate driver switches} 760 3105 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 3060 0 0 {name=MCL w=10u l=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 3090 0 0 {name=l349 lab=VDD}
C {lab_pin.sym} 1020 3060 0 1 {name=l350 lab=VLO}
C {lab_pin.sym} 1060 3030 0 0 {name=l351 lab=VDD}
C {lab_pin.sym} 1060 3060 0 0 {name=l352 lab=VDD}
T {about 0.7 pF gate capacitor on VLO} 1020 3105 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 3060 0 0 {name=MBS w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 3090 0 0 {name=l353 lab=VBT}
C {lab_pin.sym} 1280 3060 0 1 {name=l354 lab=PD}
C {lab_pin.sym} 1320 3030 0 0 {name=l355 lab=VDD}
C {lab_pin.sym} 1320 3060 0 0 {name=l356 lab=VDD}
T {PD switch of the divider} 1280 3105 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/rppd.sym} 0 3240 0 0 {name=RB1 w=0.5u l=44.5u b=0 body=VSS m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 0 3210 0 0 {name=l357 lab=VBT}
C {lab_pin.sym} 0 3270 0 0 {name=l358 lab=VARN}
T {upper half of the VDD/2 divider, 23 kohm, shorter to offset the net sink of VARN} -20 3285 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/rppd.sym} 260 3240 0 0 {name=RB2 w=0.5u l=47.5u b=0 body=VSS m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 260 3210 0 0 {name=l359 lab=VARN}
C {lab_pin.sym} 260 3270 0 0 {name=l360 lab=VSS}
T {lower half, 24.7 kohm} 240 3285 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 3240 0 0 {name=MBR w=150u l=0.5u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 3210 0 0 {name=l361 lab=VARP}
C {lab_pin.sym} 500 3240 0 1 {name=l362 lab=VARP}
C {lab_pin.sym} 540 3270 0 0 {name=l363 lab=VARN}
C {lab_pin.sym} 540 3240 0 0 {name=l364 lab=VSS}
T {reference replica at the bias cell's current, sets the density that MBQ copies} 500 3285 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 780 3240 0 0 {name=CBM w=40u l=40u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 780 3210 0 0 {name=l365 lab=VARN}
C {lab_pin.sym} 780 3270 0 0 {name=l366 lab=VSS}
T {bypass of the divider tap} 760 3285 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/rhigh.sym} 1040 3240 0 0 {name=RBF w=0.5u l=740u b=0 body=VSS m=1 model=rhigh spiceprefix=X}
C {lab_pin.sym} 1040 3210 0 0 {name=l367 lab=VARN}
C {lab_pin.sym} 1040 3270 0 0 {name=l368 lab=VREF}
T {2 Mohm, with CBF a 4 kHz low-pass that keeps the divider and replica noise off 160 kHz} 1020 3285 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1300 3240 0 0 {name=CBF w=116u l=116u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1300 3210 0 0 {name=l369 lab=VREF}
C {lab_pin.sym} 1300 3270 0 0 {name=l370 lab=VSS}
T {20 pF filter capacitor, drawn as four 58 um squares for MIM.g, 3.2 nV/rtHz of RBF's noise left at 160 kHz} 1280 3285 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3420 0 0 {name=MFN w=30u l=0.13u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3390 0 0 {name=l371 lab=VARN}
C {lab_pin.sym} -20 3420 0 1 {name=l372 lab=BYP}
C {lab_pin.sym} 20 3450 0 0 {name=l373 lab=VREF}
C {lab_pin.sym} 20 3420 0 0 {name=l374 lab=VSS}
T {shorts the filter while the bias cell's bypass runs after PD falls, wide because VDD/2 leaves it little drive at slow_cold} -20 3465 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 3420 0 0 {name=MFP w=60u l=0.13u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 3450 0 0 {name=l375 lab=VARN}
C {lab_pin.sym} 240 3420 0 1 {name=l376 lab=BYPB}
C {lab_pin.sym} 280 3390 0 0 {name=l377 lab=VREF}
C {lab_pin.sym} 280 3420 0 0 {name=l378 lab=VDD}
T {PMOS half of the bypass} 240 3465 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 3420 0 0 {name=MBI w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 3450 0 0 {name=l379 lab=BYPB}
C {lab_pin.sym} 500 3420 0 1 {name=l380 lab=BYP}
C {lab_pin.sym} 540 3390 0 0 {name=l381 lab=VDD}
C {lab_pin.sym} 540 3420 0 0 {name=l382 lab=VDD}
T {local inverter for the bypass} 500 3465 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 3420 0 0 {name=MBJ w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 3390 0 0 {name=l383 lab=BYPB}
C {lab_pin.sym} 760 3420 0 1 {name=l384 lab=BYP}
C {lab_pin.sym} 800 3450 0 0 {name=l385 lab=VSS}
C {lab_pin.sym} 800 3420 0 0 {name=l386 lab=VSS}
T {local inverter for the bypass} 760 3465 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 3420 0 0 {name=MPU w=36u l=0.13u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 3450 0 0 {name=l387 lab=PRT}
C {lab_pin.sym} 1020 3420 0 1 {name=l388 lab=BYPB}
C {lab_pin.sym} 1060 3390 0 0 {name=l389 lab=VDD}
C {lab_pin.sym} 1060 3420 0 0 {name=l390 lab=VDD}
T {top switch, wide so its on-resistance barely moves the tap} 1020 3465 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/rppd.sym} 1300 3420 0 0 {name=RP1 w=1u l=8.84u b=0 body=VSS m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 1300 3390 0 0 {name=l391 lab=PRT}
C {lab_pin.sym} 1300 3450 0 0 {name=l392 lab=VARN}
T {2.28 kohm, ten times the divider current for a 25 ns charge of CBF, trimmed for MPU and for the tap's few mV above VDD/2} 1280 3465 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/rppd.sym} 0 3600 0 0 {name=RP2 w=1u l=9u b=0 body=VSS m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 0 3570 0 0 {name=l393 lab=VARN}
C {lab_pin.sym} 0 3630 0 0 {name=l394 lab=PRB}
T {lower half, 2.3 kohm} -20 3645 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 3600 0 0 {name=MPD w=15u l=0.13u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 3570 0 0 {name=l395 lab=PRB}
C {lab_pin.sym} 240 3600 0 1 {name=l396 lab=BYP}
C {lab_pin.sym} 280 3630 0 0 {name=l397 lab=VSS}
C {lab_pin.sym} 280 3600 0 0 {name=l398 lab=VSS}
T {bottom switch} 240 3645 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 3600 0 0 {name=MQI w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 3630 0 0 {name=l399 lab=PDB}
C {lab_pin.sym} 500 3600 0 1 {name=l400 lab=PD}
C {lab_pin.sym} 540 3570 0 0 {name=l401 lab=VDD}
C {lab_pin.sym} 540 3600 0 0 {name=l402 lab=VDD}
T {local PD inverter} 500 3645 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 3600 0 0 {name=MQJ w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 3570 0 0 {name=l403 lab=PDB}
C {lab_pin.sym} 760 3600 0 1 {name=l404 lab=PD}
C {lab_pin.sym} 800 3630 0 0 {name=l405 lab=VSS}
C {lab_pin.sym} 800 3600 0 0 {name=l406 lab=VSS}
T {local PD inverter} 760 3645 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 3600 0 0 {name=MAS w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 3630 0 0 {name=l407 lab=ABT}
C {lab_pin.sym} 1020 3600 0 1 {name=l408 lab=PD}
C {lab_pin.sym} 1060 3570 0 0 {name=l409 lab=VDD}
C {lab_pin.sym} 1060 3600 0 0 {name=l410 lab=VDD}
T {bias branch switch, off in power-down} 1020 3645 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/rppd.sym} 1300 3600 0 0 {name=RAB w=0.5u l=500u b=0 body=VSS m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 1300 3570 0 0 {name=l411 lab=ABT}
C {lab_pin.sym} 1300 3630 0 0 {name=l412 lab=ABN}
T {about 260 kohm, 3 uA into MAD} 1280 3645 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3780 0 0 {name=MAD w=2u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3750 0 0 {name=l413 lab=ABN}
C {lab_pin.sym} -20 3780 0 1 {name=l414 lab=ABN}
C {lab_pin.sym} 20 3810 0 0 {name=l415 lab=VSS}
C {lab_pin.sym} 20 3780 0 0 {name=l416 lab=VSS}
T {bias diode of the amplifier tail} -20 3825 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 3780 0 0 {name=MAT w=24u l=2u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 3750 0 0 {name=l417 lab=ATL}
C {lab_pin.sym} 240 3780 0 1 {name=l418 lab=ABN}
C {lab_pin.sym} 280 3810 0 0 {name=l419 lab=VSS}
C {lab_pin.sym} 280 3780 0 0 {name=l420 lab=VSS}
T {tail, twelve copies of MAD, 36 uA for the pair's thermal noise} 240 3825 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 3780 0 0 {name=MA1 w=60u l=1u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 3750 0 0 {name=l421 lab=AD1}
C {lab_pin.sym} 500 3780 0 1 {name=l422 lab=VS}
C {lab_pin.sym} 540 3810 0 0 {name=l423 lab=ATL}
C {lab_pin.sym} 540 3780 0 0 {name=l424 lab=VSS}
T {input pair, inverting side on the replica's source, weak inversion for gm} 500 3825 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 3780 0 0 {name=MA2 w=60u l=1u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 3750 0 0 {name=l425 lab=AGO}
C {lab_pin.sym} 760 3780 0 1 {name=l426 lab=VREF}
C {lab_pin.sym} 800 3810 0 0 {name=l427 lab=ATL}
C {lab_pin.sym} 800 3780 0 0 {name=l428 lab=VSS}
T {input pair, the filtered tap} 760 3825 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 3780 0 0 {name=MA3 w=14u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 3810 0 0 {name=l429 lab=AD1}
C {lab_pin.sym} 1020 3780 0 1 {name=l430 lab=AD1}
C {lab_pin.sym} 1060 3750 0 0 {name=l431 lab=VDD}
C {lab_pin.sym} 1060 3780 0 0 {name=l432 lab=VDD}
T {mirror load, low gm against the pair, leaves AD1 above ATL at slow_cold} 1020 3825 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 3780 0 0 {name=MA4 w=14u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 3810 0 0 {name=l433 lab=AGO}
C {lab_pin.sym} 1280 3780 0 1 {name=l434 lab=AD1}
C {lab_pin.sym} 1320 3750 0 0 {name=l435 lab=VDD}
C {lab_pin.sym} 1320 3780 0 0 {name=l436 lab=VDD}
T {mirror load} 1280 3825 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3960 0 0 {name=MAU w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3990 0 0 {name=l437 lab=AGO}
C {lab_pin.sym} -20 3960 0 1 {name=l438 lab=PDB}
C {lab_pin.sym} 20 3930 0 0 {name=l439 lab=VDD}
C {lab_pin.sym} 20 3960 0 0 {name=l440 lab=VDD}
T {holds the output gate at VDD in power-down} -20 4005 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 3960 0 0 {name=MO w=8u l=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 3990 0 0 {name=l441 lab=VB}
C {lab_pin.sym} 240 3960 0 1 {name=l442 lab=AGO}
C {lab_pin.sym} 280 3930 0 0 {name=l443 lab=VDD}
C {lab_pin.sym} 280 3960 0 0 {name=l444 lab=VDD}
T {output stage at the density of MA4, so AGO sits at AD1 and the pair has no systematic offset} 240 4005 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 3960 0 0 {name=MBQ w=300u l=0.5u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 3930 0 0 {name=l445 lab=VB}
C {lab_pin.sym} 500 3960 0 1 {name=l446 lab=VB}
C {lab_pin.sym} 540 3990 0 0 {name=l447 lab=VS}
C {lab_pin.sym} 540 3960 0 0 {name=l448 lab=VSS}
T {replica inside the loop, twice the width of MBR in fingers of 10 um that fit the row} 500 4005 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/rppd.sym} 780 3960 0 0 {name=RSQ w=0.5u l=75u b=0 body=VSS m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 780 3930 0 0 {name=l449 lab=VS}
C {lab_pin.sym} 780 3990 0 0 {name=l450 lab=VSS}
T {39 kohm, about 15 uA through MBQ, trimmed so VB meets VARP} 760 4005 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 3960 0 0 {name=MCC w=9u l=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 3990 0 0 {name=l451 lab=VDD}
C {lab_pin.sym} 1020 3960 0 1 {name=l452 lab=AGO}
C {lab_pin.sym} 1060 3930 0 0 {name=l453 lab=VDD}
C {lab_pin.sym} 1060 3960 0 0 {name=l454 lab=VDD}
T {compensation at the output gate, about 0.4 pF of gate to VDD} 1020 4005 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 3960 0 0 {name=MVD w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 3930 0 0 {name=l455 lab=VB}
C {lab_pin.sym} 1280 3960 0 1 {name=l456 lab=PD}
C {lab_pin.sym} 1320 3990 0 0 {name=l457 lab=VSS}
C {lab_pin.sym} 1320 3960 0 0 {name=l458 lab=VSS}
T {discharges VB in power-down} 1280 4005 0 0 0.16 0.16 {layer=8}
