v {xschem version=3.4.8RC file_version=1.3
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -500 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} -500 -260 0 0 {name=p2 lab=inn}
C {opin.sym} -500 -220 0 0 {name=p3 lab=outp}
C {opin.sym} -500 -180 0 0 {name=p4 lab=outn}
C {ipin.sym} -500 -140 0 0 {name=p5 lab=nbias}
C {ipin.sym} -500 -100 0 0 {name=p6 lab=pd}
C {iopin.sym} -500 -60 0 0 {name=p7 lab=vdda}
C {iopin.sym} -500 -20 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -400 0 0 {name=MSW l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -430 0 1 {name=l1 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 220 -370 0 1 {name=l2 sig_type=std_logic lab=top}
C {lab_pin.sym} 180 -400 0 0 {name=l3 sig_type=std_logic lab=pd}
C {lab_pin.sym} 220 -400 0 1 {name=l4 sig_type=std_logic lab=vdda}
T {pd opens the loads, short so that it leaks little} 270 -410 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 100 -250 0 0 {name=RLP w=1u l=24u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -280 0 1 {name=l5 sig_type=std_logic lab=top}
C {lab_pin.sym} 100 -220 0 1 {name=l6 sig_type=std_logic lab=outp}
C {sg13g2_pr/rppd.sym} 300 -250 0 0 {name=RLN w=1u l=24u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -280 0 1 {name=l7 sig_type=std_logic lab=top}
C {lab_pin.sym} 300 -220 0 1 {name=l8 sig_type=std_logic lab=outn}
T {loads, 6.2 kOhm for a gain of about 4} 370 -260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -50 0 0 {name=M1 l=0.4u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -80 0 1 {name=l9 sig_type=std_logic lab=outn}
C {lab_pin.sym} 120 -20 0 1 {name=l10 sig_type=std_logic lab=tail}
C {lab_pin.sym} 80 -50 0 0 {name=l11 sig_type=std_logic lab=inp}
C {lab_pin.sym} 120 -50 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -50 0 0 {name=M2 l=0.4u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -80 0 1 {name=l13 sig_type=std_logic lab=outp}
C {lab_pin.sym} 320 -20 0 1 {name=l14 sig_type=std_logic lab=tail}
C {lab_pin.sym} 280 -50 0 0 {name=l15 sig_type=std_logic lab=inn}
C {lab_pin.sym} 320 -50 0 1 {name=l16 sig_type=std_logic lab=vss}
T {weak inversion keeps the tail near saturation at vcm = 0.54 V} 370 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 150 0 0 {name=MT l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 120 0 1 {name=l17 sig_type=std_logic lab=tail}
C {lab_pin.sym} 220 180 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 150 0 0 {name=l19 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 220 150 0 1 {name=l20 sig_type=std_logic lab=vss}
T {4 fingers of the nbias diode, 80 uA} 270 140 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 800 -250 0 0 {name=CWP model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 800 -280 0 1 {name=l21 sig_type=std_logic lab=outp}
C {lab_pin.sym} 800 -220 0 1 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 -250 0 0 {name=CWN model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 900 -280 0 1 {name=l23 sig_type=std_logic lab=outn}
C {lab_pin.sym} 900 -220 0 1 {name=l24 sig_type=std_logic lab=vss}
T {route to the latch} 970 -260 0 0 0.25 0.25 {}
