kimbp power-down current
.include spice/loop_values.spice
.include spice/integrator.spice
.include spice/resonator.spice
.include spice/loop_filter.spice
.include spice/quantizer.spice
.include build/sequencer/sequencer.spice
.include spice/kimbp.spice
.options method=gear reltol=1e-4

* supplies through 0.2 Ohm, the bench reference current still driven
vsupply vdda_source 0 {vdd}
rsupply vdda_source vdda 0.2
vdigital vddd_source 0 {vddd}
rdigital vddd_source vddd 0.2
iref 0 iref_pin dc 20u
riref iref_pin 0 10meg

* clock kept running into clk, pd held high
vclk clk_source 0 pulse(0 {vddd} 0 100p 100p 15.525n 31.25n)
rclk clk_source clk 50
vpd pd_source 0 {vddd}
rpd pd_source pd 50

* quiet inputs on vcm, mid code
vinp inp_source vcm 0
rinp inp_source inp 50
vinn inn_source vcm 0
rinn inn_source inn 50
vtune7 tune7_source 0 {vdd}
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

xkimbp inp inn iref_pin clk pd tune7 tune6 tune5 tune4 tune3 tune2 tune1 tune0 dout ready vcm vdda vddd 0 kimbp
xnext dout_next dout vddd 0 sg13g2_buf_1

.control
* the macro is powered down, where a short transient gives the operating point at once
optran 0 0 0 10n 0.2u 0
save vsupply#branch vdigital#branch iref_pin vtune7#branch vtune6#branch vtune5#branch vtune4#branch
+ vtune3#branch vtune2#branch vtune1#branch vtune0#branch
tran 0.5n 2u
meas tran analog_current avg i(vsupply) from=1u to=2u
meas tran digital_current avg i(vdigital) from=1u to=2u
meas tran iref_v avg v(iref_pin) from=1u to=2u
* the tune pins' current counts as supply current
let tune = i(vtune7) + i(vtune6) + i(vtune5) + i(vtune4) + i(vtune3) + i(vtune2) + i(vtune1) + i(vtune0)
meas tran tune_current avg tune from=1u to=2u
let idd = -(analog_current + digital_current + tune_current) * 1e6
let iref_into_pin = (20e-6 - iref_v / 10e6) * 1e6
echo "iref_v = $&iref_v"
echo "iref_ua = $&iref_into_pin"
let analog = -analog_current * 1e6
echo "idd_analog_ua = $&analog"
let tune_ua = -tune_current * 1e6
echo "idd_tune_ua = $&tune_ua"
echo "idd_ua = $&idd"
.endc
.end
