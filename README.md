# Hoyvec

Hoyvec is a 2.4 GHz active vector-modulator phase shifter for one antenna element of a SKY130 phased-array receiver. A coil-less resistive-feedback LNA drives a two-stage RC polyphase filter, which splits the signal into I and Q. Two Gilbert-cell VGAs weight I and Q with 4-bit codes and sign bits, and their currents sum in one shared resistive load. A cascode output stage drives the input of a downconversion mixer, and a beta multiplier with start-up biases every block. Eight phase states at 45 degree steps and two gain levels come from one fixed code table. Codes and signs are pins, and there is no on-chip logic.

```
RFIN_P/N --> LNA --> PPF --+-- I --> VGA I (slices 1, 2, 4, 8) --+
                           |                                     +--> SUM --> OUT --> RFOUT_P/N
                           +-- Q --> VGA Q (slices 1, 2, 4, 8) --+   (shared     (cascode,
                                                                      R load)     R load)
BIAS (beta multiplier and start-up) --> reference currents and common-mode voltages
```

## 1. Results

The table below is from the signoff run recorded in `runs/signoff.md` (commit dc0976e) at the corners tt (1.8 V, 27 C), ss (1.71 V, -40 C, res and cap high) and ff (1.89 V, 85 C, res and cap low). The source column says what each figure was simulated on. "Extracted" means that every block is simulated from its own extracted layout (capacitance only, fingers merged) and the top-level routes as capacitors read from the macro's extraction (`build/top/hoyvec.spice`). signoff's own table calls these figures configured, because the chain's configuration takes them from netlists that the project builds. "Macro" means the whole macro's own flat extraction, in `signoff/hoyvec_top.toml`. "Layout" means a drawn block alone, in its own configuration. "Model" means the Verilog-A model, fitted at each corner from block runs. The last column gives the worst value over the nine crossings recorded in `runs/crossings.md` (supply 1.71 to 1.89 V, -40 to 85 C, res and cap high or low, sf and fs, commit bf74e03), on the same netlists, which no later commit changes.

| Figure | Limit | tt | ss | ff | Status | Source | Worst crossing |
|---|---|---|---|---|---|---|---|
| Maximum gain, 2.40-2.48 GHz (dB) | at least 8 | 19.81 | 20.38 | 18.74 | met | extracted, `runs/signoff.md` | 16.19 (fs, 1.71 V, 85 C, res low) |
| RMS phase error (deg) | at most 8 | 1.16 | 0.47 | 0.39 | met | extracted, `runs/signoff.md` | 1.17 |
| RMS phase error, 30 mismatch samples at tt (deg) | at most 8 | 1.52 worst |  |  | met | extracted, `runs/signoff.md` |  |
| RMS gain error (dB) | at most 1.2 | 0.24 | 0.29 | 0.22 | met | extracted, `runs/signoff.md` | 0.28 |
| RMS phase error, min-gain states (deg) | at most 8 | 0.49 | 1.07 | 0.59 | met | extracted, `runs/signoff.md` | 1.63 |
| RMS gain error, min-gain states (dB) | at most 1.2 | 0.22 | 0.25 | 0.23 | met | extracted, `runs/signoff.md` | 0.27 |
| Gain control range (dB) | at least 10 | 12.67 | 12.75 | 12.51 | met | extracted, `runs/signoff.md` | 12.43 |
| Input 1 dB compression (dBm) | at least -24 | -18.67 | -20.65 | -17.11 | met | extracted, `runs/signoff.md` | -20.09 |
| Noise figure at 2.44 GHz (dB) | at most 8 | 7.26 | 6.55 | 7.68 | met | extracted, `runs/signoff.md` | 8.95 (ss, 1.71 V, 85 C, res high); over 8 dB at 85 C with tt and ss transistors at both ends of the supply range and with ff at 1.71 V; besides the crossings of `runs/crossings.md` it fails at tt, 1.71 V; tt, 1.89 V; and ss, 1.89 V |
| Supply power (mW) | at most 45 at tt | 42.3 | 29.5 | 59.0 | met | extracted, `runs/signoff.md` (tt) and `runs/crossings.md` (ss, ff) | 56.0 (tt, 85 C, res low) |
| Supply power, 30 mismatch samples at tt (mW) | at most 45 | 43.96 worst |  |  | met | extracted, `runs/signoff.md` |  |
| Settings in place, whole chain | 16 | 16 | 16 | 16 | met | extracted, `runs/signoff.md` | 16 |
| LNA modulus margin | at least 0.5 | 0.927 | 0.931 | 0.924 | met | extracted, `runs/signoff.md` | 0.918 |
| Bias current loop modulus margin | at least 0.5 | 0.641 | 0.646 | 0.630 | met | extracted, `runs/signoff.md` | 0.586 |
| Bias start-up ratio, whole chain, 10 ns and 10 us ramps (worst) | 0.95 to 1.05 | 0.9994 | 0.9989 | 1.0005 | met | extracted, `runs/signoff.md` | 0.998 |
| Operating margin, smallest vds - vdsat (mV) | at least 100 | 173 | 134 | 198 | met | extracted, `runs/signoff.md` | 76 (fs, 1.71 V, 85 C, res low) |
| Model agreement, per-state phase, 24 settings (deg) | at most 3 | 0.47 | 0.33 | 0.70 | met | model against extracted, `runs/signoff.md` | |
| Settling after a change of the settling bench, gain and phase against ac at 10 ns (dB, deg) | at most 0.2 and 2 at tt | 0.050, 0.100 | 0.060, 0.073 | 0.059, 0.449 | met | extracted, `runs/signoff.md` (tt) and `runs/crossings.md` (ss, ff) | 0.179, 0.47 |
| Output common-mode step after a code change (mV), and its return within 20 mV (ns) | no limit | 161, 6.2 | 175, 6.6 | 167, 5.4 | recorded | extracted, `runs/crossings.md` | 192, 7.8 (ff, 1.89 V, 85 C, res high) |
| S11 (dB), stretch | at most -9 | -7.98 | -6.77 | -9.21 | missed | extracted, `runs/signoff.md` | -6.19 |
| IIP3 (dBm), stretch | at least -14 at tt | -8.87 |  |  | met | extracted, `runs/signoff.md` |  |
| Macro's maximum gain (dB), own row of the macro | at least 8 | 19.79 | 20.35 | 18.71 | met | macro, `runs/signoff.md` |  |
| Macro's RMS phase error (deg), own row of the macro | at most 8 | 1.16 | 0.47 | 0.39 | met | macro, `runs/signoff.md` |  |
| VM core gain, I code 15 (dB), own row of the drawn core | at least 2.5 | 5.23 | 5.05 | 5.48 | met | layout, `runs/signoff.md` |  |
| VM core net I-to-Q coupling (fF), own row of the drawn core | at most 1 | 0.068 | 0.068 | 0.068 | met | layout, `runs/signoff.md` |  |
| LNA gain into the filter (dB), own row of the drawn LNA | at least 14.29 | 15.75 | 15.43 | 15.71 | met | layout, `runs/signoff.md` |  |
| Filter I/Q phase error, 2.40-2.48 GHz (deg), own row of the drawn filter | at most 1.5 | 0.09 | 2.29 | 1.46 | missed at ss | layout, `runs/signoff.md` |  |
| Filter I/Q gain error, 2.40-2.48 GHz (dB), own row of the drawn filter | at most 0.3 | 0.002 | 0.0003 | 0.003 | met | layout, `runs/signoff.md` |  |
| Output stage gain into the mixer input (dB), own row of the drawn stage | at least 5.88 | 7.62 | 8.53 | 6.36 | met | layout, `runs/signoff.md` |  |
| Bias start-up ratio, bias alone, 10 ns and 10 us ramps (worst) | 0.95 to 1.05 | 1.0050 | 0.9926 | 0.9966 | met | layout, `runs/signoff.md` |  |

The crossings give the figures below, from `runs/crossings.md` (extracted). The rows bind the locked corners, and the crossings are recorded.

| Crossing | Supply power (mW) | Operating margin (mV) | Noise figure (dB) | Settling gain error at 10 ns (dB) | Output common-mode step (mV) | S11 (dB) |
|---|---|---|---|---|---|---|
| ss, 1.71 V, 85 C, res high | 36.9 | 128 | 8.95 | 0.119 | 182 | -6.19 |
| ff, 1.71 V, 85 C, res low | 49.3 | 118 | 8.10 | 0.086 | 136 | -8.85 |
| ff, 1.89 V, 85 C, res high | 41.4 | 189 | 7.84 | 0.090 | 192 | -6.81 |
| ss, 1.71 V, -40 C, res low | 41.4 | 104 | 6.38 | 0.036 | 147 | -9.36 |
| ff, 1.89 V, -40 C, res low | 47.3 | 217 | 5.49 | 0.026 | 165 | -10.47 |
| sf, 1.8 V, 27 C | 42.3 | 154 | 7.20 | 0.048 | 148 | -7.99 |
| fs, 1.8 V, 27 C | 42.3 | 149 | 7.35 | 0.054 | 174 | -7.95 |
| tt, 1.8 V, 85 C, res low | 56.0 | 139 | 8.26 | 0.096 | 140 | -8.79 |
| fs, 1.71 V, 85 C, res low | 50.9 | 76 | 8.78 | 0.179 | 158 | -8.55 |

The operating margin is the smallest vds - vdsat of every conducting MOS of the whole chain, with its real loads, at max gain (state 1) and at the lightest setting (I 3, Q 0), leaving out only the bit switches, the off pull-ups and the start-up devices. Every block holds at least 133 mV at the locked corners. At fs, 1.71 V, 85 C, res low the tail of the bias block's error amplifier and the VM pairs keep 76 and 79 mV.

The output stage's current follows VDD/R from a loop in the bias block, so the drop on its poly loads stays near 0.55 V at every corner, and its gates are biased at 0.78 VDD (VCM_OUT). VCM_OUT comes from a 35 uA poly divider decoupled by about 80 pF of nfet gate, which takes the charge that a code change puts through the coupling capacitors. The VM core keeps the constant-gm law, because the same VDD/R law there raised the noise figure at ff to 8.04 dB (design note 1.7). Over the 30 mismatch samples at tt the supply power reaches 43.96 mW at worst, with a standard deviation of 0.73 mW (`runs/signoff.md`), because the bias holds down the spread of the reference currents that the LNA and the VM core follow (design note 1.11). The supply power is stated at ss and ff and at every crossing for the record, and only tt is bound. The largest is 59.0 mW at ff and 56.0 mW at tt, 85 C, res low, over the 55 mW target that was set for these corners.

On the settling bench, whose 16 changes alternate max-gain and min-gain settings every 40 ns, every setting settles within 10 ns at every locked corner and crossing. A change into min gain from a setting held longer settles more slowly, and at fs, 1.71 V, 85 C, res low it misses 0.2 dB at 10 ns (datasheet section 4.2). At tt, after each of the settling bench's changes of 11 to 19 conducting units, every setting is within 0.050 dB and 0.100 degrees of its ac value 10 ns after the change, and the slowest settles in 7.4 ns. The worst crossing is fs, 1.71 V, 85 C, res low, with 0.179 dB at 10 ns. A code change also steps the output common mode, because the VM core's total current moves with the code and the coupling capacitors carry the summing node's step to the output pair's gates. The step, taken as one-cycle means against the level at the end of the 40 ns slot, is 161 mV at tt and at most 192 mV, and the common mode is back within 20 mV after 6.2 ns at tt and at most 7.8 ns. The mixer's input sees that step.

Every block is drawn, and the five are placed and wired as one macro of 391.72 x 314.00 um with its LEF (`layout/hoyvec.tcl`). Each block and the macro have no DRC error and an LVS match in their own configurations: the VM core (15,302 um2, `signoff/hoyvec_vm.toml`), the LNA (12,452 um2, `signoff/hoyvec_lna.toml`), the filter (11,093 um2, `signoff/hoyvec_ppf.toml`), the output stage (4,249 um2, `signoff/hoyvec_out.toml`), the bias (34,103 um2, `signoff/hoyvec_bias.toml`) and the macro (123,000 um2, `signoff/hoyvec_top.toml`, which also judges the LEF). Every configuration ends with SIGNOFF PASS but the filter's, which ends with SIGNOFF OPEN: its own I/Q phase row misses the 1.5 degree target of the plan at ss and stands in `signoff/pending`, because the specification places its poles at the band edges. The macro's own flat extraction gives a maximum gain and an RMS phase error within 0.03 dB and 0.01 degrees of the chain's figures at every corner. The model agrees with the transistors within 0.70 degrees of phase and 0.25 dB of gain at the eight max-gain states, the eight min-gain states and eight signed code pairs outside the code table, at every corner, and its input 1 dB compression point lies within 0.40 dB of the compression bench's (`runs/signoff.md`). The planted Q-polarity fault turns the agreement to about 180 degrees at every corner, and the row catches it. S11 was given up for the noise figure. Outside the locked corners the noise figure is over 8 dB at 85 C with tt and ss transistors at both ends of the supply range and with ff at 1.71 V; besides the crossings of `runs/crossings.md` it fails at tt, 1.71 V; tt, 1.89 V; and ss, 1.89 V. `runs/noise_attempts.md` section 6 analyses why. Open items are listed in `signoff/pending`.

## 2. Use

Two commands cover normal work:

- `make sim` runs the whole chain at typical and prints the gain and phase of every setting, from the ac and chain benches.
- `make test` is the check that CI runs. It builds the Verilog-A model, runs the measurement tests, builds the layout of every block and of the macro with its LEF, the merged-finger extraction of each, and the benches' top level with the macro's wiring, then runs `signoff run` in full on `signoff/hoyvec.toml` (the chain and the model), on the configuration of each drawn block alone (`hoyvec_bias`, `hoyvec_lna`, `hoyvec_out`, `hoyvec_ppf` and `hoyvec_vm`) and on `signoff/hoyvec_top.toml` (the macro), then prints `signoff/pending`.

Longer runs are make targets whose results are recorded: `make record` writes `runs/signoff.md`, `make crossings` writes `runs/crossings.md` (`JOBS` sets its cores), `make sweep` runs the 961 signed weight pairs on the model fitted at tt into `runs/sweep.csv` and `runs/sweep.md`, `make band` writes the gain and phase of every setting across the band at tt, ss and ff into `runs/band.csv`, and `make plots` draws the datasheet's figures from those records, the drawn layouts and the macro's LEF. The datasheet is `doc/datasheet.rst`.

The model (`model/hoyvec.va`, module `hoyvec_model`, with the pins of `hoyvec`) is compiled by `make model` into `build/model/hoyvec.osdi`. The model bench writes its fitted card, `hoyvec_fit.mod`, into each corner's run folder.

The project needs `signoff`, the sign-off tool of this design flow, together with ngspice 45, OpenVAF, Magic, Tcl 8.6 with tcllib, and the SKY130 kit under `$PDK_ROOT`. `make plots` also needs gnuplot from Debian's gnuplot-nox, which it installs when it is missing, and KLayout's Python module under `$PYTHON_EXE`. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. One bench at one corner runs with `signoff sim signoff/hoyvec.toml BENCH --corner tt`.

## 3. Pins

The top-level subcircuit `hoyvec` (`circuits/hoyvec.spice`) has the pins below.

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V |
| RFIN_P, RFIN_N | input | RF input from a 100 ohm differential source, AC-coupled inside |
| RFOUT_P, RFOUT_N | output | RF output into the mixer input |
| I_B0 to I_B3 | input | I code, binary, I_B3 is the most significant bit |
| I_SGN, I_SGN_B | input | I sign, true and complement |
| Q_B0 to Q_B3 | input | Q code |
| Q_SGN, Q_SGN_B | input | Q sign, true and complement |

Control pins swing between VSS and VDD. Each is decoupled inside by a 2 pF MIM, so a driver with 500 ohm of output resistance settles within a few nanoseconds. The pins lie on the macro's lower edge, but RFOUT_P and RFOUT_N on its upper edge. Their positions are in section 7.1 of the datasheet and in the LEF that `make layout` writes (`build/layout/hoyvec.lef`).

## 4. Code table

The phase of a state is atan2(Q weight, I weight), with Q leading I by 90 degrees. The sign pins of a VGA at code 0 keep their previous value.

| State | Phase (deg) | I sign, code (max gain) | Q sign, code (max gain) | I, Q codes (min gain) |
|---|---|---|---|---|
| 0 | 0   | +, 15 | +, 0  | 3, 0 |
| 1 | 45  | +, 11 | +, 11 | 2, 2 |
| 2 | 90  | +, 0  | +, 15 | 0, 3 |
| 3 | 135 | -, 11 | +, 11 | 2, 2 |
| 4 | 180 | -, 15 | +, 0  | 3, 0 |
| 5 | 225 | -, 11 | -, 11 | 2, 2 |
| 6 | 270 | +, 0  | -, 15 | 0, 3 |
| 7 | 315 | +, 11 | -, 11 | 2, 2 |

## 5. Repository

The repository is organised as follows.

| Folder | Contents |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit a block, and the top level |
| `benches/` | ngspice decks and command benches, named as their bench, with the shared fixture, the pin-sequence generator, the writer of the benches' top level and the scripts that record long runs |
| `measure/` | Tcl measurements: raw-file reader, sine fits, figures, the model fit and the bench scripts |
| `model/` | the Verilog-A behavioural model |
| `layout/` | Magic Tcl scripts that draw each block and place and wire the macro, their shared steps, the merged-finger extraction, and the layout picture script |
| `signoff/` | sign-off configurations, the copy of the locked limits, and the pending list |
| `tests/` | measurement tests, their cases, and the planted faults |
| `doc/` | datasheet, design review, design notes, the link-budget and plot scripts, and the plots |
| `runs/` | recorded sign-off runs, crossed corners, noise attempts, the model sweep and the band curves |
