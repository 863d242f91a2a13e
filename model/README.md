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

The model leaves out the slower response of the comparator at a small overdrive. On the 1 ms fall at tt the transistors assert nRST at 1.383 V, 23 mV under the static threshold, where the model asserts 0.31 us after the crossing (under 1 mV at that rate). It also leaves out the coarse reset's hysteresis of about 10 mV, any delay on a rising supply, and the supply current.

## Parameters

Every default is the tt value. The figures come from the core-extracted lines of the results in the top-level README, which are the project's CI run on the revision that this model was written against.

| parameter | meaning | default | source |
|---|---|---|---|
| TAP_RATIO | VSENSE / VDD | 0.33329 | tap_ratio row, supply bench |
| VREF_V | threshold reference (V) | 0.46836 | vref row of tispor_vref on its extracted layout |
| HYST_V | rising minus falling threshold at VDD (V) | 0.068661 | hysteresis row, thresholds bench |
| RESPONSE_S | falling-threshold crossing to nRST low (s) | 0.31e-6 | ramp bench, 10 us fall: nRST low at 1.350 V, 56 mV under the 1.406 V threshold at 0.18 V/us, read on a 0.1 us grid |
| COARSE_V | VDD below which nRST is held low (V) | 0.94 | design value of the coarse reset in spice/tispor_coarse.spice, no row measures it |
| RUN_MIN_V | lowest VDD at which the reference runs (V) | 1.0 | design value of the run detector in spice/tispor_bias.spice, no row measures it |
| START_S | PD fall or power-up to RUN (s) | 10e-6 | estimate, no run separates RUN from READY at tt (RUN came 17 us after PD at ss_cross, doc/failures.rst) |
| READY_S | RUN to READY (s) | 48.2e-6 | ready_time row, 58.2 us from PD low to READY, less START_S |

With these defaults VFALL is 1.4053 V against the 1.406 V of the falling_threshold row and VRISE is 1.4739 V against 1.4747 V. The 10 us rise of the ramp bench is consistent with RUN_MIN_V and the wake-up time: READY came 54.79 us after VDD reached 90 %, which is 58.2 us after VDD passed 1.0 V.

The parameters of a corner are set on the instance in a chip bench:

```
tispor #(.VREF_V(0.5), .HYST_V(0.07), .READY_S(80e-6)) por (.VDD(vdd), .PD(pd), .nRST(nrst), .BOD(bod), .READY(ready));
```

The testbench has the same parameters at its top level and passes them down, so a set can be given to the bench with `-P` options, either through make or to iverilog directly:

```
make model-test MODEL_FLAGS='-Ptb_tispor.VREF_V=0.5 -Ptb_tispor.HYST_V=0.07'
iverilog -g2012 -Ptb_tispor.START_S=17e-6 -o build/model/tb_tispor.vvp model/tispor.sv model/tb_tispor.sv
vvp -n build/model/tb_tispor.vvp
```

A per-corner fit of the parameters from block simulations is not built yet. Note that the block rows taken as they stand do not give the falling threshold at every corner: at ss_cold the vref row (0.50335 V) over the tap_ratio row (0.32951, read at 1.8 V) gives 1.5276 V, where falling_threshold is 1.4935 V. The fit must therefore take VREF and the tap at the trip, or fit VREF_V to the falling threshold itself.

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
