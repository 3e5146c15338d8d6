.subckt loop_filter inp inn sump sumn d db tune7 tune6 tune5 tune4 tune3 tune2 tune1 tune0 reset vcm nbias pbias
+ pd vdda vss

* The integrators invert, so res1's outputs carry -x1 and +x2 and res2's -x3 and +x4 of the loop's states.
* Each DAC is wired so that its current adds with the sign of its coefficient.

* feed-forward bias of the four op-amps, gm following rppd
xgmbias ngm pd vdda vss gmbias

* resonator 1 with its input resistors
xrinp inp vg1p vss rppd w=1u l={r_in_length} b=0 m=1
xrinn inn vg1n vss rppd w=1u l={r_in_length} b=0 m=1
xres1 vg1p vg1n o1p o1n vg2p vg2n o2p o2n tune7 tune6 tune5 tune4 tune3 tune2 tune1 tune0 reset vcm nbias ngm
+ pd vdda vss res1

* a1 positive, subtracts from x1
xdac1 d db vg1n vg1p nbias pbias pd vdda vss dac m={floor(abs(dac1_units))}

* resonator 2 fed from resonator 1 through rm
xrmp o2p vg3p vss rppd w=1u l={r_mid_length} b=0 m=1
xrmn o2n vg3n vss rppd w=1u l={r_mid_length} b=0 m=1
xres2 vg3p vg3n o3p o3n vg4p vg4n o4p o4n tune7 tune6 tune5 tune4 tune3 tune2 tune1 tune0 reset vcm nbias ngm
+ pd vdda vss res2

* a3 and a4 negative, add to x3 and x4
xdac3 d db vg3p vg3n nbias pbias pd vdda vss dac m={floor(abs(dac3_units))}
xdac3half d db vg3p vg3n nbias pbias pd vdda vss dac_half m=1
xdac4 d db vg4n vg4p nbias pbias pd vdda vss dac m={floor(abs(dac4_units))}
xdac4half d db vg4n vg4p nbias pbias pd vdda vss dac_half m=1

* quantizer summing node, a5 negative, adds
xrsp o4p sump vss rppd w=1u l={r_sum_length} b=0 m=1
xrsn o4n sumn vss rppd w=1u l={r_sum_length} b=0 m=1
xdac5 d db sump sumn nbias pbias pd vdda vss dac m={floor(abs(dac5_units))}
.ends
