Design failures
===============

Each entry is a failure met while the circuit was brought up on the schematic at the typical
corner, with its cause and the fix that was built. Figures come from the named bench on the
schematic.

Reference overshoot at wake-up
------------------------------

**Failure.** In the wake bench at tt, READY rose 5 us after PD fell and BOD pulsed to the full
supply before READY. VREF overshot to 1.04 V and took about 60 us to settle to 0.464 V.

**Cause.** The start-up kick pulled VBP towards a diode near 0.5 V with several microamps. The run
detector reads the loop current from VBN, which lags VBP by microseconds, so the kick stayed on
until VBP was near 0.72 V, about 0.26 V below its operating point. The timer, charged from VBP,
finished in about 2 us and READY armed the latches while VREF was still far too high.

**Fix.** The kick now pre-positions both loop nodes. While it is on, a wide PMOS replica diode is
switched onto VBP and a wide NMOS replica diode onto VBN, and VBN is fed from a wide PMOS whose gate
is the pre-positioned VBP. Both nodes stop near the level of a few times the unit current, however
late the detector answers. The timer capacitor was doubled at the same time so that READY follows
the reference settling. The wake bench now gives READY 43.6 us after PD at tt with BOD at 0.0008 %
of VDD.

Start-up below 1.35 V
---------------------

**Failure.** With PD falling while VDD was 1.15 V (the power-down droop of the function bench),
RUN never rose at tt and READY stayed low.

**Cause.** The kick sank VBP into an NMOS diode, which held VBP above about 0.5 V. At 1.15 V the
loop needs VBP near 0.33 V, so the kick could not bring the loop into its operating region, and the
detector cascode, whose gate was on VBN, needed about 1.3 V of supply.

**Fix.** The kick now sinks into VSS through four long segments, the replica diode limits VBP
instead, and the detector cascode gate is tied to VSS. At ss_cold, READY now rises 151 us after PD
falls at 1.15 V.

Latch flips in the simulator
----------------------------

**Failure.** In the wake and function benches, the BOD latch and the reset latch changed state
while their enables were closed, for example BOD high for 120 ns at 207.6 us in the wake bench.
Whether a flip happened depended on the maximum time step.

**Cause.** A numerical fault. With the default truncation-error tolerance, ngspice took steps
across the start of the gain stage that converged on the other state of a latch. With
reltol=1e-4 and trtol=1 the same latches hold, and BOD stays below 0.001 % of VDD.

**Fix.** The simulation options in signoff/tispor.toml carry reltol=1e-4 and trtol=1. This
costs CPU time, which the README records.

Supply-sense charge from the comparator start
---------------------------------------------

**Failure.** On the 3 ms rise of the ramp bench at tt, nRST was released near 1.30 V, below the
static falling threshold. VSENSE read 0.38 of VDD instead of 0.333.

**Cause.** When the reference starts, the comparator tail rises by about one VSG and charge
crosses the input pair's gate capacitance into VSENSE. The stack carries picoamps at that supply,
so the charge stays for milliseconds. With the 0.45 pF capacitors the step was about 31 mV at the
tap.

**Fix, partial.** The three capacitors were doubled in area. The step at the start is now about
16 mV, and nRST is released at 1.37 V on the 3 ms rise against 1.46 V on the slow thresholds bench.
The remaining error is an open item of the review table.

Stack current at W/L 100
------------------------

**Failure.** A stack of three pfet_01v8 of W/L 100 (50/0.5) draws 23 nA at 1.98 V at tt and
283 nA at ff_hot, from single-stack DC sweeps.

**Cause.** Each device sees a third of VDD, and its current grows by about a decade for each
0.1 V above the trip.

**Fix.** The stack uses W/L 10 (5/0.5), which draws 3.4 nA at 1.98 V at tt and 38 nA at ff_hot.
The capacitors, not the stack, hold the tap on ramps.

PMOS of W 0.42 and L 20 at ss
-----------------------------

**Failure.** The wake bench stopped at ss_cold with ``Pclm = -0.00102 is not positive`` for the
VBN kick source, a pfet_01v8 of W/L 0.42/20.

**Fix.** W is 0.5 um. A single-device operating point at every corner ran for W of 0.5, 0.64 and
1 um at L of 8 and 20 um.

Bench faults
------------

The function bench printed its misses through ``$&output[k]``, which ngspice cannot expand, so the
miss lines were lost although the error count was right. The vector elements are now copied to
scalars first.

The ramp bench looked for the slow-rise threshold from time zero and could find a crossing of
nRST and VDD/2 below 0.8 V, where neither means anything. It now looks from the time VDD reaches
0.8 V, the start of the reset window.
