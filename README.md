# tispor

tispor is a power-on reset and brown-out monitor hard macro in SKY130 for a 1.8 V always-on rail. It holds nRST low while VDD is too low for the always-on logic, raises BOD when the rail browns out while the monitor is settled, and raises READY once it has settled after power-up or wake-up. A self-biased beta-multiplier reference in weak inversion sets every current, so the macro draws about 120 nA while it watches the rail. The threshold is a third of VDD, taken from a stack of three diode-connected PMOS, compared with the gate-source voltage of a diode-connected nfet_01v8_lvt fed by the PTAT reference current. A fall-rate boost from a MIM capacitor on VDD speeds the comparator while the supply falls fast.

The circuit is hand-written SPICE on the kit's nfet_01v8, nfet_01v8_lvt, pfet_01v8, res_xhigh_po and cap_mim_m3_1. The matching-critical core (current reference, threshold reference, comparator and supply sense) is drawn in Magic from Tcl scripts in layout/, is DRC and LVS clean, and every row of the macro is simulated with those four blocks extracted, at the five corners of the lock (tt, ss_cold, ff_hot, ss_cross, ff_cross), over 30 mismatch samples at tt and over 12 at ff_cross, ff_hot and ss_cross. The coarse reset, timer, output block and top assembly are not drawn yet. With the core extracted every locked row is met, and signoff run ends SIGNOFF PASS on every configuration.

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

| row | limit | unit | netlist | tt | ss_cold | ff_hot | ss_cross | ff_cross |
|---|---|---|---|---|---|---|---|---|
| active_current | at most 250 | nA | core extracted | 119.25 |  |  |  |  |
| active_current_stretch | at most 120 (stretch) | nA | core extracted | 119.25 |  |  |  |  |
| powerdown_current | at most 20 | nA | core extracted | 0.085347 |  |  |  |  |
| falling_threshold | at least 1.20 at most 1.58 | V | core extracted | 1.4091 | 1.4971 | 1.3137 | 1.543 | 1.2606 |
| falling_threshold_mismatch | at least 1.20 at most 1.58 | V | core extracted | 1.3853 to 1.4315 (30) |  |  |  |  |
| falling_threshold_stretch | at least 1.30 at most 1.52 (stretch) | V | core extracted | 1.4091 | 1.4971 | 1.3137 | 1.543 | 1.2606 |
| rising_threshold | at most 1.67 | V | core extracted | 1.4747 | 1.561 | 1.3831 | 1.6092 | 1.3278 |
| rising_threshold_mismatch | at most 1.67 | V | core extracted | 1.4514 to 1.4943 (30) |  |  |  |  |
| hysteresis | at least 30 at most 90 | mV | core extracted | 65.591 | 63.859 | 69.352 | 66.195 | 67.208 |
| reset_hold | at most 10 | % | core extracted | 0.00022551 to 0.00066016 (2) | 0.00019341 to 0.00097833 (2) | 0.00028604 to 0.00050573 (2) | 0.00015578 to 0.0009825 (2) | 0.00027012 to 0.000387 (2) |
| startup | at most 100 | us | core extracted | 0 to 47.94 (2) | 0 to 76.66 (2) | 0 to 28.08 (2) | 0 to 51.64 (2) | 0 to 51.08 (2) |
| ready_time | at most 100 | us | core extracted | 50.879 to 51.198 (2) | 79.931 to 80.239 (2) | 30.952 to 31.143 (2) | 54.288 to 54.722 (2) | 54.146 to 54.459 (2) |
| ready_no_bod | at most 10 | % | core extracted | 0.0005601 to 0.0016739 (3) | 0.0003985 to 0.0015681 (3) | 0.00085715 to 0.0018884 (3) | 0.00039738 to 0.0012665 (3) | 0.00061182 to 0.0020308 (3) |
| reference_stability | at most 1 | mV | core extracted | 0.48773 | 0.070337 | 0.032676 | 0.042561 | 0.591 |
| function_typical | at most 0 |  | core extracted | 0 |  |  |  |  |
| function | at most 0 |  | core extracted | 0 | 0 | 0 | 0 | 0 |
| model_agreement | at most 15 | mV | core extracted | 0.04 | 1.01 | 0.52 | 0.32 | 0.1 |
| release_fast_ramp | at most 1 | us | core extracted | 0.01 | 0 | 0 | 0 | 0 |
| tap_ratio | at least 0.32 at most 0.35 |  | core extracted | 0.33332 | 0.33247 | 0.33331 | 0.33056 | 0.33332 |
| model_fast_fall | at most 20 | mV | core extracted | 0.03 | 1.013 | 0.597 | 0.248 | 0.146 |
| function_restart | at most 0 |  | core extracted | 0 | 0 | 0 | 0 | 0 |
| function_power_down | at most 0 |  | core extracted | 0 | 0 | 0 | 0 | 0 |
| function_brownout | at most 0 |  | core extracted | 0 | 0 | 0 | 0 | 0 |
| function_droop | at most 0 |  | core extracted | 0 | 0 | 0 | 0 | 0 |
| function_dip_fast | at most 0 |  | core extracted | 0 | 0 | 0 | 0 | 0 |
| function_dip | at most 0 |  | core extracted | 0 | 0 | 0 | 0 | 0 |
| function_dip_slow | at most 0 |  | core extracted | 0 | 0 | 0 | 0 | 0 |
| ready_time_pulses | at most 100 | us | core extracted | 50.953 to 50.997 (3) | 79.965 to 80.062 (3) | 30.996 to 31.039 (3) | 54.835 to 54.869 (3) | 54.221 to 54.3 (3) |
| ready_no_bod_pulses | at most 10 | % | core extracted | 0.00056012 to 0.0016433 (4) | 0.00039849 to 0.0016061 (4) | 0.00085711 to 0.0016582 (4) | 0.00039733 to 0.0016026 (4) | 0.00061176 to 0.0024245 (4) |
| ready_time_restart | at most 100 | us | core extracted | 50.945 to 51.017 (2) | 79.896 to 80.106 (2) | 30.996 to 31.057 (2) | 54.802 to 54.906 (2) | 54.234 to 54.306 (2) |
| ready_no_bod_restart | at most 10 | % | core extracted | 0.00056012 to 0.0016473 (3) | 0.00039866 to 0.0015654 (3) | 0.00085698 to 0.0017074 (3) | 0.00039766 to 0.0015512 (3) | 0.00061211 to 0.0022367 (3) |
| slow_pass_nrst_falls | at least 1 at most 1 |  | core extracted | 1 | 1 | 1 | 1 | 1 |
| slow_pass_nrst_rises | at least 1 at most 1 |  | core extracted | 1 | 1 | 1 | 1 | 1 |
| slow_pass_bod_rises | at least 1 at most 1 |  | core extracted | 1 | 1 | 1 | 1 | 1 |
| slow_pass_bod_falls | at least 1 at most 1 |  | core extracted | 1 | 1 | 1 | 1 | 1 |
| powerup_outputs_low | at most 10 | % | core extracted | 3.741 | 3.8538 | 3.8674 | 3.861 | 3.8726 |
| slow_rise_nrst_rises | at least 1 at most 1 |  | core extracted | 1 | 1 | 1 | 1 | 1 |
| slow_rise_nrst_falls | at least 0 at most 0 |  | core extracted | 0 | 0 | 0 | 0 | 0 |
| slow_rise_bod_rises | at least 1 at most 1 |  | core extracted | 1 | 1 | 1 | 1 | 1 |
| slow_rise_bod_falls | at least 1 at most 1 |  | core extracted | 1 | 1 | 1 | 1 | 1 |
| slow_rise_outputs_low | at most 10 | % | core extracted | 3.7333 | 3.8818 | 3.6484 | 3.8818 | 3.4415 |
| fast_fall_assert | at least 1.215 | V | core extracted |  |  | 1.2319 to 1.2792 (12) |  | 1.2214 to 1.2632 (12) |
| kick_falling | at least 0 | mV | core extracted | 7.6266 | 4.0562 | 12.926 | 3.9071 | 5.9772 |
| kick_rising | at least 0 | mV | core extracted | 10.943 | 9.526 | 14.117 | 6.2551 | 13.214 |
| falling_threshold_ss_cross_samples | at least 1.2 at most 1.58 | V | core extracted |  |  |  | 1.5187 to 1.5525 (12) |  |
| rising_threshold_ss_cross_samples | at most 1.67 | V | core extracted |  |  |  | 1.5857 to 1.6203 (12) |  |

The table is printed by `tclsh scripts/results.tcl "core extracted=CI_CSV"` from the values.csv that `signoff run signoff/tispor.toml` left in `.ci/run` on a clean clone of main at commit ee0474a, with the current reference, threshold reference, comparator and sense extracted (capacitance only) and the coarse reset, timer and output block from their schematic. model_agreement and model_fast_fall compare the model, fitted at each corner on that netlist, with the macro's slow fall and its 10 us fall. A count in parentheses is the number of values behind a range (ramp times, wake-ups or mismatch samples). The rows after tap_ratio, and release_fast_ramp and tap_ratio themselves, are project rows of signoff/tispor.toml. The commits after ee0474a change only documents, the pending list and the comparator's layout picture.

Every locked row and every project row is met at the five corners and over their samples with the core extracted, and that CI run ended SIGNOFF PASS on every configuration, with the four planted faults of the drawn blocks and the two of the macro (BOD without READY, caught by powerup_outputs_low, and the sense tap moved, which the model's row catches) all caught. It took 34 min 9 s on eight cores, over the 30 minutes aimed at, which is on signoff/pending with the benches that still take more than 2 minutes of one core. On the 10 us fall the 12 samples at ff_cross assert at a mean of 1.2483 V with a sigma of 13.1 mV, and at ff_hot at 1.2619 V with 14.6 mV. The changes of this revision (three quarters of fall feed-forward, the hyst_b kick onto CMP, the brown-out latch held low while its enable is closed and 53 fF on each reset latch node) and their causes are in doc/failures.rst, and doc/design_review.rst maps each finding to its rows.

The schematic of this revision was run once with every bench at the five corners (`signoff sim signoff/tispor.toml BENCH --schematic --samples 0`). It meets every row but reset_hold on the 1 ms rise at tt, ff_hot and ff_cross, listed with its cause on signoff/pending (schematic_misses).

| further run, core extracted | tt | ss_cold | ff_hot | ss_cross | ff_cross |
|---|---|---|---|---|---|
| VDD at nRST assertion, 10 us fall (V) | 1.386 | 1.436 | 1.267 | 1.454 | 1.248 |
| VDD at the comparator input's crossing, 10 us fall (V) | 1.368 | 1.488 | 1.247 | 1.539 | 1.231 |
| VDD at nRST assertion, 1 ms fall (V) | 1.393 | 1.480 | 1.298 | 1.533 | 1.245 |
| boost diode current at the trip, 10 us fall (nA) | 169 | 56 | 173 | 19 | 180 |
| rising threshold on the 10 ms rise (V) | 1.4807 | 1.5637 | 1.3898 | 1.6213 | 1.3346 |
| tap ratio at that release | 0.3329 | 0.3337 | 0.3329 | 0.3317 | 0.3327 |
| kick bench: schmitt hysteresis referred to CMP (mV) | 5.27 | 7.22 | 3.15 | 5.37 | 4.22 |
| CMP pushed back towards good after a falling trip (mV) | -2.35 | 3.17 | -9.78 | 1.47 | -1.76 |
| CMP pushed back towards bad after a rising trip (mV) | -5.67 | -2.30 | -10.97 | -0.88 | -9.00 |
| spike towards the old decision within 10 ns, falling / rising trip (mV) | 5.0 / 1.4 | 6.8 / 2.9 | 4.0 / 0 | 8.3 / 10.4 | 4.3 / 0 |

The further runs are the ramp and kick benches' printed figures in the same CI run. The ramp bench reads VDD on a 0.1 us output grid, so its assertion voltages on the 10 us fall are quantised to about 18 to 20 mV, and the fall bench's 10 ns grid gives the sampled figures above. A negative push is towards the new decision. The spikes last while HYST has switched and hyst_b has not, and no edge count of the thresholds bench or of the 10 ms and 30 ms rises shows a second crossing.

## Use

signoff is a tool that the project needs. It must be on the PATH, with ngspice and the SKY130 kit under `PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off.

```
make            # whole-circuit power-up, droop and brown-out at tt, prints when nRST, BOD and READY change
make test       # the model's and the calculation sheet's tests, then signoff run on every configuration in signoff/, which .ci/run calls
make model-test # the real-number model's Icarus bench and its planted faults (model/README.md), without the kit
make calc-test  # the hand-calculation sheet's tcltest suite (calc/README.md), without the kit
make calc       # the hand-calculation sheet against the operating point of a power-up at tt
make layout     # the drawn blocks' GDS in build/gds, from the Magic scripts in layout/
make plots      # the layout pictures in doc/plots, with KLayout's Python module ($PYTHON_EXE)
make datasheet-plots # the datasheet's waveform and threshold plots, with gnuplot
make records    # the model fitted at every corner on a 10 ms ramp and a slow droop, the same on the transistors at tt, VREF over temperature
make tolerance  # every bench at tt with reltol=1e-4 and a quarter of each maximum step, against the configured set
make rise30     # 30 ms rises from 0 V at the five corners, with the edges of nRST and BOD counted
make latch-charge # 10 fC into every latch node with the enables closed, 960 cases (part of make test)
```

Magic, netgen and KLayout must be on the PATH as well, and Icarus Verilog (iverilog and vvp) and patch for the model. `make test` runs the model's Icarus bench, the tests of the calculation sheet, of the model's fall fit, of the edge counter and of the latch charge decks, then the charge decks themselves, builds the layout and then runs the drawn blocks' own configurations (signoff/tispor_vref.toml, tispor_sense.toml, tispor_comp.toml, tispor_bias.toml) before the macro's, signoff/tispor.toml.

## Layout

doc/layout.rst describes how each drawn block is placed, with its picture. Each block's configuration holds DRC, LVS, extraction and its own rows from a short bench in bench/block_*.sp:

| configuration | row | reason for the limit |
|---|---|---|
| tispor_bias | reference_current | 10 nA at 27 C, PTAT, with the resistor's ±15 % corners |
| tispor_vref | vref | the falling-threshold window divided by the tap's ratio of three |
| tispor_comp | comp_offset | 15 mV at VDD through the tap |
| tispor_comp | comp_hysteresis | the hysteresis row's 30 to 90 mV divided by three |
| tispor_sense | sense_tap_ratio | a third of VDD within leakage and capacitor mismatch |

| row | limit | unit | netlist | tt | ss_cold | ff_hot | ss_cross | ff_cross |
|---|---|---|---|---|---|---|---|---|
| reference_current | at least 7 at most 14 | nA | layout | 10.001 | 7.8898 | 13.577 | 10.738 | 9.8139 |
| vref | at least 0.400 at most 0.527 | V | layout | 0.46836 | 0.50335 | 0.42781 | 0.50335 | 0.42769 |
| comp_offset | at least -5 at most 5 | mV | layout | 2.8675 | 3.5425 | 2.5025 | 3.5975 | 2.4775 |
| comp_hysteresis | at least 10 at most 30 | mV | layout | 21.6 | 21.325 | 22.596 | 21.27 | 22.634 |
| sense_tap_ratio | at least 0.32 at most 0.35 |  | layout | 0.33333 | 0.33333 | 0.33331 | 0.33333 | 0.33332 |

The block figures come from the blocks' own `signoff run` in the same CI run, on their extracted netlists ("layout"). The comparator's offset rose by about 1 mV with the three quarters of fall feed-forward, whose rest current flows into the reset side while the decision is good. Each block bench feeds VBP from a diode-connected reference unit carrying the design current (10 nA at 27 C, PTAT), so the row judges that block alone.

The planted faults are in tests/faults. input_finger_swapped.patch puts the gate of one finger of the input pair on INN in the layout script, and LVS catches it. hysteresis_wrong_side.patch and sense_tap_moved.patch change the schematic and the layout script together, so LVS passes under them, and the comparator's comp_hysteresis and the sense's sense_tap_ratio catch them. bod_without_ready.patch changes the output block's schematic so that BOD no longer waits for READY, and powerup_outputs_low on the thresholds bench's power-up catches it. The model has planted faults of its own in model/faults, which `make model-test` applies to a copy and requires its Icarus bench to report.

## Model and hand calculation

model/tispor.sv is a real-number SystemVerilog model of the macro for chip simulations and long records, with the divider ratio, VREF, hysteresis, falling response, coarse level, reference start-up and READY timer as parameters (model/README.md). Its own Icarus bench, model/tb_tispor.sv, checks power-ups on 10 us, 1 ms and 10 ms ramps, PD pulses, brown-outs and recovery and fails on any unknown output above the coarse level. The bench named model in signoff/tispor.toml fits the parameters at each corner from block simulations on the extracted core, runs the model on a slow fall and holds its falling threshold within 15 mV of the macro's (model_agreement, 0.14 to 3 mV at the five corners in the CI run named under Results). The planted sense-tap fault moves the model's fitted tap and threshold and fails that row.

calc/ holds the hand-calculation sheet: square-law and weak-inversion estimates of every transistor, with body effect and ro = VA/ID, beside the operating point of the running macro at tt, with the deviation, a likely cause and a region check (calc/README.md). At tt 289 of 290 transistors sit in their intended region, and the main bias devices agree within 10 %.

doc/datasheet.md is the datasheet, with its plots made by `make datasheet-plots`.

## Benches

Each bench of signoff/tispor.toml is a plain ngspice deck on the whole macro. VDD comes through 10 Ω and PD through 1 kΩ with 1 ns edges, and nRST, BOD and READY each drive 50 fF and a kit inverter. Every bench powers the macro up from 0 V before it measures. The extracted blocks keep their net names but not their device names, so the thresholds and ramp benches read the currents of the tap's lower stack device and capacitor and of the boost diode from copies of those devices, driven at the same node through a buffer.

| bench | stimulus | figures |
|---|---|---|
| supply | power-up, 200 us average after READY, then 10 ms of PD high averaged over its last millisecond | iactive_na, ipd_na, tap_ratio |
| thresholds | power-up, a coarse pass at 2 V/ms between 1.18 and 1.70 V, then a slow pass at 1 mV/ms across each coarse trip only | vfall_v, vrise_v, hyst_mv, tail_vsd_v, tap_ratio, tap_cap_share, edges of nRST and BOD on the slow pass, ready_low_pct on the power-up |
| ramp | 10 ms rise from 0 V, then 0 to VDD in tramp and back, tramp 10 us or 1 ms | nrst_low_pct, ready_us, vrise_slow_v, tap_release, vassert_v, vtrip_v, assert_delay_us, release_lag_us, edges of nRST and BOD and ready_low_pct on the 10 ms rise |
| fall | power-up, then VDD from vdd to 0 V in 10 us, the fall read on a 10 ns grid | vassert_v, vtrip_v, assert_delay_us |
| kick | current reference, threshold reference, comparator and output block with HYST driven by a source: the trips found on slow input ramps, then INP held 0.1 mV past each trip while HYST switches | schmitt_cmp_mv, kick_fall_mv, kick_rise_mv, margin_fall_mv, margin_rise_mv, spike_fall_mv, spike_rise_mv |
| wake | power-up with PD high, PD falls, a 100 us PD pulse, a 1 us pulse 20 us into a wake-up | ready_us from every last PD fall, bod_peak_pct, vbn_ripple_mv |
| wake_pulses, wake_restart | the other PD pulses of the wake-up cases: 10 and 3 us pulses 20 us into a wake-up, 1, 3 and 10 us pulses after READY | ready_us, bod_peak_pct |
| function | power-up, 100 us and 0.5 us PD pulses, supply steps between 1.98 and 1.71 V in 1 us | errors |
| function_restart, function_power_down, function_brownout, function_droop, function_dip_fast, function_dip, function_dip_slow | the other function cases, one group a deck: PD pulses during a wake-up and in power-down, droops to 1.25 and 1.15 V in power-down, fast dips inside the hysteresis band after a brown-out, a slow droop to 1.15 V, droops to 0.8 and 1.1 V returning 20 mV under the falling threshold, dips to 0.5 V on 10 us, 100 us and 1 ms ramps | errors |
| powerup | power-up, droop to 1.55 V, brown-out to 1.25 V, recovery | events of nRST, BOD and READY |
| model | a command (scripts/model_bench.tcl): block decks at the corner, the whole macro on the 10 us fall and the thresholds bench's slow fall, the fitted model in Icarus on both | vfall_error_mv, vassert_error_mv, the fitted parameters |

Edges are counted by scripts/edges.tcl, which the thresholds and ramp benches run after ngspice on the tables they write, at every saved point, so a release, re-assertion and release within a step is not hidden by a last-crossing measure. The locked rows read the function and wake decks. The decks split from them are held to the same limits by project rows of the same name.

The function bench captures the falling threshold of its own run on the slow droop (the supply is tracked until nRST falls) and places the returns of its deep droops and the hysteresis-band case relative to that capture, so each corner and sample is tested just below its own threshold. In ramp, the rising threshold is the slow rise's last release before the hold, and the slow rise itself counts in nrst_low_pct from 0.8 V up to it. vtrip_v is the VDD at which the comparator input changes sign on the 10 us fall, and assert_delay_us the time from there to nRST.

### Simulator options

One option set serves every bench: `gmin=1e-15 method=gear trtol=1 reltol=1e-4 chgtol=1e-17` in signoff/spice.toml, which every configuration includes and where each option has its reason. Every bench that holds a latch state steps at most 2 us. The slow sweeps of the thresholds bench step at most 100 us, with READY high and both latches open. The set was chosen on the schematic of the previous revision by three recorded trials of every bench at the five corners (`signoff sim ... --corner tt,ss_cold,ff_hot,ss_cross,ff_cross --samples 0`), and it has not been tried again with the core extracted.

| trial | options and steps | outcome |
|---|---|---|
| 1 | reltol 1e-4, chgtol 1e-17, the benches' earlier steps (10 us ramp, 5 us function, 20 and 500 us thresholds) | ramp at ss_cold 101 % (reset_hold), function 1 error at every corner; wake took 214 to 296 s |
| 2 | reltol 1e-4, default chgtol, 2 us steps | both latches flipped 25 us into the first wake-up at ss_cold and ff_cross (ready_no_bod 101.6 %), function 1 to 3 errors |
| 3 | reltol 1e-4, chgtol 1e-17, 2 us steps | every locked row met at the five corners but function, whose one miss per corner was a fault of the bench's check (nRST released while READY stayed high through a droop), mended afterwards |

On that revision `make tolerance` reran every bench at tt with reltol=1e-4 and a quarter of each maximum step. Because the option set already holds reltol=1e-4, that run quarters only the steps. The largest moves were 0.68 mV on the 10 ms rise's threshold (ramp, vrise_slow_v), 0.03 us on READY (wake, ready_us), 0.014 mV on the hysteresis and 0.02 us on the powerup events; function's errors stayed 0. The report is written to build/tolerance/report.txt.

### CPU time

Analysis time that ngspice reports for one run (one thread), printed by `tclsh scripts/cputime.tcl build/signoff/tispor` from the run logs of `.ci/run` on a clean clone of commit ee0474a, with the core extracted and eight runs sharing eight cores. A cell with several runs gives their mean, with the count and the longest. thresholds counts the rerun under the planted BOD fault, and ramp its two ramp times.

| bench | tt | ss_cold | ff_hot | ss_cross | ff_cross |
|---|---|---|---|---|---|
| fall |  |  | 50.2 (12 runs, longest 60.3) |  | 52.6 (12 runs, longest 66.9) |
| function | 119.5 | 107.0 | 134.2 | 161.2 | 133.0 |
| function_brownout | 132.7 | 146.1 | 129.8 | 116.0 | 126.8 |
| function_dip | 59.1 | 73.5 | 228.1 | 58.9 | 143.9 |
| function_dip_fast | 61.1 | 73.3 | 76.5 | 71.5 | 113.0 |
| function_dip_slow | 74.6 | 59.5 | 120.3 | 61.6 | 99.1 |
| function_droop | 129.6 | 95.5 | 73.4 | 79.5 | 71.9 |
| function_power_down | 136.7 | 139.6 | 134.7 | 149.5 | 153.8 |
| function_restart | 137.0 | 129.0 | 111.3 | 141.9 | 115.8 |
| kick | 39.4 | 44.1 | 35.9 | 44.6 | 37.5 |
| ramp | 124.5 (2 runs, longest 131.0) | 125.1 (2 runs, longest 126.4) | 142.9 (2 runs, longest 145.6) | 133.3 (2 runs, longest 141.7) | 98.2 (2 runs, longest 102.9) |
| supply | 47.2 | 97.1 | 46.0 | 67.9 | 74.3 |
| thresholds | 28.4 (32 runs, longest 41.6) | 36.5 (2 runs, longest 45.9) | 34.1 (2 runs, longest 39.1) | 28.0 (14 runs, longest 48.5) | 31.2 (2 runs, longest 37.8) |
| wake | 107.6 | 120.3 | 116.2 | 91.0 | 109.3 |
| wake_pulses | 115.2 | 92.4 | 98.0 | 113.7 | 100.8 |
| wake_restart | 68.3 | 82.0 | 70.3 | 89.1 | 86.5 |

The model bench's decks print no analysis time; the whole command took 81 to 95 s of one core a corner in `signoff sim` runs with two runs at a time. Under the CI run's load a deck takes up to twice as long as alone. Run alone (`signoff sim ... --samples 0`, two runs at a time on a shared machine) the function and wake decks take 42 to 101 s, except function_dip at ff_hot (180 s) and ff_cross (144 s) and function_dip_slow at ff_cross (114 s), and ramp 62 to 96 s. The decks over 2 minutes are on signoff/pending (bench_cpu_time). `.ci/run` on a clean clone of main at commit ee0474a took 34 min 9 s on eight cores, 1,667 s of it for the macro's rows and 266 s for its two planted faults, and is on signoff/pending (ci_time).

## Long records

The records are made outside CI by `make records PDK_ROOT=/opt/pdk`, which writes build/records/. `make records-fit` runs `signoff sim signoff/tispor.toml model --corner X` at each corner in turn, so the model's parameters are fitted from the extracted core (the coarse reset, timer and output block from their schematic). `make records-model` then drives the model through model/tb_records.sv: a 10 ms ramp from 0 V to the corner's VDD, a 2 ms hold, and a droop to 1.15 V and back over 50 ms each way. `make records-macro` runs the same stimulus at tt on the schematic of the whole macro (`ngspice -b records/ramp_droop.sp`, 126 s of analysis). `make records-reference` powers up the current reference and threshold reference on the schematic at tt with a transient (records/reference.sp) and reads them at 2 ms. The falling threshold it prints is VREF divided by the model bench's tap ratio at tt, 0.333199.

The tables come from one `make records` run of 14 min on one core at commit dcd45ee. On the 10 ms ramp at tt the schematic releases nRST 12.8 mV below the model's rising threshold, and the cause has not been looked into.

| event, model (VDD in V, time in ms) | tt | ss_cold | ff_hot | ss_cross | ff_cross |
|---|---|---|---|---|---|
| READY and BOD rise, ramp | 0.9517, 5.287 | 1.0330, 6.041 | 0.8243, 4.163 | 1.0281, 6.012 | 0.8266, 4.834 |
| nRST rises, BOD falls, ramp | 1.4742, 8.190 | 1.5604, 9.125 | 1.3854, 6.997 | 1.6084, 9.406 | 1.3263, 7.756 |
| nRST falls, BOD rises, droop | 1.4046, 42.413 | 1.4917, 31.492 | 1.3077, 52.497 | 1.5383, 27.330 | 1.2576, 52.393 |
| nRST rises, BOD falls, return | 1.4742, 86.936 | 1.5603, 98.635 | 1.3853, 76.173 | 1.6083, 102.918 | 1.3262, 77.736 |

| event at tt | model VDD (V) | schematic VDD (V) | difference (mV) | model (ms) | schematic (ms) |
|---|---|---|---|---|---|
| BOD rises, ramp | 0.9517 | 0.9515 | 0.2 | 5.287 | 5.286 |
| READY rises, ramp | 0.9517 | 0.9518 | -0.1 | 5.287 | 5.288 |
| nRST rises, BOD falls, ramp | 1.4742 | 1.4614 | 12.8 | 8.190 | 8.119 |
| nRST falls, BOD rises, droop | 1.4046 | 1.4078 | -3.2 | 42.413 | 42.164 |
| nRST rises, BOD falls, return | 1.4742 | 1.4798 | -5.6 | 86.936 | 87.371 |

`make rise30` runs the ramp bench's slow rise stretched to 30 ms from 0 V at the five corners (`signoff sim ... ramp --at t1=30m --at tramp=10u`, core extracted) and counts the crossings of nRST and BOD through half of VDD at every saved point. On the netlists of this revision each 30 ms rise took 89 to 184 s of analysis:

| corner | nRST rises | nRST falls | BOD rises | BOD falls | nRST or BOD while READY is low (% of VDD) |
|---|---|---|---|---|---|
| tt | 1 | 0 | 1 | 1 | 3.73 |
| ss_cold | 1 | 0 | 1 | 1 | 3.89 |
| ff_hot | 1 | 0 | 1 | 1 | 2.06 |
| ss_cross | 1 | 0 | 1 | 1 | 3.89 |
| ff_cross | 1 | 0 | 1 | 1 | 1.88 |

The kit's res_xhigh_po computes its body resistance from an expression, and ngspice then drops the model's temperature coefficient, so the simulated reference current is PTAT: it rises by 1.145 from 27 to 70 C, against 1.143 for absolute temperature. The sensitivity run scales the length of all 20 res_xhigh_po segments (loop and run detector) by 1 + tc1 (T - 27 C) with tc1 = -2.5e-3 per kelvin, the coefficient that the design's budget assumes. The kit's model card gives it as an expression, which was not evaluated here.

| temperature (C), schematic, tt | reference current (nA) | VREF (V) | falling threshold (V) | with tc1: current (nA) | VREF (V) | falling threshold (V) |
|---|---|---|---|---|---|---|
| 0 | 9.359 | 0.48113 | 1.4440 | 8.756 (-6.4 %) | 0.47794 | 1.4344 (-9.6 mV) |
| 27 | 10.286 | 0.46969 | 1.4096 | | | |
| 50 | 11.079 | 0.46061 | 1.3824 | | | |
| 70 | 11.778 | 0.45314 | 1.3600 | 13.224 (+12.3 %) | 0.45998 | 1.3805 (+20.5 mV) |

With the coefficient the falling threshold moves 20.5 mV up at 70 C and 9.6 mV down at 0 C, so the 0 to 70 C spread at tt shrinks from 84 to 54 mV. Over the last 0.2 ms every reference run moved less than 0.003 % in current and 0.002 mV in VREF. The transistor ramp and droop were not run on the extracted layout or at corners other than tt, and the temperature runs were made at tt only.

## Records

doc/design_review.rst is the review table, with each finding of the plan's reviews and of the drawn core, its fix as built and the run that covers it. doc/layout.rst describes the drawn blocks. doc/failures.rst keeps every design failure met, with its cause and fix. tests/cases holds the project's own test inputs. res_false_point.sp starts the current reference with its resistor top at 1000 V and shows that it returns. run_detector_trip.sp prints the run detector's rising and falling trips as a share of the running unit current. latch_flip.sp and latch_flip_paths.sp repeat the brown-out latch flip of a 10 ms rise at ff_hot (a rejected 2 us step whose retry starts from the loaded state, doc/failures.rst), which the latch as built no longer shows. latch_ready.sp loads the reset latch 1.89 us before READY by the same mechanism and is a miss that is kept, listed on signoff/pending (reset_latch_early_load) and not run by CI. model_fit/ holds the fall fit's known, garbled and missing inputs. tests/faults holds the planted faults, each a patch that signoff applies to a copy.
