.subckt integrator vgp vgn outp outn tune7 tune6 tune5 tune4 tune3 tune2 tune1 tune0 reset vcm nbias ngm pd vdda vss
* vgp drives the op-amp's inverting input, so outp = -(current into vgp)/(s C), and likewise on the n side
xamp vgn vgp outp outn vcm nbias ngm pd vdda vss opamp

* lead resistor, 61.9 Ohm with a 4% head share, in series with each bank to cancel the op-amp's excess phase at 8 MHz
xrzp outp leadp vss rppd w=28u l=6.4u m=1 b=0
xrzn outn leadn vss rppd w=28u l=6.4u m=1 b=0

xbankp vgp leadp tune7 tune6 tune5 tune4 tune3 tune2 tune1 tune0 vdda vss capbank
xbankn vgn leadn tune7 tune6 tune5 tune4 tune3 tune2 tune1 tune0 vdda vss capbank

* reset across each bank, long channel for 0.54 v of drive at ss_cold (1.6 kOhm there)
xresetp vgp reset leadp vss sg13_lv_nmos w=6u l=0.4u ng=1 m=1
xresetn vgn reset leadn vss sg13_lv_nmos w=6u l=0.4u ng=1 m=1

* wire loads
xwirevgp vgp vss cparasitic C=10f
xwirevgn vgn vss cparasitic C=10f
xwireleadp leadp vss cparasitic C=5f
xwireleadn leadn vss cparasitic C=5f
.ends integrator
