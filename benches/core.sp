Sniffhold LNA core S21 in the maximum-gain mode
* ---------------------------------------------------------------------------
* core.sp  core S21 at 5.2 GHz with the schematic bias
* ---------------------------------------------------------------------------
.include ../spice/hbt_bias.spice
.include ../spice/coil.spice

* ---------------------------------------------------------------------------
* Supplies and mode-4 bias currents
* ---------------------------------------------------------------------------
vcc    vcc     0      {vcc}
vss    vss     0      0
vpd    pd      0      0

* sinks into the PMOS diodes of hbt_bias, as the mirror gives them in mode 4
ibs1   ibs1    vss    50u
ibs2   ibs2    vss    20u
ibl4   ibl4    vss    80u

* Legs 1 and 2 are off. 1 Gohm to vcc holds each PMOS diode at zero Vgs, as
* the mirror's off sink leaves it, so no pin floats.
rbl1   ibl1    vcc    1g
rbl2   ibl2    vcc    1g

* decoder lines in mode 4: legs 1 and 2 held off, steering off
vhold  hold_hi 0      {vdd}
vlow   hold_lo 0      0

* ---------------------------------------------------------------------------
* RF path, coils as in the macro
* ---------------------------------------------------------------------------
xlb    rfin    b1     vss    coil l=2.01n  cp=20f
xle    e1      vss    vss    coil l=0.335n cp=10f
xlc1   c1      vcc    vss    coil l=1.35n  cp=20f
xlc2   c2      vcc    vss    coil l=2.1n   cp=20f
xlout  out     rfout  vss    coil l=0.5n   cp=15f
xcore  b1 e1 c1 c2 out vcc vss ref1 refs refl1 refl2 refl4 sbias  lna_core
xhbias ibs1 ibs2 ibl1 ibl2 ibl4 ref1 refs refl1 refl2 refl4
+      pd hold_hi hold_hi hold_lo hold_lo hold_hi sbias vcc vss  hbt_bias

vp1    rfin    0      dc 0 ac 1 portnum 1 z0 50
vp2    rfout   0      dc 0 ac 1 portnum 2 z0 50

* ---------------------------------------------------------------------------
* S21 at the band centre
* ---------------------------------------------------------------------------
* 21 points from 5.1 to 5.3 GHz put 5.2 GHz at index 10.
.control
set num_threads=1
sp lin 21 5.1e9 5.3e9
let s21_db = db(S_2_1)
let s21_m4_db = s21_db[10]
print s21_m4_db
.endc
.end
