* ---------------------------------------------------------------------------
* comparator.spice  two-pair comparator with preamplifier and hysteresis
* ---------------------------------------------------------------------------
.subckt comparator det rep tap ref ibias pd out vdd vss

* The cell trips when det - rep crosses tap - ref. Both pairs are equal and
* each well is tied to its own tail, so at the trip point the two pairs carry
* the same difference and their shared nonlinearity cancels.

* The pairs must stay linear up to the T3 difference, so their gain into any
* load is near one. They drive rppd loads, which match far better than MOS
* loads at that low gain, and the hysteretic stage behind them uses large
* devices whose own offset is then divided by that gain alone.

* ---------------------------------------------------------------------------
* Power-down
* ---------------------------------------------------------------------------
XPDI   pdb    pd     vdd    vdd    sg13_lv_pmos w=0.5u l=0.13u ng=1
XNDI   pdb    pd     vss    vss    sg13_lv_nmos w=0.5u l=0.13u ng=1
XPOFF  ibias  pdb    vdd    vdd    sg13_lv_pmos w=0.5u l=0.13u ng=1

* ---------------------------------------------------------------------------
* Tails
* ---------------------------------------------------------------------------
* 10 uA from the port; 5 uA for each input pair, 10 uA for the second stage.
* At T3 the pairs are steered, so a tail mismatch shows at the input, and
* the pair tails are long and wide for it.
XPB1   ibias  ibias  vdd    vdd    sg13_lv_pmos w=32u  l=8u    ng=1
XPB2   ibias  ibias  vdd    vdd    sg13_lv_pmos w=32u  l=8u    ng=1
XPTA   ta     ibias  vdd    vdd    sg13_lv_pmos w=32u  l=8u    ng=1
XPTB   tb     ibias  vdd    vdd    sg13_lv_pmos w=32u  l=8u    ng=1
XPTC1  tc     ibias  vdd    vdd    sg13_lv_pmos w=16u  l=4u    ng=1
XPTC2  tc     ibias  vdd    vdd    sg13_lv_pmos w=16u  l=4u    ng=1
XCWB   ibias  vss    cparasitic c=5f

* ---------------------------------------------------------------------------
* Input pairs
* ---------------------------------------------------------------------------
* W/L of 0.5 keeps both pairs out of full steering up to the T3 difference
* of about 0.3 V, and the tail still has headroom at 1.08 V with rep near
* 0.1 V. Equal W/L at equal current gives equal Vgs at any length, so only
* the det device is kept small (three det gates load the hold node) and the
* three others are four times its area for matching.
XPA1   n1     det    ta     ta     sg13_lv_pmos w=4u   l=8u    ng=1
XPA2   n2     rep    ta     ta     sg13_lv_pmos w=8u   l=16u   ng=1
XPB3   n1     ref    tb     tb     sg13_lv_pmos w=8u   l=16u   ng=1
XPB4   n2     tap    tb     tb     sg13_lv_pmos w=8u   l=16u   ng=1

* ---------------------------------------------------------------------------
* Preamplifier loads
* ---------------------------------------------------------------------------
* about 60 kohm a side, 0.3 V at 5 uA; four wide units keep the ratio error low
XRL1   n1     l1a    vss    rppd w=3u   l=160u b=0
XRL2   l1a    l1b    vss    rppd w=3u   l=160u b=0
XRL3   l1b    l1c    vss    rppd w=3u   l=160u b=0
XRL4   l1c    vss    vss    rppd w=3u   l=160u b=0
XRL5   n2     l2a    vss    rppd w=3u   l=160u b=0
XRL6   l2a    l2b    vss    rppd w=3u   l=160u b=0
XRL7   l2b    l2c    vss    rppd w=3u   l=160u b=0
XRL8   l2c    vss    vss    rppd w=3u   l=160u b=0

* ---------------------------------------------------------------------------
* Hysteretic stage
* ---------------------------------------------------------------------------
* wide pair in weak inversion for gain, 128 um2 per device for matching
XPC1   p1     n1     tc     tc     sg13_lv_pmos w=32u  l=4u    ng=1
XPC2   p2     n2     tc     tc     sg13_lv_pmos w=32u  l=4u    ng=1
* cross-coupled to diode ratio of 0.75 sets the hysteresis, long for matching
XNL1   p1     p1     vss    vss    sg13_lv_nmos w=8u   l=32u   ng=1
XNL2   p2     p2     vss    vss    sg13_lv_nmos w=8u   l=32u   ng=1
XNX1   p1     p2     vss    vss    sg13_lv_nmos w=6u   l=32u   ng=1
XNX2   p2     p1     vss    vss    sg13_lv_nmos w=6u   l=32u   ng=1

* ---------------------------------------------------------------------------
* Output stage
* ---------------------------------------------------------------------------
XNO1   m1     p1     vss    vss    sg13_lv_nmos w=4u   l=8u    ng=1
XNO2   g      p2     vss    vss    sg13_lv_nmos w=4u   l=8u    ng=1
XPO1   m1     m1     vdd    vdd    sg13_lv_pmos w=4u   l=4u    ng=1
XPO2   g      m1     vdd    vdd    sg13_lv_pmos w=4u   l=4u    ng=1
XNG    g      pd     vss    vss    sg13_lv_nmos w=0.5u l=0.13u ng=1

* inverter, then NOR with pd so the output is low in power-down
XPI    gb     g      vdd    vdd    sg13_lv_pmos w=0.5u l=0.5u  ng=1
XNI    gb     g      vss    vss    sg13_lv_nmos w=0.5u l=0.5u  ng=1
XPR1   o1     gb     vdd    vdd    sg13_lv_pmos w=1u   l=0.13u ng=1
XPR2   out    pd     o1     vdd    sg13_lv_pmos w=1u   l=0.13u ng=1
XNR1   out    gb     vss    vss    sg13_lv_nmos w=0.5u l=0.13u ng=1
XNR2   out    pd     vss    vss    sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends comparator
