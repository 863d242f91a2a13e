Design failures
===============

Each entry is a failure met while the circuit was brought up on the schematic, with its cause
and the fix that was built. Figures come from the named bench on the schematic.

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

**Fix.** The kick now sinks into VSS through eight 0.5/20 segments in series, the replica diode limits VBP
instead, and the detector cascode gate is tied to VSS. At ss_cold, READY now rises 151 us after PD
falls at 1.15 V.

VBN overshoot at the end of the kick
------------------------------------

**Failure.** In mismatch sample 9 of the thresholds bench at ff_hot, the reference never settled.
VBN jumped from 0.45 V to 1.45 V at the end of the kick, stayed near VDD, and VREF stayed near 0 V
for the whole run, so nRST never crossed half of VDD.

**Cause.** The NMOS replica on VBN and the PMOS feed into VBN opened together from the slow kick
edge. The replica switch, whose gate is the kick node itself, opened first, and for a few hundred
nanoseconds the feed of ten mirror units charged VBN alone. VBN then did not come back, although
the diode unit should sink microamps at that gate voltage. A tt sample in the same state showed
why in the simulation: the model reported 100 uA of drain current in the diode unit while the whole
macro drew 9 uA from VDD. What cancels that current inside the model was not found.

**Fix.** The replica switch is driven from a second inverter after kick_b, so it opens one gate
after the feed has closed. The same sample now settles with VBN at 0.385 V.

Latch flips in the simulator
----------------------------

**Failure.** In the wake, function and thresholds benches, the BOD latch and the reset latch
changed state while their enables were closed, for example BOD high for 120 ns at 207.6 us in the
wake bench, and nRST high at 0.94 V during the 1 ms dip of the function bench at tt while READY was
low. In a dump of every node, the latch went from one rail to the other within a single time step
of 22 ns while all of its inputs stayed steady. Some long thresholds runs also ended in states that
no circuit can hold, such as VBP 0.45 V above VDD with the reference dead, or VBN jumping from
0.45 V to 1.27 V within one step just after the falling trip (ss_cold sample 10).

**Cause.** Numerical, and most likely in the matrix solution. With gmin at 1e-15 S, nodes that
carry picoamps give matrix entries far below the default pivot thresholds, and the solution at a
step could land on the other state of a latch. Which runs failed changed with every tolerance
tried. A stricter relative pivot threshold cured most cases, which supports this cause without
proving it.

**Fix.** The options in signoff/tispor.toml, for every bench, are gmin=1e-15 and trtol=1. The
wake, ramp and powerup benches add reltol=1e-4. The function bench adds reltol=1e-4, gmin=1e-14
(the sense stack still carries more than 100 times the gmin current at its trip) and pivrel=1e-2.
The thresholds bench adds abstol=1e-15, vntol=1e-7, gmin=1e-14 and pivrel=1e-2, but not reltol=1e-4,
because under the ngbehavior=hsa setting that signoff writes into each run's .spiceinit,
reltol=1e-4 made one thresholds run take more than 8 minutes against about 15 s. gmin=1e-14 with
pivrel=1e-2 was also tried for every bench. It cured the function dip at tt and most failing
thresholds samples, but the supply bench at ff_hot then read 20 uA with READY crossing at 0.1 ns
and the wake bench at ss_cold showed a full BOD pulse, so those options stay where they helped.
The thresholds samples that still fail are on the pending list. The README records the CPU time
of each bench.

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

The thresholds bench first dipped from 1.18 V to 1.0 V between its falling and rising sweeps. At
ss_cold the dip reaches the coarse level, so the macro restarts at 1.18 V on the slow rise. In that
0.9 s run the reset latch changed state in the simulator during the restart in up to four of the 31
runs of a corner (nRST high at 1.18 V while READY was low and every latch input steady), and one
ff_hot sample stopped with a time step too small. The same seeds on a 1 ms deck with the same restart
showed no flip at maximum steps of 10 us and 1 us. With the default current and voltage tolerances
one tt sample settled with VBN near VDD and 9 uA of supply current. The bench now sets abstol=1e-15
(the stack carries 1 to 2 pA at the trip at ss_cold) and vntol=1e-7, and turns at 1.18 V. The
restart from a droop below the coarse level stays covered by the function bench's droop to 0.9 V
with return to 1.18 V.

The thresholds bench took the capacitor and stack currents at the falling trip itself, where the
comparator's switching kicks the tap, and read the capacitor current as 2 to 21 times the stack
current. It now takes both 2 ms ahead of the trip, where the ratio is 0.025 at tt and 0.21 at
ss_cold.

The ramp bench looked for the slow-rise threshold from time zero and could find a crossing of
nRST and VDD/2 below 0.8 V, where neither means anything. It now looks from the time VDD reaches
0.8 V, the start of the reset window.

Fast supply fall asserts nRST late
----------------------------------

**Failure.** On the 10 us fall of the ramp bench at tt, nRST asserted at 1.00 V against the
1.39 V static falling threshold. nRST stays high into the falling window that starts at 1.20 V,
so the highest nRST in the window is about 101 % of VDD against the 10 % that reset_hold allows
(figure ramp.nrst_low_pct).

**Cause.** At 60 mV/us the comparator needs about 1 us of overdrive build-up before its output
crosses, and VREF, held by the loop's gate capacitances, follows VDD down for part of the fall.

**Attempts.** (1) 2 pF from VBP to VDD: VREF at VDD = 1.44 V moved from 0.426 V to 0.430 V, no
change in the crossing; removed. (2) 1 pF MIM from VREF to VSS: assertion moved from 1.00 V to
1.13 V; kept. (3) A diode in the gain-stage source to cut its swing: the gain output low level rose
to 0.5 V and the Schmitt action was lost; removed. (4) Two stacked NMOS diodes clamping the
comparator output: no visible change; removed.

**Status.** reset_hold stays on the pending list with its best figure. A faster comparator at the
same current, or a fall detector that needs no reference, comes with the next design pass.
