Sniffhold agc bench
* ---------------------------------------------------------------------------
* agc.sp  gain-mode sequence of the whole macro at 5.2 GHz
* ---------------------------------------------------------------------------
.include ../spice/sniffhold_analog.spice
.include ../spice/sniffhold_cosim.spice
.include ../spice/gain_controller_cosim.spice

* ---------------------------------------------------------------------------
* Schedule
* ---------------------------------------------------------------------------
* sniffhold.agc reads these t_ and p_ values for its checkpoints.
.param t_clock   = 25n
.param t_reset   = 110n
.param t_ramp0   = 0.45u
.param t_ramp1   = 0.47u
.param t_ramp2   = 0.92u
.param t_ramp3   = 0.95u
.param p_ramp0   = -45
.param p_ramp1   = -34
.param p_ramp2   = -14
.param p_ramp3   = -8
.param t_strong1 = 0.97u
.param t_pd0     = 1.2u
.param t_pd1     = 1.5u
.param t_gap1    = 1.85u
.param p_return  = -12
.param t_quiet   = 1.9u
.param t_stop    = 7.7u
.param t_edge    = 2n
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
vclk   clks   0  pulse(0 {vdd} 5n 100p 100p {t_clock/2-100p} {t_clock})
rclk   clks   clk    100
vrst   rsts   0  pwl(0 0 {t_reset} 0 {t_reset+200p} {vdd})
rrst   rsts   rst_n  100
vpd    pds    0  pwl(0 0 {t_pd0} 0 {t_pd0+200p} {vdd} {t_pd1} {vdd} {t_pd1+200p} 0)
rpd    pds    pd     100

* ---------------------------------------------------------------------------
* RF source and load
* ---------------------------------------------------------------------------
* The ramp is linear in dBm and slowest (44 dB/us) from -34 to -14 dBm, where
* the trips of the three corners lie, so that each mode holds for three
* clock cycles or more where two trips lie 3.5 dB apart. The RF time points
* cost nearly the whole run, so the steps below -34 dBm and above -14 dBm
* are short, the -8 dBm end is held for 20 ns and the -12 dBm return for two
* clock cycles.
* 0.6325 V is the EMF whose available power into 50 ohm is 0 dBm.
vlevel level  0  pwl(0 {p_ramp0} {t_ramp0} {p_ramp0} {t_ramp1} {p_ramp1} {t_ramp2} {p_ramp2}
+                    {t_ramp3} {p_ramp3} {t_gap1} {p_ramp3} {t_gap1+t_edge} {p_return})
vgate  gate   0  pwl(0 0 {t_ramp0} 0 {t_ramp0+t_edge} 1 {t_strong1} 1 {t_strong1+t_edge} 0
+                    {t_gap1} 0 {t_gap1+t_edge} 1 {t_quiet} 1 {t_quiet+t_edge} 0)
brf    emf    0  v = v(gate) * 0.6325 * pow(10, v(level) / 20) * sin(6.283185307 * {f_rf} * time)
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

* Only the mode pins are kept, since the whole-macro vectors of this run
* take several GB.
.save v(mode0) v(mode1)

.control
set num_threads=1
* ngspice drops trtol from 7 to 1 in a deck with an XSPICE device, which
* more than doubles the RF time points (28 against 12 a cycle), so this run takes the default of the other benches
set xtrtol=7
* batch mode would run a dot analysis a second time, so the transient is here
* and its stop time must equal t_stop
tran 10p 7.7u 0 1n
rusage all
set wr_singlescale
set wr_vecnames
wrdata agc.dat v(mode0) v(mode1)
.endc
.end
