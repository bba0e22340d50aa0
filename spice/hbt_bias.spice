* ---------------------------------------------------------------------------
* hbt_bias.spice  npn13G2 bias references of the RF stages
* ---------------------------------------------------------------------------

.subckt hbt_bias ibs1 ibs2 ibl1 ibl2 ibl4 ref1 refs refl1 refl2 refl4 pd
+ hold1 hold2 hold4 steer_on steer_off sbias vcc vss

* ---------------------------------------------------------------------------
* Stage 1 bias reference
* ---------------------------------------------------------------------------
* The reference runs at half the array's current density (31 uA per
* emitter), so its emitter resistor lifts the base by Vt*ln2. Its base
* resistor is four times the feed resistor, matching the base-current drop
* of the array at the 4:1 current ratio.
xmp1d   ibs1   ibs1   vcc    vcc    sg13_hv_pmos w=40u  l=0.45u ng=8    $ 50 uA in
xmp1o   ref1   ibs1   vcc    vcc    sg13_hv_pmos w=800u l=0.45u ng=160  $ 1.0 mA out, 20:1
xqr1_00 ref1   rbase1 remit1 vss    npn13G2 Nx=1   $ 1 of 32, 31 uA; the array's ratio needs 32 draws
xqr1_01 ref1   rbase1 remit1 vss    npn13G2 Nx=1   $ 1 of 32, 31 uA; the array's ratio needs 32 draws
xqr1_02 ref1   rbase1 remit1 vss    npn13G2 Nx=1   $ 1 of 32, 31 uA; the array's ratio needs 32 draws
xqr1_03 ref1   rbase1 remit1 vss    npn13G2 Nx=1   $ 1 of 32, 31 uA; the array's ratio needs 32 draws
xqr1_04 ref1   rbase1 remit1 vss    npn13G2 Nx=1   $ 1 of 32, 31 uA; the array's ratio needs 32 draws
xqr1_05 ref1   rbase1 remit1 vss    npn13G2 Nx=1   $ 1 of 32, 31 uA; the array's ratio needs 32 draws
xqr1_06 ref1   rbase1 remit1 vss    npn13G2 Nx=1   $ 1 of 32, 31 uA; the array's ratio needs 32 draws
xqr1_07 ref1   rbase1 remit1 vss    npn13G2 Nx=1   $ 1 of 32, 31 uA; the array's ratio needs 32 draws
xqr1_08 ref1   rbase1 remit1 vss    npn13G2 Nx=1   $ 1 of 32, 31 uA; the array's ratio needs 32 draws
xqr1_09 ref1   rbase1 remit1 vss    npn13G2 Nx=1   $ 1 of 32, 31 uA; the array's ratio needs 32 draws
xqr1_10 ref1   rbase1 remit1 vss    npn13G2 Nx=1   $ 1 of 32, 31 uA; the array's ratio needs 32 draws
xqr1_11 ref1   rbase1 remit1 vss    npn13G2 Nx=1   $ 1 of 32, 31 uA; the array's ratio needs 32 draws
xqr1_12 ref1   rbase1 remit1 vss    npn13G2 Nx=1   $ 1 of 32, 31 uA; the array's ratio needs 32 draws
xqr1_13 ref1   rbase1 remit1 vss    npn13G2 Nx=1   $ 1 of 32, 31 uA; the array's ratio needs 32 draws
xqr1_14 ref1   rbase1 remit1 vss    npn13G2 Nx=1   $ 1 of 32, 31 uA; the array's ratio needs 32 draws
xqr1_15 ref1   rbase1 remit1 vss    npn13G2 Nx=1   $ 1 of 32, 31 uA; the array's ratio needs 32 draws
xqr1_16 ref1   rbase1 remit1 vss    npn13G2 Nx=1   $ 1 of 32, 31 uA; the array's ratio needs 32 draws
xqr1_17 ref1   rbase1 remit1 vss    npn13G2 Nx=1   $ 1 of 32, 31 uA; the array's ratio needs 32 draws
xqr1_18 ref1   rbase1 remit1 vss    npn13G2 Nx=1   $ 1 of 32, 31 uA; the array's ratio needs 32 draws
xqr1_19 ref1   rbase1 remit1 vss    npn13G2 Nx=1   $ 1 of 32, 31 uA; the array's ratio needs 32 draws
xqr1_20 ref1   rbase1 remit1 vss    npn13G2 Nx=1   $ 1 of 32, 31 uA; the array's ratio needs 32 draws
xqr1_21 ref1   rbase1 remit1 vss    npn13G2 Nx=1   $ 1 of 32, 31 uA; the array's ratio needs 32 draws
xqr1_22 ref1   rbase1 remit1 vss    npn13G2 Nx=1   $ 1 of 32, 31 uA; the array's ratio needs 32 draws
xqr1_23 ref1   rbase1 remit1 vss    npn13G2 Nx=1   $ 1 of 32, 31 uA; the array's ratio needs 32 draws
xqr1_24 ref1   rbase1 remit1 vss    npn13G2 Nx=1   $ 1 of 32, 31 uA; the array's ratio needs 32 draws
xqr1_25 ref1   rbase1 remit1 vss    npn13G2 Nx=1   $ 1 of 32, 31 uA; the array's ratio needs 32 draws
xqr1_26 ref1   rbase1 remit1 vss    npn13G2 Nx=1   $ 1 of 32, 31 uA; the array's ratio needs 32 draws
xqr1_27 ref1   rbase1 remit1 vss    npn13G2 Nx=1   $ 1 of 32, 31 uA; the array's ratio needs 32 draws
xqr1_28 ref1   rbase1 remit1 vss    npn13G2 Nx=1   $ 1 of 32, 31 uA; the array's ratio needs 32 draws
xqr1_29 ref1   rbase1 remit1 vss    npn13G2 Nx=1   $ 1 of 32, 31 uA; the array's ratio needs 32 draws
xqr1_30 ref1   rbase1 remit1 vss    npn13G2 Nx=1   $ 1 of 32, 31 uA; the array's ratio needs 32 draws
xqr1_31 ref1   rbase1 remit1 vss    npn13G2 Nx=1   $ 1 of 32, 31 uA; the array's ratio needs 32 draws
xrbr1   ref1   rbase1 vss    rppd w=1u  l=27.42u b=0   $ 7.2 kohm, 4 x feed
xrdeg1  remit1 vss    vss    rppd w=10u l=0.65u  b=0   $ 24 ohm, 24 mV at 1 mA
xcref1  ref1   vss    cap_cmim w=25.82u l=25.82u      $ 1 pF
xmn1    ref1   pd     vss    vss    sg13_lv_nmos w=1u l=0.13u ng=1   $ PD pull-down of ref1, minimum width

* ---------------------------------------------------------------------------
* Stage 2 leg references
* ---------------------------------------------------------------------------
* Each reference is one Nx=1 device at 80 uA. Its emitter resistor carries
* the unit's emitter drop plus Vt*ln2.5 for the density ratio, and its base
* resistor is ten times a unit's feed resistor. An off leg's reference is
* held at ground by the decoder's hold line, since a floating one rests near
* 0.3 V and lets its AC-coupled unit bases pump up and conduct on RF peaks.
* base unit, 20 uA in, 4:1
xmpsd   ibs2   ibs2   vcc    vcc    sg13_hv_pmos w=40u  l=0.45u ng=8   $ 20 uA diode, 5u fingers as the output's
xmpso   refs   ibs2   vcc    vcc    sg13_hv_pmos w=160u l=0.45u ng=32   $ 80 uA out, 4:1 of the diode's fingers
xqrs    refs   rbs    res    vss    npn13G2 Nx=1   $ one Nx=1 reference at 80 uA
xrbrs   refs   rbs    vss    rppd w=1u  l=153.58u b=0  $ 40 kohm
xrrs    res    vss    vss    rppd w=1u  l=4.54u  b=0   $ 1.25 kohm
xcrs    refs   vss    cap_cmim w=18.26u l=18.26u      $ 0.5 pF
xmns    refs   pd     vss    vss    sg13_lv_nmos w=1u l=0.13u ng=1   $ PD pull-down of refs, minimum width
* leg 1, 20 uA in, 4:1
xmpl1d  ibl1   ibl1   vcc    vcc    sg13_hv_pmos w=40u  l=0.45u ng=8   $ 20 uA diode, 5u fingers as the output's
xmpl1o  refl1  ibl1   vcc    vcc    sg13_hv_pmos w=160u l=0.45u ng=32   $ 80 uA out, 4:1 of the diode's fingers
xqrl1   refl1  rbl1   rel1   vss    npn13G2 Nx=1   $ one Nx=1 reference at 80 uA
xrbrl1  refl1  rbl1   vss    rppd w=1u  l=153.58u b=0  $ 40 kohm
xrrl1   rel1   vss    vss    rppd w=1u  l=4.54u  b=0   $ 1.25 kohm
xcrl1   refl1  vss    cap_cmim w=18.26u l=18.26u      $ 0.5 pF
xmnl1   refl1  pd     vss    vss    sg13_lv_nmos w=1u l=0.13u ng=1   $ PD pull-down of refl1, minimum width
xmhl1   refl1  hold1  vss    vss    sg13_hv_nmos w=1u l=0.45u ng=1   $ holds refl1 at ground while leg 1 is off, hv since RF pumps refl1 below ground
* leg 2, 40 uA in, 2:1
xmpl2d  ibl2   ibl2   vcc    vcc    sg13_hv_pmos w=80u  l=0.45u ng=16   $ 40 uA diode, 5u fingers as the output's
xmpl2o  refl2  ibl2   vcc    vcc    sg13_hv_pmos w=160u l=0.45u ng=32   $ 80 uA out, 2:1 of the diode's fingers
xqrl2   refl2  rbl2   rel2   vss    npn13G2 Nx=1   $ one Nx=1 reference at 80 uA
xrbrl2  refl2  rbl2   vss    rppd w=1u  l=153.58u b=0  $ 40 kohm
xrrl2   rel2   vss    vss    rppd w=1u  l=4.54u  b=0   $ 1.25 kohm
xcrl2   refl2  vss    cap_cmim w=18.26u l=18.26u      $ 0.5 pF
xmnl2   refl2  pd     vss    vss    sg13_lv_nmos w=1u l=0.13u ng=1   $ PD pull-down of refl2, minimum width
xmhl2   refl2  hold2  vss    vss    sg13_hv_nmos w=1u l=0.45u ng=1   $ holds refl2 at ground while leg 2 is off, hv since RF pumps refl2 below ground
* leg 4, 80 uA in, 1:1
xmpl4d  ibl4   ibl4   vcc    vcc    sg13_hv_pmos w=160u l=0.45u ng=32   $ 80 uA diode, 5u fingers as the output's
xmpl4o  refl4  ibl4   vcc    vcc    sg13_hv_pmos w=160u l=0.45u ng=32   $ 80 uA out, 1:1
xqrl4   refl4  rbl4   rel4   vss    npn13G2 Nx=1   $ one Nx=1 reference at 80 uA
xrbrl4  refl4  rbl4   vss    rppd w=1u  l=153.58u b=0  $ 40 kohm
xrrl4   rel4   vss    vss    rppd w=1u  l=4.54u  b=0   $ 1.25 kohm
xcrl4   refl4  vss    cap_cmim w=18.26u l=18.26u      $ 0.5 pF
xmnl4   refl4  pd     vss    vss    sg13_lv_nmos w=1u l=0.13u ng=1   $ PD pull-down of refl4, minimum width
xmhl4   refl4  hold4  vss    vss    sg13_hv_nmos w=1u l=0.45u ng=1   $ holds refl4 at ground while leg 4 is off, hv since RF pumps refl4 below ground

* ---------------------------------------------------------------------------
* Steering cascode base
* ---------------------------------------------------------------------------
* steer_on and steer_off come from the VDD-domain decoder, so a cross-coupled
* hv level shifter turns them into a 0-to-VCC gate for the base switch. The
* NMOS pair is sized to win against the PMOS pair at slow_cold, 1.08 V gate
* drive against 1.35 V.
xmln1   sw_n   steer_on  vss  vss    sg13_hv_nmos w=2u   l=0.45u ng=1   $ pulls the switch gate low in mode 1
xmln2   sw_p   steer_off vss  vss    sg13_hv_nmos w=2u   l=0.45u ng=1   $ pulls the latch's other side low
xmlp1   sw_n   sw_p   vcc    vcc    sg13_hv_pmos w=0.5u l=0.45u ng=1   $ weak latch load, loses to xmln1
xmlp2   sw_p   sw_n   vcc    vcc    sg13_hv_pmos w=0.5u l=0.45u ng=1   $ weak latch load, loses to xmln2
* The switch carries the steering base current, under 20 uA, so its drop
* stays below 1 mV and the 2:1 split follows the emitter count.
xmsp    sbias  sw_n   vcc    vcc    sg13_hv_pmos w=20u  l=0.45u ng=4   $ lifts sbias to VCC in mode 1
xmsn    sbias  steer_off vss vss    sg13_hv_nmos w=2u   l=0.45u ng=1   $ holds sbias at ground otherwise and in PD

.ends hbt_bias
