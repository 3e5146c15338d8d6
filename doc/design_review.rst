Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who were given only the specification and the
plan, and a second time later against the same two documents. Each row below is a fault that a worked case showed.
The last column names the run that now covers it. A row whose part is not built yet says so, and the part's
rule stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 26 8 30 31

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - With Rin equal to R, int1 and int3 swing 2 to 2.7 times full scale at -3 dBFS and clip.
     - serious
     - Rin and the resistor between the resonators are set by the loop synthesis so that every integrator's
       99.9th-percentile peak at -3 dBFS stays below 0.46 V differential (Rin 12.3 kOhm, Rm 3.9 kOhm).
     - ``make loop`` prints each integrator's peak, and a unit test holds it under 0.5 V; the modulator bench
       prints the transistor outputs' peaks at tt, but has not completed a run yet.
   * - DR2
     - A Q floor of 40 to 46 costs 5.5 to 7 dB of SQNR and leaves the worst corner near 60 dB.
     - serious
     - Loaded op-amp gain of 49 to 56 dB and Q of 65 to 250 as design targets, ideal SQNR of at least 70 dB with
       both zeros at fs/4, thermal floor of at most -74 dBFS.
     - Loop synthesis (70.4 dB ideal peak SQNR with the rounded DAC sizes); resonator bench q_min at every corner;
       the noise bench (estimate from .noise) at every corner, row noise_floor.
   * - DR3
     - At ss_hot the bank's floor of 0.81 Cnom leaves f0 0.9 to 1.4% low at code 0.
     - serious
     - Bank from 0.77 to 1.25 Cnom with the op-amps' pull in the tuning budget.
     - Trim bench at every corner, which prints the chosen code.
   * - DR4
     - A 250 ns envelope window swings 23 to 50% with the shaped quantization noise of resonator 1.
     - serious
     - Centred 2 us window, wake-up as the last exit from the 10% band, settled value over the last 5 us of a
       10.5 us record.
     - Unit tests of the envelope code on a known step and an unsettled record; wakeup bench at every corner.
   * - DR5
     - With the iref diode opened in power-down, the forced 20 uA leaves through vdda and idd reads negative.
     - serious
     - pdnet shorts iref to vss through an NMOS and clamps the mirror gates.
     - Powerdown bench at ff_hot, which prints iref's current and voltage.
   * - DR6
     - A 2300-clock modulator run takes about 54 minutes.
     - serious
     - The record is 1100 clocks (1024 samples) at tt, run by the modulator bench of the configuration at about
       61 minutes (R2).
     - The modulator bench; the measured rate is in the README.
   * - DR7
     - A minimum-length switch at vcm gets 0.54 V of drive at ss_cold against a threshold of 0.63 V.
     - serious
     - Long-channel reset and bank switches sized at ss_cold.
     - Resonator and trim benches at ss_cold; the reset-hold figure is not yet a bench of its own.
   * - DR8
     - A 512-clock SNDR reads 8 to 35 dB low with a plain window and moves with the tone's phase at fs/4.
     - moderate
     - Replaced by the estimator of R1: a coherent tone off fs/4, fitted on a Hann-windowed record.
     - Unit tests of the estimator on white noise of known level, on a halved tone and over three phases, and on
       the ideal loop's bitstream (R1); the model's use of it is not built yet.
   * - DR9
     - A resonator clipping in oscillation gives a decay ratio of 1.0.
     - moderate
     - Kick to a tenth of the swing, 1 us windows 3 us apart, and an error where the first amplitude exceeds
       0.1 V per side.
     - Unit tests on a decaying, a growing and a clipped sine; ringdown bench.
   * - DR10
     - With a fixed reference current fu moves 26% over the corners, so a lead sized at tt over-compensates.
     - moderate
     - Rz sized at the middle of the fu spread, long enough that its head resistance is a small share.
     - Resonator bench at ff_cold and ss_hot.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 26 8 30 31

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR11
     - Q and the decay ratio judged at mid code can pass while the resonator oscillates at the corner's trimmed
       code, where f0 and so the op-amps' lag differ.
     - serious
     - The resonator and ringdown benches search the corner's code and print the worse of mid and trimmed code.
       The model is to take Q at the trimmed code.
     - Resonator and ringdown benches at every corner; the model's part is not built yet.
   * - DR12
     - A linear, unlimited model cannot see op-amp compression or clipping, so the SNDR row can pass 7 dB above
       the transistors.
     - serious
     - The model's integrators are to carry each op-amp's large-signal curve and output limit, extracted at
       every corner, over the whole amplitude sweep.
     - Not built yet: the model stands in the pending list with this rule.
   * - DR13
     - Capacitance-only extraction leaves out about 13 Ohm of wire in series with each bank, 0.011 rad over two
       integrators, which takes Q from 67 to 39.
     - serious
     - The drawn resonator's extracted netlist is to carry the resistance of the nets in series with the
       integrating capacitors, and Rz is to be sized with it.
     - Not built yet: the drawn resonator stands in the pending list with this rule.

Review of the changed plan
--------------------------

The plan changed while the first cut was built: new loop values from the synthesis, op-amps of 173 to 263 MHz in
their integrators, a longer Rz, an 80 uA preamp, a vcm divider that opens at the top, 100 pF and 20 pF of
decoupling, the modulator record as a make target, and AC benches that start from a short transient operating
point with both switches of every DAC on. A reviewer given only the specification, the plan and a list of these
changes worked the cases below by hand and with small models of the ideal loop; no circuit was simulated for the
review. It confirmed the new coefficients (out-of-band NTF gain 1.700, 71.6 dB SQNR at -3 dBFS, integrator peaks
within 0.46 V).

.. list-table::
   :header-rows: 1
   :widths: 5 26 8 30 31

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR14
     - At 180 s per simulated microsecond CI needs 68 to 100 minutes on 8 cores, and each wakeup run takes about
       55 minutes against the plan's 15.
     - serious
     - Find why the whole macro runs 4 to 7 times slower than planned (about 4.5 Newton iterations a time point
       and 3000 time points a microsecond, most at the clock edges), and reuse one operating point for every
       code of a trim search. Partly fixed by R2.
     - The wakeup bench's minutes setting (90); CI's wall time in the README.
   * - DR15
     - Outside CI the power and function_tt rows are never measured there, so no release can be cut.
     - serious
     - The modulator bench is back in the configuration (R2); its transient stops at a clock edge (R6).
     - The modulator bench; both rows stand in the pending list.
   * - DR16
     - The op-amps' pull on f0 at 173 MHz may leave res2 1.4% low at code 0 at ss_hot.
     - serious
     - None needed now: the trim bench reached 0.19% at ss_hot with code 5. The code is near the bottom of
       the range, so the bank floor is to be lowered when the op-amp changes.
     - Trim bench at every corner.
   * - DR17
     - With both switches of every DAC on, the virtual grounds of each integrator are joined through the switch
       channels, which never happens in operation; f0 may read 0.6 to 3.3% low and the trimmed resonators then
       run high, worth about 2 dB of SNDR at ff_cold.
     - serious
     - Fixed by R7: the AC benches hold both switches off. At tt res1 read 8.01 MHz with both on and 8.17 MHz in
       operation at code 89, and the code moved from 89 to 100.
     - Trim bench at every corner, with the ring check; modulator bench at tt.
   * - DR18
     - Measured Q at the trimmed code spans 43.5 to 150, a loss-angle spread of 0.016 rad against a window of
       0.011 rad for Q of 65 to 250, so no Rz meets the plan's Q target.
     - moderate
     - Narrow the op-amp's excess-phase spread over the corners or raise its unity-gain frequency. Not fixed.
     - Resonator bench at every corner; q stands in the pending list at ss_cold.
   * - DR19
     - A 2 us transient operating point with a DAC held at one decision still rings by up to 88 mV at int1, so the
       supply rejection depends on the phase of that ring.
     - moderate
     - The held state is no longer measured (R3). Newton from the nodesets of an 8 us transient reached its DC
       point at tt and read 26.2 dB against 27.6 dB from the ringing 2 us transient; from the nodesets of a 2.4 us
       transient it failed.
     - The design notes' supply rejection entry.
   * - DR20
     - ngspice's rshunt of 1 GOhm would add 0.3 to 1.1 uA to the power-down current.
     - moderate
     - No bench uses rshunt now.
     - Power-down bench.
   * - DR21
     - The preamp's tail has 6 to 11 mV of headroom against 50 mV, which the summing node's common-mode errors can
       use up.
     - moderate
     - Restore the headroom. Not done yet.
     - Not covered.
   * - DR22
     - The ideal loop peaks at -1.5 to -1 dBFS, where int1 and int3 exceed 0.5 V, so an unclipped model reads its
       peak SNDR 0.3 to 1 dB high.
     - moderate
     - The model is to clip each state at the swing measured at its corner.
     - Not built yet: the model stands in the pending list.

Review of the first cut
-----------------------

The landed first cut was reviewed against the specification and the plan by reading its netlists, benches,
measurement code and pending list and by short runs at one corner each. The table gives each finding in the
project's terms, with what is fixed and what is open in this tree.

.. list-table::
   :header-rows: 1
   :widths: 5 26 8 30 31

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The short-record estimator read the ideal loop's own bitstream 15 to 35 dB below its long-record figure,
       and 36 to 51 dB with the tone at exactly fs/4, so the function figures said nothing about the circuit.
     - serious
     - Fixed. ``sndr_short_record`` uses a periodic Hann window read in one-bin slices inside the band, fits the
       tone on the windowed record, and takes only a coherent tone off fs/4. ``sndr_fft`` scales the noise for
       the band bins that the tone takes. The modulator bench uses bin 257 of 1024. The wakeup bench moves its
       tone to bin 129 of 512 after the wake-up record and reads 512 clocks from 128 clocks after the move.
     - ``tests/test_estimator.py``: 24 records of the ideal loop at each length, median within 3 dB of the long
       record and worst at least 3 dB above the row's limit (1024 clocks: median 69.3 against 70.6 dB, worst
       64.8 dB; 512 clocks: 65.3 against 67.7 dB, worst 61.6 dB), and the wakeup record's shape on the ideal
       loop, with the move, 128 clocks of settling and 512 clocks (65.2 against 67.7 dB, worst 59.6 dB).
   * - R2
     - The whole macro ran at 175 s per simulated microsecond, so the function_tt record could not run in CI.
     - serious
     - Partly fixed. KLU with trtol 15, chosen against a 0.25 ns-step reference, and a sequencer of 7 flip-flops
       and 306 transistors in place of 8 and 380 gave 106 to 116 s per microsecond. The chgtol of R6 raises it to
       about 150 s; steps longer than 1 ns left the resonator outputs 5% to 18% from the reference. The modulator
       bench is in ``signoff/kimbp.toml``, and function_tt and power are met there. The loop-filter benches start
       Newton from nodesets that each bench takes once from a transient, so a trim run takes 2 s in place of 12 s.
       The psrr bench measures at rest (R3), the wakeup record is 4.2 us and the modulator record 1050 clocks. CI of
       commit 07c9267 took 117 minutes and 393 CPU-minutes here and did not finish inside the project CI's 120
       minutes. The 100 s target, CI's 75 minutes and the CPU budget of 200 minutes are open.
     - The study runs named in the design notes; the README's measured rate; the bench wall times and CPU time
       that ``.ci/run`` prints.
   * - R3
     - The supply-rejection bench holds a DAC at one decision, which saturates res2 and detunes res1.
     - serious
     - Partly fixed. The bench measures at rest, as the trim bench does, where the ripple reaches the differential
       output only through mismatch. The nominal circuit is symmetric there, so the psrr row reads only numerical
       residue at every corner, and the 30 samples read 37.1 to 60.5 dB. The DAC tails' ripple, which the
       decisions steer in the running loop, is absent at rest. A study run of the running loop at tt with 30 mV on
       vdda showed no spur above the band's noise, which bounds its rejection above about 43 dB, where the held
       state read 26 dB. That check as a bench, on the mismatch samples, and separate instances for every matched
       device are open.
     - psrr bench at every corner and 30 samples; the study run in the design notes; ``psrr_state`` in
       ``signoff/pending``.
   * - R4
     - The Rz window between Q of 40 at ss_cold and decay at ff_hot is about 4 Ohm, because the op-amps' unity-gain
       frequency in place moves with temperature and process.
     - serious
     - Open.
     - resonator and ringdown benches.
   * - R5
     - Power-down current of 5.5 uA at ff_hot against 5 uA.
     - serious
     - Fixed by R12 and R13: 3.48 uA at ff_hot and its code.
     - powerdown bench at ff_hot.
   * - R6
     - Whole-macro transients stop at a clock edge on a too small timestep.
     - serious
     - Fixed. At the failing edge one Newton iteration threw the quantizer's latch and flip-flop nodes to
       hundreds of volts, where the kit's PSP model, which has no limiting, overflowed, and ngspice retried from
       the NaN solution. The macro benches run with chgtol 3e-15, so the step control follows those nodes' charges
       (design notes). The SR latch's stack midpoints carry an estimated wire load of 1 fF each; without chgtol
       they carried a tt window through but not the ss_cold and ff_cold wakeup runs.
     - wakeup bench at every corner and the modulator bench, in CI.
   * - R7
     - Measurements that pass on nothing: settling time on an envelope that never left the band, a decay ratio
       without a floor on the kick, and tuning and Q with both switches of every DAC on.
     - moderate
     - Partly fixed. ``settling_time`` fails on an envelope that never left the band, and ``decay_ratio`` on a
       first amplitude below 5 mV per side as well as above 0.1 V. The trim, resonator, ring-down and stability
       benches hold both switches of every DAC off, where each DAC's outputs see only its cascodes, as the idle
       output does in operation. There f0 agrees with each resonator's ring with alternating decisions within 0.04%
       (res1) and 0.1% (res2) at every corner's code, where both switches on read 1 to 2% low. The rings pump the
       resonators at twice f0 and show res2 growing, so Q in the running loop is open (design notes).
     - ``tests/test_measure.py``; the trim bench's ring figures at every corner; the modulator bench.
   * - R8
     - Build and plumbing: PDK_ROOT not exported by the Makefile, ``.ci/run`` checking neither vvp nor the kit,
       the probe cell inheriting the wakeup bench, resonator lengths typed twice, modulator attempts unrecorded.
     - moderate
     - Partly fixed: the Makefile exports PDK_ROOT, ``.ci/run`` checks vvp and the kit and prints each bench
       run's wall time, and the modulator runs in the configuration. The probe cell's bench and the resonator
       lengths are open.
     - a CI run on a clean clone.

Review of the corners work
--------------------------

The tree after the corners work was reviewed against the specification and the plan by reading its cells, SPICE
levels, benches, measurement code, pending list and design notes, and by short runs at one corner each, scratch
decks with Rz shorted, a replay of the ideal loop's decisions into the loop filter, and whole-macro windows for the
simulator's cost. The table gives each finding in the project's terms, with what this tree fixes and what is open.

.. list-table::
   :header-rows: 1
   :widths: 5 26 8 30 31

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R9
     - Q was 36.8 at ss_cold (res2, mid code). Without Rz the loss angle ran from -0.026 to -0.047 rad over the
       corners, and Rz (0.0009 rad per ohm per resonator) only re-centres that spread, which left an Rz window of
       53.6 to 59.3 Ohm against the 61.9 Ohm in the tree.
     - serious
     - Partly fixed. The feed-forward pair takes its tail from a gm-tracking cell on rppd (``gmbias``), the pair is
       shorter, the bank switches are narrower, and the benches rest in a state whose common mode matches
       operation (R10). Q now lies between 41.9 and 233 at the five corners with Rz unchanged. The spread of the
       loss angle without Rz is still 0.022 rad, against the 0.008 rad aimed at, because the op-amp's lag at 8 MHz
       comes mostly from its fixed-current two-stage path (design notes, loss angles).
     - resonator and ringdown benches at every corner; the gm-tracking cell's start-up row ``gm_startup``; the
       loss-angle table in the design notes; the crossings.
   * - R10
     - With d = db = 0 every DAC's PMOS halves push their whole current into the virtual grounds, which lifts them
       29 to 75 mV above vcm at ss_cold, where the running loop holds 6 to 12 mV. A replay of the ideal loop's
       decisions showed res2 ringing at 7.73 MHz with Q of 24 to 31 at tt, against 7.995 MHz and Q of 53 at rest.
     - serious
     - Partly fixed. The loop-filter benches hold d and db at 0.7 vdd, where both switches of every DAC carry half
       of its current in saturation. The virtual grounds then sit within 9 mV of vcm at ss_cold and tt, and within
       4 mV of each other at ff_hot. The resonator and ringdown benches judge Q and the decay ratio on the worse
       of rest and a replay of the loop's own decisions, recorded from the loop filter closed through the
       quantizer. Around that trajectory Q reads 1 to 11% above rest at four corners and 17 to 38% above at
       ss_hot (CI run of commit fb8c21d). The swing bench gives f0 and Q against state amplitude.
     - the resonator, ringdown, trim, psrr and stability benches; ``make swing``.
   * - R11
     - function_tt read 59.6 dB where the ideal loop reads 69.3 dB on the same record, because the third harmonic
       of a tone one bin off fs/4 folds into the band at about -61 dBc.
     - serious
     - Partly fixed. The distortion bench reads each op-amp's third harmonic at its -6 dBFS state amplitude, and
       its row ``distortion_hd3`` asks for 76 dB. The faster op-amp raised the worst figure at tt from 58.3 to 69.1
       dB, and function_tt from 59.6 to 65.1 dB (59.6 to 66.1 dB over six start phases of the tone). The SNDR
       budget in the design notes runs from the ideal loop to the transistors; its steps for DAC timing and the
       quantizer are not separated yet.
     - distortion bench at every corner; the modulator bench.
   * - R12
     - Power-down current of 5.54 uA at ff_hot, 0.80 uA of each op-amp's 1.08 uA through the first-stage clamps.
     - serious
     - Fixed. A pdb-gated footer under the first-stage tail cuts the analog supply's share to 2.75 uA, and with the
       tune bits gated (R13) the total at ff_hot and its code, 201, is 3.49 uA (CI run of commit fb8c21d), of which
       the op-amps draw 1.82 uA and the sequencer 0.66 uA (design notes, power-down current by block).
     - powerdown bench at ff_hot.
   * - R13
     - In power-down the tune pins carry current that idd_ua left out, because the bank switches hold their gates
       at vdda over a loop filter at vss.
     - serious
     - Fixed. A static gate per bit (``tune_gate``) pulls every bank switch gate to vss in power-down, and
       the tune pins see only two small gates. The powerdown bench runs at the corner's trimmed code and prints
       ``idd_vdda_ua``, ``idd_vddd_ua`` and ``idd_tune_ua`` beside their sum, ``idd_ua``.
     - powerdown bench at ff_hot.
   * - R14
     - The nominal psrr row reads numerical residue, and 3 of the 30 samples read below 40 dB.
     - serious
     - Partly fixed. Ripple on vcm was the main path at tt, and a longer divider with 10 pF filters it. With the
       bank switches' gates on the filtered gate rail as well, the 30 samples at tt pass (README). The DACs' PMOS
       half-sources already take their gate from a diode to vdda, and tying it to vdda in study copies changed
       nothing. The nominal row still reads numerical residue. At ff_hot 8 of the 30 samples read below 40 dB,
       where the op-amps' own path is as large as vcm's. The running loop, checked by ``make psrr-running``
       outside CI, has a path that the rest state does not show (design notes).
     - psrr bench at every corner and 30 samples; ``make psrr-running``.
   * - R15
     - Q moves with the bias, yet the reference current is an ideal 20 uA everywhere and no bench runs Q or decay
       on mismatch samples.
     - moderate
     - ``make robustness`` runs the resonator and ringdown benches at iref of 18 and 22 uA and on mismatch samples
       at ss_cold and ff_hot, outside CI; the results are in the design notes.
     - ``make robustness``.
   * - R16
     - Stability was judged at mid code only, DAC3 and DAC4 were simulated with a fractional m, and the noise
       estimate held one decision with res2 at its rails.
     - moderate
     - Fixed. The stability bench breaks every op-amp at codes 0, 128, the corner's code and 255 and prints its
       unity-gain frequency and loaded DC gain. The half units are a half-width cell (``dac_half``). The noise bench
       runs at the corner's own code in the balanced rest state and integrates the input-referred density itself,
       because ngspice's own integrated total of the kit's transistors changes with the number of points.
     - stability and noise benches at every corner; ``tests/test_stability.py``, ``tests/test_noise.py``,
       ``tests/test_loop.py``.
   * - R17
     - CI took 101 to 119 minutes on 8 cores, and signoff queued the modulator record late.
     - serious
     - Fixed. The locked rows name the longest benches first, so the modulator starts first. With the function
       record in the wakeup transient, CI of commit fb8c21d took 48 minutes and 338 CPU-minutes, the five 24.5 us
       wakeup runs 36 to 41 minutes each beside the modulator. The sequencer keeps its seven flip-flops (design
       notes, sequencer verification and flow).
     - CI wall time and CPU total printed by ``.ci/run``.
   * - R18
     - chgtol 3e-15 costs 1.28 times the iterations, bypass does nothing for OSDI, and a changed model card gave
       1.24 times but changes the kit's models.
     - moderate
     - None. The kit's model cards stay, and chgtol stays where a run needs it.
     - none

Review of the power-down, supply and wake-up changes
----------------------------------------------------

After the tune gating, the vcm filter and the function record in the wakeup transient, a reviewer given the
specification and the plan read the changed cells, levels and benches, with no simulation. The table gives each
finding and what this tree does about it.

.. list-table::
   :header-rows: 1
   :widths: 5 26 8 30 31

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R19
     - The vcm filter raised the rest-state mismatch figure at tt from 39.5 to 47.3 dB, while the running loop's
       band figure at tt read 42.0 dB before and after it. At ff_hot the rest-state samples read 37.2 dB at the
       worst, where the row is not judged.
     - serious
     - Open. The running loop's path from the supply to the decisions is not separated, and the DACs' PMOS
       half-sources are not cascoded. The datasheet states the ff_hot figure.
     - ``psrr_state`` in ``signoff/pending``; ``make psrr-running``.
   * - R20
     - The benches' input sources returned their common-mode current into vcm, which is now a divider of about
       8.5 kOhm, where a driver senses vcm through a high-impedance input.
     - moderate
     - Open. A copy of vcm as the sources' common mode, with or without 10 Ohm of output resistance, failed the
       operating points of the stability, distortion, resonator and ringdown decks at ss_cold and stopped the
       startup deck there, so the benches keep their sources on vcm. The datasheet states vcm's impedance and the
       rules for the driver.
     - none; design notes, bench sources returning current into vcm.
   * - R21
     - With pd asserted again during the wake-up, the bias ran about 100 ns before the last release, so a wake-up
       timed from that release started warm and read 0.07 to 0.10 us shorter than a cold start.
     - moderate
     - Fixed. The wakeup row is timed from the first release, so the toggle's nine clocks count against it; the
       time from the last release is printed beside it.
     - wakeup bench at every corner.
   * - R22
     - vcm's time constant of about 85 ns leaves it a few per cent low when loop_en rises 250 ns after bias_en.
     - moderate
     - Covered, not changed. The wakeup row includes that start at every corner.
     - wakeup bench.
   * - R23
     - At 512 clocks the third harmonic of bin 129 falls outside the band, so the function row cannot see the
       op-amps' distortion, and the estimator's 3 dB is a median over records, with single records up to 8 dB low.
     - moderate
     - Stated. The README and datasheet say that distortion is judged by function_tt at tt and by
       ``distortion_hd3`` (pending), and that the 3 dB is the median of 24 records of the ideal loop. A 1024-clock
       record at ss_hot is not built.
     - ``tests/test_estimator.py``; ``distortion_hd3`` in ``signoff/pending``.
   * - R24
     - The first tune gate, a transmission gate, joined each tune pin to vdda through junctions, so that a pin
       driven while vdda is down would power vdda, and switched bit 7's banks onto the pin at every wake-up.
     - moderate
     - Fixed. A static gate per bit (``tune_gate``) leaves each pin two small gates.
     - powerdown bench; wakeup bench.
   * - R25
     - The tune gate's settling was shown at one corner and its margin to loop_en was misstated.
     - minor
     - Fixed in part. A study deck of the tuning cell driving bit 7's eight banks gives its settling at ss_cold
       against the 250 ns from bias_en to loop_en (design notes). No bench prints it.
     - design notes, tune pins in power-down.
   * - R26
     - The tune gate was written as transistors in a SPICE level, where leaf cells are xschem schematics.
     - moderate
     - Fixed. ``tune_gate`` is an xschem leaf cell among the library cells.
     - ``make all``; the macro benches' cell lists.
   * - R27
     - The README and datasheet quoted figures from before the vcm filter and the tune gate.
     - moderate
     - Fixed. The README and datasheet take their figures from the CI run of commit fb8c21d.
     - README results.
   * - R28
     - A copy of the 24.5 us wakeup deck stopped on a too small timestep at 15.09 us, and one stop fails both the
       wakeup and the function rows.
     - moderate
     - Fixed in part. The ff_cold deck stopped at 15.4 us too once the sources were back on vcm, and the bench now
       runs at chgtol 5e-16, which ran past both stops. A stop still fails both rows.
     - wakeup bench at every corner.
   * - R29
     - With reset low only its resistor charges the gate rail, so a supply ramp with pd low or a code change while
       running leaves it 0.4 V short.
     - moderate
     - Stated. The datasheet asks for pd high then.
     - datasheet.
   * - R30
     - The datasheet's Q range read as over all codes, though only mid and own codes are judged, and the lowest
       codes can self-oscillate when hot.
     - moderate
     - Stated in the datasheet.
     - datasheet.
