* ---------------------------------------------------------------------------
* lna_core.spice  two-stage cascode HBT amplifier core
* ---------------------------------------------------------------------------

.subckt lna_core b1 e1 c1 c2 out vcc vss ref1 refs refl1 refl2 refl4 sbias

* ---------------------------------------------------------------------------
* Stage 1 input, power-constrained simultaneous noise and input match
* ---------------------------------------------------------------------------
* Cex sets the optimum source impedance near 50 ohm while the array stays at
* the current density of least NFmin; Le then sets the real part of the
* input impedance and Lb, outside the core, cancels the reactance.
xcin    b1     base1  cap_cmim w=51.64u l=51.64u      $ 4 pF DC block, 8 ohm at 5.2 GHz
xcex    base1  e1     cap_cmim w=11.55u l=11.55u      $ 200 fF Cex, Zopt 65-j19 against Zin 50

* input array, 32 x Nx=2 at 62.5 uA per emitter (table Nx=1, 59-70 uA row,
* NFmin 0.29 dB and fT 62-72 GHz at typical)
xq1_00  q1c    base1  e1     vss    npn13G2 Nx=2   $ 1 of 32, 125 uA at least NFmin density
xq1_01  q1c    base1  e1     vss    npn13G2 Nx=2   $ 1 of 32, 125 uA at least NFmin density
xq1_02  q1c    base1  e1     vss    npn13G2 Nx=2   $ 1 of 32, 125 uA at least NFmin density
xq1_03  q1c    base1  e1     vss    npn13G2 Nx=2   $ 1 of 32, 125 uA at least NFmin density
xq1_04  q1c    base1  e1     vss    npn13G2 Nx=2   $ 1 of 32, 125 uA at least NFmin density
xq1_05  q1c    base1  e1     vss    npn13G2 Nx=2   $ 1 of 32, 125 uA at least NFmin density
xq1_06  q1c    base1  e1     vss    npn13G2 Nx=2   $ 1 of 32, 125 uA at least NFmin density
xq1_07  q1c    base1  e1     vss    npn13G2 Nx=2   $ 1 of 32, 125 uA at least NFmin density
xq1_08  q1c    base1  e1     vss    npn13G2 Nx=2   $ 1 of 32, 125 uA at least NFmin density
xq1_09  q1c    base1  e1     vss    npn13G2 Nx=2   $ 1 of 32, 125 uA at least NFmin density
xq1_10  q1c    base1  e1     vss    npn13G2 Nx=2   $ 1 of 32, 125 uA at least NFmin density
xq1_11  q1c    base1  e1     vss    npn13G2 Nx=2   $ 1 of 32, 125 uA at least NFmin density
xq1_12  q1c    base1  e1     vss    npn13G2 Nx=2   $ 1 of 32, 125 uA at least NFmin density
xq1_13  q1c    base1  e1     vss    npn13G2 Nx=2   $ 1 of 32, 125 uA at least NFmin density
xq1_14  q1c    base1  e1     vss    npn13G2 Nx=2   $ 1 of 32, 125 uA at least NFmin density
xq1_15  q1c    base1  e1     vss    npn13G2 Nx=2   $ 1 of 32, 125 uA at least NFmin density
xq1_16  q1c    base1  e1     vss    npn13G2 Nx=2   $ 1 of 32, 125 uA at least NFmin density
xq1_17  q1c    base1  e1     vss    npn13G2 Nx=2   $ 1 of 32, 125 uA at least NFmin density
xq1_18  q1c    base1  e1     vss    npn13G2 Nx=2   $ 1 of 32, 125 uA at least NFmin density
xq1_19  q1c    base1  e1     vss    npn13G2 Nx=2   $ 1 of 32, 125 uA at least NFmin density
xq1_20  q1c    base1  e1     vss    npn13G2 Nx=2   $ 1 of 32, 125 uA at least NFmin density
xq1_21  q1c    base1  e1     vss    npn13G2 Nx=2   $ 1 of 32, 125 uA at least NFmin density
xq1_22  q1c    base1  e1     vss    npn13G2 Nx=2   $ 1 of 32, 125 uA at least NFmin density
xq1_23  q1c    base1  e1     vss    npn13G2 Nx=2   $ 1 of 32, 125 uA at least NFmin density
xq1_24  q1c    base1  e1     vss    npn13G2 Nx=2   $ 1 of 32, 125 uA at least NFmin density
xq1_25  q1c    base1  e1     vss    npn13G2 Nx=2   $ 1 of 32, 125 uA at least NFmin density
xq1_26  q1c    base1  e1     vss    npn13G2 Nx=2   $ 1 of 32, 125 uA at least NFmin density
xq1_27  q1c    base1  e1     vss    npn13G2 Nx=2   $ 1 of 32, 125 uA at least NFmin density
xq1_28  q1c    base1  e1     vss    npn13G2 Nx=2   $ 1 of 32, 125 uA at least NFmin density
xq1_29  q1c    base1  e1     vss    npn13G2 Nx=2   $ 1 of 32, 125 uA at least NFmin density
xq1_30  q1c    base1  e1     vss    npn13G2 Nx=2   $ 1 of 32, 125 uA at least NFmin density
xq1_31  q1c    base1  e1     vss    npn13G2 Nx=2   $ 1 of 32, 125 uA at least NFmin density

* feed resistor 1.8 kohm keeps the base node (5 pF with the DC block) under
* 12 ns at slow_cold
xrf1    ref1   base1  vss    rppd w=1u  l=6.65u  b=0   $ 1.8 kohm, base node under 12 ns

* ---------------------------------------------------------------------------
* Stage 1 cascode
* ---------------------------------------------------------------------------
* 32 x Nx=1 at 125 uA per emitter (table 117-138 uA row, fT 107-120 GHz).
* The kit draws HBT area per instance at 10%, so the main and steering
* cascodes are built from single-emitter instances and the mode-1 split
* spreads by about 1.4% (0.13 dB at c1).
xqc1_00 c1     cb1    q1c    vss    npn13G2 Nx=1   $ 1 of 32, 125 uA, one draw of the mode-1 split
xqc1_01 c1     cb1    q1c    vss    npn13G2 Nx=1   $ 1 of 32, 125 uA, one draw of the mode-1 split
xqc1_02 c1     cb1    q1c    vss    npn13G2 Nx=1   $ 1 of 32, 125 uA, one draw of the mode-1 split
xqc1_03 c1     cb1    q1c    vss    npn13G2 Nx=1   $ 1 of 32, 125 uA, one draw of the mode-1 split
xqc1_04 c1     cb1    q1c    vss    npn13G2 Nx=1   $ 1 of 32, 125 uA, one draw of the mode-1 split
xqc1_05 c1     cb1    q1c    vss    npn13G2 Nx=1   $ 1 of 32, 125 uA, one draw of the mode-1 split
xqc1_06 c1     cb1    q1c    vss    npn13G2 Nx=1   $ 1 of 32, 125 uA, one draw of the mode-1 split
xqc1_07 c1     cb1    q1c    vss    npn13G2 Nx=1   $ 1 of 32, 125 uA, one draw of the mode-1 split
xqc1_08 c1     cb1    q1c    vss    npn13G2 Nx=1   $ 1 of 32, 125 uA, one draw of the mode-1 split
xqc1_09 c1     cb1    q1c    vss    npn13G2 Nx=1   $ 1 of 32, 125 uA, one draw of the mode-1 split
xqc1_10 c1     cb1    q1c    vss    npn13G2 Nx=1   $ 1 of 32, 125 uA, one draw of the mode-1 split
xqc1_11 c1     cb1    q1c    vss    npn13G2 Nx=1   $ 1 of 32, 125 uA, one draw of the mode-1 split
xqc1_12 c1     cb1    q1c    vss    npn13G2 Nx=1   $ 1 of 32, 125 uA, one draw of the mode-1 split
xqc1_13 c1     cb1    q1c    vss    npn13G2 Nx=1   $ 1 of 32, 125 uA, one draw of the mode-1 split
xqc1_14 c1     cb1    q1c    vss    npn13G2 Nx=1   $ 1 of 32, 125 uA, one draw of the mode-1 split
xqc1_15 c1     cb1    q1c    vss    npn13G2 Nx=1   $ 1 of 32, 125 uA, one draw of the mode-1 split
xqc1_16 c1     cb1    q1c    vss    npn13G2 Nx=1   $ 1 of 32, 125 uA, one draw of the mode-1 split
xqc1_17 c1     cb1    q1c    vss    npn13G2 Nx=1   $ 1 of 32, 125 uA, one draw of the mode-1 split
xqc1_18 c1     cb1    q1c    vss    npn13G2 Nx=1   $ 1 of 32, 125 uA, one draw of the mode-1 split
xqc1_19 c1     cb1    q1c    vss    npn13G2 Nx=1   $ 1 of 32, 125 uA, one draw of the mode-1 split
xqc1_20 c1     cb1    q1c    vss    npn13G2 Nx=1   $ 1 of 32, 125 uA, one draw of the mode-1 split
xqc1_21 c1     cb1    q1c    vss    npn13G2 Nx=1   $ 1 of 32, 125 uA, one draw of the mode-1 split
xqc1_22 c1     cb1    q1c    vss    npn13G2 Nx=1   $ 1 of 32, 125 uA, one draw of the mode-1 split
xqc1_23 c1     cb1    q1c    vss    npn13G2 Nx=1   $ 1 of 32, 125 uA, one draw of the mode-1 split
xqc1_24 c1     cb1    q1c    vss    npn13G2 Nx=1   $ 1 of 32, 125 uA, one draw of the mode-1 split
xqc1_25 c1     cb1    q1c    vss    npn13G2 Nx=1   $ 1 of 32, 125 uA, one draw of the mode-1 split
xqc1_26 c1     cb1    q1c    vss    npn13G2 Nx=1   $ 1 of 32, 125 uA, one draw of the mode-1 split
xqc1_27 c1     cb1    q1c    vss    npn13G2 Nx=1   $ 1 of 32, 125 uA, one draw of the mode-1 split
xqc1_28 c1     cb1    q1c    vss    npn13G2 Nx=1   $ 1 of 32, 125 uA, one draw of the mode-1 split
xqc1_29 c1     cb1    q1c    vss    npn13G2 Nx=1   $ 1 of 32, 125 uA, one draw of the mode-1 split
xqc1_30 c1     cb1    q1c    vss    npn13G2 Nx=1   $ 1 of 32, 125 uA, one draw of the mode-1 split
xqc1_31 c1     cb1    q1c    vss    npn13G2 Nx=1   $ 1 of 32, 125 uA, one draw of the mode-1 split
xrs1    vcc    cb1    vss    rppd w=4u  l=0.50u  b=0   $ 50 ohm base stopper
xcb1    cb1    vss    cap_cmim w=36.51u l=36.51u      $ 2 pF base bypass

* ---------------------------------------------------------------------------
* Stage 1 steering cascode
* ---------------------------------------------------------------------------
* In mode 1 the bias block lifts sbias to VCC and these 64 devices take two
* thirds of the stage-1 signal current to VCC at the main cascode's own
* current density, so c1 carries 9.5 dB less, which still holds the
* stage-1 cascode within its rating at -8 dBm. Elsewhere sbias is held at
* ground and the devices add only their reverse-biased emitter charge at
* q1c.
xqs1_00 vcc    cbs    q1c    vss    npn13G2 Nx=1   $ 1 of 64, 2:1 against the main cascode
xqs1_01 vcc    cbs    q1c    vss    npn13G2 Nx=1   $ 1 of 64, 2:1 against the main cascode
xqs1_02 vcc    cbs    q1c    vss    npn13G2 Nx=1   $ 1 of 64, 2:1 against the main cascode
xqs1_03 vcc    cbs    q1c    vss    npn13G2 Nx=1   $ 1 of 64, 2:1 against the main cascode
xqs1_04 vcc    cbs    q1c    vss    npn13G2 Nx=1   $ 1 of 64, 2:1 against the main cascode
xqs1_05 vcc    cbs    q1c    vss    npn13G2 Nx=1   $ 1 of 64, 2:1 against the main cascode
xqs1_06 vcc    cbs    q1c    vss    npn13G2 Nx=1   $ 1 of 64, 2:1 against the main cascode
xqs1_07 vcc    cbs    q1c    vss    npn13G2 Nx=1   $ 1 of 64, 2:1 against the main cascode
xqs1_08 vcc    cbs    q1c    vss    npn13G2 Nx=1   $ 1 of 64, 2:1 against the main cascode
xqs1_09 vcc    cbs    q1c    vss    npn13G2 Nx=1   $ 1 of 64, 2:1 against the main cascode
xqs1_10 vcc    cbs    q1c    vss    npn13G2 Nx=1   $ 1 of 64, 2:1 against the main cascode
xqs1_11 vcc    cbs    q1c    vss    npn13G2 Nx=1   $ 1 of 64, 2:1 against the main cascode
xqs1_12 vcc    cbs    q1c    vss    npn13G2 Nx=1   $ 1 of 64, 2:1 against the main cascode
xqs1_13 vcc    cbs    q1c    vss    npn13G2 Nx=1   $ 1 of 64, 2:1 against the main cascode
xqs1_14 vcc    cbs    q1c    vss    npn13G2 Nx=1   $ 1 of 64, 2:1 against the main cascode
xqs1_15 vcc    cbs    q1c    vss    npn13G2 Nx=1   $ 1 of 64, 2:1 against the main cascode
xqs1_16 vcc    cbs    q1c    vss    npn13G2 Nx=1   $ 1 of 64, 2:1 against the main cascode
xqs1_17 vcc    cbs    q1c    vss    npn13G2 Nx=1   $ 1 of 64, 2:1 against the main cascode
xqs1_18 vcc    cbs    q1c    vss    npn13G2 Nx=1   $ 1 of 64, 2:1 against the main cascode
xqs1_19 vcc    cbs    q1c    vss    npn13G2 Nx=1   $ 1 of 64, 2:1 against the main cascode
xqs1_20 vcc    cbs    q1c    vss    npn13G2 Nx=1   $ 1 of 64, 2:1 against the main cascode
xqs1_21 vcc    cbs    q1c    vss    npn13G2 Nx=1   $ 1 of 64, 2:1 against the main cascode
xqs1_22 vcc    cbs    q1c    vss    npn13G2 Nx=1   $ 1 of 64, 2:1 against the main cascode
xqs1_23 vcc    cbs    q1c    vss    npn13G2 Nx=1   $ 1 of 64, 2:1 against the main cascode
xqs1_24 vcc    cbs    q1c    vss    npn13G2 Nx=1   $ 1 of 64, 2:1 against the main cascode
xqs1_25 vcc    cbs    q1c    vss    npn13G2 Nx=1   $ 1 of 64, 2:1 against the main cascode
xqs1_26 vcc    cbs    q1c    vss    npn13G2 Nx=1   $ 1 of 64, 2:1 against the main cascode
xqs1_27 vcc    cbs    q1c    vss    npn13G2 Nx=1   $ 1 of 64, 2:1 against the main cascode
xqs1_28 vcc    cbs    q1c    vss    npn13G2 Nx=1   $ 1 of 64, 2:1 against the main cascode
xqs1_29 vcc    cbs    q1c    vss    npn13G2 Nx=1   $ 1 of 64, 2:1 against the main cascode
xqs1_30 vcc    cbs    q1c    vss    npn13G2 Nx=1   $ 1 of 64, 2:1 against the main cascode
xqs1_31 vcc    cbs    q1c    vss    npn13G2 Nx=1   $ 1 of 64, 2:1 against the main cascode
xqs1_32 vcc    cbs    q1c    vss    npn13G2 Nx=1   $ 1 of 64, 2:1 against the main cascode
xqs1_33 vcc    cbs    q1c    vss    npn13G2 Nx=1   $ 1 of 64, 2:1 against the main cascode
xqs1_34 vcc    cbs    q1c    vss    npn13G2 Nx=1   $ 1 of 64, 2:1 against the main cascode
xqs1_35 vcc    cbs    q1c    vss    npn13G2 Nx=1   $ 1 of 64, 2:1 against the main cascode
xqs1_36 vcc    cbs    q1c    vss    npn13G2 Nx=1   $ 1 of 64, 2:1 against the main cascode
xqs1_37 vcc    cbs    q1c    vss    npn13G2 Nx=1   $ 1 of 64, 2:1 against the main cascode
xqs1_38 vcc    cbs    q1c    vss    npn13G2 Nx=1   $ 1 of 64, 2:1 against the main cascode
xqs1_39 vcc    cbs    q1c    vss    npn13G2 Nx=1   $ 1 of 64, 2:1 against the main cascode
xqs1_40 vcc    cbs    q1c    vss    npn13G2 Nx=1   $ 1 of 64, 2:1 against the main cascode
xqs1_41 vcc    cbs    q1c    vss    npn13G2 Nx=1   $ 1 of 64, 2:1 against the main cascode
xqs1_42 vcc    cbs    q1c    vss    npn13G2 Nx=1   $ 1 of 64, 2:1 against the main cascode
xqs1_43 vcc    cbs    q1c    vss    npn13G2 Nx=1   $ 1 of 64, 2:1 against the main cascode
xqs1_44 vcc    cbs    q1c    vss    npn13G2 Nx=1   $ 1 of 64, 2:1 against the main cascode
xqs1_45 vcc    cbs    q1c    vss    npn13G2 Nx=1   $ 1 of 64, 2:1 against the main cascode
xqs1_46 vcc    cbs    q1c    vss    npn13G2 Nx=1   $ 1 of 64, 2:1 against the main cascode
xqs1_47 vcc    cbs    q1c    vss    npn13G2 Nx=1   $ 1 of 64, 2:1 against the main cascode
xqs1_48 vcc    cbs    q1c    vss    npn13G2 Nx=1   $ 1 of 64, 2:1 against the main cascode
xqs1_49 vcc    cbs    q1c    vss    npn13G2 Nx=1   $ 1 of 64, 2:1 against the main cascode
xqs1_50 vcc    cbs    q1c    vss    npn13G2 Nx=1   $ 1 of 64, 2:1 against the main cascode
xqs1_51 vcc    cbs    q1c    vss    npn13G2 Nx=1   $ 1 of 64, 2:1 against the main cascode
xqs1_52 vcc    cbs    q1c    vss    npn13G2 Nx=1   $ 1 of 64, 2:1 against the main cascode
xqs1_53 vcc    cbs    q1c    vss    npn13G2 Nx=1   $ 1 of 64, 2:1 against the main cascode
xqs1_54 vcc    cbs    q1c    vss    npn13G2 Nx=1   $ 1 of 64, 2:1 against the main cascode
xqs1_55 vcc    cbs    q1c    vss    npn13G2 Nx=1   $ 1 of 64, 2:1 against the main cascode
xqs1_56 vcc    cbs    q1c    vss    npn13G2 Nx=1   $ 1 of 64, 2:1 against the main cascode
xqs1_57 vcc    cbs    q1c    vss    npn13G2 Nx=1   $ 1 of 64, 2:1 against the main cascode
xqs1_58 vcc    cbs    q1c    vss    npn13G2 Nx=1   $ 1 of 64, 2:1 against the main cascode
xqs1_59 vcc    cbs    q1c    vss    npn13G2 Nx=1   $ 1 of 64, 2:1 against the main cascode
xqs1_60 vcc    cbs    q1c    vss    npn13G2 Nx=1   $ 1 of 64, 2:1 against the main cascode
xqs1_61 vcc    cbs    q1c    vss    npn13G2 Nx=1   $ 1 of 64, 2:1 against the main cascode
xqs1_62 vcc    cbs    q1c    vss    npn13G2 Nx=1   $ 1 of 64, 2:1 against the main cascode
xqs1_63 vcc    cbs    q1c    vss    npn13G2 Nx=1   $ 1 of 64, 2:1 against the main cascode
xrss    sbias  cbs    vss    rppd w=4u  l=0.50u  b=0   $ 50 ohm base stopper, as xrs1
xcbs    cbs    vss    cap_cmim w=36.51u l=36.51u      $ 2 pF base bypass, as xcb1

* ---------------------------------------------------------------------------
* Stage 2 units
* ---------------------------------------------------------------------------
* Eight identical units, Nx=4 at 0.8 mA (200 uA per emitter, table 190-222 uA
* row, fT 147-161 GHz). The 80 ohm emitter resistor sets most of the
* transconductance, so the gain steps follow the unit count. Every base stays
* AC-coupled to c1 and only its bias is switched.
* Each base sits on a capacitive divider, its coupling cap against a shunt
* cap and the unit's own base capacitance, which passes 4.6 dB less of the c1
* swing to the unit. The units then compress later by about that much of
* input while c1 keeps the swing that the detector reads. Lc1 is retuned
* for the divider's load on c1 (sniffhold_analog).
* unit 0, base unit
xcc2_0  c1     base2_0 cap_cmim w=8.11u l=8.11u     $ 0.1 pF, divider top arm
xcsh2_0 base2_0 vss   cap_cmim w=5.72u l=5.72u     $ 50 fF shunt arm, about 4.6 dB with the base
xrf2_0  refs   base2_0 vss rppd w=1u l=15.12u b=0   $ 4 kohm feed
xq2_0   q2c    base2_0 emit2_0 vss npn13G2 Nx=4   $ 0.8 mA when on, 200 uA an emitter
xre2_0  emit2_0 vss    vss    rppd w=4u  l=0.96u  b=0   $ 80 ohm
* unit 1, leg 1
xcc2_1  c1     base2_1 cap_cmim w=8.11u l=8.11u     $ 0.1 pF, divider top arm
xcsh2_1 base2_1 vss   cap_cmim w=5.72u l=5.72u     $ 50 fF shunt arm, about 4.6 dB with the base
xrf2_1  refl1  base2_1 vss rppd w=1u l=15.12u b=0   $ 4 kohm feed
xq2_1   q2c    base2_1 emit2_1 vss npn13G2 Nx=4   $ 0.8 mA when on, 200 uA an emitter
xre2_1  emit2_1 vss    vss    rppd w=4u  l=0.96u  b=0   $ 80 ohm
* unit 2, leg 2
xcc2_2  c1     base2_2 cap_cmim w=8.11u l=8.11u     $ 0.1 pF, divider top arm
xcsh2_2 base2_2 vss   cap_cmim w=5.72u l=5.72u     $ 50 fF shunt arm, about 4.6 dB with the base
xrf2_2  refl2  base2_2 vss rppd w=1u l=15.12u b=0   $ 4 kohm feed
xq2_2   q2c    base2_2 emit2_2 vss npn13G2 Nx=4   $ 0.8 mA when on, 200 uA an emitter
xre2_2  emit2_2 vss    vss    rppd w=4u  l=0.96u  b=0   $ 80 ohm
* unit 3, leg 2
xcc2_3  c1     base2_3 cap_cmim w=8.11u l=8.11u     $ 0.1 pF, divider top arm
xcsh2_3 base2_3 vss   cap_cmim w=5.72u l=5.72u     $ 50 fF shunt arm, about 4.6 dB with the base
xrf2_3  refl2  base2_3 vss rppd w=1u l=15.12u b=0   $ 4 kohm feed
xq2_3   q2c    base2_3 emit2_3 vss npn13G2 Nx=4   $ 0.8 mA when on, 200 uA an emitter
xre2_3  emit2_3 vss    vss    rppd w=4u  l=0.96u  b=0   $ 80 ohm
* unit 4, leg 4
xcc2_4  c1     base2_4 cap_cmim w=8.11u l=8.11u     $ 0.1 pF, divider top arm
xcsh2_4 base2_4 vss   cap_cmim w=5.72u l=5.72u     $ 50 fF shunt arm, about 4.6 dB with the base
xrf2_4  refl4  base2_4 vss rppd w=1u l=15.12u b=0   $ 4 kohm feed
xq2_4   q2c    base2_4 emit2_4 vss npn13G2 Nx=4   $ 0.8 mA when on, 200 uA an emitter
xre2_4  emit2_4 vss    vss    rppd w=4u  l=0.96u  b=0   $ 80 ohm
* unit 5, leg 4
xcc2_5  c1     base2_5 cap_cmim w=8.11u l=8.11u     $ 0.1 pF, divider top arm
xcsh2_5 base2_5 vss   cap_cmim w=5.72u l=5.72u     $ 50 fF shunt arm, about 4.6 dB with the base
xrf2_5  refl4  base2_5 vss rppd w=1u l=15.12u b=0   $ 4 kohm feed
xq2_5   q2c    base2_5 emit2_5 vss npn13G2 Nx=4   $ 0.8 mA when on, 200 uA an emitter
xre2_5  emit2_5 vss    vss    rppd w=4u  l=0.96u  b=0   $ 80 ohm
* unit 6, leg 4
xcc2_6  c1     base2_6 cap_cmim w=8.11u l=8.11u     $ 0.1 pF, divider top arm
xcsh2_6 base2_6 vss   cap_cmim w=5.72u l=5.72u     $ 50 fF shunt arm, about 4.6 dB with the base
xrf2_6  refl4  base2_6 vss rppd w=1u l=15.12u b=0   $ 4 kohm feed
xq2_6   q2c    base2_6 emit2_6 vss npn13G2 Nx=4   $ 0.8 mA when on, 200 uA an emitter
xre2_6  emit2_6 vss    vss    rppd w=4u  l=0.96u  b=0   $ 80 ohm
* unit 7, leg 4
xcc2_7  c1     base2_7 cap_cmim w=8.11u l=8.11u     $ 0.1 pF, divider top arm
xcsh2_7 base2_7 vss   cap_cmim w=5.72u l=5.72u     $ 50 fF shunt arm, about 4.6 dB with the base
xrf2_7  refl4  base2_7 vss rppd w=1u l=15.12u b=0   $ 4 kohm feed
xq2_7   q2c    base2_7 emit2_7 vss npn13G2 Nx=4   $ 0.8 mA when on, 200 uA an emitter
xre2_7  emit2_7 vss    vss    rppd w=4u  l=0.96u  b=0   $ 80 ohm

* ---------------------------------------------------------------------------
* Stage 2 cascode and output
* ---------------------------------------------------------------------------
* 4 x Nx=10 at 100 uA per emitter in mode 4 (table 99 uA row)
xqc2_0  c2     cb2    q2c    vss    npn13G2 Nx=10   $ 1 of 4, 0.2 to 1 mA by mode
xqc2_1  c2     cb2    q2c    vss    npn13G2 Nx=10   $ 1 of 4, 0.2 to 1 mA by mode
xqc2_2  c2     cb2    q2c    vss    npn13G2 Nx=10   $ 1 of 4, 0.2 to 1 mA by mode
xqc2_3  c2     cb2    q2c    vss    npn13G2 Nx=10   $ 1 of 4, 0.2 to 1 mA by mode
xrs2    vcc    cb2    vss    rppd w=4u  l=0.50u  b=0   $ 50 ohm base stopper
xcb2    cb2    vss    cap_cmim w=36.51u l=36.51u      $ 2 pF base bypass

* ---------------------------------------------------------------------------
* Output match
* ---------------------------------------------------------------------------
* The shunt takes the tank at c2 to about 100 ohm, so the L-section of Lc2
* and the series cap needs a Q near 1 and c2 sees about 50 ohm. A lossless
* match would show c2 the coil's own 650 ohm and stage 2 would clip.
xrsh    c2     vcc    vss    rppd w=4u  l=1.40u  b=0   $ 108 ohm, no DC across it
xcout   c2     out    cap_cmim w=19u l=19u            $ 0.54 pF series arm, DC block

* ---------------------------------------------------------------------------
* Supply bypass
* ---------------------------------------------------------------------------
xcdec   vcc    vss    cap_cmim w=51.64u l=51.64u      $ 4 pF

.ends lna_core
