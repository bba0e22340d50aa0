* ---------------------------------------------------------------------------
* comparator.spice  two-pair hysteretic comparator for the flash
* ---------------------------------------------------------------------------
.subckt comparator det rep tap ref ibias pd out vdd vss

* The cell trips when det - rep crosses tap - ref. Both pairs are equal and
* each well is tied to its own tail, so at the trip point the two pairs carry
* the same difference and their shared nonlinearity cancels.

* ---------------------------------------------------------------------------
* Power-down
* ---------------------------------------------------------------------------
XPDI   pdb    pd     vdd    vdd    sg13_lv_pmos w=0.5u l=0.13u ng=1
XNDI   pdb    pd     vss    vss    sg13_lv_nmos w=0.5u l=0.13u ng=1
XPOFF  ibias  pdb    vdd    vdd    sg13_lv_pmos w=0.5u l=0.13u ng=1

* ---------------------------------------------------------------------------
* Tails
* ---------------------------------------------------------------------------
* 10 uA from the port, 5 uA for each pair
XPB1   ibias  ibias  vdd    vdd    sg13_lv_pmos w=16u  l=4u    ng=1
XPB2   ibias  ibias  vdd    vdd    sg13_lv_pmos w=16u  l=4u    ng=1
XPTA   ta     ibias  vdd    vdd    sg13_lv_pmos w=16u  l=4u    ng=1
XPTB   tb     ibias  vdd    vdd    sg13_lv_pmos w=16u  l=4u    ng=1
XCWB   ibias  vss    cparasitic c=5f

* ---------------------------------------------------------------------------
* Input pairs
* ---------------------------------------------------------------------------
* W/L of 0.5 keeps both pairs out of full steering up to the T3 difference
* of about 0.3 V, and the tail still has headroom at 1.08 V with rep near 0.1 V.
* The gate area is held down because three det gates load the hold node.
XPA1   n1     det    ta     ta     sg13_lv_pmos w=3u   l=6u    ng=1
XPA2   n2     rep    ta     ta     sg13_lv_pmos w=3u   l=6u    ng=1
XPB3   n1     ref    tb     tb     sg13_lv_pmos w=3u   l=6u    ng=1
XPB4   n2     tap    tb     tb     sg13_lv_pmos w=3u   l=6u    ng=1

* ---------------------------------------------------------------------------
* Hysteretic load
* ---------------------------------------------------------------------------
* cross-coupled to diode ratio of 0.5 gives about 6 mV of hysteresis
XNL1   n1     n1     vss    vss    sg13_lv_nmos w=4u   l=8u    ng=1
XNL2   n2     n2     vss    vss    sg13_lv_nmos w=4u   l=8u    ng=1
XNX1   n1     n2     vss    vss    sg13_lv_nmos w=2u   l=8u    ng=1
XNX2   n2     n1     vss    vss    sg13_lv_nmos w=2u   l=8u    ng=1

* ---------------------------------------------------------------------------
* Output stage
* ---------------------------------------------------------------------------
XNO1   m1     n2     vss    vss    sg13_lv_nmos w=4u   l=8u    ng=1
XNO2   g      n1     vss    vss    sg13_lv_nmos w=4u   l=8u    ng=1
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
