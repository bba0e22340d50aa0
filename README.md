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

The figures below come from the sign-off run of commit 4149da4 (`signoff run signoff/sniffhold.toml` on this machine; `signoff run signoff/lna_core.toml` of commit e0ac786 for the core row), unless a row says otherwise. An earlier sign-off run of commit e0ac786, before the model ramp's 5 ps step, gave the same figure for every row but the model's. Since commit 4149da4 only documents, the pending list and the datasheet text changed. lna_core is drawn (build/gds/lna_core.gds from `make layout`), so every macro bench runs its extracted netlist, capacitance only. The other blocks are schematics. The sign-off run prints its figures in build/signoff/sniffhold/spec/table.md. That table marks the macro's rows as met on the schematic, since the macro is not drawn as a whole; the core netlist that its benches run is build/signoff/sniffhold/netlists/lna_core.spice, extracted by Magic. The datasheet (doc/datasheet.rst) gives every mode at every corner. The RF benches other than the model read the swing at c1 about 1 dB high with ngspice's own time step, so their absolute ramp levels lie about 1 dB low (design notes 7.17).

The planted faults are caught in that run: the swapped ladder taps give an order error in the flash bench at every corner, the logic fault (a hold one cycle short) gives failures in the logic bench, and the core's planted layout fault fails LVS. The model fault, a ladder segment written ten times too short, fails the T1-swing row, so all three faults of the macro are caught. The fading records of the envelope model are in doc/fading.rst. Rows that are not met are listed with their reasons in `signoff/pending`, which CI prints.

The drawn core measures 491 x 128 um. Its layout is shown below (doc/plots/lna_core_layout.png, written by `make layout-plot`). signoff/lna_core.toml holds the core's DRC, LVS, extraction and its gain row, and a planted layout fault that LVS catches.

![lna_core layout](doc/plots/lna_core_layout.png)

## 2 Set-up

Sniffhold needs the machine image's ngspice 45, Icarus Verilog, Yosys, the IHP SG13G2 PDK under `PDK_ROOT` and the sign-off command `signoff`. The set-up target installs the Debian and Python packages that the project uses (make, patch, numpy, scikit-rf, gdstk, matplotlib and pytest). These two commands run the main job and the tests on a fresh machine:

```
make setup agc     # the agc bench of the whole macro at the typical corner
make setup test    # the controller views and the pytest suite
```

`make layout` draws the core into build/gds/lna_core.gds, `make signoff` runs the whole sign-off, `make crossings` runs the shortest benches at the crossing corners into doc/crossings.rst, `make burst` records the largest burst in mode 4 into doc/burst.rst, `make linearity` records P1dB and IP3 into doc/linearity.rst, `make fading` records the envelope model's fading runs into doc/fading.rst, `make flow` runs the controller's OpenROAD flow into build/flow, `make datasheet DATASHEET_RUN=...` writes doc/datasheet.rst and its plots from the sign-off run in build/signoff/sniffhold, and `bash .ci/run` runs CI. Crossings, burst, linearity and fading run outside CI.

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
| logic/ | the controller's self-checking logic bench with its reference model, and its reset test |
| flow/ | the stock OpenROAD flow of the controller (`make flow`) and its constraints |
| model/ | the envelope model of the gain loop, its model bench and the fading records (`make fading`) |
| benches/ | the ngspice decks of the sign-off benches, and block decks in benches/blocks/ |
| layout/ | the gdstk script that draws lna_core from the kit's PCells, and `make layout` |
| crossings/ | the crossing corners of `make crossings` |
| burst/, linearity/ | the configurations and make rules of `make burst` and `make linearity` |
| sniffhold/ | the measurement code that the benches run |
| scripts/ | the sizing-table sweep of npn13G2 (`make tables`), the datasheet generator (`make datasheet`) and the set-up script |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | the pytest suite and its inputs |
| doc/ | the datasheet, the design review, the design notes, the records and the plots |
