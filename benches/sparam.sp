Sniffhold S-parameters in the four gain modes
* ---------------------------------------------------------------------------
* sparam.sp  two-port S-parameters of the macro per gain mode
* ---------------------------------------------------------------------------
.include ../spice/sniffhold_analog.spice

.param pd_level=0 en0_level=0 en1_level=0 en2_level=0

* ---------------------------------------------------------------------------
* Supplies and references
* ---------------------------------------------------------------------------
vcc    vcc     0      {vcc}
vdd    vdd     0      {vdd}
vss    vss     0      0
ibias  vdd     ibias  50u
vref   vref_s  0      0.6
rref   vref_s  vref   100

* ---------------------------------------------------------------------------
* Control inputs through kit buffers
* ---------------------------------------------------------------------------
vpd    pd_s    0      {pd_level*vdd}
ven0   en0_s   0      {en0_level*vdd}
ven1   en1_s   0      {en1_level*vdd}
ven2   en2_s   0      {en2_level*vdd}
xbpd   pd      pd_s   vdd vss sg13g2_buf_1
xben0  leg_en0 en0_s  vdd vss sg13g2_buf_1
xben1  leg_en1 en1_s  vdd vss sg13g2_buf_1
xben2  leg_en2 en2_s  vdd vss sg13g2_buf_1

* flash outputs see one kit input each
xlf0   flash_load0 flash0 vdd vss sg13g2_buf_1
xlf1   flash_load1 flash1 vdd vss sg13g2_buf_1
xlf2   flash_load2 flash2 vdd vss sg13g2_buf_1

* ---------------------------------------------------------------------------
* RF ports
* ---------------------------------------------------------------------------
vp1    rfin    0      dc 0 ac 1 portnum 1 z0 50
vp2    rfout   0      dc 0 ac 1 portnum 2 z0 50

xdut rfin rfout vcc vdd vss ibias vref pd leg_en0 leg_en1 leg_en2 flash0 flash1 flash2 sniffhold_analog

* ---------------------------------------------------------------------------
* Four modes, one Touchstone file each
* ---------------------------------------------------------------------------
* A 10 MHz step puts 21 points from 5.1 to 5.3 GHz, band edges included.
* wrs2p takes the reference resistance from a vector named Rbase, which .sp
* does not make, so it is set by hand before each write.
.control
set num_threads=1

alterparam en0_level=0
alterparam en1_level=0
alterparam en2_level=0
reset
sp lin 1451 0.5e9 15e9
let Rbase = 50
wrs2p sparam_m1.s2p
op
let icc_m1_ma = -i(vcc) * 1e3
let idd_m1_ma = -i(vdd) * 1e3
print icc_m1_ma idd_m1_ma

alterparam en0_level=1
reset
sp lin 1451 0.5e9 15e9
let Rbase = 50
wrs2p sparam_m2.s2p
op
let icc_m2_ma = -i(vcc) * 1e3
let idd_m2_ma = -i(vdd) * 1e3
print icc_m2_ma idd_m2_ma

alterparam en0_level=0
alterparam en1_level=1
reset
sp lin 1451 0.5e9 15e9
let Rbase = 50
wrs2p sparam_m3.s2p
op
let icc_m3_ma = -i(vcc) * 1e3
let idd_m3_ma = -i(vdd) * 1e3
print icc_m3_ma idd_m3_ma

alterparam en1_level=0
alterparam en2_level=1
reset
sp lin 1451 0.5e9 15e9
let Rbase = 50
wrs2p sparam_m4.s2p
op
let icc_m4_ma = -i(vcc) * 1e3
let idd_m4_ma = -i(vdd) * 1e3
print icc_m4_ma idd_m4_ma

* headroom in mode 4, the emitter drop of every unit that is on counted
let vce_q1  = v(xdut.xcore.q1c) - v(xdut.e1)
let vce_qc1 = v(xdut.c1) - v(xdut.xcore.q1c)
let vce_qc2 = v(xdut.c2) - v(xdut.xcore.q2c)
let units   = vector(5)
let units[0] = v(xdut.xcore.q2c) - v(xdut.xcore.emit2_0)
let units[1] = v(xdut.xcore.q2c) - v(xdut.xcore.emit2_4)
let units[2] = v(xdut.xcore.q2c) - v(xdut.xcore.emit2_5)
let units[3] = v(xdut.xcore.q2c) - v(xdut.xcore.emit2_6)
let units[4] = v(xdut.xcore.q2c) - v(xdut.xcore.emit2_7)
let vce_q2  = vecmin(units)
let vce_min = vecmin(vce_q1) 
if vce_q2 < vce_min
  let vce_min = vce_q2
end
if vce_qc1 < vce_min
  let vce_min = vce_qc1
end
if vce_qc2 < vce_min
  let vce_min = vce_qc2
end
print vce_q1 vce_q2 vce_qc1 vce_qc2 vce_min
.endc
.end
