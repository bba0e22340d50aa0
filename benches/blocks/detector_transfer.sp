Detector transfer, attack, release and c1 load
* ---------------------------------------------------------------------------
* detector_transfer.sp  detector step response and c1 load
* ---------------------------------------------------------------------------
* Run in a folder that holds hdr.spi (the corner lines of a signoff run.sp)
* and the kit's .spiceinit with the project root on its sourcepath.
.include hdr.spi
.include spice/peak_detector.spice
.include spice/comparator.spice

.param amp  = 0.17
.param f_rf = 5.2g
.param t_on  = 0.6u
.param t_off = 0.85u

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
* A burst of amplitude amp from t_on to t_off, with 2 ns edges, through the
* coil's loss resistance. The bench reads the c1 load from the AC run.
vgate  gate   0      pwl(0 0 {t_on} 0 {t_on+2n} 1 {t_off} 1 {t_off+2n} 0)
brf    emf    0      v = {vcc} + v(gate) * {amp} * sin(6.283185307 * {f_rf} * time)
vac    emf2   emf    dc 0 ac 1
rsrc   emf2   c1     4.4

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
ac lin 1 5.2g 5.2g
let cload = -imag(i(vac)) / (2 * pi * 5.2g)
print cload
tran 5p 1.25u 0 50p
let dr = v(det) - v(rep)
meas tran det0 find v(det) at=0.59u
meas tran dr0  find dr at=0.59u
meas tran dr1  find dr at=0.84u
let d90 = dr0 + 0.9 * (dr1 - dr0)
meas tran t90 when dr=d90 rise=1 from=0.6u
let attack = t90 - 0.6u
print attack
let d10 = dr0 + 0.1 * (dr1 - dr0)
meas tran t10 when dr=d10 fall=1 from=0.85u
let release = t10 - 0.85u
print release
wrdata transfer_high.dat v(det) v(rep)
alterparam amp=0.095
reset
tran 5p 1.25u 0 50p
let dr = v(det) - v(rep)
meas tran dr0_low find dr at=0.59u
meas tran dr1_low find dr at=0.84u
rusage all
.endc
.end
