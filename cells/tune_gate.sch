v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=tune}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=pd}
C {opin.sym} -400 -320 0 0 {name=p3 lab=gate}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=rail}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=vdda}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=vdda}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=tune}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=tune_inverted}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=vdda}
T {pin sees two small gates only} 90 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -150 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l5 lab=tune_inverted}
C {lab_pin.sym} -20 -150 0 0 {name=l6 lab=tune}
C {lab_pin.sym} 20 -120 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -150 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -430 0 1 {name=l9 lab=rail}
C {lab_pin.sym} 380 -400 0 0 {name=l10 lab=pd}
C {lab_pin.sym} 420 -370 0 1 {name=l11 lab=stack}
C {lab_pin.sym} 420 -400 0 1 {name=l12 lab=rail}
T {two in series, bit 7's eight banks at 99% within 70 ns of bias_en at ss_cold} 490 -420 0 0 0.2 0.2 {}
T {The pull-up and its well sit on the filtered rail, not on vdda, because supply ripple on the bank switches' gates couples into the integrating capacitors.} 490 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -250 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -280 0 1 {name=l13 lab=stack}
C {lab_pin.sym} 380 -250 0 0 {name=l14 lab=tune_inverted}
C {lab_pin.sym} 420 -220 0 1 {name=l15 lab=gate}
C {lab_pin.sym} 420 -250 0 1 {name=l16 lab=rail}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=l17 lab=gate}
C {lab_pin.sym} 380 -100 0 0 {name=l18 lab=pd}
C {lab_pin.sym} 420 -70 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 420 -100 0 1 {name=l20 lab=vss}
T {holds the bank switches off in power-down} 490 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -100 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -130 0 1 {name=l21 lab=gate}
C {lab_pin.sym} 780 -100 0 0 {name=l22 lab=tune_inverted}
C {lab_pin.sym} 820 -70 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 820 -100 0 1 {name=l24 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 -100 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 -130 0 1 {name=l25 lab=gate}
C {lab_pin.sym} 1200 -70 0 1 {name=l26 lab=vss}
T {wire load} 1290 -120 0 0 0.2 0.2 {}
