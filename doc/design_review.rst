Design review
=============

The plan was reviewed before any design work, a second review of the plan added three cases
(R1 to R3), and the first cut was reviewed again (F1 to F10) with a review of the repairs (G1 to
G5). The table keeps each finding with its failing case, its severity, the fix as built and the
test or run that covers it. Results come from the named bench on the schematic (estimated wire
loads, junction areas) at the five corners of the lock, from the trials and mismatch runs that
the README names, unless the entry says otherwise. The entries L1 to L11 are findings met while the
core was drawn and simulated from its extraction. Their results come from signoff run on each
block's own configuration and from signoff/tispor.toml with the four drawn blocks extracted.
H1 to H6 come from the review of the drawn core and the model, I5 to I7 from the review of the
plan's changes after it. Their results come from signoff sim on signoff/tispor.toml with the four
drawn blocks extracted and the coarse reset, timer and output block schematic, and from the CI run
that the README names.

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
     - thresholds prints the tail VSD at the falling trip: 0.166 V (tt), 0.164 V (ss_cold), 0.196 V
       (ff_hot), 0.193 V (ss_cross), 0.170 V (ff_cross). Met.
   * - O2
     - VREF from an nfet_01v8 sits near 0.69 V and puts the falling threshold near 1.57 V.
     - serious
     - VREF from a diode-connected nfet_01v8_lvt of W/L 1/40 in two 20 um segments at 10 nA.
     - falling_threshold 1.2387 to 1.5199 V and rising_threshold at most 1.5898 V at the five
       corners. Met. The recorded temperature sweep at tt (make records-reference, schematic) gives
       VREF 0.4811 V at 0 C and 0.4531 V at 70 C, -0.40 mV/K (README, Long records).
   * - O3
     - The sense stack carries femtoamps, so gmin and capacitance set the tap.
     - serious
     - Three pfet_01v8 of W/L 10, a MIM capacitor of about 1 pF across each, gmin 1e-15 in the
       option set.
     - thresholds prints the capacitor current over the stack current 2 ms ahead of the falling
       trip: 0.0015 (ff_hot) to 0.21 (ss_cold), with the tap at 0.3328 to 0.3333. The 10 ms rise of
       ramp reads the tap at release at 0.3322 to 0.3338. Met.
   * - O4
     - A droop below the reference's minimum supply stops it while READY stays high, and nRST
       pulses high on recovery.
     - serious
     - RUN from a run detector on the loop current, CLRB and PD all discharge the timer and clear
       READY through unstarved devices.
     - function, dips to 0.5 V on 10 us, 100 us and 1 ms ramps, each checked for an nRST release
       before READY: 0 errors at the five corners in signoff run. Met.
   * - O5
     - The start-up branch injects into a loop that PD holds at zero current.
     - minor
     - PD opens the kick.
     - powerdown_current at tt 0.084 nA. Met.
   * - M1
     - BOD is high for a latch delay when READY rises onto a cleared latch.
     - serious
     - A separate BOD latch enabled from the READY gate, cleared by CLRB and PD.
     - ready_no_bod over every wake-up of the wake bench: at most 0.0027 % of VDD at the five
       corners. Met. The planted fault bod_without_ready fails this row in the faults check (about 101.6 %).
   * - M2
     - A starved timer detector cannot clear TDONE once PD collapses its bias, so READY stays high
       through a dip.
     - serious
     - PD, CLRB and RUN discharge the timer capacitor and force TDONE low through unstarved
       devices.
     - function dips and PD pulses, and the wake bench: READY 27 to 64 us after every last PD fall
       at the five corners. Met.
   * - M3
     - The falling window of reset_hold starts at 1.20 V, so nRST may assert late on a fast fall.
     - kept
     - Kept as written, for the reason given in the review. ramp prints the VDD at which nRST
       asserts on each falling ramp.
     - ramp, 10 us fall: 1.350 V (tt), 1.436 V (ss_cold), 1.208 V (ff_hot), 1.471 V (ss_cross),
       1.197 V (ff_cross). 1 ms fall: 1.376, 1.465, 1.280, 1.515 and 1.228 V.
   * - M4
     - Floating comparator and gain-stage outputs draw microamps late in power-down.
     - serious
     - PD clamps the comparator output and parks the gain stage after the reset latch has closed.
     - powerdown_current over the last millisecond of a 10 ms power-down: 0.084 nA at tt (5.3 nA at
       ff_hot, not judged there). Met.
   * - M5
     - A droop during power-down causes no reset above the coarse level.
     - minor
     - Stated as the power-down behaviour in doc/datasheet.md.
     - function, droops to 1.25 V and 1.15 V in power-down. 0 errors at the five corners in signoff run. Met.
   * - B1
     - The falling-ramp budget leaves 0.3 us on a 10 us fall at the ff crossing.
     - serious
     - Fall-rate boost of the tail and of the gain stage pull-up, with a feed-forward current into the reset side
       (see F1).
     - reset_hold on the 10 us and 1 ms ramps at the five corners: at most 0.001 %. Met.
   * - B2
     - Picofarads of VBP decoupling cannot settle within the start-up budget.
     - serious
     - No added VBP decoupling. The kick pre-positions VBP and VBN through replica diodes.
     - ready_time at ss_cold 63 to 64 us, startup at ss_cold 61 us. Met.
   * - B3
     - The threshold-spread table missed several terms and exceeded the window.
     - serious
     - Mirror devices of 100 um2, VREF device W of 1 um, pair and stack sized from kit sweeps.
     - 30 fixed seeds at tt: falling threshold 1.3456 to 1.4100 V, rising threshold at most 1.4802
       V, every sample with a figure. Met.
   * - B4
     - The CI time does not fit two cores.
     - serious
     - Two-pass thresholds bench, fewer resistor segments, CPU time printed by every run.
     - CPU time of each bench in the README. function and wake exceed 2 minutes of one core and are
       on the pending list.
   * - B5
     - Some stated sizes fall outside the models.
     - minor
     - Devices longer than 20 um as series segments, no W 0.42 with long L, the loop resistor sized
       from the effective width.
     - Every bench runs at the five corners without a model error. Met. The hand-calculation
       sheet's region check at tt (make calc, schematic) finds 289 of 290 transistors in their
       intended region (calc/README.md).
   * - R1
     - Well capacitance of each stack device raises the tap on a fast ramp, so nRST stays low after
       READY on a 10 us rise to 1.71 V at the ss crossing with mismatch.
     - serious
     - MIM capacitors of about 1 pF across each stack device, XC3 enlarged so that the capacitive
       tap sits, by hand calculation, about 1 % under a third.
     - release_fast_ramp at the five corners: 0 to 0.01 us. Met. 30 samples at ss_cross (signoff
       sim --samples 30, outside CI): release 0 to 4.75 us after READY, reset_hold met in every
       sample. Release beyond 1 us is on the pending list.
   * - R2
     - A hysteresis current steered to good could hold the comparator at good when the pair is
       starved during a power-down droop to 1.15 V.
     - serious
     - The hysteresis unit is steered into the side that holds reset only while the decision is
       bad.
     - function, droop to 1.15 V in power-down. 0 errors at the five corners in signoff run. Met.
   * - R3
     - A droop that starves the reference without stopping it leaves READY high while VREF sags,
       and nRST is released below the threshold on recovery.
     - serious
     - RUN falls while the loop current is below about 0.65 of its operating value, whatever VDD
       is, and clears READY.
     - function, droops to 0.8 V and 1.1 V that return 20 mV under the falling threshold captured
       in the same run, nRST expected low there. 0 errors at the five corners in signoff run. Met.
   * - F1
     - nRST asserts 1 to 2.4 us late on a 10 us fall, below 1.20 V at every corner.
     - serious
     - Fall-rate boost: 1 pF MIM from VDD into a replica-biased nfet feeding a pfet diode (about
       1.2 nA at rest), mirrored five times into the tail and twice into the gain-stage pull-up
       while good, and a quarter unit fed forward into the reset side while good.
     - reset_hold met at the five corners. ramp prints the boost current where the comparator input
       changes sign on the 10 us fall (iboost_na, 174 nA at tt) and nRST asserts 0.21 to 0.42 us
       after the static threshold. The 0.15 us aimed at was missed, and H1 below took it up.
   * - F2
     - The tap reads high after the comparator starts, so nRST is released about 90 mV early on
       slow rises.
     - serious
     - tispor_sense gains RUN. The divider is held discharged, header open and every node grounded,
       while PD is high or RUN is low.
     - ramp, 10 ms rise: release at 1.4624 V (tt), 1.5457 V (ss_cold), 1.3690 V (ff_hot), 1.5998 V
       (ss_cross), 1.3154 V (ff_cross), within 3 to 10 mV above thresholds.vrise_v (1.4559, 1.5427,
       1.3626, 1.5898, 1.3086 V). Met within 15 mV.
   * - F3
     - Latches change state with steady inputs.
     - serious
     - Transmission-gate latches whose every node is driven in both states. The numerical cause is
       named in doc/failures.rst and fixed in the option set (chgtol 1e-17, reltol 1e-4) and a 2 us
       maximum step.
     - The ramp bench's 10 ms rise at the five corners: one release each, reset_hold met. Every tt
       mismatch sample gives a figure. The option set did not hold the latches (H3 below).
   * - F4
     - A short PD pulse leaves the reference slow for about 190 us.
     - serious
     - PD clears the run detector's mirror, so every PD fall restarts the kick. A stall detector
       drops RUN whenever VBN lags VBP.
     - wake, PD pulses of 1, 3 and 10 us after READY and 20 us into a wake-up: READY 27 to 64 us
       after every last fall, BOD at most 0.0027 %, at the five corners. Met.
   * - F5
     - The ff crossing holds the smallest margins.
     - serious
     - Both crossings are corners of the lock and every row runs there.
     - ff_cross: falling threshold 1.2387 V, nRST asserts at 1.197 to 1.205 V on the 10 us fall
       with reset_hold met. ss_cross: rising threshold 1.5898 V. Met.
   * - F6
     - Simulator options were tuned bench by bench.
     - serious
     - One option set in signoff/tispor.toml with a reason for each option, and no bench carries
       options of its own.
     - Three recorded trials at the five corners in the README. make tolerance at tt (quarter
       step): the largest moves are 0.68 mV on the slow-rise threshold and 0.03 us on READY.
   * - F7
     - The ramp bench judged its rising window by its own release.
     - minor
     - The slow rise is 10 ms from 0 V, its rising threshold is the last release before the hold,
       and the slow rise from 0.8 V counts in nrst_low_pct.
     - See F2.
   * - F8
     - One mismatch run took over 7 minutes of one core.
     - minor
     - Thresholds bench in two passes: a coarse pass at 2 V/ms, then alterparam and reset for a
       slow pass across each coarse trip only.
     - tt mismatch: 20 s mean, 30 s longest analysis time over 31 runs. Met.
   * - F9
     - The loop resistor's model has a false solution near a kilovolt.
     - serious
     - An off pfet drain junction to VDD on every node of both resistor chains, and an off nfet
       drain junction to VSS on every inner node, ten 90 um segments.
     - tests/cases/res_false_point.sp: from 1000 V the top returns to 60 mV with RUN high. ramp, 10
       ms rise at ss_cross: RUN, READY and release at 1.5998 V. Met.
   * - F10
     - Short PD pulses at full supply reset the macro.
     - serious
     - F3's latches, F4's restart.
     - function, PD pulses of 0.5, 2, 10 and 1 us after READY and during a wake-up, nRST expected
       high and BOD low throughout: 0 errors at the five corners in signoff run. Met. make tolerance moves no function figure.
   * - G1
     - The fall-rate boost has a dead band.
     - serious
     - Replica-biased boost nfet with about 1.2 nA at rest, a diode that returns the capacitor node
       during rises.
     - iboost_na in ramp, and reset_hold at ss_cold and ss_cross. Met.
   * - G2
     - The boost dilutes the hysteresis in the bad state.
     - serious
     - The tail boost and the feed-forward current flow only while HYST says good, and are dumped while bad.
     - function, a dip inside the hysteresis band after a brown-out (30 mV above the captured
       falling threshold, dips of 20 and 40 mV in 0.5 us), nRST low and BOD high expected. 0 errors at the five corners in signoff run. Met.
   * - G3
     - A false release could end the ramp bench's rising window early.
     - serious
     - The rising threshold is the slow rise's last release before the hold.
     - See F2 and F3.
   * - G4
     - One option set against the CI budget.
     - serious
     - Trials of every bench at five corners with CPU times, two-pass thresholds bench, resistor
       chains cut to ten segments.
     - CPU times in the README. function and wake exceed 2 minutes of one core, on the pending
       list.
   * - G5
     - READY cannot follow a PD fall at any supply.
     - moderate
     - The bound runs from the later of PD's last fall and VDD reaching 1.71 V.
     - function, a 5 us PD pulse at about 1.2 V on the 1 ms rise, READY expected from 100 us after
       the rise ends. 0 errors at the five corners in signoff run. Met.
   * - L1
     - An offset in the comparator's input pair from a process gradient moves the falling
       threshold of every part.
     - serious
     - Common-centroid pair (dummy, INP, INN, INN, INP, dummy) in one n-well tied to ``tail``,
       every finger in one orientation, wired from one list in layout/tispor_comp.tcl.
     - comp_offset on the extracted comparator: 1.5 to 2.4 mV at the five corners (limit 5 mV).
       falling_threshold_mismatch over the 30 tt samples with the core extracted (README).
   * - L2
     - A gradient across the 1:8 ratio pair moves the reference current and with it VREF and the
       timer.
     - serious
     - 3 x 3 common centroid with the unit diode in the centre, a full ring of 16 shorted dummies,
       even row pitch. Mirror units interdigitated AABBBBAA, resistor chains interleaved L S S L with
       end dummies.
     - reference_current on the extracted reference: 7.9 to 13.6 nA at the five corners (limit 7
       to 14 nA).
   * - L3
     - A finger of the input pair wired to the other input would pass a simulation of the
       schematic.
     - serious
     - LVS of each drawn block against its schematic in its own configuration.
     - Planted fault input_finger_swapped (one finger's gate on INN), caught by LVS in
       signoff/tispor_comp.toml.
   * - L4
     - Faults planted in the schematic no longer reach a simulation once the block is extracted.
     - moderate
     - The hysteresis and sense-tap faults patch the layout script and the schematic together, so
       LVS still passes under the fault, and are judged on the blocks' own short benches.
     - hysteresis_wrong_side caught by comp_hysteresis, sense_tap_moved by sense_tap_ratio (0.667).
   * - L5
     - Switching wires beside high-impedance nodes (the run detector's ``sense``, the mirror gate
       ``diode``, INP) flip decisions that the schematic holds.
     - serious
     - Switching nets are kept off the tracks and lanes beside those nodes (doc/failures.rst,
       Run detector oscillating when extracted, Decision flipping back at the rising trip).
     - The ramp bench's slow rise releases once at every corner with the core extracted.
   * - L6
     - The pair's n-well and the wiring slow the comparator on a fast fall, and VREF sags while
       VBP lags VDD.
     - serious
     - lvt devices narrowed to 0.9 um (trip about 18 mV higher) and the VREF hold capacitor raised
       to 1.5 pF. With 1 pF or 1.25 pF the fall missed at ff_hot and ff_cross.
     - reset_hold with the core extracted, nRST low at 1.208 V (ff_hot) and 1.197 V (ff_cross) on
       the 10 us fall in a run of every bench at the five corners. Met, with the margin taken up
       by H1 below.
   * - L7
     - After a wake-up at ss_cross the loop and VREF settle as slowly as the timer, so BOD pulses at
       READY.
     - serious
     - Run detector with a two-unit chain and 94 um2 of pfet gate instead of 160 um2, so RUN ends the
       kick 17 us after PD at ss_cross instead of 27 us and VREF rises to its level from below.
       Timer capacitor 28 um.
     - ready_no_bod with the core extracted, wake bench at the five corners (CI).
   * - L8
     - Magic's extraction puts about 43 fF across each 22 um MIM capacitor on top of the kit's
       model.
     - minor
     - The three sense capacitors carry the same excess, so the tap does not move. Noted in
       doc/layout.rst.
     - sense_tap_ratio 0.3333 at the five corners on the extracted sense.
   * - L9
     - The drawn VBP and VBN risers run side by side and couple 35 fF, so a 20 us supply droop at
       ff_hot halves the loop current and nRST asserts 15 us after VDD has fallen 50 mV under the
       falling threshold.
     - serious
     - The layout script puts VBN beside VSS and VBP beside VDD and keeps their channel tracks
       apart. 10 fF remain.
     - function at ff_hot with the core extracted (CI).
   * - L10
     - The drawn VSENSE carries 61 fF to VSS, so right after a wake-up at 0 C the capacitive tap is
       0.327 to 0.329 of VDD and the comparator sees VSENSE 14 mV low at ss_cross.
     - moderate
     - XC3 21.85 um square instead of 22 um.
     - tap_ratio on the supply bench, 0.3323 at ss_cold (signoff sim, core extracted).
   * - L11
     - A wake-up at 1.15 V at ss_cold brings READY 193 us after PD, because the run detector's gate
       node comes down from VDD in 60 us.
     - moderate
     - The run detector of L7. READY comes 155 us after PD in a short deck on the extracted core.
     - function at ss_cold, PD pulse held through the droop to 1.15 V (CI).
   * - H1
     - nRST asserts below 1.20 V on a 10 us fall at ff_cross in four of 12 mismatch samples, and
       1.2045 V on the nominal die.
     - serious
     - Fall-rate feed-forward into the reset side of the load mirror raised from a quarter to three
       quarters of a boost unit (XBL1 to XBL3). The cause, VREF's sag (26 to 28 mV at VDD), the
       capacitive tap's lag (11 to 14 mV) and the comparator (14 to 15 mV), is in
       doc/failures.rst.
     - fast_fall_assert, fall bench read on a 10 ns grid, 12 samples: 1.2297 to 1.2792 V at
       ff_cross and 1.2422 to 1.2959 V at ff_hot with seed 2 (signoff sim); the row's own samples
       in CI. The static falling threshold moved up by about 3 mV at the crossings.
   * - H2
     - nRST releases twice on slow rises and on the thresholds bench's slow pass.
     - serious
     - Minimum nfet XKC from hyst_b to the comparator output, so the switch of the hysteresis
       pushes CMP towards the new decision. The cause is in doc/failures.rst.
     - kick bench (INP 0.1 mV past each trip, HYST switched by a source): kick_falling and
       kick_rising at the five corners, margins 4.2 to 13.0 mV and 6.4 to 14.3 mV. Slow pass of the
       thresholds bench written out at tt, ss_cold, ss_cross and ff_cross: one nRST edge each way.
       The slow_pass_* rows (thresholds bench) and slow_rise_* rows (the ramp bench's 10 ms rise)
       count nRST and BOD edges at the five corners in CI, exactly one each way. make rise30 counts
       them on 30 ms rises (README). The kick margins rest on a reading of the schmitt
       hysteresis that its delay overstates (signoff/pending, kick_schmitt_reading).
   * - H3
     - The brown-out latch flips with its enable closed on a 10 ms rise at ff_hot.
     - serious
     - The brown-out latch is forced low through conducting devices while its enable is closed, so
       it has one closed state. The reset latch, which must hold through power-down, carries 53 fF
       on each node. The mechanism, a rejected step whose retry starts from the loaded state, is
       named in doc/failures.rst.
     - tests/cases/latch_flip.sp and latch_flip_paths.sp hold; make latch-charge (in make test),
       960 cases, none flipped. tests/cases/latch_ready.sp still loads the reset latch 1.89 us
       before READY, on signoff/pending (reset_latch_early_load). powerup_outputs_low and
       slow_rise_outputs_low hold nRST and BOD under 10 % of VDD while READY is low, on the
       thresholds bench's power-up and the 10 ms rise, at the five corners (CI).
   * - H4
     - The model asserts 176 mV late on a 10 us fall.
     - serious for the model
     - RESPONSE_S fitted from the macro's own 10 us fall in the model bench.
     - model_fast_fall at the five corners, within 1.01 mV (signoff sim); make model-test catches
       a model that ignores RESPONSE_S.
   * - H5
     - function and wake take up to 653 s and 262 s of one core.
     - moderate
     - See I6.
     - CPU times in the README from the CI run. function_dip stays over 2 minutes at the ff
       corners, on signoff/pending (bench_cpu_time).
   * - H6
     - Comments that no longer match the devices.
     - minor
     - tispor_timer's XMD and tispor_output's gain stack comments corrected.
     - Read against the netlists.
   * - I5
     - The latch and chatter fixes as planned had no check that could show them.
     - serious
     - Both stated as circuit properties with numbers: the critical-charge decks for the latches
       and the kick bench for the hysteresis switch.
     - As H2 and H3.
   * - I6
     - CI would not fit 30 minutes with every addition.
     - moderate
     - function split into eight decks and wake into three, every case kept. The locked rows
       read the decks that keep the names function and wake, and project rows hold the split
       decks to the same limits. The BOD fault is caught by powerup_outputs_low on the thresholds
       bench instead of the wake bench. 30 ms rises are a recorded make target (make rise30).
     - CI time and CPU times in the README.
   * - I7
     - A 0.15 us response still misses at 3 sigma.
     - moderate
     - As H1. On the 10 us fall the feed-forward now asserts nRST ahead of the comparator input's
       own crossing at ff_cross (assert_delay_us -0.09 to -0.26 us over the samples).
     - fast_fall_assert, 12 samples at ff_cross and ff_hot, at least 1.215 V. Over the row's 12
       samples at ff_cross (signoff sim) the assertion has a mean of 1.2486 V and a sigma of
       13.1 mV, so about 1.209 V at 3 sigma: above 1.20 V, but not with the 10 mV the review asked.
