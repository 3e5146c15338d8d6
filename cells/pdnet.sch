v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=bias_en}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=int_reset}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=loop_en}
C {opin.sym} -400 -280 0 0 {name=p4 lab=pd}
C {opin.sym} -400 -240 0 0 {name=p5 lab=reset}
C {opin.sym} -400 -200 0 0 {name=p6 lab=qreset}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=iref}
C {iopin.sym} -400 -120 0 0 {name=p8 lab=nbias}
C {iopin.sym} -400 -80 0 0 {name=p9 lab=pbias}
C {iopin.sym} -400 -40 0 0 {name=p10 lab=vdda}
C {iopin.sym} -400 0 0 0 {name=p11 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=vdda}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=bias_en}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=pd}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=vdda}
T {1 pf load, edge under 1 ns} 90 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -150 0 0 {name=M2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l5 lab=pd}
C {lab_pin.sym} -20 -150 0 0 {name=l6 lab=bias_en}
C {lab_pin.sym} 20 -120 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -150 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=l9 lab=vdda}
C {lab_pin.sym} 380 -300 0 0 {name=l10 lab=pd}
C {lab_pin.sym} 420 -270 0 1 {name=l11 lab=active}
C {lab_pin.sym} 420 -300 0 1 {name=l12 lab=vdda}
T {local gate only} 490 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -150 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -180 0 1 {name=l13 lab=active}
C {lab_pin.sym} 380 -150 0 0 {name=l14 lab=pd}
C {lab_pin.sym} 420 -120 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 420 -150 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -330 0 1 {name=l17 lab=vdda}
C {lab_pin.sym} 780 -300 0 0 {name=l18 lab=int_reset}
C {lab_pin.sym} 820 -270 0 1 {name=l19 lab=reset_inverted}
C {lab_pin.sym} 820 -300 0 1 {name=l20 lab=vdda}
T {small first stage, light load on the sequencer} 890 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -150 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -180 0 1 {name=l21 lab=reset_inverted}
C {lab_pin.sym} 780 -150 0 0 {name=l22 lab=int_reset}
C {lab_pin.sym} 820 -120 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 820 -150 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=M7 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 1 {name=l25 lab=vdda}
C {lab_pin.sym} 1180 -300 0 0 {name=l26 lab=reset_inverted}
C {lab_pin.sym} 1220 -270 0 1 {name=l27 lab=reset}
C {lab_pin.sym} 1220 -300 0 1 {name=l28 lab=vdda}
T {1 pf load} 1290 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -150 0 0 {name=M8 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -180 0 1 {name=l29 lab=reset}
C {lab_pin.sym} 1180 -150 0 0 {name=l30 lab=reset_inverted}
C {lab_pin.sym} 1220 -120 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1220 -150 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -300 0 0 {name=M9 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -330 0 1 {name=l33 lab=vdda}
C {lab_pin.sym} 1580 -300 0 0 {name=l34 lab=loop_en}
C {lab_pin.sym} 1620 -270 0 1 {name=l35 lab=qreset}
C {lab_pin.sym} 1620 -300 0 1 {name=l36 lab=vdda}
T {1 pf load} 1690 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -150 0 0 {name=M10 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -180 0 1 {name=l37 lab=qreset}
C {lab_pin.sym} 1580 -150 0 0 {name=l38 lab=loop_en}
C {lab_pin.sym} 1620 -120 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1620 -150 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l41 lab=iref}
C {lab_pin.sym} -20 150 0 0 {name=l42 lab=pd}
C {lab_pin.sym} 20 180 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 20 150 0 1 {name=l44 lab=vss}
T {takes the 20 ua reference to vss, under 50 mv} 90 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 150 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 120 0 1 {name=l45 lab=nbias}
C {lab_pin.sym} 380 150 0 0 {name=l46 lab=pd}
C {lab_pin.sym} 420 180 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 420 150 0 1 {name=l48 lab=vss}
T {gate line to vss} 490 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 150 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 120 0 1 {name=l49 lab=vdda}
C {lab_pin.sym} 780 150 0 0 {name=l50 lab=active}
C {lab_pin.sym} 820 180 0 1 {name=l51 lab=pbias}
C {lab_pin.sym} 820 150 0 1 {name=l52 lab=vdda}
T {gate line to vdda} 890 130 0 0 0.2 0.2 {}
