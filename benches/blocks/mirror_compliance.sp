Sniffhold bias mirror compliance block run
* ---------------------------------------------------------------------------
* mirror_compliance.sp  low-voltage sink currents against pin voltage
* ---------------------------------------------------------------------------
* Run in build/blocks/mirror_compliance/CORNER/ beside a header.spice that
* holds the corner's .lib lines, .option line, .temp and .param vdd, and the
* kit's .spiceinit.
.include header.spice
.include ../../../../spice/bias_mirror.spice

* supplies, every leg on
vvdd   vdd    0      {vdd}
iibias 0      ibias  50u
vpd    pd     0      0
vleg   legs   0      {vdd}

* RF-side sinks held near VCC
vrf    rfpin  0      1.0
vs1    rfpin  ibs1   0
vs2    rfpin  ibs2   0
vl1    rfpin  ibl1   0
vl2    rfpin  ibl2   0
vl4    rfpin  ibl4   0

* low-voltage sinks swept together, each through its own ammeter
vpin   pin    0      0.6
vdet   pin    idet   0
vcmp1  pin    icmp1  0
vcmp2  pin    icmp2  0
vcmp3  pin    icmp3  0

xbias  ibias pd legs legs legs ibs1 ibs2 ibl1 ibl2 ibl4 idet icmp1 icmp2 icmp3 vdd 0  bias_mirror

.control
set num_threads=1
dc vpin 0 0.6 1m
* compliance is the least pin voltage that keeps a sink within 1% of its
* current at 0.6 V
let idet_ua  = i(vdet)  * 1e6
let icmp1_ua = i(vcmp1) * 1e6
let icmp2_ua = i(vcmp2) * 1e6
let icmp3_ua = i(vcmp3) * 1e6
let fdet  = i(vdet)  / i(vdet)[600]
let fcmp1 = i(vcmp1) / i(vcmp1)[600]
let fcmp2 = i(vcmp2) / i(vcmp2)[600]
let fcmp3 = i(vcmp3) / i(vcmp3)[600]
meas dc det_ua  find idet_ua  at=0.6
meas dc cmp1_ua find icmp1_ua at=0.6
meas dc det_v   when fdet=0.99  rise=1
meas dc cmp1_v  when fcmp1=0.99 rise=1
meas dc cmp2_v  when fcmp2=0.99 rise=1
meas dc cmp3_v  when fcmp3=0.99 rise=1
print det_ua cmp1_ua det_v cmp1_v cmp2_v cmp3_v
.endc
.end
