.subckt tuning tune7 tune6 tune5 tune4 tune3 tune2 tune1 tune0 gate7 gate6 gate5 gate4 gate3 gate2 gate1 gate0 pd
+ reset vdda vss
xrail reset rail vdda vss gate_rail

* tune bits gated with pd
xgate7 tune7 pd gate7 rail vdda vss tune_gate
xgate6 tune6 pd gate6 rail vdda vss tune_gate
xgate5 tune5 pd gate5 rail vdda vss tune_gate
xgate4 tune4 pd gate4 rail vdda vss tune_gate
xgate3 tune3 pd gate3 rail vdda vss tune_gate
xgate2 tune2 pd gate2 rail vdda vss tune_gate
xgate1 tune1 pd gate1 rail vdda vss tune_gate
xgate0 tune0 pd gate0 rail vdda vss tune_gate
.ends
