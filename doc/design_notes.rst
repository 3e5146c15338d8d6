Design notes
============

Each entry is a failure met while designing, with its cause and the fix now in the tree.

Loop synthesis
--------------

Input overload at half scale
   The first synthesis fed the input to int1 with weight one, which gave a signal gain of 1.9 at f0, so the loop
   overloaded near -6 dBFS. Cause: the NRZ pulse from 1.5 Ts to 2.5 Ts has a gain of 0.90 at fs/4, so the
   input and DAC1 do not enter int1 alike. Fix: the input weight is a1 times the pulse's gain at f0, which makes
   0 dBFS equal to the DAC level.

DAC sizes rounded to whole units
   With whole 5 uA units DAC3 needed 1.6 units, and rounding it moved a3 by 25%. Fix: DAC sizes are counted in
   half units, the state scales are lowered until DAC1 and DAC4 are whole half units, Rs is set so that DAC5 is
   exact, and only DAC3 is rounded (by 4%). The rounded loop is simulated again and reaches 70.7 dB. DAC3
   (1.5 units) and DAC4 (5.5 units) are simulated with a fractional m and need a half-width cell in layout.

Measurements
------------

Short-record SNDR read high
   On white noise the 512-sample estimator read 1.5 dB above the true SNDR. Cause: fitting the tone also
   removes the noise along the tone, which in a band of five bins is a large share of it. Fix: each in-band bin
   is normalised by the window energy that is left after the fit's projection, which is exact for white noise.

Op-amp
------

Tails in triode
   Tails mirrored at the density of the nbias diode (5 uA per square) had a Vdsat of 0.18 V and sat in triode
   even at tt. Fix: an internal tail diode eight times wider, fed from nbias through a PMOS copy, which brings
   Vdsat to 0.105 V at ss_cold.

DC gain of 34 dB
   The intrinsic gain of a short sg13_lv_nmos is about 20, which left the first stage at about 15. Fix: an NMOS
   cascode above the input pair.

Cascode out of saturation when hot
   A cascode gate from a strong-inversion diode let the pair's Vds grow at high temperature and pushed the
   cascode into triode at ss_hot (48.6 dB). Fix: a diode at the cascode's own density with a fixed shift of
   20 uA through 8.5 kOhm of rppd.

Output common mode collapsed after a step
   The first-stage load's common-mode gate, fed through about 400 kOhm, had a pole near 4 MHz, above which the
   output devices amplified tail-current changes into the output common mode. Fix: capacitors from the
   first-stage outputs to the load gate.

Common-mode loop with 9 to 24 deg of margin
   A bare dominant pole left too little margin. Fix: 1 pF in series with a 5.2 kOhm rppd zero, for 79 to 86 deg.

Power-down leak of 118 uA
   The common-mode pair's drains were clamped to opposite rails, and a series PMOS at the pair's drain got only
   0.6 V of drive, which choked the loop and latched the output at 1.02 V. Fix: a PMOS switch at the source of
   the common-mode mirror, gated by pd.

Capacitor bank
--------------

No operating point with bits off
   A switched-off bit left its plate floating, and every operating-point method failed. Fix: a small PMOS keeper
   per bit from the plate to the bank's bottom, gated by the bit.

Virtual-ground parasitic of 4.5 pF
   With 0.4 um switches the feedback factor at high frequency fell to 0.66. Fix: 0.2 um switches with the shared
   drain on the virtual-ground side, which halves Ron times Cgate; about 2.7 pF remains at mid code, and it
   holds the op-amp's unity-gain frequency in its integrator to 173 to 263 MHz.

Quantizer and DAC
-----------------

Hysteresis in the decision
   A NAND SR latch on the latch nodes loaded them with a capacitance that depended on the held state, which gave
   3 mV of hysteresis and 10 wrong bits in 62 at tt. Fix: equal inverters buffer the latch nodes and drive a NOR
   SR latch; hysteresis is below 0.25 mV.

DAC tail in triode at ss_cold
   One cascode-bias branch (vdda minus Vsg) followed vdda and left the tail in triode at 3.4 uA. Fix: two
   branches, the NMOS cascode gate from a long diode fed from pbias and the PMOS one from a long diode fed from
   nbias.

Switch node too low
   With 0.13 um switches the switch node sat at 0.435 V at ss_cold, which left the cascode no room. Fix: 0.35 um
   switches, whose lower threshold raises the node by about 50 mV.

Latch offset
   With 0.13 um and 0.2 um latch devices the offset was 8.6 mV (3 sigma). Fix: 0.25 um and 0.4 um, for 6.4 mV; the
   1 mV decision time at tt goes from 0.34 to 0.46 ns.

Preamp current
   At 0.3 mA the preamp's pair needs four times the width to leave its tail headroom at vcm = 0.54 V, which puts
   about 2 ns on the 5 kOhm summing node. The preamp runs at 80 uA instead; its tail still has only 6 to 11 mV
   of Vds - Vdsat at ss_cold and ss_hot.

Bias, power-down and sequencer
------------------------------

vcm 1.7 mV high
   The power-down switch's 75 Ohm sits in the divider's bottom leg. Fix: the bottom rppd is 14.45 um long, not
   15 um.

ready merged into loop_en
   Yosys merged the two registers, and a port-to-port assignment has no SPICE form. Fix: ready gets its own
   sg13g2_buf_1 by insbuf.

Kit cells without supply pins
   Liberty cells carry no VDD or VSS, so the SPICE netlist lacked them. Fix: stub modules in the kit's subcircuit
   pin order, given the supplies before they are marked as black boxes.

Unknown outputs at time 0 in Icarus
   With pd at 1 from time 0 there is no edge, so the asynchronous reset never fired. Fix: the bench drives pd
   from X to 1 at time 0.

Oscillation at the hot corners
   With a 52.6 Ohm lead resistor the ring-down grew by 1.16 at ss_hot (trimmed code) and by 1.40 at ff_hot (mid
   code) over 3 us, while the cold corners decayed to 0.4 to 0.5. Cause: the op-amps' unity-gain frequency falls
   to 173 MHz when hot, and their excess phase there outweighs the lead and the finite-gain loss. Fix: Rz of
   61.9 Ohm, which adds about 0.004 rad of lead to each integrator.

Power-down leak of 240 uA at ff_hot
   Two faults showed in the whole macro with pd high. The vcm divider opened at its bottom, so vcm rose to vdda
   and the input source, which rides on vcm, pushed about 100 uA from vdda into the loop filter through Rin.
   And each op-amp's output PMOS gates were held at vdda only through the first stage's 416 kOhm load
   resistors, so at ff_hot leakage left them 0.2 V low and the wide output devices drew 47 uA each. Fix: the
   divider opens at the top through a PMOS, so vcm falls to vss, and two PMOS clamps tie the output gates to
   vdda in pd.

Simulation
----------

No operating point for the loop filter
   Newton, gmin stepping and source stepping all fail on the loop filter at every corner, and ngspice's own
   transient fallback runs 10 us, which took 2 minutes a run. Fix: every loop-filter analysis starts from a
   0.6 us transient operating point with the DACs held with both switches on, so that the resonators rest at
   zero; a DAC held at one decision gets 2 us.

Ring-down of res2 read as growth
   The first ring-down bench kicked only the modulator input and read res2's output. res1, ringing at res2's
   resonance, drove res2, whose envelope then grew for several microseconds, so the ratio read 3.6. Fix: res2 is
   kicked on its own, through 12 kOhm into its virtual grounds, in a second run.

Timestep too small in the whole macro
   The whole-macro transient stopped at a clock edge within a microsecond of the loop starting, at ss_cold,
   ss_hot, ff_cold and once at tt, with the trouble reported at vdda. Neither reltol 1e-3 with 1 ns steps nor
   100 pF of decoupling on vdda (now part of the macro, with 20 pF on vddd) cured it. Fix: ngspice's rshunt of
   1 GOhm from every node, after which the ss_cold run passed the edge. The macro benches use it and the
   power-down bench does not, because it adds about 1 uA. It is not a full cure: in the CI run the wakeup
   transients still stopped with the same message at ss_hot (1.595 us, 1.5 ns after a rising clock edge), at
   ss_cold (10.7 us) and at tt (17.8 us), and the cause is open.
