* ---------------------------------------------------------------------------
* bias_mirror.spice  cascoded bias mirror with leg decoder
* ---------------------------------------------------------------------------
.subckt bias_mirror ibias pd leg_en0 leg_en1 leg_en2 ibs1 ibs2 ibl1 ibl2 ibl4
+ idet icmp1 icmp2 icmp3 vdd vss

* Every output is built from 10 uA units: one lv NMOS of 4u/2u under an
* sg13_hv cascode of 20u/0.5u per unit. The hv cascode takes the VCC-side
* pin voltage, which rises towards VCC when a sink is off.

* ---------------------------------------------------------------------------
* Power-down
* ---------------------------------------------------------------------------
XPDI    pdb    pd      vdd    vdd    sg13_lv_pmos w=0.5u l=0.13u ng=1
XNDI    pdb    pd      vss    vss    sg13_lv_nmos w=0.5u l=0.13u ng=1
XNPIN   ibias  pd      vss    vss    sg13_lv_nmos w=4u   l=0.13u ng=1 ; takes IBIAS in PD, 10 mV
XNVC    vcasc  pd      vss    vss    sg13_lv_nmos w=1u   l=0.13u ng=1
XPPM    pm     pdb     vdd    vdd    sg13_lv_pmos w=1u   l=0.13u ng=1

* leg 1 cascode gate, low unless leg_en0 and not pd
XPA1    off1   leg_en0 vdd    vdd    sg13_lv_pmos w=0.5u l=0.13u ng=1
XPB1    off1   pdb      vdd    vdd    sg13_lv_pmos w=0.5u l=0.13u ng=1
XNA1    off1   leg_en0 nand1  vss    sg13_lv_nmos w=0.5u l=0.13u ng=1
XNB1    nand1  pdb      vss    vss    sg13_lv_nmos w=0.5u l=0.13u ng=1
XPG1    cg1    off1   vcasc  vcasc  sg13_lv_pmos w=1u   l=0.13u ng=1
XNG1    cg1    off1   vss    vss    sg13_lv_nmos w=0.5u l=0.13u ng=1

* leg 2 cascode gate, low unless leg_en1 and not pd
XPA2    off2   leg_en1 vdd    vdd    sg13_lv_pmos w=0.5u l=0.13u ng=1
XPB2    off2   pdb      vdd    vdd    sg13_lv_pmos w=0.5u l=0.13u ng=1
XNA2    off2   leg_en1 nand2  vss    sg13_lv_nmos w=0.5u l=0.13u ng=1
XNB2    nand2  pdb      vss    vss    sg13_lv_nmos w=0.5u l=0.13u ng=1
XPG2    cg2    off2   vcasc  vcasc  sg13_lv_pmos w=1u   l=0.13u ng=1
XNG2    cg2    off2   vss    vss    sg13_lv_nmos w=0.5u l=0.13u ng=1

* leg 4 cascode gate, low unless leg_en2 and not pd
XPA4    off4   leg_en2 vdd    vdd    sg13_lv_pmos w=0.5u l=0.13u ng=1
XPB4    off4   pdb      vdd    vdd    sg13_lv_pmos w=0.5u l=0.13u ng=1
XNA4    off4   leg_en2 nand4  vss    sg13_lv_nmos w=0.5u l=0.13u ng=1
XNB4    nand4  pdb      vss    vss    sg13_lv_nmos w=0.5u l=0.13u ng=1
XPG4    cg4    off4   vcasc  vcasc  sg13_lv_pmos w=1u   l=0.13u ng=1
XNG4    cg4    off4   vss    vss    sg13_lv_nmos w=0.5u l=0.13u ng=1

* ---------------------------------------------------------------------------
* Cascode bias
* ---------------------------------------------------------------------------
* The 20 uA copy into the PMOS diode is left uncascoded, so the cascode bias
* never waits on itself at start-up.
XMV1    pm     ibias   vss    vss    sg13_lv_nmos w=4u   l=2u    ng=1
XMV2    pm     ibias   vss    vss    sg13_lv_nmos w=4u   l=2u    ng=1
XPM1    pm     pm      vdd    vdd    sg13_lv_pmos w=8u   l=1u    ng=1
XPM2    vcasc  pm      vdd    vdd    sg13_lv_pmos w=8u   l=1u    ng=1
XHV     vcasc  vcasc   vx     vss    sg13_hv_nmos w=20u  l=0.5u  ng=1 m=2
XRV     vx     vss     vss    rppd w=1u l=26u b=0 ; 0.17 V under the units, 0.25 V compliance

* ---------------------------------------------------------------------------
* Reference
* ---------------------------------------------------------------------------
XHR     ibias  vcasc   nref   vss    sg13_hv_nmos w=20u  l=0.5u  ng=1 m=5
XMR1    nref   ibias   vss    vss    sg13_lv_nmos w=4u   l=2u    ng=1
XMR2    nref   ibias   vss    vss    sg13_lv_nmos w=4u   l=2u    ng=1
XMR3    nref   ibias   vss    vss    sg13_lv_nmos w=4u   l=2u    ng=1
XMR4    nref   ibias   vss    vss    sg13_lv_nmos w=4u   l=2u    ng=1
XMR5    nref   ibias   vss    vss    sg13_lv_nmos w=4u   l=2u    ng=1

* ---------------------------------------------------------------------------
* Sinks to the RF core
* ---------------------------------------------------------------------------
* stage-1 reference, 50 uA
XHS1    ibs1   vcasc   nibs1  vss    sg13_hv_nmos w=20u  l=0.5u  ng=1 m=5
XMS1_1  nibs1  ibias   vss    vss    sg13_lv_nmos w=4u   l=2u    ng=1
XMS1_2  nibs1  ibias   vss    vss    sg13_lv_nmos w=4u   l=2u    ng=1
XMS1_3  nibs1  ibias   vss    vss    sg13_lv_nmos w=4u   l=2u    ng=1
XMS1_4  nibs1  ibias   vss    vss    sg13_lv_nmos w=4u   l=2u    ng=1
XMS1_5  nibs1  ibias   vss    vss    sg13_lv_nmos w=4u   l=2u    ng=1

* stage-2 base unit, 20 uA
XHS2    ibs2   vcasc   nibs2  vss    sg13_hv_nmos w=20u  l=0.5u  ng=1 m=2
XMS2_1  nibs2  ibias   vss    vss    sg13_lv_nmos w=4u   l=2u    ng=1
XMS2_2  nibs2  ibias   vss    vss    sg13_lv_nmos w=4u   l=2u    ng=1

* leg 1, 20 uA
XHL1    ibl1   cg1     nibl1  vss    sg13_hv_nmos w=20u  l=0.5u  ng=1 m=2
XML1_1  nibl1  ibias   vss    vss    sg13_lv_nmos w=4u   l=2u    ng=1
XML1_2  nibl1  ibias   vss    vss    sg13_lv_nmos w=4u   l=2u    ng=1

* leg 2, 40 uA
XHL2    ibl2   cg2     nibl2  vss    sg13_hv_nmos w=20u  l=0.5u  ng=1 m=4
XML2_1  nibl2  ibias   vss    vss    sg13_lv_nmos w=4u   l=2u    ng=1
XML2_2  nibl2  ibias   vss    vss    sg13_lv_nmos w=4u   l=2u    ng=1
XML2_3  nibl2  ibias   vss    vss    sg13_lv_nmos w=4u   l=2u    ng=1
XML2_4  nibl2  ibias   vss    vss    sg13_lv_nmos w=4u   l=2u    ng=1

* leg 4, 80 uA
XHL4    ibl4   cg4     nibl4  vss    sg13_hv_nmos w=20u  l=0.5u  ng=1 m=8
XML4_1  nibl4  ibias   vss    vss    sg13_lv_nmos w=4u   l=2u    ng=1
XML4_2  nibl4  ibias   vss    vss    sg13_lv_nmos w=4u   l=2u    ng=1
XML4_3  nibl4  ibias   vss    vss    sg13_lv_nmos w=4u   l=2u    ng=1
XML4_4  nibl4  ibias   vss    vss    sg13_lv_nmos w=4u   l=2u    ng=1
XML4_5  nibl4  ibias   vss    vss    sg13_lv_nmos w=4u   l=2u    ng=1
XML4_6  nibl4  ibias   vss    vss    sg13_lv_nmos w=4u   l=2u    ng=1
XML4_7  nibl4  ibias   vss    vss    sg13_lv_nmos w=4u   l=2u    ng=1
XML4_8  nibl4  ibias   vss    vss    sg13_lv_nmos w=4u   l=2u    ng=1

* ---------------------------------------------------------------------------
* Detector and comparator bias
* ---------------------------------------------------------------------------
XHD     idet   vcasc   nidet  vss    sg13_hv_nmos w=20u  l=0.5u  ng=1 m=1
XMD     nidet  ibias   vss    vss    sg13_lv_nmos w=4u   l=2u    ng=1
XHC1    icmp1  vcasc   nicmp1 vss    sg13_hv_nmos w=20u  l=0.5u  ng=1 m=1
XMC1    nicmp1 ibias   vss    vss    sg13_lv_nmos w=4u   l=2u    ng=1
XHC2    icmp2  vcasc   nicmp2 vss    sg13_hv_nmos w=20u  l=0.5u  ng=1 m=1
XMC2    nicmp2 ibias   vss    vss    sg13_lv_nmos w=4u   l=2u    ng=1
XHC3    icmp3  vcasc   nicmp3 vss    sg13_hv_nmos w=20u  l=0.5u  ng=1 m=1
XMC3    nicmp3 ibias   vss    vss    sg13_lv_nmos w=4u   l=2u    ng=1
.ends bias_mirror
