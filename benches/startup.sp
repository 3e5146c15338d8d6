kimbp gm-tracking bias start-up from power-up and from pd release
.include spice/loop_values.spice
.include spice/integrator.spice
.include spice/resonator.spice
.include spice/loop_filter.spice
.options method=gear reltol=1e-3

* vdda rises in 1 us through 0.2 Ohm; pd asserted from 4 to 5 us through bias_en
vsupply vdda_source 0 pwl(0 0 1u {vdd})
rsupply vdda_source vdda 0.2
iref 0 iref_pin dc 20u
riref iref_pin 0 10meg
vbias_en bias_en_source 0 pwl(0 0 1u {vdd} 4u {vdd} 4.001u 0 5u 0 5.001u {vdd})
rbias_en bias_en_source bias_en 50
vint_reset int_reset_source 0 0
rint_reset int_reset_source int_reset 50
vloop_en loop_en_source 0 0
rloop_en loop_en_source loop_en 50
xpdnet bias_en int_reset loop_en pd_analog reset qreset iref_pin nbias pbias vdda 0 pdnet
xbias iref_pin nbias pbias vcm bias_en vdda 0 bias

* mid code, DAC switches half on, inputs at vcm
vtune7 tune7_source 0 pwl(0 0 1u {vdd})
rtune7 tune7_source tune7 1k
vtune6 tune6_source 0 0
rtune6 tune6_source tune6 1k
vtune5 tune5_source 0 0
rtune5 tune5_source tune5 1k
vtune4 tune4_source 0 0
rtune4 tune4_source tune4 1k
vtune3 tune3_source 0 0
rtune3 tune3_source tune3 1k
vtune2 tune2_source 0 0
rtune2 tune2_source tune2 1k
vtune1 tune1_source 0 0
rtune1 tune1_source tune1 1k
vtune0 tune0_source 0 0
rtune0 tune0_source tune0 1k
vd d_source 0 pwl(0 0 1u {0.7*vdd})
rd d_source d 50
vdb db_source 0 pwl(0 0 1u {0.7*vdd})
rdb db_source db 50
vinp inp_source vcm 0
rinp inp_source inp 50
vinn inn_source vcm 0
rinn inn_source inn 50

xloop inp inn sump sumn d db tune7 tune6 tune5 tune4 tune3 tune2 tune1 tune0 reset vcm nbias pbias pd_analog vdda 0
+ loop_filter
xload sump sumn prep pren nbias pd_analog vdda 0 preamp

* The core's current is read as the voltage across its degeneration resistor, about 50 mV at any corner while the
* cell runs and zero when it is stuck off, because the transient keeps no device currents of the kit's OSDI
* transistors.
.control
save v(xloop.xgmbias.degen) v(xloop.ngm) v(pd_analog)
tran 5n 7u
meas tran degen_powerup avg v(xloop.xgmbias.degen) from=3.5u to=4u
meas tran degen_off avg v(xloop.xgmbias.degen) from=4.5u to=5u
meas tran degen_release avg v(xloop.xgmbias.degen) from=6.5u to=7u
meas tran release_settled when v(xloop.xgmbias.degen)=0.9*degen_release rise=1 from=5u
meas tran ngm_release avg v(xloop.ngm) from=6.5u to=7u
meas tran ngm_settled when v(xloop.ngm)=0.9*ngm_release rise=1 from=5u
let powerup_mv = degen_powerup * 1e3
let off_mv = degen_off * 1e3
let release_mv = degen_release * 1e3
let release_us = (release_settled - 5u) * 1e6
let ngm_release_us = (ngm_settled - 5u) * 1e6
let degen_min_mv = min(vecmin(powerup_mv), vecmin(release_mv))
echo "powerup_mv = $&powerup_mv"
echo "off_mv = $&off_mv"
echo "release_mv = $&release_mv"
echo "release_us = $&release_us"
echo "ngm_release_us = $&ngm_release_us"
echo "degen_min_mv = $&degen_min_mv"
.endc
.end
