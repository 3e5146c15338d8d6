.subckt quantizer inp inn clk d db reset nbias pd vdda vss
* latch on clk rise, flops on clk fall
xclkb clkb clk vdda vss sg13g2_inv_2
xclks clksa clkb vdda vss sg13g2_inv_4
xresetb resetb reset vdda vss sg13g2_inv_1
xcwclkb clkb vss cparasitic c=5f
xcwclks clksa vss cparasitic c=5f

* decision, q high when inp > inn
xpre inp inn prep pren nbias pd vdda vss preamp
xsa prep pren clksa sap san vdda vss strongarm
xsr sap san q qb vdda vss srlatch

* retiming at 0.5 Ts and 1.5 Ts
xff1 q1 q1b clkb q resetb vdda vss sg13g2_dfrbp_1
xff2 q2 q2b clkb q1 resetb vdda vss sg13g2_dfrbp_1

* A falling output waits until the other output has risen, so that both switches of every dac tail conduct
* at the crossing and the tail never turns off.
xgated nd q2 dbsense vdda vss sg13g2_nor2_2
xgatedb ndb q2b dsense vdda vss sg13g2_nor2_2
xbufd d nd vdda vss sg13g2_inv_8
xbufdb db ndb vdda vss sg13g2_inv_8
xsensed dsense d vdda vss sg13g2_inv_1
xsensedb dbsense db vdda vss sg13g2_inv_1
.ends
