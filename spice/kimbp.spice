.subckt kimbp inp inn iref clk pd tune7 tune6 tune5 tune4 tune3 tune2 tune1 tune0 dout ready vcm vdda vddd vss

* wake-up and power-down
xsequencer clk pd bias_en int_reset loop_en clk_q ready vddd vss sequencer
xpdnet bias_en int_reset loop_en pd_analog reset qreset iref nbias pbias vdda vss pdnet
xbias iref nbias pbias vcm bias_en vdda vss bias

* modulator
xloop inp inn sump sumn d db gate7 gate6 gate5 gate4 gate3 gate2 gate1 gate0 reset vcm nbias pbias pd_analog
+ vdda vss loop_filter
xquantizer sump sumn clk_q d db qreset nbias pd_analog vdda vss quantizer

* bank switch gates
xtuning tune7 tune6 tune5 tune4 tune3 tune2 tune1 tune0 gate7 gate6 gate5 gate4 gate3 gate2 gate1 gate0 pd_analog
+ reset vdda vss tuning

* supply decoupling, which holds each supply node against the current steps at the clock edges
xdecap_analog vdda vss cap_cmim w=26u l=26u m=100
xdecap_digital vddd vss cap_cmim w=26u l=26u m=20

* output buffer on the digital supply
xdout dout d vddd vss sg13g2_buf_4
.ends
