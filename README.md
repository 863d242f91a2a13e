# tispor

tispor is a power-on reset and brown-out monitor hard macro in SKY130 for a 1.8 V always-on rail. It holds nRST low while VDD is too low for the always-on logic, raises BOD when the rail browns out while the monitor is settled, and raises READY once it has settled after power-up or wake-up. A self-biased beta-multiplier reference in weak inversion sets every current, so the macro draws about 115 nA while it watches the rail. The threshold is a third of VDD, taken from a stack of three diode-connected PMOS, compared with the gate-source voltage of a diode-connected nfet_01v8_lvt fed by the PTAT reference current. A fall-rate boost from a MIM capacitor on VDD speeds the comparator while the supply falls fast.

The circuit is hand-written SPICE on the kit's nfet_01v8, nfet_01v8_lvt, pfet_01v8, res_xhigh_po and cap_mim_m3_1. The matching-critical core (current reference, threshold reference, comparator and supply sense) is drawn in Magic from Tcl scripts in layout/, is DRC and LVS clean, and every row of the macro is simulated with those four blocks extracted, at the five corners of the lock (tt, ss_cold, ff_hot, ss_cross, ff_cross) and over 30 mismatch samples at tt. The coarse reset, timer, output block and top assembly are not drawn yet. With the core extracted, ready_no_bod and function miss at some corners and stand on signoff/pending with model_agreement, whose model is not built yet.

## Block diagram

```
                      +-----------+   VBP, VBN, RUN   +-----------+
  PD ---------------->|   bias    |------------------>|   timer   |---- TDONE ----+
                      +-----------+                   +-----------+               |
                        |      | RUN                        ^ CLRB                v
                        | VBP  +----------+           +-----------+       +--------------+
                        |                 |           |  coarse   |------>|              |--> nRST
                        v                 v           +-----------+ CLRB  |    output    |--> BOD
                  +-----------+     +-----------+                         |              |--> READY
                  |   vref    |     |   sense   |                         +--------------+
                  +-----------+     +-----------+                            ^   ^    |
                        | VREF            | VSENSE                     CMP   |   |    | HYST
                        v                 v                                  |   |    |
                  +-----------------------------+                            |   |    |
                  |            comp             |----------------------------+   |    |
                  |                             |---- BOOST ---------------------+    |
                  +-----------------------------+<------------------------------------+
```

VBP also biases the comparator and the output stage, and PD reaches every block except the threshold reference and the coarse reset. BOOST carries the fall-rate boost from the comparator to the output stage's pull-up. The wire loads between blocks are estimates until the top level is drawn.

| block | file | ports |
|---|---|---|
| current reference | spice/tispor_bias.spice | VDD VSS PD VBP VBN RUN |
| supply sense | spice/tispor_sense.spice | VDD VSS PD RUN VSENSE |
| threshold reference | spice/tispor_vref.spice | VDD VSS VBP VREF |
| comparator | spice/tispor_comp.spice | VDD VSS PD VBP BOOST INP INN HYST OUT |
| coarse reset | spice/tispor_coarse.spice | VDD VSS CLRB |
| READY timer | spice/tispor_timer.spice | VDD VSS PD VBP VBN CLRB RUN TDONE |
| output | spice/tispor_output.spice | VDD VSS PD VBP BOOST CMP CLRB TDONE HYST nRST BOD READY |
| macro | spice/tispor.spice | VDD VSS PD nRST BOD READY |

## Results

| row | limit | unit | tt | ss_cold | ff_hot | ss_cross | ff_cross |
|---|---|---|---|---|---|---|---|
| active_current | at most 250 | nA | 115.05 |  |  |  |  |
| active_current_stretch | at most 120 (stretch) | nA | 115.05 |  |  |  |  |
| powerdown_current | at most 20 | nA | 0.084361 |  |  |  |  |
| falling_threshold | at least 1.20 at most 1.58 | V | 1.3873 | 1.4753 | 1.2905 | 1.5199 | 1.2387 |
| falling_threshold_mismatch | at least 1.20 at most 1.58 | V | 1.3456 to 1.41 (30) |  |  |  |  |
| falling_threshold_stretch | at least 1.30 at most 1.52 (stretch) | V | 1.3873 | 1.4753 | 1.2905 | 1.5199 | 1.2387 |
| rising_threshold | at most 1.67 | V | 1.4559 | 1.5427 | 1.3626 | 1.5898 | 1.3086 |
| rising_threshold_mismatch | at most 1.67 | V | 1.4134 to 1.4802 (30) |  |  |  |  |
| hysteresis | at least 30 at most 90 | mV | 68.658 | 67.428 | 72.139 | 69.87 | 69.83 |
| reset_hold | at most 10 | % | 0.00025499 to 0.00067757 (2) | 0.00026044 to 0.00098221 (2) | 0.00033839 to 0.00048807 (2) | 0.00021699 to 0.00098472 (2) | 0.00034438 to 0.00038467 (2) |
| startup | at most 100 | us | 0 to 39.99 (2) | 0 to 60.98 (2) | 0 to 24.96 (2) | 0 to 46.21 (2) | 0 to 42.42 (2) |
| ready_time | at most 100 | us | 42.108 to 42.844 (7) | 63.206 to 64.186 (7) | 27.154 to 27.64 (7) | 48.355 to 49.328 (7) | 44.574 to 45.358 (7) |
| ready_no_bod | at most 10 | % | 0.00056073 to 0.0018292 (8) | 0.00039822 to 0.0015648 (8) | 0.00086082 to 0.002219 (8) | 0.00040063 to 0.0014549 (8) | 0.00063654 to 0.0026502 (8) |
| reference_stability | at most 1 | mV | 0.024843 | 0.36709 | 0.0019284 | 0.022656 | 0.15527 |
| function_typical | at most 0 |  | 0 |  |  |  |  |
| function | at most 0 |  | 0 | 0 | 0 | 0 | 0 |
| release_fast_ramp | at most 1 | us | 0 | 0 | 0 | 0 | 0.01 |
| tap_ratio | at least 0.32 at most 0.35 |  | 0.33332 | 0.33177 | 0.33331 | 0.33025 | 0.33332 |

The table is printed by `tclsh scripts/results.tcl` from the values.csv that `signoff run signoff/tispor.toml` left in CI at this revision. Every figure comes from the schematic (estimated wire loads and junction areas), and a count in parentheses is the number of values behind a range (ramp times, wake-ups or mismatch samples). Rows that the specification states at tt alone run at tt only, and the mismatch rows draw their 30 samples at tt. model_agreement has no figure, because the model is not built yet. release_fast_ramp and tap_ratio are project rows of signoff/tispor.toml.

| further run | tt | ss_cold | ff_hot | ss_cross | ff_cross | source |
|---|---|---|---|---|---|---|
| VDD at nRST assertion, 10 us fall (V) | 1.350 | 1.436 | 1.208 | 1.471 | 1.197 | ramp, trial 3 |
| VDD at nRST assertion, 1 ms fall (V) | 1.376 | 1.465 | 1.280 | 1.515 | 1.228 | ramp, trial 3 |
| boost diode current at the trip, 10 us fall (nA) | 174 | | | | | ramp, signoff sim at tt |
| rising threshold on the 10 ms rise (V) | 1.4624 | 1.5457 | 1.3690 | 1.5998 | 1.3154 | ramp, trial 3 |
| tap ratio at that release | 0.3331 | 0.3338 | 0.3332 | 0.3322 | 0.3328 | ramp, trial 3 |
| nRST release after READY, 10 us rise, 30 samples (us) | | | | 0 to 4.75 | | ramp, signoff sim --samples 30 |

The further runs are on the schematic too. Trial 3 is the last recorded trial of the option set (see Simulator options). It ran the circuit, options and benches of this revision, but for the function bench's nRST check and the ramp bench's boost measure, both added since.

## Use

signoff is a tool that the project needs. It must be on the PATH, with ngspice and the SKY130 kit under `PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off.

```
make            # whole-circuit power-up, droop and brown-out at tt, prints when nRST, BOD and READY change
make test       # signoff run on every configuration in signoff/, which .ci/run calls
make layout     # the drawn blocks' GDS in build/gds, from the Magic scripts in layout/
make plots      # the layout pictures in doc/plots, with KLayout's Python module ($PYTHON_EXE)
make tolerance  # every bench at tt with reltol=1e-4 and a quarter of each maximum step, against the configured set
```

Magic, netgen and KLayout must be on the PATH as well. `make test` builds the layout first and runs the drawn blocks' own configurations (signoff/tispor_vref.toml, tispor_sense.toml, tispor_comp.toml, tispor_bias.toml) before the macro's, signoff/tispor.toml.

## Layout

doc/layout.rst describes how each drawn block is placed, with its picture. Each block's configuration holds DRC, LVS, extraction and its own rows from a short bench in bench/block_*.sp:

| configuration | row | limit | reason |
|---|---|---|---|
| tispor_bias | reference_current | 7 to 14 nA | 10 nA at 27 C, PTAT, with the resistor's ±15 % corners |
| tispor_vref | vref | 0.400 to 0.527 V | the falling-threshold window divided by the tap's ratio of three |
| tispor_comp | comp_offset | -5 to 5 mV | 15 mV at VDD through the tap |
| tispor_comp | comp_hysteresis | 10 to 30 mV | the hysteresis row's 30 to 90 mV divided by three |
| tispor_sense | sense_tap_ratio | 0.32 to 0.35 | a third of VDD within leakage and capacitor mismatch |

The planted faults are tests/faults/input_finger_swapped.patch (one finger of the input pair with its gate on INN, caught by LVS), hysteresis_wrong_side.patch (caught by comp_hysteresis), sense_tap_moved.patch (caught by sense_tap_ratio) and bod_without_ready.patch (caught by ready_no_bod in signoff/tispor.toml). The first three patch the layout scripts, the last two with the schematic as well.

## Benches

Each bench in bench/ is a plain ngspice deck on the whole macro. VDD comes through 10 Ω and PD through 1 kΩ with 1 ns edges, and nRST, BOD and READY each drive 50 fF and a kit inverter. Every bench powers the macro up from 0 V before it measures.

| bench | stimulus | figures |
|---|---|---|
| supply | power-up, 200 us average after READY, then 10 ms of PD high averaged over its last millisecond | iactive_na, ipd_na, tap_ratio |
| thresholds | power-up, a coarse pass at 2 V/ms between 1.18 and 1.70 V, then a slow pass at 1 mV/ms across each coarse trip only | vfall_v, vrise_v, hyst_mv, tail_vsd_v, tap_ratio, tap_cap_share |
| ramp | 10 ms rise from 0 V, then 0 to VDD in tramp and back, tramp 10 us or 1 ms | nrst_low_pct, ready_us, vrise_slow_v, tap_release, vassert_v, vtrip_v, assert_delay_us, release_lag_us |
| wake | power-up with PD high, PD falls, a 100 us PD pulse, PD pulses of 1, 3 and 10 us after READY and 20 us into a wake-up | ready_us from every last PD fall, bod_peak_pct, vbn_ripple_mv |
| function | power-up, PD pulses of 0.5 to 10 us after READY and during a wake-up, supply steps between 1.98 and 1.71 V in 1 us, a slow droop to 1.15 V, droops to 0.8 and 1.1 V returning 20 mV under the falling threshold, fast dips inside the hysteresis band after a brown-out, dips to 0.5 V on 10 us, 100 us and 1 ms ramps with a PD pulse on the last rise, droops to 1.25 and 1.15 V in power-down | errors |
| powerup | power-up, droop to 1.55 V, brown-out to 1.25 V, recovery | events of nRST, BOD and READY |

The function bench captures the falling threshold of its own run on the slow droop (the supply is tracked until nRST falls) and places the returns of its deep droops and the hysteresis-band case relative to that capture, so each corner and sample is tested just below its own threshold. In ramp, the rising threshold is the slow rise's last release before the hold, and the slow rise itself counts in nrst_low_pct from 0.8 V up to it. vtrip_v is the VDD at which the comparator input changes sign on the 10 us fall, and assert_delay_us the time from there to nRST.

### Simulator options

One option set serves every bench: `gmin=1e-15 method=gear trtol=1 reltol=1e-4 chgtol=1e-17` in signoff/tispor.toml, where each option has its reason. Every bench that holds a latch state steps at most 2 us. The slow sweeps of the thresholds bench step at most 100 us, with READY high and both latches open. The set was chosen by three recorded trials of every bench at the five corners (`signoff sim ... --corner tt,ss_cold,ff_hot,ss_cross,ff_cross --samples 0`).

| trial | options and steps | outcome |
|---|---|---|
| 1 | reltol 1e-4, chgtol 1e-17, the benches' earlier steps (10 us ramp, 5 us function, 20 and 500 us thresholds) | ramp at ss_cold 101 % (reset_hold), function 1 error at every corner; wake took 214 to 296 s |
| 2 | reltol 1e-4, default chgtol, 2 us steps | both latches flipped 25 us into the first wake-up at ss_cold and ff_cross (ready_no_bod 101.6 %), function 1 to 3 errors |
| 3 | reltol 1e-4, chgtol 1e-17, 2 us steps | every locked row met at the five corners but function, whose one miss per corner was a fault of the bench's check (nRST released while READY stayed high through a droop), mended afterwards |

`make tolerance` reran every bench at tt with reltol=1e-4 and a quarter of each maximum step. Because the option set already holds reltol=1e-4, that run quarters only the steps. The largest moves were 0.68 mV on the 10 ms rise's threshold (ramp, vrise_slow_v), 0.03 us on READY (wake, ready_us), 0.014 mV on the hysteresis and 0.02 us on the powerup events; function's errors stayed 0. The report is written to build/tolerance/report.txt.

### CPU time

Analysis time that ngspice reports for one run (one thread), printed by `tclsh scripts/cputime.tcl FOLDER` from the run logs of trial 3 and of the tt mismatch run. ramp is the mean of its two ramp times, thresholds at tt the mean over the nominal run and 30 samples.

| bench | tt | ss_cold | ff_hot | ss_cross | ff_cross |
|---|---|---|---|---|---|
| supply | 28.9 | 28.3 | 31.4 | 31.3 | 29.4 |
| thresholds, nominal run | 27.2 | 29.0 | 25.7 | 24.7 | 20.8 |
| thresholds, 31 runs at tt | 20.2 mean, 29.8 longest | | | | |
| ramp, each run | 53.9 | 52.3 | 51.5 | 48.3 | 47.4 |
| ramp 10 us, 31 runs at ss_cross | | | | 44.5 mean, 58.7 longest | |
| wake | 132.4 | 128.9 | 151.8 | 121.5 | 138.8 |
| function | 214.6 | 210.9 | 262.0 | 200.3 | 289.1 |

function and wake take more than 2 minutes of one core, which is on signoff/pending. `.ci/run` on a clean clone of this revision took 30 min 38 s on eight cores (29 min 55 s on the revision before, whose circuit differs only in comments): 659 s for the rows and 1,178 s for the planted faults, most of it in the hysteresis fault, whose chattering comparator keeps each thresholds run busy for about 5 minutes.

## Records

doc/design_review.rst is the review table, with each finding of the plan's reviews, its fix as built and the run that covers it. doc/failures.rst keeps every design failure met, with its cause and fix. tests/cases holds two small decks: res_false_point.sp starts the current reference with its resistor top at 1000 V and shows that it returns, and latch_flip.sp takes the latches through the coarse reset release, where they flip at 10 us steps and hold at 2 us. tests/faults holds the planted faults, each a patch that signoff applies to a copy.
