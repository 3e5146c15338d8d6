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
node. Every bias current is mirrored from the 20 uA reference at iref; the macro has no self-biased cell.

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
condition; it is the only trim.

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

Characterisation
----------------

The figures against the specification, with the run that made each, are in the Results table of the README. The
resonators' responses at tt, at the code that the trim search chose, are below (schematic, from the resonator
bench of the CI run; the plot is written by ``python3 -m kimbp.plots``).

.. image:: resonator_tt.png

The transistor bitstream at tt with a -6 dBFS tone on bin 257 of 1024 (8.03 MHz) is below (schematic, plot
written by the modulator bench in a ``signoff sim`` run that gave the same figures as CI). Its SNDR is 49.6 dB
against the 56 dB of the specification, because the noise notch sits near 8.18 MHz. In the resonator bench's AC
deck at tt (schematic) res1 resonates at 8.16 MHz with one switch of each DAC on, as in operation, and at 8.01 MHz
with both switches on, the state in which the trim search measures it. The macro draws 11.9 mW from both supplies
while converting (same run).

.. image:: spectrum_tt.png

Each corner needs its own code: 5 at ss_hot, 14 at ss_cold, 89 at tt, 187 at ff_hot and 202 at ff_cold, each
placing both resonators within 0.19% of 8 MHz.

Limitations
-----------

The op-amps reach a unity-gain frequency of 173 to 263 MHz in their integrators, below the 1 GHz that the
plan budgeted, so the lead resistors carry more of the phase correction and Q varies more with f0 over the code.
DAC3 and DAC4 hold half units, which are simulated with a fractional multiplier. The preamp's tail has less than
50 mV of headroom at the slow corners. The thermal noise figure is an estimate from .noise, because ngspice has
no periodic noise analysis and its devices are silent in transient.
