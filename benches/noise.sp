kimbp loop-filter thermal noise estimate
.include spice/loop_values.spice
.include spice/integrator.spice
.include spice/resonator.spice
.include spice/loop_filter.spice
.options method=gear reltol=1e-4

* supplies, bias and pdnet from bench levels
vsupply vdda_source 0 {vdd}
rsupply vdda_source vdda 0.2
iref 0 iref_pin dc 20u
riref iref_pin 0 10meg
vbias_en bias_en_source 0 {vdd}
rbias_en bias_en_source bias_en 50
vint_reset int_reset_source 0 0
rint_reset int_reset_source int_reset 50
vloop_en loop_en_source 0 0
rloop_en loop_en_source loop_en 50
xpdnet bias_en int_reset loop_en pd_analog reset qreset iref_pin nbias pbias vdda 0 pdnet
xbias iref_pin nbias pbias vcm bias_en vdda 0 bias

* mid code, DACs held at one decision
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
vd d_source 0 {vdd}
rd d_source d 50
vdb db_source 0 0
rdb db_source db 50

* Only inp is driven, so the input-referred density is the differential one.
vinp inp_source vcm dc 0 ac 1
rinp inp_source inp 50
vinn inn_source vcm dc 0
rinn inn_source inn 50

xloop inp inn sump sumn d db tune7 tune6 tune5 tune4 tune3 tune2 tune1 tune0 reset vcm nbias pbias pd_analog vdda 0
+ loop_filter
xload sump sumn prep pren nbias pd_analog vdda 0 preamp

* in-band input-referred noise over 0 dBFS (0.5 V peak differential), an estimate from .noise
.control
noise v(sump, sumn) vinp lin 101 7.875meg 8.125meg
setplot noise2
let noise_dbfs = 10 * log10(inoise_total^2 / (0.5^2 / 2))
let noise_uv = inoise_total * 1e6
echo "noise_uv = $&noise_uv"
echo "noise_dbfs = $&noise_dbfs"
.endc
.end
