.subckt kimbp inp inn iref clk pd tune7 tune6 tune5 tune4 tune3 tune2 tune1 tune0 dout ready vcm vdda vddd vss

* wake-up and power-down
xsequencer clk pd bias_en int_reset loop_en clk_q ready vddd vss sequencer
xpdnet bias_en int_reset loop_en pd_analog reset qreset iref nbias pbias vdda vss pdnet
xbias iref nbias pbias vcm bias_en vdda vss bias

* modulator
xloop inp inn sump sumn d db gate7 gate6 gate5 gate4 gate3 gate2 gate1 gate0 reset vcm nbias pbias pd_analog
+ vdda vss loop_filter
xquantizer sump sumn clk_q d db qreset nbias pd_analog vdda vss quantizer

* tune bits gated with pd
* In power-down every bank switch gate is pulled to vss, since a gate held at vdda over a loop filter at vss draws
* gate current from the tune pins. A transmission gate passes each bit at full swing in operation. Its NMOS takes
* bias_en, which is high exactly when pd_analog is low, in place of an inverter; vddd equals vdda at every corner.
* Minimum length, because the pass devices carry only gate current; their leakage with vdda across them in
* power-down is 0.04 uA in all at ff_hot. Bit 7's switch gates settle within 40 ns of bias_en at ss_cold, 250 ns
* before loop_en.
xpass7p gate7 pd_analog tune7 vdda sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xpass7n gate7 bias_en tune7 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xclear7 gate7 pd_analog vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xpass6p gate6 pd_analog tune6 vdda sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xpass6n gate6 bias_en tune6 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xclear6 gate6 pd_analog vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xpass5p gate5 pd_analog tune5 vdda sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xpass5n gate5 bias_en tune5 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xclear5 gate5 pd_analog vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xpass4p gate4 pd_analog tune4 vdda sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xpass4n gate4 bias_en tune4 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xclear4 gate4 pd_analog vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xpass3p gate3 pd_analog tune3 vdda sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xpass3n gate3 bias_en tune3 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xclear3 gate3 pd_analog vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xpass2p gate2 pd_analog tune2 vdda sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xpass2n gate2 bias_en tune2 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xclear2 gate2 pd_analog vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xpass1p gate1 pd_analog tune1 vdda sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xpass1n gate1 bias_en tune1 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xclear1 gate1 pd_analog vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xpass0p gate0 pd_analog tune0 vdda sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xpass0n gate0 bias_en tune0 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xclear0 gate0 pd_analog vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* supply decoupling, which holds each supply node against the current steps at the clock edges
xdecap_analog vdda vss cap_cmim w=26u l=26u m=100
xdecap_digital vddd vss cap_cmim w=26u l=26u m=20

* output buffer on the digital supply
xdout dout d vddd vss sg13g2_buf_4
.ends
