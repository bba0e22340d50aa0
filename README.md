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

The table below gives the first-cut figures. Every figure comes from a schematic run with estimated wire loads, since the core is not drawn yet. The RF, wake-up, agc, power and power-down figures are from a sign-off run of CI (`signoff run signoff/sniffhold.toml`, which writes build/signoff/sniffhold/spec/table.md) on commit d66318c, whose circuits and RF, wake-up, power and power-down benches are those committed here, at the corners named. The thresholds figure is from `signoff sim signoff/sniffhold.toml thresholds --samples 2` with the ramp of 100 dB/us. The agc figure at typical is the committed agc post-processor applied to that sign-off run's waveform (the run's own post-processor counted four passes through a third MODE code as errors, see the design notes). The agc run at slow_cold was stopped before it ended.

| Figure | Limit | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| S21 at 5.2 GHz, modes 1 to 4 (dB) | mode 4 at least 16 | 9.7, 15.7, 19.2, 23.5 | 11.0, 16.9, 20.3, 24.6 | 8.8, 14.9, 18.4, 22.7 |
| Gain span, least step (dB) | at least 9, 2 | 13.8, 3.47 | 13.7, 3.45 | 13.9, 3.49 |
| Rollett K, 0.5 to 15 GHz, four modes | above 1 | 5.47 | 4.87 | 5.36 |
| S11, 5.1 to 5.3 GHz, four modes (dB) | below -10 (stretch) | -29.8 | -27.8 | -27.8 |
| NF at maximum gain, 5.1 to 5.3 GHz (dB) | at most 4.5 | 1.70 | 1.38 | 1.95 |
| Wake-up from stored modes 1, 2, 3 (ns) | at most 300 | 69, 69, 69 | 78, 78, 78 | 62, 62, 63 |
| Wake-up from stored mode 4 | at most 300 ns | not met, mode 3 is taken after wake-up | not met | not met |
| Gain-mode sequence, checkpoints missed | 0 | 0 of 15 | not finished | no figure, the transient stopped at 0.999 us |
| Active power, mode 4 (mW) | at most 16 | 14.3 | | |
| Power-down current (uA) | below 10 (stretch) | | | 9.7 |
| Threshold deviation, worst of 2 seeds (dB) | at most 1 over 30 seeds | | 0.93, 0.41, 0.29 | |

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
