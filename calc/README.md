# Hand-calculation sheet

The sheet estimates every transistor of the macro with the square law or the weak-inversion law and sets each estimate beside the ngspice operating point of the running macro at tt. For each device it prints the region intended by the design, the region found in the operating point, the hand estimate, the simulated value, the deviation in percent and the likeliest cause, and it names the conducting device of the largest deviation.

The operating point is taken from the running state, never from a bare `.op`, because a bare `.op` can settle on the current reference's zero-current solution. `calc/powerup.sp` ramps VDD from 0 to 1.8 V in 100 us through 10 ohm with PD held low through 1 kohm, as `bench/supply.sp` does, and runs to 250 us, about 100 us after READY. `calc/run.tcl` turns the node voltages of the final point into `.nodeset` lines, runs `calc/op.sp` from that state with DC sources, and stops unless RUN and READY are above 1.7 V, the reference current (the mirror diode of the bias block) is between 5 and 20 nA and VREF is between 0.42 and 0.52 V. It then writes one row per transistor with id, vgs, vds, vbs, vth, gm, gds and vdsat, read from each BSIM4 instance as `@m.xdut.<block>.<device>.msky130_fd_pr__<model>[<parameter>]`. ngspice reports these in each device's own polarity, so a conducting pfet has positive id, vgs and vds.

## Running

| command | what it does | time |
|---|---|---|
| `make calc` | fits the constants, powers the macro up, takes the operating point and prints the sheet | about 30 s |
| `make calc-test` | runs the tcltest suite in `calc/tests/` without ngspice | about 1 s |

`make test` runs `calc-test` first. Generated files go to `build/calc/` (constants, raw files, `tispor.op`, `sheet.txt`).

## Equations

Every device is read in its own polarity, with source and drain swapped where vds is negative. The threshold carries the body effect, and the region is found from the simulated vgs, vds and vth.

| quantity | equation |
|---|---|
| threshold | VTH = VTH0 + gamma (sqrt(2phiF + VSB) - sqrt(2phiF)) |
| weak inversion | ID = I0 (W/L) exp((VGS - VTH)/(n kT/q)) (1 - exp(-VDS/(kT/q))), gm = ID/(n kT/q) |
| saturation | ID = (kp/2)(W/L)(VGS - VTH)^2 (1 + VDS/VA), gm = kp (W/L)(VGS - VTH) |
| triode | gds = kp (W/L)(VGS - VTH - VDS) |
| output resistance | ro = VA/ID with VA = (VA per um) L |

The compared quantity is ID in weak inversion and saturation, and the channel conductance gds in triode, where a closed switch carries only leakage and its vds is below the simulator's tolerance. A device is found off where its vgs is under 0.1 V or more than 0.5 V below its threshold, in weak inversion up to 50 mV above threshold, and in saturation or triode beyond that depending on whether vds exceeds VGS - VTH. Off devices carry junction and channel leakage that the hand model does not hold, so they are listed but never ranked. A conducting device whose deviation exceeds 40 % is flagged in the check column, together with any region that differs from the intended one.

The weak-inversion prefactor I0 is fitted rather than written as 2 n kp (kT/q)^2. The textbook prefactor put every bias device about twice above ngspice in a first run, because the threshold that BSIM4 reports is not the point where the exponential asymptote meets the square law.

## Constants

`calc/fit.sp` sweeps the gate of one unit device of each type at VDS = 0.9 V, with the body at 0 and at 1 V of reverse bias, and `calc/fit.tcl` extracts the constants at tt and 27 C. The unit devices are the nmos unit of the bias block (4/4 um), one segment of the threshold device (0.9/20 um) and the reference unit (20/5 um, four fingers).

| constant | source | nfet_01v8 | nfet_01v8_lvt | pfet_01v8 |
|---|---|---|---|---|
| kp = un Cox (uA/V^2) | ID at VGS = VTH0 + 0.3 V, corrected for VA | 213.4 | 182.0 | 74.5 |
| VTH0 (V) | vth that ngspice reports at VSB = 0 | 0.538 | 0.434 | 1.051 |
| gamma (V^0.5) | vth at VSB = 1 V against VSB = 0 | 0.475 | 0.393 | 0.479 |
| 2phiF (V) | 2 (kT/q) ln(NDEP/ni), NDEP of the model card, ni = 1.45e10 cm^-3 | 0.842 | 0.842 | 0.842 |
| VA per um (V/um) | ID/gds at VTH0 - 150 mV, divided by L | 2.08 | 0.22 | 4.38 |
| n | slope between VTH0 - 200 mV and VTH0 - 100 mV | 1.53 | 1.39 | 2.21 |
| I0 (nA per square) | weak-inversion law matched at VTH0 - 150 mV | 246.1 | 348.6 | 147.7 |

kT/q is 25.86 mV at 27 C. NDEP is 1.7e17 cm^-3 in all three BSIM4 model cards of the kit's tt library (SKY130 device models, nfet_01v8, nfet_01v8_lvt and pfet_01v8 cards).

## Results at tt

From `make calc` on the schematic netlist, tt, 27 C. The operating point held RUN and READY at 1.800 V, VREF at 0.4697 V and the reference current at 10.05 nA. All 290 transistors were evaluated. 289 sit in their intended region, and 43 conducting devices deviate by more than 40 %.

| device | block | region | estimate | ngspice | deviation | cause |
|---|---|---|---|---|---|---|
| xbias.xmirror_diode | bias | weak | 10.4 nA | 10.0 nA | +4 % | |
| xbias.xpair_c | bias | weak | 11.0 nA | 10.3 nA | +7 % | |
| xbias.xpair_n (one of eight) | bias | weak | 1.33 nA | 1.26 nA | +6 % | |
| xbias.xsense_pair | bias | weak | 4.21 nA | 4.57 nA | -8 % | |
| xsense.xm1 (each of three) | sense | weak | 563 pA | 712 pA | -21 % | threshold of the model bin |
| xvref.xmp | vref | weak | 10.4 nA | 10.3 nA | +1 % | |
| xvref.xmn1 | vref | weak | 16.9 nA | 10.3 nA | +64 % | moderate inversion |
| xvref.xmn2 | vref | weak | 27.2 nA | 10.3 nA | +164 % | moderate inversion |
| xcomp.xm1 | comp | weak | 18.2 nA | 21.6 nA | -16 % | threshold of the model bin |
| xcomp.xml1 | comp | weak | 23.8 nA | 21.9 nA | +9 % | |
| xcomp.xbr1 | comp | weak | 3.91 nA | 1.28 nA | +205 % | reverse short-channel effect |
| xcomp.xbp | comp | weak | 173 pA | 1.34 nA | -87 % | threshold of the model bin |
| xcomp.xbls | comp | weak, intended triode | 254 fA | 301 pA | -100 % | short-channel effect |
| xout.xsource_a | output | weak | 10.4 nA | 8.59 nA | +22 % | weak-inversion slope |
| xout.xcascode | output | weak | 1.27 nA | 17.2 nA | -93 % | narrow-width effect |
| xout.xgain_top | output | triode | 489 uS | 365 uS | +34 % | reverse short-channel effect |

The worst conducting device is xcomp.xbr1, the replica of the boost bias at W/L 4/1, 205 % above ngspice. The nmos devices of 1 um length (xbr1, xbr2, xbn, xbd) have thresholds 55 mV above the 4 um unit's, which is the reverse short-channel rise of the kit's nfet, and in weak inversion 55 mV is a factor of three. The same rise puts the 0.15 um logic nfets at 0.774 V, so the hand on-conductance is up to 41 % above ngspice. The short pfets of the boost mirror (1/0.5 um) go the other way, 130 mV below the unit's threshold and 87 % under the estimate. The threshold device in vref sits at its threshold by design, where neither law holds, and its lower segment, with only 27 mV across it, deviates most.

xcomp.xbls is the only device outside its intended region. It is the feed-forward switch that is closed while the decision is good, but its source sits at the diode node near 0.45 V with its body at VDD, so it carries the 301 pA of the feed-forward unit in weak inversion rather than as a closed switch in triode. The hand estimate misses it by far because its 0.15 um length puts its threshold about 0.33 V below the reference unit's (0.716 V on xcomp.xip at no body bias), and the hand threshold ends 0.4 V above the simulated 0.913 V.

## Intended regions

`calc/regions.txt` holds the intended region of every transistor as glob patterns on the device path, first match first, with a reason where it is not obvious. The logic rows follow the running state: PD low, RUN, CLRB, TDONE, READY and nRST high, BOD low and the decision good. Several bias devices are intended in weak inversion with no drain voltage, because their switch or their load is open while the macro runs (the kick replicas, the timer source and the output's current limits).

## Tests

`tclsh calc/tests/all.tcl` runs every `calc/tests/*.test` file and exits non-zero on any failed or skipped test or a file that stops with an error. The tests check the square law (un Cox = 300 uA/V^2, VTH = 0.45 V, W/L = 10/0.18 um and VGS = 0.85 V give 1.33 mA and 6.7 mA/V), that the worst device is the same in either order, that a truncated or garbled table (a line that does not parse, a missing column, a non-number) stops the reader, and that twice or half the drain current, twice kp, or a gate voltage or threshold of the wrong sign is flagged. `calc/tests/running.op` holds six rows of the table written by `calc/run.tcl` at tt, the faulty tables are cut from it, and `calc/tests/constants.txt` is the output of `calc/fit.tcl`.
