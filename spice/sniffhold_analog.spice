* ---------------------------------------------------------------------------
* sniffhold_analog.spice  analog blocks, coils and digital boundary
* ---------------------------------------------------------------------------

.subckt sniffhold_analog rfin rfout vcc vdd vss ibias vref pd
+ leg_en0 leg_en1 leg_en2 flash0 flash1 flash2

* ---------------------------------------------------------------------------
* RF path
* ---------------------------------------------------------------------------
* Lc1 sits below resonance with the c1 load, which sets the gain to c1
* without a load resistor.
xlb     rfin   b1     vss    coil l=2.01n  cp=20f   $ cancels the input's reactance at 5.2 GHz
xle     e1     vss    vss    coil l=0.335n cp=10f   $ sets the real part of Zin to 50 ohm
xlc1    c1     vcc    vss    coil l=1.12n  cp=20f   $ below resonance with the c1 load, divider caps included
xlc2    c2     vcc    vss    coil l=2.1n   cp=20f   $ shunt arm of the output match
xlout   out    rfout  vss    coil l=0.5n   cp=15f   $ series arm of the output match
xcore   b1 e1 c1 c2 out vcc vss ref1 refs refl1 refl2 refl4 sbias  lna_core
xhbias  ibs1 ibs2 ibl1 ibl2 ibl4 ref1 refs refl1 refl2 refl4
+       pd_analog off1 off2 off4 steer_on steer_off sbias vcc vss  hbt_bias

* ---------------------------------------------------------------------------
* Bias
* ---------------------------------------------------------------------------
xbias   ibias pd_analog leg_en0 leg_en1 leg_en2 ibs1 ibs2 ibl1 ibl2 ibl4
+       idet icmp1 icmp2 icmp3 off1 off2 off4 steer_on steer_off
+       vdd vss                                              bias_mirror

* ---------------------------------------------------------------------------
* Detector, ladder and flash
* ---------------------------------------------------------------------------
xdet    c1 idet pd_analog vdet vrep vdd vss                  peak_detector
xladder vref pd_analog ladder_low tap1 tap2 tap3 steer_on steer_off vdd vss  ref_ladder
xcmp1   vdet vrep tap1 ladder_low icmp1 pd_analog flash0 vdd vss  comparator
xcmp2   vdet vrep tap2 ladder_low icmp2 pd_analog flash1 vdd vss  comparator
xcmp3   vdet vrep tap3 ladder_low icmp3 pd_analog flash2 vdd vss  comparator

* ---------------------------------------------------------------------------
* Digital boundary
* ---------------------------------------------------------------------------
xpdbuf  pd_analog pd vdd vss                                 sg13g2_buf_2

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------
xwib1   ibs1      vss  cparasitic c=20f   $ estimated wire load
xwib2   ibs2      vss  cparasitic c=20f   $ estimated wire load
xwil1   ibl1      vss  cparasitic c=20f   $ estimated wire load
xwil2   ibl2      vss  cparasitic c=20f   $ estimated wire load
xwil4   ibl4      vss  cparasitic c=20f   $ estimated wire load
xwdet   vdet      vss  cparasitic c=15f   $ estimated wire load
xwrep   vrep      vss  cparasitic c=15f   $ estimated wire load
xwtap1  tap1      vss  cparasitic c=10f   $ estimated wire load
xwtap2  tap2      vss  cparasitic c=10f   $ estimated wire load
xwtap3  tap3      vss  cparasitic c=10f   $ estimated wire load
xwlow   ladder_low vss cparasitic c=10f   $ estimated wire load
xwleg0  leg_en0   vss  cparasitic c=15f   $ estimated wire load
xwleg1  leg_en1   vss  cparasitic c=15f   $ estimated wire load
xwleg2  leg_en2   vss  cparasitic c=15f   $ estimated wire load
xwfl0   flash0    vss  cparasitic c=10f   $ estimated wire load
xwfl1   flash1    vss  cparasitic c=10f   $ estimated wire load
xwfl2   flash2    vss  cparasitic c=10f   $ estimated wire load
xwpd    pd_analog vss  cparasitic c=40f   $ estimated wire load
xwoff1  off1      vss  cparasitic c=20f   $ estimated wire load
xwoff2  off2      vss  cparasitic c=20f   $ estimated wire load
xwoff4  off4      vss  cparasitic c=20f   $ estimated wire load
xwston  steer_on  vss  cparasitic c=30f   $ estimated wire load, to the ladder too
xwstof  steer_off vss  cparasitic c=30f   $ estimated wire load, to the ladder too
xwsb    sbias     vss  cparasitic c=20f   $ estimated wire load
.ends sniffhold_analog
