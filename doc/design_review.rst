.. ---------------------------------------------------------------------------
.. design_review.rst  review findings of the Sniffhold plan
.. ---------------------------------------------------------------------------

=========================
Sniffhold design review
=========================

1 Scope
=======

The plan of the macro was reviewed twice before circuits were designed, by
readers who had only the specification and the plan. They worked concrete
cases by hand and reported faults that they could show. The first review
gave findings R1 to R7, which were fixed in the plan itself. The second gave
cases C1 to C3, which were each settled by the shortest simulation that shows
them, or by the logic's directed test. The state after the first-cut macro is
given in the last column of each table. The landed first cut was then read and
run by a reviewer who had no part in the plan, which gave findings S1 to S9
(section 4). The landing that drew the core was read and run in the same way,
which gave findings D1 to D8 on strong input, power-down and the model step
(section 5).

2 First review
==============

The findings of the first review are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 15 15

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
     - State after the first cut
   * - R1
     - critical
     - With 4 mA in Q1 an undegenerated stage 2 gives about 18.5 dB from c1 to RFOUT, which leaves 3.5 dB from RFIN to c1. The c1 load and stage 2 then add about 1 to F, and c1 carries only 12 mV at T1.
     - RFIN to c1 is set at 15 to 18 dB, and stage 2 is eight identical units, each an npn13G2 with its own rppd emitter resistor.
     - sparam and noise at every corner
     - Built. RFIN to c1 is 17.7 dB at typical. S21 in mode 4 is 23.5 dB and NF 1.70 dB at typical (schematic).
   * - R2
     - critical
     - Settling to 5% of an HBT current needs about 7 time constants (1 mV at a base at -40 C), so a 40 ns node alone takes 260 to 330 ns.
     - Each node is budgeted by the error that moves its current 5%, with 8 ns for the mirror and references and 12 ns for each RF base feed.
     - wakeup at every corner, from every stored mode
     - Stored modes 1 to 3 settle in 68 to 70 ns at typical. Stored mode 4 fails, because the detector's recovery from PD sets comparator 1 after the blanking (see C2). Open.
   * - R3
     - critical
     - HBT area mismatch is drawn per instance at 10%, so a stage-1 current set by one reference against an 8-instance array spreads 10.6%.
     - The stage-1 reference and input array are each 32 separate instances.
     - thresholds, 30 seeds at slow_cold, with the stage-1 gain spread printed
     - Built as specified. The 30-seed result is in the sign-off run of CI.
   * - R4
     - major
     - A threshold sigma of 0.35 dB fails one of the three rows over 30 seeds with a probability of up to 32%.
     - 0.27 dB in all per threshold, with the combined detector, ladder and comparator offset below 2% of the detector swing at T1.
     - threshold1_mismatch to threshold3_mismatch
     - Bench built. Block runs at slow_cold gave a combined offset of 3.8 to 5.1 mV sigma at T1 against 1.4 mV budgeted, so the rows are expected to miss. Open.
   * - R5
     - major
     - The agc sequence drove no signal and a -10 dBm burst only, so swapped ladder taps passed every bench.
     - agc applies a slow rising ramp from -45 to -8 dBm that must pass modes 3, 2 and 1 in order, each for two cycles or more.
     - function and function_typical, and a planted fault that swaps two taps
     - Ramp built, slow (40 dB/us) from -32 to -14 dBm. At typical the sequence misses no checkpoint, with modes 3, 2 and 1 taken at -21.8, -18.8 and -14.8 dBm of ramp level. At fast_hot the transient stops at the strong end of the ramp (open). The planted fault is not built yet.
   * - R6
     - major
     - At -32 dBm the detector saw a few mV and its output moved by about 1 mV.
     - Thresholds at about -26, -22 and -18 dBm, with at least 90 mV at c1 and 70 mV of detector swing at T1.
     - thresholds rows, with the c1 amplitude and detector swing at T1 printed
     - At typical, 105.5 mV at c1 moves det - rep by 75.7 mV (block run). The whole-chain ramp of the thresholds bench (100 dB/us) sets comparator 1 at -23.5 dBm at slow_cold without mismatch, when c1 carries 201 to 222 mV and det - rep has moved 178 to 202 mV (two seeds). These figures include the lag of the detector and comparator at that ramp rate.
   * - R7
     - minor
     - The ungated PD synchroniser and CLK input draw 2.8 to 4.5 uA by the Liberty, against 2 uA planned.
     - The power-down budget gives them 4.5 uA, 8.5 uA in all against 10 uA.
     - powerdown_current at fast_hot
     - 9.7 uA at fast_hot (2.9 uA from VCC, 6.9 uA from VDD), within the stretch limit.


3 Second review
===============

The cases of the second review are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 15 15

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
     - State after the first cut
   * - C1
     - major
     - The taps are fixed fractions of VREF, while the detector output is an absolute voltage whose PMOS charger Vgs drifts by about 100 mV over temperature, more than the 70 mV that T1 must resolve.
     - A replica detector without RF, biased like the main one, inside peak_detector. Each comparator has two input pairs and compares the detector output less the replica output with its tap.
     - thresholds and agc at every corner
     - Fixed in the circuit. With no signal, det lies at 0.110, 0.139 and 0.165 V at slow_cold, typical and fast_hot, while det - rep is 0.00, 0.00 and -0.05 mV (block runs, schematic).
   * - C2
     - major
     - The wakeup bench stored only modes 1 and 2, so the larger legs never started in a measured wake-up and mode 4 was never tried.
     - The bench stores modes 4, 1, 2 and 3 in turn and reports the worst as settle_ns.
     - wakeup at every corner
     - Fixed in the bench, which found a fault that the old bench could not: a macro stored in mode 4 falls to mode 3 after PD release. Open in the detector.
   * - C3
     - major
     - Rule 4 read literally restarts the hold count on every change between two higher demands, so a flash alternating between 000 and 001 from mode 1 never climbs.
     - The count advances on every cycle whose demand lies above the present mode, whatever its value, and restarts otherwise.
     - the controller's directed test (alternating case from mode 1)
     - Fixed in the RTL. The directed test and the self-checking logic bench (alternating case from mode 1, against the reference model on the RTL and the gate netlist) both pass it (logic bench, signoff sim run, 0 failures).



4 Review of the first cut
=========================

The first cut was read as netlists, benches and waveforms and run at the
locked corners and at the crossings. Its findings are listed in the following
table, with the state of the circuit that is committed here.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 15 15

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
     - State
   * - S1
     - critical
     - The thresholds bench stopped on every sample at slow_cold with 'timestep too small' at the detector output, because the clamp and followers carried rfmode=1. The single 8u/1u clamp and follower gave 1.3 to 1.8 mV of offset, and the comparator 2.7 to 5 mV against 1.4 mV in all.
     - Plain model in the detector. The comparator gained rppd-loaded preamplifier stages ahead of a small hysteretic stage, with output-steered hysteresis current.
     - thresholds, 30 samples at slow_cold
     - Partly fixed. The plain model is used. The detector gives 1.93 mV over seeds 1 to 16 and the comparator and ladder 1.09, 1.42 and 1.80 mV at T1, T2 and T3 (block runs at slow_cold with the faster charger and comparator of design notes 2.5 and 2.13), over their budgets of 0.8 and 1.0 mV. The 30 samples of the thresholds bench (signoff sim of commit 666e619, 100 dB/us ramp from -33 dBm) gave worst deviations of 0.60, 0.45 and 0.48 dB at T1, T2 and T3. On samples 1 to 3 those deviations lie within 0.035 dB of a 10 dB/us ramp's (design notes 5.2).
   * - S2
     - critical
     - A macro stored in mode 4 woke into mode 3, because the replica ran at four times the detector's current with the same hold capacitance and det - rep overshot past blanking.
     - The replica is a device-for-device copy of the detector with the same hold cap, det and rep are held at vss in PD and released together, and the comparator's det and rep inputs are equal devices.
     - wakeup at every corner, stored modes 4, 1, 2 and 3, with det - rep printed at the end of blanking
     - Fixed. Stored mode 4 wakes in mode 4. With the faster detector of design notes 2.5, the wakeup bench settles in 70.7, 79.8 and 65.5 ns at typical, slow_cold and fast_hot, with det - rep of 1.05 mV or less at the end of blanking (CI run of commit 7a09904, extracted core).
   * - S3
     - major
     - S22 was near -1 dB in band, since Lc2's loss resistance faced 50 ohm through a series DC block.
     - A 108 ohm rppd shunt at c2, Lc2 of 2.1 nH and a 0.54 pF series cap_cmim, a match with a Q near 1.
     - output_match (project row) at every corner
     - Fixed. S22 is -22.3, -16.6 and -23.2 dB at typical, slow_cold and fast_hot (sparam, extracted core).
   * - S4
     - major
     - The agc run stopped at fast_hot near -8 dBm.
     - The device and cause are found with a stripped core bench (section 6 of the design notes).
     - function at every corner
     - Open. The stop is in the npn13G2 of the extracted core at strong input (design notes 6.1), after four recorded groups of attempts. In the CI run of commit 7a09904 the agc run at fast_hot stopped in x34, the stage-1 cascode, at 0.922 us, near -13.6 dBm, 2 ns into the ramp's fast part towards -8 dBm; a signoff sim run of the same deck stopped at the same time after modes 3, 2 and 1 were taken in order at -22.4, -19.1 and -15.8 dBm. Typical and slow_cold missed no checkpoint. The flash bench ramps at 75 dB/us, so its third trip comes before the stop at every corner, and the swapped-taps fault is caught at all three. The wakeup burst is -14 dBm, since -12 dBm stopped at fast_hot with the faster detector (design notes 3.8).
   * - S5
     - major
     - The sign-off run took 58 to 80 minutes on 8 cores, about 300 core-minutes for the thresholds bench alone at its cost then.
     - A CPU budget for each bench and the measured CPU time of each in the design notes.
     - the sign-off run of CI
     - Open. The .ci/run of commit ac382eb took 225.1 core-minutes and 39.4 minutes on this host's 8 cores, and that of commit 7c48d6a 178.1 and 29.5, on a faster host than earlier runs, with the thresholds bench's mode-4 fall adding about two thirds to that bench (design notes 7.20 and 7.21). The thresholds bench alone took 99 to 113 core-minutes, so 160 on the slowest host is not met (signoff/pending).
   * - S6
     - major
     - Stage 2 compresses first. The input P1dB is about -23 dBm in every mode.
     - P1dB and IP3 in each mode in the datasheet, from a recorded make target.
     - the datasheet step
     - Met. Each stage-2 base sits on a capacitive divider that passes 4.6 dB less of the c1 swing, with Lc1 retuned (design notes 7.16). On the extracted core the P1dB of modes 4 to 2 is -21.1 to -26.1 dBm, and mode 2's lies 1.7 to 2.2 dB above the level at which the loop enters it (doc/linearity.rst, make linearity on commit 74b0f3a, design notes 7.12). The divider costs about 4.5 dB of S21, so gain_max keeps 0.64 dB at fast_hot.
   * - S7
     - major
     - A lossless output match shows c2 about 490 ohm, and the hand estimate gave stage 2 only 0.33 V of Vce at slow_cold.
     - The resistive shunt of S3, and a bench that prints the Vce of Q1, the stage-2 units and both cascodes.
     - sparam (vce_min, project row stage_headroom)
     - Fixed with the shunt of S3. The bench gives a least Vce of 0.414 V at slow_cold (stage-2 units), because the cascode's Vbe there is 0.86 V, not the 0.95 V of the estimate, so stage 2 was not resized.
   * - S8
     - minor
     - A match Q of 4.3 with the kit's 10% cap_cmim spread detunes S22 to -8 or -9 dB at the extremes.
     - The low-Q match of S3.
     - output_match at every corner and the crossings
     - Fixed. S22 is -16.6 dB or better at the three corners and -16.5 dB or better at the five crossing corners (doc/crossings.rst).
   * - S9
     - major
     - A core-alone bench fed with fixed bias voltages loses temperature tracking and fails at slow_cold.
     - The core testbench feeds hbt_bias from bench currents and includes its schematic.
     - core_gain in signoff/lna_core.toml at every corner
     - Fixed. core_gain is 21.7, 23.3 and 20.4 dB at typical, slow_cold and fast_hot (signoff/lna_core.toml, extracted core).


5 Review of the drawn core
==========================

The landing that drew the core was read as netlists, benches and layout, and
run on a clean clone, at the crossings and in a stripped bench of the core
with a 5.2 GHz ramp to -8 dBm. Its findings are listed in the following
table, with the state of the circuit that is committed here. Figures marked
CI come from the sign-off run of the commit named in the README, on the
extracted core.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 15 15

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
     - State
   * - D1
     - critical
     - The modes act on stage 2 alone, so c1 carries the whole strong input. At -8 dBm in mode 1 c1 swung from 0.45 to 3.08 V, the detector's node a reached 1.96 V across sg13_lv devices, and at fast_hot every transient stopped in the stage-1 cascode near -13.6 dBm.
     - A steering cascode from q1c to VCC, on in mode 1 alone, takes part of the stage-1 signal current, 2:1 of single-emitter instances since D9 (9.5 dB less at c1).
     - strong (strong_gain, strong_lv_voltage, strong_vce, strong_soa) and agc at every corner
     - Fixed for mode 1. At -8 dBm mode 1 gives -4.6, -4.9 and -5.1 dB at typical, slow_cold and fast_hot, the largest npn13G2 Vce is 1.26 V with no SOA warning, and the agc run completes at every corner with 0 of 15 checkpoints missed (CI rehearsal of commit eb58cd9). The largest sg13_lv voltage is 1.3211 V at fast_hot against 1.32 V, where VDD equals the limit and RF ripple on rail-held control lines exceeds it; it is recorded as out of reach after three attempts (design notes 7.6, signoff/pending). In mode 4 before the loop acts the detector still passes 1.32 V near -14 dBm (doc/burst.rst, signoff/pending).
   * - D2
     - critical
     - An off leg's reference floats at 0.23 to 0.34 V, so its unit bases pump up and conduct at strong input, and mode 1 gave 17.3 dB against 6.3 dB small-signal at -14 dBm.
     - The decoder's off lines hold each off leg's reference at ground through an sg13_hv NMOS, beside the PD pull-down.
     - strong (strong_gain) at every corner
     - Fixed. Mode 1 at -14 dBm gives -3.7, -2.4 and -4.8 dB against 15.2, 17.0 and 13.8 dB of mode-2 small-signal gain (CI rehearsal of commit eb58cd9). The first hold devices were sg13_lv and saw 1.216 V at typical, so they are sg13_hv (design notes 7.2).
   * - D3
     - major
     - Anything that lowers c1 in mode 1 lowers what the detector reads, so a sustained input above T3 would leave mode 1 and come back, a cycle of about 1.6 us.
     - Comparator 3 takes an exit tap in mode 1 (4/60 of VREF since D9), switched by the decoder in ref_ladder. The controller's rules are unchanged.
     - strong (exit_margin) at every corner. The logic bench belongs to the next step.
     - Fixed. The exit's rising trip lies 2.64, 3.14 and 2.49 dB below T3 at typical, slow_cold and fast_hot (CI rehearsal of commit eb58cd9), and the falling trip at which the loop leaves lies lower by the hysteresis (design notes 7.3).
   * - D4
     - major
     - A PD pulse shorter than a clock period can power the analog blocks down and up unseen by the controller, and the wakeup post returned 0 for a stage current that never left its band.
     - The wakeup post fails a release before which a stage current did not fall below 1% of its own on value, with a test of a PD that did nothing. The synchroniser set asynchronously by PD comes with the logic bench.
     - wakeup at every corner, tests/test_wakeup.py
     - Fixed. The post's check is built and tested. The PD synchroniser's first flop is the kit's sg13g2_sdfbbp_1, set asynchronously by PD, so a pulse of any width is followed by blanking. The logic bench's PD-pulse case (pulses of 0.5 to 6 ns) fails 3 of its 4 placements on the earlier RTL and passes on the present one (RTL and gate netlist, 0 failures), and the wakeup runs with the new gate netlist at typical settle in 70.5 ns (signoff sim).
   * - D5
     - major
     - A static model misses the transistors' step by about 4.4 dB, and the agc post printed no step level when a run stopped.
     - The agc post prints the step levels reached, before it fails a stopped run. The dynamic model comes with the model step.
     - agc at every corner, tests/test_agc.py
     - Fixed. The agc post prints step3_dbm, step2_dbm and step1_dbm. The dynamic envelope model (model/) takes detector attack and release, comparator trips, hysteresis and delay, the synchronisers and the clock from block runs at each corner, and on the model bench's 10 dB/us ramp it steps within 0.004, 0.255 and 0.004 dB of the transistors at typical, slow_cold and fast_hot, now that the transistor ramp takes the 5 ps step of the block runs (signoff sim runs on commit 78e42e1, design notes 7.13 and 7.17). With ngspice's own step the transistors had read the swing at c1 high and stepped 0.50 dB early, and 1.0 to 1.25 dB early after the stage-2 dividers. The model fault, the ladder's top segment written 2324.6u for 232.46u, takes comparator 1's trip, which the model takes from its comparator block runs, to 12.8 to 16.6 mV, and the project row model_t1_trip (72 to 88 mV, on the short trips bench) fails (.ci/run of commit 9b47517, design notes 7.20).
   * - D6
     - minor
     - The wakeup burst, the thresholds ramp's end and the flash ramp had been moved away from the strong-input stop.
     - `make burst` records the largest abrupt burst in mode 4 that each corner runs through for 150 ns with the loop acting (doc/burst.rst).
     - doc/burst.rst
     - Recorded. With the stage-2 dividers and the detector limiter the largest abrupt burst that runs through is 0, 0 and -11 dBm at typical, slow_cold and fast_hot at reltol 1e-3, with every level's device voltages (make burst on commit 0444c9e). Every device stays within its rating up to -15 dBm at typical only; at slow_cold the stage-1 cascode exceeds 1.6 V at -16 dBm, and at fast_hot the decoder exceeds 1.32 V at each mode step (signoff/pending). The wakeup burst is -15 dBm (design notes 7.7), and the flash and thresholds ramps are kept where they were (design notes 7.8).
   * - D7
     - minor
     - Capacitance-only extraction can't see the drop along the stage-2 collector and ground buses, estimated at 6 to 9 mV plus 3 to 5 mV against 14 mV of headroom margin.
     - The four stage-2 cascodes are spread along the unit row, q2c is 3.6 um of Metal3 and Metal4, and the ground bus 4.6 um of Metal3 to TopMetal1.
     - stage_headroom at slow_cold, design notes 7.5
     - Fixed in the redrawn core. By hand the worst unit loses about 2 mV (design notes 7.5), and stage_headroom is 0.414 V at slow_cold (CI rehearsal of commit eb58cd9).
   * - D8
     - minor
     - Two crossing runs failed their operating point: sparam at fast_hot_low in mode 3 and power at slow_hot.
     - Every crossing run starts ngspice with option noopiter from crossings/crossings.toml, so its operating point is found by gmin stepping without the first plain Newton solve that sent an HBT temperature to NaN.
     - make crossings (doc/crossings.rst)
     - Fixed for the case found. All 20 crossing runs of the first redrawn core gave figures (make crossings on commit 8b873a5). With the stage-2 dividers, the detector limiter and KLU, 19 of 20 do (make crossings on commit 16b6aba); flash at fast_wcs failed its operating point under KLU, and a copy of its deck with Sparse 1.3 gave 0 order errors (design notes 7.9). Power misses 16 mW only at fast_cold and fast_wcs, where VCC is 1.65 V and the row does not apply (doc/crossings.rst).
   * - D9
     - major
     - The mode-1 exit spread 2.5 dB over 30 samples at slow_cold.
     - 2:1 split of single-emitter cascodes, 4/60 exit tap, 18 um2 detector clamp and follower.
     - thresholds (exit_mismatch, fall1_mismatch, fall2_mismatch)
     - Fixed, worst 0.81 dB; falling trips in mode 4 0.55 and 0.43 dB (design notes 7.18 and 7.21).
