Sniffhold wakeup bench
* ---------------------------------------------------------------------------
* wakeup.sp  stage currents after PD release from each stored mode
* ---------------------------------------------------------------------------
.include ../spice/sniffhold_analog.spice
.include ../spice/sniffhold_cosim.spice
.include ../spice/gain_controller_cosim.spice

* ---------------------------------------------------------------------------
* Schedule
* ---------------------------------------------------------------------------
* Mode 4 after reset, a burst for mode 1, then the climb gives modes 2 and 3.
* sniffhold.wakeup reads the t_down_m and t_up_m pairs and the clock. Each
* climb ends about 1.83 us after its wake, so the next PD comes 2.1 us after
* it. The run holds an RF burst, so the controller runs in Icarus.
* The burst is one clock cycle long, because its RF time points cost most
* of the run. det rises past T3 within it at every corner, and mode 1 is
* taken after the burst, while det falls back. The burst is -15 dBm because
* at -14 dBm the stage-1 cascode's Vce reached 1.63 V at slow_cold, over the
* npn13G2 rating of 1.6 V. At fast_hot -16 dBm did not reach mode 1.
.param t_clock   = 25n
.param t_edge    = 5n
.param t_reset   = 110n
.param t_down_m4 = 0.5u
.param t_up_m4   = 0.9u
.param t_burst0  = 1.6u
.param t_burst1  = 1.625u
.param t_down_m1 = 2.05u
.param t_up_m1   = 2.45u
.param t_down_m2 = 4.55u
.param t_up_m2   = 4.95u
.param t_down_m3 = 7.05u
.param t_up_m3   = 7.45u
.param t_stop    = 8.05u
.param p_burst   = -15
.param f_rf      = 5.2g

* ---------------------------------------------------------------------------
* Supplies and references
* ---------------------------------------------------------------------------
vvcc   vcc    0      {vcc}
vvdd   vdd    0      {vdd}
iibias 0      ibias  50u
ribias ibias  0      10meg
vvref  vrefs  0      0.6
rvref  vrefs  vref   100

* ---------------------------------------------------------------------------
* Clock, reset and power-down
* ---------------------------------------------------------------------------
vclk   clks   0  pulse(0 {vdd} {t_edge} 100p 100p {t_clock/2-100p} {t_clock})
rclk   clks   clk    100
vrst   rsts   0  pwl(0 0 {t_reset} 0 {t_reset+200p} {vdd})
rrst   rsts   rst_n  100
vpd    pds    0  pwl(0 0 {t_down_m4} 0 {t_down_m4+200p} {vdd} {t_up_m4} {vdd} {t_up_m4+200p} 0
+                    {t_down_m1} 0 {t_down_m1+200p} {vdd} {t_up_m1} {vdd} {t_up_m1+200p} 0
+                    {t_down_m2} 0 {t_down_m2+200p} {vdd} {t_up_m2} {vdd} {t_up_m2+200p} 0
+                    {t_down_m3} 0 {t_down_m3+200p} {vdd} {t_up_m3} {vdd} {t_up_m3+200p} 0)
rpd    pds    pd     100

* ---------------------------------------------------------------------------
* RF burst and load
* ---------------------------------------------------------------------------
vgate  gate   0  pwl(0 0 {t_burst0} 0 {t_burst0+2n} 1 {t_burst1} 1 {t_burst1+2n} 0)
brf    emf    0  v = v(gate) * 0.6325 * pow(10, {p_burst}/20) * sin(6.283185307 * {f_rf} * time)
rsrc   emf    rfin   50
rload  rfout  0      50

* ---------------------------------------------------------------------------
* Macro and its next stage
* ---------------------------------------------------------------------------
xdut   rfin rfout vcc vdd 0 ibias vref clk rst_n pd mode0 mode1  sniffhold_cosim
xnext0 next0 mode0 vdd 0  sg13g2_buf_1
xnext1 next1 mode1 vdd 0  sg13g2_buf_1

* The kit-cell boundary adds a timepoint burst at every clock edge, so this
* long run takes ngspice's default reltol of 1e-3 in place of 1e-4.
.option reltol=1e-3

.control
set num_threads=1
* ngspice drops trtol from 7 to 1 in a deck with an XSPICE device, which
* more than doubles the RF time points (28 against 12 a cycle). On the
* redrawn core 5 stopped the fast_hot run 18 ns into the burst in an off
* stage-2 unit, and 3 ran through in 368 s, so this run takes 3.
set xtrtol=3
save v(mode0) v(mode1) v(xdut.xana.vdet) v(xdut.xana.vrep) l.xdut.xana.xlc1.lcoil#branch l.xdut.xana.xlc2.lcoil#branch
* batch mode would run a dot analysis a second time, so the transient is here
* and its stop time must equal t_stop
tran 10p 8.05u 0 1n
rusage all
set wr_singlescale
set wr_vecnames
wrdata wakeup.dat v(mode0) v(mode1) v(xdut.xana.vdet) v(xdut.xana.vrep) i(l.xdut.xana.xlc1.lcoil) i(l.xdut.xana.xlc2.lcoil)
.endc
.end
