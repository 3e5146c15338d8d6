v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 30 0 0 {name=p2 lab=inn}
C {opin.sym} -400 60 0 0 {name=p3 lab=outp}
C {opin.sym} -400 90 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 120 0 0 {name=p5 lab=vcm}
C {ipin.sym} -400 150 0 0 {name=p6 lab=nbias}
C {ipin.sym} -400 165 0 0 {name=p10 lab=ngm}
C {ipin.sym} -400 180 0 0 {name=p7 lab=pd}
C {iopin.sym} -400 210 0 0 {name=p8 lab=vdda}
C {iopin.sym} -400 240 0 0 {name=p9 lab=vss}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=Mref l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l9 lab=refswitch}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=nbias}
C {lab_pin.sym} 660 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=vss}
T {20 uA copy of nbias} 600 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=Mrefoff l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l13 lab=pref}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=pdb}
C {lab_pin.sym} 980 30 0 1 {name=l15 lab=refswitch}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=vss}
T {opens the bias branch in pd} 920 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 0 0 0 {name=Mpref l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l17 lab=vdda}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=pref}
C {lab_pin.sym} 1300 30 0 1 {name=l19 lab=pref}
C {lab_pin.sym} 1300 0 0 1 {name=l20 lab=vdda}
T {pmos diode} 1240 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=Mpcopy l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l21 lab=vdda}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=pref}
C {lab_pin.sym} 1620 30 0 1 {name=l23 lab=tailbias}
C {lab_pin.sym} 1620 0 0 1 {name=l24 lab=vdda}
T {20 uA into the tail diode} 1560 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 0 0 0 {name=Mtaildiode l=1u w=32u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 -30 0 1 {name=l25 lab=tailbias}
C {lab_pin.sym} 1900 0 0 0 {name=l26 lab=tailbias}
C {lab_pin.sym} 1940 30 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1940 0 0 1 {name=l28 lab=vss}
T {8x nbias width, low vdsat for the tails} 1880 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=Mprefoff l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l29 lab=vdda}
C {lab_pin.sym} -20 220 0 0 {name=l30 lab=pdb}
C {lab_pin.sym} 20 250 0 1 {name=l31 lab=pref}
C {lab_pin.sym} 20 220 0 1 {name=l32 lab=vdda}
T {clamps pref in pd} -40 270 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 220 0 0 {name=Mtailoff l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 190 0 1 {name=l33 lab=tailbias}
C {lab_pin.sym} 300 220 0 0 {name=l34 lab=pd}
C {lab_pin.sym} 340 250 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 340 220 0 1 {name=l36 lab=vss}
T {clamps the tail gates in pd} 280 270 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 220 0 0 {name=Mloadoff l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 190 0 1 {name=l37 lab=vdda}
C {lab_pin.sym} 620 220 0 0 {name=l38 lab=pdb}
C {lab_pin.sym} 660 250 0 1 {name=l39 lab=loadgate}
C {lab_pin.sym} 660 220 0 1 {name=l40 lab=vdda}
T {clamps the load gates in pd} 600 270 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 420 0 0 {name=Mfirstoffn l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 390 0 1 {name=l200 lab=vdda}
C {lab_pin.sym} 620 420 0 0 {name=l201 lab=pdb}
C {lab_pin.sym} 660 450 0 1 {name=l202 lab=firstn}
C {lab_pin.sym} 660 420 0 1 {name=l203 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 560 0 0 {name=Mfirstoffp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 530 0 1 {name=l204 lab=vdda}
C {lab_pin.sym} 620 560 0 0 {name=l205 lab=pdb}
C {lab_pin.sym} 660 590 0 1 {name=l206 lab=firstp}
C {lab_pin.sym} 660 560 0 1 {name=l207 lab=vdda}
T {Clamp the output gates to vdda in pd: through the load resistors alone they sat 0.2 V low at ff_hot, and the wide output devices drew 47 uA.} 600 610 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 220 0 0 {name=Mcmoff l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 190 0 1 {name=l41 lab=vdda}
C {lab_pin.sym} 940 220 0 0 {name=l42 lab=pd}
C {lab_pin.sym} 980 250 0 1 {name=l43 lab=cmsupply}
C {lab_pin.sym} 980 220 0 1 {name=l44 lab=vdda}
T {opens the cm mirror in pd} 920 270 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 220 0 0 {name=Msinkoff l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 190 0 1 {name=l45 lab=sinkgate}
C {lab_pin.sym} 1260 220 0 0 {name=l46 lab=pd}
C {lab_pin.sym} 1300 250 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1300 220 0 1 {name=l48 lab=vss}
T {clamps the sinks in pd} 1240 270 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 220 0 0 {name=Mcasoff l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 190 0 1 {name=l49 lab=casgate}
C {lab_pin.sym} 1580 220 0 0 {name=l50 lab=pd}
C {lab_pin.sym} 1620 250 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1620 220 0 1 {name=l52 lab=vss}
T {clamps the cascode gates in pd} 1560 270 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=M0 l=1u w=32u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l53 lab=tail}
C {lab_pin.sym} -20 440 0 0 {name=l54 lab=tailbias}
C {lab_pin.sym} 20 470 0 1 {name=l55 lab=foot}
C {lab_pin.sym} 20 440 0 1 {name=l56 lab=vss}
T {200 uA first-stage tail} -40 490 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 440 0 0 {name=M1a l=0.8u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 410 0 1 {name=l57 lab=cascn}
C {lab_pin.sym} 300 440 0 0 {name=l58 lab=inp}
C {lab_pin.sym} 340 470 0 1 {name=l59 lab=tail}
C {lab_pin.sym} 340 440 0 1 {name=l60 lab=vss}
T {input pair, weak inversion for headroom} 280 490 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 440 0 0 {name=M1b l=0.8u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 410 0 1 {name=l61 lab=cascp}
C {lab_pin.sym} 620 440 0 0 {name=l62 lab=inn}
C {lab_pin.sym} 660 470 0 1 {name=l63 lab=tail}
C {lab_pin.sym} 660 440 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 440 0 0 {name=M2a l=0.3u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 410 0 1 {name=l65 lab=firstn}
C {lab_pin.sym} 940 440 0 0 {name=l66 lab=casgate}
C {lab_pin.sym} 980 470 0 1 {name=l67 lab=cascn}
C {lab_pin.sym} 980 440 0 1 {name=l68 lab=vss}
T {cascode, lifts ro of the pair} 920 490 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 440 0 0 {name=M2b l=0.3u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 410 0 1 {name=l69 lab=firstp}
C {lab_pin.sym} 1260 440 0 0 {name=l70 lab=casgate}
C {lab_pin.sym} 1300 470 0 1 {name=l71 lab=cascp}
C {lab_pin.sym} 1300 440 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 440 0 0 {name=Mcasdiode l=0.3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 410 0 1 {name=l73 lab=casgate}
C {lab_pin.sym} 1580 440 0 0 {name=l74 lab=casgate}
C {lab_pin.sym} 1620 470 0 1 {name=l75 lab=casshift}
C {lab_pin.sym} 1620 440 0 1 {name=l76 lab=vss}
T {tracks the cascode vgs} 1560 490 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1920 440 0 0 {name=Rcas w=1u l=32.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 410 0 1 {name=l77 lab=casshift}
C {lab_pin.sym} 1920 470 0 1 {name=l78 lab=tail}
T {20 uA x 8.5 kOhm sets the pair vds} 1880 490 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 440 0 0 {name=Mcascopy l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 410 0 1 {name=l79 lab=vdda}
C {lab_pin.sym} 2220 440 0 0 {name=l80 lab=pref}
C {lab_pin.sym} 2260 470 0 1 {name=l81 lab=casgate}
C {lab_pin.sym} 2260 440 0 1 {name=l82 lab=vdda}
T {20 uA into the cascode diode} 2200 490 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 440 0 0 {name=M3a l=0.4u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 410 0 1 {name=l83 lab=vdda}
C {lab_pin.sym} 2540 440 0 0 {name=l84 lab=loadgate}
C {lab_pin.sym} 2580 470 0 1 {name=l85 lab=firstn}
C {lab_pin.sym} 2580 440 0 1 {name=l86 lab=vdda}
T {load, diode for cm through rl} 2520 490 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 440 0 0 {name=M3b l=0.4u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2900 410 0 1 {name=l87 lab=vdda}
C {lab_pin.sym} 2860 440 0 0 {name=l88 lab=loadgate}
C {lab_pin.sym} 2900 470 0 1 {name=l89 lab=firstp}
C {lab_pin.sym} 2900 440 0 1 {name=l90 lab=vdda}
C {sg13g2_pr/rppd.sym} 3200 440 0 0 {name=Rla w=0.5u l=800u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 410 0 1 {name=l91 lab=firstn}
C {lab_pin.sym} 3200 470 0 1 {name=l92 lab=loadgate}
T {sets first-stage gain} 3160 490 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 3520 440 0 0 {name=Rlb w=0.5u l=800u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3520 410 0 1 {name=l93 lab=firstp}
C {lab_pin.sym} 3520 470 0 1 {name=l94 lab=loadgate}
C {sg13g2_pr/cap_cmim.sym} 3840 440 0 0 {name=Cla model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 3840 410 0 1 {name=l95 lab=firstn}
C {lab_pin.sym} 3840 470 0 1 {name=l96 lab=loadgate}
T {keeps the load a cm diode at hf} 3800 490 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 4160 440 0 0 {name=Clb model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 4160 410 0 1 {name=l97 lab=firstp}
C {lab_pin.sym} 4160 470 0 1 {name=l98 lab=loadgate}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 660 0 0 {name=M5a l=0.4u w=40u ng=8 m=14 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l99 lab=vdda}
C {lab_pin.sym} -20 660 0 0 {name=l100 lab=firstn}
C {lab_pin.sym} 20 690 0 1 {name=l101 lab=outp}
C {lab_pin.sym} 20 660 0 1 {name=l102 lab=vdda}
T {output, 1.3 mA, above the ff share at ff_hot} -40 710 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 660 0 0 {name=M5b l=0.4u w=40u ng=8 m=14 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 630 0 1 {name=l103 lab=vdda}
C {lab_pin.sym} 300 660 0 0 {name=l104 lab=firstp}
C {lab_pin.sym} 340 690 0 1 {name=l105 lab=outn}
C {lab_pin.sym} 340 660 0 1 {name=l106 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 660 0 0 {name=M6a l=0.3u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 630 0 1 {name=l107 lab=outp}
C {lab_pin.sym} 620 660 0 0 {name=l108 lab=sinkgate}
C {lab_pin.sym} 660 690 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 660 660 0 1 {name=l110 lab=vss}
T {output sink, cm controlled} 600 710 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 660 0 0 {name=M6b l=0.3u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 630 0 1 {name=l111 lab=outn}
C {lab_pin.sym} 940 660 0 0 {name=l112 lab=sinkgate}
C {lab_pin.sym} 980 690 0 1 {name=l113 lab=vss}
C {lab_pin.sym} 980 660 0 1 {name=l114 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 660 0 0 {name=M7a l=0.4u w=160u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 630 0 1 {name=l115 lab=outn}
C {lab_pin.sym} 1260 660 0 0 {name=l116 lab=inp}
C {lab_pin.sym} 1300 690 0 1 {name=l117 lab=tailff}
C {lab_pin.sym} 1300 660 0 1 {name=l118 lab=vss}
T {feed-forward pair, sets fu; short l for little input capacitance} 1240 710 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 660 0 0 {name=M7b l=0.4u w=160u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 630 0 1 {name=l119 lab=outp}
C {lab_pin.sym} 1580 660 0 0 {name=l120 lab=inn}
C {lab_pin.sym} 1620 690 0 1 {name=l121 lab=tailff}
C {lab_pin.sym} 1620 660 0 1 {name=l122 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 660 0 0 {name=M8 l=0.5u w=16u ng=1 m=60 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 630 0 1 {name=l123 lab=tailff}
C {lab_pin.sym} 1900 660 0 0 {name=l124 lab=ngm}
C {lab_pin.sym} 1940 690 0 1 {name=l125 lab=vss}
C {lab_pin.sym} 1940 660 0 1 {name=l126 lab=vss}
T {60 units of the gm-tracking bias, 1 mA at tt; short, for little gate load on ngm} 1880 710 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 0 880 0 0 {name=Rcma w=0.5u l=60u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 850 0 1 {name=l127 lab=outp}
C {lab_pin.sym} 0 910 0 1 {name=l128 lab=cmsense}
T {output cm sense} -40 930 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 320 880 0 0 {name=Rcmb w=0.5u l=60u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 850 0 1 {name=l129 lab=outn}
C {lab_pin.sym} 320 910 0 1 {name=l130 lab=cmsense}
C {sg13g2_pr/cap_cmim.sym} 640 880 0 0 {name=Ccma model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 640 850 0 1 {name=l131 lab=outp}
C {lab_pin.sym} 640 910 0 1 {name=l132 lab=cmsense}
T {cancels the sense pole} 600 930 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 960 880 0 0 {name=Ccmb model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 960 850 0 1 {name=l133 lab=outn}
C {lab_pin.sym} 960 910 0 1 {name=l134 lab=cmsense}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 880 0 0 {name=M9a l=1u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 850 0 1 {name=l135 lab=mirror}
C {lab_pin.sym} 1260 880 0 0 {name=l136 lab=cmsense}
C {lab_pin.sym} 1300 910 0 1 {name=l137 lab=tailcm}
C {lab_pin.sym} 1300 880 0 1 {name=l138 lab=vss}
T {cm error pair} 1240 930 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 880 0 0 {name=M9b l=1u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 850 0 1 {name=l139 lab=sinkgate}
C {lab_pin.sym} 1580 880 0 0 {name=l140 lab=vcm}
C {lab_pin.sym} 1620 910 0 1 {name=l141 lab=tailcm}
C {lab_pin.sym} 1620 880 0 1 {name=l142 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 880 0 0 {name=M10 l=1u w=32u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 850 0 1 {name=l143 lab=tailcm}
C {lab_pin.sym} 1900 880 0 0 {name=l144 lab=tailbias}
C {lab_pin.sym} 1940 910 0 1 {name=l145 lab=vss}
C {lab_pin.sym} 1940 880 0 1 {name=l146 lab=vss}
T {40 uA cm tail} 1880 930 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 880 0 0 {name=M11a l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 850 0 1 {name=l147 lab=cmsupply}
C {lab_pin.sym} 2220 880 0 0 {name=l148 lab=mirror}
C {lab_pin.sym} 2260 910 0 1 {name=l149 lab=mirror}
C {lab_pin.sym} 2260 880 0 1 {name=l150 lab=vdda}
T {cm mirror} 2200 930 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 880 0 0 {name=M11b l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 850 0 1 {name=l151 lab=cmsupply}
C {lab_pin.sym} 2540 880 0 0 {name=l152 lab=mirror}
C {lab_pin.sym} 2580 910 0 1 {name=l153 lab=sinkgate}
C {lab_pin.sym} 2580 880 0 1 {name=l154 lab=vdda}
C {sg13g2_pr/cap_cmim.sym} 2880 880 0 0 {name=Csink model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 2880 850 0 1 {name=l155 lab=sinkzero}
C {lab_pin.sym} 2880 910 0 1 {name=l156 lab=vss}
T {cm loop dominant pole} 2840 930 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 3200 880 0 0 {name=Rsink w=1u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 850 0 1 {name=l157 lab=sinkgate}
C {lab_pin.sym} 3200 910 0 1 {name=l158 lab=sinkzero}
T {zero near the cm crossing} 3160 930 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 0 1100 0 0 {name=Cwfirstn model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 1070 0 1 {name=l159 lab=firstn}
C {lab_pin.sym} 0 1130 0 1 {name=l160 lab=vss}
T {wire loads} -40 1150 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 320 1100 0 0 {name=Cwfirstp model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 320 1070 0 1 {name=l161 lab=firstp}
C {lab_pin.sym} 320 1130 0 1 {name=l162 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 640 1100 0 0 {name=Cwoutp model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 640 1070 0 1 {name=l163 lab=outp}
C {lab_pin.sym} 640 1130 0 1 {name=l164 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 960 1100 0 0 {name=Cwoutn model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 960 1070 0 1 {name=l165 lab=outn}
C {lab_pin.sym} 960 1130 0 1 {name=l166 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1280 1100 0 0 {name=Cwsense model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1280 1070 0 1 {name=l167 lab=cmsense}
C {lab_pin.sym} 1280 1130 0 1 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1100 0 0 {name=Mfoot l=0.13u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1070 0 1 {name=l300 lab=foot}
C {lab_pin.sym} 1580 1100 0 0 {name=l301 lab=pdb}
C {lab_pin.sym} 1620 1130 0 1 {name=l302 lab=vss}
C {lab_pin.sym} 1620 1100 0 1 {name=l303 lab=vss}
T {Open the first-stage tail in pd, because the clamps there put the whole supply across the cascodes and leaked 0.8 uA at ff_hot. Wide, so that it drops about 1 mV in operation.} 1560 1150 0 0 0.18 0.18 {}
