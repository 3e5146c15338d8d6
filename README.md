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
estimated wire loads); nothing is drawn or extracted yet, and the real-number model is not built. Each figure is
the worst over the five corners. The psrr, wakeup, powerdown and modulator benches, whose decks hold the tuning
cell, give the figures of `signoff sim` on commit 04c3029 (the psrr bench on 90f119e, which changed only that
bench and a comment). The other rows are from the CI run of commit fb8c21d (`.ci/run` on a clean clone, which runs `signoff run
signoff/kimbp.toml`), whose benches and circuits these commits leave as they were.

| Row | Limit | Figure | Where | Run | Status |
|---|---|---|---|---|---|
| tuning, f0 error at the corner's code | at most 1% | 0.22% | tt, code 99 | trim | met |
| q, lower of the two resonators, mid and trimmed code, at rest and around the running trajectory | at least 40 | 40.5 | ss_cold, res2 at mid code, at rest (around the trajectory 46.9 to 279 at the corners' codes) | resonator | met |
| no_oscillation, decay ratio over 3 us, at rest and around the running trajectory | at most 0.95 | 0.809 | ss_hot, code 8, around the trajectory (0.708 at rest) | ringdown | met |
| psrr at 8 MHz, referred to the input, balanced rest state, banks driven through the tuning cell | at least 40 dB | 185.0 dB | tt (185 to 194 dB, the numerical residue of a symmetric netlist) | psrr | met; the running loop has a path of its own, pending as `psrr_state` |
| psrr_mismatch, 30 samples at tt | at least 40 dB | 48.1 dB | tt, sample 25 (48.1 to 71.9 dB) | psrr | met |
| wakeup, first release of pd to envelope within 10%, with pd asserted again for three clocks during the wake-up | at most 2 us | 1.55 us | ss_hot (1.49 to 1.55 us over the five corners; 1.21 to 1.27 us from the last release) | wakeup | met |
| function, 512-clock SNDR after wake-up, bin 129 of 512 | at least 50 dB | 61.2 dB | ff_cold (61.2 to 63.0 dB over the five corners) | wakeup | met |
| powerdown, supply current with the tune pins counted, at the corner's code | at most 5 uA | 3.50 uA | ff_hot, code 201 (2.81 uA from vdda, 0.69 uA from vddd, none into the tune pins) | powerdown | met |
| stability_dm, phase margin, codes 0, 128, 255 and the corner's own | at least 45 deg | 77.1 deg | ss_cold | stability | met |
| stability_cm, phase margin, same codes | at least 45 deg | 75.9 deg | ff_hot | stability | met |
| function_tt, 1024-sample SNDR | at least 56 dB | 63.1 dB | tt, code 99 | modulator | met |
| power | at most 18 mW | 14.6 mW | tt, same run | modulator | met |
| sequencer_bench, failed checks on the RTL and the netlist | 0 | 0 | Icarus, no corner | sequencer | met |
| sequencer_reset, unknown outputs | 0 | 0 | Icarus, no corner | sequencer | met |
| sequencer_routing, routing and DRC violations | 0 | 0 | stock OpenROAD flow, density rules counted apart (design notes) | sequencer_flow | met |
| sequencer_slack_slow, sequencer_slack_fast, 5% derate | at least 0 ns | 0.293 ns, 0.124 ns | slow and fast Liberty, hold | sequencer_flow | met |
| sndr, model_agreement | 62 dB, 1 dB | not measured | | | model not built, pending |
| gm_startup, gm-tracking bias running after power-up and pd release (project row) | at least 25 mV | 50.4 mV | ss_cold | startup | met |
| distortion_hd3, third harmonic at the -6 dBFS state amplitudes (project row) | at least 76 dB down | 58.0 dB | ss_hot, mid code (tt 69.1, ff_hot 60.9, ff_cold 79.1 dB) | distortion | missed, pending |
| noise_floor, in-band noise referred to the input, estimate from .noise (project row) | at most -74 dBFS | -71.1 dBFS | ss_hot, code 8 (tt -72.6 dBFS) | noise | missed, pending |

The planted logic fault (`tests/faults/clk_q_gate_only.patch`) is caught by the sequencer bench in the same run. At
512 clocks the third harmonic of bin 129 falls outside the band, so the function row does not see the op-amps'
distortion, which function_tt judges at tt and distortion_hd3 at every corner. The estimator reads the ideal loop
within 3 dB of its long record in the median of 24 such records; a single record reads up to 8 dB low
(`tests/test_estimator.py`).

The loop synthesis (`make loop`) gives an ideal peak SQNR of 70.4 dB at -3 dBFS for the rounded DAC sizes, and with
a finite resonator Q of 233, 65 and 41.9 it gives 70.7, 66.2 and 63.5 dB (`python3 -m kimbp.loop --quality`); those
are models of the loop, not of the circuit. The short-record SNDR estimator reads the ideal loop's bitstream at
-6 dBFS within 1.4 dB (median of 24 records of 1024 clocks, worst 64.8 dB) of its 65536-sample figure of 70.6 dB
(`tests/test_estimator.py`).

The op-amps' feed-forward pair takes its tail from a self-biased cell whose gm follows the kit's rppd, so that the
op-amps' speed follows the resistors. The loop-filter benches (trim, resonator, ringdown, stability, psrr, noise,
distortion) hold d and db at 0.7 vdd, where both switches of every DAC carry half of its current in saturation. That
gives each virtual ground the running loop's average common-mode current, where both switches off lifted the
virtual grounds by 30 to 80 mV and starved the bank switches at ss_cold. The resonator and ringdown benches also run the
loop filter closed through the quantizer, replay its recorded decisions through the quantizer's output inverters
and read the ring of a small kick around that trajectory. Supply rejection is measured in the balanced rest state, where the supply's ripple reaches the
differential output only through mismatch, so the nominal circuit reads only numerical residue and the mismatch run
carries the figure. The psrr bench drives the banks through the tuning cell, whose gates take their high level
from the filtered gate rail as in the macro; `make psrr-running` checks the running loop outside CI (design
notes). vcm is a divider of
about 8.5 kOhm with 10 pF, which filters the supply's ripple; the benches still return their sources' common-mode
current into it (`input_driver` in `signoff/pending`). At four
crossings of the operating ranges (`make crossed`) Q at mid code falls to 35.3 with wcs passives and res1 grows at
mid code at ff, 85 C and 1.08 V, and on the ss_cold mismatch samples (`make robustness`) four of 30 read Q below 40
(design notes). The items that are not built yet (model, drawn res1, the circuit and layout faults) are listed in
`signoff/pending`.

![resonator responses at tt](doc/resonator_tt.png)

![bitstream spectrum at tt, written by the modulator bench](doc/spectrum_tt.png)

## Simulation time

The whole macro has 881 sg13_lv transistor instances, 306 of them in the sequencer's kit cells and 51 in the tuning
cell.
Each PSP evaluation costs about 10.5 us and takes 90% of the run time. The macro transients run with KLU, trtol 15
and chgtol 3e-15 (5e-16 for the wakeup bench) at reltol 1e-3 and a 1 ns maximum step. Over the first 35 decisions at tt they give the same
decisions as a run of the same deck with 0.25 ns steps at reltol 1e-4 (a 1.6 us study window, which took 250 s with
nothing else running). The charge tolerance carries the transients through the latch regenerations at which
ngspice stopped them with the default one (see `doc/design_notes.rst`). The loop-filter benches take one transient
operating point per bench and start every later run's Newton from its node voltages, so a trim run takes about 2 s.

`.ci/run` prints each bench run's wall time and the CPU time of the whole run. On commit fb8c21d, with nothing else
running, it took 48 minutes on 8 cores and 338 CPU-minutes. The five wakeup runs of 24.5 us took 36 to 41 minutes
each at 88 to 100 s per simulated microsecond, beside the modulator bench, which took 35 minutes at 63 s per
simulated microsecond; the ringdown bench took 12 to 14 minutes a corner, most of it in its replay around the
running trajectory. The 100 s per microsecond and 75 minutes aimed at are met; the 200 CPU-minutes are not.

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
kit under `$PDK_ROOT`, OpenROAD and KLayout with OpenROAD-flow-scripts under `$FLOW_HOME` (default
`/opt/orfs/flow`) for the sequencer's flow, and Python 3.11 with the packages in `requirements.txt`, which the
Makefile installs into `build/venv`.

| Command | What it does |
|---|---|
| `make modulator` | builds everything and runs the modulator bench of `signoff/kimbp.toml` at tt, printing SNDR and power and writing the bitstream's spectrum to `build/modulator_spectrum.png` |
| `make crossed` | runs the trim, resonator, ring-down, stability and wakeup benches at the four crossings of `benches/crossed_corners.toml`, outside CI |
| `make psrr-running` | runs two whole-macro records at tt and ff_hot, with and without 30 mV on vdda, and reads the supply spur in band, outside CI |
| `make test` | builds everything, runs the unit tests, prints `signoff/pending` and runs `signoff run` on every configuration in `signoff/`; `.ci/run` calls it |

## Layout of the tree

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells: opamp, gmbias, capbank, preamp, strongarm, srlatch, dac, dac_half, bias, pdnet, tune_gate, gate_rail |
| `spice/` | SPICE levels above them: integrator, res1 and res2, loop filter, quantizer, the tuning cell with its gate rail, kimbp top, and the loop values generated by `make loop` |
| `rtl/`, `synth/` | the sequencer and its yosys script |
| `flow/` | the sequencer's stock OpenROAD flow: its script, configuration and SDC |
| `kimbp/` | loop synthesis, measurements and the bench commands |
| `benches/` | plain ngspice decks |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review and design notes |
