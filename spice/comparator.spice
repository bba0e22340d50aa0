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
XPDI   pdb    pd     vdd    vdd    sg13_lv_pmos w=0.5u l=0.13u ng=1
XNDI   pdb    pd     vss    vss    sg13_lv_nmos w=0.5u l=0.13u ng=1
XPOFF  ibias  pdb    vdd    vdd    sg13_lv_pmos w=0.5u l=0.13u ng=1

* ---------------------------------------------------------------------------
* Tails
* ---------------------------------------------------------------------------
* 5 uA units off the 10 uA port: 20 uA for each input pair and for the
* second stage, 10 uA for the hysteretic stage. The 10 uA port charges every
* unit's gate after PD release, so the units are kept at 16 um2. With 32u/8u
* units the port node took about 1 us to settle at fast_hot, and a macro
* stored in mode 4 woke into mode 3.
XPB1   ibias  ibias  vdd    vdd    sg13_lv_pmos w=8u   l=2u    ng=1
XPB2   ibias  ibias  vdd    vdd    sg13_lv_pmos w=8u   l=2u    ng=1
XPTA1  ta     ibias  vdd    vdd    sg13_lv_pmos w=8u   l=2u    ng=1
XPTA2  ta     ibias  vdd    vdd    sg13_lv_pmos w=8u   l=2u    ng=1
XPTA3  ta     ibias  vdd    vdd    sg13_lv_pmos w=8u   l=2u    ng=1
XPTA4  ta     ibias  vdd    vdd    sg13_lv_pmos w=8u   l=2u    ng=1
XPTB1  tb     ibias  vdd    vdd    sg13_lv_pmos w=8u   l=2u    ng=1
XPTB2  tb     ibias  vdd    vdd    sg13_lv_pmos w=8u   l=2u    ng=1
XPTB3  tb     ibias  vdd    vdd    sg13_lv_pmos w=8u   l=2u    ng=1
XPTB4  tb     ibias  vdd    vdd    sg13_lv_pmos w=8u   l=2u    ng=1
XPTC1  tc     ibias  vdd    vdd    sg13_lv_pmos w=8u   l=2u    ng=1
XPTC2  tc     ibias  vdd    vdd    sg13_lv_pmos w=8u   l=2u    ng=1
XPTC3  tc     ibias  vdd    vdd    sg13_lv_pmos w=8u   l=2u    ng=1
XPTC4  tc     ibias  vdd    vdd    sg13_lv_pmos w=8u   l=2u    ng=1
XPTD1  td     ibias  vdd    vdd    sg13_lv_pmos w=8u   l=2u    ng=1
XPTD2  td     ibias  vdd    vdd    sg13_lv_pmos w=8u   l=2u    ng=1
XCWB   ibias  vss    cparasitic c=5f

* ---------------------------------------------------------------------------
* Input pairs
* ---------------------------------------------------------------------------
* W/L of 2 at 20 uA keeps both pairs out of full steering up to the T3
* difference of about 0.3 V, and the tail still has headroom at 1.08 V with
* rep near 0.1 V. Equal W/L at equal current gives equal Vgs at any length.
* The det and rep devices stay small and equal, so both hold nodes carry the
* same gate load and the replica tracks the detector after PD release. The
* ladder pair is four times their area for matching.
XPA1   n1     det    ta     ta     sg13_lv_pmos w=8u   l=4u    ng=1
XPA2   n2     rep    ta     ta     sg13_lv_pmos w=8u   l=4u    ng=1
XPB3   n1     ref    tb     tb     sg13_lv_pmos w=16u  l=8u    ng=1
XPB4   n2     tap    tb     tb     sg13_lv_pmos w=16u  l=8u    ng=1

* Hysteresis current, steered by the output so the current state is held.
* 0.16 uA against the pairs' transconductance gives about 10 mV at T1.
XPH    th     ibias  vdd    vdd    sg13_lv_pmos w=2u   l=16u   ng=1
XPHL   n1     g      th     vdd    sg13_lv_pmos w=1u   l=0.5u  ng=1
XPHH   n2     gb     th     vdd    sg13_lv_pmos w=1u   l=0.5u  ng=1
XCWH   th     vss    cparasitic c=2f

* about 15 kohm a side, 0.3 V at 20 uA; wide units for a low ratio error
XRA1   n1     na1    vss    rppd w=6u   l=80u  b=0
XRA2   na1    na2    vss    rppd w=6u   l=80u  b=0
XRA3   na2    na3    vss    rppd w=6u   l=80u  b=0
XRA4   na3    vss    vss    rppd w=6u   l=80u  b=0
XRA5   n2     nb1    vss    rppd w=6u   l=80u  b=0
XRA6   nb1    nb2    vss    rppd w=6u   l=80u  b=0
XRA7   nb2    nb3    vss    rppd w=6u   l=80u  b=0
XRA8   nb3    vss    vss    rppd w=6u   l=80u  b=0

* ---------------------------------------------------------------------------
* Second stage
* ---------------------------------------------------------------------------
* The input stage gains only about one, so this pair's Vt mismatch shows at
* the input nearly in full; 120 um2 per device, in weak inversion for gain.
XPC1   q1     n1     tc     tc     sg13_lv_pmos w=40u  l=3u    ng=1
XPC2   q2     n2     tc     tc     sg13_lv_pmos w=40u  l=3u    ng=1

* about 30 kohm a side, 0.3 V at 10 uA
XRC1   q1     qa1    vss    rppd w=1u   l=26u  b=0
XRC2   qa1    qa2    vss    rppd w=1u   l=26u  b=0
XRC3   qa2    qa3    vss    rppd w=1u   l=26u  b=0
XRC4   qa3    vss    vss    rppd w=1u   l=26u  b=0
XRC5   q2     qb1    vss    rppd w=1u   l=26u  b=0
XRC6   qb1    qb2    vss    rppd w=1u   l=26u  b=0
XRC7   qb2    qb3    vss    rppd w=1u   l=26u  b=0
XRC8   qb3    vss    vss    rppd w=1u   l=26u  b=0

* ---------------------------------------------------------------------------
* Hysteretic stage
* ---------------------------------------------------------------------------
* small and fast, since two stages of gain lie ahead of it
XPD1   r1     q1     td     td     sg13_lv_pmos w=4u   l=2u    ng=1
XPD2   r2     q2     td     td     sg13_lv_pmos w=4u   l=2u    ng=1
* cross-coupled to diode ratio of 0.5 speeds the edge and can never latch
XNL1   r1     r1     vss    vss    sg13_lv_nmos w=4u   l=4u    ng=1
XNL2   r2     r2     vss    vss    sg13_lv_nmos w=4u   l=4u    ng=1
XNX1   r1     r2     vss    vss    sg13_lv_nmos w=2u   l=4u    ng=1
XNX2   r2     r1     vss    vss    sg13_lv_nmos w=2u   l=4u    ng=1

* ---------------------------------------------------------------------------
* Output stage
* ---------------------------------------------------------------------------
XNO1   m1     r2     vss    vss    sg13_lv_nmos w=4u   l=4u    ng=1
XNO2   g      r1     vss    vss    sg13_lv_nmos w=4u   l=4u    ng=1
XPO1   m1     m1     vdd    vdd    sg13_lv_pmos w=4u   l=1u    ng=1
XPO2   g      m1     vdd    vdd    sg13_lv_pmos w=4u   l=1u    ng=1
XNG    g      pd     vss    vss    sg13_lv_nmos w=0.5u l=0.13u ng=1

* inverter, then NOR with pd so the output is low in power-down
XPI    gb     g      vdd    vdd    sg13_lv_pmos w=0.5u l=0.5u  ng=1
XNI    gb     g      vss    vss    sg13_lv_nmos w=0.5u l=0.5u  ng=1
XPR1   o1     gb     vdd    vdd    sg13_lv_pmos w=1u   l=0.13u ng=1
XPR2   out    pd     o1     vdd    sg13_lv_pmos w=1u   l=0.13u ng=1
XNR1   out    gb     vss    vss    sg13_lv_nmos w=0.5u l=0.13u ng=1
XNR2   out    pd     vss    vss    sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends comparator
