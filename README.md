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

The figures below come from the CI run of commit 7a09904 (`bash .ci/run` in a fresh clone with an empty HOME, which runs `signoff run` on both configurations), unless a row says otherwise. lna_core is drawn (build/gds/lna_core.gds from `make layout`), so every macro bench runs its extracted netlist, capacitance only. The other blocks are schematics. The sign-off run of CI prints its figures in build/signoff/sniffhold/spec/table.md. That table marks the macro's rows as met on the schematic, since the macro is not drawn as a whole; the core netlist that its benches run is build/signoff/sniffhold/netlists/lna_core.spice, extracted by Magic.

| Figure | Limit | typical | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| S21 at 5.2 GHz, modes 1 to 4 (dB) | mode 4 at least 16 | 8.8, 14.9, 18.4, 22.7 | 10.6, 16.6, 20.0, 24.3 | 7.4, 13.6, 17.1, 21.5 | sparam, extracted core |
| Gain span, least step (dB) | at least 9, 2 | 13.9, 3.48 | 13.7, 3.44 | 14.1, 3.52 | sparam, extracted core |
| Rollett K, 0.5 to 15 GHz, four modes | above 1 | 117 | 84 | 152 | sparam, extracted core |
| S11, 5.1 to 5.3 GHz, four modes (dB) | below -10 (stretch) | -16.1 | -17.5 | -15.9 | sparam, extracted core |
| S22, 5.1 to 5.3 GHz, four modes (dB) | at most -10 (project row) | -22.3 | -16.6 | -23.2 | sparam, extracted core |
| Least Vce of Q1, stage-2 units and cascodes, mode 4 (V) | at least 0.40 (project row) | 0.642 | 0.414 | 0.698 | sparam, extracted core |
| NF at maximum gain, 5.1 to 5.3 GHz (dB) | at most 4.5 | 1.82 | 1.47 | 2.08 | noise, extracted core |
| Core S21 at 5.2 GHz, mode 4 (dB) | at least 16 | 21.7 | 23.3 | 20.4 | core (signoff/lna_core.toml), extracted core |
| Wake-up, worst of stored modes 4, 1, 2, 3 (ns) | at most 300 | 70.7 | 79.8 | 65.5 | wakeup, extracted core |
| det - rep at the end of blanking, worst stored mode (mV) | | 1.05 | 0.91 | 0.90 | wakeup, extracted core |
| Gain-mode sequence, checkpoints missed | 0 | 0 of 15 | 0 of 15 | no figure, the run stops at 0.922 us, near -13.6 dBm | agc, extracted core |
| Mode steps on the 44 dB/us ramp, modes 3, 2, 1 (dBm of ramp level) | | -24.6, -21.3, -16.9 | -26.9, -23.5, -19.1 | -22.4, -19.1, -15.8 before the stop (signoff sim of commit d503f0c) | agc, extracted core |
| Flash trip order, errors | 0 (project row) | 0 | 0 | 0 | flash, extracted core |
| Flash trips on the 75 dB/us ramp, comparators 1, 2, 3 (dBm of ramp level) | | -26.0, -22.5, -18.5 | -28.4, -24.8, -20.6 | -24.1, -20.7, -16.8 | flash, extracted core |
| Active power, mode 4 (mW) | at most 16 | 14.5 | | | power, extracted core |
| Power-down current (uA) | below 10 (stretch) | | | 7.5 | pdcurrent, extracted core |
| Threshold deviation T1, T2, T3, worst of 30 samples on a 100 dB/us ramp (dB) | at most 1 | | 0.60, 0.45, 0.48 | | thresholds, extracted core |
| Thresholds without mismatch, 10 dB/us ramp, T1, T2, T3 (dBm) | | -29.1, -25.5, -21.4 | -31.2, -27.6, -23.3 | -27.4, -23.9, -20.0 | thresholds at 10 dB/us, signoff sim of commit 45335b3 at slow_cold and of 4d1338d at typical and fast_hot (design notes 5.2 and 2.15), extracted core |
| c1 amplitude and detector change at T1, 10 dB/us ramp (mV) | at least 90 and 70 (architecture budget) | 125.5 to 125.7, 85.3 to 86.4 | 114 to 116, 85 to 87 | 134.2 to 134.7, 83.3 to 85.2 | the same runs, samples 1 to 3 at slow_cold and 1 and 2 at the others, extracted core |

The 100 dB/us ramp of the thresholds rows trips 3.65 to 3.69 dB above a 10 dB/us ramp, and on three samples its deviations lie within 0.035 dB of the slow ramp's (design notes 5.2). The planted swapped-taps fault gives one order error in the flash bench at every corner, and the core's planted layout fault fails LVS, so both are caught. Rows that are not met are listed with their reasons in `signoff/pending`, which CI prints. The transient stop behind the fast_hot failure of the gain-mode sequence is described in the design notes. The CI run took 137.3 core-minutes in all (31.9 minutes on 8 cores), within the 160 core-minutes budgeted for the sign-off; the agc runs at typical and slow_cold stay over their own 720 s (design notes 3.6).

The drawn core measures 472 x 121 um. Its layout is shown below (doc/plots/lna_core_layout.png, written by `make layout-plot`). signoff/lna_core.toml holds the core's DRC, LVS, extraction and its gain row, and a planted layout fault that LVS catches.

![lna_core layout](doc/plots/lna_core_layout.png)

## 2 Set-up

Sniffhold needs the machine image's ngspice 45, Icarus Verilog, Yosys, the IHP SG13G2 PDK under `PDK_ROOT` and the sign-off command `signoff`. The set-up target installs the Debian and Python packages that the project uses (make, patch, numpy, scikit-rf, gdstk, matplotlib and pytest). These two commands run the main job and the tests on a fresh machine:

```
make setup agc     # the agc bench of the whole macro at the typical corner
make setup test    # the controller views and the pytest suite
```

`make layout` draws the core into build/gds/lna_core.gds, `make signoff` runs the whole sign-off, `make crossings` runs the shortest benches at the crossing corners into doc/crossings.rst, and `bash .ci/run` runs CI.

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
| benches/ | the ngspice decks of the sign-off benches, and block decks in benches/blocks/ |
| layout/ | the gdstk script that draws lna_core from the kit's PCells, and `make layout` |
| crossings/ | the crossing corners of `make crossings` |
| sniffhold/ | the measurement code that the benches run |
| scripts/ | the sizing-table sweep of npn13G2 (`make tables`) and the set-up script |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | the pytest suite and its inputs |
| doc/ | the design review, the design notes and the plots |
