Detector node a under strong RF
* ---------------------------------------------------------------------------
* detector_strong.sp  node a voltages on an amplitude staircase at c1
* ---------------------------------------------------------------------------
* Run in a folder that holds hdr.spi (the corner lines of a signoff run.sp)
* and the kit's .spiceinit with the project root on its sourcepath.
.include hdr.spi
.include spice/peak_detector.spice
.include spice/comparator.spice

.param f_rf   = 5.2g
.param t_on   = 0.3u
.param t_step = 40n

* ---------------------------------------------------------------------------
* Supplies, bias and power-down
* ---------------------------------------------------------------------------
vvdd   vdd    0      {vdd}
vvcc   vcc    0      {vcc}
iidet  ibias  0      10u
icmp1  icmp1  0      10u
icmp2  icmp2  0      10u
icmp3  icmp3  0      10u
vpd    pds    0      pwl(0 {vdd} 100n {vdd} 100.2n 0)
rpd    pds    pd     100

* ---------------------------------------------------------------------------
* RF at c1
* ---------------------------------------------------------------------------
* Abrupt steps of 0.3, 0.45, 0.6, 0.75, 0.9 and 1.1 V amplitude, 40 ns
* each, through the coil's loss resistance. The source is stiffer than
* stage 1, so the limiter's current does not lower c1 as it does in the
* macro.
vamp   amp    0      pwl(0 0 {t_on} 0 {t_on+0.2n} 0.3
+                    {t_on+1*t_step} 0.3  {t_on+1*t_step+0.2n} 0.45
+                    {t_on+2*t_step} 0.45 {t_on+2*t_step+0.2n} 0.6
+                    {t_on+3*t_step} 0.6  {t_on+3*t_step+0.2n} 0.75
+                    {t_on+4*t_step} 0.75 {t_on+4*t_step+0.2n} 0.9
+                    {t_on+5*t_step} 0.9  {t_on+5*t_step+0.2n} 1.1)
brf    emf    0      v = {vcc} + v(amp) * sin(6.283185307 * {f_rf} * time)
rsrc   emf    c1     4.4

* ---------------------------------------------------------------------------
* Detector and its comparator loads
* ---------------------------------------------------------------------------
xdut   c1 ibias pd det rep vdd 0 peak_detector
xwdet  det    0      cparasitic c=15f
xwrep  rep    0      cparasitic c=15f
vtap   tap    0      0.08
vref   ref    0      0
xc1    det rep tap ref icmp1 pd f1 vdd 0 comparator
xc2    det rep tap ref icmp2 pd f2 vdd 0 comparator
xc3    det rep tap ref icmp3 pd f3 vdd 0 comparator

.control
set num_threads=1
save v(vdd) v(det) v(rep) v(ibias) v(xdut.a) v(xdut.bias) v(xdut.nbias) v(xdut.x)
tran 5p 0.54u 0 50p

* largest voltage between node a and any other terminal of its devices
* (XNOFF3, XNA, XMD, XMF and XML); every other node stays within the rails
let va    = v(xdut.a)
let span1 = abs(va)
let span2 = abs(va - v(xdut.nbias))
let span3 = abs(v(xdut.bias) - va)
let span4 = abs(v(xdut.x) - va)
let span5 = abs(va - v(det))
let span6 = abs(v(vdd) - va)
let span7 = abs(v(ibias) - va)
let m12   = (span1 + span2 + abs(span1 - span2)) / 2
let m34   = (span3 + span4 + abs(span3 - span4)) / 2
let m56   = (span5 + span6 + abs(span5 - span6)) / 2
let m567  = (m56 + span7 + abs(m56 - span7)) / 2
let m1234 = (m12 + m34 + abs(m12 - m34)) / 2
let span  = (m1234 + m567 + abs(m1234 - m567)) / 2
let dr    = v(det) - v(rep)

meas tran a_top_030 max va   from=0.30u to=0.34u
meas tran a_low_030 min va   from=0.30u to=0.34u
meas tran lv_a_030  max span from=0.30u to=0.34u
meas tran dr_030    find dr  at=0.34u
meas tran a_top_045 max va   from=0.34u to=0.38u
meas tran a_low_045 min va   from=0.34u to=0.38u
meas tran lv_a_045  max span from=0.34u to=0.38u
meas tran dr_045    find dr  at=0.38u
meas tran a_top_060 max va   from=0.38u to=0.42u
meas tran a_low_060 min va   from=0.38u to=0.42u
meas tran lv_a_060  max span from=0.38u to=0.42u
meas tran dr_060    find dr  at=0.42u
meas tran a_top_075 max va   from=0.42u to=0.46u
meas tran a_low_075 min va   from=0.42u to=0.46u
meas tran lv_a_075  max span from=0.42u to=0.46u
meas tran dr_075    find dr  at=0.46u
meas tran a_top_090 max va   from=0.46u to=0.50u
meas tran a_low_090 min va   from=0.46u to=0.50u
meas tran lv_a_090  max span from=0.46u to=0.50u
meas tran dr_090    find dr  at=0.50u
meas tran a_top_110 max va   from=0.50u to=0.54u
meas tran a_low_110 min va   from=0.50u to=0.54u
meas tran lv_a_110  max span from=0.50u to=0.54u
meas tran dr_110    find dr  at=0.54u
rusage all
.endc
.end
