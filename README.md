# tispor

tispor is a power-on reset and brown-out monitor hard macro in SKY130 for a 1.8 V always-on rail. It holds nRST low while VDD is too low for the always-on logic, raises BOD when the rail browns out while the monitor is settled, and raises READY once it has settled after power-up or wake-up. A self-biased beta-multiplier reference in weak inversion sets every current, so the macro draws about 100 nA while it watches the rail. The threshold is a third of VDD, taken from a stack of three diode-connected PMOS, compared with the gate-source voltage of a diode-connected nfet_01v8_lvt fed by the PTAT reference current.

The circuit is hand-written SPICE on the kit's nfet_01v8, nfet_01v8_lvt, pfet_01v8, res_xhigh_po and cap_mim_m3_1. It runs on transistors at tt, ss_cold and ff_hot and meets every locked row that has a figure there, except reset_hold on 10 us falls and the two mismatch rows, where two of the 30 samples at tt end without a figure. It is not drawn yet, so every figure below comes from the schematic with estimated wire loads.

## Block diagram

```
                      +-----------+   VBP, VBN, RUN   +-----------+
  PD ---------------->|   bias    |------------------>|   timer   |---- TDONE ----+
                      +-----------+                   +-----------+               |
                            |                               ^ CLRB                v
                            | VBP                     +-----------+       +--------------+
                            |                         |  coarse   |------>|              |--> nRST
                            v                         +-----------+ CLRB  |    output    |--> BOD
                      +-----------+                                       |              |--> READY
                      |   vref    |                                       +--------------+
                      +-----------+                                          ^        |
                            | VREF                                           |        |
                            v                                                |        |
+-----------+ VSENSE  +-----------+                                          |        |
|   sense   |-------->|   comp    |------------------- CMP --------------------+        |
+-----------+         +-----------+<------------------- HYST -----------------------+
```

VBP also biases the comparator and the output stage, and PD reaches every block except the threshold reference and the coarse reset. The wire loads between blocks are estimates until the top level is drawn.

| block | file | ports |
|---|---|---|
| current reference | spice/tispor_bias.spice | VDD VSS PD VBP VBN RUN |
| supply sense | spice/tispor_sense.spice | VDD VSS PD VSENSE |
| threshold reference | spice/tispor_vref.spice | VDD VSS VBP VREF |
| comparator | spice/tispor_comp.spice | VDD VSS PD VBP INP INN HYST OUT |
| coarse reset | spice/tispor_coarse.spice | VDD VSS CLRB |
| READY timer | spice/tispor_timer.spice | VDD VSS PD VBP VBN CLRB RUN TDONE |
| output | spice/tispor_output.spice | VDD VSS PD VBP CMP CLRB TDONE HYST nRST BOD READY |
| macro | spice/tispor.spice | VDD VSS PD nRST BOD READY |

## Results

The figures below are printed by the benches and judged by `make test` (`signoff run signoff/tispor.toml`) in CI at this revision, on the schematic (view "sch") with estimated wire loads. signoff run draws the 30 mismatch samples at tt only, so the ss_cold and ff_hot mismatch figures come from `signoff sim signoff/tispor.toml thresholds --corner CORNER`, which draws them at each corner. Limits are the specification's. Rows that the specification states at tt alone are shown at the other corners for information. The last row is a project row of signoff/tispor.toml.

| row | limit | tt | ss_cold | ff_hot | view | run |
|---|---|---|---|---|---|---|
| active_current | at most 250 nA at tt | 103.0 nA | 79.9 nA | 187.1 nA | sch | signoff run, supply |
| active_current_stretch | at most 120 nA at tt | 103.0 nA | | | sch | signoff run, supply |
| powerdown_current | at most 20 nA at tt | 0.069 nA | 0.022 nA | 5.18 nA | sch | signoff run, supply |
| falling_threshold | 1.20 to 1.58 V | 1.386 V | 1.475 V | 1.289 V | sch | signoff run, thresholds |
| falling_threshold_mismatch | 1.20 to 1.58 V, 30 samples | 1.369 to 1.408 V (28 of 30) | 1.448 to 1.496 V (29 of 30) | 1.265 to 1.310 V (28 of 30) | sch | signoff run at tt, signoff sim at ss_cold and ff_hot |
| falling_threshold_stretch | 1.30 to 1.52 V | 1.386 V | 1.475 V | 1.289 V (missed) | sch | signoff run, thresholds |
| rising_threshold | at most 1.67 V | 1.455 V | 1.543 V | 1.362 V | sch | signoff run, thresholds |
| rising_threshold_mismatch | at most 1.67 V, 30 samples | 1.479 V highest (28 of 30) | 1.566 V highest (29 of 30) | 1.385 V highest (28 of 30) | sch | signoff run at tt, signoff sim at ss_cold and ff_hot |
| hysteresis | 30 to 90 mV | 69.4 mV | 68.0 mV | 73.2 mV | sch | signoff run, thresholds |
| reset_hold, 10 us ramps | at most 10 % | 101.4 % (missed) | 101.1 % (missed) | 101.5 % (missed) | sch | signoff run, ramp |
| reset_hold, 1 ms ramps | at most 10 % | 0.0002 % | 0.0001 % | 0.0002 % | sch | signoff run, ramp |
| startup, 10 us ramps | at most 100 us | 41.0 us | 62.2 us | 25.6 us | sch | signoff run, ramp |
| ready_time | at most 100 us | 43.6 us | 65.1 us | 28.0 us | sch | signoff run, wake |
| ready_no_bod | at most 10 % | 0.0007 % | 0.0005 % | 0.0012 % | sch | signoff run, wake |
| reference_stability | at most 1 mV | 0.051 mV | 0.44 mV | 0.0013 mV | sch | signoff run, wake |
| function_typical | 0 errors at tt | 0 | | | sch | signoff run, function |
| function | 0 errors | 0 | 0 | 0 | sch | signoff run, function |
| model_agreement | at most 15 mV | not built | not built | not built | model | none |
| release_fast_ramp, 10 us ramps | at most 1 us | 0 us | 0.001 us | 0 us | sch | signoff run, ramp |

On a 1 ms ramp startup is 0 at every corner because READY rises before VDD reaches 90 % of its final value. In the mismatch rows, the runs that end without a figure are named on signoff/pending, and the ranges cover the others. The rows that are not met are on signoff/pending with their best figure and the reason. The review of the plan and the test behind each of its findings are in doc/design_review.rst, and the failures met on the way in doc/failures.rst.

## Use

signoff is a tool that the project needs. It must be on the PATH, with ngspice and the SKY130 kit under `PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off.

```
make        # whole-circuit power-up, droop and brown-out at tt, prints when nRST, BOD and READY change
make test   # signoff run on signoff/tispor.toml, which .ci/run calls
```

## Benches

Each bench in bench/ is a plain ngspice deck on the whole macro. VDD comes through 10 Ω and PD through 1 kΩ with 1 ns edges, and nRST, BOD and READY each drive 50 fF and a kit inverter. Every bench powers the macro up from 0 V before it measures.

| bench | stimulus | figures |
|---|---|---|
| supply | power-up, 200 us average after READY, then 10 ms of PD high averaged over its last millisecond | iactive_na, ipd_na |
| thresholds | power-up, fast to 1.62 V, 1 mV/ms down to 1.18 V and up to 1.70 V | vfall_v, vrise_v, hyst_mv, tail_vsd_v, tap_ratio, tap_cap_share |
| ramp | slow rise for the rising threshold, then 0 to VDD in tramp and back, tramp 10 us or 1 ms | nrst_low_pct, ready_us, vassert_v, release_lag_us |
| wake | power-up with PD high, PD falls, then a 100 us PD pulse while monitoring | ready_us, bod_peak_pct, vbn_ripple_mv |
| function | power-up, PD pulse, droops to 1.15 V and to 0.9 V, dips to 0.5 V on 10 us, 100 us and 1 ms ramps, droops to 1.25 V and 1.15 V in power-down | errors |
| powerup | power-up, droop to 1.55 V, brown-out to 1.25 V, recovery | events of nRST, BOD and READY |

thresholds prints tap_cap_share, the capacitor current over the stack current 2 ms ahead of the falling trip, which must stay well below 1 for the stack to set the tap. It is 0.025 at tt, 0.21 at ss_cold and 0.0015 at ff_hot.

### CPU time

CPU seconds of one core for one ngspice run, from `/usr/bin/time` around `signoff sim` of each bench at each corner on the schematic of this revision, divided by the number of runs. thresholds runs 31 times a corner (the nominal run and 30 mismatch samples; signoff run draws the samples at tt only), ramp twice (tramp 10 us and 1 ms). The nominal thresholds runs were timed with `--samples 0`.

| bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| supply | 11.5 | 9.6 | 10.8 |
| thresholds, nominal run | 15.2 | 31.1 | 13.3 |
| thresholds, mean of 31 runs | 50.5 | 36.4 | 61.3 |
| ramp, mean of 2 runs | 39.7 | 32.7 | 31.0 |
| wake | 20.6 | 19.4 | 19.9 |
| function | 100.7 | 86.5 | 106.9 |
| powerup | 15.9 | 17.1 | 18.9 |

function, ramp and the thresholds mismatch runs take more than 30 s of one core, which is on signoff/pending. function and ramp need `reltol=1e-4`, without which the reset and BOD latches change state in the simulator while their enables are closed (see doc/failures.rst), and function covers 5.6 ms with nine supply events. Most thresholds runs take 13 to 31 s, but a few mismatch samples run for several minutes and raise the mean. The benches that `signoff run` uses add up to about 37 minutes of one core, and the run took 11 minutes of wall time on eight cores in CI.
