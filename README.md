# kimbp

kimbp is an IF-digitizer macro for SG13G2. It is a fourth-order continuous-time bandpass sigma-delta modulator
clocked at 32 MHz and centred at fs/4 = 8 MHz, with a 1-bit quantizer and a 250 kHz signal band (OSR 64). Two
two-op-amp active-RC resonators form the loop filter, a preamp and StrongARM latch make the decision, and NRZ
current-steering DACs close the loop 1.5 clocks after each sampling edge. A wake-up sequencer in SystemVerilog,
synthesised onto sg13g2_stdcell, releases the bias, holds the integrators in reset and then enables the loop.
Every transistor is sg13_lv, and the macro runs from 1.08 to 1.32 V over -20 to 85 C.

```
 inp,inn ─Rin─►Σ─►[int1]─►[int2]─┬─Rm─►Σ─►[int3]─►Σ─►[int4]─┬─Rs─►Σ─►[preamp]─►[StrongARM]─►[SR]─►[flop]─►[flop]─┬─► dout
               ▲▲                │     ▲▲          ▲         │       ▲                           clk fall   clk fall │
               │└──────RF────────┘     │└───RF─────┼─────────┘       │                                              │
              DAC1                    DAC3        DAC4              DAC5                                             │
               └───────────────────────┴───────────┴─────────────────┴──────────── d, NRZ ◄────────────────────────┘
 iref ─► bias ─► op-amps, DACs, preamp          pdnet ◄── sequencer (sg13g2_stdcell on vddd) ◄── clk, pd
```

## Results

Every figure below is from the schematic (the SPICE netlists of the xschem cells and the levels above them, with
estimated wire loads); nothing is drawn or extracted yet, and the real-number model is not built. Unless stated,
figures are the worst over the five corners of the CI run of commit ebebe88 (`.ci/run` on a clean clone, which runs
`signoff run signoff/kimbp.toml`).

| Row | Limit | Figure | Where | Run | Status |
|---|---|---|---|---|---|
| tuning, f0 error at the corner's code | at most 1% | 0.19% | ss_cold, code 19 | trim | met |
| q, lower of the two resonators, mid and trimmed code | at least 40 | 36.8 | ss_cold, res2 at mid code | resonator | missed, pending |
| no_oscillation, decay ratio over 3 us | at most 0.95 | 0.483 | ff_hot, mid code | ringdown | met |
| psrr at 8 MHz, referred to the input, at rest | at least 40 dB | 181.7 dB | tt (182 to 201 dB, the numerical residue of a symmetric netlist) | psrr | met; the state is not yet a bench-checked stand-in for the running loop, pending |
| psrr_mismatch, 30 samples at tt, at rest | at least 40 dB | 37.1 dB | tt, sample 19 (37.1 to 60.5 dB, 3 below 40) | psrr | missed, pending |
| wakeup, release to envelope within 10% | at most 2 us | 1.26 us | tt (ss_cold 1.20, ss_hot 1.18, ff_cold 1.20, ff_hot 1.22 us) | wakeup | met |
| function, SNDR after wake-up | at least 50 dB | not measured | | wakeup | coherent-tone record not built, pending |
| powerdown, supply current | at most 5 uA | 5.54 uA | ff_hot | powerdown | missed, pending |
| stability_dm, phase margin, codes 0, 128, 255 and the corner's own | at least 45 deg | 59.4 deg | tt, res1 int1 at code 255 (ss_hot 61.1 deg) | stability | met |
| stability_cm, phase margin, same codes | at least 45 deg | 79.0 deg | ss_hot, res2 int1 at code 255 (tt 85.2 deg) | stability | met |
| function_tt, 1024-sample SNDR | at least 56 dB | 59.6 dB | tt, code 100 | modulator | met |
| power | at most 18 mW | 11.9 mW | tt, same run | modulator | met |
| sndr, model_agreement | 62 dB, 1 dB | not measured | | | model not built, pending |
| noise_floor, in-band noise referred to the input, estimate from .noise at mid code, at rest | at most -74 dBFS | -59.7 dBFS | ss_hot (tt -71.4, ss_cold -63.0, ff_cold -71.8, ff_hot -69.9 dBFS) | noise | missed, pending |

The loop synthesis (`make loop`) gives an ideal peak SQNR of 70.4 dB at -3 dBFS for the rounded DAC sizes; that is
a model of the ideal loop, not of the circuit. The short-record SNDR estimator reads the ideal loop's bitstream at
-6 dBFS within 1.4 dB (median of 24 records of 1024 clocks, worst 64.8 dB) of its 65536-sample figure of 70.6 dB
(`tests/test_estimator.py`).

The loop-filter benches (trim, resonator, ringdown, stability, psrr) hold both switches of every DAC off. Both on
would join each DAC's outputs through its switch channels, which no clock of the running loop does, and read f0 1
to 2% low; that put the tt code at 89 and the loop's noise notch near 8.18 MHz. The trim bench checks f0 against
each resonator's ring with the DACs' decisions alternating every clock: they agree within 0.04% for res1 and 0.1%
for res2 at every corner's code. Alternating decisions pump the resonators at twice f0, and res2's ring grows there (Q of
-45 to -122), so its loss in the running loop is still open (see `doc/design_notes.rst`).

Supply rejection is measured at rest too, where the supply's ripple enters as common mode and reaches the
differential output only through mismatch, so the nominal circuit reads only numerical residue and the mismatch
run carries the figure. Held at one decision, as before, the DACs saturate res2 and the bench read 26 dB. A study
run of the running loop at tt with 30 mV on vdda (design notes) showed no spur above the band's noise, which bounds
its rejection above about 43 dB; that check is not yet a bench, and the DAC tails' ripple that the decisions steer
is absent at rest (`psrr_state` in `signoff/pending`). Four crossings of the operating ranges, run once outside CI
with `benches/crossed_corners.toml` (`make crossed`), show Q down to 32.2, res2 oscillating at mid code at ff, 85 C and 1.08 V, and no
trim code with ss transistors and bcs passives (design notes). The items that are not built yet (model, sequencer
bench and flow, drawn res1, planted faults) are listed in `signoff/pending`.

![resonator responses at tt](doc/resonator_tt.png)

![bitstream spectrum at tt, written by the modulator bench](doc/spectrum_tt.png)

## Simulation time

The whole macro has 787 sg13_lv transistors, 306 of them in the sequencer's kit cells. Each PSP evaluation costs
about 10.5 us and takes 90% of the run time. The macro transients run with KLU, trtol 15 and chgtol 3e-15 at reltol
1e-3 and a 1 ns maximum step. Over the first 35 decisions at tt they give the same decisions as a run of the same
deck with 0.25 ns steps at reltol 1e-4 (a 1.6 us study window, which took 250 s with nothing else running).
chgtol 3e-15 carries the transients through the latch regenerations at which ngspice
stopped them with the default charge tolerance (see `doc/design_notes.rst`), at about 35% more time points. The
loop-filter benches take one transient operating point per bench and start every later run's Newton from its node
voltages, so a trim run takes about 2 s.

`.ci/run` prints each bench run's wall time and the CPU time of the whole run. On commit ebebe88 it took 103
minutes on 8 cores and 216 CPU-minutes, with study runs sharing the machine throughout (393
CPU-minutes and 117 minutes on commit 07c9267, which the project's CI stopped at its 120-minute limit). The modulator
record is the long pole: it ran 92 minutes at 167 s per simulated microsecond and started 11 minutes into the run.
The five 4.2 us wakeup runs took 13 to 14 minutes each, the ring-down runs 7, the trim runs 3.5, the 35 psrr runs
0.5 to 0.9 and the resonator and stability runs under one. The 100 s per microsecond, 75 minutes and 200
CPU-minutes aimed at are still open.

## Ports

| Port | Direction | Function |
|---|---|---|
| inp, inn | input | differential signal, 0 dBFS is 0.5 V peak differential, biased at vcm |
| iref | input | bias reference, 20 uA into the pin |
| clk | input | 32 MHz clock, vddd levels |
| pd | input | power-down, active high, vddd levels |
| tune7 to tune0 | input | resonator tuning code, vdda levels, tune7..4 coarse and tune3..0 fine |
| dout | output | bitstream, vddd levels, changes on the falling edge of clk |
| ready | output | high once the loop is enabled |
| vcm | output | vdda/2 for the input driver's common mode |
| vdda, vddd, vss | supply | analog supply, digital supply, ground |

## Use

The project needs the `signoff` command of this machine, which is the project's sign-off: only a run whose last
line is SIGNOFF PASS is signed off. It also needs ngspice, xschem, yosys and Icarus Verilog with the IHP SG13G2
kit under `$PDK_ROOT`, and Python 3.11 with the packages in `requirements.txt`, which the Makefile installs into
`build/venv`.

| Command | What it does |
|---|---|
| `make modulator` | builds everything and runs the modulator bench of `signoff/kimbp.toml` at tt, printing SNDR and power and writing the bitstream's spectrum to `build/modulator_spectrum.png` |
| `make crossed` | runs the trim, resonator, ring-down, stability and wakeup benches at the four crossings of `benches/crossed_corners.toml`, outside CI |
| `make test` | builds everything, runs the unit tests, prints `signoff/pending` and runs `signoff run` on every configuration in `signoff/`; `.ci/run` calls it |

## Layout of the tree

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells: opamp, capbank, preamp, strongarm, srlatch, dac, bias, pdnet |
| `spice/` | SPICE levels above them: integrator, res1 and res2, loop filter, quantizer, kimbp top, and the loop values generated by `make loop` |
| `rtl/`, `synth/` | the sequencer and its yosys script |
| `kimbp/` | loop synthesis, measurements and the bench commands |
| `benches/` | plain ngspice decks |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review and design notes |
