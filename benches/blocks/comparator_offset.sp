Sniffhold comparator and ladder offset block run
* ---------------------------------------------------------------------------
* comparator_offset.sp  flash trip points against a slow det ramp
* ---------------------------------------------------------------------------
* Run in build/blocks/comparator_offset/NAME/ beside a header.spice that holds
* the corner's .lib lines (the _mismatch sections for a sample), .option seed,
* .temp and .param vdd, and the kit's .spiceinit.
.include header.spice
.include ../../../../spice/ref_ladder.spice
.include ../../../../spice/comparator.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param t_ramp = 40u
.param v_rep  = 0.1
.param v_span = 0.4

* supplies and references
vvdd   vdd    0      {vdd}
vvref  vrefs  0      0.6
rvref  vrefs  vref   100
vpd    pd     0      0
vrep   rep    0      {v_rep}

* det rises through every threshold and falls back, 10 mV/us
vdet   det    0      pwl(0 {v_rep} 1u {v_rep} {1u+t_ramp} {v_rep+v_span} {1u+2*t_ramp} {v_rep})

* comparator tail legs of the bias mirror, 10 uA each
icmp1  ibias1 0      10u
icmp2  ibias2 0      10u
icmp3  ibias3 0      10u

xladder vref pd low tap1 tap2 tap3 0 vdd vdd 0  ref_ladder
xcmp1  det rep tap1 low ibias1 pd out1 vdd 0  comparator
xcmp2  det rep tap2 low ibias2 pd out2 vdd 0  comparator
xcmp3  det rep tap3 low ibias3 pd out3 vdd 0  comparator
xnext1 next1 out1 vdd 0  sg13g2_buf_1
xnext2 next2 out2 vdd 0  sg13g2_buf_1
xnext3 next3 out3 vdd 0  sg13g2_buf_1

.control
set num_threads=1
save vdd det rep tap1 tap2 tap3 low out1 out2 out3
tran 5n 81u 0 20n
let half = 0.5 * v(vdd)[0]
let span1 = v(tap1) - v(low)
let span2 = v(tap2) - v(low)
let span3 = v(tap3) - v(low)
let input = v(det) - v(rep)
meas tran tap1_mv find span1 at=1u
meas tran tap2_mv find span2 at=1u
meas tran tap3_mv find span3 at=1u
meas tran up1 find input when v(out1)=$&half rise=1
meas tran up2 find input when v(out2)=$&half rise=1
meas tran up3 find input when v(out3)=$&half rise=1
meas tran down1 find input when v(out1)=$&half fall=1
meas tran down2 find input when v(out2)=$&half fall=1
meas tran down3 find input when v(out3)=$&half fall=1
print up1 up2 up3 down1 down2 down3 tap1_mv tap2_mv tap3_mv
.endc
.end
