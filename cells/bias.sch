v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=iref}
C {opin.sym} -400 -360 0 0 {name=p2 lab=nbias}
C {opin.sym} -400 -320 0 0 {name=p3 lab=pbias}
C {opin.sym} -400 -280 0 0 {name=p4 lab=vcm}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=bias_en}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vdda}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=vss}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=R1 w=1e-6 l=3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -230 0 1 {name=l1 lab=iref}
C {lab_pin.sym} 0 -170 0 1 {name=l2 lab=nbias}
T {keeps the pin apart from the gate line} 90 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=nbias}
C {lab_pin.sym} -20 0 0 0 {name=l4 lab=nbias}
C {lab_pin.sym} 20 30 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l6 lab=vss}
T {reference diode, 20 ua} 90 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=M4 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=l7 lab=vdda}
C {lab_pin.sym} 380 -300 0 0 {name=l8 lab=pbias}
C {lab_pin.sym} 420 -270 0 1 {name=l9 lab=pbias}
C {lab_pin.sym} 420 -300 0 1 {name=l10 lab=vdda}
T {pbias diode, 20 ua} 490 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -150 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -180 0 1 {name=l11 lab=pbias}
C {lab_pin.sym} 380 -150 0 0 {name=l12 lab=bias_en}
C {lab_pin.sym} 420 -120 0 1 {name=l13 lab=tail}
C {lab_pin.sym} 420 -150 0 1 {name=l14 lab=vss}
T {short stack switch, low leakage when off} 490 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 380 0 0 0 {name=l16 lab=nbias}
C {lab_pin.sym} 420 30 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l18 lab=vss}
T {1:1 copy of the reference} 490 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 -300 0 0 {name=R2 w=2e-6 l=119.45e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -330 0 1 {name=l19 lab=divider}
C {lab_pin.sym} 900 -270 0 1 {name=l20 lab=vcm}
T {shortened by the switch resistance} 990 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 -150 0 0 {name=R3 w=2e-6 l=120e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -180 0 1 {name=l21 lab=vcm}
C {lab_pin.sym} 900 -120 0 1 {name=l22 lab=vss}
T {half of about 34 kohm, eight times the first cut's, so that C1 filters vcm} 990 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 0 0 0 {name=M5 l=0.13u w=25u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 -30 0 1 {name=l23 lab=vdda}
C {lab_pin.sym} 860 0 0 0 {name=l24 lab=bias_off}
C {lab_pin.sym} 900 30 0 1 {name=l25 lab=divider}
C {lab_pin.sym} 900 0 0 1 {name=l26 lab=vdda}
T {Open the divider at the top, so that vcm falls to vss in power-down and no supply current reaches the inputs through it.} 970 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 200 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 170 0 1 {name=l37 lab=vdda}
C {lab_pin.sym} 860 200 0 0 {name=l38 lab=bias_en}
C {lab_pin.sym} 900 230 0 1 {name=l39 lab=bias_off}
C {lab_pin.sym} 900 200 0 1 {name=l40 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 350 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 320 0 1 {name=l41 lab=bias_off}
C {lab_pin.sym} 860 350 0 0 {name=l42 lab=bias_en}
C {lab_pin.sym} 900 380 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 900 350 0 1 {name=l44 lab=vss}
T {switch driver} 970 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 -150 0 0 {name=C1 model=cap_cmim w=58e-6 l=58e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 1300 -180 0 1 {name=l27 lab=vcm}
C {lab_pin.sym} 1300 -120 0 1 {name=l28 lab=vss}
T {10 pf, about 80 ns with the divider, which passes a tenth of the vdda ripple to vcm at 8 mhz} 1390 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1700 -300 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1700 -330 0 1 {name=l29 lab=nbias}
C {lab_pin.sym} 1700 -270 0 1 {name=l30 lab=vss}
T {gate line to the blocks} 1790 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1700 -150 0 0 {name=C3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1700 -180 0 1 {name=l31 lab=pbias}
C {lab_pin.sym} 1700 -120 0 1 {name=l32 lab=vss}
T {gate line to the blocks} 1790 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1700 0 0 0 {name=C4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l33 lab=vcm}
C {lab_pin.sym} 1700 30 0 1 {name=l34 lab=vss}
T {line to the op-amps} 1790 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1700 150 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1700 120 0 1 {name=l35 lab=iref}
C {lab_pin.sym} 1700 180 0 1 {name=l36 lab=vss}
T {pin trace} 1790 130 0 0 0.2 0.2 {}
