v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=reset}
C {opin.sym} -400 -360 0 0 {name=p2 lab=rail}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=vdda}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=vss}
C {sg13g2_pr/rppd.sym} 0 -300 0 0 {name=R1 w=1e-6 l=240e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -330 0 1 {name=l1 lab=vdda}
C {lab_pin.sym} 0 -270 0 1 {name=l2 lab=rail}
T {about 68 kohm, small enough that leakage drops under 10 mv at ff_hot} 90 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -100 0 0 {name=C1 model=cap_cmim w=26e-6 l=26e-6 m=20 spiceprefix=X}
C {lab_pin.sym} 0 -130 0 1 {name=l3 lab=rail}
C {lab_pin.sym} 0 -70 0 1 {name=l4 lab=vss}
T {about 20 pf, so the 8 mhz ripple reaches the rail about 30 db down} 90 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=M1 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=l5 lab=vdda}
C {lab_pin.sym} 380 -300 0 0 {name=l6 lab=bypass}
C {lab_pin.sym} 420 -270 0 1 {name=l7 lab=rail}
C {lab_pin.sym} 420 -300 0 1 {name=l8 lab=vdda}
T {Short R1 while the integrators are held in reset, so that the bank gates charge within the reset time instead of sharing C1's charge and recovering over microseconds.} 490 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -330 0 1 {name=l9 lab=vdda}
C {lab_pin.sym} 780 -300 0 0 {name=l10 lab=reset}
C {lab_pin.sym} 820 -270 0 1 {name=l11 lab=bypass}
C {lab_pin.sym} 820 -300 0 1 {name=l12 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -150 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -180 0 1 {name=l13 lab=bypass}
C {lab_pin.sym} 780 -150 0 0 {name=l14 lab=reset}
C {lab_pin.sym} 820 -120 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 820 -150 0 1 {name=l16 lab=vss}
T {bypass driver} 890 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 -300 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1200 -330 0 1 {name=l17 lab=rail}
C {lab_pin.sym} 1200 -270 0 1 {name=l18 lab=vss}
T {line to the eight tune gates} 1290 -320 0 0 0.2 0.2 {}
