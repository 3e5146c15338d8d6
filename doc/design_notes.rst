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
   exact, and only DAC3 is rounded (by 4%). The rounded loop is simulated again and reaches 70.4 dB. DAC3
   (1.5 units) and DAC4 (5.5 units) are simulated with a fractional m and need a half-width cell in layout.

Measurements
------------

Short-record SNDR read high
   On white noise the 512-sample estimator read 1.5 dB above the true SNDR. Cause: fitting the tone also
   removes the noise along the tone, which in a band of five bins is a large share of it. Fix: each in-band bin
   is normalised by the window energy that is left after the fit's projection, which is exact for white noise.

Short records of the ideal loop read 15 to 35 dB low
   The Blackman-Harris estimator read the ideal loop's own bitstream at -6 dBFS, 68.7 dB on 65536 samples, at 35 to
   54 dB on 512-clock slices and 40 to 59 dB on 1024-clock slices, so the function figures of the first CI run said
   nothing about the circuit. Cause: the window's main lobe of four bins each side is wider than the band, so the
   shaped noise just outside the band leaks in, and with the tone at exactly fs/4 the third harmonic aliases onto
   it. Fix: ``sndr_short_record`` reads a periodic Hann window in one-bin slices half a bin inside the band edges,
   fits the tone on the windowed record instead of cutting out its bins, and takes only a coherent tone off fs/4.
   On 24 slices of the ideal loop (``tests/test_estimator.py``) it reads a median of 69.3 dB against 70.6 dB on the
   long record at 1024 clocks (tone bin 257), worst 64.8 dB, and 65.3 dB against 67.7 dB at 512 clocks (bin 129),
   worst 61.6 dB. ``sndr_fft`` now scales the noise for the band bins that the tone takes, which reads the ideal
   loop's peak SQNR at -3 dBFS as 70.4 dB instead of 70.7 dB.

Resonators pumped by alternating decisions
   The trim bench checks each resonator's f0 against its ring with the DACs' decisions alternating every clock,
   where one switch of each DAC conducts as in every clock of operation. Alternating decisions switch the DACs at
   16 MHz, twice f0, and pump the resonators. In a study run at tt, code 100, moving the kick 7.8 and 15.6 ns later
   moved res2's fitted f0 from 8.001 to 8.025 and 8.051 MHz and its Q from -77 to -81 and -87, and moving it 15.6 ns
   moved res1's Q from 80 to 128 with its f0 within 0.01%. res2's ring grows in that state (negative Q in the trim
   bench at every corner), while its AC response with both switches off gives a Q of 37 to 111. The running loop's
   decisions are neither alternating nor held, so which of the two it sees is not known. The ring therefore serves
   only as a check on f0, and Q and the ring-down are taken with both switches off. The resonator bench now also
   measures Q around the running loop's trajectory (next entry).

Resonators around the running trajectory
   In the running loop the op-amps carry the signal and the DACs' pulses and can compress, so the q and
   no_oscillation rows are judged on the worse of two states, at rest and around the running trajectory. The
   resonator and ringdown benches first run the loop filter closed through the quantizer at the corner's code, with
   a -6 dBFS tone on bin 257 of 1024 at its input and the quantizer's clock through the sequencer's output gate
   (sg13g2_nor2b_1), and record the inputs nd and ndb of the quantizer's output inverters. Three open runs replay
   that record through the same inverters, loaded by the sense inverters and the dout buffer: one without a kick,
   one with a 28 ns pulse on the input and one with a pulse through 12 kOhm into res2's first virtual grounds. Each
   kicked record less the unkicked one leaves the kicked ring around the trajectory. The resonator bench fits f0
   and Q to it from 30 ns after the kick to 1.5 us, and the ringdown bench reads its decay over 3 us with kicks of
   the size that it uses at rest. At rest, the same fit on a kicked free ring (tt, code 99) reads Q 70.9 for res1
   and 66.9 for res2, within 3% of the AC figures.

   The first replay played the ideal loop model's decisions. Run open loop, the circuit's own integrator gains and
   DAC currents let it drift from the model's trajectory: at tt res2's output grew from the model's 0.16 V peak to
   0.39 V by 1.5 us, and at ss_hot, where Q is 216 to 233, to 0.64 V by 1.4 us, where its compression modulated the
   kicked ring, and the fit found no clean ring at ss_hot and ff_hot. In the loop model, 1% of integrator gain or
   3% of DAC current let an open replay of the model's own decisions grow two- to fourfold in 1.9 us, where 0.15%
   of f0 moved it little. Fix: the decisions are recorded from the circuit's own closed loop, which the replay then
   follows. The unkicked replay stays within 2.3 to 3.5% of each output's peak over 1.5 us (replay_stray of the
   resonator bench). Over the ring-down's 4.4 us it strays 7.0% at ff_cold, 11.2% at ss_cold, 12.4% at ff_hot,
   12.3% at tt and 21.6% at ss_hot, where res2's output drifts by up to 46 mV. In the CI run of commit c91687a the
   resonator bench's closed run and three replays took 286 to 329 s a corner over 1.5 us, and the ringdown bench
   took 17 to 18 minutes a corner, most of it in its replay over 4.4 us.

   .. list-table:: Q at the corner's code, at rest (AC fit) and around the trajectory (resonator bench, ``signoff
      sim``, schematic)
      :header-rows: 1

      * - Corner, code
        - res1 at rest
        - res1 replayed
        - res2 at rest
        - res2 replayed
      * - tt, 99
        - 68.71
        - 71.93 at 8.0147 MHz
        - 65.61
        - 69.72 at 7.9868 MHz
      * - ss_cold, 19
        - 66.56
        - 69.13 at 8.0087 MHz
        - 64.12
        - 69.03 at 7.9791 MHz
      * - ss_hot, 8
        - 215.84
        - 363.97 at 8.0129 MHz
        - 233.11
        - 317.88 at 7.9753 MHz
      * - ff_hot, 202
        - 94.28
        - 102.06 at 8.0107 MHz
        - 87.70
        - 94.22 at 7.9821 MHz
      * - ff_cold, 217
        - 46.92
        - 47.90 at 7.9960 MHz
        - 45.32
        - 46.34 at 7.9751 MHz

   .. list-table:: Decay ratio over 3 us, larger of the two resonators (ringdown bench, ``signoff sim``, schematic)
      :header-rows: 1

      * - Corner, code
        - mid code at rest
        - own code at rest
        - own code around the trajectory
      * - tt, 99
        - 0.3044
        - 0.3316
        - 0.3668
      * - ss_cold, 19
        - 0.2487
        - 0.3202
        - 0.3554
      * - ss_hot, 8
        - 0.4241
        - 0.7251
        - 0.8637
      * - ff_hot, 202
        - 0.5660
        - 0.4496
        - 0.4981
      * - ff_cold, 217
        - 0.2123
        - 0.1993
        - 0.2249

   The running state raises Q by 2 to 8% at tt, ss_cold, ff_hot and ff_cold, within the 15% by which the two states
   were to agree at tt, and by 36 to 69% at ss_hot. There the loss angle at rest is only 0.0043 rad, so a shift of
   0.002 rad in the op-amps' lag with the signal doubles Q, and a ring that decays by about 10% over the fit's
   1.2 us gives Q less precisely. The decay ratio around the trajectory at ss_hot, 0.864, corresponds to a Q of
   about 515. The loop runs at the trimmed code only, since an untrimmed loop need not run at all, so mid code is
   judged at rest.

Supply rejection in a state the loop never holds
   The psrr bench held every DAC at one decision. There res2 sits at its rails and res1 detunes (design review,
   R3), and each sample cost about 4 minutes of transient operating points. At tt, code 100, the DC point of that
   state, reached by Newton from the nodesets of an 8 us transient, read 26.2 dB for decision 0, against 27.6 dB
   from the 2 us transient whose end still rang. Fix, in part: the bench measures at rest, with both switches of
   every DAC off as in the trim bench. The ripple then enters only as common mode, at the DACs' PMOS half-sources
   and at vcm, and reaches the differential output only through mismatch. The nominal circuit reads 182 to 201 dB
   over the five corners, which is only the numerical residue of a symmetric netlist, and the 30 samples at tt read
   37.1 to 60.5 dB, 3 of them below 40 dB (psrr bench, ``signoff sim``). What the rest state leaves out: in the running loop each DAC tail's current ripple flows into
   the side that the decision picks, so it reaches the output multiplied by the decision stream. Its tone scales
   with the stream's mean, -0.037 over the 1024 samples of the tt modulator record of CI commit 07c9267, which by
   that estimate puts the path about 29 dB below the held state's 26 dB, near 55 dB, and spreads the rest as noise.
   A study run of the whole macro at tt (the modulator bench's deck, code 100, 1050 clocks, -6 dBFS on bin 257,
   with 30 mV on vdda at bin 254, 7.94 MHz, schematic) shows no spur: the bitstream's bin at the ripple reads
   -94.6 dBc against -61 to -89 dBc in the neighbouring band bins off the tone, and the SNDR reads 60.4 dB. A spur
   below the highest of them puts the running loop's rejection above about 43 dB, where the held state's 26 dB
   would have put it near -44 dBc. That check is now ``make psrr-running`` (Closed loop's operating point at ss_cold after the vcm filter
   With vcm filtered, the transient that gives the operating point of the loop filter closed through the
   quantizer stopped on a too small timestep at ss_cold, so the resonator and ringdown benches gave no figure
   there. Cause: the latch's femtofarad nodes under the default charge tolerance, as in the whole macro
   (Simulation). Fix: that transient runs at chgtol 3e-15. At ss_cold the resonator bench then reads a lowest Q
   of 40.52 (res2, mid code, at rest), against 41.87 before the filter, and the ringdown bench 0.341; at tt 58.08
   and 0.360 (``signoff sim``, schematic, commit 784bfa8, and the same in the CI run of commit fb8c21d). In that CI
   run the base replay strays 0.7 to 2.7% from the closed run over the resonator bench's 1.5 us and 7.8 to 13.5%
   over the ringdown bench's 4.4 us, against 7.0 to 21.6% in the CI run of commit f2109de.

Bench sources returning current into vcm
   The benches refer their input sources to vcm, so the common-mode current of the input resistors, with the
   virtual grounds 6 to 12 mV above vcm in operation at ss_cold, flows into vcm, which after the filter is a
   divider of about 8.5 kOhm. A driver senses vcm through a high-impedance input and returns that current to its
   own supply. A copy of vcm as the sources' common mode failed the resonator bench's replay operating point at
   ss_cold. With 10 Ohm of output resistance that deck converged alone, but at ss_cold the stability, distortion,
   resonator and ringdown benches then failed their operating points and the startup deck stopped on a too small
   timestep at 0.78 us (``signoff sim`` of each bench, schematic). The benches keep their sources on vcm, and the
   difference is open. At tt the modulator bench read 60.9 dB with the sources on vcm and 63.6 dB with the copy of
   no output resistance, both with the transmission gate of the first tune gating, and 61.3 dB with 10 Ohm and the
   static gate, all within the spread of one record with its start.

Supply rejection of the running loop
   under Whole macro); it has not run on the mismatch samples.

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

Resonators against state amplitude
   f0 and Q of each resonator against the amplitude of its first op-amp's output (o1 or o3), from the ring after a
   drive at mid code stops (the swing bench of ``make swing``, run at the five corners with ``signoff sim``,
   schematic). Each cell gives f0 in MHz and Q.

   .. list-table::
      :header-rows: 1

      * - Corner, resonator
        - 0.050 V
        - 0.163 V
        - 0.275 V
        - 0.388 V
        - 0.500 V
      * - tt, res1
        - 7.5821 / 59.2
        - 7.5831 / 60.3
        - 7.5833 / 60.8
        - 7.5827 / 61.2
        - 7.5812 / 61.7
      * - tt, res2
        - 7.5570 / 57.7
        - 7.5603 / 57.2
        - 7.5615 / 57.5
        - 7.5616 / 58.0
        - 7.5606 / 58.7
      * - ss_cold, res1
        - 6.3490 / 42.5
        - 6.3499 / 42.6
        - 6.3500 / 42.8
        - 6.3496 / 43.0
        - 6.3489 / 43.1
      * - ss_cold, res2
        - 6.3338 / 41.5
        - 6.3351 / 41.6
        - 6.3355 / 41.7
        - 6.3355 / 41.9
        - 6.3351 / 42.1
      * - ff_cold, res1
        - 9.3832 / 56.5
        - 9.3850 / 57.4
        - 9.3860 / 57.9
        - 9.3860 / 58.2
        - 9.3849 / 58.6
      * - ff_cold, res2
        - 9.3545 / 55.0
        - 9.3582 / 54.7
        - 9.3594 / 54.9
        - 9.3596 / 55.3
        - 9.3584 / 55.8

   Up to the 0.5 V design swing f0 moves by at most 0.06% and Q by at most 4%, so the resonators do not compress
   at tt, ss_cold and ff_cold. At ss_hot and ff_hot the bench fails: with Q of 68 and 157 at mid code the ring does
   not fall through its lowest level within the record (res1 at ff_hot) or leaves fewer than five periods to fit
   (ss_hot), so the curves there are not measured.

Excess phase that moved with temperature and code
   In the first cut each resonator lagged 0.026 to 0.047 rad without Rz over the corners, and the 61.9 Ohm lead
   resistor held Q at 36.8 at ss_cold, mid code. The unity-gain frequency in place was 173 to 263 MHz: 2.7 pF of
   bank switches and 1.3 pF of op-amp input sat on each virtual ground beside 8.3 pF, and the feed-forward pair
   ran on a fixed 20 uA reference. Fix, in part: the feed-forward pair is 160 um at 0.4 um (240 um at 0.8 um
   before, 0.97 pF of gate), its tail is 60 units of a gm-tracking cell on rppd (``gmbias``, 0.675 mA a side at
   tt), the output devices carry 1.27 mA a side so that the sink keeps some current at ff_hot, where the tail
   reaches 1.1 mA a side, and the bank switches are narrower (capacitor bank). Q now lies between 41.9 and 233 at
   the five corners with Rz unchanged (resonator bench, schematic). The loss angle without Rz still spreads 0.022
   rad (table below): the lag at 8 MHz comes mostly from the fixed-current two-stage path, which slows when hot,
   and from the parasitic part of the load, which does not scale with the bank and so makes the lag follow f0
   across codes, while the lead of Rz with its bank does not.

A faster first stage stalled the transient at ss_cold
   Twice the first-stage current (400 uA tail, load devices twice as wide) raised the worst third harmonic at tt
   from 69.1 to 72.2 dB and cut the lag, so that Rz fell to 42 Ohm for Q of 58 to 253 at four corners. At ss_cold
   every trim run after the first failed Newton from the nodesets with NaN, and the transient that followed
   crawled past the bench's time limit, and the start-up deck stopped on a too small timestep at 1.02 us. The same
   decks with the 200 uA first stage run at every corner, so the first stage stays at 200 uA.

Power-down current through the first-stage clamps
   At ff_hot each op-amp drew about 1.08 uA in power-down, 0.80 uA of it through the clamps that tie the first
   stage's outputs to vdda, across the cascodes and out through the tail. Fix: a pdb-gated NMOS footer of 40 um
   under the first-stage tail, which drops about 2.8 mV in operation at ss_cold. vdda then carries 2.75 uA at
   ff_hot in all (powerdown bench, schematic), and the tune pins 1.95 uA more at mid code (see Tune pins in
   power-down).

Capacitor bank
--------------

No operating point with bits off
   A switched-off bit left its plate floating, and every operating-point method failed. Fix: a small PMOS keeper
   per bit from the plate to the bank's bottom, gated by the bit.

Virtual-ground parasitic of 4.5 pF
   With 0.4 um switches the feedback factor at high frequency fell to 0.66. Fix: 0.2 um switches with the shared
   drain on the virtual-ground side, which halves Ron times Cgate; about 2.7 pF remains at mid code, and it
   holds the op-amp's unity-gain frequency in its integrator to 173 to 263 MHz.

Bank switches that load the virtual ground more than they lead
   An on switch's channel and junction capacitance, which sits on the virtual ground, is set by its Ron: the
   product Ron Con of an sg13_lv_nmos at 0.2 um with its source at vdda/2 is 37 ps at ss_cold, 26 ps at ss_hot and
   13 ps at tt (a single-device study deck). With each unit's Ron Cunit held to 30 ps, the on switches carried
   about as much capacitance as the units they switched. Fix: coarse switches of 36 um and fine ones of 5 um in
   place of 88 um and 12 um, about 100 ps of Ron Cunit at ss_cold. The lead that the switches add is at most
   ω Ron Cunit times the switched share of C, about 0.002 rad per integrator at ss_cold and code 255. With the
   faster feed-forward pair, this took the unity-gain frequency in place at ss_hot and mid code from 185 MHz to
   334 MHz (stability bench, before the gm-tracking bias).

Self-oscillation at the lowest codes when hot
   The datasheet gave Q as 40.5 to 214 over the code, while the resonator and ringdown benches judge only mid code
   and the corner's own code. The lowest codes take the least bank capacitance and place f0 far above 8 MHz. The
   lead of Rz, whose phase at f0 is set by Rz C and so is nearly the same at every code, then falls short of the
   op-amps' lag, which grows with f0 and is largest when hot, so there the resonators can self-oscillate. Fix: the
   datasheet gives the Q range at mid code and at the corner's own code, and asks that the code chosen for the
   condition is set before pd is released.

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
   The power-down switch's 75 Ohm sits in one leg of the divider. Fix: that leg's rppd is 0.55 um shorter than
   the other's (119.45 um against 120 um since the vcm filter).

Tune pins in power-down
   At ff_hot the tune pins carried 1.95 uA in power-down at mid code (powerdown bench, schematic), which counts as
   supply current. Cause: the bank switches held their gates at vdda while the loop filter sat at vss, and the
   gate current of the wide switches flowed from the pins. A first fix, a transmission gate and a pull-down per bit
   at the top level, cut that to 0.04 uA but joined each pin to vdda through the pass PMOS's junctions, so that a
   pin driven while vdda is down would power vdda, and it switched bit 7's 8 banks onto the pin at every wake-up.
   Fix: a static gate per bit (``tune_gate``, an inverter and a two-input NOR with pd_analog, 6 transistors,
   whose pull-up now sits on the gate rail of the entry on supply ripple on the bank switches' gates), which pulls
   every switch gate to vss in power-down and leaves each pin two small gates. At ff_hot
   and the corner's code the tune pins carry no measurable current and vdda 2.81 uA (powerdown bench, ``signoff
   sim`` on commit 04c3029, schematic). Bit 7's gate, which drives eight banks, reaches 99% of the rail 68 ns after
   bias_en at ss_cold and code 255 (a study deck of the tuning cell with the banks as its load), against 250 ns from
   bias_en to loop_en.

Power-down current by block
   The powerdown bench runs the trim search first and holds the tune pins at the corner's own code. At ff_hot,
   code 201, it read 3.48 uA with the transmission gate: 2.75 uA from vdda, 0.69 uA from vddd and 0.04 uA into the
   tune pins (``signoff sim``, schematic). A study copy of its deck with a zero-volt source in each block's supply
   gives the split below, with the clock running into clk as in the bench. With the static gate the bench reads
   3.49 uA, 2.80 uA from vdda, 0.69 uA from vddd and none into the tune pins; the gate's share of vdda was not split
   out.

   .. list-table::
      :header-rows: 1

      * - Block
        - Supply
        - Current (uA)
      * - Op-amps, four
        - vdda
        - 1.82
      * - gm-tracking bias
        - vdda
        - 0.41
      * - Quantizer
        - vdda
        - 0.20
      * - pdnet
        - vdda
        - 0.15
      * - DACs
        - vdda
        - 0.09
      * - Bias and vcm divider
        - vdda
        - 0.08
      * - Bank keepers and tune gating wells
        - vdda
        - below 0.001
      * - Sequencer
        - vddd
        - 0.66
      * - dout buffer, and the bench's load buffer
        - vddd
        - 0.021 and 0.005
      * - Tune gating, into the tune pins
        - tune pins
        - 0.04

   With the clock stopped the sequencer draws 0.21 uA and vddd 0.24 uA in all, so the clock's edges on the clock
   gate's latch cost 0.45 uA.

Supply ripple on vcm
   The psrr bench read 39.5 to 65.3 dB over the 30 samples at tt, one below 40 dB (sample 26). Cause: vcm came from
   a divider of about 1 kOhm with 5 pF, a pole near 33 MHz, so half of the ripple on vdda reached vcm, which biases
   the inputs and the op-amps' common mode, and mismatch converted it. In study copies of the psrr decks of the 30
   samples, vcm held by 1 uF raised the worst sample to 49.5 dB and sample 26 from 39.5 to 55.9 dB, while pbias
   tied to vdda by 1 uF left sample 26 at 39.5 dB: the DACs' PMOS half-sources already take their gate from a
   diode to vdda, so their gate ripple follows their source. Fix: a divider eight times longer, about 34 kOhm in
   all, with 10 pF, about 80 ns. At 8 MHz vcm then carries 0.10 of the ripple on vdda against 0.48 (AC of the
   psrr deck at tt). The 30 samples at tt read 47.3 to 75.5 dB and the nominal circuit 186 dB, numerical residue
   (psrr bench, ``signoff sim --samples 30``, schematic). 20 pF read 48.3 dB at the worst sample in a study copy,
   and was left for the slower start of vcm and a running-loop band figure 2.7 dB worse at tt. The divider draws about 0.25 mA less (vdda current at tt in the
   resonator bench's operating point, 12.15 mA against 12.40 mA), and vcm at tt reads 0.5994 V against 0.5972 V.
   The DACs are unchanged. At tt the trim bench still picks code 99 (0.22%), the resonator bench's lowest Q reads
   58.08 against 58.26 and the gm-tracking bias starts with 70.9 mV across its resistor (startup bench). vcm now
   takes longer to rise after bias_en, which moved the wake-up at ss_cold from 1.197 to 1.259 us, and tt reads
   1.241 us (wakeup bench) against 1.25 us in the CI run of commit c91687a. Each figure is from ``signoff sim``,
   schematic; the resonator and ss_cold wake-up figures before the change are from a copy of the tree without it.

   At ss_cold the 30 samples read 47.8 to 70.2 dB and the nominal circuit 194 dB. At ff_hot they read 37.2 to 58.1
   dB, against 32.4 to 53.7 dB with the first cut's divider in study copies; the psrr_mismatch row is judged at tt. In study copies of four of the lowest samples at ff_hot with
   every block but one on a clean supply, the op-amps alone read 40.2 to 41.9 dB, the bias cell with the DACs
   40 to 43 dB, of which vcm is nearly all, and the gm-tracking bias 45.7 to 50.9 dB. The op-amps' own rejection
   of common-mode supply ripple is the next step toward 50 dB.

Supply ripple on the bank switches' gates
   The loop-filter benches drove the tune inputs from ground-referenced sources through 1 kOhm, while the top
   level drives the banks through the tune gates. With the psrr bench driving them through the tuning cell, as
   kimbp does, the 30 samples at tt read 34.7 dB at the worst (sample 4, 7 samples below 40 dB), 30.6 dB at ff_hot
   and 31.3 dB at ff_cold, where the same samples with the quiet sources read 47.3, 37.2 and 46.3 dB (psrr bench
   and study copies of it, ``signoff sim --samples 30``, schematic). Cause: every bank switch that is on took its
   gate from vdda through its tune gate, so the ripple coupled through the switches' gate capacitance into the
   nodes of the integrating capacitors on both sides of each resonator, and mismatch between the p and n banks made
   it differential. Fix: the pull-up stacks of the eight tune gates and their well sit on a rail (``gate_rail``)
   fed from vdda through about 68 kOhm of rppd, with 20 pF of cmim. At 8 MHz the rail carries the vdda ripple 29.5
   dB down at tt, 28.8 dB at ff_hot and 32.2 dB at ss_cold, and leakage holds it 0.25 mV below vdda at tt and 4.9 mV
   at ff_hot (AC and operating point of the psrr deck at code 99 and 201). A PMOS bypass shorts the resistor while
   reset is high, so that the gates charge from vdda within the settling clocks before loop_en instead of sharing
   the capacitor's charge. The pull to vss in power-down is unchanged.

   With the rail the 30 samples read 48.1 dB at tt (sample 25), 36.8 dB at ff_hot and 47.4 dB at ff_cold, the
   figures of the quiet sources within 1.3 dB, so the gates no longer set the worst sample. ff_hot stays below
   40 dB through the paths of the entry above. In a copy of the bench with the tuning cell ahead of the loop filter,
   which draws other samples, a resistor of a third of the length left the rail 24.7 dB down at tt and read the
   same worst sample as the longer one, 46.85 dB. The longer one was kept for its 4.8 dB more filtering. The bench
   refuses an operating point whose rail sits more than 20 mV below vdda, because only the resistor charges the
   rail while reset is low, so the transient that stands in where Newton fails would leave it short. The powerdown
   bench reads 3.50 uA at ff_hot. The bypass covers neither a supply ramp with pd low nor a code change while the
   loop runs, where the rail can lie up to 0.4 V short for microseconds (a study deck at ss_cold), so the
   datasheet asks for pd high during both.

ready merged into loop_en
   Yosys merged the ready and loop_en registers, and a port-to-port assignment has no SPICE form. Fix: ready is
   driven by a kit inverter from int_reset, itself loop_en through an inverter, so no two ports share a net.
   The synthesis script still inserts a buffer wherever two ports would.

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

Sequencer verification and flow
-------------------------------

The sequencer bench (``tests/sequencer/bench.sh``) runs the self-checking Icarus bench on the RTL and on the
netlist of ``make sequencer`` with the kit's cell models, and adds the failed checks and the unknown outputs of the
two views. Starting with pd high, it checks bias_en, int_reset, loop_en, clk_q and ready after every clock edge of a
release at six phases of clk, on power-down entry with clk low and with clk high, on a pd pulse during the settling
count, and on pd raised after each of the first 12 clocks of a wake-up, held for exactly three clocks and released.
It ends with 5000 clocks of operation in which clk_q must follow clk and no other output may move. The bench drives
the sequencer from its own stimulus; the check around the model comes with the model.

The flow (``flow/sequencer.sh``) runs OpenROAD-flow-scripts on the RTL at 32 MHz with the slow (1.08 V, 125 C) and
fast (1.32 V, -40 C) Liberty of sg13g2_stdcell, repairs timing after the clock tree is built, and routes the block in
a 60 um core of a 95 um die. Its violations are the detailed router's last count, the antenna check after it and
the kit's KLayout deck on the GDS without the density rules. Each corner's slack is then read with that corner's
Liberty alone, the routed parasitics and the SDC's 5% early and late derate. pd is asynchronous and keeps a setup
bound of one period with no hold check, and the four enables have an output delay of a fifth of a period. The flow
synthesises the RTL itself into 19 cells, whose combinational gates differ from those of the 19-cell netlist that
``make sequencer`` writes for the SPICE benches.

.. list-table:: Sequencer figures (``signoff sim`` of the sequencer and sequencer_flow benches at commit b3d4c1c)
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - failed checks, RTL and netlist
     - 0
     - 0
   * - unknown outputs, RTL and netlist
     - 0
     - 0
   * - routing and DRC violations (router, antenna, KLayout deck)
     - 0 (0, 0, 0)
     - 0
   * - global density items of the KLayout deck
     - 15
     - not judged on the block
   * - worst slack at the slow corner (setup, hold)
     - 0.293 ns (23.752, 0.293)
     - at least 0
   * - worst slack at the fast corner (setup, hold)
     - 0.124 ns (24.467, 0.124)
     - at least 0

The flow took about 50 s on one thread, the bench under 1 s. The planted logic fault
(``tests/faults/clk_q_gate_only.patch``) takes clk_q from the loop's clock gate alone. In a patched copy rebuilt with
``make sequencer`` the bench read 4 failed checks, 2 in each view: clk_q stayed high after pd rose with clk high.

Seven flip-flops are the least that keep every output's clock edge (bias_en after edge 3, loop_en and ready after
edge 11, clk_q from edge 12) with two synchroniser stages that nothing else shares: two stages, bias_en, loop_en and
three bits for the eight settling states. A variant with five flip-flops, in which the synchroniser's two stages
count the settling states once bias_en is set, passed the bench on its RTL and its yosys netlist (a study outside
the tree) with 280 transistors against 306. It puts a multiplexer between the two synchroniser stages, and the
step from eight to seven flip-flops had saved only 2% of the whole macro's simulation time, so the sequencer keeps
its seven.

Power grid on a small core
   With a core utilisation of 20% the core was 49 um wide and the stock grid stopped the floorplan (PDN-0185),
   because its TopMetal1 straps need 53.6 um with their offset. Fix: a fixed core of 60 um in a die of 95 um.

Global density rules on the block alone
   The kit's deck reported 15 items on the routed block, each a global density or fill-coverage rule over the whole
   die (Activ, GatPoly, Metal1 to Metal5, TopMetal1 and TopMetal2). These rules hold for a chip with its fill, and the
   block is 95 um wide inside the macro. Fix: the figure counts the deck with its density rules switched off, and the
   flow prints the density items apart. They are still to be met with the chip's fill.

Three-clock hold read 10 ps long
   The bench's check that pd was held for exactly three clocks failed 12 times on the unchanged sequencer. Cause: the
   time of pd's rise was taken after the 10 ps wait in the power-down task. Fix: it is taken before pd rises.

Whole macro
-----------

Noise notch above the band
   The first whole-macro records at tt (modulator bench through signoff sim, 1024 samples, -6 dBFS on bin 257,
   schematic) read 49.6 dB with chgtol 3e-15 and 55.6 dB with chgtol 1e-15, against 56 dB. Both bitstreams carry
   shaped noise at -47 to -55 dB per bin in the lower half of the band, and their noise minimum lies near 8.18 MHz.
   Cause: the trim search measured the resonators with both switches of every DAC on, which joins each DAC's
   outputs, and so the virtual grounds, through the two switch channels. No clock of the running loop does that.
   At code 89 res1's AC response (the resonator bench's deck at tt) peaks at 8.01 MHz with both switches on and at
   8.16 to 8.17 MHz with the DACs held at a decision or in a ring with alternating decisions. Fix: the loop-filter
   benches hold both switches of every DAC off, where each DAC's outputs see only its cascodes, as the idle output
   does in operation. The trim bench checks that state against each resonator's ring with alternating decisions at
   every corner's code. The tt code moved from 89 to 100, and the modulator record read 59.4 dB (modulator bench
   through signoff sim, schematic) with its noise minimum in the band.

Supply rejection of the running loop
   The psrr rows are read in the balanced rest state, where the nominal circuit is symmetric. ``make psrr-running``
   (``benches/psrr_running.toml``, outside CI) runs the modulator bench's deck twice at the corner's code, once
   with 30 mV on vdda at bin 255 of 1024 (7.969 MHz) and once without. Bin 255 lies two bins from the tone and from
   its folded third harmonic at bin 253, so the periodic Hann window keeps both out of it. ``supply_spur`` reads
   that bin of each bitstream relative to the tone, and the difference of the two powers leaves the spur, since the
   loop's noise in the bin has the same mean in both records. ``band_excess`` reads the power that the ripple adds
   over the band's bins beside the tone in the same way. Each is referred to the input through the tone; the band
   figure takes all the added power as supply-borne, so its rejection is a lower bound. Each pair of records takes
   about 22 minutes here, about 110 minutes at CI's speed. The figures are from ``signoff sim`` of the bench on the
   nominal circuit (schematic), the gate rail's on commit 04c3029, except those of the 20 pF copy, a study with the
   same deck. The band figures of the other three rows were computed afterwards from the bitstreams that their runs
   wrote.

   .. list-table::
      :header-rows: 1

      * - Circuit and corner
        - Bin 255, with and without ripple
        - Spur and its rejection
        - Band excess and its rejection
        - SNDR, with and without ripple
      * - tt, code 99, gate rail
        - -64.3 and -74.2 dBc
        - -64.7 dBc, 46.3 dB
        - -58.4 dBc, 40.0 dB
        - 57.6 and 63.1 dB
      * - ff_hot, code 201, gate rail
        - -71.9 and -74.5 dBc
        - -75.3 dBc, 56.9 dB
        - none added
        - 66.9 and 66.4 dB
      * - tt, code 99, tune gates on vdda
        - -64.3 and -81.5 dBc
        - -64.4 dBc, 46.0 dB
        - -60.4 dBc, 42.0 dB
        - 57.6 and 60.9 dB
      * - ff_hot, code 201, tune gates on vdda
        - -71.1 and -86.1 dBc
        - -71.3 dBc, 52.8 dB
        - -59.4 dBc, 41.0 dB
        - 60.6 and 66.3 dB
      * - tt, before the vcm filter and the tune gating
        - -73.2 and -76.8 dBc
        - -75.6 dBc, 57.2 dB
        - -60.4 dBc, 42.0 dB
        - 60.6 and 65.1 dB
      * - tt, vcm capacitor of 20 pF
        - -67.7 and -76.4 dBc
        - -68.3 dBc, 49.9 dB
        - -57.7 dBc, 39.2 dB
        - 57.5 and 62.0 dB

   The ripple raises the loop's noise over the whole band by 2.3 to 4.6 dB rather than standing out at its own
   bin: with ripple, bin 255 lies within 1 dB of its neighbours at tt. The single-bin figure follows that noise
   from one record to the next, so it reads 46.0 to 57.2 dB at tt, while the band figure reads the same -60.4 dBc
   before and after the vcm filter. The running loop's response to supply ripple is thus a path of its own, which
   the balanced rest state, where the nominal circuit reads only numerical residue, does not show. With the gate
   rail the ripple adds no band power at ff_hot, and the tt pair reads 40.0 dB in band, its quiet record 2.2 dB
   higher than before within the spread of one record. How the ripple reaches the decisions is not separated yet,
   and the check has not run on the mismatch samples.

SNDR at tt after the vcm filter
   The quiet record of the running-loop check at tt is the modulator bench's deck, and it read 60.9 dB and 14.61 mW
   against 65.1 dB and 14.91 mW before. Copies of the tree with one change each, through the modulator bench at
   tt (``signoff sim``, schematic), read 65.12 dB and 14.91 mW with the tune gating alone, the same record as
   before to four digits, and 63.7 dB and 14.62 mW with the vcm filter alone. The divider's 0.25 mA accounts for
   the power. Over start phases of the tone of 0, 120 and 240 degrees the record reads 60.9, 62.5 and 63.3 dB,
   against 65.1, 66.1 and 59.6 dB before (SNDR budget), so the change lies within the spread that a 1024-sample
   record of this loop shows from one trajectory to the next (study decks of the modulator bench's deck at tt,
   schematic).

Function record after wake-up
   The wakeup record kept its tone at exactly 8 MHz, where the third harmonic aliases onto the tone, so
   ``sndr_short_record`` refused the record and the function row had no figure. Fix: the same transient goes on
   after the wake-up record with the tone off fs/4. pd falls at 0.2 us, rises again for three clocks at 0.3875 us
   while the sequencer counts its settling clocks, and falls at 0.4813 us. The row's wake-up time runs from the
   first release, so that the toggle's nine clocks count against it and the bias that ran before the toggle cannot
   shorten a cold start; the time from the last release is printed beside it. The wake-up record ends 4 us after
   the last release. At the next rising zero crossing of the 8 MHz tone (4.5 us) a bench-side
   behavioural source moves the tone to bin 129 of 512 (8.0625 MHz) with a continuous phase, through the same
   50 Ohm. The 512 clocks are read from 128 clocks after the move (8.5 us), and the record ends at 24.5 us. At 512
   clocks the tone's third harmonic falls on bin 125, outside the band, so the function_tt row judges distortion.
   On the ideal loop after the same move, ``tests/test_estimator.py`` reads a median of 65.2 dB over 24 such
   records against 67.7 dB on the long record, worst 59.6 dB.

   Read from every start between the move and 192 clocks after it (runs of the bench with 192 clocks before the 512),
   tt gave 59.1 dB at the move, 59.1 to 66.0 dB for starts up to 95 clocks and 66.1 to 67.4 dB from 96 to 192.
   ss_cold gave 58.5 to 59.9 dB and 58.4 to 63.4 dB over the same starts. The bench's own 128-clock runs rose from
   52.7 dB at the move to 60.0 dB at ss_hot, 59.7 to 60.7 dB at ff_hot and 59.2 to 60.6 dB at ff_cold. The rise does
   not follow the move. With the move 0.5 us later the tt reading fell from 63.2 dB at the move to 60.5 dB and rose
   to 63.7 dB, and with the move 1 us later the ss_hot reading stayed within 57.0 to 58.9 dB. Over 40 moves of the
   ideal loop (a study run outside the tests) the reading 128 clocks after the move differs from the one at the move
   by 0.0 dB on average, with a standard deviation of 2.5 dB. A 512-clock reading of the transistor loop therefore
   spreads by up to 8 dB with its start, and no settling of the move is separable from that spread. The bench reads
   from 128 clocks after the move, 32 clocks beyond the start from which the tt reading stayed above 66 dB, which
   also keeps clear of the lowest reading seen (52.7 dB at ss_hot at the move).

   A copy of the bench with the move at 5.5 us stopped at tt at 15.09 us on a too small timestep at vdda (chgtol
   1e-15), the failure of the entry on the timestep in the whole macro (Simulation), and with the sources on vcm
   after the vcm filter and the static tune gate the bench's own ff_cold deck stopped at 15.4 us. A copy of the
   first deck with chgtol 5e-16 ran past its stop on 1.15 times the time points, so the bench runs at 5e-16. A
   stop fails the wakeup and function rows.

   The runs below are ``signoff sim`` of the wakeup bench at each corner's code on commit 784bfa8 (schematic), with
   the static tune gate, the vcm filter and chgtol 5e-16. dout first moves 15 clocks after the last release at
   every corner but ss_hot, where it moves at 14, so the loop started from the count after the toggle. A count
   left running from the first release would have started it about 0.28 us earlier, and the bench refuses a first
   edge of dout less than 11 clocks after the last release. Timed from the last release, the wake-up reads 1.21 to
   1.27 us, against 1.241 us at tt and 1.259 us at ss_cold for a single release with the vcm filter (``signoff
   sim``), because the bias ran for about 100 ns before the toggle.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Code
        - Wake-up from the first release (us)
        - From the last release (us)
        - SNDR (dB)
        - Seconds per us here
      * - tt
        - 99
        - 1.487
        - 1.206
        - 59.49
        - 22.5
      * - ss_cold
        - 19
        - 1.544
        - 1.262
        - 63.02
        - 23.6
      * - ss_hot
        - 8
        - 1.547
        - 1.266
        - 60.37
        - 22.8
      * - ff_cold
        - 217
        - 1.544
        - 1.262
        - 59.40
        - 22.4
      * - ff_hot
        - 201
        - 1.544
        - 1.262
        - 63.58
        - 20.9

   A corner took 9 to 10 minutes here with up to seven other ngspice runs on the machine. CI's stock ngspice ran
   the 4.2 us record of commit c91687a at 109 to 126 s per us at chgtol 1e-15, so the 24.5 us record at 5e-16
   needs about 50 to 60 minutes a corner there. The run's limit is 75 minutes and the bench's 80.

Loss angles
-----------

Each resonator's loss angle is 1/Q at its own f0, and each integrator's share is read from the phase of its
transfer in place: int2's from its output over int1's output, less 90 deg, and int1's as the rest. A positive angle
is loss and a negative one is excess phase. The runs are the resonator bench's AC deck at each corner (schematic,
balanced rest state), once as built and once with each Rz replaced by a short, in a study copy outside the
configuration. Rz adds 0.049 to 0.054 rad to each resonator at every corner and code.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Q, res1 and res2
     - Loss angle with Rz, res1 and res2 (rad)
     - Without Rz, res1 and res2
     - Without Rz, res1 int1 and int2
     - Without Rz, res2 int1 and int2
   * - ss_cold
     - 128
     - 43.1, 41.9
     - +0.0232, +0.0239
     - -0.0284, -0.0273
     - -0.0128, -0.0156
     - -0.0129, -0.0144
   * - ss_cold
     - 19, trimmed
     - 66.6, 64.1
     - +0.0150, +0.0156
     - -0.0378, -0.0365
     - -0.0174, -0.0205
     - -0.0175, -0.0190
   * - ss_hot
     - 128
     - 68.3, 65.3
     - +0.0147, +0.0153
     - -0.0368, -0.0352
     - -0.0162, -0.0206
     - -0.0161, -0.0191
   * - ss_hot
     - 8, trimmed
     - 215.8, 233.1
     - +0.0046, +0.0043
     - -0.0490, -0.0471
     - -0.0220, -0.0270
     - -0.0220, -0.0251
   * - ff_cold
     - 128
     - 58.0, 55.6
     - +0.0172, +0.0180
     - -0.0346, -0.0332
     - -0.0154, -0.0192
     - -0.0154, -0.0178
   * - ff_cold
     - 217, trimmed
     - 46.9, 45.3
     - +0.0213, +0.0221
     - -0.0296, -0.0283
     - -0.0130, -0.0165
     - -0.0130, -0.0153
   * - ff_hot
     - 128
     - 157.9, 150.0
     - +0.0063, +0.0067
     - -0.0456, -0.0435
     - -0.0199, -0.0257
     - -0.0197, -0.0238
   * - ff_hot
     - 202, trimmed
     - 94.3, 87.7
     - +0.0106, +0.0114
     - -0.0400, -0.0381
     - -0.0173, -0.0228
     - -0.0171, -0.0210
   * - tt
     - 128
     - 60.8, 58.3
     - +0.0165, +0.0172
     - -0.0352, -0.0338
     - -0.0156, -0.0195
     - -0.0156, -0.0181
   * - tt
     - 99, trimmed
     - 68.7, 65.6
     - +0.0146, +0.0152
     - -0.0373, -0.0358
     - -0.0166, -0.0207
     - -0.0166, -0.0192

Without Rz the resonators lag 0.027 to 0.049 rad, a spread of 0.022 rad against the 0.008 rad aimed at. At the
trimmed codes the hot corners lag 0.010 to 0.011 rad more than the cold ones, and at each corner the lag follows
f0 from code to code: at mid code f0 lies 21 to 22% below 8 MHz at the slow corners and 15 to 17% above it at the fast ones.


Design targets of the rebuilt op-amp
-------------------------------------

The rows of the specification are judged in CI. The plan set tighter targets for the rebuilt op-amp and
integrator, and the table gives the best figure of this tree against each (schematic, CI run of the tree named in
the README unless stated), what limits it, and the attempts made.

.. list-table::
   :header-rows: 1
   :widths: 18 12 20 25 25

   * - Target
     - Aim
     - Best figure
     - Limited by
     - Attempts
   * - Unity-gain frequency in place at ss_hot, every code
     - at least 500 MHz
     - 257 MHz (res2 int2 at code 255; 324 MHz at tt)
     - The on bank switches' channel capacitance on the virtual ground, and the output devices' drain
       capacitance, against the feed-forward current that the power allows.
     - A shorter feed-forward pair (185 to 200 MHz at mid code), narrower bank switches with a 1.2 mA
       feed-forward tail (334 MHz at mid code), the gm-tracking tail at 0.675 mA a side at tt (257 MHz at code
       255).
   * - Loss-angle spread without Rz, five corners, mid and trimmed code
     - at most 0.008 rad
     - 0.022 rad (loss angles above)
     - The lag of the fixed-current two-stage path, which grows when hot, and the fixed part of the load, which
       makes the lag follow f0 across codes.
     - The gm-tracking feed-forward tail, a faster feed-forward pair (both shifted the spread rather than
       narrowing it), and twice the first-stage current, which cut the lag but stalled the ss_cold transients
       and was withdrawn.
   * - Q at every corner, mid and trimmed code
     - 55 to 250
     - 41.9 to 233 at rest
     - The spread above.
     - As above, with Rz kept at 61.9 Ohm, which centres the spread in the window of the q and no_oscillation
       rows.
   * - Third harmonic at the -6 dBFS state amplitudes
     - at least 76 dB down
     - 58.2 dB at ss_hot, 69.1 dB at tt, 78.9 dB at ff_cold (distortion bench, mid code, where o1 is driven up
       to 46% above its target)
     - The output stage's nonlinearity, held down only by the loop gain at 24 MHz. The bench drives both
       op-amps of a resonator to at least their targets, and at mid code the integrators' gain at the tone puts
       o1 above its target when o2 reaches its own. At ss_hot o1 ran at 0.532 V against 0.365 V at mid code
       (58.2 dB) and at 0.461 V at the corner's code 8 (62.3 dB, a run with the code set by hand). At 2 dB per
       dB of amplitude these are about 65 and 66 dB at o1's target, against about 73 dB at tt, so the slow
       op-amp at ss_hot costs about 8 dB of its own.
     - The rebuilt op-amp (58.3 to 69.1 dB at tt), a narrower feed-forward pair (70.3 dB), twice the
       first-stage current (72.2 dB, withdrawn).
   * - function_tt, tone on bin 257 of 1024 at -6 dBFS
     - at least 64 dB
     - 65.1 dB at the bench's start phase, 59.6 to 66.1 dB over six phases (SNDR budget below)
     - The finite Q of tt, the third harmonic that folds into the band, and the spread of a 1024-sample record.
     - The three op-amp attempts in the rows above.
   * - Power at tt
     - at most 15 mW
     - 14.9 mW (modulator bench)
     - Met.
     - The output devices at 1.27 mA a side and the first stage at 200 uA, within this budget.
   * - In-band thermal noise referred to the input, estimate from .noise
     - at most -74 dBFS
     - -71.1 dBFS at ss_hot, -72.6 dBFS at tt, -74.1 dBFS at ff_cold (noise bench at the corner's code)
     - The resistors' and op-amps' noise at R = 5 kOhm.
     - None yet in this tree; the figure is first read at the corner's own code here.

SNDR budget
-----------

Each step below is a run; the steps between the transistor blocks and the loop are not separated yet. Figures at
-3 dBFS are the peak of the level sweep of ``make loop``.

.. list-table::
   :header-rows: 1

   * - Step
     - Run
     - Figure
   * - Ideal loop with the rounded DAC sizes
     - ``make loop`` (model)
     - 70.4 dB peak SQNR
   * - Finite Q of 233, 65 and 41.9, the span of the five corners at rest
     - ``python3 -m kimbp.loop --quality 233 65 41.9`` (model)
     - 70.7, 66.2 and 63.5 dB peak SQNR
   * - In-band thermal noise referred to the input
     - noise bench at each corner's code, CI (schematic, estimate from .noise)
     - -71.1 to -74.1 dBFS, which alone caps the SNR at -3 dBFS at 68.1 to 71.1 dB
   * - Op-amp third harmonic at the -6 dBFS state amplitudes
     - distortion bench at mid code, CI (schematic)
     - 58.2 to 78.9 dB below the tone (tt 69.1 dB)
   * - The whole macro at tt, -6 dBFS on bin 257 of 1024, device noise absent
     - modulator bench, ``signoff sim`` outside CI, one run for each start phase of the tone, 0 degrees being
       the bench's own (schematic)
     - 65.1, 65.3, 66.1, 66.0, 59.6 and 60.9 dB at 0, 60, 120, 180, 240 and 300 degrees, 14.9 mW in each; the
       CI run of commit c91687a read the same 65.12 dB at 0 degrees
   * - The whole macro at tt, -6 dBFS on bin 129 of 512, whose third harmonic falls outside the band
     - the modulator bench's deck with 540 clocks, ``signoff sim`` outside CI, on the same circuit (schematic)
     - 60.1 dB on 512 samples, 14.9 mW
   * - DAC timing and inter-symbol interference, quantizer offset and hysteresis
     - not run as separate steps
     - open

The third harmonic of a tone one bin off fs/4 folds into the band, so the transistor record at tt carries the
distortion step together with the finite Q of tt (65.6 at the trimmed code). Over the six start phases the record
reads 59.6 to 66.1 dB, with a median of 65.2 dB. In the two low records the in-band bins rise by 5 to 10 dB across
the band, not at bin 253, where the third harmonic folds in, so the spread is that of a 1024-sample record of this
loop rather than of its distortion.

Crossed corners, bias and mismatch
----------------------------------

The loop-filter benches, the op-amp's stability bench and the start-up deck ran outside CI at four crossings of the
specification's ranges, which ``benches/crossed_corners.toml`` adds to the locked corners (``make crossed``). The
resonator and ring-down benches also ran at tt with the bench's reference current 10% off its 20 uA and on the
mismatch samples at ss_cold and ff_hot (``make robustness`` through ``benches/robustness.toml``). Every figure is
from ``signoff sim`` on the schematic, with both switches of every DAC at 0.7 vdd. Q is the lowest of the two
resonators at mid code and at the corner's own code, and the decay ratio the highest. Code and tuning are the trim
bench's, Q the resonator bench's, the decay ratio the ring-down bench's and the wake-up time the wakeup bench's. The
stability bench gives the lowest phase margin, the lowest differential unity-gain frequency and the range of DC
gain over the four op-amps at codes 0, 128, 255 and the corner's own. Start-up is the start-up deck's lower voltage
across the gm-tracking bias's degeneration resistor, after power-up and after pd release.

.. list-table:: Crossings
   :header-rows: 1

   * - Crossing
     - Code
     - Tuning
     - Q, lowest
     - Decay ratio
     - Phase margin, dm and cm
     - fu, lowest
     - DC gain
     - Start-up
     - Wake-up
   * - ss, -20 C, 1.32 V, passives wcs
     - 20
     - 0.14%
     - 35.3, res2 at mid code (missed), 44.3 at code 20
     - 0.189
     - 75.5 and 86.3 deg
     - 322 MHz
     - 56.6 to 63.4 dB
     - 60.9 mV
     - 1.18 us
   * - ff, 85 C, 1.08 V, passives bcs
     - 200
     - 0.19%
     - -3983, res2 at mid code (missed), 188 at code 200
     - 1.13, res1 at mid code (missed), 0.684 at code 200
     - 92.4 and 71.9 deg
     - 321 MHz
     - 49.8 to 56.6 dB
     - 82.8 mV
     - 1.19 us
   * - ff, 27 C, 1.2 V, passives wcs
     - 14
     - 0.21%
     - 37.8, res2 at mid code (missed), 50.5 at code 14
     - 0.235
     - 81.2 and 92.2 deg
     - 331 MHz
     - 54.1 to 60.1 dB
     - 74.0 mV
     - 1.24 us
   * - ss, 27 C, 1.2 V, passives bcs
     - 211
     - 0.15%
     - 104, res2 at code 211
     - 0.724
     - 87.7 and 79.0 deg
     - 316 MHz
     - 53.1 to 60.9 dB
     - 66.9 mV
     - 1.23 us

.. list-table:: Reference current and mismatch
   :header-rows: 1

   * - Case
     - Code
     - Q, lowest
     - Decay ratio, highest
   * - tt, 20 uA
     - 99
     - 58.3, res2 at mid code
     - 0.332, res1 at code 99
   * - tt, 18 uA
     - 99
     - 69.5, res2 at mid code
     - 0.414, res1 at code 99
   * - tt, 22 uA
     - 100
     - 51.3, res2 at mid code
     - 0.275, res1 at code 100
   * - ss_cold, 30 samples
     - 15 to 19
     - 39.3, sample 15, res2 at mid code (missed), 4 samples below 40
     - not run
   * - ff_hot, 30 samples (resonator), 17 samples (ring-down, stopped in sample 18 after 58 minutes on two cores)
     - 200 to 202
     - 76.9, sample 15, res2 at code 200
     - 0.650, sample 16, res1 at mid code

Every crossing trims within 0.21%, every op-amp keeps at least 71.9 deg of margin in either mode, and the
gm-tracking bias starts at each crossing. What fails is the resonators at mid code. With wcs passives mid code sits
near 6.3 MHz, where Q reads 35.3 with ss transistors at -20 C and 1.32 V and 37.8 with ff transistors at 27 C,
against 41.9 at the locked ss_cold corner, while at the corner's own code the same resonators read 44.3 and 50.5.
With ff transistors at 85 C, 1.08 V and bcs passives mid code sits near 9.1 MHz, where res1 grows after the kick
(decay ratio 1.13), res2 decays too slowly (0.975) and the AC fit gives res2 a negative Q. At that crossing's own
code both decay (0.684). In the earlier design, with both switches of every DAC off, Q at the first crossing read
32.2, res2 at the second grew by 1.004, and the trim search stopped at the fourth, which now trims to code 211. The
reference current moves Q at tt from 69.5 at 18 uA to 51.3 at 22 uA, and the decay ratio from 0.414 to 0.275, so a
low iref leaves the resonators less damped. The mismatch samples at ss_cold spread the lowest Q from 39.3 to 44.7
about the nominal 41.9, and 4 of the 30 samples miss 40 at mid code. At ff_hot the samples stay at least 76.9 in Q
and at most 0.650 in decay ratio against a nominal 0.566, so mismatch brings no sample there near oscillation. The
macro wakes within 1.18 to 1.24 us at every crossing. The table's Q and decay ratio are at rest. Around the
running trajectory at each crossing's own code (the replay of the loop's own decisions, run later with ``signoff
sim``), Q reads 46.6 to 47.0 at ss, -20 C, 1.32 V, 238 to 285 at ff, 85 C, 1.08 V, 53.3 to 54.0 with ff transistors
and wcs passives and 109 to 118 with ss transistors and bcs passives, and the decay ratio 0.213, 0.804, 0.262 and
0.557, each within its row.

Simulation
----------

No operating point for the loop filter
   Newton, gmin stepping and source stepping all fail on the loop filter at every corner from ngspice's own
   starting values, and ngspice's own transient fallback runs 10 us, which took 2 minutes a run. A 2.4 us transient
   with both switches of every DAC off, so that the resonators rest at zero, took 10 s, and every AC analysis
   repeated it. Fix: a bench's first loop-filter run takes that transient once, at reltol 1e-3, and writes its node
   voltages as nodesets. Every later run starts Newton from them, which converges in about eight iterations at any
   code (tt, codes 0, 15, 99 and 240 from the solution at code 100, with f0 and Q equal to the transient's to five
   digits), so a trim run takes 2 s. Where Newton fails, the run is repeated with the transient alone, because the
   transient that ngspice starts after a failed Newton begins from its last iterate and stopped on a too small
   timestep. The ring runs with alternating decisions start with both switches on, away from the rest state, and
   take the transient alone.

AC figures taken on the power-up ring
   The transient operating point was 0.6 us long, and the resonators still rang from the power-up at its end, so
   each AC analysis linearised them at a point of that ring. At tt, code 89, with both switches of every DAC on,
   f0 read 0.01% and Q 1.8% below the values on which 2.4 us and 4.8 us agree within 1e-5, and the shorter the
   transient the lower (0.15 us: Q of res1 69.6 against 77.7). Fix: 2.4 us. It costs about 1 s a run, because most
   of the Newton iterations go into the first 0.3 us of the power-up. Newton from the nodesets now takes each run
   to the DC point itself.

Ring-down of res2 read as growth
   The first ring-down bench kicked only the modulator input and read res2's output. res1, ringing at res2's
   resonance, drove res2, whose envelope then grew for several microseconds, so the ratio read 3.6. Fix: res2 is
   kicked on its own, through 12 kOhm into its virtual grounds, in a second run.

Whole macro at 175 s per simulated microsecond
   The first cut's whole-macro transient needed about 100 minutes for the 1100-clock modulator record, so the
   function_tt and power rows could not run in CI. Cause: each evaluation of the kit's PSP model costs about 10.5
   us, and 90% of the run goes into them (98.5 s of 109 s in matrix load on 1 us at tt). Fix, in part: the
   sequencer was cut from 8 flip-flops and 380 transistors to 7 and 306 (bias_en stays a registered stage after the
   two-flop synchroniser, the settling count is a three-bit shift register that stops once the loop runs, int_reset
   is an inverter on loop_en and ready one on int_reset), and the macro benches run with KLU and trtol 15. Against
   a run with 0.25 ns steps at reltol 1e-4 over the first 36 decisions at tt, KLU with trtol 10 or 15 gave the same
   decisions on 4370 and 3983 time points against 4834 for the first cut's settings, with res1's output 1.5% and
   res2's 7.6% rms from the reference (1.6% and 8.3% for the first cut's settings); trtol 20 and trap flipped a
   decision at 1.19 us and 1.5 ns steps one at 1.63 us. The rate is now 106 to 116 s per microsecond. The cut
   sequencer saved only 2% of the time on the same window (239 s against 244 s), less than its share of the
   transistors.

Timestep too small in the whole macro
   The whole-macro transient stopped at a clock edge with ngspice's "timestep too small", reported at vdda or at
   whichever node is first in the numbering. With KLU and trtol 15 the wakeup runs stopped at tt (1.06 us), ss_hot
   (15.9 us), ff_cold (9.13 us) and ff_hot (3.28 us), and the tt modulator record at 10.78 us. Seven kit flip-flops
   clocked through a kit clock gate from a source with 1 ns edges stop the same way at 0.157 us. Cause: a test copy
   of the kit's PSP model that prints every evaluation with a terminal beyond 3 V showed the ff_hot stop at 3.28182
   us. In one Newton iteration at that clock edge the nodes of the quantizer's SR latch and first retiming flip-flop
   went to several hundred volts (up to 700 V) while vdda stayed at 1.37 V. The model, which has no voltage
   limiting, overflowed at that bias, and the next solution was NaN. Every retry at a shorter step starts from it,
   because ngspice hands an OSDI model the last iterate and not a prediction from the accepted time points, so the
   step shrinks to 1e-21 s. Smaller excursions (up to 49 V at the edge 31 ns earlier) recovered. The regenerative
   latch nodes carry a few femtocoulombs, below the default charge tolerance of 1e-14 C, so the step control did not
   shorten the step through their regeneration. A copy of the model compiled here stopped at the same instant as the
   kit's binary. gmin, itl4, reltol 1e-4, abstol, maxord 1, trap and pivrel did not cure it. Fix: the macro benches
   run with chgtol 3e-15. Over the 34 decisions to 2 us of the tt wakeup deck it gives the same decisions as a run
   with 0.25 ns steps at reltol 1e-4 and chgtol 1e-15, with the four resonator outputs 1.4%, 1.3%, 5.0% and 5.6% rms
   from it, on 101 time points per clock. chgtol 1e-15 gives the same accuracy on 132 points. A copy without chgtol,
   whose quantizer logic ran from vddd and which passed this window, took 75 points and read 1.4%, 1.3%, 4.6% and
   5.2%. With chgtol 3e-15 the wakeup decks that stopped ran through at tt (2 us), ff_hot (4 us) and ff_cold (10
   us). A 2 ns maximum step in place of 1 ns saves 10% of the points but moves the resonator outputs 7% to 20% from
   the reference, so the step stays at 1 ns.

   Maximum steps of 2, 4 and 8 ns stopped the tt modulator deck at clock edges at 1.38, 1.28 and 0.97 us. The SR
   latch's two stack midpoints carried only the junctions of two small PMOS. With an estimated wire load of 1 fF
   on each (the metal-1 jumper between the stacked devices), the tt deck ran to 1.6 us without chgtol, on 71 points
   per clock, with the same 35 decisions as a 0.25 ns-step reference of the same circuit and the resonator outputs
   1.3%, 1.2%, 4.2% and 5.5% rms from it. The wakeup decks without chgtol still stopped at ss_cold (1.88 us) and
   ff_cold (2.91 us), and with chgtol 6e-15 at 1.91 us. The loads stay in the SR latch, and so does chgtol 3e-15.
   With both, the tt window gives the same 35 decisions as the reference on 93 points per clock, in the same 250 s
   as without the loads.

   After the op-amp rebuild, with DAC3 and DAC4 each ending in a half-width cell, the ss_hot wakeup deck of the
   CI run stopped on a too small timestep at 1.377 us (chgtol 3e-15), and a copy of it did the same. Copies
   with the half units as a fractional m, with 1 fF wire loads on the DACs' internal nodes, with the gm-tracking
   cell's earlier start-up devices, or with chgtol 1e-15 each ran past that instant. The wakeup bench therefore
   runs at chgtol 1e-15, at 132 time points a clock against 101 (the study above). There it reads 1.247, 1.197,
   1.191 and 1.225 us at tt, ss_cold, ss_hot and ff_hot (``signoff sim`` of the wakeup bench at chgtol 1e-15,
   schematic); ff_cold was not rerun. The modulator bench keeps 3e-15, on which its CI record ran 112 minutes
   without a stop but did not finish while study runs shared the machine.

Wakeup record shortened
   The wakeup bench ran 18.5 us and took its settled envelope over the last 8 us, which cost about 40 minutes a
   corner at chgtol 3e-15. On the ss_hot run of 16.5 us the wake-up read 1.2625 us with the settled value over the
   last 8 us and the same 1.2625 us when the record was cut at 10.5 us with the settled value over its last 5 us
   (settled envelope 0.1031 and 0.1032 V). The five 10.5 us records of the CI run of commit 3fd072a, cut at 6.5 us
   with the settled value over the last 2.5 us, read within 0.01 us of their full length at every corner (ss_cold
   1.3218 us both ways, ff_hot 1.2999 against 1.3062 us). The bench then stopped at 6.5 us with a 2.5 us settled
   span. The five 6.5 us records of the CI run of commit 07c9267, started 0.3 us later and cut 4 us after release
   with the settled value over the last 1.5 us, read within 0.03 us of their full length (ff_cold 1.272 against
   1.300 us), and from 1.5 us after release their envelopes stayed within 5.5% of the settled value. A 1 us span
   was too short: the ff_hot wakeup run without chgtol wandered 8% about its settled value and ended outside the
   band. The bench then released pd at 0.2 us and stopped at 4.2 us with a 1.5 us settled span. The wake-up
   record now ends 4 us after the last release of pd, and the transient goes on for the function record (Whole
   macro).

CI past its time limit
   The CI run of commit 07c9267 took 117 minutes and 393 CPU-minutes on 8 cores here, and the project's own CI did
   not finish inside its 120 minutes. Cause: each of the 61 trim searches (five corners of seven benches and the 30
   psrr samples) repeated a 10 s transient operating point in every AC run, each psrr run held the DACs at both
   decisions with two more 2 us transients each (about 4 minutes a sample), and the five wakeup runs were 6.5 us
   long. Fix: the loop-filter runs start Newton from nodesets (a trim run takes 2 s, a psrr sample about 40 s), the
   psrr bench measures at rest (see the supply rejection entry), the wakeup runs are 4.2 us long and the modulator
   record 1050 clocks in place of 1100. CI of commit ebebe88 took 103 minutes and 216 CPU-minutes on 8 cores, with
   study runs sharing the machine. The modulator record, 92 minutes from 11 minutes in, is now nearly all of it.

Repeated time points in the replay's records
   At ss, -20 C, 1.32 V the resonator and ringdown benches stopped with "record is not finite or its time does not
   rise" (``signoff sim`` of the crossings). Cause: ngspice wrote one time point twice in the unkicked replay's
   record, at a breakpoint of the recorded drive near 1.03 us, and the difference of two records refuses time that
   does not rise. Fix: the replay drops the earlier row of each repeated time point and still refuses time that
   falls or a value that is not finite. Both benches then ran at that crossing.

Ring-down bench past its time limit
   A clean-clone CI run of commit b9b79c6 was stopped after the ringdown bench at ff_hot and ff_cold ran into its
   20-minute limit. Cause: its replay around the running trajectory, a closed run and three replays of 4.4 us each,
   had been timed in study runs that used a faster build of ngspice 45 than CI's stock one. Both builds give the
   same figures (the tt modulator record read 65.12 dB with either), but the stock one took about five times as
   long on these runs. Fix: the bench's limit is 40 minutes. In the CI run of commit c91687a it took 17 to 18
   minutes a corner, and CI 46 minutes in all.
