v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Level-sensing power-on reset} 0 -220 0 0 0.6 0.6 {}
T {Written by tools/schgen.py from cells/por.devices} 0 -170 0 0 0.3 0.3 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {opin.sym} -300 80 0 0 {name=p3 lab=RSTB}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPS6 w=0.5u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=S5}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=S5}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {own well tied to source, so every PMOS drop is alike} -20 45 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=MPS5 w=0.5u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 30 0 0 {name=l5 lab=S4}
C {lab_pin.sym} 240 0 0 1 {name=l6 lab=S4}
C {lab_pin.sym} 280 -30 0 0 {name=l7 lab=S5}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=S5}
T {own well tied to source} 240 45 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MPS4 w=0.5u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 30 0 0 {name=l9 lab=S3}
C {lab_pin.sym} 500 0 0 1 {name=l10 lab=S3}
C {lab_pin.sym} 540 -30 0 0 {name=l11 lab=S4}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=S4}
T {own well tied to source} 500 45 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=MPS3 w=0.5u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 30 0 0 {name=l13 lab=S2}
C {lab_pin.sym} 760 0 0 1 {name=l14 lab=S2}
C {lab_pin.sym} 800 -30 0 0 {name=l15 lab=S3}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=S3}
T {own well tied to source} 760 45 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MPS2 w=0.5u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 30 0 0 {name=l17 lab=S1}
C {lab_pin.sym} 1020 0 0 1 {name=l18 lab=S1}
C {lab_pin.sym} 1060 -30 0 0 {name=l19 lab=S2}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=S2}
T {own well tied to source} 1020 45 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MPS1 w=0.5u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 30 0 0 {name=l21 lab=S0}
C {lab_pin.sym} 1280 0 0 1 {name=l22 lab=S0}
C {lab_pin.sym} 1320 -30 0 0 {name=l23 lab=S1}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=S1}
T {own well tied to source} 1280 45 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 180 0 0 {name=MNS w=0.5u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 150 0 0 {name=l25 lab=S0}
C {lab_pin.sym} -20 180 0 1 {name=l26 lab=S0}
C {lab_pin.sym} 20 210 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 20 180 0 0 {name=l28 lab=VSS}
T {closes the stack, trip near 6 (Vtp - Vtn)} -20 225 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 260 180 0 0 {name=C6 w=2u l=4u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 260 150 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 260 210 0 0 {name=l30 lab=S5}
T {half size, the MPM and MPMH gates already load this section} 240 225 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 520 180 0 0 {name=C5 w=4u l=4u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 520 150 0 0 {name=l31 lab=S5}
C {lab_pin.sym} 520 210 0 0 {name=l32 lab=S4}
T {about 25 fF, equal steps match the DC division} 500 225 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 780 180 0 0 {name=C4 w=4u l=4u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 780 150 0 0 {name=l33 lab=S4}
C {lab_pin.sym} 780 210 0 0 {name=l34 lab=S3}
T {equal steps match the DC division} 760 225 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1040 180 0 0 {name=C3 w=4u l=4u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1040 150 0 0 {name=l35 lab=S3}
C {lab_pin.sym} 1040 210 0 0 {name=l36 lab=S2}
T {equal steps match the DC division} 1020 225 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1300 180 0 0 {name=C2 w=4u l=4u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1300 150 0 0 {name=l37 lab=S2}
C {lab_pin.sym} 1300 210 0 0 {name=l38 lab=S1}
T {equal steps match the DC division} 1280 225 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 0 360 0 0 {name=C1 w=4u l=4u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 330 0 0 {name=l39 lab=S1}
C {lab_pin.sym} 0 390 0 0 {name=l40 lab=S0}
T {equal steps match the DC division} -20 405 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 260 360 0 0 {name=C0 w=4u l=4u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 260 330 0 0 {name=l41 lab=S0}
C {lab_pin.sym} 260 390 0 0 {name=l42 lab=VSS}
T {equal steps match the DC division} 240 405 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 360 0 0 {name=MPM w=2u l=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 390 0 0 {name=l43 lab=Z}
C {lab_pin.sym} 500 360 0 1 {name=l44 lab=S5}
C {lab_pin.sym} 540 330 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 540 360 0 0 {name=l46 lab=VDD}
T {four copies of MPS6 speed up Z} 500 405 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 360 0 0 {name=MNO w=2u l=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 330 0 0 {name=l47 lab=Z}
C {lab_pin.sym} 760 360 0 1 {name=l48 lab=VSS}
C {lab_pin.sym} 800 390 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 800 360 0 0 {name=l50 lab=VSS}
T {off current sets the trip, same L as MNS} 760 405 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 360 0 0 {name=MPMH w=1u l=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 390 0 0 {name=l51 lab=ZH}
C {lab_pin.sym} 1020 360 0 1 {name=l52 lab=S5}
C {lab_pin.sym} 1060 330 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 1060 360 0 0 {name=l54 lab=VDD}
T {half again the mirror while running} 1020 405 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 360 0 0 {name=MPHS w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 390 0 0 {name=l55 lab=ZH}
C {lab_pin.sym} 1280 360 0 1 {name=l56 lab=ZB}
C {lab_pin.sym} 1320 330 0 0 {name=l57 lab=Z}
C {lab_pin.sym} 1320 360 0 0 {name=l58 lab=VDD}
T {on while running} 1280 405 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 540 0 0 {name=MPH w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l59 lab=H}
C {lab_pin.sym} -20 540 0 1 {name=l60 lab=H}
C {lab_pin.sym} 20 510 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 20 540 0 0 {name=l62 lab=H}
T {one-way charge path, well on H} -20 585 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 260 540 0 0 {name=CH w=10u l=10u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 260 510 0 0 {name=l63 lab=H}
C {lab_pin.sym} 260 570 0 0 {name=l64 lab=VSS}
T {about 150 fF of stored charge} 240 585 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 540 0 0 {name=MPK w=0.15u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 570 0 0 {name=l65 lab=K}
C {lab_pin.sym} 500 540 0 1 {name=l66 lab=VDD}
C {lab_pin.sym} 540 510 0 0 {name=l67 lab=H}
C {lab_pin.sym} 540 540 0 0 {name=l68 lab=H}
T {conducts once the supply falls a threshold below H, long for low leakage} 500 585 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 540 0 0 {name=MNK w=0.15u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 510 0 0 {name=l69 lab=K}
C {lab_pin.sym} 760 540 0 1 {name=l70 lab=S2}
C {lab_pin.sym} 800 570 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 800 540 0 0 {name=l72 lab=VSS}
T {gate on the S2 tap, which falls with the dip, so MPK wins even at slow cold} 760 585 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 540 0 0 {name=MNZ w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 510 0 0 {name=l73 lab=Z}
C {lab_pin.sym} 1020 540 0 1 {name=l74 lab=K}
C {lab_pin.sym} 1060 570 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 1060 540 0 0 {name=l76 lab=VSS}
T {forces reset on a fast dip; its off current is part of the trip, keep the size} 1020 585 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 540 0 0 {name=MPI1 w=0.15u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 570 0 0 {name=l77 lab=ZB}
C {lab_pin.sym} 1280 540 0 1 {name=l78 lab=Z}
C {lab_pin.sym} 1320 510 0 0 {name=l79 lab=VDD}
C {lab_pin.sym} 1320 540 0 0 {name=l80 lab=VDD}
T {starved first stage, Z moves slowly} 1280 585 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=MNI1 w=0.15u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 0 {name=l81 lab=ZB}
C {lab_pin.sym} -20 720 0 1 {name=l82 lab=Z}
C {lab_pin.sym} 20 750 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 20 720 0 0 {name=l84 lab=VSS}
T {starved first stage, low threshold} -20 765 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 720 0 0 {name=MPI2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 750 0 0 {name=l85 lab=RSTB}
C {lab_pin.sym} 240 720 0 1 {name=l86 lab=ZB}
C {lab_pin.sym} 280 690 0 0 {name=l87 lab=VDD}
C {lab_pin.sym} 280 720 0 0 {name=l88 lab=VDD}
T {drives one buffer input} 240 765 0 0 0.16 0.16 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 720 0 0 {name=MNI2 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 690 0 0 {name=l89 lab=RSTB}
C {lab_pin.sym} 500 720 0 1 {name=l90 lab=ZB}
C {lab_pin.sym} 540 750 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 540 720 0 0 {name=l92 lab=VSS}
T {drives one buffer input} 500 765 0 0 0.16 0.16 {layer=8}
C {capa.sym} 780 720 0 0 {name=CWZ value=1f}
C {lab_pin.sym} 780 690 0 0 {name=l93 lab=Z}
C {lab_pin.sym} 780 750 0 0 {name=l94 lab=VSS}
T {estimated wire load} 760 765 0 0 0.16 0.16 {layer=8}
C {capa.sym} 1040 720 0 0 {name=CWS value=2f}
C {lab_pin.sym} 1040 690 0 0 {name=l95 lab=S5}
C {lab_pin.sym} 1040 750 0 0 {name=l96 lab=VSS}
T {estimated wire load} 1020 765 0 0 0.16 0.16 {layer=8}
C {capa.sym} 1300 720 0 0 {name=CWK value=1f}
C {lab_pin.sym} 1300 690 0 0 {name=l97 lab=K}
C {lab_pin.sym} 1300 750 0 0 {name=l98 lab=VSS}
T {estimated wire load} 1280 765 0 0 0.16 0.16 {layer=8}
C {capa.sym} 0 900 0 0 {name=CWR value=3f}
C {lab_pin.sym} 0 870 0 0 {name=l99 lab=RSTB}
C {lab_pin.sym} 0 930 0 0 {name=l100 lab=VSS}
T {estimated wire load} -20 945 0 0 0.16 0.16 {layer=8}
