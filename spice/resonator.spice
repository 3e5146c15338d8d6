* f0 = sqrt(r/rf)/(2 pi r c) = 8 MHz at RC = 41.67 ns
* res2 is a copy of res1 under its own name, because res1 will be replaced by its extracted layout

.subckt res1 vg1p vg1n o1p o1n vg2p vg2n o2p o2n tune7 tune6 tune5 tune4 tune3 tune2 tune1 tune0 reset vcm nbias ngm pd vdda vss
xint1 vg1p vg1n o1p o1n tune7 tune6 tune5 tune4 tune3 tune2 tune1 tune0 reset vcm nbias ngm pd vdda vss integrator

* r = 5 kOhm from int1 into int2
xrp o1p vg2p vss rppd w=2u l=38.42u m=1 b=0
xrn o1n vg2n vss rppd w=2u l=38.42u m=1 b=0

xint2 vg2p vg2n o2p o2n tune7 tune6 tune5 tune4 tune3 tune2 tune1 tune0 reset vcm nbias ngm pd vdda vss integrator

* rf = r/4.386 back into int1, crossed to close the loop with negative feedback
xrfp o2p vg1n vss rppd w=2u l=8.55u m=1 b=0
xrfn o2n vg1p vss rppd w=2u l=8.55u m=1 b=0

* wire loads
xwireo1p o1p vss cparasitic C=10f
xwireo1n o1n vss cparasitic C=10f
xwireo2p o2p vss cparasitic C=10f
xwireo2n o2n vss cparasitic C=10f
.ends res1

.subckt res2 vg1p vg1n o1p o1n vg2p vg2n o2p o2n tune7 tune6 tune5 tune4 tune3 tune2 tune1 tune0 reset vcm nbias ngm pd vdda vss
xint1 vg1p vg1n o1p o1n tune7 tune6 tune5 tune4 tune3 tune2 tune1 tune0 reset vcm nbias ngm pd vdda vss integrator

* r = 5 kOhm from int1 into int2
xrp o1p vg2p vss rppd w=2u l=38.42u m=1 b=0
xrn o1n vg2n vss rppd w=2u l=38.42u m=1 b=0

xint2 vg2p vg2n o2p o2n tune7 tune6 tune5 tune4 tune3 tune2 tune1 tune0 reset vcm nbias ngm pd vdda vss integrator

* rf = r/4.386 back into int1, crossed to close the loop with negative feedback
xrfp o2p vg1n vss rppd w=2u l=8.55u m=1 b=0
xrfn o2n vg1p vss rppd w=2u l=8.55u m=1 b=0

* wire loads
xwireo1p o1p vss cparasitic C=10f
xwireo1n o1n vss cparasitic C=10f
xwireo2p o2p vss cparasitic C=10f
xwireo2n o2n vss cparasitic C=10f
.ends res2
