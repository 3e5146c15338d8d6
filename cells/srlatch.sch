v {xschem version=3.4.8RC file_version=1.3
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -500 -300 0 0 {name=p1 lab=s}
C {ipin.sym} -500 -260 0 0 {name=p2 lab=r}
C {opin.sym} -500 -220 0 0 {name=p3 lab=q}
C {opin.sym} -500 -180 0 0 {name=p4 lab=qb}
C {iopin.sym} -500 -140 0 0 {name=p5 lab=vdda}
C {iopin.sym} -500 -100 0 0 {name=p6 lab=vss}
T {nor latch, s and r active high, both low holds} -500 -450 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MPR l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 -270 0 1 {name=l2 sig_type=std_logic lab=mq}
C {lab_pin.sym} -20 -300 0 0 {name=l3 sig_type=std_logic lab=r}
C {lab_pin.sym} 20 -300 0 1 {name=l4 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=MPQ l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l5 sig_type=std_logic lab=mq}
C {lab_pin.sym} 20 -120 0 1 {name=l6 sig_type=std_logic lab=q}
C {lab_pin.sym} -20 -150 0 0 {name=l7 sig_type=std_logic lab=qb}
C {lab_pin.sym} 20 -150 0 1 {name=l8 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l9 sig_type=std_logic lab=q}
C {lab_pin.sym} 20 30 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l11 sig_type=std_logic lab=r}
C {lab_pin.sym} 20 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MNQ l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l13 sig_type=std_logic lab=q}
C {lab_pin.sym} 220 30 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 0 0 0 {name=l15 sig_type=std_logic lab=qb}
C {lab_pin.sym} 220 0 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -300 0 0 {name=MPS l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -330 0 1 {name=l17 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 520 -270 0 1 {name=l18 sig_type=std_logic lab=mb}
C {lab_pin.sym} 480 -300 0 0 {name=l19 sig_type=std_logic lab=s}
C {lab_pin.sym} 520 -300 0 1 {name=l20 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -150 0 0 {name=MPB l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -180 0 1 {name=l21 sig_type=std_logic lab=mb}
C {lab_pin.sym} 520 -120 0 1 {name=l22 sig_type=std_logic lab=qb}
C {lab_pin.sym} 480 -150 0 0 {name=l23 sig_type=std_logic lab=q}
C {lab_pin.sym} 520 -150 0 1 {name=l24 sig_type=std_logic lab=vdda}
T {series pmos three times wider} 570 -160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=MNS l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l25 sig_type=std_logic lab=qb}
C {lab_pin.sym} 520 30 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 0 0 0 {name=l27 sig_type=std_logic lab=s}
C {lab_pin.sym} 520 0 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=MNB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l29 sig_type=std_logic lab=qb}
C {lab_pin.sym} 720 30 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 0 0 0 {name=l31 sig_type=std_logic lab=q}
C {lab_pin.sym} 720 0 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 -150 0 0 {name=CWQ model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1000 -180 0 1 {name=l33 sig_type=std_logic lab=q}
C {lab_pin.sym} 1000 -120 0 1 {name=l34 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 -150 0 0 {name=CWB model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1100 -180 0 1 {name=l35 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1100 -120 0 1 {name=l36 sig_type=std_logic lab=vss}
T {route to the flop} 1170 -160 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1200 -300 0 0 {name=CWMQ model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1200 -330 0 1 {name=l37 sig_type=std_logic lab=mq}
C {lab_pin.sym} 1200 -270 0 1 {name=l38 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1300 -300 0 0 {name=CWMB model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1300 -330 0 1 {name=l39 sig_type=std_logic lab=mb}
C {lab_pin.sym} 1300 -270 0 1 {name=l40 sig_type=std_logic lab=vss}
T {stack midpoints, metal-1 jumper and two drains} 1370 -310 0 0 0.25 0.25 {}
