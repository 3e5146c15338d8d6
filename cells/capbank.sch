v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=top}
C {iopin.sym} -400 30 0 0 {name=p2 lab=bottom}
C {ipin.sym} -400 60 0 0 {name=p3 lab=tune7}
C {ipin.sym} -400 90 0 0 {name=p4 lab=tune6}
C {ipin.sym} -400 120 0 0 {name=p5 lab=tune5}
C {ipin.sym} -400 150 0 0 {name=p6 lab=tune4}
C {ipin.sym} -400 180 0 0 {name=p7 lab=tune3}
C {ipin.sym} -400 210 0 0 {name=p8 lab=tune2}
C {ipin.sym} -400 240 0 0 {name=p9 lab=tune1}
C {ipin.sym} -400 270 0 0 {name=p10 lab=tune0}
C {iopin.sym} -400 300 0 0 {name=p11 lab=vdda}
C {iopin.sym} -400 330 0 0 {name=p12 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=Cfix model=cap_cmim w=13.3u l=13.3u m=24 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=top}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=bottom}
T {fixed part, 24 coarse units} -40 50 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 0 220 0 0 {name=C7 model=cap_cmim w=13.3u l=13.3u m=8 spiceprefix=X}
C {lab_pin.sym} 0 190 0 1 {name=l3 lab=plate7}
C {lab_pin.sym} 0 250 0 1 {name=l4 lab=bottom}
T {coarse bit 7, 8 units} -40 270 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 320 220 0 0 {name=C6 model=cap_cmim w=13.3u l=13.3u m=4 spiceprefix=X}
C {lab_pin.sym} 320 190 0 1 {name=l5 lab=plate6}
C {lab_pin.sym} 320 250 0 1 {name=l6 lab=bottom}
T {coarse bit 6, 4 units} 280 270 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 640 220 0 0 {name=C5 model=cap_cmim w=13.3u l=13.3u m=2 spiceprefix=X}
C {lab_pin.sym} 640 190 0 1 {name=l7 lab=plate5}
C {lab_pin.sym} 640 250 0 1 {name=l8 lab=bottom}
T {coarse bit 5, 2 units} 600 270 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 960 220 0 0 {name=C4 model=cap_cmim w=13.3u l=13.3u m=1 spiceprefix=X}
C {lab_pin.sym} 960 190 0 1 {name=l9 lab=plate4}
C {lab_pin.sym} 960 250 0 1 {name=l10 lab=bottom}
T {coarse bit 4, 1 unit} 920 270 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=M7 l=0.2u w=36u ng=2 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l11 lab=top}
C {lab_pin.sym} -20 440 0 0 {name=l12 lab=tune7}
C {lab_pin.sym} 20 470 0 1 {name=l13 lab=plate7}
C {lab_pin.sym} 20 440 0 1 {name=l14 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 440 0 0 {name=M6 l=0.2u w=36u ng=2 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 410 0 1 {name=l15 lab=top}
C {lab_pin.sym} 300 440 0 0 {name=l16 lab=tune6}
C {lab_pin.sym} 340 470 0 1 {name=l17 lab=plate6}
C {lab_pin.sym} 340 440 0 1 {name=l18 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 440 0 0 {name=M5 l=0.2u w=36u ng=2 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 410 0 1 {name=l19 lab=top}
C {lab_pin.sym} 620 440 0 0 {name=l20 lab=tune5}
C {lab_pin.sym} 660 470 0 1 {name=l21 lab=plate5}
C {lab_pin.sym} 660 440 0 1 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 440 0 0 {name=M4 l=0.2u w=36u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 410 0 1 {name=l23 lab=top}
C {lab_pin.sym} 940 440 0 0 {name=l24 lab=tune4}
C {lab_pin.sym} 980 470 0 1 {name=l25 lab=plate4}
C {lab_pin.sym} 980 440 0 1 {name=l26 lab=vss}
T {Ron Cunit about 100 ps at ss_cold. A wider switch puts more channel and drain capacitance on the virtual ground than its lead is worth.} 920 490 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 660 0 0 {name=Mkeep7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l27 lab=plate7}
C {lab_pin.sym} -20 660 0 0 {name=l28 lab=tune7}
C {lab_pin.sym} 20 690 0 1 {name=l29 lab=bottom}
C {lab_pin.sym} 20 660 0 1 {name=l30 lab=vdda}
T {holds an open plate at dc} -40 710 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 660 0 0 {name=Mkeep6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 630 0 1 {name=l31 lab=plate6}
C {lab_pin.sym} 300 660 0 0 {name=l32 lab=tune6}
C {lab_pin.sym} 340 690 0 1 {name=l33 lab=bottom}
C {lab_pin.sym} 340 660 0 1 {name=l34 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 660 0 0 {name=Mkeep5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 630 0 1 {name=l35 lab=plate5}
C {lab_pin.sym} 620 660 0 0 {name=l36 lab=tune5}
C {lab_pin.sym} 660 690 0 1 {name=l37 lab=bottom}
C {lab_pin.sym} 660 660 0 1 {name=l38 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 660 0 0 {name=Mkeep4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 630 0 1 {name=l39 lab=plate4}
C {lab_pin.sym} 940 660 0 0 {name=l40 lab=tune4}
C {lab_pin.sym} 980 690 0 1 {name=l41 lab=bottom}
C {lab_pin.sym} 980 660 0 1 {name=l42 lab=vdda}
C {sg13g2_pr/cap_cmim.sym} 0 880 0 0 {name=C3 model=cap_cmim w=3.7u l=3.7u m=8 spiceprefix=X}
C {lab_pin.sym} 0 850 0 1 {name=l43 lab=plate3}
C {lab_pin.sym} 0 910 0 1 {name=l44 lab=bottom}
T {fine bit 3, 8 units} -40 930 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 320 880 0 0 {name=C2 model=cap_cmim w=3.7u l=3.7u m=4 spiceprefix=X}
C {lab_pin.sym} 320 850 0 1 {name=l45 lab=plate2}
C {lab_pin.sym} 320 910 0 1 {name=l46 lab=bottom}
T {fine bit 2, 4 units} 280 930 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 640 880 0 0 {name=C1 model=cap_cmim w=3.7u l=3.7u m=2 spiceprefix=X}
C {lab_pin.sym} 640 850 0 1 {name=l47 lab=plate1}
C {lab_pin.sym} 640 910 0 1 {name=l48 lab=bottom}
T {fine bit 1, 2 units} 600 930 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 960 880 0 0 {name=C0 model=cap_cmim w=3.7u l=3.7u m=1 spiceprefix=X}
C {lab_pin.sym} 960 850 0 1 {name=l49 lab=plate0}
C {lab_pin.sym} 960 910 0 1 {name=l50 lab=bottom}
T {fine bit 0, 1 unit} 920 930 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=M3 l=0.2u w=5u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l51 lab=top}
C {lab_pin.sym} -20 1100 0 0 {name=l52 lab=tune3}
C {lab_pin.sym} 20 1130 0 1 {name=l53 lab=plate3}
C {lab_pin.sym} 20 1100 0 1 {name=l54 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1100 0 0 {name=M2 l=0.2u w=5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1070 0 1 {name=l55 lab=top}
C {lab_pin.sym} 300 1100 0 0 {name=l56 lab=tune2}
C {lab_pin.sym} 340 1130 0 1 {name=l57 lab=plate2}
C {lab_pin.sym} 340 1100 0 1 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1100 0 0 {name=M1 l=0.2u w=5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1070 0 1 {name=l59 lab=top}
C {lab_pin.sym} 620 1100 0 0 {name=l60 lab=tune1}
C {lab_pin.sym} 660 1130 0 1 {name=l61 lab=plate1}
C {lab_pin.sym} 660 1100 0 1 {name=l62 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1100 0 0 {name=M0 l=0.2u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1070 0 1 {name=l63 lab=top}
C {lab_pin.sym} 940 1100 0 0 {name=l64 lab=tune0}
C {lab_pin.sym} 980 1130 0 1 {name=l65 lab=plate0}
C {lab_pin.sym} 980 1100 0 1 {name=l66 lab=vss}
T {as the coarse switches, shared drain on top} 920 1150 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1320 0 0 {name=Mkeep3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1290 0 1 {name=l67 lab=plate3}
C {lab_pin.sym} -20 1320 0 0 {name=l68 lab=tune3}
C {lab_pin.sym} 20 1350 0 1 {name=l69 lab=bottom}
C {lab_pin.sym} 20 1320 0 1 {name=l70 lab=vdda}
T {holds an open plate at dc} -40 1370 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1320 0 0 {name=Mkeep2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1290 0 1 {name=l71 lab=plate2}
C {lab_pin.sym} 300 1320 0 0 {name=l72 lab=tune2}
C {lab_pin.sym} 340 1350 0 1 {name=l73 lab=bottom}
C {lab_pin.sym} 340 1320 0 1 {name=l74 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1320 0 0 {name=Mkeep1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1290 0 1 {name=l75 lab=plate1}
C {lab_pin.sym} 620 1320 0 0 {name=l76 lab=tune1}
C {lab_pin.sym} 660 1350 0 1 {name=l77 lab=bottom}
C {lab_pin.sym} 660 1320 0 1 {name=l78 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1320 0 0 {name=Mkeep0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1290 0 1 {name=l79 lab=plate0}
C {lab_pin.sym} 940 1320 0 0 {name=l80 lab=tune0}
C {lab_pin.sym} 980 1350 0 1 {name=l81 lab=bottom}
C {lab_pin.sym} 980 1320 0 1 {name=l82 lab=vdda}
C {sg13g2_pr/cap_cpara.sym} 0 1540 0 0 {name=Ctop model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 1510 0 1 {name=l83 lab=top}
C {lab_pin.sym} 0 1570 0 1 {name=l84 lab=vss}
T {wire to the virtual ground} -40 1590 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 320 1540 0 0 {name=Cbottom model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 320 1510 0 1 {name=l85 lab=bottom}
C {lab_pin.sym} 320 1570 0 1 {name=l86 lab=vss}
T {mim bottom plates to substrate} 280 1590 0 0 0.18 0.18 {}
