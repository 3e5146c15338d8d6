v {xschem version=3.4.8RC file_version=1.3
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -500 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} -500 -260 0 0 {name=p2 lab=inn}
C {ipin.sym} -500 -220 0 0 {name=p3 lab=clk}
C {opin.sym} -500 -180 0 0 {name=p4 lab=outp}
C {opin.sym} -500 -140 0 0 {name=p5 lab=outn}
C {iopin.sym} -500 -100 0 0 {name=p6 lab=vdda}
C {iopin.sym} -500 -60 0 0 {name=p7 lab=vss}
T {latchp stays high when inp > inn, outp and outn are low while clk is low} -500 -650 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -450 0 0 {name=MRP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -480 0 1 {name=l1 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -80 -420 0 1 {name=l2 sig_type=std_logic lab=latchp}
C {lab_pin.sym} -120 -450 0 0 {name=l3 sig_type=std_logic lab=clk}
C {lab_pin.sym} -80 -450 0 1 {name=l4 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -450 0 0 {name=M5 l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -480 0 1 {name=l5 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 120 -420 0 1 {name=l6 sig_type=std_logic lab=latchn}
C {lab_pin.sym} 80 -450 0 0 {name=l7 sig_type=std_logic lab=latchp}
C {lab_pin.sym} 120 -450 0 1 {name=l8 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -450 0 0 {name=M6 l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -480 0 1 {name=l9 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 320 -420 0 1 {name=l10 sig_type=std_logic lab=latchp}
C {lab_pin.sym} 280 -450 0 0 {name=l11 sig_type=std_logic lab=latchn}
C {lab_pin.sym} 320 -450 0 1 {name=l12 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -450 0 0 {name=MRN l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -480 0 1 {name=l13 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 520 -420 0 1 {name=l14 sig_type=std_logic lab=latchn}
C {lab_pin.sym} 480 -450 0 0 {name=l15 sig_type=std_logic lab=clk}
C {lab_pin.sym} 520 -450 0 1 {name=l16 sig_type=std_logic lab=vdda}
T {precharge, regeneration pair longer than minimum for offset} 570 -460 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -250 0 0 {name=M3 l=0.25u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -280 0 1 {name=l17 sig_type=std_logic lab=latchn}
C {lab_pin.sym} 120 -220 0 1 {name=l18 sig_type=std_logic lab=xp}
C {lab_pin.sym} 80 -250 0 0 {name=l19 sig_type=std_logic lab=latchp}
C {lab_pin.sym} 120 -250 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -250 0 0 {name=M4 l=0.25u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -280 0 1 {name=l21 sig_type=std_logic lab=latchp}
C {lab_pin.sym} 320 -220 0 1 {name=l22 sig_type=std_logic lab=xn}
C {lab_pin.sym} 280 -250 0 0 {name=l23 sig_type=std_logic lab=latchn}
C {lab_pin.sym} 320 -250 0 1 {name=l24 sig_type=std_logic lab=vss}
T {longer than minimum for offset} 370 -260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -100 0 0 {name=MXP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -130 0 1 {name=l25 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -80 -70 0 1 {name=l26 sig_type=std_logic lab=xp}
C {lab_pin.sym} -120 -100 0 0 {name=l27 sig_type=std_logic lab=clk}
C {lab_pin.sym} -80 -100 0 1 {name=l28 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -100 0 0 {name=MXN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -130 0 1 {name=l29 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 520 -70 0 1 {name=l30 sig_type=std_logic lab=xn}
C {lab_pin.sym} 480 -100 0 0 {name=l31 sig_type=std_logic lab=clk}
C {lab_pin.sym} 520 -100 0 1 {name=l32 sig_type=std_logic lab=vdda}
T {precharge the drains of the pair, no memory of the last decision} 570 -110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 50 0 0 {name=M1 l=0.4u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 20 0 1 {name=l33 sig_type=std_logic lab=xp}
C {lab_pin.sym} 120 80 0 1 {name=l34 sig_type=std_logic lab=tail}
C {lab_pin.sym} 80 50 0 0 {name=l35 sig_type=std_logic lab=inp}
C {lab_pin.sym} 120 50 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 50 0 0 {name=M2 l=0.4u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 20 0 1 {name=l37 sig_type=std_logic lab=xn}
C {lab_pin.sym} 320 80 0 1 {name=l38 sig_type=std_logic lab=tail}
C {lab_pin.sym} 280 50 0 0 {name=l39 sig_type=std_logic lab=inn}
C {lab_pin.sym} 320 50 0 1 {name=l40 sig_type=std_logic lab=vss}
T {input pair, area for offset behind the preamp gain} 370 40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 250 0 0 {name=MT l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 220 0 1 {name=l41 sig_type=std_logic lab=tail}
C {lab_pin.sym} 220 280 0 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 250 0 0 {name=l43 sig_type=std_logic lab=clk}
C {lab_pin.sym} 220 250 0 1 {name=l44 sig_type=std_logic lab=vss}
T {clocked tail} 270 240 0 0 0.25 0.25 {}
T {a load that follows the last decision gives hysteresis, so equal inverters isolate the latch nodes} 1100 -650 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -450 0 0 {name=MOPP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -480 0 1 {name=l45 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1120 -420 0 1 {name=l46 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1080 -450 0 0 {name=l47 sig_type=std_logic lab=latchn}
C {lab_pin.sym} 1120 -450 0 1 {name=l48 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -300 0 0 {name=MOPN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -330 0 1 {name=l49 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1120 -270 0 1 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 -300 0 0 {name=l51 sig_type=std_logic lab=latchn}
C {lab_pin.sym} 1120 -300 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -450 0 0 {name=MONP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -480 0 1 {name=l53 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1320 -420 0 1 {name=l54 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1280 -450 0 0 {name=l55 sig_type=std_logic lab=latchp}
C {lab_pin.sym} 1320 -450 0 1 {name=l56 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -300 0 0 {name=MONN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -330 0 1 {name=l57 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1320 -270 0 1 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 -300 0 0 {name=l59 sig_type=std_logic lab=latchp}
C {lab_pin.sym} 1320 -300 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 -100 0 0 {name=CWLP model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1100 -130 0 1 {name=l61 sig_type=std_logic lab=latchp}
C {lab_pin.sym} 1100 -70 0 1 {name=l62 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 -100 0 0 {name=CWLN model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 -130 0 1 {name=l63 sig_type=std_logic lab=latchn}
C {lab_pin.sym} 1200 -70 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1300 -100 0 0 {name=CWP model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1300 -130 0 1 {name=l65 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1300 -70 0 1 {name=l66 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 -100 0 0 {name=CWN model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1400 -130 0 1 {name=l67 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1400 -70 0 1 {name=l68 sig_type=std_logic lab=vss}
T {route to the sr latch} 1470 -110 0 0 0.25 0.25 {}
