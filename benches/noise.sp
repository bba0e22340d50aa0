Sniffhold noise figure at maximum gain
* ---------------------------------------------------------------------------
* noise.sp  noise figure of each mode from 5.1 to 5.3 GHz
* ---------------------------------------------------------------------------
.include ../spice/sniffhold_analog.spice

.param pd_level=0 en0_level=0 en1_level=0 en2_level=1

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
* 50 ohm source and load
* ---------------------------------------------------------------------------
* Both resistors are noiseless, so the input-referred noise holds the
* amplifier alone and the figure is referred to a 290 K source.
vin    rfin_s  0      dc 0 ac 1
rsrc   rfin_s  rfin   50 noisy=0
rload  rfout   0      50 noisy=0

xdut rfin rfout vcc vdd vss ibias vref pd leg_en0 leg_en1 leg_en2 flash0 flash1 flash2 sniffhold_analog

* ---------------------------------------------------------------------------
* Noise figure
* ---------------------------------------------------------------------------
.option sparse
.control
set num_threads=1
noise v(rfout) vin lin 21 5.1e9 5.3e9
setplot noise1
let nf_db = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
let nf_m4_db = vecmax(nf_db)
print nf_m4_db

* wide sweep for the datasheet's NF plot
noise v(rfout) vin lin 51 4e9 6.5e9
setplot noise3
let nf_wide_db = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
set wr_singlescale
set wr_vecnames
wrdata noise_m4.dat nf_wide_db

* the lower modes, for the datasheet
alterparam en2_level=0
alterparam en1_level=1
reset
noise v(rfout) vin lin 21 5.1e9 5.3e9
setplot noise5
let nf_m3_db = vecmax(10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50)))
print nf_m3_db

alterparam en1_level=0
alterparam en0_level=1
reset
noise v(rfout) vin lin 21 5.1e9 5.3e9
setplot noise7
let nf_m2_db = vecmax(10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50)))
print nf_m2_db

alterparam en0_level=0
reset
noise v(rfout) vin lin 21 5.1e9 5.3e9
setplot noise9
let nf_m1_db = vecmax(10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50)))
print nf_m1_db
.endc
.end
