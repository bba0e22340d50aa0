* ---------------------------------------------------------------------------
* peak_detector.spice  RF peak detector with no-signal replica
* ---------------------------------------------------------------------------
.subckt peak_detector c1 ibias pd det rep vdd vss

* The diode clamps the bottom of the AC-coupled node a, so its top rises by
* up to twice the RF amplitude, and the follower carries that top onto the
* hold cap. The replica is a device-for-device copy of the detector at the
* same current and capacitance, with its coupling cap to ground in place of
* c1. det and rep therefore start, settle and drift together, and det - rep
* carries only the signal. Keep det and rep loaded alike.

* Node a must stay within the sg13_lv rating when a strong burst arrives in
* mode 4, before the loop can act. XML clips the top of node a above the T3
* level and returns its current to the clamp bias, so XMD takes the same
* charge back on the troughs and bias keeps its average. XML is sg13_hv
* because its well sits at VDD while node a dips below ground on the first
* troughs of an abrupt burst, and an sg13_lv limiter saw 1.42 V there.

* ---------------------------------------------------------------------------
* Power-down
* ---------------------------------------------------------------------------
* Every node that differs between detector and replica is forced to the same
* rail in PD, so both come back from one state.
XPDI    pdb    pd     vdd    vdd    sg13_lv_pmos w=0.5u l=0.13u ng=1        ; minimum inverter, three PMOS switches
XNDI    pdb    pd     vss    vss    sg13_lv_nmos w=0.5u l=0.13u ng=1        ; minimum inverter, three PMOS switches
XPOFF   ibias  pdb    vdd    vdd    sg13_lv_pmos w=0.5u l=0.13u ng=1        ; shuts the PMOS mirrors, sub-uA leakage
XNOFF1  nbias  pd     vss    vss    sg13_lv_nmos w=0.5u l=0.13u ng=1        ; empties the sink bus
XNOFF2  bias   pd     vss    vss    sg13_lv_nmos w=1u   l=0.13u ng=1        ; empties the clamp bias, 10 uA peak
XNOFF3  a      pd     vss    vss    sg13_lv_nmos w=0.3u l=0.13u ng=1        ; small, it loads node a
XNOFF4  ar     pd     vss    vss    sg13_lv_nmos w=0.3u l=0.13u ng=1        ; same as XNOFF3
XNOFF5  det    pd     vss    vss    sg13_lv_nmos w=0.5u l=0.13u ng=1        ; det and rep alike
XNOFF6  rep    pd     vss    vss    sg13_lv_nmos w=0.5u l=0.13u ng=1        ; det and rep alike
XPOFF1  x      pdb    vdd    vdd    sg13_lv_pmos w=0.5u l=0.13u ng=1        ; charger off in PD
XPOFF2  xr     pdb    vdd    vdd    sg13_lv_pmos w=0.5u l=0.13u ng=1        ; same as XPOFF1

* ---------------------------------------------------------------------------
* Bias distribution
* ---------------------------------------------------------------------------
* 2 uA PMOS fingers of 2u/4u: five take the 10 uA port current, five feed
* the clamp stack and two feed the 4 uA sink bus. Each group of parallel
* fingers is one multi-finger instance, which the kit gives the mismatch
* spread of its separate units at a fraction of the run time.
XPB     ibias  ibias  vdd    vdd    sg13_lv_pmos w=10u  l=4u    ng=5        ; five 2 uA fingers, L=4u for matching
XPS     bias   ibias  vdd    vdd    sg13_lv_pmos w=10u  l=4u    ng=5        ; clamp stack feed, five fingers as XPB
XPN     nbias  ibias  vdd    vdd    sg13_lv_pmos w=4u   l=4u    ng=2        ; sink bus feed, two fingers as XPB
* sink bus diode, four 1 uA fingers like the sinks
XNB     nbias  nbias  vss    vss    sg13_lv_nmos w=16u  l=8u    ng=4        ; four 1 uA fingers, L=8u for matching

* ---------------------------------------------------------------------------
* Clamp bias
* ---------------------------------------------------------------------------
* Five 8u/1u fingers over one 7u/1u device put det near 80 mV with no
* signal at slow_cold, low enough for the comparator tails at 1.08 V. When cold the
* discharge sinks sit near the edge of saturation, for detector and replica
* alike. Shared by detector and replica, so its own mismatch cancels.
XMS     bias   bias   s1     vss    sg13_lv_nmos w=40u  l=1u    ng=5        ; five 2 uA fingers of the clamp stack
XMS6    s1     s1     vss    vss    sg13_lv_nmos w=7u   l=1u    ng=1        ; sets det's no-signal level near 80 mV at slow_cold
XCB     bias   vss    cap_cmim w=10u l=10u                                  ; holds bias against the clamp's RF current

* ---------------------------------------------------------------------------
* Detector
* ---------------------------------------------------------------------------
* 294 fF against about 75 fF on node a, limiter included, loads c1 with
* 66 fF at slow_cold and passes 0.8 of its swing. Clamp and follower are
* four 3u/1.5u fingers each, 18 um2 of gate apiece: det - rep then spreads
* by 1.44 mV sigma over 30 seeds at slow_cold against 2.09 mV with 8 um2,
* for 27 fF more on c1. The mode-1 exit lies at a small det - rep, where
* that offset is a large share of the trip.
XCC     c1     a      cap_cmim w=14u l=14u                                  ; 294 fF coupling, 0.8 of c1 onto node a
XMD     bias   bias   a      vss    sg13_lv_nmos w=12u  l=1.5u  ng=4        ; clamp, four 3u/1.5u fingers, 18 um2 in all
XNA     a      nbias  vss    vss    sg13_lv_nmos w=4u   l=8u    ng=1        ; 1 uA clamp sink, sink unit
XMF     x      a      det    vss    sg13_lv_nmos w=12u  l=1.5u  ng=4        ; follower, four fingers, 18 um2 as XMD
* PMOS charger, three times the follower current onto the hold node. The
* charger pole at x runs at the follower's sub-uA current, so its gates are
* kept small; 8u/4u fingers gave a 55 to 71 ns attack.
XPX     x      x      vdd    vdd    sg13_lv_pmos w=2u   l=2u    ng=1        ; charger diode, 16 um2 on x keeps the pole fast
XPC     det    x      vdd    vdd    sg13_lv_pmos w=6u   l=2u    ng=3        ; charger, three fingers, 3:1 onto the hold node
* 4 uA discharge into about 0.45 pF with the comparator gates, 8.9 mV/ns;
* the follower idles at 1.3 uA, so attack and release stay near 13 ns
XND     det    nbias  vss    vss    sg13_lv_nmos w=16u  l=8u    ng=4        ; discharge, four 1 uA fingers
XCH     det    vss    cap_cmim w=10u l=10u                                  ; hold cap, sets release with XND
XML     a      vss    bias   vdd    sg13_hv_pmos w=16u  l=0.45u ng=4       ; limiter, four 4u fingers hold a near 1.3 V at -14 dBm, slow_cold
XCWA    a      vss    cparasitic c=2f                                       ; wire load
XCWD    det    vss    cparasitic c=5f                                       ; wire load

* ---------------------------------------------------------------------------
* Replica
* ---------------------------------------------------------------------------
* Same devices, currents and capacitors as the detector, so det and rep
* follow one another through wake-up at every corner.
XCCR    ar     vss    cap_cmim w=14u l=14u                                  ; stands in for XCC, c1 is an AC ground
XMDR    bias   bias   ar     vss    sg13_lv_nmos w=12u  l=1.5u  ng=4        ; as XMD
XNAR    ar     nbias  vss    vss    sg13_lv_nmos w=4u   l=8u    ng=1        ; as XNA
XMFR    xr     ar     rep    vss    sg13_lv_nmos w=12u  l=1.5u  ng=4        ; as XMF
XPXR    xr     xr     vdd    vdd    sg13_lv_pmos w=2u   l=2u    ng=1        ; as XPX
XPCR    rep    xr     vdd    vdd    sg13_lv_pmos w=6u   l=2u    ng=3        ; as XPC
XNDR    rep    nbias  vss    vss    sg13_lv_nmos w=16u  l=8u    ng=4        ; as XND
XCHR    rep    vss    cap_cmim w=10u l=10u                                  ; as XCH
XMLR    ar     vss    bias   vdd    sg13_hv_pmos w=16u  l=0.45u ng=4       ; as XML, never conducts
XCWAR   ar     vss    cparasitic c=2f                                       ; wire load, as XCWA
XCWR    rep    vss    cparasitic c=5f                                       ; wire load, as XCWD
.ends peak_detector
