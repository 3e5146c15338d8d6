v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -400 0 0 0 {name=p1 lab=ngm}
C {ipin.sym} -400 30 0 0 {name=p2 lab=pd}
C {iopin.sym} -400 60 0 0 {name=p3 lab=vdda}
C {iopin.sym} -400 90 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mpdp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdda}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pd}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=pdb}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdda}
T {pd inverter} -40 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=Mpdn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l5 lab=pdb}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=pd}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=Mcore l=0.4u w=5.33u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l9 lab=core}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=core}
C {lab_pin.sym} 660 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=vss}
T {l and current density of the feed-forward pair} 600 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=Mwide l=0.4u w=5.33u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l13 lab=mirror}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=core}
C {lab_pin.sym} 980 30 0 1 {name=l15 lab=degen}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=vss}
T {4x core, gm set by rdegen} 920 50 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1280 0 0 0 {name=Rdegen w=1u l=12u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 -30 0 1 {name=l17 lab=degen}
C {lab_pin.sym} 1280 30 0 1 {name=l18 lab=vss}
T {gm of core follows 1/rdegen} 1240 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=Mpdiode l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l19 lab=vdda}
C {lab_pin.sym} 1580 0 0 0 {name=l20 lab=mirror}
C {lab_pin.sym} 1620 30 0 1 {name=l21 lab=mirror}
C {lab_pin.sym} 1620 0 0 1 {name=l22 lab=vdda}
T {long for supply rejection} 1560 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=Mpcore l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l23 lab=vdda}
C {lab_pin.sym} -20 220 0 0 {name=l24 lab=mirror}
C {lab_pin.sym} 20 250 0 1 {name=l25 lab=core}
C {lab_pin.sym} 20 220 0 1 {name=l26 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 220 0 0 {name=Mpout l=2u w=8u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 190 0 1 {name=l27 lab=vdda}
C {lab_pin.sym} 300 220 0 0 {name=l28 lab=mirror}
C {lab_pin.sym} 340 250 0 1 {name=l29 lab=ngm}
C {lab_pin.sym} 340 220 0 1 {name=l30 lab=vdda}
T {Four copies into four tail units, because ngm drives 240 units of gate in the op-amps and has to settle within the sequencer's bias time.} 280 270 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 220 0 0 {name=Mtailunit l=0.5u w=16u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 190 0 1 {name=l31 lab=ngm}
C {lab_pin.sym} 620 220 0 0 {name=l32 lab=ngm}
C {lab_pin.sym} 660 250 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 660 220 0 1 {name=l34 lab=vss}
T {units of the op-amps' feed-forward tails} 600 270 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 220 0 0 {name=Mstartpull l=20u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 190 0 1 {name=l35 lab=vdda}
C {lab_pin.sym} 940 220 0 0 {name=l36 lab=vss}
C {lab_pin.sym} 980 250 0 1 {name=l37 lab=sense}
C {lab_pin.sym} 980 220 0 1 {name=l38 lab=vdda}
T {weak pull-up, under 0.1 uA} 920 270 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 220 0 0 {name=Mstartsense l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 190 0 1 {name=l39 lab=sense}
C {lab_pin.sym} 1260 220 0 0 {name=l40 lab=core}
C {lab_pin.sym} 1300 250 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 1300 220 0 1 {name=l42 lab=vss}
T {low once the core conducts} 1240 270 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 220 0 0 {name=Mstartkick l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 190 0 1 {name=l43 lab=mirror}
C {lab_pin.sym} 1580 220 0 0 {name=l44 lab=sense}
C {lab_pin.sym} 1620 250 0 1 {name=l45 lab=kick}
C {lab_pin.sym} 1620 220 0 1 {name=l46 lab=vss}
T {weak, only leaves the zero state} 1560 270 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=Mstartgate l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l47 lab=kick}
C {lab_pin.sym} -20 440 0 0 {name=l48 lab=pdb}
C {lab_pin.sym} 20 470 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 20 440 0 1 {name=l50 lab=vss}
T {no start-up in pd} -40 490 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 440 0 0 {name=Mmirroroff l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 410 0 1 {name=l51 lab=vdda}
C {lab_pin.sym} 300 440 0 0 {name=l52 lab=pdb}
C {lab_pin.sym} 340 470 0 1 {name=l53 lab=mirror}
C {lab_pin.sym} 340 440 0 1 {name=l54 lab=vdda}
T {mirror off in pd} 280 490 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 440 0 0 {name=Mcoreoff l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 410 0 1 {name=l55 lab=core}
C {lab_pin.sym} 620 440 0 0 {name=l56 lab=pd}
C {lab_pin.sym} 660 470 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 660 440 0 1 {name=l58 lab=vss}
T {core and tails off in pd} 600 490 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 440 0 0 {name=Mngmoff l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 410 0 1 {name=l59 lab=ngm}
C {lab_pin.sym} 940 440 0 0 {name=l60 lab=pd}
C {lab_pin.sym} 980 470 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 980 440 0 1 {name=l62 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1280 440 0 0 {name=Cmirror model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1280 410 0 1 {name=l63 lab=vdda}
C {lab_pin.sym} 1280 470 0 1 {name=l64 lab=mirror}
T {holds the mirror gate to vdda} 1240 490 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1600 440 0 0 {name=Ccore model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 410 0 1 {name=l65 lab=core}
C {lab_pin.sym} 1600 470 0 1 {name=l66 lab=vss}
T {slows the core node at start-up} 1560 490 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 0 660 0 0 {name=Cwngm model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 0 630 0 1 {name=l67 lab=ngm}
C {lab_pin.sym} 0 690 0 1 {name=l68 lab=vss}
T {wire to four op-amps} -40 710 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 320 660 0 0 {name=Cwmirror model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 320 630 0 1 {name=l69 lab=mirror}
C {lab_pin.sym} 320 690 0 1 {name=l70 lab=vss}
T {wire loads} 280 710 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 640 660 0 0 {name=Cwcore model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 640 630 0 1 {name=l71 lab=core}
C {lab_pin.sym} 640 690 0 1 {name=l72 lab=vss}
