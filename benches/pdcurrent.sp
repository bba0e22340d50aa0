Sniffhold power-down current bench
* ---------------------------------------------------------------------------
* pdcurrent.sp  supply current with PD high and the clock running
* ---------------------------------------------------------------------------
.include ../spice/sniffhold_analog.spice
.include ../spice/sniffhold.spice
.include ../build/rtl/gain_controller.spice

.param t_clock = 25n
.param t_reset = 110n
.param t_down  = 0.2u
.param t_from  = 0.5u
.param t_to    = 0.65u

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
vpd    pds    0  pwl(0 0 {t_down} 0 {t_down+200p} {vdd})
rpd    pds    pd     100

* quiet 50 ohm source and load
rsrc   rfin   0      50
rload  rfout  0      50

xdut   rfin rfout vcc vdd 0 ibias vref clk rst_n pd mode0 mode1  sniffhold
xnext0 next0 mode0 vdd 0  sg13g2_buf_1
xnext1 next1 mode1 vdd 0  sg13g2_buf_1

.tran 10p {t_to} 0 1n

.meas tran ivcc     avg i(vvcc) from={t_from} to={t_to}
.meas tran ivdd     avg i(vvdd) from={t_from} to={t_to}
.meas tran vcc_ua   param='-ivcc*1e6'
.meas tran vdd_ua   param='-ivdd*1e6'
.meas tran ipd_ua   param='-(ivcc + ivdd)*1e6'

.control
set num_threads=1
.endc
.end
