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

The model leaves out the slower response of the comparator at a small overdrive. On the 1 ms fall at tt the transistors assert nRST at 1.383 V, 23 mV under the static threshold, where the model asserts 1.3 us after the crossing (about 1 mV at that rate). It also leaves out the coarse reset's hysteresis of about 10 mV, any delay on a rising supply, and the supply current.

## Parameters

Every default is the tt value, kept once in model/defaults.svh, that the model bench (below) fitted from block simulations with the core extracted, `signoff sim signoff/tispor.toml model --corner tt`.

| parameter | meaning | default | fitted from |
|---|---|---|---|
| TAP_RATIO | VSENSE / VDD | 0.3332 | sense with the reference, 300 ms at the expected trip, so the stack's currents set it |
| VREF_V | threshold reference plus the comparator's input offset on a falling input (V) | 0.46803 | the same run for VREF, the comparator's slow input ramp for the offset |
| HYST_V | rising minus falling threshold at VDD (V) | 0.069516 | comparator's input hysteresis over TAP_RATIO |
| RESPONSE_S | falling-threshold crossing to nRST low (s) | 1.3e-6 | comparator and gain stage on an input fall at the rate of a 10 us supply fall |
| COARSE_V | VDD below which nRST is held low (V) | 0.94421 | coarse reset's last CLRB rise on a 100 us power-up |
| RUN_MIN_V | lowest VDD at which the reference runs (V) | 0.83894 | RUN falling on a 2 ms droop to 0.5 V |
| START_S | PD fall to RUN (s) | 12.465e-6 | reference, timer and coarse reset with the comparator and threshold reference on VBP |
| READY_S | RUN to READY (s) | 41.43e-6 | the same run, RUN to TDONE |

With these defaults VFALL is 1.4047 V against the macro's 1.406 V on the thresholds bench's slow fall, and VRISE is 1.4742 V.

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

scripts/model_bench.tcl is the command of the bench named model in signoff/tispor.toml. At each corner it simulates the blocks through the corner's header and the configured netlists (the drawn blocks extracted), in four decks: the reference with the timer and coarse reset (COARSE_V, START_S, READY_S, RUN_MIN_V), the reference with the threshold reference and sense held at the corner's supply and then at the expected trip for 300 ms (VREF and TAP_RATIO), and the comparator with its real bias and the output block's gain stage (offset, hysteresis, RESPONSE_S). It then runs model/tb_fall.sv in Icarus with those parameters on a slow fall, runs the whole macro on the thresholds bench's slow fall, and prints vfall_error_mv, the distance between the two falling thresholds. It exits non-zero when a simulation fails or a fit finds nothing. The row model_agreement holds the distance to 15 mV.

| corner | TAP_RATIO | VREF_V (V) | HYST_V (mV) | START_S (us) | READY_S (us) | model VFALL (V) | macro VFALL (V) | distance (mV) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.3332 | 0.4680 | 69.5 | 12.5 | 41.4 | 1.4046 | 1.4060 | 1.34 |
| ss_cold | 0.3333 | 0.4971 | 68.6 | 15.8 | 69.1 | 1.4917 | 1.4937 | 1.99 |
| ff_hot | 0.3331 | 0.4356 | 77.5 | 9.4 | 23.1 | 1.3078 | 1.3108 | 3.00 |
| ss_cross | 0.3333 | 0.5127 | 70.0 | 15.6 | 40.4 | 1.5383 | 1.5393 | 0.97 |
| ff_cross | 0.3329 | 0.4187 | 68.6 | 13.1 | 44.1 | 1.2576 | 1.2577 | 0.14 |

The figures come from `signoff sim signoff/tispor.toml model --corner CORNER`, one corner a run, and the CI run of main at commit 484e502 printed the same distances (1.34, 1.97, 3.00, 0.97 and 0.14 mV). The model's threshold sits 0.1 to 3 mV under the macro's because the comparator is fitted on a slow input ramp with VDD held, while the macro's supply falls at 1 mV/ms.

The planted sense-tap fault (tests/faults/sense_tap_moved.patch) moves the fitted tap to 0.655 and the model's falling threshold to the coarse level, 0.944 V at tt, while the macro's nRST falls at 1.057 V, so model_agreement fails by 113 mV. signoff/tispor.toml lists it as a fault of that row.

## Testbench

`make model-test` compiles model/tb_tispor.sv with the model into build/model, runs it and then runs it again on every planted fault in model/faults. It does not need the PDK, and `make test` runs it before the signoff configurations. `vvp -n build/model/tb_tispor.vvp +verbose` prints every output change with the supply at that time. The bench takes well under a second.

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
