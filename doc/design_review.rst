Design review
=============

The plan was reviewed before any design work, and a second review of the plan added three cases
(R1 to R3). The table keeps each finding with its failing case, its severity, the fix as built and
the test or run that covers it. Results come from the named bench on the schematic (estimated
wire loads, junction areas) at tt, ss_cold and ff_hot, as ``signoff run`` judges them, unless the
entry says otherwise. "Run later" names the step of the project that brings the run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix as built
     - Test or run, result
   * - O1
     - With a tap ratio of 2.33 the tail of a PMOS pair falls into triode at the falling trip at
       ss_cold, and the comparator never trips.
     - serious
     - Tap ratio 3 (three 5/0.5 pfet_01v8), VREF near 0.47 V, input pair in its own n-well tied to
       its source, hysteresis current taken from a split of the tail.
     - thresholds prints the tail VSD at the falling trip: 0.170 V at tt, 0.165 V at ss_cold,
       0.189 V at ff_hot. Met at the corners. The ss crossing is run later, before the corners
       are closed.
   * - O2
     - VREF from an nfet_01v8 sits near 0.69 V and puts the falling threshold near 1.57 V.
     - serious
     - VREF from a diode-connected nfet_01v8_lvt of W/L 1/40 in two 20 um segments at 10 nA.
     - falling_threshold and rising_threshold at every corner: 1.386/1.455 V at tt,
       1.475/1.543 V at ss_cold, 1.289/1.362 V at ff_hot. Met. The temperature
       sweep of VREF is run later, with the datasheet.
   * - O3
     - The sense stack carries femtoamps, so gmin and capacitance set the tap.
     - serious
     - Three pfet_01v8 of W/L 10, a MIM capacitor of about 1 pF across each, gmin 1e-14 and, in
       the thresholds bench, abstol 1e-15.
     - thresholds prints the capacitor current over the stack current 2 ms ahead of the falling
       trip: 0.025 at tt, 0.21 at ss_cold, 0.0015 at ff_hot, with the tap at 0.333 of VDD. Met.
       On the 3 ms rise of the ramp bench, the second rate, the tap reads about 0.36 of VDD and
       nRST is released at 1.365 V at tt against 1.455 V on the slow bench. Missed, on the
       pending list.
   * - O4
     - A droop below the reference's minimum supply stops it while READY stays high, and nRST
       pulses high on recovery.
     - serious
     - RUN from a run detector on the loop current, CLRB and PD all discharge the timer and
       clear READY through unstarved devices.
     - function, dips to 0.5 V on 10 us, 100 us and 1 ms ramps: 0 errors at tt, ss_cold and
       ff_hot. Met.
   * - O5
     - The start-up branch injects into a loop that PD holds at zero current.
     - minor
     - PD opens the kick (kick is NOR of PD and the run detector).
     - powerdown_current, averaged over the last millisecond of 10 ms: 0.069 nA at tt. Met.
   * - M1
     - BOD is high for a latch delay when READY rises onto a cleared latch.
     - serious
     - A separate BOD latch enabled from the READY gate, cleared by CLRB and PD.
     - ready_no_bod for both wake-ups: at most 0.0012 % of VDD at the three corners. Met. The
       planted fault that enables the BOD latch without READY is built later.
   * - M2
     - A starved timer detector cannot clear TDONE once PD collapses its bias, so READY stays
       high through a dip.
     - serious
     - PD, CLRB and RUN discharge the timer capacitor and force TDONE low through unstarved
       devices.
     - function dips and PD pulses, and the wake-up from monitoring in wake: 0 errors and READY
       36.6 to 65.1 us after PD at the three corners. Met.
   * - M3
     - The falling window of reset_hold starts at 1.20 V, so nRST may assert late on a fast fall.
     - kept
     - Kept as written, for the reason given in the review. ramp prints the VDD at which nRST
       asserted on each falling ramp.
     - ramp: 1.121, 1.067 and 1.040 V on the 10 us fall, 1.381, 1.408 and 1.280 V on the 1 ms
       fall (tt, ss_cold, ff_hot). The datasheet statement comes later.
   * - M4
     - Floating comparator and gain-stage outputs draw microamps late in power-down.
     - serious
     - PD clamps the comparator output and parks the gain stage after the reset latch has
       closed.
     - powerdown_current over the last millisecond of a 10 ms power-down: 0.069 nA at tt
       (0.022 nA at ss_cold, 5.2 nA at ff_hot, not judged there). Met.
   * - M5
     - A droop during power-down causes no reset above the coarse level.
     - minor
     - Stated as the power-down behaviour. The datasheet comes later.
     - function, droops to 1.25 V and 1.15 V in power-down: 0 errors at the three corners. Met.
   * - B1
     - The falling-ramp budget leaves 0.3 us on a 10 us fall at the ff crossing, less than the
       comparator needs.
     - serious
     - 40 nA comparator tail, 1 pF from VREF to VSS. The supply-slope assist is not built.
     - reset_hold on the 10 us fall: nRST asserts below 1.20 V at every corner, so the figure
       is about 101 % against 10 %. Missed, on the pending list with four recorded attempts in
       the failure notes. The ff crossing is run later.
   * - B2
     - Picofarads of VBP decoupling cannot settle within the start-up budget.
     - serious
     - No added VBP decoupling. The kick pre-positions VBP and VBN through replica diodes.
     - ready_time at ss_cold 65.1 us, startup at ss_cold 62.2 us. Met. reset_hold at ff_hot is
       missed (see B1).
   * - B3
     - The threshold-spread table missed several terms and exceeded the window.
     - serious
     - Mirror devices of 100 um2, VREF device W of 1 um, pair and stack sized from kit sweeps.
     - falling_threshold_mismatch and rising_threshold_mismatch, 30 fixed seeds at tt in signoff
       run and at ss_cold and ff_hot in signoff sim: falling threshold 1.265 to 1.496 V and
       rising threshold at most 1.566 V over the 85 runs with a figure. Five runs (two at tt) end
       without a figure in a state that the simulator reaches in one step, so both rows stay on
       the pending list.
   * - B4
     - The CI time does not fit two cores.
     - serious
     - Thresholds ramp fast to 1.62 V and at 1 mV/ms across the window. CPU time recorded.
     - CPU time of each bench at each corner in the README. function (87 to 107 s), ramp (31 to
       40 s for each ramp time) and the mean of the thresholds mismatch runs (36 to 61 s) exceed
       30 s of one core. Missed, on the pending list and recorded in the README.
   * - B5
     - Some stated sizes fall outside the models.
     - minor
     - Devices longer than 20 um as series segments, no W 0.42 with long L, the loop resistor
       sized from the effective width.
     - Every bench runs at ss_cold without a model error. Met. The operating-region check of the
       hand-calculation sheet comes later.
   * - R1
     - Well capacitance of each stack device raises VDD/tap on a fast ramp, so nRST stays low
       after READY on a 10 us rise to 1.71 V at the ss crossing with mismatch.
     - serious
     - MIM capacitors of about 1 pF across each stack device, 22.6, 22.1 and 21.6 um square,
       sized against the well, plate and comparator gate capacitance.
     - Project row release_fast_ramp (nRST release after READY on the 10 us rise): 0, 0.001 and
       0 us at tt, ss_cold and ff_hot. Met at the nominal corners. The ss crossing with
       mismatch is not run yet and stays on the pending list.
   * - R2
     - A hysteresis current steered to 'good' could hold the comparator at 'good' when the pair
       is starved during a power-down droop to 1.15 V.
     - serious
     - The hysteresis unit is steered into the side that holds reset only while the decision
       is bad, and rejoins the tail while it is good.
     - function, droop to 1.15 V in power-down: 0 errors at the three corners. Met.
   * - R3
     - A droop that starves the reference without stopping it leaves READY high while VREF
       sags, and nRST is released below the threshold on recovery.
     - serious
     - RUN falls below about 0.5 of the unit loop current, whatever VDD is, and clears READY.
     - function, droop to 0.9 V for 100 us returning to 1.18 V: 0 errors at the three corners.
       Met for that level. Returns to just below the falling threshold of each corner are not
       built yet and stay on the pending list.
