Sniffhold power bench
* ---------------------------------------------------------------------------
* power.sp  active power in mode 4 with the clock running
* ---------------------------------------------------------------------------
.include ../spice/sniffhold_analog.spice
.include ../spice/sniffhold.spice
.include ../build/rtl/gain_controller.spice

.param t_clock = 25n
.param t_reset = 110n
.param t_from  = 0.3u
.param t_to    = 0.45u

* supplies and references
vvcc   vcc    0      {vcc}
vvdd   vdd    0      {vdd}
iibias 0      ibias  50u
ribias ibias  0      10meg
vvref  vrefs  0      0.6
rvref  vrefs  vref   100

* clock, reset, power-down
vclk   clks   0  pulse(0 {vdd} 5n 100p 100p {t_clock/2-100p} {t_clock})
rclk   clks   clk    100
vrst   rsts   0  pwl(0 0 {t_reset} 0 {t_reset+200p} {vdd})
rrst   rsts   rst_n  100
rpd    pd     0      100

* quiet 50 ohm source and load
rsrc   rfin   0      50
rload  rfout  0      50

xdut   rfin rfout vcc vdd 0 ibias vref clk rst_n pd mode0 mode1  sniffhold
xnext0 next0 mode0 vdd 0  sg13g2_buf_1
xnext1 next1 mode1 vdd 0  sg13g2_buf_1

.tran 10p {t_to} 0 1n

.meas tran ivcc      avg i(vvcc)  from={t_from} to={t_to}
.meas tran ivdd      avg i(vvdd)  from={t_from} to={t_to}
.meas tran mode0_v   avg v(mode0) from={t_from} to={t_to}
.meas tran mode1_v   avg v(mode1) from={t_from} to={t_to}
.meas tran vcc_ma    param='-ivcc*1e3'
.meas tran vdd_ma    param='-ivdd*1e3'
.meas tran active_mw param='-(ivcc*vcc + ivdd*vdd)*1e3'

.control
set num_threads=1
.endc
.end
