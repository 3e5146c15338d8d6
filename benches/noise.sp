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

* mid code, both switches of every DAC half on as at rest in the loop-filter benches, where no output is railed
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
vd d_source 0 {0.7*vdd}
rd d_source d 50
vdb db_source 0 {0.7*vdd}
rdb db_source db 50

* Only inp is driven, so the input-referred density is the differential one.
vinp inp_source vcm dc 0 ac 1
rinp inp_source inp 50
vinn inn_source vcm dc 0
rinn inn_source inn 50

xloop inp inn sump sumn d db tune7 tune6 tune5 tune4 tune3 tune2 tune1 tune0 reset vcm nbias pbias pd_analog vdda 0
+ loop_filter
xload sump sumn prep pren nbias pd_analog vdda 0 preamp

* op-amp outputs from vcm at the operating point, then the in-band input-referred noise over 0 dBFS (0.5 V
* peak differential), an estimate from .noise
.control
op
let worst = 0
foreach node o1p o1n o2p o2n o3p o3n o4p o4n
let offset = (v(xloop.$node) - v(vcm)) * 1e3
echo "offset_{$node}_mv = $&offset"
if abs(offset) > worst
let worst = abs(offset)
end
end
echo "offset_max_mv = $&worst"
noise v(sump, sumn) vinp lin 101 7.875meg 8.125meg
* The band's noise is the trapezoid sum of the input-referred density, because ngspice's own inoise_total of the
* kit's OSDI transistors changes with the number of points and reads NaN at 101.
setplot noise1
let density = inoise_spectrum^2
let last = length(density) - 1
let power = (mean(density) * length(density) - (density[0] + density[last]) / 2) * (frequency[1] - frequency[0])
* a band without noise, or NaN, prints no figure, which fails the row
if power > 0
let noise_dbfs = 10 * log10(power / (0.5^2 / 2))
let noise_uv = sqrt(power) * 1e6
echo "noise_uv = $&noise_uv"
echo "noise_dbfs = $&noise_dbfs"
else
echo "error: no noise in the band"
end
.endc
.end
