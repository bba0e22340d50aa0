* ---------------------------------------------------------------------------
* ref_ladder.spice  threshold ladder across VREF
* ---------------------------------------------------------------------------
.subckt ref_ladder vref pd ref tap1 tap2 tap3 sel selb vdd vss

* ---------------------------------------------------------------------------
* Power-down switch
* ---------------------------------------------------------------------------
* The comparators take ref, above the switch, so the switch drop leaves
* every tap an exact fraction of the ladder.
XPDI    pdb    pd     vdd    vdd    sg13_lv_pmos w=0.5u l=0.13u ng=1        ; minimum inverter, drives one switch
XNDI    pdb    pd     vss    vss    sg13_lv_nmos w=0.5u l=0.13u ng=1        ; minimum inverter, drives one switch
XNSW    ref    pdb    vss    vss    sg13_lv_nmos w=2u   l=0.13u ng=1        ; 2u for a small drop at 4.9 uA, below ref

* ---------------------------------------------------------------------------
* Ladder
* ---------------------------------------------------------------------------
* 60 units of 7u/1u (1.87 kohm, 4.9 uA from VREF) with the taps at 8, 15
* and 28 units and the mode-1 exit tap at 4 units, drawn as one resistor a segment. A segment of n units is
* one body of 256.9 ohm/um and one 70.1 ohm pair of heads (typical op of
* the kit's rppd), so its length (n x 1868.4 - 70.1)/256.9 um keeps every
* tap the exact unit fraction of the ladder; the kit scales rppd mismatch
* with 1/sqrt(W L), so one segment draws the spread of its n units.
XR0     ref    tap0   vss    rppd w=1u l=28.82u  b=0     ; 4 units, exit tap at 4/60 of VREF
XR1     tap0   tap1   vss    rppd w=1u l=28.82u  b=0     ; 4 units, tap1 at 8/60
XR2     tap1   tap2   vss    rppd w=1u l=50.64u  b=0     ; 7 units, tap2 at 15/60
XR3     tap2   tap3i  vss    rppd w=1u l=94.27u  b=0     ; 13 units, tap3 at 28/60
XR4     tap3i  vref   vss    rppd w=1u l=232.46u b=0     ; 32 units up to VREF

* ---------------------------------------------------------------------------
* Comparator 3 tap
* ---------------------------------------------------------------------------
* In mode 1 the steering lowers c1 by 9.5 dB, so comparator 3 takes the exit
* tap and the loop leaves mode 1 below T3 less its margin. The tap is the
* highest that keeps the exit's rising trip 1 dB under T3, since the
* detector's offset is a smaller share of det - rep there. The taps lie at
* 0.6 V or less, so NMOS switches pass them. Their gate load is the
* comparator's, so no current flows and no drop arises.
XNT3    tap3   selb   tap3i  vss    sg13_lv_nmos w=1u   l=0.13u ng=1        ; passes tap3 outside mode 1
XNT0    tap3   sel    tap0   vss    sg13_lv_nmos w=1u   l=0.13u ng=1        ; passes the exit tap in mode 1
.ends ref_ladder
