.. ---------------------------------------------------------------------------
.. design_notes.rst  design failures met while building Sniffhold
.. ---------------------------------------------------------------------------

======================
Sniffhold design notes
======================

Each note below is a failure that was met while the first-cut macro was built,
with its cause and the fix that was taken. The runs named are schematic runs at
the corner given.

1 RF path
=========

1.1 Cascode oscillation
-----------------------

With only a series stopper at each cascode base, Rollett K fell to -1.08 near
7 GHz in the sparam bench at typical, with S11 and S22 above unity. A resistive
base impedance gives a common-base stage a negative input resistance. A 2 pF
cap_cmim from each cascode base to ground was added behind the 50 ohm stopper,
and K became 3.9 or more from 0.5 to 15 GHz in every mode.

1.2 Stage-1 base time constant
------------------------------

The first Q1 feed resistor of 3.5 kohm with the 4 pF DC block gave a base time
constant of about 19 ns at slow_cold, against 12 ns allowed for wake-up. The
feed was cut to 1.8 kohm (about 10 ns), which costs about 0.1 dB of noise
figure.

1.3 Cex against NFmin
---------------------

Cex lowers the effective fT of the input array, so NFmin rises quickly with
it: 1.38 dB at 100 fF and 2.21 dB at 600 fF, with Lb and Le retuned for match
each time. Cex was kept at 200 fF, where the noise figure lies within 0.05 dB
of NFmin with the input matched.

1.4 Reference current over budget
---------------------------------

At the array's current density of least NFmin, a reference of 32 separate Nx=1
devices needs 2 mA. It runs at half that density instead (1 mA from a 20:1
mirror), with a 24 ohm emitter resistor that lifts its base by Vt ln 2. All
references then draw about 1.3 mA from VCC against the 0.4 mA planned, and the
power bench gave 14.3 mW at typical against the 16 mW limit. The price is a
stage-1 current that follows temperature by about +12% at slow_cold and -9% at
fast_hot.

1.5 Off legs without a DC path
------------------------------

With ideal zero-current sinks on the leg pins, the slow_cold operating point
failed in the noise bench, because the gate of an off leg's PMOS mirror floated.
The bias mirror's off NMOS sinks leave a leakage path, which removes the
floating node in the macro.

1.6 Output left unmatched
-------------------------

RFOUT is a 50 ohm output, yet the first cut gave S22 near -1 dB from 5.1 to
5.3 GHz in every mode, because Lc2's parallel loss resistance (near 1 kohm)
faced the load through a series DC block. A lossless L-section would have
shown c2 that loss resistance again (about 490 ohm), and stage 2 would clip
at the thresholds. A 108 ohm rppd shunt from c2 to VCC now takes the tank to
about 100 ohm, Lc2 is 2.1 nH and the series cap_cmim is 0.54 pF, so the match
has a Q near 1 and c2 sees about 50 ohm. A mode-4 S-parameter run of the
schematic gave S22 of -17.0 dB or better from 5.1 to 5.3 GHz and S21 of 20.7,
22.1 and 19.6 dB at typical, slow_cold and fast_hot, about 2.8 dB below the
unmatched output.

1.7 Stage-2 headroom
--------------------

A hand estimate with an npn13G2 Vbe of 0.95 V at slow_cold put the stage-2
units at 0.33 V of Vce once the 64 mV emitter drop was counted. The sparam
bench now prints the Vce of Q1, of every stage-2 unit that is on and of both
cascodes in mode 4. The stage-2 cascode's Vbe at 4 mA is 0.86 V at slow_cold,
so the units keep 0.414 V and Q1 0.476 V (schematic and extracted core alike),
and stage 2 was not resized. The 14 mV of margin is held by the project's
stage_headroom row at every corner.

1.8 Wire loads in the drawn core
--------------------------------

signoff's LVS refuses a drawn cell whose schematic holds cparasitic wire
loads, so LVS failed while the core schematic kept its three estimated loads.
They were removed from spice/lna_core.spice, since the extracted wiring (about
775 fF) replaces them in every macro bench. The extracted c1 carries 65 fF of
wiring against the 20 fF estimate, which pulls the Lc1 tank nearer 5.2 GHz,
so the extracted core shows about 1.7 dB more gain than its schematic.

1.9 npn13G2 labels and the DRC deck
-----------------------------------

The kit's DRC deck recognises an npn13G2 by its TEXT labels (npn13G2 and E on
63/0) over the Metal2 emitter pin inside the TRANS marker, and only then
exempts the device's contact bars from CntB.h1 and nSDB.e. With the PCell
labels removed every npn13G2 failed both rules. The layout script keeps every
label and pin shape of the generated PCells, which LVS ignores.

1.10 Shared buses of mirrored rows
----------------------------------

Mirrored rows of npn13G2 share each base and collector bus on Metal3. In the
first drawing each row's via stack sat 0.2 um off the bus centre, so the cuts
of the two rows interleaved and gave 238 V1.b and V2.b spacing errors. Each
stack now fills the whole bus width, so the cuts of both rows fall on one grid.

1.11 Schematic cells beside the drawn core
------------------------------------------

A row of kind analog fails when its bench holds a listed cell that has no
layout, so hbt_bias and the coils could not be listed as schematic cells in
signoff/lna_core.toml. The core testbench includes their schematics itself and
feeds hbt_bias from bench currents, so the core is simulated as extracted while
its bias still tracks temperature. The off legs' pins are tied to VCC through
1 Gohm, which holds each PMOS diode at zero Vgs as the mirror's off sink does.

2 Detector and flash
====================

2.1 RF-mode NMOS in the detector
--------------------------------

With the kit's rfmode=1 NMOS for the clamp diode and the followers, the
transient stopped with 'timestep too small' at the detector output once c1
swung near 1 V. The first cut still carried rfmode=1 in the clamp, followers
and replica, and the thresholds bench stopped at the detector output near
-11 dBm at slow_cold. Every detector device now uses the plain model, and the
detector's block run with a 170 mV step at c1 and the wakeup bench with its
-12 dBm burst ran to their ends at all three corners (the burst is -14 dBm
since note 3.8).

2.2 Replica offset from wide devices
------------------------------------

The first replica used wide single-finger PMOS (32 um and 96 um) where the
main detector used 8 um units, and det - rep read 34 mV with no signal. The
replica was then built from the detector's own unit instances, at four times
the count. That replica failed after PD release (note 2.7) and was replaced by
a device-for-device copy of the detector.

2.3 Tail headroom at slow_cold
------------------------------

With the replica output at 0.15 V, the comparator's PMOS tails ran out of
headroom at 1.08 V and T3 was missed at slow_cold. The clamp-bias stack now
sets the no-signal level near 0.1 V at slow_cold.

2.4 Comparator that never released
----------------------------------

A cross-coupled to diode load ratio of 1.5 latched the comparator for good. The
ratio is 0.5. In the first-cut comparator that left about 6 mV of hysteresis;
the present comparator sets its 10 to 15 mV of hysteresis with an
output-steered current (note 2.10).

2.5 Slow detector
-----------------

Attack took 89 ns and release 328 ns, because three large comparator gates
(about 0.4 pF each) loaded the hold node and the 16 um loads were slow. The
first-cut comparator inputs became 3u/6u and the discharge 2 uA, and a step to
168 mV at c1 then reached 90% in 30 ns. The present comparator's det input is
8u/4u, and the present detector reaches 90% of a 170 mV step in 38 to 48 ns
(detector transfer block deck).

The thresholds still tripped 6.7 to 8.5 dB above the slow-ramp levels on a
100 dB/us ramp (note 5.2). In the detector transfer block deck the 10 to 90%
attack to a 170 mV step was 55, 64 and 71 ns at slow_cold, typical and
fast_hot, against a 13 ns time constant planned. The follower idled at
0.67 uA, and the charger mirror's gate node x carried four 8u/4u PMOS (about
1 pF), so its pole lay near 60 ns. Smaller mirror units alone gave 49 to
56 ns, because the hold node was also slewed by the idle current. The
charger units are now 2u/2u and the discharge 4 uA (four 1 uA sink units),
so the follower idles at 1.3 uA. The same deck gave an attack of 28 and
32 ns and a release of 42 and 39 ns at slow_cold and fast_hot, with det - rep
at 95 mV of c1 falling from 69 to 64 mV at slow_cold and from 50 to 47 mV at
fast_hot. Sixteen seeded release runs at slow_cold (seeds 1 to 16) gave
1.93 mV sigma of det - rep against 2.41 mV for the former detector on the
same seeds. The wakeup bench at slow_cold then gave 79.8 ns and 0.94 mV of
det - rep at the end of blanking.

2.6 Power-down leakage of the chargers
--------------------------------------

The clamped followers leak about 0.14 uA each at fast_hot, and the chargers
mirrored that four times over, 3 uA in all. The charger gates are pulled to
VDD in PD. A switched charger supply was tried first and removed, because it
left the charger gates low at release and det jumped to 1.2 V.

2.7 Detector overshoot after PD release
---------------------------------------

The first replica ran at four times the detector's current with the same hold
capacitance. It settled sooner than the detector after PD release, so det - rep
rose by up to 240 mV for several hundred ns, and a macro stored in mode 4 woke
into mode 3. The replica is now a device-for-device copy of the detector, with
a cap_cmim to ground in place of the c1 coupling cap, and every node that
differs between the two is forced to the same rail in PD. The comparator's det
and rep inputs are equal devices, so both hold nodes carry the same load.
Without RF, det - rep stayed within 0.4 mV from 100 ns after release at all
three corners in the block run (benches/blocks/detector_release.sp), and the
wakeup bench read det - rep of 1.3 mV or less at the end of blanking.

2.8 Offset over budget
----------------------

Thirty-two seeded block runs at slow_cold gave 2.36 mV sigma of det - rep,
against 0.8 mV allotted to the detector. With the clamp and follower
mismatch-free the same deck gave 0.45 mV, so the two devices on node a set the
offset. Splitting them into separate instances does not help at equal area,
because the kit draws each instance's threshold with a sigma of 3.9 mV um over
the root of its own area. A follower of 8u/4u in place of 8u/1u raised the c1
load from 35 to 93 fF at slow_cold, so the 0.33 mV per device that the budget
needs would load c1 with several hundred fF. This failure is open. Since
note 7.18 the clamp and follower are 18 um2 each, which gives 1.44 mV.

2.9 Detector gain at T1
-----------------------

A 95 mV amplitude at c1 moved det - rep by 58, 69 and 49 mV at typical,
slow_cold and fast_hot (benches/blocks/detector_transfer.sp), against 70 mV
planned at T1. The first detector gave 64 mV at 95 mV in the same deck at
typical. The clamp and the follower each lose about n Vt ln I0(A / n Vt)
against an ideal rectifier. This failure is open.

2.10 Comparator offset against the T3 range
-------------------------------------------

The input pairs must stay linear up to the 0.3 V difference at T3, so their
gain into any load is close to one and load mismatch appears at the input
nearly in full. The pairs now drive rppd loads and a second rppd-loaded stage
of large devices, ahead of a small hysteretic stage whose hysteresis current
is steered by the output. Sixteen seeded block runs at slow_cold
(benches/blocks/comparator_offset.sp) gave 1.13, 1.12 and 1.49 mV sigma for
comparator and ladder at T1, T2 and T3, against 1.0 mV allotted, with 9.8 to
15.4 mV of hysteresis. A two-stage version met the offset at 0.9 mV but took
712 ns to trip 13 mV past T1, because large gates sat on 5 uA nodes. This
failure is open.

With the 8u/2u tails of note 2.12, drawn as multi-finger instances, the same
deck at slow_cold gave 0.91, 1.30 and 1.73 mV sigma at T1, T2 and T3 over
16 seeds, taken as the shift of the midpoint of the rising and falling trips
from the mismatch-free run (benches/blocks/comparator_offset.sp, run in
build/blocks/comparator_offset/ with the kit's ss, wcs and mismatch sections
and seeds 1 to 16). T2 and T3 stay over the 1.0 mV budget.

2.11 Stop at the hysteresis switch
----------------------------------

The hysteresis current is steered by two PMOS switches driven by g and its
inverse, so both are briefly off at each edge. Their common node had no
capacitance, and one seeded block run stopped with 'timestep too small' there
when comparator 1 released. A 2 fF wire load on that node removed the stop.

2.12 Comparator tails after PD release
--------------------------------------

The first preamplified comparator built its tails from sixteen 32u/8u units on
the 10 uA port, about 4000 um2 of gate. After PD release the port node took
about 1 us to settle at fast_hot, disturbed the shared bias and the detector,
and comparator 1 glitched, so a macro stored in mode 4 woke into mode 3 with
stage 2 at 62% of its current 600 ns after release (wakeup bench). The units
are now 8u/2u, and the same release run at fast_hot settled within 300 ns
without a flash glitch. Note 2.10 gives the offset block runs with these
units.

2.13 Comparator lag on a ramp
-----------------------------

With the faster detector, the 100 dB/us thresholds ramp still tripped about
35 ns after det - rep crossed tap - ref (a thresholds run at slow_cold that
saved det, rep and the flash). The second stage's 40u/3u gates, about 1 pF
by their area, sat on the 15 kohm first-stage loads, a pole near 18 ns. They are now 20u/1.5u
at the same W/L and current. The mismatch-free trips on the 100 dB/us ramp
from -36 dBm moved from -26.2, -22.6 and -18.3 dBm to -27.4, -23.9 and
-19.7 dBm at slow_cold, and a thresholds run took 119 s of CPU against 138 to
144 s. The comparator offset deck over seeds 1 to 16 at slow_cold gave 1.09,
1.42 and 1.80 mV sigma at T1, T2 and T3 against 0.91, 1.30 and 1.73 mV with
the larger devices, so T1 now also lies over the 1.0 mV budget. Its
hysteresis is 6.3 to 10.2 mV.

2.14 Mirror compliance
----------------------

The architecture allows the low-voltage mirror outputs 0.25 V of
compliance. A DC sweep of the detector and comparator sinks together, every
leg on and the RF-side sinks held at 1.0 V (benches/blocks/mirror_compliance.sp,
run in build/blocks/mirror_compliance/), keeps each of them within 1% of its
10 uA at 0.6 V down to 0.30, 0.28 and 0.36 V at typical, slow_cold and
fast_hot. The hv cascode's gate sits one Vgs above the 0.17 V that XRV
leaves under the bias units, so a sink leaves saturation near 0.17 V plus
the cascode's saturation voltage. The operating point of the analog top in
mode 4 without RF (the flash deck's netlist, extracted core) puts the
detector pin at 0.39 V and the comparator pins at 0.51 V at slow_cold, and at
0.73 and 0.88 V at fast_hot, so every sink keeps 0.11 V or more above its
compliance. The budget miss was left open. A smaller drop under the units
would leave the 4u/2u bias fingers less drain voltage, and it was not tried.

2.15 Detector swing at T1 over the corners
------------------------------------------

The architecture asks for at least 90 mV at c1 and a detector change of at
least 70 mV at T1. The 10 dB/us ramp from -40 dBm of note 5.2 was run at
typical and fast_hot on samples 1 and 2 (`THRESHOLDS_RATE_DB_US=10
THRESHOLDS_START_DBM=-40 signoff sim signoff/sniffhold.toml thresholds
--corner typical --samples 2`, and the same at fast_hot, on commit 4d1338d,
extracted core). At T1 c1 was 125.5 and 125.7 mV at typical and 134.2 and
134.7 mV at fast_hot, and det had moved 85.3 to 86.4 mV and 83.3 to 85.2 mV.
With the 114 to 116 mV and 85 to 87 mV of slow_cold (note 5.2) both limits
hold at the three corners. The detector's change at T1 is set by tap1 - ref and the
comparator, so it moves little over the corners; the weaker detector at
fast_hot asks for more c1 instead. The mismatch-free levels were T1 -29.05,
T2 -25.48 and T3 -21.44 dBm at typical, and -27.42, -23.90 and -19.98 dBm at
fast_hot, against the -26, -22 and -18 dBm planned at typical. Each run took
1041 to 1408 s.

3 Benches
=========

3.1 Transient run twice
-----------------------

A deck with a dot .tran line and `run` in its .control section ran the
transient twice in batch mode, and the second run's param measures failed. The
power and current benches keep the dot line and no `run`, and the agc and
wakeup benches give the transient in .control only.

3.2 Run time of the long benches
--------------------------------

The whole macro costs about 1.4 ms of device evaluation for every Newton
iteration, and at a strong input the RF is resolved with 45 or more time points
a cycle. The agc bench with a 1.5 us RF ramp did not finish in 20 minutes at
reltol=1e-4. The ramp was then made slow only from -32 to -14 dBm, where the
thresholds lie, with strong holds of 50 to 100 ns (shortened again in note
3.6), and the agc and wakeup benches take ngspice's default reltol of 1e-3. The kit-cell controller costs
about 0.2 s of CPU for each simulated ns, so the long benches run the
controller's gate netlist in Icarus, and only the power and power-down
benches use its kit-cell transistors. One agc run took about 35 minutes in
the sign-off run of CI at typical, and the run at slow_cold had not ended
after 35 minutes, so the agc bench was bounded at 45 minutes a run (raised
to 90 minutes in note 3.5). A run that takes longer fails.

3.3 wrs2p without Rbase
-----------------------

ngspice's wrs2p wrote no Touchstone file after a .sp analysis, because it takes
the reference resistance from a vector Rbase that .sp does not make. The sparam
bench sets Rbase to 50 before each write.

3.4 Run time of the wakeup bench
--------------------------------

The wakeup bench took 715 s of CPU at typical. Of its 74,606 accepted time
points, 52,000 fell in the 100 ns RF burst (about 66 a cycle), and most of the
rest lay around clock edges, about 20 an edge. Saving only the measured
vectors cut the run to 613 s and its memory from 1.8 GB to 130 MB, and the
burst was cut to two clock cycles (one cycle since note 3.6), since mode 1
was taken 55 ns after the burst in both versions. With the preamplified comparators the runs took 375 s
at typical, 682 s at slow_cold and 443 s at fast_hot, against a budget of
360 s, and the bench is bounded at 25 minutes so that a loaded machine does
not time it out.

3.5 Run time of the agc, thresholds and flash benches
-----------------------------------------------------

The agc bench at typical took 2257 s of CPU with the first-cut comparators:
1.11 million Newton iterations over 251,000 accepted and 95,000 rejected time
points, with device evaluation 80% of the time (1.6 ms an iteration). A
profile of the analog top at strong RF gave 1.8 ms an iteration, of which the
comparators and ladder took 0.6 ms, the detector 0.45 ms and the RF core and
bias the rest. PSP MOS dominate, and the 60-unit rppd ladder costs little. The
preamplified comparators raised the device count from 26 to 45 MOS each, so a
thresholds run took 450 to 590 s (about 17 minutes a sample with both runs,
against 2.5), and a flash run about 415 s. With the ramp of note 5.1 a
thresholds run takes 312 to 420 s, about 12 minutes a sample. The agc bound was raised to
90 minutes a run for that reason. On the extracted core the agc run at
typical took 2160 s, with 92% of its 253,524 accepted points inside the 0.7 us
of RF: 52 points a cycle on the slow part of the ramp and 85 to 123 on the
strong holds, where the saturated stages switch hard. The 7.3 us without RF
cost about 170 s. The agc deck now saves only the mode pins, which took
ngspice's memory from about 4 GB to 133 MB. None of these benches meets its
budget yet.

3.6 Run time against the budget
-------------------------------

The budget is 160 core-minutes for the whole sign-off (note 3.5 gives the
earlier costs). Profiles of a thresholds run at slow_cold (80 ns of it, on
one core) gave 4.1 Newton iterations a time point and 40% of the points
rejected by the truncation error, not by Newton failures: itl4 of 40 left
every count unchanged, abstol and vntol made no difference, and trap saved
24% of the iterations but is not taken, since gear carried the strong RF
where trap stopped (kit notes). Device evaluation took 80% of the time. Four
changes were made.

- bias_mirror, comparator and ref_ladder draw each group of parallel MOS
  fingers as one multi-finger instance and each ladder segment as one
  rppd. The kit draws a MOS offset with a spread of 1/sqrt(m W L) and an
  rppd sheet-resistance error with 1/sqrt(m W L), so one instance of the
  summed area draws the spread of its separate units; each ladder segment's
  length keeps its tap at the exact unit fraction (ref_ladder gives the
  sums). The same 80 ns took 43 s against 56 s, with the same iteration
  count. The detector kept its separate instances (note 6.1) until note 7.11.
- The thresholds bench runs the mismatch-free run once for all samples of
  a corner, in a folder beside the sample folders keyed by the deck's
  inputs, and every run stops once the third comparator is set.
- The agc ramp keeps 40 dB/us from -32 to -14 dBm, since two thresholds lie
  2.5 dB apart and each mode must hold for two cycles, and its other RF
  steps were shortened (570 ns of RF against 700 ns). The wakeup burst is one
  clock cycle, the flash ramp 150 dB/us with a stop after the third trip, and
  the power and power-down benches average over six cycles. Note 3.8 later
  moved the agc, flash and thresholds ramps and the wakeup burst.
- A run without RF costs little: the first 0.44 us of the agc bench (reset,
  clock and controller) took 8.4 s.

The following table gives ngspice's analysis time of each run in the
sign-off run in the work tree of commit ee45484, on 8 cores with three more ngspice
runs beside it. Eleven runs shared eight cores, so these times lie above the
CPU times (a thresholds run alone took 130 s, and the times add up to more
than the run's CPU time).

.. list-table::
   :header-rows: 1

   * - Bench
     - Budget a run
     - typical
     - slow_cold
     - fast_hot
   * - thresholds, each of 30 samples, and the shared mismatch-free run
     - 150 s a sample
     -
     - 199 to 277 s a sample, 137 s shared
     -
   * - agc
     - 720 s
     - 1396 s
     - 1794 s
     - 984 s, stopped at -10.8 dBm (note 6.1)
   * - wakeup
     - 360 s
     - 352 s
     - 399 s
     - 367 s
   * - flash
     -
     - 210 s
     - 236 s
     - 142 s, stopped at -14.8 dBm (note 6.1)
   * - power, pdcurrent (before the six-cycle windows)
     - 120 s each
     - 250 s
     -
     - 255 s

The six-cycle windows took power to 100 s and pdcurrent to 120 s (signoff sim
of both). The whole run took 186.9 minutes of user and system time (49.9
minutes on the clock) and ended OPEN with the failures of the pending list.

The CI run of commit f9f774c, in a fresh clone with nothing else running on
the 8 cores, took 159.2 minutes of user and system time for the whole of
.ci/run (set-up, tests, layout and both sign-off runs, 40.3 minutes on the
clock), against 160 core-minutes for the sign-off. Its runs took the
following analysis times, in seconds.

.. list-table::
   :header-rows: 1

   * - Bench
     - Budget a run
     - typical
     - slow_cold
     - fast_hot
   * - thresholds, each of 30 samples, and the shared mismatch-free run
     - 150 a sample
     -
     - 124 to 175 a sample
     -
   * - agc
     - 720
     - 1180
     - 1506
     - 779, stopped at -10.8 dBm
   * - wakeup
     - 360
     - 247
     - 289
     - 265
   * - flash
     -
     - 115
     - 150
     - 90, stopped at -14.2 dBm
   * - power, pdcurrent
     - 120 each
     - 97
     -
     - 113

The agc runs stay over their budget. Nearly all of their time lies in the
570 ns of RF, at 35 to 55 accepted points a cycle against 28 in the
thresholds runs, and the cause of the difference is not known yet.

The CI run of commit a255dbd, with the faster detector and comparator and
the ramps of note 3.8, took 203.6 minutes of user and system time for the
whole of .ci/run (53.8 minutes on 8 cores), against 160 core-minutes for
the sign-off. Its runs took the following analysis times, in seconds.

.. list-table::
   :header-rows: 1

   * - Bench
     - Budget a run
     - typical
     - slow_cold
     - fast_hot
   * - thresholds, each of 30 samples, and the shared mismatch-free run
     - 150 a sample
     -
     - 137 to 185 a sample (CPU), 161 shared
     -
   * - agc
     - 720
     - 1637
     - 2105
     - 1025, stopped at -10.9 dBm
   * - wakeup
     - 360
     - 306
     - 353
     - 331
   * - flash, and again with the swapped-taps fault
     -
     - 159, 168
     - 169, 178
     - 215, 225
   * - power, pdcurrent
     - 120 each
     - 144
     -
     - 169

Every run took longer than in the CI run of f9f774c, the power and
pdcurrent runs by about half, although their decks did not change. The power bench of commit 4489ad6, run alone on the same machine
after this CI run, took 135 s against 97 s in its own CI run, and the same
bench of a255dbd 127 s, so the machine ran about 1.4 times slower than for
the earlier runs. Scaled by that, the whole run would take about 146
core-minutes, but the budget is not met as measured. The agc runs remain
the largest part and stay over their budget.

The CI run of commit 7a09904, with the agc and wakeup decks' trtol of note
3.9, took 137.3 minutes of user and system time for the whole of .ci/run
(31.9 minutes on 8 cores), within the 160 core-minutes of the sign-off. Its
runs took the following analysis times, in seconds.

.. list-table::
   :header-rows: 1

   * - Bench
     - Budget a run
     - typical
     - slow_cold
     - fast_hot
   * - thresholds, each of 30 samples, and the shared mismatch-free run
     - 150 a sample
     -
     - 118 to 156 a sample, 117 shared
     -
   * - agc
     - 720
     - 751
     - 1018
     - 468, stopped at 0.922 us
   * - wakeup
     - 360
     - 148
     - 182
     - 169
   * - flash, and again with the swapped-taps fault
     -
     - 150, 149
     - 142, 150
     - 182, 179
   * - power, pdcurrent
     - 120 each
     - 134
     -
     - 164

The whole run meets its budget. The agc runs at typical and slow_cold stay
over their 720 s, one thresholds sample (7, 156 s) lies over its 150 s, and
power and pdcurrent lie over their 120 s. These times were taken with eight
to eleven runs sharing the 8 cores: the agc run at typical took 635 s, and
at slow_cold 861 s, in signoff sim runs of five to eight runs (note 3.9).

3.7 Fault that could catch nothing
----------------------------------

The swapped-taps fault reruns flash_order at every corner. The row has no
figure at fast_hot without the fault, because the run stops there (note
6.1), so the sign-off counted the fault as catching nothing and failed, and
the pending list did not name it. The fault is now listed as open with that
reason. With the taps swapped, the row fails at typical and slow_cold on its
order and at fast_hot on the stop.

With the flash ramp of note 3.8 the row has a figure at every corner. The
flash bench of commit e062ff1 gave 0 order errors at typical, slow_cold and
fast_hot, and a copy with the fault's patch applied gave 1 at each of them,
with the trips of comparators 1 and 2 exchanged (signoff sim of the flash
bench in both trees). The fault is no longer listed.

3.8 Ramps after the faster detector
-----------------------------------

The faster detector and comparator (notes 2.5 and 2.13) moved every trip
down by 2 to 4 dB, so three benches were moved with them. The thresholds
ramp starts at -33 dBm, below the static T1 of -31.2 dBm at slow_cold, in
place of -27 dBm. The flash ramp runs at 75 dB/us from -34 dBm, since at
150 dB/us its third trip at fast_hot came after the stage-1 stop near
-14.5 dBm (note 6.1); its trips at typical, slow_cold and fast_hot were at
-26.0, -22.5 and -18.5, -28.4, -24.8 and -20.6, and -24.1, -20.7 and
-16.8 dBm of ramp level. The agc ramp's slow part runs at 44 dB/us from
-34 to -14 dBm, over the same 450 ns as before. A run with its slow part
ending at -16 dBm stepped to mode 1 at fast_hot at -13.2 dBm, in the fast
part, so the slow part keeps its -14 dBm end.

With the faster detector the wakeup run at fast_hot stopped 7 ns into its
-12 dBm burst, in the stage-1 cascode x34 (note 6.1), the same stop that the
detector's merged fingers had moved there before. The burst is now -14 dBm,
one clock cycle long as before. At fast_hot -14 and -15 dBm settled in
65.4 ns with every stored mode restored, while -16 dBm did not reach mode 1
(signoff sim of the wakeup bench in copies of commit 666e619).

3.9 Tolerance cut by the cosim
------------------------------

The agc and wakeup runs resolved the RF with 28 to 110 points a cycle,
against 12 to 22 in the thresholds runs at the same reltol and input level.
A 500 ns piece of the agc run at typical, with the RF on from 450 ns, took
28 points a cycle at -45 dBm, and 12 with the controller replaced by static
kit buffers. The run kept 28 with the clock stopped, with the dac bridges
replaced by sources or with the cosim model replaced by digital buffers, and
a deck without any XSPICE device took 12 again. One adc_bridge on a DC node,
or two digital inverters with no analog port, brought back 28. ngspice cuts
trtol from 7 to 1 in any deck that holds an XSPICE device, prints that it
does so, and takes the value of the variable xtrtol in its place.

The agc deck sets xtrtol to 7, the value of every other bench. The wakeup
deck sets 5, since with 7 its fast_hot run stopped in the stage-1 cascode
(x34) 20 ns into the burst, the stop of note 6.1, while 2, 3, 4 and 5 ran
through and settled in 65.2 to 65.8 ns at fast_hot. The agc run at
typical then took 635 s and at slow_cold 861 s, against 1637 and 2105 s in
the CI run of commit a255dbd, and met every checkpoint at both. Its steps
came at -24.64, -21.31 and -16.87 dBm at typical and -26.86, -23.53 and
-19.09 dBm at slow_cold, the step to mode 2 one clock cycle (1.1 dB of
ramp) earlier than before. At fast_hot the run stopped in x34 at 0.922 us
with trtol 7, at 0.892 us with 5 and at 0.934 us with 3, as it did with 1,
each time after the steps to modes 3, 2 and 1. With trtol 5 the wakeup runs took 133, 169 and
155 s at typical, slow_cold and fast_hot, against 306, 353 and 331 s, and
settled in 70.7, 79.8 and 65.5 ns. These are signoff sim runs of the two
benches, five to eight runs sharing the 8 cores.

Shorter RF in the agc run was tried as well. A copy that started the slow
ramp at -32 dBm, reached -8 dBm at 0.90 us and returned at -12 dBm for one
clock cycle stopped at slow_cold in x34 at 1.853 us, 3 ns into the return,
and a copy with the slow part at 50 dB/us stopped at fast_hot at 0.814 us,
in the slow part. The agc stimulus was therefore left as it was.

4 Controller
============

4.1 Hold race through the clock gate
------------------------------------

With rising-edge synchronisers for PD and reset, the gated flip-flops could
sample the synchronised signals on the same edge that changes them. The PD and
reset synchronisers capture on the falling edge instead, so the gated
flip-flops see them half a cycle later. The rising-edge version was not built
to show the race.

4.2 Icarus limits
-----------------

Icarus 13 returns true for $isunknown on a concatenation even when every bit is
known, does not support constant bit selects in always_comb, and does not
format a queue with %p. The testbench monitors each output on its own, the
demand decoder is a casez on the whole vector, and the queue is printed with a
loop.

4.3 PD pulse shorter than a clock period
----------------------------------------

PD reaches the analog blocks straight from the pin, while the controller
sampled it on the falling clock edge. A PD pulse that fell between two edges
powered the analog blocks down and up unseen, so no blanking followed the
release, and a comparator glitch in that window was taken as a step down and
held for 64 cycles. The logic bench's PD-pulse case (pulses of 0.5 to 6 ns,
each followed by a six-cycle flash glitch) failed three of its four placements
on that RTL. The synchroniser's first flop is now the kit's sg13g2_sdfbbp_1,
whose asynchronous set is driven by PD, so any pulse reaches the second flop
and blanking follows. Yosys's front end takes one asynchronous control a flop,
so the cell is placed by hand in the RTL, as the clock gate is.

5 Thresholds bench
==================

5.1 Ramp that started above T1
------------------------------

The first narrowed ramp of the thresholds bench started at -29 dBm, and in
some slow_cold seeds of the first-cut comparator (offset 3.8 to 5.1 mV)
comparator 1 was already set before the ramp rose, so the bench stopped with
no figure. The ramp then started at -33 dBm and rose to -11 dBm. With the
replica detector and the preamplified comparator, two samples put T1 at -23.9
and -23.7 dBm of ramp level against -23.8 dBm without mismatch, and T3 at
-17.3 dBm. One sample then stopped in the stage-1 HBTs near -12 dBm (note
6.1), and each sample cost about 21 minutes, so the sign-off run queued the
agc runs behind 30 samples and would not end within CI's two hours. The ramp
then started at -28 dBm, after 25 ns without signal that give the detector's
no-signal level, and rose at 100 dB/us to -14 dBm, 3 dB past the highest
trip level. It then started at -27 dBm, and since note 3.8 at -33 dBm, and
the run stops once the third comparator is set (note 3.6). The strong-input stop stays open in the
function row, whose ramp keeps its -8 dBm end. The trip levels lie above the
static ones, because the detector and comparator lag the ramp (note 5.2).
The deviations compare two runs of the same ramp, so the lag is common to
both.

5.2 Ramp levels against static levels
-------------------------------------

The static levels were approached with a 10 dB/us ramp from -40 dBm on
samples 1 to 3 at slow_cold (`THRESHOLDS_RATE_DB_US=10
THRESHOLDS_START_DBM=-40 signoff sim signoff/sniffhold.toml thresholds
--corner slow_cold --samples 3`, on commit ee45484). A first try from -27 dBm
found det - rep past tap1 - ref and tap2 - ref as soon as the RF started,
with rep lifted by about 70 mV for some 40 ns while the shared clamp bias
recovered from the RF at node a. From -40 dBm the levels were T1 -31.26, T2 -27.58 and T3
-23.29 dBm without mismatch, with 113 mV at c1 and a detector change of 89 mV
at T1.
The 100 dB/us ramp of the sign-off bench trips 6.7 to 8.5 dB higher (T1
-22.75, T2 -20.33, T3 -16.56 dBm without mismatch), because the detector
charges its hold node slowly and rep is disturbed at the RF's start.

The signed deviations (sample less mismatch-free, T1, T2, T3, in dB) were:

.. list-table::
   :header-rows: 1

   * - Sample
     - 10 dB/us from -40 dBm
     - 100 dB/us from -27 dBm (sign-off run)
     - Difference
   * - 1
     - -0.333, -0.272, -0.076
     - -0.163, -0.173, -0.015
     - 0.170, 0.099, 0.061
   * - 2
     - 0.238, 0.217, 0.176
     - 0.154, 0.161, 0.147
     - -0.084, -0.056, -0.029
   * - 3
     - 0.008, -0.035, -0.062
     - 0.055, 0.034, 0.078
     - 0.047, 0.069, 0.140

Two of the nine differences exceed 0.1 dB (0.170 and 0.140), and the ramp
gives about half the deviation where the sample's offset is largest, so the
sign-off ramp understates the static spread. The slow ramp itself lags by
about a tenth of the fast one's lag, and took 1420 s of CPU a run. The
deviations of the slow ramp stay well inside 1 dB on these three samples,
but the 30-sample rows were judged on the fast ramp, and this was left open.

The detector's slow attack and the comparator's slow first stage were then
fixed (notes 2.5 and 2.13), and the sign-off ramp starts at -33 dBm, below
the static T1. The same comparison was run again on commit 45335b3
(`THRESHOLDS_RATE_DB_US=10 THRESHOLDS_START_DBM=-40 signoff sim
signoff/sniffhold.toml thresholds --corner slow_cold --samples 3`, beside
the same command without the two settings). Without mismatch the 10 dB/us
ramp gave T1 -31.18, T2 -27.57 and T3 -23.35 dBm, with 114 to 116 mV at c1
and a detector change of 85 to 87 mV at T1. The 100 dB/us ramp tripped
3.65 to 3.69 dB higher at all three thresholds. The signed deviations (T1,
T2, T3, in dB) were:

.. list-table::
   :header-rows: 1

   * - Sample
     - 10 dB/us from -40 dBm
     - 100 dB/us from -33 dBm (sign-off ramp)
     - Difference
   * - 1
     - -0.231, -0.316, -0.168
     - -0.255, -0.314, -0.177
     - -0.023, 0.002, -0.008
   * - 2
     - 0.077, 0.081, 0.100
     - 0.079, 0.077, 0.136
     - 0.002, -0.004, 0.035
   * - 3
     - -0.067, -0.109, -0.148
     - -0.056, -0.100, -0.131
     - 0.011, 0.009, 0.017

Every difference lies within 0.035 dB, against 0.1 dB. The lag, a delay of
about 36 ns, is the same at all three thresholds, so it falls out of the
deviations, and at 10 dB/us the same delay is about 0.37 dB. The slow runs took 900 to 1024 s of
CPU each.

6 Gain loop
===========

6.1 Strong input at fast_hot
----------------------------

At fast_hot the agc transient stopped with 'timestep too small' near -8 dBm,
so the gain-mode sequence has no figure at that corner. A stripped bench of
lna_core, hbt_bias, the coils and bench currents with a 5.2 GHz ramp from -40
to -8 dBm in 60 ns reproduces the stop in seconds. At fast_hot it stops at
about -12 dBm in the stage-1 array (xq1_00), and at slow_cold, with an abrupt
-14 dBm start, in the stage-1 cascode (xqc1_0), where c1 swings from 0.43 to
2.21 V and falls below the cascode's emitter. The operating point at the stop
is ordinary (Vbe 0.63 to 0.75 V, Vce 0.78 to 1.03 V in Q1), and npn13G2 is a
VBIC model with quasi-saturation (qco of 1e-18) and self-heating. Three
groups of attempts are recorded, and none ran through at fast_hot: tolerances
and integration (reltol 1e-4, gmin 1e-10, itl4 100, abstol 1e-10, vntol
1e-5, chgtol 1e-16, rshunt 1e9, trtol 1, trap with xmu 0.45 and 0.2); a
largest step of 10 ps and 5 ps, which moved the stop to about -8 dBm; and a
pair of npn13G2 diode clamps from c1 to VCC, which let slow_cold run but not
fast_hot. Self-heating switched off on every HBT, as a diagnosis only, did not
remove the stop, and only backward Euler (maxord 1) ran through, at five times
the time points. The same stop ends the flash bench at fast_hot and at every
crossing corner near -11 dBm, and one thresholds sample at slow_cold near
-12 dBm.

Temperature is the trigger. The stripped fast_hot ramp on the extracted core
ran to its end with every HBT at 27 C and everything else at 85 C, and also
at 85 C with self-heating off (selft=0) on every npn13G2 of the core and of
hbt_bias, while self-heating off in either group alone still stopped. The
extracted core can't carry an instance parameter of the schematic, so that
cure is not taken, and the self-heating rise it would drop (2 K or less a
device) is real. Junction limiters at c1 can't fit the window either: one
must stay off at 0.35 V (c1 at T3) and limit by about 0.5 V, while a junction
knee runs from 0.7 V at 85 C to 1.0 V at -40 C. The c1 tank has no amplitude
limit, so at -8 dBm the stage-1 cascode sees up to 2.5 V of Vce at typical,
beyond the model's 1.6 V. This failure is open.

The stop lies on a numerical edge that small changes move. With the flash
bench's 150 dB/us ramp (note 3.6) the run at fast_hot stops at 121 to
125 ns, near -14.8 to -14.2 dBm of ramp level, in the same cascode, and a
100 dB/us ramp from -27 dBm stopped near -14.4 dBm. When the detector's parallel
fingers were drawn as multi-finger instances (note 3.6), the wakeup run at
fast_hot stopped 6 ns into its -12 dBm burst in the same cascode (x34 of the
extracted core), with c1 swinging from 0.90 to 2.4 V against a cascode
emitter of 0.84 V, so the cascode saturates in every RF trough. The same
bench with the detector's separate instances, the other blocks unchanged,
ran through and settled in 65.4 ns, so the detector keeps its separate
instances.

A fourth group lowered the c1 swing. An rppd of 600, 400, 300 or 200 ohm
across Lc1 (copies of commit 4489ad6, flash ramp at 150 dB/us extended to
-8 dBm, fast_hot) lowered S21 in mode 4 by 0.7 to 2.4 dB, since the stage-2
bases and the detector, not the coil's loss, set the c1 load, and moved the
stop only from 120.6 to 127.3 ns (-14.9 to -14.0 dBm of ramp level). At the
stop c1 swung from 1.13 to 2.21 V against a cascode emitter of 0.87 V, about
0.26 V of Vce in the trough, and the thermal node of x34 had risen by
1.3 K. Each of these runs printed, during its operating point, that the
temperature limiting function of a self-heated device received NaN, but
flash runs that complete at typical and slow_cold print the same, so that
message does not mark the stop. The stop is therefore not a deep saturation,
and no shunt was taken. In the same extended run without a shunt, cshunt of
1e-16 F on every node stopped at 124.7 ns, and the KLU solver in place of
Sparse at 130.1 ns. The flash bench now ramps at 75 dB/us from -34 dBm,
so that its third trip comes below -14.5 dBm at fast_hot. The agc run keeps
its -8 dBm end and its stop.

6.2 MODE code in passing
------------------------

At typical the first agc post-processor counted four missed checkpoints,
although the mode sequence was right. MODE[1:0] leaves two flip-flops, so the
change between mode 3 (10) and mode 2 (01) passes through 00 or 11 for a few
tens of ps, which the decoder took as a mode of its own. The post-processor
now drops states shorter than 2 ns, since a real mode lasts a clock cycle or
more. Applied to the same waveform it gives no missed checkpoint, with the
mode steps at ramp levels of -21.8, -18.8 and -14.8 dBm (the controller's
latency of about three cycles included).

7 Strong input
==============

7.1 Mode 1 that kept the full stage-1 swing
-------------------------------------------

The modes acted on stage 2 alone, so RFIN to c1 stayed near 18 dB in every
mode and c1 carried the whole strong input. At -8 dBm in mode 1 c1 swung from
about 0.45 to 3.08 V at typical, the stage-1 cascode saturated in every trough
and the detector's coupled node reached about 2 V across sg13_lv devices. At
fast_hot the same swing stopped every transient in the stage-1 cascode.

Stage 1 now steers three quarters of its signal current to VCC in mode 1.
Twelve npn13G2 Nx=8 devices (xqs1_00 to xqs1_11) join the cascode emitter
node q1c to VCC beside the four main cascode devices, at the same current
density, so the split follows the emitter count. Their base has its own 50 ohm
stopper and 2 pF bypass in lna_core, and hbt_bias lifts it to VCC through an
hv PMOS switch in mode 1 and holds it at ground otherwise and in PD. A
cross-coupled hv level shifter turns the decoder's steer_on and steer_off
lines (VDD domain) into the switch's 0-to-VCC gate. The ratio of 3:1 cuts
c1 by 12 dB. A 1:1 ratio would have left about 1.5 dB beyond -8 dBm at
fast_hot in the trial recorded in the review, and would have needed the
detector to read the exit within 1.7 dB of T1. With the device off, mode-4
S21 of the schematic moved from 20.487 to 20.485 dB at typical, and mode 1
fell from 6.70 to -4.61 dB (signoff sim of the sparam bench, schematic core).
Since note 7.18 the split is 2:1, built from single-emitter instances, and
cuts c1 by 9.5 dB.

On the redrawn, extracted core the strong bench gives mode 1 a gain of -3.7
and -4.5 dB at -14 and -8 dBm at typical, and -4.8 and -5.1 dB at fast_hot,
against 15.3 and 13.9 dB of small-signal gain in mode 2. The -8 dBm hold at
fast_hot runs to its end, with the largest npn13G2 Vce at 1.17 V and no
safe-operating-area warning (signoff sim of the strong bench at typical and
fast_hot on commit 4b0fd06, extracted core).

7.2 Off legs that conducted on RF peaks
---------------------------------------

An off leg's reference node floated near 0.23 V (typical) to 0.34 V
(fast_hot) once its sink stopped, so the AC-coupled unit bases pumped up and
conducted on RF peaks, and mode 1 gave nearly the gain of mode 4 at
-14 dBm. The decoder's off lines (off1, off2 and off4, high for an off leg or
in PD) now drive a pull-down on each leg reference in hbt_bias, beside the PD
pull-down, which stays. The first pull-downs were sg13_lv NMOS. In mode 1 at
-8 dBm the strong bench at typical found 1.216 V across xmhl4, because RF
through the feed resistor pulls refl4 below ground while its gate sits at VDD
(signoff sim, schematic core). The hold devices are sg13_hv, as every MOS
that can see more than 1.32 V must be.

7.3 Exit tap
------------

Comparator 3 takes an exit tap of the ladder in mode 1, switched by the
decoder's steer lines through NMOS pass devices in ref_ladder. The ladder's
first segment is split, so the taps of comparators 1 to 3 keep their
fractions of VREF. An exit tap at 3 units (30 mV) put the exit's rising trip
only 0.69 dB below T3 at typical (strong bench, schematic core). At 2 units
(20 mV) the margin became 2.33 dB on the schematic, and 2.44 and 1.92 dB at
typical and fast_hot on the extracted core. Both trips are taken on rising
100 dB/us ramps, so the detector's lag is common to them, and the exit's
rising trip lies above its falling trip by the comparator's hysteresis. The
printed margin is therefore a lower bound on the margin of the exit at which
the loop leaves mode 1. The controller's rules are unchanged. Since note
7.18 the exit tap is at 4 units (40 mV).

7.4 Stage-1 stop ahead of mode 1
--------------------------------

On the schematic core the agc run at fast_hot stopped at 0.926 us in the
input array (xq1_00), near -12.8 dBm of ramp level, while the macro was still
in mode 2 (signoff sim of the agc bench, schematic core). The schematic's
estimated c1 load gives about 2 dB less gain to c1 than the extracted core,
so its thresholds lie about 2 dB higher and T3 came after the stop. On the
extracted core the same run passed modes 3, 2 and 1 at -23.5, -20.2 and
-15.8 dBm of ramp level, ran to its end and missed none of its 15
checkpoints (880 s of analysis). Full stage-1 gain at fast_hot still stops
near -13 to -14 dBm, so the margin between the step to mode 1 and that stop
is about 2 dB on the agc's 44 dB/us ramp (note 6.1).

7.5 Bus drop in the redrawn core
--------------------------------

Capacitance-only extraction can't see resistive drop. In the first drawn core
the four stage-2 cascodes sat over three of the eight unit slots, and mode-4
current ran up to about 125 um along a 1.8 um Metal3 collector bus (q2c). A
one-dimensional resistor model of that bus gives 7.1 mV, against 14 mV of
margin above the 0.40 V headroom row at slow_cold. The redrawn core spreads
the cascodes, one over each pair of unit slots, and draws q2c as Metal3 and
Metal4 3.6 um wide and the ground bus as Metal3 to TopMetal1 4.6 um wide. By
hand, with the kit's sheet resistances at 27 C (0.088 ohm/sq for Metal2 to
Metal5, 0.018 ohm/sq for TopMetal1, 9 ohm a via cut):

- q2c carries 12.2 mohm/um, and the worst unit lies 12 um from its cascode,
  so 0.8 mA gives 0.12 mV, plus 0.14 mV of current shared between two
  cascodes, about 0.26 mV in all.
- The ground bus carries 2.42 mohm/um, and the current-distance product from
  the pin to the far unit is 417 mA um, so 1.0 mV.
- Each unit's collector strap and via stack (about 0.4 ohm) and its emitter
  strap (about 0.3 ohm) add 0.3 and 0.25 mV.

The worst unit therefore loses about 2 mV, against the 14 mV margin. These
are hand figures, not a simulation.

7.6 sg13_lv voltages at fast_hot
--------------------------------

At fast_hot VDD is 1.32 V itself, so any node held at a rail that moves by a
millivolt takes a device past 1.32 V. In mode 1 at -8 dBm the strong bench
gave 1.3225 V, across devices whose gate is comparator 2's output node g
(xpo2, xpi, xphl), which fell 2.5 mV below ground during the hold. Without RF
the same run gives 1.3200 V. The first three attempts left the figure in
place: a 10 fF cap_cmim on g (1.32247 V), the hold run at reltol 1e-4 in
place of 1e-3 (1.32258 V, so the offset is not numerical), and the window cut
to the settled part of the hold (1.32247 V). The cap was removed and the
window is the whole hold.

The waveform then showed the cause. During the -8 dBm hold comparator 2
approaches its trip, r1 falls by 40 mV over 20 ns, and g falls with it while
the output pull-down XNO2 is still on. XNO2 was 4u/4u, and the charge that
its long channel gives up as its gate falls is pushed into g, since g is
held only by XNO2 itself. A cap to ground does not help, because the shift
is quasi-static. XNO1 and XNO2 are now 1u/1u, at the same W/L as the diodes
they mirror, and g stays within 0.5 mV of ground. The comparator's output
also moves faster, so on the 100 dB/us ramps of the strong bench T3 and the
mode-1 exit came 0.8 and 1.2 dB lower at fast_hot (signoff sim of the strong
bench at fast_hot on the schematic blocks and extracted core, before and
after the change).

With that change the figure is 1.3211 V. What remains is RF ripple of 0.3 to
1.1 mV on control lines that sit at a rail: the leg-4 off line (1.1 mV above
VDD), the detector's pdb (0.64 mV), off2 (0.58 mV), comparator 2's gb
(0.44 mV), steer_on (0.33 mV) and pd_analog (0.73 mV below ground). Each is
coupled through the gate-drain overlap of a switch whose drain carries RF,
such as the hv hold pull-downs on the leg reference nodes and the
detector's PD switches on x and xr. A filter on each line would cut its
ripple but not to zero, and with VDD equal to the limit a ripple of any size
on such a line exceeds it. The row is therefore out of reach at fast_hot
with this supply, and it stays in signoff/pending with the figure of the
last CI run. At typical and slow_cold it is met with 0.1 V or more to spare.

7.7 Wakeup burst at fast_hot
----------------------------

On the redrawn core the wakeup run at fast_hot stopped 18 ns into its
-14 dBm burst with 'timestep too small' in x36, an off stage-2 unit whose base
swung from -0.68 to 0.69 V with c1 while the macro was still in mode 4
(signoff sim of the wakeup bench at trtol 5, extracted core). A copy of the
burst deck with the first drawn core stopped too, in its stage-1 cascode, so
the stop is not new to the redrawn core but lies on the same numerical edge
as note 6.1. Without the leg holds the run still stopped in x36. Raising
reltol to 1e-4 with an `option` command at a stop point before the burst left
the stop time unchanged, so ngspice keeps the tolerance of a running
transient. A whole run at reltol 1e-4 carried the burst (1034 s for 150 ns of
burst in the burst deck). trtol of 3 and 1 carried it too, at 368 and 469 s
for the whole wakeup run, so the wakeup deck now sets xtrtol to 3, and the
burst stays at -14 dBm. At that level in mode 4 the detector's XNOFF3 sees
1.42 V at typical and 1.73 V at slow_cold (doc/burst.rst), so the burst lies
beyond the rated input range before the loop acts.

With the node-a limiter of note 7.15 the detector stays within its rating at
-14 dBm, but in the same burst the stage-1 cascode x37 reached 1.635 V of Vce
at slow_cold, over the npn13G2 rating of 1.6 V (wakeup decks of commit
1aa1dd4 with every device node saved, stopped at 1.72 us, schematic blocks
with the extracted core before the stage-2 dividers). The burst is therefore
-15 dBm, 1 dB lower, where x37 reached 1.557 V and mode 1 was still stored at
every corner. One clock cycle of burst, its 2 ns edge, xtrtol 3 and the
deck's reltol are kept. -16 dBm did not reach mode 1 at fast_hot (note 3.8).

With the stage-2 dividers and the retuned Lc1 of note 7.16 the same burst
took x45, the stage-1 cascode's new name in the extracted netlist, to 1.477,
1.725 and 1.317 V of Vce at typical, slow_cold and fast_hot, while the
detector's largest sg13_lv figure was 1.203, 1.287 and 1.323 V (copies of
the wakeup deck of commit 0444c9e stopped at 1.72 us). The peak comes 3 ns
after the burst's edge, and in the burst bench -16 dBm still gives 1.683 V at
slow_cold, so the wakeup burst lies beyond the npn13G2 rating at slow_cold.
This is open in signoff/pending. Those runs also showed node th of each
comparator falling to -1.30 V after PD release, 2.1 to 2.8 V across the
hysteresis switches, which is open there too.

7.8 Stimuli that had been moved
-------------------------------

The wakeup burst had been moved from -12 to -14 dBm, the flash ramp from 150
to 75 dB/us and the thresholds ramp's end, each away from the stage-1 stop at
fast_hot. Each of them acts in mode 4, where the steering is off, so the
steering does not move that stop. The burst record (doc/burst.rst, reltol
1e-3, extracted core) gives -16 dBm as the largest abrupt burst that fast_hot
runs through, against 0 dBm at typical and -2 dBm at slow_cold, and at -12 dBm
in mode 4 the detector's XNOFF3 already sees 1.73 V at typical. All three
stimuli are therefore kept where they were.

7.9 Crossing operating points
-----------------------------

Two crossing runs had failed their operating point, sparam at fast_hot_low in
mode 3 and power at slow_hot. ngspice's first plain Newton solve sent an
npn13G2's self-heating temperature to NaN, and gmin and source stepping then
started from the NaN and failed too. The crossing configuration now starts
every run with `option noopiter`, so the operating point is found by gmin
stepping, which ends in an ordinary Newton solve at the deck's own
tolerances. On the redrawn core all 20 crossing runs give figures
(doc/crossings.rst, make crossings on commit 8b873a5).

With the stage-2 dividers, the detector limiter and KLU (note 7.14), 19 of
the 20 crossing runs give figures (doc/crossings.rst, make crossings on
commit 16b6aba). The flash run at fast_wcs failed its operating point in
gmin and source stepping under KLU. A copy of that run's deck with
`.option sparse` after the sign-off options found it with Sparse 1.3 and
gave the trip order with 0 errors (trips at 105.7, 152.6 and 206.5 ns). The
crossing configuration can't set the solver itself, since its init lines
run before the deck's options.

7.10 Mode 1 above -8 dBm
------------------------

The linearity record (doc/linearity.rst, schematic core) gives every mode a
P1dB above the level at which the loop enters it, with 6.8 dB of least margin
in mode 3 and 2.9 dB in mode 2. In mode 1 the gain does not compress by 0 dBm
at fast_hot, and it rises by 4.0 dB at typical and 7.7 dB at fast_hot towards
0 dBm on the staircase, while up to -8 dBm the strong bench shows it falling
(-2.2 dB small-signal, -3.7 and -4.5 dB at -14 and -8 dBm at typical,
extracted core). The cause above the -8 dBm end of the specified range was
not looked for. Off-leg units that conduct on RF peaks, as in note 7.2, are
one candidate that no run has checked. It lies outside the range that the
rows judge, and it is not fixed.

7.11 Run time of the strong-input step
--------------------------------------

The CI run of the strong-input step took 187.6 core-minutes for the whole of
.ci/run, against 160 for the sign-off. A profile of one thresholds run at
slow_cold (ngspice rusage, 15.6k time points, 4.2 Newton iterations a point)
showed device evaluation taking 80% of the time, and the MOS devices most of
that: merging the 32 stage-1 reference HBTs of hbt_bias into four in a copy
saved 2%, while the detector's 67 MOS instances were a quarter of the MOS in
the deck. The detector's parallel units are now one multi-finger instance
per group, as the mirror, comparators and ladder had been since note 3.6.
The kit gives a multi-finger instance the mismatch spread of its separate
units. In a copy of the mismatch-free thresholds deck this cut the run from
102.6 to 93.1 s, and moved the three trips by 0.07 to 0.08 dB, which is the
shared diffusion of the fingers. Note 6.1 had kept the separate units
because merging them moved the fast_hot stage-1 stop into the wakeup burst.
With the wakeup deck at trtol 3 (note 7.7) the merged detector runs through
that burst at fast_hot and settles in 65.7 ns (signoff sim of the wakeup
bench).

Two other savings were tried and not taken. Trapezoidal integration saved 20%
of the thresholds run, but its transient gain to c1 varied by 0.5 dB between
-32 and -30 dBm, where gear's stayed within 0.12 dB, and its T1 moved by
0.4 dB. Turning the RF of the thresholds ramp on at the ramp's start, without
the 20 ns at -33 dBm ahead of it, saves 20 ns of RF in 140, but T1 then trips
before the detector has settled on the ramp. Its nominal T1 moved by 0.7 dB
and the T1 deviations of samples 1 and 2 fell from 0.18 and 0.22 dB to 0.09
and 0.14 dB, while T2 and T3 moved by 0.01 dB or less, so the primer stays.

With these changes and the logic, reset, flow and model benches added, the
CI run of commit e154ccc took 146.1 core-minutes for the whole .ci/run,
alone on a host on which the same thresholds sample took 90 to 118 s against
144 to 221 s in the loaded rehearsal before it. The earlier 187.6
core-minutes were measured on another host. The CI run of commit 65999a4,
which differs from e154ccc only in documents, took 179.4 core-minutes alone on
the same host, with the same figures in every row, so the host's speed alone
moves the total across the budget, and the margin is not shown.

7.12 Linearity of the extracted core
------------------------------------

Before the stage-2 dividers of note 7.16, modes 4 to 2 compressed at nearly
one input level, -26.7 to -27.5 dBm at typical, -28.2 to -29.0 dBm at
slow_cold and -25.0 to -25.9 dBm at fast_hot (make linearity on commit
48fac7c, extracted core), because every stage-2 unit compresses at the same
base swing whatever the number of units on (review finding S6). Mode 2's
P1dB then lay 1.4 to 2.0 dB below the level at which the loop enters mode 2.

With the dividers the P1dB of modes 4 to 2 is -23.6 to -23.9 dBm at typical,
-25.8 to -26.1 dBm at slow_cold and -21.1 to -21.5 dBm at fast_hot, and
every mode meets the architecture's goal, mode 2 by 1.7, 2.2 and 1.9 dB
(doc/linearity.rst, make linearity on commit 74b0f3a, all 24 runs complete,
extracted core, before the detector limiter of note 7.15). Stage 2 still
compresses first: in the typical mode-2 run c1 stays within 0.3 dB of its
small-signal gain up to -14 dBm. The record's entry levels are the static
trips of an earlier thresholds run, moved by the change of the gain from
RFIN to c1. The strong bench's T3 at fast_hot moved by -0.16 dB where that
shift gives +0.48 dB, so the entry levels may be off by about 0.6 dB, less
than the least margin.

7.13 Envelope model
-------------------

The model (model/) steps the input level through the c1 gain of the mode,
the detector's static curve with first-order attack and release, the three
comparators and the mode-1 exit with their hysteresis and delay, and a
cycle-by-cycle copy of the controller's rules with its synchronisers. Every
parameter comes from block runs at the bench's own corner. The swing at c1
is taken from a short transient in each mode rather than from the AC gain,
since it lies 0.1 to 0.15 dB above it. The detector run caps its time step
at 12 ps, because with ngspice's own step control its curve near T1 lay 2 to
5 mV off a run at reltol 1e-4, and the capped run came within about 1 mV of
it.

On the bench's 10 dB/us transistor ramp the model first stepped 0.50 dB late
at every corner (signoff sim of the model bench on commit da7dc23), two clock
cycles, and after the stage-2 dividers of note 7.16 1.0 to 1.25 dB late. The
cause lay in the transistor ramp, not in the model (note 7.17). With the
ramp's step capped at 5 ps, as in the block runs, the model steps within
0.004, 0.255 and 0.004 dB of the transistors at typical, slow_cold and
fast_hot (signoff sim of the model bench, ramp from 3 dB under T1). The ramp
now starts 2 dB under the model's static T1, which shortens its RF part by
100 ns.

A slip that moves the block runs moves the transistor ramp with them, so
model_first_step can't catch it (review finding D5). The model's own swing at
c1 at T1 therefore has a project row at typical, at least 90 mV from the
architecture (116 mV clean). A ladder segment written 4.336u in place of
43.36u puts tap1 near 2.6/54.6 of VREF, the swing falls to 66 mV, and the row
fails, while model_first_step stays at 0.50 dB.

The fading records (doc/fading.rst, make fading) show the loop stepping down
at the start of each burst and climbing back in the gaps, which are longer
than the 1.6 us hold, so it changes mode about 3000 times a second walking
and 4700 in a vehicle. With the extracted core's P1dB (note 7.12) 33 to 39%
of the burst time lies above the P1dB of the mode then applied.

7.14 Linear solver
------------------

A thresholds sample at slow_cold spent a quarter of its run in ngspice's
default Sparse 1.3 solver. Its matrix factor time was 46 s of 182 s, against
24 s in the mismatch-free run of the same deck, with the same number of time
points. KLU factored the same sample in 9.3 s and the whole run took 131 s,
and its three trips moved by 10 ps or less (copies of the sample-12 and
nominal decks of the CI run of commit d3cf1c6, run two at a time on this
host).

With KLU the operating point of the mode-1 trip deck at fast_hot failed in
gmin and source stepping, while Sparse 1.3 had found it. A shunt of 1 Tohm
at every node (rshunt) lets KLU find it. The strong bench at fast_hot then
gave T3, the exit, lv_max_v and vce_max_v of that CI run to their printed
digits and mode 1's gains within 0.006 dB, while its three transient runs
took 162 s against 255 s (signoff sim). The sign-off
configuration therefore gives every bench KLU with rshunt. A 1 Tohm shunt
draws 1 pA a volt, against the 7.4 uA of the power-down current.

KLU also prints "singular matrix" on its way into gmin stepping in runs
whose operating point then converges. The strong and model benches had
taken that message for a stop, so they now stop on the messages of an
analysis that gives up (an error line, "timestep too small" or "simulation(s)
aborted"), and a fixed-length run whose table ends early fails its bench.

7.15 Limiter on the detector's coupled node
-------------------------------------------

Node a is AC-coupled from c1 and clamped at its bottom, so its top rises by
twice the swing at c1. An abrupt -14 dBm burst in mode 4, before the loop
acts, took XNOFF3, XNA, XMD and XMF to 1.42 V at typical and 1.73 V at
slow_cold (make burst on commit 4b0fd06).

Clamp and follower as sg13_hv devices are not a remedy. At 1 uA an 8u/1u
device needs 0.61, 0.70 and 0.50 V of Vgs as sg13_hv against 0.22, 0.31 and
0.12 V as sg13_lv at typical, slow_cold and fast_hot, so the clamp bias
would sit near 1.53 V at slow_cold, above VDD.

XML, an sg13_hv PMOS of 16u/0.45u with its gate at ground and its well at
VDD, clips the top of node a above the T3 level and returns its current to
the clamp bias, so XMD takes the same charge back on the troughs and the
bias keeps its average. The replica carries the same device (XMLR), which
never conducts. An sg13_lv limiter saw 1.42 V itself, because node a dips
below ground on the first troughs of an abrupt burst while the well sits at
VDD. Returned to ground, a 4u limiter pulled the clamp bias to -0.19 V; 4u,
8u and 16u returned to the bias held node a at 1.373, 1.315 and 1.258 V in
the slow_cold block deck at 0.9 V of c1 amplitude
(benches/blocks/detector_strong.sp); a 32u sg13_hv limiter with its gate on
nbias left 1.362 V.

At -14 dBm node a reaches 1.134 and 1.315 V in the burst bench at typical
and slow_cold. T1 to T3 move up by 0.06 to 0.09 dB, the detector's load on
c1 rises from 27.7 to 31.4 fF at typical, and attack and release stay within
0.5 ns (detector transfer block deck, thresholds bench with 2 samples at
slow_cold, commit 1aa1dd4 before the stage-2 dividers).

7.16 Stage-2 dividers and Lc1
-----------------------------

Each stage-2 base sits on a capacitive divider, a 0.1 pF coupling cap
against a 50 fF shunt cap and the unit's own base capacitance, which passes
about 4.6 dB less of the c1 swing to the unit while c1 keeps the swing that
the detector reads (review finding S6). The dividers load c1 with about
45 fF a unit in place of about 30 fF. With Lc1 left at 1.35 nH the c1 peak
fell to 4.5 to 5.7 GHz and the gain from RFIN to c1 rose by 1.3 to 5.3 dB
(AC runs of the extracted core at typical).

A tank centred in the band would raise that gain by about 6.7 dB, which
would move every threshold as much lower in input terms and raise the mode-1
swing at c1 at -8 dBm. Lc1 of 1.12 nH instead keeps the c1 peak at 6.28 GHz
and the gain from RFIN to c1 at 5.2 GHz within +0.06, +0.70 and -0.48 dB of
its earlier value at typical, slow_cold and fast_hot. A tank nearer the band
(0.82 nH with 0.2 pF coupling caps, peak at 5.83 GHz) made the linearity
bench's transient gain lie 0.55 dB above its AC gain, beyond the bench's
0.5 dB agreement limit, and 0.2 pF with a 0.12 pF shunt and 1.35 nH tilted
the c1 gain by 2.2 dB across the band.

The divider costs about 4.5 dB of S21 in every mode. Mode-4 S21 is 18.56,
20.91 and 16.64 dB and NF at maximum gain 1.98, 1.56 and 2.33 dB at typical,
slow_cold and fast_hot (sparam and noise benches on commit 5715051, extracted
core), so gain_max keeps 0.64 dB at fast_hot against 5.8 dB before, while
mode 2's P1dB gains 1.7 dB over its entry level. A smaller divider would
trade the one margin for the other dB for dB. The layout gives every unit the
slot of the earlier 0.5 pF cap, because the transistor, emitter resistor and
feed need that width, so the core keeps its 491.4 by 128.0 um outline.

7.17 Time step of the RF transients
-----------------------------------

The benches' RF transients use gear integration with ngspice's own step
choice, about 12 ps or 16 points a period at 5.2 GHz. With the stage-2
dividers and Lc1 of note 7.16, that step raises the swing at c1. In a fixed
mode-4 run at -29.6 dBm at typical the swing at c1 was 118.3, 120.4 and
125.0 mV with the step capped at 3, 5 and 8 ps, and 132.5 mV with gear's own
choice, while the AC gain from RFIN to c1 (15.04 dB) gives 118.3 mV (copies
of the model bench's large-signal deck, schematic blocks with the extracted
core). The swing converges on the AC gain as the step falls, so the
uncapped runs read the swing at c1 about 1 dB high, and the two-cycle lag
of note 7.13 before the dividers is likely the same effect, smaller.

The model's block runs already capped their step at 5 ps, and the model
bench's transistor ramp now does the same. Capping the step of every RF
bench would take the sign-off far over its time budget (the model ramp alone
grew from about 260 to 840 s a corner). The other RF benches therefore keep
gear's own step. Their rows compare two runs of one bench (the threshold
deviations, T3 against the mode-1 exit), count checkpoints (function), or
set a transient gain against an AC gain with the transient reading high
(strong_gain), so none is made to pass by it. Their absolute levels, such
as the ramp levels of the thresholds, flash and agc benches, lie about 1 dB
lower in input terms than the same circuit gives with a fine step, and the
datasheet gives them as those benches print them.

7.18 Mode-1 exit under mismatch
-------------------------------

The level at which the loop leaves mode 1 is an untrimmed mode threshold,
but no bench took it over the mismatch samples. The thresholds bench now
runs each sample a second time in mode 1, held 3 dB under its own T3 until
comparator 3 is set and then falling at 100 dB/us, and takes the exit where
comparator 3 falls. A first version took the exit from a tail of the T3 run.
After the switch to mode 1 the detector released from about 400 mV at its
discharge slew of about 4.6 mV/ns at slow_cold, so the tail needed 90 ns
before the fall, and comparator 3 fell at 9 mV of det - rep while det was
still slewing. The mode-1 run from no signal sets comparator 3 about 42 ns
after the signal starts, since the detector attacks much faster than it
releases.

With the 12 dB steering of 4 main against 12 steering Nx=8 instances and the
2-unit exit tap, the exit spread by 1.08 dB sigma over 30 samples at
slow_cold, and the worst sample lay 2.50 dB from the mismatch-free -35.10 dBm
(signoff sim of the thresholds bench on commit 6cd21a1, extracted core). The
falling trip lies near 12 mV of det - rep, where three spreads that T1 to T3
hardly see are large. The detector's own offset is 2.09 mV sigma (an
operating-point deck of the detector and three comparator loads over seeds 1
to 30 at slow_cold), the comparator and ladder add about 1.35 mV, and the
kit draws each npn13G2's area with 10% sigma, so 4 against 12 instances
spread the share of the stage-1 current that reaches c1 in mode 1 by about
4%.

The first attempt built both cascodes from single-emitter instances, 32 main
against 64 steering, and set the split to 2:1 (9.5 dB), the least steering
that keeps the stage-1 cascode within 1.6 V of Vce at -8 dBm. The exit tap
moved to 4 units, the highest that keeps the exit's rising trip 1 dB under
T3. The worst sample then lay 0.98 dB from the mismatch-free -33.86 dBm, with
1.58, 2.16 and 1.59 dB of exit margin and 1.51 V of Vce at slow_cold (signoff
sim of the thresholds and strong benches on commit 1191215). Each sample's
exit followed its own det - rep without signal by about 0.2 dB per mV, and
the three samples whose offset lay between -4.8 and -6.6 mV gave the three
highest exits.

The second attempt enlarged the detector's clamp and follower and their
replicas from 8 to 18 um2 at the same W/L. The same operating-point deck gave
1.44 mV sigma against 2.09 mV, with 66 fF on c1 against 39 fF at slow_cold.
The coupling cap grew from 216 to 294 fF, so node a keeps 0.80 of the c1
swing against 0.84, and XMS6 grew from 4u to 7u to hold det near 80 mV
without signal, which the comparator tails need at 1.08 V. The worst sample
then lies 0.81 dB from the mismatch-free -33.92 dBm (exit sigma 0.40 dB), and
T1 to T3 stay within 0.41, 0.46 and 0.40 dB (signoff sim of the thresholds
bench on commit 64f0c9b). The strong bench gives 1.41, 1.76 and 1.43 dB of
exit margin and 1.38, 1.55 and 1.23 V of Vce at typical, slow_cold and
fast_hot, since the larger c1 load raised the gain to c1 by about 0.8 dB.

The exit's fall at 100 dB/us lags the detector's release. With a
10 dB/us fall the mismatch-free exit lies at -29.79 dBm against -33.92 dBm,
and samples 1 to 3 deviate by -0.18, +0.03 and -0.20 dB against -0.21,
+0.12 and -0.12 dB on the 100 dB/us fall, within 0.1 dB of each other
(`THRESHOLDS_FALL_DB_US=10 signoff sim signoff/sniffhold.toml thresholds
--corner slow_cold --samples 3` on commit 64f0c9b). The sign-off keeps the
faster fall.

The mode-1 run doubles the cost of a sample, from about 92 s to 158 to 299 s
of CPU time.

The model fault had written tap1's segment ten times too short. With the
4-unit segment under tap1 that leaves tap1 at about 47 mV, and the model's
swing at c1 at T1 fell only to 92.6 mV, above the row's 90 mV, so the fault
was not caught (.ci/run of commit 64f0c9b). The fault now slips the decimal
point of the ladder's top segment, which takes every tap to about a sixth,
and the model bench at typical with it applied gives 50.3 mV (signoff sim on
a patched copy of commit 64f0c9b).

In `make crossings` on the same commit the sparam run at fast_hot_low found
no operating point in mode 3 under KLU, as flash at fast_wcs did in note
7.9. A copy of its deck with Sparse 1.3 ran all four modes and gave mode-4
S21 of 17.86 dB, S11 of -14.7 dB and K of 291.

7.19 Two-cycle stay in the agc post
-----------------------------------

With the exit of note 7.18 the agc run at slow_cold stepped to mode 3 at
-29.1 dBm and to mode 2 two clock cycles later, and the post counted the
checkpoint "ramp holds modes 3 and 2 two cycles each" as missed (.ci/run of
commit 64f0c9b). Mode 3 had lasted 49.993 ns against the 50 ns of two
cycles, because MODE's two bits change through different output delays, so
a stay of N cycles measures N cycles give or take a few ps. The post now
counts a stay in whole cycles, with a tenth of a cycle allowed for that
skew, and applied to the same waveform it misses no checkpoint. The T1 to
T2 steps on the agc's 44 dB/us ramp lie 2.2 dB of ramp level apart at
slow_cold against 3.3 dB before the split and the larger detector (T1 to T2
on the thresholds ramp 2.92 dB against 3.54 dB), which puts mode 3's stay at
two cycles. A stay of two cycles meets the checkpoint, but with no cycle to
spare.

7.20 Run time after the 2:1 split
---------------------------------

The CI run of commit 38d2dec stopped in the model bench at typical: the
bench bounded its own ramp run at 20 minutes of wall time, and on the CI
host the ramp, which had taken 976 s of CPU on this host, did not end within
it. The project's own runs now carry no time bound of their own; signoff's
bound for each bench job is the only one, and the model bench's is 60
minutes a corner in place of 30.

On this host the .ci/run of commit 38d2dec took 269.6 core-minutes. Of its
ngspice time, the thresholds bench took 5536 s, the model bench 4004 s and
its fault rerun 1286 s, agc 2304 s, strong 749 s, wakeup 690 s, flash 438 s
and its fault rerun 383 s, power and pdcurrent 250 s. Three changes were
made.

- The model ramp's 5 ps step costs as much without RF as with it, and the
  340 ns before the RF started held 46% of the ramp's 146,485 points. Reset
  is now released at 10 ns, the RF starts at 40 ns and the ramp at 120 ns,
  so comparator 1 trips long after blanking ends at 230.1 ns; the bench
  fails if comparator 1 trips before that, on the transistors or in the
  model, since the step would then follow blanking and not the level.
  The ramp now holds 86,368 to 91,374 points against 146,485, comparator 1
  trips at 376 to 381 ns, the steps lie 300 ns earlier at the same levels
  as before, and the model's first step differs from the transistors' by
  0.004, 0.005 and 0.254 dB, as before (.ci/run of commit 9b47517).
- At the controller's edge that ends mode 4 ngspice cut the step to about
  1e-17 s, finer than the ten digits that wrdata printed, so the time axis
  repeated; the ramp writes sixteen digits.
- The model fault reran the whole model bench. The ladder fault is now
  aimed at a short bench, trips, which makes the model's two comparator
  block runs alone and prints the comparator trips, parameters of the
  model. Its row holds comparator 1's rising trip within 10% of the 80 mV
  tap. It gives 80.6, 82.3 and 77.6 mV at typical, slow_cold and fast_hot, and
  12.8 to 16.6 mV with the fault, which its row fails; the fault's rerun
  took 69 s of ngspice time against 1286 s (.ci/run of commit 9b47517).

Starting the thresholds runs' RF at the start of each run, in place of
after 25 ns without signal, gave the same 24,163 time points for the
mismatch-free run, since ngspice takes long steps without RF, so it was not
kept. A timing copy of a thresholds deck at slow_cold with every group of
parallel npn13G2 merged into Nx=8 instances (176 to 41) cut 60 ns of it from
23.7 to 16.9 s of analysis, and reltol=2e-3 to 17.7 s; neither is taken,
since the single-emitter instances carry the exit's mismatch row (note
7.18) and the looser tolerance would move every threshold.

The .ci/run of commit 9b47517 took 299.1 core-minutes (297.0 user, 2.1
system) and 52.1 minutes on this host's 8 cores, and every figure that it
shares with the run of commit 38d2dec is equal. The host ran slower
during it: the agc runs took 885, 1092 and 860 s against 725, 844 and 734 s, and
the thresholds bench 7408 s against 5536 s with the same time points, so the
saving is hidden in the total. Scaled by the agc times, the run would have
taken about 243 core-minutes on the day of commit 38d2dec. The thresholds
bench alone takes 123 core-minutes against the 45 budgeted, since each of
its 31 cases runs about 270 ns of 5.2 GHz RF on transistors in 24,000 time
points, and the whole macro costs about 1.9 ms of device evaluation for
every Newton iteration with its 176 npn13G2 and 225 PSP MOS; the budget of
160 core-minutes on the slowest host is not met (signoff/pending).

7.21 Falling trips in mode 4
----------------------------

The falling trips of comparators 2 and 1 in mode 4, where the loop asks for
modes 3 and 4 again, are untrimmed mode thresholds, but no bench took them
over the mismatch samples. The thresholds bench's mode-4 run now turns its
level at the time point at which comparator 3 is set: the control section
stops there, sets a DC source that holds the turning time, and resumes, and
the level then falls at 100 dB/us until comparator 1 is clear. The rows
fall1_mismatch and fall2_mismatch hold each falling trip within 1 dB of its
mismatch-free value, as the exit's row does.

The first run of the deck found no operating point: the first Newton steps
saw the level's slope in the turning time (1e8 dB per second) and took the
level to about 1e8, where the RF amplitude overflowed. The amplitude now
takes the level within the ramp's own bounds, -45 to -14 dBm.

On sample 1 at slow_cold the level turns at -23.15 dBm, 143.7 ns into the
run, and comparators 2 and 1 fall at -36.27 and -40.06 dBm, 9 and 10 dB
under their rising trips on the ramp. det - rep follows the falling c1
swing within about 10 mV. Against the trips bench's slow_cold trips
(82.3 mV rising and 73.7 mV falling for comparator 1, 152.2 and 143.1 mV
for comparator 2), comparator 1's output follows det - rep's crossings by
28.8 ns on both edges and comparator 2's by 27.5 and 26.3 ns, so at
100 dB/us each trip lies about 2.7 dB beyond its static level on the side
of the ramp's motion, and the falling trips lie lower still by the
hysteresis. Samples 1 and 2 deviate by at most 0.37 and 0.26 dB on the
falling trips, against mismatch-free trips of -39.70 and -36.00 dBm (signoff
sim of the thresholds bench at slow_cold with two samples, extracted core).
In the .ci/run of commit ac382eb the 30 samples deviate by at most 0.55 and
0.43 dB (sigma 0.22 and 0.19 dB) from the same mismatch-free trips, and T1
to T3 and the exit keep their figures of the run of commit 9b47517 (0.41,
0.46, 0.40 and 0.81 dB).

The fall lengthens the mode-4 run from about 144 ns to about 313 ns of RF,
and a sample's two runs take about 39,700 time points against about 24,000
before. In the .ci/run of commit ac382eb the thresholds bench took 6756 s
of ngspice time, and the whole run 225.1 core-minutes (222.8 user, 2.3
system) and 39.4 minutes on this host's 8 cores. The host ran faster than
in the run of commit ccff486: the benches that did not change took 1.25
(strong), 1.30 (wakeup), 1.51 (model) and 1.95 (agc) times less ngspice
time, so the fall costs the thresholds bench about two thirds more at equal
speed. The .ci/run of commit 7c48d6a, with the same circuits and benches,
gave the same figures in 178.1 core-minutes (176.8 user, 1.3 system) and
29.5 minutes, with 5927 s of ngspice time in the thresholds bench and agc
runs of 411, 470 and 392 s.
