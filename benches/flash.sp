Sniffhold flash order bench
* ---------------------------------------------------------------------------
* flash.sp  trip order of the three comparators on a short RF ramp
* ---------------------------------------------------------------------------
.include ../spice/sniffhold_analog.spice

* ---------------------------------------------------------------------------
* Ramp
* ---------------------------------------------------------------------------
* No signal first, then a ramp linear in dBm at 75 dB/us from -34 dBm,
* below T1 at every corner, towards -11 dBm. The detector and comparators
* lag a ramp this fast by about 2 dB, so the printed levels are not
* thresholds; only the order is judged. At 150 dB/us the third trip came
* after the fast_hot stage-1 stop near -14.5 dBm (design notes 6.1). The run
* stops once the third comparator is set, since nothing after it is
* measured.
.param t_on    = 10n
.param t_start = 20n
.param t_stop  = 326.67n
.param t_end   = 340n
.param p_start = -34
.param p_stop  = -11
.param f_rf    = 5.2g
.param emf0    = 0.632456
.param rate    = {(p_stop - p_start) / (t_stop - t_start)}

* supplies and references
vvcc   vcc    0      {vcc}
vvdd   vdd    0      {vdd}
vhalf  half   0      {vdd/2}
iibias 0      ibias  50u
ribias ibias  0      10meg
vvref  vrefs  0      0.6
rvref  vrefs  vref   100
rpd    pd     0      100

* mode 4 through kit buffers
xleg0  leg_en0 0    vdd 0  sg13g2_buf_1
xleg1  leg_en1 0    vdd 0  sg13g2_buf_1
xleg2  leg_en2 vdd  vdd 0  sg13g2_buf_1

* RF through the 50 ohm source
brf    emf    0  v = {emf0} * (time > {t_on}) * pow(10, min({p_stop}, {p_start} + {rate} * max(0, time-{t_start})) / 20)
+                    * sin(6.283185307 * {f_rf} * time)
rsrc   emf    rfin   50
rload  rfout  0      50

xdut   rfin rfout vcc vdd 0 ibias vref pd leg_en0 leg_en1 leg_en2 flash0 flash1 flash2  sniffhold_analog
xnext0 next0 flash0 vdd 0  sg13g2_buf_1
xnext1 next1 flash1 vdd 0  sg13g2_buf_1
xnext2 next2 flash2 vdd 0  sg13g2_buf_1

.save v(flash0) v(flash1) v(flash2) v(half)

* The RF ramp is costly, so the transient takes ngspice's default reltol,
* as the thresholds bench does.
.option reltol=1e-3

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------
* An order error is a comparator set no later than the one below it. The
* stop level lies above the output's half swing at the lowest VDD.
.control
set num_threads=1
stop when v(flash2) > 1.0
tran 10p 340n 0 1n
rusage all
meas tran trip1_s when v(flash0)=v(half) rise=1
meas tran trip2_s when v(flash1)=v(half) rise=1
meas tran trip3_s when v(flash2)=v(half) rise=1
let order_errors = (trip2_s le trip1_s) + (trip3_s le trip2_s)
let ramp1_dbm = -34 + 75e6 * (trip1_s - 20e-9)
let ramp2_dbm = -34 + 75e6 * (trip2_s - 20e-9)
let ramp3_dbm = -34 + 75e6 * (trip3_s - 20e-9)
print order_errors ramp1_dbm ramp2_dbm ramp3_dbm
.endc
.end
