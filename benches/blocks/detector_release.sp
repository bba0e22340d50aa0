Detector release from power-down without RF
* ---------------------------------------------------------------------------
* detector_release.sp  det - rep after PD release, no RF
* ---------------------------------------------------------------------------
* Run in a folder that holds hdr.spi (the corner lines of a signoff run.sp)
* and the kit's .spiceinit with the project root on its sourcepath. For the
* offset, hdr.spi takes the corner's _mismatch sections and .option seed=N,
* and dr_end is the sample's det - rep.
.include hdr.spi
.include spice/peak_detector.spice
.include spice/comparator.spice

.param t_up = 1u

* ---------------------------------------------------------------------------
* Supplies, bias and power-down
* ---------------------------------------------------------------------------
* The bias mirror's sinks are off in PD, so the bench sinks follow PD. The
* detector has a supply of its own for the PD current.
vvdd   vdd    0      {vdd}
vvddd  vddd   0      {vdd}
vvcc   vcc    0      {vcc}
iidet  ibias  0      pwl(0 0 {t_up} 0 {t_up+1n} 10u)
icmp1  icmp1  0      pwl(0 0 {t_up} 0 {t_up+1n} 10u)
icmp2  icmp2  0      pwl(0 0 {t_up} 0 {t_up+1n} 10u)
icmp3  icmp3  0      pwl(0 0 {t_up} 0 {t_up+1n} 10u)
vpd    pds    0      pwl(0 {vdd} {t_up} {vdd} {t_up+200p} 0)
rpd    pds    pd     100

* ---------------------------------------------------------------------------
* Detector, c1 and the comparator loads
* ---------------------------------------------------------------------------
* c1 sits at VCC through the Lc1 loss resistance, as with the LNA off.
rc1    vcc    c1     4.4
xdut   c1 ibias pd det rep vddd 0 peak_detector
xwdet  det    0      cparasitic c=15f
xwrep  rep    0      cparasitic c=15f
vtap   tap    0      0.08
vref   ref    0      0
xc1    det rep tap ref icmp1 pd f1 vdd 0 comparator
xc2    det rep tap ref icmp2 pd f2 vdd 0 comparator
xc3    det rep tap ref icmp3 pd f3 vdd 0 comparator

.control
set num_threads=1
tran 100p 2.5u 0 1n
let dr = v(det) - v(rep)
meas tran ipd avg i(vvddd) from=0.9u to=1u
meas tran ion avg i(vvddd) from=2.4u to=2.5u
meas tran dr_100 find dr at=1.1u
meas tran dr_200 find dr at=1.2u
meas tran dr_max max dr from=1.2u to=2.5u
meas tran dr_min min dr from=1.2u to=2.5u
meas tran det_200 find v(det) at=1.2u
meas tran rep_200 find v(rep) at=1.2u
meas tran det_end find v(det) at=2.5u
meas tran dr_end find dr at=2.5u
meas tran det_peak max v(det) from=1u to=2.5u
wrdata release.dat v(det) v(rep) v(f1)
rusage all
.endc
.end
