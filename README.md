# Sniffhold

Sniffhold is a hard-macro step-gain LNA for the 5.2 GHz receiver of a WLAN radio on IHP SG13G2. It sets and holds its own gain. A two-stage npn13G2 cascode amplifier carries the signal from RFIN to RFOUT. A peak detector on the interstage node and a hysteretic three-comparator flash pick one of four gain modes, and a gain controller on sg13g2_stdcell lowers the gain at once and raises it one step only after a whole hold interval (64 cycles of the 40 MHz clock) of demand for more gain. PD powers the analog blocks down while the logic keeps the mode, so the macro wakes at the mode it stored.

The first stage is an inductively degenerated cascode with a capacitor Cex between base and emitter, which gives power-constrained simultaneous noise and input match with the input array at its current density of least NFmin (Design of Variable Gain Low Noise Amplifier with Memory Effects Feedback for 5.2 GHz Band, section II-2). The second stage is eight identical degenerated units, of which the binary-weighted current decoder turns on 1, 2, 3 or 5, so the gain steps follow the unit count. Each unit takes c1 through a capacitive divider, so stage 2 compresses above the level at which the loop enters each mode.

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

The figures below come from the sign-off runs in `.ci/run` of commit ac382eb on this machine (`signoff run signoff/sniffhold.toml` and `signoff run signoff/lna_core.toml`), unless a row says otherwise. Every row that the .ci/run of commit 9b47517 also had gave the same figure in both runs. lna_core is drawn (build/gds/lna_core.gds from `make layout`), so every macro bench runs its extracted netlist, capacitance only. The other blocks are schematics. The sign-off run prints its figures in build/signoff/sniffhold/spec/table.md. That table marks the macro's rows as met on the schematic, since the macro is not drawn as a whole; the core netlist that its benches run is build/signoff/sniffhold/netlists/lna_core.spice, extracted by Magic. The datasheet (doc/datasheet.rst) gives every mode at every corner. The RF benches other than the model read the swing at c1 about 1 dB high with ngspice's own time step, so their absolute ramp levels lie about 1 dB low (design notes 7.17).

| Figure | Limit | typical | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| S21 at 5.2 GHz, modes 1 to 4 (dB) | mode 4 at least 16 | -2.9, 12.5, 16.0, 20.3 | -0.1, 15.2, 18.6, 23.0 | -5.3, 10.3, 13.8, 18.2 | sparam, extracted core |
| Gain span, least step (dB) | at least 9, 2 | 23.2, 3.50 | 23.0, 3.47 | 23.4, 3.53 | sparam, extracted core |
| Rollett K, 0.5 to 15 GHz, four modes | above 1 | 249 | 198 | 293 | sparam, extracted core |
| S11, 5.1 to 5.3 GHz, four modes (dB) | below -10 (stretch) | -15.6 | -15.9 | -15.9 | sparam, extracted core |
| S22, 5.1 to 5.3 GHz, four modes (dB) | at most -10 (project row) | -22.5 | -16.9 | -22.8 | sparam, extracted core |
| Least Vce of Q1, stage-2 units and cascodes, mode 4 (V) | at least 0.40 (project row) | 0.642 | 0.414 | 0.698 | sparam, extracted core |
| NF at maximum gain, 5.1 to 5.3 GHz (dB) | at most 4.5 | 1.91 | 1.52 | 2.24 | noise, extracted core |
| Core S21 at 5.2 GHz, mode 4 (dB) | at least 16 | 23.6 | 26.5 | 20.9 | core (`signoff run signoff/lna_core.toml`), extracted core |
| Wake-up, worst of stored modes 4, 1, 2, 3 (ns) | at most 300 | 70.5 | 79.7 | 65.7 | wakeup, extracted core |
| det - rep at the end of blanking, worst stored mode (mV) | | 1.04 | 0.81 | 1.10 | wakeup, extracted core |
| Gain-mode sequence, checkpoints missed | 0 | 0 of 15 | 0 of 15 | 0 of 15 | agc, extracted core |
| Mode steps on the 44 dB/us ramp, modes 3, 2, 1 (dBm of ramp level) | | -26.9, -23.5, -20.2 | -29.1, -26.9, -22.4 | -24.6, -21.3, -16.9 | agc, extracted core |
| Flash trip order, errors | 0 (project row) | 0 | 0 | 0 | flash, extracted core |
| Flash trips on the 75 dB/us ramp, comparators 1, 2, 3 (dBm of ramp level) | | -29.0, -25.5, -21.4 | -30.8, -28.1, -24.0 | -26.5, -23.0, -18.9 | flash, extracted core |
| Mode 1 gain at -14 and -8 dBm, mode 2 small-signal gain (dB) | mode 2 less mode 1 at least 2 (project row) | -4.1, -5.3, 12.5 | -2.4, -5.0, 15.2 | -5.7, -6.3, 10.3 | strong, extracted core |
| T3 in mode 2 and comparator 3's rising trip on the exit tap in mode 1, on 100 dB/us rising ramps (dBm) | | -20.5, -21.9 | -22.7, -24.5 | -17.9, -19.3 | strong, extracted core |
| Rising exit trip below T3 (dB, at least 1) | at least 1 (project row) | 1.41 | 1.76 | 1.43 | strong, extracted core |
| Mode-1 exit, the level at which comparator 3 falls in mode 1 on a 100 dB/us fall, mismatch-free (dBm), worst deviation of 30 samples (dB) | deviation at most 1 (project row) | | -33.92, 0.81 | | thresholds, extracted core |
| Comparators 1 and 2 falling in mode 4 on a 100 dB/us fall from T3, mismatch-free (dBm), worst deviation of 30 samples (dB) | deviation at most 1 (project rows) | | -39.70, -36.00; 0.55, 0.43 | | thresholds, extracted core |
| Largest sg13_lv terminal voltage, mode 1 at -8 dBm (V) | at most 1.32 (project row) | 1.206 | 1.198 | 1.3216, out of reach (design notes 7.6) | strong, extracted core |
| Largest npn13G2 Vce, mode 1 at -8 dBm (V), SOA warnings | at most 1.6, none (project rows) | 1.379, 0 | 1.552, 0 | 1.233, 0 | strong, extracted core |
| Largest abrupt burst in mode 4 that runs for 150 ns (dBm), largest within every device rating | | 0, -15 | 0, below -16 | -11, below -16 | `make burst` on commit 0444c9e, before the 2:1 split and the larger detector, doc/burst.rst, extracted core |
| Input P1dB, modes 4, 3, 2, 1 (dBm) | above each mode's entry level (goal) | -23.6, -23.7, -23.9, -12.0 | -25.8, -25.9, -26.1, -16.7 | -21.1, -21.2, -21.5, above 0 | `make linearity` on commit 74b0f3a, before the 2:1 split and the larger detector, doc/linearity.rst, extracted core |
| Active power, mode 4 (mW) | at most 16 | 14.51 | | | power, extracted core |
| Power-down current (uA) | below 10 (stretch) | | | 7.45 | pdcurrent, extracted core |
| Threshold deviation T1, T2, T3, worst of 30 samples on a 100 dB/us ramp (dB) | at most 1 | | 0.41, 0.46, 0.40 | | thresholds, extracted core |
| Logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | logic and reset, RTL and gate netlist |
| First mode step on the model bench's 10 dB/us ramp, transistors and model (dBm), difference (dB) | difference at most 1 | -29.90, -29.90, 0.004 | -32.99, -33.00, 0.005 | -27.25, -27.50, 0.25 | model, extracted core and envelope model |
| Swing at c1 at T1 from the model's block runs (mV) | at least 90 at typical (project row) | 124.9 | 114.5 | 133.9 | model, extracted core |
| Comparator 1's rising trip in det - rep, the model's T1 parameter (mV) | 72 to 88 (project row) | 80.6 | 82.3 | 77.6 | trips, block runs of the schematic comparator, ladder, detector and bias mirror |
| Routing violations, worst setup and hold slack at slow and fast with 5% derate (ns) | 0, at least 0 | 0, 1.572, 0.124 | | | flow, stock OpenROAD flow |

The loop leaves mode 1 only when comparator 3 falls below the exit tap less its hysteresis (det - rep of 41.0 mV rising and 32.1 mV falling at typical in the model's block runs), so a falling input keeps mode 1 several dB below these rising trips. The mode-1 exit is taken from a run of each sample held in mode 1 3 dB under its own T3 and then falling at 100 dB/us. The detector's release lags that fall by about 4 dB: on a 10 dB/us fall the mismatch-free exit at slow_cold is -29.8 dBm, and three samples deviate within 0.1 dB of their deviations on the fast fall (design notes 7.18). In the same bench each sample's mode-4 ramp falls at 100 dB/us once comparator 3 is set, and comparators 2 and 1, whose falls ask for modes 3 and 4 again, fall 8.9 and 9.6 dB under T2 and T1 without mismatch, since the level falls through their hysteresis and they lag det - rep by 26 to 29 ns on both edges (design notes 7.21).

In that run the swapped ladder taps give an order error in the flash bench at every corner, the logic fault (a hold one cycle short) gives failures in the logic bench, and the core's planted layout fault fails LVS. The model fault slips the decimal point of the ladder's top segment, which takes every tap to about a sixth, and the trips bench, which makes the model's two comparator block runs alone, then gives comparator 1's trip at 12.8 to 16.6 mV against its row's 72 to 88 mV. The fading records of the envelope model are in doc/fading.rst. Rows that are not met are listed with their reasons in `signoff/pending`, which CI prints.

The drawn core measures 562 x 128 um. Its layout is shown below (doc/plots/lna_core_layout.png, written by `make layout-plot`). signoff/lna_core.toml holds the core's DRC, LVS, extraction and its gain row, and a planted layout fault that LVS catches.

![lna_core layout](doc/plots/lna_core_layout.png)

## 2 Set-up

Sniffhold needs the machine image's ngspice 45, Icarus Verilog, Yosys, the IHP SG13G2 PDK under `PDK_ROOT` and the sign-off command `signoff`. The set-up target installs the Debian and Python packages that the project uses (make, patch, numpy, scikit-rf, gdstk, matplotlib and pytest). These two commands run the main job and the tests on a fresh machine:

```
make setup agc     # the agc bench of the whole macro at the typical corner
make setup test    # the controller views and the pytest suite
```

`make layout` draws the core into build/gds/lna_core.gds, `make signoff` runs the whole sign-off, `make crossings` runs the shortest benches at the crossing corners into doc/crossings.rst, `make burst` records the largest burst in mode 4 into doc/burst.rst, `make linearity` records P1dB and IP3 into doc/linearity.rst, `make fading` records the envelope model's fading runs into doc/fading.rst, `make flow` runs the controller's OpenROAD flow into build/flow, `make datasheet DATASHEET_RUN=...` writes doc/datasheet.rst and its plots from the sign-off run in build/signoff/sniffhold, and `bash .ci/run` runs CI. Crossings, burst, linearity and fading run outside CI.

## 3 Sign-off

The project is signed off by `signoff`, a command that the project needs and does not contain. `signoff run signoff/sniffhold.toml` runs every bench at the locked corners and holds each figure to its row. Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that every failing item is on the pending list, `signoff/pending`. The .ci/run of commit ac382eb took 39.4 minutes on this machine's 8 cores and 225.1 core-minutes, and that of commit 7c48d6a, with the same circuits and benches, 29.5 minutes and 178.1 core-minutes, over the 160 core-minutes that it may take on the slowest host (signoff/pending, design notes 7.20 and 7.21).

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
| logic/ | the controller's self-checking logic bench with its reference model, and its reset test |
| flow/ | the stock OpenROAD flow of the controller (`make flow`) and its constraints |
| model/ | the envelope model of the gain loop, its model bench, the trips bench of its comparator block runs and the fading records (`make fading`) |
| benches/ | the ngspice decks of the sign-off benches, and block decks in benches/blocks/ |
| layout/ | the gdstk script that draws lna_core from the kit's PCells, and `make layout` |
| crossings/ | the crossing corners of `make crossings` |
| burst/, linearity/ | the configurations and make rules of `make burst` and `make linearity` |
| sniffhold/ | the measurement code that the benches run |
| scripts/ | the sizing-table sweep of npn13G2 (`make tables`), the datasheet generator (`make datasheet`) and the set-up script |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | the pytest suite and its inputs |
| doc/ | the datasheet, the design review, the design notes, the records and the plots |
