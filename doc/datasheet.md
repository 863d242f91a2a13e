# tispor datasheet

tispor is a power-on reset and brown-out monitor hard macro in SKY130 for a 1.8 V always-on rail. It holds nRST low while VDD is too low for the always-on logic, raises BOD when the rail browns out after the monitor has settled, and raises READY once it has settled after a power-up or a wake-up. A self-biased beta-multiplier reference in weak inversion sets every current, and the macro draws about 120 nA at 1.8 V and 27 C while it monitors the rail. The threshold is set by comparing a third of VDD, taken from a stack of three diode-connected PMOS, with the gate-source voltage of a diode-connected nfet_01v8_lvt biased by the PTAT reference current. A MIM capacitor on VDD boosts the comparator while the supply falls fast. PD stops the reference and parks the outputs, and the macro then draws well under 1 nA at 27 C.

The circuit uses the kit's nfet_01v8, nfet_01v8_lvt, pfet_01v8, res_xhigh_po and cap_mim_m3_1. The current reference, threshold reference, comparator and supply sense are drawn. The coarse reset, READY timer, output block and top assembly are not drawn yet (see Open items).

## Pins

| pin | direction | active | description |
|---|---|---|---|
| VDD | supply | | 1.8 V always-on rail, 1.71 to 1.98 V in operation |
| VSS | ground | | |
| PD | input | high | power-down, stops the reference and parks the outputs |
| nRST | output | low | reset for the always-on logic |
| BOD | output | high | brown-out flag |
| READY | output | high | the reference and the timer have settled |

The outputs are full-swing CMOS drivers. Every bench loads each output with 50 fF and a sky130_fd_sc_hd__inv_1, feeds VDD through 10 Ω and drives PD through 1 kΩ with 1 ns edges.

## Operation

The coarse reset clears both output latches while VDD is below about 0.94 V (the design value of the coarse reset's schematic at tt, which no row measures). Above it, the current reference starts once PD is low, and the run detector raises RUN when the reference carries its running current. The READY timer then counts, and READY rises when it expires. While READY is high the comparator's decision reaches the output latches, so nRST follows the supply with the hysteresis of the comparator and BOD is its inverse. While READY is low the reset latch holds its state and the brown-out latch is held low, so BOD is never high without READY.

| state | condition | nRST | BOD | READY |
|---|---|---|---|---|
| power-up, below the coarse reset | VDD under about 0.94 V | low | low | low |
| power-up, starting | reference and timer not settled | low | low | low |
| power-up, fast rise | VDD above the rising threshold when READY rises | high with READY | low | high |
| power-up, slow rise | READY rises before VDD reaches the rising threshold | low | high | high |
| monitoring | VDD above the falling threshold | high | low | high |
| brown-out | VDD below the falling threshold while READY is high | low | high | high |
| recovery | VDD back above the rising threshold | high | low | high |
| deep droop | VDD below the coarse reset | low | low | low |
| power-down | PD high | held | low | low |
| wake-up | PD low, reference and timer not settled | held | low | low |
| wake-up done | READY rises | decision | decision | high |

On a slow rise BOD rises with READY and nRST is released when VDD crosses the rising threshold, where BOD falls. In the datasheet run of the ramp bench at tt (core extracted, below) READY rose at VDD = 0.963 V and BOD 9 ns after it, and both stayed high with nRST low until VDD reached 1.481 V. After a droop below the coarse reset the power-up sequence repeats, and nRST is released only with READY.

While PD is high, READY and BOD are low and nRST keeps the level it had when PD rose. The park of the comparator's gain stage waits until the reset latch has closed, so a power-down never reaches nRST through the decision path. At the end of a wake-up READY rises and the latches take the decision. If VDD is good nRST stays high (or rises with READY after a power-up in power-down) and BOD stays low. If VDD is below the falling threshold when READY rises, nRST falls and BOD rises. The function bench covers these cases, including droops to 1.25 and 1.15 V in power-down and PD pulses of 0.5 to 10 us during a wake-up.

![Power-up, droop, brown-out and recovery](plots/powerup.png)

The powerup bench at tt from a signoff sim run for this datasheet, with the current reference, threshold reference, comparator and sense extracted and the coarse reset, timer and output block from their schematic (core extracted). VDD rises to 1.8 V in 100 us, droops to 1.55 V at 400 us, browns out to 1.25 V at 700 us and recovers at 900 us. nRST and READY rose at 129.5 us. nRST fell and BOD rose at 715.5 us (VDD 1.374 V on the 20 us fall), and nRST rose and BOD fell at 912.1 us (VDD 1.582 V on the 20 us rise). The droop to 1.55 V changed nothing.

## Electrical characteristics

Unless noted, every figure is from the CI signoff run (`signoff run signoff/tispor.toml` in `.ci/run` on a clean clone of commit ee0474a) with the core extracted. In that netlist the current reference, threshold reference, comparator and supply sense are extracted from their layout (capacitance only), and the coarse reset, timer, output block and the wires between blocks come from their schematic. The netlist column of the run's values.csv reads "schematic" for every row, because part of the macro is simulated from its schematic. The drawn blocks were extracted in every run. Min and max are taken over the five corners, and typ is tt. The limits are those of the signoff configuration. A row judged at tt only is marked "tt" in the limit column, and its other corners are the bench's printed figures from the same run.

| corner | process | VDD (V) | temperature (C) | res and cap |
|---|---|---|---|---|
| tt | tt | 1.80 | 27 | typical |
| ss_cold | ss | 1.71 | 0 | high |
| ff_hot | ff | 1.98 | 70 | low |
| ss_cross | ss | 1.71 | 0 | low |
| ff_cross | ff | 1.71 | 70 | high |

| parameter | min | typ | max | unit | limit |
|---|---|---|---|---|---|
| active current, PD low, READY high | 95.9 | 119.3 | 208.5 | nA | at most 250 (tt), stretch 120 (tt) |
| power-down current, PD high | 0.033 | 0.085 | 5.28 | nA | at most 20 (tt) |
| falling threshold | 1.261 | 1.409 | 1.543 | V | 1.20 to 1.58, stretch 1.30 to 1.52 |
| rising threshold | 1.328 | 1.475 | 1.609 | V | at most 1.67 |
| hysteresis | 63.9 | 65.6 | 69.4 | mV | 30 to 90 |
| tap ratio, VSENSE / VDD while monitoring | 0.3306 | 0.3333 | 0.3333 | | 0.32 to 0.35 |
| reference ripple, VBN peak to peak after start-up | 0.033 | 0.488 | 0.591 | mV | at most 1 |
| READY after PD falls | 30.95 | 50.88 to 51.20 | 80.24 | us | at most 100 |
| VDD at nRST assertion, 10 us fall, 12 samples at ff_cross and ff_hot | 1.221 | | 1.279 | V | at least 1.215 (project row) |

| parameter | tt | ss_cold | ff_hot | ss_cross | ff_cross |
|---|---|---|---|---|---|
| active current (nA) | 119.3 | 95.9 | 208.5 | 124.6 | 131.3 |
| power-down current (nA) | 0.085 | 0.034 | 5.28 | 0.033 | 4.20 |
| falling threshold (V) | 1.409 | 1.497 | 1.314 | 1.543 | 1.261 |
| rising threshold (V) | 1.475 | 1.561 | 1.383 | 1.609 | 1.328 |
| hysteresis (mV) | 65.6 | 63.9 | 69.4 | 66.2 | 67.2 |
| tap ratio | 0.3333 | 0.3325 | 0.3333 | 0.3306 | 0.3333 |
| reference ripple (mV) | 0.488 | 0.070 | 0.033 | 0.043 | 0.591 |

The thresholds are measured by the thresholds bench on a slow pass at 1 mV/ms across each trip. The currents are averaged by the supply bench over 200 us after READY, and over the last millisecond of 10 ms with PD high.

Over fixed-seed mismatch samples (thresholds bench, same CI run), 30 at tt and 12 at ss_cross, where the window's top is nearest:

| parameter | corner | min | mean | max | unit | limit |
|---|---|---|---|---|---|---|
| falling threshold | tt | 1.385 | 1.410 | 1.432 | V | 1.20 to 1.58 |
| rising threshold | tt | 1.451 | 1.475 | 1.494 | V | at most 1.67 |
| hysteresis | tt | 61.3 | 65.5 | 69.1 | mV | 30 to 90 |
| falling threshold | ss_cross | 1.519 | 1.541 | 1.553 | V | 1.20 to 1.58 |
| rising threshold | ss_cross | 1.586 | 1.608 | 1.620 | V | at most 1.67 |
| hysteresis | ss_cross | 63.8 | 66.8 | 70.2 | mV | 30 to 90 |

The falling threshold over mismatch at ff_cross is not a row. The fall bench's 12 samples there assert nRST on a 10 us fall at 1.221 to 1.263 V, a mean of 1.248 V and a sigma of 13.1 mV (Supply ramps).

![Thresholds at the five corners](plots/thresholds.png)

Falling and rising thresholds at the five corners from the values.csv of the CI signoff run (core extracted), with the spread of the 30 mismatch samples at tt drawn beside the tt points. The band is the 1.20 to 1.58 V window of the falling threshold and the dashed line the 1.67 V limit of the rising threshold.

## Supply ramps

The ramp bench first raises VDD from 0 V in 10 ms, then takes it from 0 V to VDD and back in 10 us or 1 ms. Reset held is the highest nRST as a share of VDD while reset must hold (from 0.8 V to the rising threshold on a rise, from 1.2 to 0.8 V on a fall). VDD at assertion is read where nRST crosses half of VDD on the fall, on the bench's 0.1 us output grid, so it is quantised to about 18 mV on the 10 us fall. The delay is measured from the comparator's own trip (its inputs crossing) to nRST, and is negative where the fall feed-forward asserts nRST first. All figures are from the CI signoff run with the core extracted.

| 10 us ramp | tt | ss_cold | ff_hot | ss_cross | ff_cross | limit |
|---|---|---|---|---|---|---|
| reset held, highest nRST (% of VDD) | 0.00066 | 0.00098 | 0.00051 | 0.00098 | 0.00039 | at most 10 |
| READY after VDD reaches 90 % (us) | 47.94 | 76.66 | 28.08 | 51.64 | 51.08 | at most 100 |
| nRST release after READY (us) | 0.01 | 0 | 0 | 0 | 0 | at most 1 |
| VDD at the comparator trip on the fall (V) | 1.368 | 1.488 | 1.247 | 1.539 | 1.231 | |
| VDD at nRST assertion on the fall (V) | 1.386 | 1.436 | 1.267 | 1.454 | 1.248 | |
| trip to nRST low (us) | -0.11 | 0.26 | -0.09 | 0.46 | -0.16 | |

| 1 ms ramp | tt | ss_cold | ff_hot | ss_cross | ff_cross | limit |
|---|---|---|---|---|---|---|
| reset held, highest nRST (% of VDD) | 0.00023 | 0.00019 | 0.00029 | 0.00016 | 0.00027 | at most 10 |
| READY after VDD reaches 90 % (us) | 0 | 0 | 0 | 0 | 0 | at most 100 |
| VDD at nRST release on the rise (V) | 1.499 | 1.586 | 1.407 | 1.639 | 1.348 | |
| nRST release after READY (us) | 194.0 | 201.0 | 161.7 | 265.0 | 157.4 | |
| VDD at the comparator trip on the fall (V) | 1.392 | 1.474 | 1.297 | 1.527 | 1.244 | |
| VDD at nRST assertion on the fall (V) | 1.393 | 1.480 | 1.298 | 1.533 | 1.245 | |
| trip to nRST low (us) | -0.42 | -3.41 | -0.23 | -3.73 | -0.28 | |

| 10 ms rise | tt | ss_cold | ff_hot | ss_cross | ff_cross |
|---|---|---|---|---|---|
| VDD at nRST release (V) | 1.481 | 1.564 | 1.390 | 1.621 | 1.335 |
| nRST edges up / down, BOD edges up / down | 1 / 0, 1 / 1 | 1 / 0, 1 / 1 | 1 / 0, 1 / 1 | 1 / 0, 1 / 1 | 1 / 0, 1 / 1 |
| highest nRST or BOD while READY is low (% of VDD) | 3.73 | 3.88 | 3.65 | 3.88 | 3.44 |

On the 1 ms rise READY comes before VDD reaches 90 %, so the startup figure is 0 and nRST is released later, at the rising threshold. On the 10 us rise nRST is released with READY. On the 10 us fall the fall-rate boost and its feed-forward into the comparator's load mirror carry the response: at tt, ff_hot and ff_cross nRST asserts before the comparator's inputs cross, and at the ss corners, where the boost current is smallest (19 to 56 nA at the trip), 0.26 to 0.46 us after. The fall bench reads the same fall on a 10 ns grid over 12 mismatch samples at ff_cross (1.221 to 1.263 V) and ff_hot (1.232 to 1.279 V), against the 1.215 V that the project row holds.

![10 us fall](plots/fall_10us.png)

The 10 us fall of the ramp bench at tt, from a copy of the bench's deck run for this datasheet on the netlist of a signoff sim run (core extracted). VSENSE is the tap, VREF the threshold reference, and the comparator trips where they cross. nRST fell at 1.393 V in this run, where the CI run read 1.386 V on the same 0.1 us grid.

## Wake-up

Three benches share the wake-up cases, each powering the macro up from 0 V. wake powers it up with PD high, lowers PD at 200 us, and then applies a 100 us power-down and a 1 us pulse 20 us into a wake-up. wake_pulses applies a 10 us pulse 20 us into a wake-up and pulses of 1 and 3 us after READY, and wake_restart a 3 us pulse 20 us into a wake-up and a 10 us pulse after READY. READY is timed from every last PD fall.

| wake-up, CI signoff run, core extracted | tt | ss_cold | ff_hot | ss_cross | ff_cross | limit |
|---|---|---|---|---|---|---|
| PD low to READY, 7 wake-ups (us) | 50.88 to 51.20 | 79.90 to 80.24 | 30.95 to 31.14 | 54.29 to 54.91 | 54.15 to 54.46 | at most 100 |
| highest BOD over every wake-up and PD pulse (% of VDD) | 0.0017 | 0.0016 | 0.0019 | 0.0016 | 0.0024 | at most 10 |

![Wake-up](plots/wakeup.png)

The first wake-up of the wake bench at tt, from a copy of the bench's deck run for this datasheet on the netlist of a signoff sim run (core extracted). RUN rose 13.4 us after PD fell, and READY and nRST rose together 51.2 us after PD fell. BOD stayed low.

## Layout

The drawn blocks are DRC and LVS clean in their own CI signoff runs. Each block's own row is simulated on its extracted netlist alone, with VBP from a diode-connected reference unit carrying the design current.

| block | size (um) | area (um2) | extracted wiring (fF) | own row | tt | min | max | limit |
|---|---|---|---|---|---|---|---|---|
| tispor_bias | 103.5 x 134.1 | 13,883 | 868 | reference_current (nA) | 10.00 | 7.89 | 13.58 | 7 to 14 |
| tispor_vref | 44.9 x 41.6 | 1,867 | 117 | vref (V) | 0.4684 | 0.4277 | 0.5033 | 0.400 to 0.527 |
| tispor_comp | 107.5 x 39.4 | 4,231 | 386 | comp_offset (mV) | 2.87 | 2.48 | 3.60 | -5 to 5 |
| | | | | comp_hysteresis (mV) | 21.60 | 21.27 | 22.63 | 10 to 30 |
| tispor_sense | 75.1 x 33.4 | 2,509 | 197 | sense_tap_ratio | 0.33333 | 0.33331 | 0.33333 | 0.32 to 0.35 |

The areas, wiring and rows are from the blocks' CI signoff runs. The sizes are the bounding boxes of the GDS that `make layout` writes at this revision. The four drawn blocks cover 22,490 um2. The coarse reset, timer, output block and top assembly are not drawn, so the macro's area and the wire loads between blocks are not known yet. The estimates in the macro's schematic stand in for them.

| tispor_bias | tispor_vref |
|---|---|
| ![tispor_bias](plots/tispor_bias.png) | ![tispor_vref](plots/tispor_vref.png) |

| tispor_comp | tispor_sense |
|---|---|
| ![tispor_comp](plots/tispor_comp.png) | ![tispor_sense](plots/tispor_sense.png) |

The layout pictures are drawn by `make plots` from the GDS of `make layout`. Layout describes the placement of each block.

## Plots

`make datasheet-plots VALUES=PATH` remakes the plots of this datasheet at tt. It builds the layout, runs `signoff sim` on the powerup, wake and ramp benches (core extracted), copies each bench's deck into its run folder with its measurements replaced by a `wrdata` line, runs ngspice on the copy and draws the columns with gnuplot (scripts/datasheet_plots.tcl). The threshold plot reads the values.csv named by VALUES, which defaults to the one that `signoff run signoff/tispor.toml` leaves in build/signoff/tispor/spec. The plots in this revision were drawn from the values.csv of the CI signoff run. gnuplot is needed only to remake the plots.

## Open items

The CI run of main at commit ee0474a ended SIGNOFF PASS on every configuration, with every locked row and every project row met and the model within 1.01 mV of the macro's falling threshold and within 1.01 mV of its assertion on a 10 us fall at the five corners (model/README.md). Only a last line of SIGNOFF PASS from `signoff run` is a sign-off. The following items of the pending list are the project's own and are not met or not built.

| item | state |
|---|---|
| falling_threshold_stretch | the 1.30 to 1.52 V stretch window is missed at ff_cross (1.261 V) and ss_cross (1.543 V), while the binding window is met |
| release_ss_crossing | the release on a 10 us rise at ss_cross over mismatch is not known for the extracted core |
| bench_cpu_time | under CI's load several function, ramp and wake decks take 120 to 161 s of one core and function_dip 228 s at ff_hot, against 2 minutes |
| ci_time | `.ci/run` took 34 min 9 s on eight cores against the 30 minutes aimed at |
| top_layout | the coarse reset, timer, output block and top assembly are not drawn |
| script_tests | scripts/tolerance.tcl, cputime.tcl, results.tcl, layout_png.py, model_bench.tcl, datasheet_plots.tcl and records.tcl have no tests of their own |
| schematic_misses | the schematic of this revision misses reset_hold on the 1 ms rise at tt, ff_hot and ff_cross, releasing nRST 2 to 15 mV under the 10 ms rise's release |
| reset_latch_early_load | a rejected simulator step can load the reset latch up to one maximum step (1.89 us at 2 us) before READY in simulation |
| model_fall_lead | the model cannot assert ahead of its falling threshold, which the macro does on the schematic at ff_cross (19.7 mV against 20) |

The project rows powerup_outputs_low (thresholds bench) and slow_rise_outputs_low (the ramp bench's 10 ms rise) hold nRST and BOD under 10 % of VDD while READY is low during a power-up at every corner.
