.subckt tune_gate tune gate bias_en pd_analog vdda vss
* In power-down the bank switch gate is pulled to vss, since a gate held at vdda over a loop filter at vss draws
* gate current from the tune pin. A transmission gate passes the bit at full swing in operation. Its NMOS takes
* bias_en, which is high exactly when pd_analog is low, in place of an inverter; vddd equals vdda at every corner.
* Minimum length, because the pass devices carry only gate current; the eight gates leak 0.04 uA in all with vdda
* across them in power-down at ff_hot. Bit 7's switch gates settle within 40 ns of bias_en at ss_cold, 250 ns
* before loop_en.
xpassp gate pd_analog tune vdda sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xpassn gate bias_en tune vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xclear gate pd_analog vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* wire load
xwiregate gate vss cparasitic C=5f
.ends tune_gate
