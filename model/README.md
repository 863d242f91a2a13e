# tispor model

model/tispor.sv is a real-number SystemVerilog model of the tispor macro for chip simulations and long records. VDD is a real input, and the model reacts only to changes of VDD and PD and to its own timers, so a simulation costs a few events per supply step and nothing while the inputs are still. It is behavioural code for Icarus (`iverilog -g2012`) and is not meant for synthesis.

| port | direction | type | meaning |
|---|---|---|---|
| VDD | input | real (V) | supply |
| PD | input | logic | power-down, active high |
| nRST | output | logic | reset, active low |
| BOD | output | logic | brown-out flag |
| READY | output | logic | the monitor has settled |

## Equations

The falling threshold is VFALL = VREF_V / TAP_RATIO and the rising threshold is VRISE = VFALL + HYST_V, both in volts at VDD.

| signal | rule |
|---|---|
| CLRB | high while VDD ≥ COARSE_V |
| RUN | rises START_S after PD low and VDD ≥ RUN_MIN_V begin to hold, falls as soon as either ends |
| TDONE | rises READY_S after RUN, CLRB and PD low begin to hold together, falls as soon as one ends |
| READY | RUN and TDONE and CLRB and not PD |
| decision | bad while RUN is low, good once VDD ≥ VRISE, bad once VDD has stayed below VFALL for RESPONSE_S |
| nRST | low while CLRB is low, the decision while READY is high, held otherwise |
| BOD | low while CLRB is low or PD is high, the inverse of the decision while READY is high, held otherwise |

In normal operation READY rises START_S + READY_S after VDD passes RUN_MIN_V on power-up or after PD falls, and nRST is released with it if VDD is above VRISE by then. Until then BOD is raised with READY, and nRST is released and BOD lowered when VDD reaches VRISE. A fall below VFALL asserts nRST and raises BOD RESPONSE_S later. The delay is inertial, so a dip below VFALL that is shorter than RESPONSE_S is ignored.

While PD is high, READY and BOD are low and nRST keeps the level it had when PD rose. A droop below RUN_MIN_V stops the reference, which clears READY and leaves both latches holding. A droop below COARSE_V also pulls nRST and BOD low. In both cases the wake-up repeats when VDD returns. A PD pin that is undriven or unknown is treated as high, so the outputs stay known in a chip simulation that leaves it open. The outputs start low at time zero and are never unknown.

RESPONSE_S is the delay that the whole macro shows on a fall from VDD to 0 V in 10 us, where the comparator's fall feed-forward acts, so on that fall the model asserts where the transistors do. On slower falls the delay is longer, because the comparator's overdrive grows slowly. At tt the transistors assert at 1.394 V on a 1 ms fall, 15 mV under their slow-fall threshold and nearly as far as on the 10 us fall, while the model asserts 0.2 mV under its own threshold (the model bench's macro deck at tt with a 1 ms fall appended, run by hand and not part of the bench). Falls faster than 10 us are not compared. The model also leaves out the coarse reset's hysteresis of about 10 mV, any delay on a rising supply, and the supply current.

## Parameters

Every default is the tt value, kept once in model/defaults.svh, that the model bench (below) fitted from block and whole-macro simulations with the core extracted, `signoff sim signoff/tispor.toml model --corner tt`.

| parameter | meaning | default | fitted from |
|---|---|---|---|
| TAP_RATIO | VSENSE / VDD | 0.3332 | sense with the reference, 300 ms at the expected trip, so the stack's currents set it |
| VREF_V | threshold reference plus the comparator's input offset on a falling input (V) | 0.4695 | the same run for VREF, the comparator's slow input ramp for the offset |
| HYST_V | rising minus falling threshold at VDD (V) | 0.065108 | comparator's input hysteresis over TAP_RATIO |
| RESPONSE_S | falling-threshold crossing to nRST low (s) | 0.090667e-6 | the whole macro on the 10 us fall: its slow-fall threshold less its VDD at nRST assertion, over the fall rate |
| COARSE_V | VDD below which nRST is held low (V) | 0.94421 | coarse reset's last CLRB rise on a 100 us power-up |
| RUN_MIN_V | lowest VDD at which the reference runs (V) | 0.83894 | RUN falling on a 2 ms droop to 0.5 V |
| START_S | PD fall to RUN (s) | 12.466e-6 | reference, timer, coarse reset and sense, with the comparator and threshold reference on VBP |
| READY_S | RUN to READY (s) | 41.43e-6 | the same run, RUN to TDONE |

With these defaults VFALL is 1.4091 V, as is the macro's on the thresholds bench's slow pass, and VRISE is 1.4742 V.

The parameters of a corner are set on the instance in a chip bench:

```
tispor #(.VREF_V(0.5), .HYST_V(0.07), .READY_S(80e-6)) por (.VDD(vdd), .PD(pd), .nRST(nrst), .BOD(bod), .READY(ready));
```

The testbench has the same parameters at its top level and passes them down, so a set can be given to the bench with `-P` options, either through make or to iverilog directly:

```
make model-test MODEL_FLAGS='-Ptb_tispor.VREF_V=0.5 -Ptb_tispor.HYST_V=0.07'
iverilog -g2012 -Imodel -Ptb_tispor.START_S=17e-6 -o build/model/tb_tispor.vvp model/tispor.sv model/tb_tispor.sv
vvp -n build/model/tb_tispor.vvp
```

## Fit at each corner

scripts/model_bench.tcl is the command of the bench named model in signoff/tispor.toml. At each corner it simulates through the corner's header and the configured netlists (the drawn blocks extracted) in four decks, runs the model in Icarus, and compares the two.

| deck | circuit and stimulus | gives |
|---|---|---|
| reference | bias, threshold reference, comparator, coarse reset, timer and sense; power-up with PD high, PD low at 200 us, a 2 ms droop to 0.5 V from 500 us | COARSE_V, START_S, READY_S, RUN_MIN_V, and the expected trip from VREF and the capacitive tap at 490 us |
| settle | bias, threshold reference, sense and comparator held 300 ms at the expected trip | VREF and TAP_RATIO |
| comparator | comparator with its bias and the output block's gain stage at the trip's supply, a slow input ramp through VREF and back | offset (added to VREF_V) and HYST_V |
| macro | whole macro, the 10 us fall of bench/fall.sp and then the thresholds bench's slow pass | RESPONSE_S, and the macro's two figures |

The macro deck powers the macro up from 0 V in 100 us, holds VDD to 400 us, and lets it fall towards 0 V at VDD per 10 us with a time point every 5 ns, as bench/fall.sp does. The fall stops 0.2 V under the expected trip, after nRST has asserted, and VDD returns. The slow pass then falls at 1 V/ms to 80 mV above the model's threshold and at 1 mV/ms to 40 mV under it. RESPONSE_S is the macro's slow-fall threshold less its VDD at nRST assertion on the 10 us fall, divided by the fall rate. model/tb_fall.sv then runs the model with the fitted parameters on the same 10 us fall and on a 1 mV/ms fall, and the bench prints the distance between the model's and the macro's VDD at nRST assertion on each: vassert_error_mv, held to 20 mV by the row model_fast_fall, and vfall_error_mv, held to 15 mV by model_agreement. It exits non-zero when a simulation fails, a fit finds nothing, READY and nRST are not both high as a fall begins, or nRST has not fallen before VDD stops.

Because RESPONSE_S comes from the same fall, the model's distance on the 10 us fall is its threshold error on the slow fall plus the steps of the two readings. The row model_fast_fall holds the model's equations to the response fitted at each corner, and it fails when the model does not apply it (see Planted faults).

| corner | TAP_RATIO | VREF_V (V) | HYST_V (mV) | RESPONSE_S (us) | START_S (us) | READY_S (us) |
|---|---|---|---|---|---|---|
| tt | 0.3332 | 0.4695 | 65.1 | 0.091 | 12.5 | 41.4 |
| ss_cold | 0.3333 | 0.4986 | 64.1 | 0.358 | 15.8 | 69.1 |
| ff_hot | 0.3331 | 0.4378 | 71.7 | 0.251 | 9.4 | 23.1 |
| ss_cross | 0.3333 | 0.5141 | 65.7 | 0.499 | 15.6 | 40.4 |
| ff_cross | 0.3329 | 0.4197 | 64.8 | 0.062 | 13.1 | 44.1 |

| corner | model VFALL (V) | macro VFALL (V) | distance (mV) | model on the 10 us fall (V) | macro on the 10 us fall (V) | distance (mV) | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt | 1.4091 | 1.4091 | 0.04 | 1.3927 | 1.3928 | 0.03 | 81 |
| ss_cold | 1.4961 | 1.4971 | 1.01 | 1.4349 | 1.4360 | 1.01 | 87 |
| ff_hot | 1.3142 | 1.3137 | 0.52 | 1.2645 | 1.2639 | 0.60 | 89 |
| ss_cross | 1.5426 | 1.5429 | 0.32 | 1.4573 | 1.4575 | 0.25 | 92 |
| ff_cross | 1.2607 | 1.2606 | 0.10 | 1.2501 | 1.2499 | 0.15 | 95 |

The figures come from `signoff sim signoff/tispor.toml model --corner CORNER` on the scripts of commit eac33f4, one run a corner and two runs at a time, on the extracted core with the coarse reset, timer and output block from their schematic. CPU is the user and system time of the whole command on one core while other simulations shared the eight cores, and ngspice's analysis takes 74 to 88 s of it, the macro deck about half. At tt the macro's VDD at assertion on the 10 us fall, 1.39278 V, is within 0.01 mV of the fall bench's 1.39277 V (`signoff sim signoff/tispor.toml fall --corner tt --samples 0`, 59 s of CPU). The two slow-fall thresholds agree within about 1 mV. On the 10 us fall the macro asserts 11 to 85 mV under its slow-fall threshold, least at ff_cross and tt, where the comparator's fall feed-forward offsets most of the lag.

The planted sense-tap fault (tests/faults/sense_tap_moved.patch) moves the fitted tap to 0.655 and the model's falling threshold to the coarse level, 0.944 V at tt. The macro's nRST then falls at 1.076 V as VDD approaches the slow pass at 1 V/ms, and at 1.234 V on the 10 us fall, so model_agreement fails by 132 mV and model_fast_fall by 290 mV (one run at tt on a patched copy, 124 s of CPU, because the fast fall then reaches under the coarse level and the macro wakes up again). signoff/tispor.toml lists it as a fault of model_agreement.

## Testbench

`make model-test` first runs scripts/tests/model_fit.test, which checks the fit script's reading of deck figures, its RESPONSE_S and its time grid on known, garbled and missing inputs (tests/cases/model_fit). It then compiles model/tb_tispor.sv with the model into build/model, runs it, and runs it again on every planted fault in model/faults. It does not need the PDK, and `make test` runs it before the signoff configurations. `vvp -n build/model/tb_tispor.vvp +verbose` prints every output change with the supply at that time. The bench takes well under a second.

| case | stimulus | expected |
|---|---|---|
| power-up | 0 to 1.8 V in 10 us, 1 ms and 10 ms | READY START_S + READY_S after VDD passes RUN_MIN_V, nRST with READY or at VRISE, BOD between them |
| PD pulse after READY | 1 us | READY low at once and high a wake-up after the fall, nRST held high |
| PD pulses during a wake-up | 10 us, then 0.5 us in the start-up and 3 us in the timer | READY a wake-up after the last fall |
| droop in power-down | VFALL − 0.15 V with PD high | outputs parked, READY after PD falls |
| wake-up below the threshold | PD falls at VFALL − 50 mV, then VDD rises | nRST low and BOD high with READY, released at VRISE |
| power-down during a brown-out | PD rises with nRST low, VDD recovers in power-down | BOD cleared by PD, nRST held low until READY |
| slow brown-out | 0.5 V/ms down to VFALL − 0.1 V, a pause inside the band, back up | nRST low RESPONSE_S after VFALL, released at VRISE |
| dips inside the band | from good, and after a brown-out with 1 us dips | no change inside the band |
| glitches | VFALL − 20 mV for RESPONSE_S / 3 and for 3 RESPONSE_S | the short one ignored, the long one asserts |
| deep droops | to RUN_MIN_V − 30 mV, 0.8 V and 0.5 V on 10 us to 1 ms edges | READY cleared, BOD cleared below COARSE_V, wake-up repeats on return |
| PD undriven | PD at z, then x | parked as with PD high, no unknown output |

Each case lists the output changes it expects, with their values and times computed from the parameters and from the times at which the bench's supply crossed each level. Every change of nRST, BOD and READY must match one of them in order, within 1 ns, and every expected change must occur. Levels are also checked at chosen points, and any unknown output while VDD is at or above COARSE_V is an error. The supply moves in steps of 1 mV. The bench stops with `$fatal` on a parameter set that its stimulus cannot cover (for example VRISE above 1.75 V) and after 50 ms of simulated time. It prints one summary line, `tb_tispor PASS: ...` or `tb_tispor FAIL: ...`, and exits non-zero on a failure. make requires both the PASS line and a zero exit status.

## Planted faults

Each patch in model/faults states its bug in its first lines. make applies it to a copy of the model in build/model/faults and requires that the copy compiles and that the bench exits non-zero with its FAIL line.

| patch | fault |
|---|---|
| bod_without_ready.patch | BOD follows the decision whether READY is high or not |
| hysteresis_sign_swapped.patch | the hysteresis is subtracted, so the rising threshold sits below the falling one |
| response_ignored.patch | the decision ignores RESPONSE_S, so nRST asserts as soon as VDD is under VFALL |

The testbench catches response_ignored.patch in every case that crosses VFALL, the short glitch among them. The same patch is the fault that model_fast_fall must catch, and it does so where the macro's response exceeds the row's 20 mV: on copies of the project with it applied, `signoff sim signoff/tispor.toml model` printed vassert_error_mv = 60.12 at ss_cold, so the row fails there, and 16.26 at tt, where the fall feed-forward leaves a response of only 16 mV. model_agreement stays at 1.01 and 0.04 mV. From the responses in the table, the row would also fail at ff_hot and ss_cross and pass at ff_cross, which were not run with the patch.
