kimbp datasheet
===============

Description
-----------

kimbp digitizes an IF signal at 8 MHz in a 250 kHz band. The loop filter is two two-op-amp active-RC resonators
in series. Each integrator has RC = 1/(A fs) with A = 0.75, and each resonator closes its loop through
RF = R/g* with g* = (pi/(2A))^2, so both resonators sit at fs/4 and their Q follows the op-amps' DC gain while
f0 barely moves. A lead resistor in series with each integrating capacitor cancels most of the op-amps' excess
phase. The feedback coefficients were synthesised for an NRZ pulse from 1.5 Ts to 2.5 Ts after each sampling
edge and scaled so that every integrator stays within 0.46 V differential at -3 dBFS.

A preamp and a StrongARM latch sample the summing node on the rising edge of clk, an SR latch holds the decision,
and two flip-flops on the falling edges retime it. The decision drives four current-steering DACs made of 5 uA
units: DAC1, DAC3 and DAC4 into the virtual grounds of int1, int3 and int4, DAC5 into the quantizer's summing
node. Every bias current is mirrored from the 20 uA reference at iref, except the op-amps' feed-forward tails.
These are set by a self-biased cell whose gm follows the kit's rppd, so that the op-amps' speed follows the
resistors over process and temperature; its start-up from power-up and from pd release is shown at every corner
(startup bench).

Each tune pin reaches its bank switches through a static gate, which holds every switch off in power-down. The
gates' pull-ups sit on a rail fed from vdda through about 68 kOhm with 20 pF, so that supply ripple at 8 MHz
reaches the switches' gate capacitance about 30 dB down. A PMOS shorts that resistor while the integrators are held
in reset, so the switches' gates charge within the settling clocks before the loop starts.

Element values
--------------

.. list-table::
   :header-rows: 1

   * - Element
     - Value
     - Source
   * - R, RF (both resonators)
     - 5.0 kOhm, 1.14 kOhm, rppd
     - RC = 1/(A fs), RF = R/g*
   * - Cnom, bank range
     - 8.33 pF, 0.77 to 1.29 Cnom, coarse step 3.2%, fine step 0.25%
     - tuning budget
   * - Rin, Rm, Rs
     - 12.34 kOhm, 3.95 kOhm, 4.40 kOhm, rppd
     - ``make loop``
   * - DAC1, DAC3, DAC4, DAC5
     - 9, 1.5, 5.5 and 2 units of 5 uA
     - ``make loop``
   * - Ideal peak SQNR of the scaled loop
     - 70.4 dB at -3 dBFS
     - ``make loop`` (model of the loop, no circuit)

Ports
-----

The ports are listed in the README. The tuning code is static and is chosen once for each part and
condition; it is the only trim. At the hot end of the range the lowest codes, which place f0 far above 8 MHz, can
make the resonators self-oscillate, so the code chosen for the condition is set before pd is released.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - vdda, vddd
     - 1.08 to 1.32 V, equal
   * - Junction temperature
     - -20 to 85 C
   * - Clock
     - 32 MHz
   * - iref
     - 20 uA into the pin
   * - Full scale
     - 0.5 V peak differential at inp, inn, on vcm
   * - Input drive
     - differential, with its common mode taken from vcm through a high-impedance sense; the inputs follow vcm
       into power-down or go to high impedance
   * - vcm
     - vdda/2 from a divider of about 8.5 kOhm with 10 pF (about 85 ns); no DC load
   * - pd
     - high while the supplies ramp
   * - tune7 to tune0
     - static, at most vdda, low while vdda is down, changed only while pd is high

Characterisation
----------------

The figures against the specification, with the run that made each, are in the Results table of the README. The
resonators' responses at tt, at the code that the trim search chose, in the balanced rest state (both switches of
every DAC half on), are below (schematic, from the resonator bench of the CI run of commit fe4d026; the plot is
written by ``python3 -m kimbp.plots``).

.. image:: resonator_tt.png

The transistor bitstream at tt with a -6 dBFS tone on bin 257 of 1024 (8.03 MHz) is below (schematic, plot written
by the modulator bench through ``signoff sim`` on commit 04c3029). Its SNDR is 63.1 dB against the 56 dB of the
specification, and the macro drew 14.6 mW from both supplies while converting (same run). Before the vcm filter the
same deck read 59.6 to 66.1 dB over six start phases of the tone (design notes, SNDR budget). After a wake-up in
which pd is asserted again for three clocks, 512 clocks with the tone on bin 129 of 512 (8.0625 MHz) read 61.2 to
63.0 dB over the five corners (wakeup bench through ``signoff sim`` on the same commit). At 512 clocks the third harmonic of that bin falls outside the band, so
that record does not see the op-amps' distortion, and the estimator reads the ideal loop within 3 dB in the median
of 24 records, a single record up to 8 dB low.

.. image:: spectrum_tt.png

Each corner needs its own code: 8 at ss_hot, 19 at ss_cold, 99 at tt, 201 at ff_hot and 217 at ff_cold, each
placing both resonators within 0.22% of 8 MHz (trim bench, same run).

Limitations
-----------

The op-amps' unity-gain frequency in their integrators is 257 MHz at the least (ss_hot, code 255), below the 500
MHz aimed at, so the lead resistors carry much of the phase correction and Q varies with the corner and
with f0 over the code: 40.5 to 214 at rest at mid code and at the corner's own code (CI run of commit fb8c21d).
The third harmonic of each op-amp at its -6 dBFS state amplitude lies
58 to 79 dB below the tone (distortion bench, mid code), against the 76 dB aimed at. Q and the ring-down are judged at rest
and around a replay of the running loop's own decisions, where Q reads 1 to 11% above rest at four corners and 17
to 38% above at ss_hot (same run). With the DACs' decisions alternating every clock, which switches them at twice f0, res2's ring grows at every corner (trim bench).
Supply rejection is measured in the balanced rest state, where the supply reaches the differential output only
through mismatch. The running loop has a path of its own: 30 mV on vdda in band raises the in-band noise of the
nominal circuit at tt by 5.5 dB, at least 40.0 dB below the ripple referred to the input, and adds none at ff_hot
(``make psrr-running`` on commit 04c3029, outside CI, design notes). At ff_hot, where the mismatch row is not
judged, the 30 samples read 36.8 to 61.0 dB in the rest state, 8 of them below 40 dB (psrr bench through ``signoff
sim`` on commit 90f119e, schematic). At crossings of the operating ranges outside the five corners, Q at mid
code falls to 35 with wcs passives and res1 grows at mid code at ff, 85 C and 1.08 V (design notes). DAC3 and
DAC4 each end in a half unit, a cell at half width, whose tail carries 2.45 uA at tt where half of a full cell's is
2.59 uA. The preamp's tail has less than 50 mV of headroom at the slow corners. The thermal noise figure is an
estimate from .noise, because ngspice has no periodic noise analysis and its devices are silent in transient.
