Design failures
===============

Each entry is a failure met while the circuit was brought up, with its cause and the fix that was
built. Figures come from the named bench on the schematic, except in the entries from Generator
units onwards, which were met with the core drawn and say which netlist gave them.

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
macro drew 9 uA from VDD. That state matches the resistor model's false solution (see below).
With the resistor nodes bounded, every tt mismatch sample, 5 and 13 among them, gives a figure.

**Fix.** The replica switch is driven from a second inverter after kick_b, so it opens one gate
after the feed has closed. The same sample now settles with VBN at 0.385 V.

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

The ramp bench judged the slow rise up to the instant of the release, and the max measure read the
first point after it, where nRST was already at VDD, so a clean release read as 100 %. The window
now stops 0.5 us short of the release.

The first wake bench with short PD pulses listed the fall of each pulse after READY as a last fall
although a second pulse followed 20 us later, so those READY times included the second pulse. Each
listed fall is now followed by READY before the next pulse.

The thresholds bench took the rising trip as the first release after the turn, so a release that
came back before the turn went unmeasured. It is now the first release from 1 us after the falling
trip. Taken from the falling trip itself, it found the falling edge's own last point at ff_hot and
ss_cross and read a hysteresis of 0 mV.

Resistor model false point
--------------------------

**Failure.** On a 10 ms rise at ss_cross one 4 ns step put the top of the loop resistor at 215 V,
RUN never rose and nRST stayed low at 1.71 V. Started with that node at 1000 V
(tests/cases/res_false_point.sp, ss, 0 C), the node ran away to 6.5 MV, VBN sat 0.4 V above VDD and
the block drew 12 uA.

**Cause.** The body resistance of sky130_fd_pr__res_xhigh_po falls to zero at a few hundred volts
across a segment and is negative beyond, so a node thrown there by one step runs away or settles.
A bound on the top node alone left an inner node at -1377 V in a steady false state.

**Fix.** Every node of both resistor chains has an off pfet drain junction to VDD, and every inner
node an off nfet drain junction to VSS. From 1000 V the node now returns to 60 mV with the loop
running. The chains were then cut from 30 segments of 30 um to 10 of 90 um, which keeps the length
and the current (supply bench at tt, 115.1 nA either way) and brings the bound devices from 118 to
38. The supply bench at tt went from 21.3 s to 7.4 s of analysis time.

Reference left slow by a short power-down pulse
-----------------------------------------------

**Failure.** A 2 us PD pulse 70 us after a wake-up at ss_cold left the loop at a low current for
about 190 us, and READY came 248 us after PD fell. In the first wake bench with PD pulses at tt,
READY came 446 us after a 1 us pulse.

**Cause.** PD cleared the loop but not the run detector's mirror gate, which kept its running
level through the pulse. Sense rose with VBN still low, the kick ended after a few microseconds,
and the loop crept up from nearly zero current until the detector mirror decayed.

**Fix.** PD pulls the detector's mirror gate to VDD, so every PD fall starts the kick. READY now
follows every last PD fall within 27 us (ff_hot) to 64 us (ss_cold) in the wake bench.

Run detector held high with a dead loop
---------------------------------------

**Failure.** After the 1000 V start with the bounds in place, VBN was left at -0.5 V with the loop
dead, yet RUN stayed high for over 380 us, so the kick never restarted the loop.

**Cause.** The detector's mirror keeps its last gate voltage when both of its currents vanish.

**Fix.** A stall detector (a small pfet copy from VBP against four nfet units from VBN) drops RUN
whenever VBN lags VBP. The same start now restarts within 3 us, for 1.1 nA more at tt.

Fast supply fall asserts nRST late
----------------------------------

**Failure.** On the 10 us fall of the ramp bench nRST asserted at 1.121 V (tt), 1.067 V (ss_cold),
1.040 V (ff_hot) and 0.997 V (ff_cross), below the 1.20 V start of the falling window, so
reset_hold read about 101 %.

**Cause.** At 60 mV/us on the tap a 40 nA tail needs about 1 us of overdrive build-up, and the gain
stage and Schmitt trigger add their own slew.

**Attempts.** (1) 2 pF from VBP to VDD: no change, removed. (2) 1 pF from VREF to VSS: assertion
from 1.00 V to 1.13 V at tt, kept. (3) A diode in the gain-stage source: the Schmitt action was
lost, removed. (4) Two stacked diodes clamping the comparator output: no change, removed.
(5) A fall-rate boost: 1 pF from VDD into a replica-biased nfet whose drain feeds a pfet diode,
mirrored five times into the tail and twice into the gain stage's pull-up while the decision is
good. With the boost alone nRST asserted 0.38 us after the static threshold at tt, because VREF
sags about 10 mV on the fall and the tail has little headroom near the trip. (6) A quarter unit
of the boost fed forward into the reset side while good. Kept.

**Fix.** With (5) and (6) nRST asserts at 1.350 V (tt), 1.436 V (ss_cold), 1.208 V (ff_hot),
1.471 V (ss_cross) and 1.197 V (ff_cross) on the 10 us fall. With the boost the static
thresholds at tt moved from 1.3859 V to 1.3875 V (falling) and from 1.4553 V to 1.4563 V
(rising), and they read 1.3873 V and 1.4559 V after the dump change below. The supply current at
tt rose from 103.0 to 114.2 nA with the boost.

Boost mirror gain
-----------------

**Failure.** A W=5 L=1 copy of the W=1 L=1 boost diode carried 1.0 times the diode's current at
rest and 1.5 times at the trip.

**Cause.** In pfet_01v8 the threshold changes with width at these sizes. At VSG 0.7 V a W=1 device
carries 1.62 nA and a W=5 device 1.69 nA.

**Fix.** Every copy is the same W=1 L=0.5 unit, repeated.

Comparator turns back on a slow rise
------------------------------------

**Failure.** On the 10 ms rise of the ramp bench at tt, nRST and BOD toggled about 55 times within
90 us at the rising threshold (1.438 to 1.454 V), with READY high. The first cut did the same, so
it was not caused by the boost.

**Cause.** When the decision turned good, the hysteresis unit's switch closed onto the tail while
its node sat near the diode node, about 0.3 V lower, and the boost outputs switched onto the tail
and the diode node from a rail. The charge drawn from the tail lowered the pair's current at once,
the load mirror followed only after its own time constant (about 0.4 us), so the comparator
output fell back to bad. Dummy switches on the diode node and a slower hyst_b edge made it worse
(55, 61 and 152 transitions).

**Fix.** The hysteresis unit is dumped through a replica of the input device (gate on INN) while
good instead of joining the tail, and the tail boost is dumped the same way while bad, so every
switched node sits near the tail potential in both states. The feed-forward current is steered to VSS while bad.
The 10 ms rise at tt now releases once, at 1.4624 V.

Capacitive tap above the stack
------------------------------

**Failure.** With the divider held until RUN rises, the tap read 0.3385 of VDD at release on the
10 ms rise at tt, and the 1 ms rise at ff_cross released nRST at 1.296 V against 1.3135 V on the
10 ms rise, so reset_hold read 100 %.

**Cause.** Below the trip the stack carries picoamps and the capacitors set the tap. Their ratio,
with the well and comparator gate loads, was 1.6 % above a third.

**Fix.** XC3 grew from 21.6 to 22 um square (3.7 % in area), which by hand calculation puts the
capacitive tap about 1 % under the stack ratio, so a fast rise releases late rather than early. The tap at release now reads 0.3322
to 0.3338 at the five corners.

Latch flips in the simulator
----------------------------

**Failure.** The nRST and BOD latches changed state while their enables were closed and every
input was steady: on a 10 ms rise at tt both flipped at 0.94 V with READY low, nRST was released
up to 55 us before READY on the 1 ms rise, and both latches went high 25 us into the first wake-up
at ss_cold. Which runs failed changed with every tolerance and with the list of saved vectors.

**Cause.** Two causes were found. In the first cut's clocked latches a pull-up stack node that only
off devices touched charged to VDD during the coarse reset and dumped its charge onto the output
when CLRB rose. With the first cut's output block in the deck of tests/cases/latch_flip.sp, that
latch flipped with the default options and with chgtol 1e-17 alike. In the
redrawn latches every node is driven, and the remaining flips are numerical. A latch node holds
about 0.5 fC, which is below ngspice's default charge tolerance (chgtol 1e-14 C), so the
truncation-error control never sees a latch cross to its other state within a step. With steps of
5 to 10 us across a CLRB or READY edge at low supply and reltol 1e-3, the Newton iteration settled
a latch on its other stable state or near its metastable point. In the small deck the redrawn
latch holds with a maximum step of 2 us or less and flips at 10 us, and on the ss_cold wake-up it
holds with chgtol 1e-17 or a 1 us step and flips without them.

**Fix.** Transmission-gate latches whose every node is driven in both states. One option set for
every bench in signoff/tispor.toml: chgtol 1e-17, below the charge of the smallest latch node,
reltol 1e-4, and a maximum step of 2 us in every bench that holds a latch state (the slow sweeps
of the thresholds bench take 100 us with READY high and the latches open).

Generator units
---------------

**Failure.** The first transistors placed from a Magic script were about a hundredth of their size,
and Magic reported "Mcon width must be at least 0.17um" for every contact.

**Cause.** The script had set Magic's units to microns before calling the kit's generator, which
draws in Magic's own units.

**Fix.** layout/common.tcl sets the default units around each generator call and microns again
afterwards.

Run detector oscillating when extracted
---------------------------------------

**Failure.** The first placement of the current reference passed DRC and LVS, but its block bench
on the extracted netlist never finished at ss_cross: 60 us took 460 s of one core.

**Cause.** ``running_b`` and ``sense_gate`` ran beside the run detector's high-impedance ``sense``
node and coupled 11 and 14 fF into it, against its 18 fF capacitor, so the detector oscillated.

**Fix.** The script keeps switching nets off the tracks next to the detector's nodes. The largest
coupling onto ``sense`` is now 3.1 fF.

Decision flipping back at the rising trip
-----------------------------------------

**Failure.** With the comparator extracted, the ramp bench at tt released nRST on the slow 10 ms
rise, asserted it again 0.18 us later and released it 0.4 us after that (reset_hold 100 %).

**Cause.** When the decision turned good, ``hyst_b`` rose by the full supply and ``HYST`` fell.
The metal2 lane of ``hyst_b`` ran beside the mirror gate ``diode`` (2.0 fF) and that of ``HYST``
beside INP (1.5 fF). The mirror gate jumped 20 mV, the load mirror pulled OUT back down, and
VSENSE dropped 0.9 mV, so the gain stage switched back before the loop settled.

**Fix.** The lanes were reordered so that ``hyst_b`` runs between VSS and the boost node and the
inputs lie beside PD and each other. The couplings fell to 0.43 fF and under 0.1 fF, and the rise
releases once.

Comparator bench stepping for hours under the hysteresis fault
--------------------------------------------------------------

**Failure.** With the planted hysteresis fault, the comparator's block bench ran for over 20
minutes at ss_cold and ss_cross.

**Cause.** Hysteresis acting the wrong way turns the comparator into a loop with negative
feedback, which sits in a limit cycle at its trip and forces tiny steps.

**Fix.** The bench stops after 50,000 points, about three times what a working comparator needs,
and prints no figure when it was cut short. The faulted runs end in about 25 s.

Slower fall response with the comparator extracted
--------------------------------------------------

**Failure.** With the threshold reference, sense and comparator extracted, nRST asserted at 1.168
V on the 10 us fall at ff_hot and at 1.180 V at ff_cross (reset_hold 101.7 %), where the schematic
had 1.208 and 1.197 V.

**Cause.** Two effects add. The comparator's response after its inputs cross grew by about 0.1 us
(the n-well of the input pair alone adds 21 fF from ``tail`` to VSS), and VREF sags during the fall,
because VBP lags VDD and the mirror current into the lvt diode drops. At ff_hot VREF fell 20 mV
by the time VDD reached 1.29 V, which is 60 mV at VDD.

**Fix.** The lvt devices are 0.9 um wide instead of 1 um, which raises the trip about 18 mV at VDD,
and the VREF hold capacitor is 27 um (about 1.5 pF) instead of 22 um. With the narrower lvt devices
alone, and with a 24 um capacitor, nRST still asserted at 1.188 V at ff_hot and 1.197 V at ff_cross
(quantised to the bench's 0.1 us output step). With 27 um it asserts at 1.208 V and 1.197 V and
reset_hold is met at every corner. The function bench gave two errors more at ff_hot with 27 um
than with 22 um (nRST released with READY low after the 1 ms dip to 0.5 V), and its other misses
were the same with both.

BOD pulse after a wake-up at ss_cross
-------------------------------------

**Failure.** With the sense extracted, the wake bench at ss_cross raised BOD for about 2 us at
READY after every wake-up (ready_no_bod 101.7 %), and the function bench counted two errors after
its PD pulses.

**Cause.** During the start-up kick VBP sits about 80 mV below its running level at ss_cross, so
VREF charges to 0.59 V, and it then decays over tens of microseconds while the loop settles. The
comparator must see VSENSE one hysteresis above VREF, and the extracted tap at ss_cross is 0.3275
of VDD against 0.3303 on the schematic, so the decision turned good only at READY.

**Fix.** The first three attempts did not remove it. The timer capacitor is 28 um instead of 24 um,
which moves READY from 64 to 90 us after PD at ss_cold, but at ss_cross the reference settled later
with the whole core extracted and the pulse stayed. VREF capacitors of 1 and 1.5 pF gave the same
pulse. A kick replica of twice the width removed it, but delayed READY at ss_cold to 110 us, past
the 100 us row, and was not kept.

The pulse went with a faster run detector (see "Slow run detector" below). RUN now rises 17 us
after PD at ss_cross instead of 27 us, while VREF is still near 0.3 V, so the decision turns good
at once and VREF rises from below to a peak of 0.533 V, 30 mV under VSENSE, before it settles. Two
other trials are recorded because they traded one row for another. Shrinking the undrawn VBP loads
(XSP0 and the output block's source units to w=8 l=2) left a 4.6 us margin before READY but put
READY at ss_cold at 95 us and made a supply droop at ff_hot assert 14 us after the fall ended
instead of 7 us, because VBP lagged VDD further with less capacitance to VDD. XC3 at 21.85 um
with the new bias layout (below) but the old detector gave a 4 us margin.

Misses on the schematic of the extracted-core revision
------------------------------------------------------

**Failure.** With the lvt width, VREF capacitor and timer capacitor chosen on the extracted core,
the schematic of the same revision released nRST early on the 1 ms rise at ff_hot (reset_hold
100 %), pulsed BOD in one wake-up at tt (ready_no_bod 101.6 %) and counted three function errors
at ss_cold, none of which the extracted core shows there.

**Cause.** Not analysed yet.

**Fix.** None yet. The figures are in the README's results table, and the item is on
signoff/pending (schematic_misses).


VBN pulled down on every supply fall
------------------------------------

**Failure.** With the core extracted, the function bench at ff_hot took VDD in 20 us from 1.98 V
to 50 mV under the falling threshold, and nRST asserted only 15 us after the fall had ended (two
errors). On the schematic it asserted at once.

**Cause.** The VBP and VBN risers of the current reference ran side by side over the height of the
block and coupled 35 fF. On a fall VBP follows VDD and pulled VBN down 28 mV against about 1 pF of
nmos gate, which halved the loop current at 70 C. VREF then sagged 26 mV (78 mV at VDD) and
recovered only as fast as the loop does, over tens of microseconds. In a short droop deck on the
extracted core at ff_hot, deleting that one capacitor brought the assertion to 1.5 us after the
fall.

**Fix.** The layout script places the VBN riser beside VSS and the VBP riser beside VDD, and keeps
VBN's channel tracks off VBP's and VDD's. The coupling is 10 fF. In the same deck nRST asserts 7 us
after the fall with the new riser order and 3 us with XC3 at 21.85 um as well. The rest of the sag
comes from the device overlaps, which the schematic carries too.

Slow run detector
-----------------

**Failure.** A wake-up at 1.15 V at ss_cold, which the function bench makes after a PD pulse held
during a droop, brought READY 193 us after PD, past the bench's 180 us window (three errors). The
same slowness made the start-up kick last 27 us at ss_cross, long enough to charge VREF to 0.565 V
(the BOD pulse above).

**Cause.** PD charges the detector's gate node ``sense_gate`` to VDD. After PD falls, the four
series nmos units discharge it into the diode's |VGS|, and the diode, mirror and falling-trip
devices put 160 um2 of pfet gate on it. At 1.15 V it took 60 us to come down, after the kick had
spent 30 us pulling VBP from VDD.

**Fix.** The chain has two units instead of four, so it carries about twice the current, and the
mirror is narrower to match: diode 7.8/5, mirror 5/5 and falling-trip device 2/15, 94 um2 of gate
in all. The detector's trips stay where they were: sense rises at 1.02 and falls at 0.49 of the
running unit current at tt (tests/cases/run_detector_trip.sp, which gave 0.98 and 0.53 for the
old sizes). In short decks on the extracted core, RUN comes 64 us after PD at 1.15 V at ss_cold and
READY at 155 us.

A first try kept the four-unit chain and made the three pfets 2.5 um long (49 um2). It brought
READY at 1.15 V to 160 us, but in mismatch sample 4 at tt the detector's output ``sense`` sat at
0.6 V while the loop ran, on the threshold of its inverter. On the thresholds bench's slow sweep
RUN dropped near 1.46 V, and the simulator crawled through that state until signoff stopped the
run after 30 minutes. With l=5 the same sample holds ``sense`` within 50 mV of VDD.

Capacitive tap under a third with the sense drawn
-------------------------------------------------

**Failure.** Right after a wake-up at 0 C the extracted sense sat at 0.3266 of VDD with the MIM
capacitors at their low corner and 0.3291 at their high corner, against 0.3333 when the stack
currents set it. At ss_cross VSENSE was 14 mV lower at READY than the settled stack gives.

**Cause.** The drawn VSENSE node carries 61 fF to VSS (the n-well of XM3, the bottom plate of XC2
and its wiring), which the schematic's XC3 of 22 um did not allow for. At 0 C the stack carries too
little current to correct the capacitive division within a wake-up.

**Fix.** XC3 is 21.85 um square. The tap on the supply bench at ss_cold reads 0.3323 instead of
0.3295, still under a third, so a fast rise still releases late rather than early.

Latches flipping with their enables closed
-------------------------------------------

**Failure.** Two whole-macro runs on the extracted core showed a latch change state while its
enable was closed and its inputs were steady. In the function bench at ff_hot both the reset and
the brown-out latch went high at 0.91 V on the 1 ms rise from 0.5 V, with TDONE and READY low
(two errors). In a wake-up deck at ss_cross, with XC3 at 21.85 um on the old bias layout, the
brown-out latch flipped 34 us after PD, within one 11 ns step that followed a 0.34 us step, and
BOD stayed high until READY.

**Cause.** Not found. Nothing drives either latch at those instants, so the flips are taken to be
numerical, as in "Latch flips in the simulator" above. The wake-up deck held with any one of a
0.5 us or 0.1 us maximum step, method=trap, the default chgtol or the default trtol, and a deck of
the output block alone, driven by the waveforms of the failing run, held with the project's
options. A reduced deck at ff_hot with only the 1 ms dip and rise held too, and the function bench
at ff_hot on the present revision shows no flip.

**Fix.** None at the time. The options were not changed for these two runs. The mechanism was
named later, and the brown-out latch changed, in "Brown-out latch loaded by a rejected step"
below.

Late assertion on a 10 us fall at ff_cross
------------------------------------------

**Failure.** Over 12 mismatch samples at ff_cross, with the core extracted, nRST crossed half of
VDD on a 10 us fall read on a 10 ns grid (fall bench) at 1.1795 to 1.2338 V, below 1.215 V in ten
of them, and at 1.2139 V on the nominal die at ff_hot. The static falling threshold of the same
samples is 1.2368 to 1.2867 V, so the fall cost 45 to 64 mV, 0.26 to 0.37 us at 0.171 V/us.

**Cause.** The waveforms of the nominal die and of sample 20011 at ff_cross split the response as
follows, referred to VDD:

======================================================  ===========
part                                                    mV at VDD
======================================================  ===========
VREF sags 8.7 to 9.4 mV during the fall                 26 to 28
capacitive tap 0.326 of VDD against the stack's 0.3333  11 to 14
comparator, input crossing to CMP at the gain threshold 14 to 15
gain stage, schmitt trigger, latch and driver           under 1
======================================================  ===========

VREF sags for two reasons. VBP lags VDD, so the mirror into the lvt diode loses current (forcing
VBP to follow VDD exactly gave back only 10.6 mV at VDD). The rest is the input pair's gate
capacitance to its tail and n-well: INN carries XM2 and the gates of the two quarter-width copies
XSD and XBSD, 1.5 times the gate area on INP, so VREF follows the falling tail more than VSENSE
does. VBN also falls 22 mV during the fall, which is an effect and not a cause (2 pF on VBN changed
nothing).

**Fix.** The fall-rate feed-forward into the diode side of the load mirror grew from one quarter
of a boost mirror unit to three (XBL1 to XBL3 in the comparator). It offsets the sag of VREF and
the tap's lag on a 10 us fall and moves the static falling threshold by about 3 mV at the
crossings, because the feed-forward carries a quarter of the boost's rest current each. Other
levers tried on the nominal die at ff_cross, each alone: 1.5 pF more on VREF gave 9 mV, 3 pF 12 mV,
2 pF from VBP to VDD 4.4 mV, 40 fF from VSENSE to VDD 19 mV (but a larger capacitive tap brings the
1 ms rise's release within 13 mV of the rising threshold), one extra quarter 16 mV, two 48 mV, and
three asserted ahead of the static threshold. With the fix, the same 12 samples of seed 2 assert
at 1.2297 to 1.2792 V at ff_cross, and 12 samples of seed 2 at ff_hot at 1.2422 to 1.2959 V
(signoff sim, fall bench, core extracted, coarse reset, timer and output block schematic). The
largest part of the spread left is the sense stack's mismatch (10 mV sigma at VDD), ahead of the
comparator's offset (7.8 mV) and VREF (4.6 mV).

Two releases on one slow rise
-----------------------------

**Failure.** On the thresholds bench's slow pass, nRST was released, asserted again and released
again at ff_cross, ss_cold (low again for 9.6 us) and ss_cross, and at tt it fell, rose and fell
within 0.3 us at the falling trip. The bench's last-crossing measure hid it.

**Cause.** At the trip the schmitt trigger's input sits near its threshold. When HYST and hyst_b
switch, the channel and overlap charge of the switches (XSB, XBS, XBLS and XBLD) pushes CMP, a node
of a few tens of femtofarads, about 23 mV back towards the old decision at tt (kick bench, INP
held 0.1 mV past the trip), while the hysteresis current acts through the load mirror's large gate
node only after 0.2 to 0.5 us. The schmitt trigger's hysteresis is 25 mV at its own input
(pull-ups of 14 and 28 nA) but only 5.3 mV referred to CMP, so the decision reverted. A dummy
switch on the tail, the first guess, took only 1 mV of the push.

**Fix.** A minimum nfet in the comparator (XKC) couples hyst_b to OUT, so hyst_b's edge pushes CMP
towards the new decision. Once both edges are over, CMP now moves 2.2 mV towards bad after a
falling trip and 5.4 mV towards good after a rising trip at tt. A spike of 5.0 mV towards the old
decision remains for under 10 ns on the falling trip, while HYST has switched and hyst_b has not.

Brown-out latch loaded by a rejected step
-----------------------------------------

**Failure.** On a 10 ms rise at ff_hot with the project's options and a 2 us maximum step, the
brown-out latch changed state with its enable, arm, clear and input steady. In a whole-macro run
with the core extracted, bod_store and bod_fb fell from VDD to under 1 mV and bod_q rose to 0.93 V
within one accepted step of 66 ns at 0.938 V, so BOD rose 1.4 us before READY. The deck
tests/cases/latch_flip.sp (coarse reset, timer and output schematics, with the other block
outputs copied from that run) repeats it on the output block of commit 5e6d009 when it is run with
the .spiceinit that signoff writes. A 2 us step ends at 4737.31 us, the next accepted step is
66.27 ns long, and in it store goes from 0.938 V to 0.7 mV, q from 10 nV to 0.931 V and fb from
0.938 V to 0.5 mV, with the enable at 7 nV, arm at 13 nV, bod_in at 78 nV and TDONE at 26 uV on
both sides. BOD leads READY by 1.86 us. Run without that .spiceinit, the same deck holds on that
block, so the reproduction needs it.

**Cause.** The step cut from 2 us to 66 ns means that at least one longer attempt was rejected. A
2 us attempt from 4737.31 us reaches past the point where TDONE crosses half the supply
(4739.22 us), so in its solution the enables were open and the latch had taken 'bad' from its
input, which is the state it was found in. After a rejection ngspice resets only the time and the
step (its transient loop, built without the predictor), so the Newton iteration of the retry
starts from the rejected solution. At 66 ns a latch node of about 0.5 fF enters the step as C/h,
about 8 nS, against microsiemens in the on devices, so the closed latch is bistable within the
step and the retry converges on the loaded state. The review's flip at 0.927 V, 58 us before
READY, falls on the rise of RUN (4683.4 us in the whole-macro run) and was not reproduced here.
The charge decks of ``make latch-charge`` showed a second, physical weakness: on nodes of about
0.5 fF, 10 fC in 1 ns flipped both latches at tt under the default options at 0.8, 0.93 and 1.2 V.
A 5 um square MIM capacitor on every latch node (53 fF) cured the charge cases but not the flip,
because at 66 ns it adds only about 0.8 uS.

**Fix.** BOD is low whenever READY is low (power-up until READY, power-down and wake-up), so the
brown-out latch has nothing to hold while its enable is closed. The closed-enable signal
bod_enable_b now gates the pull-down Xbod_q_n3, the series pull-up Xbod_q_p2 and its keeper
Xbod_q_keep3, which PD gated before. While the enable is closed, bod_q is pulled low and its
pull-up is cut, bod_fb is high and bod_store follows bod_fb through the hold gate, so the closed
latch has one state, every node of it on a conducting device, and no Newton start can settle on
another. PD still forces the latch, through arm, two gate delays later than before. The pull-down
never fights the pull-up, so no static current is added, and the enable path of the latch is
unchanged. The brown-out latch carries no capacitors now, because a charge on bod_store or bod_fb
cannot reach bod_q through the cut pull-up, and a charge on bod_q only delays its return to 0 V.
The reset latch keeps its three capacitors, since nRST must hold through power-down.

The runs below are on the schematics, with the .spiceinit of a signoff run. The twelve forms of
the reproduction deck are four title lines by three ways of writing the block includes, and
tests/cases/latch_flip_paths.sp is one of them.

.. list-table::
   :header-rows: 1

   * - run
     - 53 fF on every latch node
     - brown-out latch forced
   * - tests/cases/latch_flip.sp, 2 us steps
     - flipped 1.86 us before READY
     - held, bod_q rises with READY
   * - the twelve forms, 2 us steps
     - all flipped, 1.86 us before READY
     - all held
   * - maximum step 0.5, 1, 5 and 10 us
     - held, held, flipped 1.56 us and 2.01 us before READY
     - all held
   * - ``make latch-charge``, 960 cases
     - all held
     - all held, the brown-out cases pushing bod_q up in both written states

The reset latch still has two closed states, so the same mechanism can load it at the rise of
READY when its input is 'good'. tests/cases/latch_ready.sp holds the decision at 'good' on the
same rise. There rst_q rises with arm low 1.89 us before READY at 2 us steps, and 3.03 and
3.54 us before it at 5 and 10 us. The rejected attempt starts from the last accepted point
before TDONE crosses, so in simulation nRST can lead READY by up to about one maximum step (2 us
in every bench that holds a latch). This stays open.
