* ---------------------------------------------------------------------------
* bias_mirror.spice  cascoded bias mirror with leg decoder
* ---------------------------------------------------------------------------
.subckt bias_mirror ibias pd leg_en0 leg_en1 leg_en2 ibs1 ibs2 ibl1 ibl2 ibl4
+ idet icmp1 icmp2 icmp3 off1 off2 off4 steer_on steer_off vdd vss

* Every output is built from 10 uA units: one lv NMOS finger of 4u/2u under
* an sg13_hv cascode of 20u/0.5u per unit. The hv cascode takes the VCC-side
* pin voltage, which rises towards VCC when a sink is off. Each output's
* fingers form one multi-finger instance: the kit scales a MOS offset with
* 1/sqrt(W L), so it draws the same spread as separate fingers.

* ---------------------------------------------------------------------------
* Power-down
* ---------------------------------------------------------------------------
XPDI    pdb    pd      vdd    vdd    sg13_lv_pmos w=0.5u l=0.13u ng=1      ; minimum inverter for the NAND gates
XNDI    pdb    pd      vss    vss    sg13_lv_nmos w=0.5u l=0.13u ng=1      ; minimum inverter for the NAND gates
XNPIN   ibias  pd      vss    vss    sg13_lv_nmos w=4u   l=0.13u ng=1      ; takes IBIAS in PD, 10 mV
XNVC    vcasc  pd      vss    vss    sg13_lv_nmos w=1u   l=0.13u ng=1      ; pulls the cascode bias low in PD
XPPM    pm     pdb     vdd    vdd    sg13_lv_pmos w=1u   l=0.13u ng=1      ; shuts the PMOS diode in PD

* leg 1 cascode gate, low unless leg_en0 and not pd
XPA1    off1   leg_en0 vdd    vdd    sg13_lv_pmos w=0.5u l=0.13u ng=1      ; minimum NAND, drives one inverter
XPB1    off1   pdb      vdd    vdd    sg13_lv_pmos w=0.5u l=0.13u ng=1     ; minimum NAND
XNA1    off1   leg_en0 nand1  vss    sg13_lv_nmos w=0.5u l=0.13u ng=1      ; minimum NAND
XNB1    nand1  pdb      vss    vss    sg13_lv_nmos w=0.5u l=0.13u ng=1     ; minimum NAND
XPG1    cg1    off1   vcasc  vcasc  sg13_lv_pmos w=1u   l=0.13u ng=1       ; passes vcasc to the leg's cascode gate
XNG1    cg1    off1   vss    vss    sg13_lv_nmos w=0.5u l=0.13u ng=1       ; grounds the cascode gate, leg off

* leg 2 cascode gate, low unless leg_en1 and not pd
XPA2    off2   leg_en1 vdd    vdd    sg13_lv_pmos w=0.5u l=0.13u ng=1      ; as XPA1
XPB2    off2   pdb      vdd    vdd    sg13_lv_pmos w=0.5u l=0.13u ng=1     ; as XPB1
XNA2    off2   leg_en1 nand2  vss    sg13_lv_nmos w=0.5u l=0.13u ng=1      ; as XNA1
XNB2    nand2  pdb      vss    vss    sg13_lv_nmos w=0.5u l=0.13u ng=1     ; as XNB1
XPG2    cg2    off2   vcasc  vcasc  sg13_lv_pmos w=1u   l=0.13u ng=1       ; as XPG1
XNG2    cg2    off2   vss    vss    sg13_lv_nmos w=0.5u l=0.13u ng=1       ; as XNG1

* leg 4 cascode gate, low unless leg_en2 and not pd
XPA4    off4   leg_en2 vdd    vdd    sg13_lv_pmos w=0.5u l=0.13u ng=1      ; as XPA1
XPB4    off4   pdb      vdd    vdd    sg13_lv_pmos w=0.5u l=0.13u ng=1     ; as XPB1
XNA4    off4   leg_en2 nand4  vss    sg13_lv_nmos w=0.5u l=0.13u ng=1      ; as XNA1
XNB4    nand4  pdb      vss    vss    sg13_lv_nmos w=0.5u l=0.13u ng=1     ; as XNB1
XPG4    cg4    off4   vcasc  vcasc  sg13_lv_pmos w=1u   l=0.13u ng=1       ; as XPG1
XNG4    cg4    off4   vss    vss    sg13_lv_nmos w=0.5u l=0.13u ng=1       ; as XNG1

* steering in mode 1 alone: steer_on is leg_en == 000 and not pd. The off
* lines of the legs also hold the off legs' references at ground.
XPN1    nor1   leg_en0 vdd    vdd    sg13_lv_pmos w=1.5u l=0.13u ng=1      ; NOR3 stack, 3x the NMOS width
XPN2    nor2   leg_en1 nor1   vdd    sg13_lv_pmos w=1.5u l=0.13u ng=1      ; NOR3 stack
XPN3    mode1  leg_en2 nor2   vdd    sg13_lv_pmos w=1.5u l=0.13u ng=1      ; NOR3 stack
XNN1    mode1  leg_en0 vss    vss    sg13_lv_nmos w=0.5u l=0.13u ng=1      ; minimum NOR3
XNN2    mode1  leg_en1 vss    vss    sg13_lv_nmos w=0.5u l=0.13u ng=1      ; minimum NOR3
XNN3    mode1  leg_en2 vss    vss    sg13_lv_nmos w=0.5u l=0.13u ng=1      ; minimum NOR3
XPAS    steer_off mode1 vdd   vdd    sg13_lv_pmos w=1u   l=0.13u ng=1      ; NAND, drives two hv gates
XPBS    steer_off pdb   vdd   vdd    sg13_lv_pmos w=1u   l=0.13u ng=1      ; NAND
XNAS    steer_off mode1 nands vss    sg13_lv_nmos w=1u   l=0.13u ng=1      ; NAND
XNBS    nands  pdb      vss   vss    sg13_lv_nmos w=1u   l=0.13u ng=1      ; NAND
XPIS    steer_on steer_off vdd vdd   sg13_lv_pmos w=1u   l=0.13u ng=1      ; inverter, drives an hv gate and two ladder switches
XNIS    steer_on steer_off vss vss   sg13_lv_nmos w=0.5u l=0.13u ng=1      ; inverter

* ---------------------------------------------------------------------------
* Cascode bias
* ---------------------------------------------------------------------------
* The 20 uA copy into the PMOS diode is left uncascoded, so the cascode bias
* never waits on itself at start-up.
XMV     pm     ibias   vss    vss    sg13_lv_nmos w=8u   l=2u    ng=2      ; 20 uA, two unit fingers
XPM1    pm     pm      vdd    vdd    sg13_lv_pmos w=8u   l=1u    ng=1      ; 20 uA diode, W/L 8 for headroom
XPM2    vcasc  pm      vdd    vdd    sg13_lv_pmos w=8u   l=1u    ng=1      ; 1:1 copy into the cascode diode
XHV     vcasc  vcasc   vx     vss    sg13_hv_nmos w=20u  l=0.5u  ng=1 m=2  ; two cascode units at 10 uA each
XRV     vx     vss     vss    rppd w=1u l=26u b=0                          ; 0.17 V under the units, sinks keep 1% to 0.28-0.36 V

* ---------------------------------------------------------------------------
* Reference
* ---------------------------------------------------------------------------
XHR     ibias  vcasc   nref   vss    sg13_hv_nmos w=20u  l=0.5u  ng=1 m=5  ; five cascode units, 50 uA
XMR     nref   ibias   vss    vss    sg13_lv_nmos w=20u  l=2u    ng=5      ; 50 uA diode, five unit fingers

* ---------------------------------------------------------------------------
* Sinks to the RF core
* ---------------------------------------------------------------------------
* stage-1 reference, 50 uA
XHS1    ibs1   vcasc   nibs1  vss    sg13_hv_nmos w=20u  l=0.5u  ng=1 m=5  ; five cascode units
XMS1    nibs1  ibias   vss    vss    sg13_lv_nmos w=20u  l=2u    ng=5      ; 50 uA, five unit fingers

* stage-2 base unit, 20 uA
XHS2    ibs2   vcasc   nibs2  vss    sg13_hv_nmos w=20u  l=0.5u  ng=1 m=2  ; two cascode units
XMS2    nibs2  ibias   vss    vss    sg13_lv_nmos w=8u   l=2u    ng=2      ; 20 uA, two unit fingers

* leg 1, 20 uA
XHL1    ibl1   cg1     nibl1  vss    sg13_hv_nmos w=20u  l=0.5u  ng=1 m=2  ; two cascode units, gate switched by cg1
XML1    nibl1  ibias   vss    vss    sg13_lv_nmos w=8u   l=2u    ng=2      ; 20 uA, two unit fingers

* leg 2, 40 uA
XHL2    ibl2   cg2     nibl2  vss    sg13_hv_nmos w=20u  l=0.5u  ng=1 m=4  ; four cascode units, gate switched by cg2
XML2    nibl2  ibias   vss    vss    sg13_lv_nmos w=16u  l=2u    ng=4      ; 40 uA, four unit fingers

* leg 4, 80 uA
XHL4    ibl4   cg4     nibl4  vss    sg13_hv_nmos w=20u  l=0.5u  ng=1 m=8  ; eight cascode units, gate switched by cg4
XML4    nibl4  ibias   vss    vss    sg13_lv_nmos w=32u  l=2u    ng=8      ; 80 uA, eight unit fingers

* ---------------------------------------------------------------------------
* Detector and comparator bias
* ---------------------------------------------------------------------------
XHD     idet   vcasc   nidet  vss    sg13_hv_nmos w=20u  l=0.5u  ng=1 m=1  ; one cascode unit
XMD     nidet  ibias   vss    vss    sg13_lv_nmos w=4u   l=2u    ng=1      ; 10 uA to the detector, one unit
XHC1    icmp1  vcasc   nicmp1 vss    sg13_hv_nmos w=20u  l=0.5u  ng=1 m=1  ; one cascode unit
XMC1    nicmp1 ibias   vss    vss    sg13_lv_nmos w=4u   l=2u    ng=1      ; 10 uA to comparator 1, one unit
XHC2    icmp2  vcasc   nicmp2 vss    sg13_hv_nmos w=20u  l=0.5u  ng=1 m=1  ; one cascode unit
XMC2    nicmp2 ibias   vss    vss    sg13_lv_nmos w=4u   l=2u    ng=1      ; 10 uA to comparator 2, one unit
XHC3    icmp3  vcasc   nicmp3 vss    sg13_hv_nmos w=20u  l=0.5u  ng=1 m=1  ; one cascode unit
XMC3    nicmp3 ibias   vss    vss    sg13_lv_nmos w=4u   l=2u    ng=1      ; 10 uA to comparator 3, one unit
.ends bias_mirror
