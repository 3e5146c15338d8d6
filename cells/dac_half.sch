v {xschem version=3.4.8RC file_version=1.3
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -300 0 0 {name=p1 lab=dp}
C {ipin.sym} -600 -260 0 0 {name=p2 lab=dn}
C {iopin.sym} -600 -220 0 0 {name=p3 lab=outp}
C {iopin.sym} -600 -180 0 0 {name=p4 lab=outn}
C {ipin.sym} -600 -140 0 0 {name=p5 lab=nbias}
C {ipin.sym} -600 -100 0 0 {name=p6 lab=pbias}
C {ipin.sym} -600 -60 0 0 {name=p7 lab=pd}
C {iopin.sym} -600 -20 0 0 {name=p8 lab=vdda}
C {iopin.sym} -600 20 0 0 {name=p9 lab=vss}
T {half unit of dac, every device of the current path at half width} -600 -840 0 0 0.25 0.25 {}
T {dp high: outp sources and outn sinks half the tail} -600 -800 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -700 0 0 {name=MSW l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -730 0 1 {name=l1 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 220 -670 0 1 {name=l2 sig_type=std_logic lab=top}
C {lab_pin.sym} 180 -700 0 0 {name=l3 sig_type=std_logic lab=pd}
C {lab_pin.sym} 220 -700 0 1 {name=l4 sig_type=std_logic lab=vdda}
T {pd opens the pmos sources and both bias branches, short so that it leaks little} 270 -710 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -550 0 0 {name=MPP l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -580 0 1 {name=l5 sig_type=std_logic lab=top}
C {lab_pin.sym} 120 -520 0 1 {name=l6 sig_type=std_logic lab=sp}
C {lab_pin.sym} 80 -550 0 0 {name=l7 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 120 -550 0 1 {name=l8 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -550 0 0 {name=MPN l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -580 0 1 {name=l9 sig_type=std_logic lab=top}
C {lab_pin.sym} 320 -520 0 1 {name=l10 sig_type=std_logic lab=sn}
C {lab_pin.sym} 280 -550 0 0 {name=l11 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 320 -550 0 1 {name=l12 sig_type=std_logic lab=vdda}
T {1.25 uA, 1/16 of the pbias diode} 370 -560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -400 0 0 {name=MCP l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -430 0 1 {name=l13 sig_type=std_logic lab=sp}
C {lab_pin.sym} 120 -370 0 1 {name=l14 sig_type=std_logic lab=outp}
C {lab_pin.sym} 80 -400 0 0 {name=l15 sig_type=std_logic lab=pcasc}
C {lab_pin.sym} 120 -400 0 1 {name=l16 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -400 0 0 {name=MCN l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -430 0 1 {name=l17 sig_type=std_logic lab=sn}
C {lab_pin.sym} 320 -370 0 1 {name=l18 sig_type=std_logic lab=outn}
C {lab_pin.sym} 280 -400 0 0 {name=l19 sig_type=std_logic lab=pcasc}
C {lab_pin.sym} 320 -400 0 1 {name=l20 sig_type=std_logic lab=vdda}
T {cascode, wide for a low saturation voltage} 370 -410 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -200 0 0 {name=MSP l=0.35u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -230 0 1 {name=l21 sig_type=std_logic lab=outn}
C {lab_pin.sym} 120 -170 0 1 {name=l22 sig_type=std_logic lab=y}
C {lab_pin.sym} 80 -200 0 0 {name=l23 sig_type=std_logic lab=dp}
C {lab_pin.sym} 120 -200 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -200 0 0 {name=MSN l=0.35u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 1 {name=l25 sig_type=std_logic lab=outp}
C {lab_pin.sym} 320 -170 0 1 {name=l26 sig_type=std_logic lab=y}
C {lab_pin.sym} 280 -200 0 0 {name=l27 sig_type=std_logic lab=dn}
C {lab_pin.sym} 320 -200 0 1 {name=l28 sig_type=std_logic lab=vss}
T {switches, longer than minimum for a lower threshold at ss_cold} 370 -210 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -50 0 0 {name=MC l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -80 0 1 {name=l29 sig_type=std_logic lab=y}
C {lab_pin.sym} 220 -20 0 1 {name=l30 sig_type=std_logic lab=x}
C {lab_pin.sym} 180 -50 0 0 {name=l31 sig_type=std_logic lab=ncasc}
C {lab_pin.sym} 220 -50 0 1 {name=l32 sig_type=std_logic lab=vss}
T {cascode, wide to leave the tail its headroom} 270 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MT l=1u w=1.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l33 sig_type=std_logic lab=x}
C {lab_pin.sym} 220 130 0 1 {name=l34 sig_type=std_logic lab=deg}
C {lab_pin.sym} 180 100 0 0 {name=l35 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 220 100 0 1 {name=l36 sig_type=std_logic lab=vss}
T {tail, 2.6 uA at tt with the degeneration} 270 90 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 220 250 0 0 {name=RD w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 220 0 1 {name=l37 sig_type=std_logic lab=deg}
C {lab_pin.sym} 220 280 0 1 {name=l38 sig_type=std_logic lab=vss}
T {degeneration, about 50 mV} 290 240 0 0 0.25 0.25 {}
T {twice the length of dac's, since half its width is below the kit's minimum} 290 270 0 0 0.25 0.25 {}
T {cascode bias as in dac, because MBP cannot be halved below the minimum width} 800 -800 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -550 0 0 {name=MBN l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -580 0 1 {name=l39 sig_type=std_logic lab=top}
C {lab_pin.sym} 820 -520 0 1 {name=l40 sig_type=std_logic lab=ncasc}
C {lab_pin.sym} 780 -550 0 0 {name=l41 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 820 -550 0 1 {name=l42 sig_type=std_logic lab=vdda}
T {1.25 uA} 870 -560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -400 0 0 {name=MDN l=4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -430 0 1 {name=l43 sig_type=std_logic lab=ncasc}
C {lab_pin.sym} 820 -370 0 1 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 -400 0 0 {name=l45 sig_type=std_logic lab=ncasc}
C {lab_pin.sym} 820 -400 0 1 {name=l46 sig_type=std_logic lab=vss}
T {long diode, about vgs + 0.25 V} 870 -410 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -250 0 0 {name=MCL l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -280 0 1 {name=l47 sig_type=std_logic lab=ncasc}
C {lab_pin.sym} 820 -220 0 1 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 -250 0 0 {name=l49 sig_type=std_logic lab=pd}
C {lab_pin.sym} 820 -250 0 1 {name=l50 sig_type=std_logic lab=vss}
T {pd clamps ncasc, which opens the tail} 870 -260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -550 0 0 {name=MDP l=2.75u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -580 0 1 {name=l51 sig_type=std_logic lab=top}
C {lab_pin.sym} 1320 -520 0 1 {name=l52 sig_type=std_logic lab=pcasc}
C {lab_pin.sym} 1280 -550 0 0 {name=l53 sig_type=std_logic lab=pcasc}
C {lab_pin.sym} 1320 -550 0 1 {name=l54 sig_type=std_logic lab=vdda}
T {long diode, about vsg + 0.35 V} 1370 -560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -400 0 0 {name=MBP l=1u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -430 0 1 {name=l55 sig_type=std_logic lab=pcasc}
C {lab_pin.sym} 1320 -370 0 1 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 -400 0 0 {name=l57 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1320 -400 0 1 {name=l58 sig_type=std_logic lab=vss}
T {1.25 uA} 1370 -410 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1300 -150 0 0 {name=CWP model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1300 -180 0 1 {name=l59 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1300 -120 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 -150 0 0 {name=CWN model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1400 -180 0 1 {name=l61 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1400 -120 0 1 {name=l62 sig_type=std_logic lab=vss}
T {share of the summing nets} 1470 -160 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1300 50 0 0 {name=CDP model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1300 20 0 1 {name=l63 sig_type=std_logic lab=dp}
C {lab_pin.sym} 1300 80 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 50 0 0 {name=CDN model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1400 20 0 1 {name=l65 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1400 80 0 1 {name=l66 sig_type=std_logic lab=vss}
T {route from the driver} 1470 40 0 0 0.25 0.25 {}
