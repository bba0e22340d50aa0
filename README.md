# Sniffhold

Sniffhold is a hard-macro step-gain LNA for the 5.2 GHz receiver of a WLAN radio on IHP SG13G2. It sets and holds its own gain. A two-stage npn13G2 cascode amplifier carries the signal from RFIN to RFOUT. A peak detector on the interstage node and a hysteretic three-comparator flash pick one of four gain modes, and a gain controller on sg13g2_stdcell lowers the gain at once and raises it one step only after a whole hold interval (64 cycles of the 40 MHz clock) of demand for more gain. PD powers the analog blocks down while the logic keeps the mode, so the macro wakes at the mode it stored.

The first stage is an inductively degenerated cascode with a capacitor Cex between base and emitter, which gives power-constrained simultaneous noise and input match with the input array at its current density of least NFmin (Design of Variable Gain Low Noise Amplifier with Memory Effects Feedback for 5.2 GHz Band, section II-2). The second stage is eight identical degenerated units, of which the binary-weighted current decoder turns on 1, 2, 3 or 5, so the gain steps follow the unit count.

```
          Lb                 lna_core                        Lout
 RFIN ──coil──┬─> stage 1 (Q1 array, Cex, cascode) ─c1─> stage 2 (base + legs, cascode) ─match─> RFOUT
              │        │Le coil          │Lc1 coil   ^ ^ ^ leg currents         │Lc2 coil
              │                          │           │ │ │
              │                    peak_detector   bias_mirror <── IBIAS
              │                          │ vdet, vrep  ^ leg_en[2:0], PD
   VREF ──ref_ladder── tap1..3 ──> comparator ×3     │
                                         │ flash[2:0]│
              CLK, RST_N, PD ──> gain_controller ────┴──> MODE[1:0]
```

## 1 Results

The table below gives the first-cut figures. Every figure is from a schematic run with estimated wire loads (the core is not drawn yet), made by `signoff sim signoff/sniffhold.toml BENCH --corner CORNER` on the committed sources, as named in the last column. The whole sign-off run of CI gives the figures at every corner in build/signoff/sniffhold/spec/table.md.

| Figure | Limit | Value | Corner | Source |
|---|---|---|---|---|
| S21 at 5.2 GHz, modes 1 to 4 | mode 4 at least 16 dB | 9.7, 15.7, 19.2, 23.5 dB | typical | sparam bench, schematic |
| Gain span, least step | at least 9 dB, 2 dB | 13.8 dB, 3.5 dB | typical | sparam bench, schematic |
| Rollett K, 0.5 to 15 GHz, four modes | above 1 | 5.4 | typical | sparam bench, schematic |
| S11, 5.1 to 5.3 GHz, four modes | below -10 dB (stretch) | -29.8 dB | typical | sparam bench, schematic |
| NF at maximum gain, 5.1 to 5.3 GHz | at most 4.5 dB | 1.70 dB | typical | noise bench, schematic |
| Active power, mode 4 | at most 16 mW | 14.3 mW | typical | power bench, schematic |
| Power-down current | below 10 uA (stretch) | 10.6 uA | fast_hot | pdcurrent bench, schematic |
| Wake-up from stored modes 1, 2, 3 | at most 300 ns | 68, 69, 70 ns | typical | wakeup bench, schematic |
| Wake-up from stored mode 4 | at most 300 ns | not met (mode 3 taken after wake) | typical | wakeup bench, schematic |
| Gain-mode sequence | no error | AGC_TYPICAL | typical | agc bench, schematic |
| Thresholds at slow_cold, one sample | | -26.3, -22.8, -18.1 dBm | slow_cold | thresholds bench, schematic |

Rows that are not met yet are listed with their reasons in `signoff/pending`, which CI prints.

## 2 Set-up

Sniffhold needs the machine image's ngspice 45, Icarus Verilog, Yosys, the IHP SG13G2 PDK under `PDK_ROOT` and the sign-off command `signoff`. The set-up target installs the Debian and Python packages that the project uses (make, patch, numpy, scikit-rf, matplotlib and pytest). These two commands run the main job and the tests on a fresh machine:

```
make setup agc     # the agc bench of the whole macro at the typical corner
make setup test    # the controller views and the pytest suite
```

`make signoff` runs the whole sign-off, and `bash .ci/run` runs CI.

## 3 Sign-off

The project is signed off by `signoff`, a command that the project needs and does not contain. `signoff run signoff/sniffhold.toml` runs every bench at the locked corners and holds each figure to its row. Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that every failing item is on the pending list, `signoff/pending`.

## 4 Pins

The macro has the following pins.

| Pin | Direction | Function |
|---|---|---|
| RFIN | input | 50 ohm RF input, DC-blocked inside |
| RFOUT | output | 50 ohm RF output, DC-blocked inside |
| VCC | supply | 1.35 to 1.65 V, npn13G2 stages and their bias references |
| VDD | supply | 1.08 to 1.32 V, detector, comparators, bias switches and logic |
| VSS | ground | both domains |
| IBIAS | input | 50 uA sourced into the pin |
| VREF | input | 0.60 V threshold reference |
| CLK | input | 40 MHz control clock |
| RST_N | input | asynchronous reset, active low |
| PD | input | asynchronous power-down of the analog blocks, active high |
| MODE[1:0] | output | gain mode, 3 for maximum gain |

## 5 Sources

The sources are arranged as follows.

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file: the leaf cells, the analog top `sniffhold_analog`, the tops `sniffhold` and `sniffhold_cosim`, and the controller's d_cosim view |
| rtl/, synth/ | the SystemVerilog controller and `make rtl`, which builds its kit-cell netlist and gate netlist into build/rtl/ |
| benches/ | the ngspice decks of the sign-off benches |
| sniffhold/ | the measurement code that the benches run |
| scripts/ | the sizing-table sweep of npn13G2 (`make tables`) and the set-up script |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | the pytest suite and its inputs |
| doc/ | the design review, the design notes and the plots |
