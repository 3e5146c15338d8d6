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

DAC sizes rounded to 5 uA units
   With 5 uA units DAC3 needed 1.6 units, and rounding it moved a3 by 25%. Fix: the unit is 2.5 uA, the state
   scales are lowered until DAC1 and DAC4 are whole units, Rs is set so that DAC5 is exact, and only DAC3 is
   rounded (by 4%). The rounded loop is simulated again and reaches 70.7 dB.

Measurements
------------

Short-record SNDR read high
   On white noise the 512-sample estimator read 1.5 dB above the true SNDR. Cause: fitting the tone also
   removes the noise along the tone, which in a band of five bins is a large share of it. Fix: each in-band bin
   is normalised by the window energy that is left after the fit's projection, which is exact for white noise.
