* ---------------------------------------------------------------------------
* peak_detector.spice  RF peak detector with no-signal replica
* ---------------------------------------------------------------------------
.subckt peak_detector c1 ibias pd det rep vdd vss

* The diode clamps the bottom of the AC-coupled node a, so its top rises by
* up to twice the RF amplitude, and the follower carries that top onto the
* hold cap. The replica repeats the clamp, follower, charger and discharge
* four times over at four times the current, without RF, so det - rep
* carries the signal and the drifting Vgs terms cancel.

* ---------------------------------------------------------------------------
* Power-down
* ---------------------------------------------------------------------------
XPDI    pdb    pd     vdd    vdd    sg13_lv_pmos w=0.5u l=0.13u ng=1
XNDI    pdb    pd     vss    vss    sg13_lv_nmos w=0.5u l=0.13u ng=1
XPOFF   ibias  pdb    vdd    vdd    sg13_lv_pmos w=0.5u l=0.13u ng=1
XNOFF1  nbias  pd     vss    vss    sg13_lv_nmos w=0.5u l=0.13u ng=1
XNOFF2  bias   pd     vss    vss    sg13_lv_nmos w=1u   l=0.13u ng=1
XNOFF3  a      pd     vss    vss    sg13_lv_nmos w=0.3u l=0.13u ng=1
XNOFF4  ar     pd     vss    vss    sg13_lv_nmos w=0.3u l=0.13u ng=1
XNOFF5  det    pd     vss    vss    sg13_lv_nmos w=0.5u l=0.13u ng=1
XNOFF6  rep    pd     vss    vss    sg13_lv_nmos w=0.5u l=0.13u ng=1

* ---------------------------------------------------------------------------
* Bias distribution
* ---------------------------------------------------------------------------
* 2 uA PMOS units: five take the 10 uA port current, five feed the clamp
* stack and one feeds the 1 uA NMOS sink bus
XPB1    ibias  ibias  vdd    vdd    sg13_lv_pmos w=2u   l=4u    ng=1
XPB2    ibias  ibias  vdd    vdd    sg13_lv_pmos w=2u   l=4u    ng=1
XPB3    ibias  ibias  vdd    vdd    sg13_lv_pmos w=2u   l=4u    ng=1
XPB4    ibias  ibias  vdd    vdd    sg13_lv_pmos w=2u   l=4u    ng=1
XPB5    ibias  ibias  vdd    vdd    sg13_lv_pmos w=2u   l=4u    ng=1
XPS1    bias   ibias  vdd    vdd    sg13_lv_pmos w=2u   l=4u    ng=1
XPS2    bias   ibias  vdd    vdd    sg13_lv_pmos w=2u   l=4u    ng=1
XPS3    bias   ibias  vdd    vdd    sg13_lv_pmos w=2u   l=4u    ng=1
XPS4    bias   ibias  vdd    vdd    sg13_lv_pmos w=2u   l=4u    ng=1
XPS5    bias   ibias  vdd    vdd    sg13_lv_pmos w=2u   l=4u    ng=1
XPN     nbias  ibias  vdd    vdd    sg13_lv_pmos w=2u   l=4u    ng=1
XNB1    nbias  nbias  vss    vss    sg13_lv_nmos w=4u   l=8u    ng=1
XNB2    nbias  nbias  vss    vss    sg13_lv_nmos w=4u   l=8u    ng=1

* ---------------------------------------------------------------------------
* Clamp bias
* ---------------------------------------------------------------------------
* Five clamp units over one half-width follower unit at 20 times the
* follower density
* puts det near 0.1 V with no signal, just above the discharge sink's
* saturation and low enough for the comparator tails at 1.08 V.
XMS1    bias   bias   s1     vss    sg13_lv_nmos w=8u   l=1u    ng=1
XMS2    bias   bias   s1     vss    sg13_lv_nmos w=8u   l=1u    ng=1
XMS3    bias   bias   s1     vss    sg13_lv_nmos w=8u   l=1u    ng=1
XMS4    bias   bias   s1     vss    sg13_lv_nmos w=8u   l=1u    ng=1
XMS5    bias   bias   s1     vss    sg13_lv_nmos w=8u   l=1u    ng=1
XMS6    s1     s1     vss    vss    sg13_lv_nmos w=4u   l=1u    ng=1
XCB     bias   vss    cap_cmim w=10u l=10u

* ---------------------------------------------------------------------------
* Detector
* ---------------------------------------------------------------------------
* 216 fF against about 35 fF on node a loads c1 with 30 fF.
XCC     c1     a      cap_cmim w=12u l=12u
XMD     bias   bias   a      vss    sg13_lv_nmos w=8u   l=1u    ng=1 rfmode=1
XNA     a      nbias  vss    vss    sg13_lv_nmos w=4u   l=8u    ng=1
XMF     x      a      det    vss    sg13_lv_nmos w=8u   l=1u    ng=1 rfmode=1
* PMOS charger, three times the follower current onto the hold node
XPX     x      x      vdd    vdd    sg13_lv_pmos w=8u   l=4u    ng=1
XPC1    det    x      vdd    vdd    sg13_lv_pmos w=8u   l=4u    ng=1
XPC2    det    x      vdd    vdd    sg13_lv_pmos w=8u   l=4u    ng=1
XPC3    det    x      vdd    vdd    sg13_lv_pmos w=8u   l=4u    ng=1
* 2 uA discharge into about 0.45 pF with the comparator gates, 4.4 mV/ns
XND1    det    nbias  vss    vss    sg13_lv_nmos w=4u   l=8u    ng=1
XND2    det    nbias  vss    vss    sg13_lv_nmos w=4u   l=8u    ng=1
XCH     det    vss    cap_cmim w=10u l=10u
XCWA    a      vss    cparasitic c=2f
XCWD    det    vss    cparasitic c=5f

* ---------------------------------------------------------------------------
* Replica
* ---------------------------------------------------------------------------
XMDR1   bias   bias   ar     vss    sg13_lv_nmos w=8u   l=1u    ng=1 rfmode=1
XMDR2   bias   bias   ar     vss    sg13_lv_nmos w=8u   l=1u    ng=1 rfmode=1
XMDR3   bias   bias   ar     vss    sg13_lv_nmos w=8u   l=1u    ng=1 rfmode=1
XMDR4   bias   bias   ar     vss    sg13_lv_nmos w=8u   l=1u    ng=1 rfmode=1
XNAR1   ar     nbias  vss    vss    sg13_lv_nmos w=4u   l=8u    ng=1
XNAR2   ar     nbias  vss    vss    sg13_lv_nmos w=4u   l=8u    ng=1
XNAR3   ar     nbias  vss    vss    sg13_lv_nmos w=4u   l=8u    ng=1
XNAR4   ar     nbias  vss    vss    sg13_lv_nmos w=4u   l=8u    ng=1
XMFR1   xr     ar     rep    vss    sg13_lv_nmos w=8u   l=1u    ng=1 rfmode=1
XMFR2   xr     ar     rep    vss    sg13_lv_nmos w=8u   l=1u    ng=1 rfmode=1
XMFR3   xr     ar     rep    vss    sg13_lv_nmos w=8u   l=1u    ng=1 rfmode=1
XMFR4   xr     ar     rep    vss    sg13_lv_nmos w=8u   l=1u    ng=1 rfmode=1
XPXR1   xr     xr     vdd    vdd    sg13_lv_pmos w=8u   l=4u    ng=1
XPXR2   xr     xr     vdd    vdd    sg13_lv_pmos w=8u   l=4u    ng=1
XPXR3   xr     xr     vdd    vdd    sg13_lv_pmos w=8u   l=4u    ng=1
XPXR4   xr     xr     vdd    vdd    sg13_lv_pmos w=8u   l=4u    ng=1
XPCR1   rep    xr     vdd    vdd    sg13_lv_pmos w=8u   l=4u    ng=1
XPCR2   rep    xr     vdd    vdd    sg13_lv_pmos w=8u   l=4u    ng=1
XPCR3   rep    xr     vdd    vdd    sg13_lv_pmos w=8u   l=4u    ng=1
XPCR4   rep    xr     vdd    vdd    sg13_lv_pmos w=8u   l=4u    ng=1
XPCR5   rep    xr     vdd    vdd    sg13_lv_pmos w=8u   l=4u    ng=1
XPCR6   rep    xr     vdd    vdd    sg13_lv_pmos w=8u   l=4u    ng=1
XPCR7   rep    xr     vdd    vdd    sg13_lv_pmos w=8u   l=4u    ng=1
XPCR8   rep    xr     vdd    vdd    sg13_lv_pmos w=8u   l=4u    ng=1
XPCR9   rep    xr     vdd    vdd    sg13_lv_pmos w=8u   l=4u    ng=1
XPCR10  rep    xr     vdd    vdd    sg13_lv_pmos w=8u   l=4u    ng=1
XPCR11  rep    xr     vdd    vdd    sg13_lv_pmos w=8u   l=4u    ng=1
XPCR12  rep    xr     vdd    vdd    sg13_lv_pmos w=8u   l=4u    ng=1
XNDR1   rep    nbias  vss    vss    sg13_lv_nmos w=4u   l=8u    ng=1
XNDR2   rep    nbias  vss    vss    sg13_lv_nmos w=4u   l=8u    ng=1
XNDR3   rep    nbias  vss    vss    sg13_lv_nmos w=4u   l=8u    ng=1
XNDR4   rep    nbias  vss    vss    sg13_lv_nmos w=4u   l=8u    ng=1
XNDR5   rep    nbias  vss    vss    sg13_lv_nmos w=4u   l=8u    ng=1
XNDR6   rep    nbias  vss    vss    sg13_lv_nmos w=4u   l=8u    ng=1
XNDR7   rep    nbias  vss    vss    sg13_lv_nmos w=4u   l=8u    ng=1
XNDR8   rep    nbias  vss    vss    sg13_lv_nmos w=4u   l=8u    ng=1
XCHR    rep    vss    cap_cmim w=10u l=10u
XCWR    rep    vss    cparasitic c=5f
.ends peak_detector
