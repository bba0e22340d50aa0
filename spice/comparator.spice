* ---------------------------------------------------------------------------
* comparator.spice  two-pair comparator with preamplifiers and hysteresis
* ---------------------------------------------------------------------------
.subckt comparator det rep tap ref ibias pd out vdd vss

* The cell trips when det - rep crosses tap - ref. Both pairs have the same
* W/L and current and each well is tied to its own tail, so at the trip point
* the two pairs carry the same difference and their shared nonlinearity
* cancels.

* The pairs must stay linear up to the T3 difference, so their gain into any
* load is near one. They drive rppd loads, which match far better than MOS
* loads, and a second rppd-loaded stage with large devices gives the gain
* that hides the hysteretic stage's offset.

* ---------------------------------------------------------------------------
* Power-down
* ---------------------------------------------------------------------------
XPDI   pdb    pd     vdd    vdd    sg13_lv_pmos w=0.5u l=0.13u ng=1   ; minimum inverter, drives one switch
XNDI   pdb    pd     vss    vss    sg13_lv_nmos w=0.5u l=0.13u ng=1   ; minimum inverter, drives one switch
XPOFF  ibias  pdb    vdd    vdd    sg13_lv_pmos w=0.5u l=0.13u ng=1   ; shuts every tail, sub-uA leakage

* ---------------------------------------------------------------------------
* Tails
* ---------------------------------------------------------------------------
* 8u/2u PMOS fingers of 5 uA off the 10 uA port: 20 uA for each input pair
* and for the second stage, 10 uA for the hysteretic stage. The 10 uA port
* charges every finger's gate after PD release, so each finger is kept at
* 16 um2. With 32u/8u fingers the port node took about 1 us to settle at
* fast_hot, and a macro stored in mode 4 woke into mode 3. One multi-finger
* instance per tail: the kit scales a MOS offset with 1/sqrt(W L), so it
* draws the same spread as separate fingers at a fraction of the cost.
XPB    ibias  ibias  vdd    vdd    sg13_lv_pmos w=16u  l=2u    ng=2   ; 10 uA diode, two 8u/2u fingers
XPTA   ta     ibias  vdd    vdd    sg13_lv_pmos w=32u  l=2u    ng=4   ; 20 uA tail of the det/rep pair, four fingers
XPTB   tb     ibias  vdd    vdd    sg13_lv_pmos w=32u  l=2u    ng=4   ; 20 uA tail of the ladder pair, four fingers
XPTC   tc     ibias  vdd    vdd    sg13_lv_pmos w=32u  l=2u    ng=4   ; 20 uA tail of the second stage, four fingers
XPTD   td     ibias  vdd    vdd    sg13_lv_pmos w=16u  l=2u    ng=2   ; 10 uA tail of the hysteretic stage, two fingers
XCWB   ibias  vss    cparasitic c=5f                                  ; wire load of the tail gates

* ---------------------------------------------------------------------------
* Input pairs
* ---------------------------------------------------------------------------
* W/L of 2 at 20 uA keeps both pairs out of full steering up to the T3
* difference of about 0.3 V, and the tail still has headroom at 1.08 V with
* rep near 0.1 V. Equal W/L at equal current gives equal Vgs at any length.
* The det and rep devices stay small and equal, so both hold nodes carry the
* same gate load and the replica tracks the detector after PD release. The
* ladder pair is four times their area for matching.
XPA1   n1     det    ta     ta     sg13_lv_pmos w=8u   l=4u    ng=1   ; W/L 2, 32 um2, the gate load det can carry
XPA2   n2     rep    ta     ta     sg13_lv_pmos w=8u   l=4u    ng=1   ; equal to XPA1, so rep is loaded as det
XPB3   n1     ref    tb     tb     sg13_lv_pmos w=16u  l=8u    ng=1   ; W/L 2, four times XPA1's area for matching
XPB4   n2     tap    tb     tb     sg13_lv_pmos w=16u  l=8u    ng=1   ; equal to XPB3

* Hysteresis current, steered by the output so the current state is held.
* 0.16 uA against the pairs' transconductance gives about 10 mV at T1.
XPH    th     ibias  vdd    vdd    sg13_lv_pmos w=2u   l=16u   ng=1   ; 0.16 uA, W/L of 1/8 against the 2 of XPB
XPHL   n1     g      th     vdd    sg13_lv_pmos w=1u   l=0.5u  ng=1   ; steering switch, small on node n1
XPHH   n2     gb     th     vdd    sg13_lv_pmos w=1u   l=0.5u  ng=1   ; steering switch, equal to XPHL
XCWH   th     vss    cparasitic c=2f                                  ; wire load

* about 15 kohm a side, 0.3 V at 20 uA; wide resistors for a low ratio error
XRA1   n1     vss    vss    rppd w=6u   l=320u b=0                    ; 15 kohm, 1920 um2 for a 0.03% spread
XRA2   n2     vss    vss    rppd w=6u   l=320u b=0                    ; equal to XRA1

* ---------------------------------------------------------------------------
* Second stage
* ---------------------------------------------------------------------------
* The input stage gains only about one, so this pair's Vt mismatch shows at
* the input nearly in full. Its gates load the 15 kohm first stage, so they
* are kept to 30 um2 each; 120 um2 put that pole near 18 ns and the trips
* lagged a 100 dB/us ramp by about 2 dB more.
XPC1   q1     n1     tc     tc     sg13_lv_pmos w=20u  l=1.5u  ng=1   ; 30 um2, 0.56 mV of pair offset, weak inversion
XPC2   q2     n2     tc     tc     sg13_lv_pmos w=20u  l=1.5u  ng=1   ; equal to XPC1

* about 30 kohm a side, 0.3 V at 10 uA
XRC1   q1     vss    vss    rppd w=1u   l=104u b=0                    ; 30 kohm, 0.3 V at 10 uA
XRC2   q2     vss    vss    rppd w=1u   l=104u b=0                    ; equal to XRC1

* ---------------------------------------------------------------------------
* Hysteretic stage
* ---------------------------------------------------------------------------
* small and fast, since two stages of gain lie ahead of it
XPD1   r1     q1     td     td     sg13_lv_pmos w=4u   l=2u    ng=1   ; 5 uA at W/L 2, small for speed
XPD2   r2     q2     td     td     sg13_lv_pmos w=4u   l=2u    ng=1   ; equal to XPD1
* cross-coupled to diode ratio of 0.5 speeds the edge and can never latch
XNL1   r1     r1     vss    vss    sg13_lv_nmos w=4u   l=4u    ng=1   ; diode load, W/L 1
XNL2   r2     r2     vss    vss    sg13_lv_nmos w=4u   l=4u    ng=1   ; equal to XNL1
XNX1   r1     r2     vss    vss    sg13_lv_nmos w=2u   l=4u    ng=1   ; half XNL1, a cross ratio of 0.5
XNX2   r2     r1     vss    vss    sg13_lv_nmos w=2u   l=4u    ng=1   ; equal to XNX1

* ---------------------------------------------------------------------------
* Output stage
* ---------------------------------------------------------------------------
XNO1   m1     r2     vss    vss    sg13_lv_nmos w=1u   l=1u    ng=1   ; mirrors XNL2's current at the same W/L, short so little channel charge
XNO2   g      r1     vss    vss    sg13_lv_nmos w=1u   l=1u    ng=1   ; as XNO1: a 4u/4u device pushed g 2.5 mV below ground as r1 fell
XPO1   m1     m1     vdd    vdd    sg13_lv_pmos w=4u   l=1u    ng=1   ; PMOS mirror diode, W/L 4 for headroom at 1.08 V
XPO2   g      m1     vdd    vdd    sg13_lv_pmos w=4u   l=1u    ng=1   ; equal to XPO1, single-ended output
XNG    g      pd     vss    vss    sg13_lv_nmos w=0.5u l=0.13u ng=1   ; holds g low in PD, minimum size

* inverter, then NOR with pd so the output is low in power-down
XPI    gb     g      vdd    vdd    sg13_lv_pmos w=0.5u l=0.5u  ng=1   ; long enough to keep the g node lightly loaded
XNI    gb     g      vss    vss    sg13_lv_nmos w=0.5u l=0.5u  ng=1   ; equal to XPI
XPR1   o1     gb     vdd    vdd    sg13_lv_pmos w=1u   l=0.13u ng=1   ; NOR pull-up, twice the width for the series stack
XPR2   out    pd     o1     vdd    sg13_lv_pmos w=1u   l=0.13u ng=1   ; NOR pull-up, equal to XPR1
XNR1   out    gb     vss    vss    sg13_lv_nmos w=0.5u l=0.13u ng=1   ; NOR pull-down, minimum size
XNR2   out    pd     vss    vss    sg13_lv_nmos w=0.5u l=0.13u ng=1   ; NOR pull-down, minimum size
.ends comparator
