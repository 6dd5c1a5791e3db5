# vitsense-column

vitsense-column is one read column of an L1 SRAM on IHP SG13G2, designed at transistor level with sg13_lv devices for a 1.08 to 1.32 V supply and -20 to 105 C. It contains 16 six-transistor cells on one bitline pair, a precharge and equalizer, a write driver, and a sense path in which an NMOS preamplifier drives a StrongARM sense latch and a NOR set-reset output latch behind two input inverters. Switches cut the bitlines off the preamplifier as the latch fires, so the latch's kick stays off the bitlines. A synthesisable SystemVerilog sequencer, clocked from outside, orders precharge, word line, write and sense.

A timed real-number SystemVerilog model of the column (model/column.sv) stands beside the transistors. Its parameters are fitted at each corner to block simulations of the cells and of the extracted core, and its sense delay is held within 15 % of the extracted transistors'. The reference manual of the IP is doc/datasheet.rst.

The preamplifier is what sets the column apart from a latch-only sense path. Its NMOS pair runs in weak inversion on a long-channel current-source tail mirrored from a 10 uA reference, and its PMOS loads are held in triode with their gates at VSS. The loads drop 0.11 to 0.18 V over the corners (preamp bench, schematic, CI), so the pair stays saturated with both inputs at VDD, and the tail's high output resistance keeps the output common mode, the gain and the offset nearly constant while the bitlines droop. The latch therefore decides at a fixed common mode on an amplified split.

## Block diagram

```
 WL[15:0] ──► 16 bitcells ──┬── BL ───────────┬──────────────► isolation BLP ──► PAIRP
                            └── BLB ──────────┼──┬───────────► isolation BLN ──► PAIRN
 PRE_B ──► precharge and equalize      write driver ◄── WE, DIN

 SAE ──► isolation: switches open, then SAED rises
 IBIAS ──► bias mirror ── VBN ──► preamp (weak-inversion pair on PAIRP, PAIRN, long-L tail, triode loads) ◄── PAE
                                      │ PREP, PREN
                                      ▼
                SAED ──► sense latch (StrongARM, reset to VDD while SAED is low)
                                      │ OUTP, OUTN
                                      ▼
               RST_B ──► output latch (inverters, NOR set-reset) ──► DOUT

 CLK, RST_N, REQ, WRITE, ADDR[3:0], DIN ──► sequencer ──► PRE_B, WL[15:0], WE, DIN, PAE, SAE, RST_B
 drawn core (sense_core): bias, isolation, preamp and sense latch
```

## Results

Each figure names its view and its run. "Extracted" means the sense core drawn by layout/sense_core.py and extracted by the sign-off (capacitance only) inside the bench, with the other blocks as schematics; "schematic" means every block as its hand-written schematic, with junction areas. The core's schematic carries no estimated wire capacitors since it was drawn, because LVS refuses ideal elements, and the extracted core carries the real wiring. The CI run is `signoff run signoff/column.toml` and `signoff run signoff/sense_core.toml` as .ci/run makes them on this revision. The sign-off's tables label every row of signoff/column.toml "met on the schematic", because that configuration is of kind models; its run logs and the cells.spice of each run show that the benches that hold the core simulate "sense_core, extracted by Magic".

### Specification rows

| Row | Limit | View, run | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|---|---|
| Wrong reads of the checkerboard (function, function_typical) | 0 | extracted, CI | 0 | 0 | 0 | 0 | 0 |
| Read access, word line to DOUT (ns) | 3.0 | extracted, CI | 1.49 | 1.82 | 1.35 | 1.63 | 1.63 |
| Read access (ns) | 3.0 | schematic, R1 | 1.42 | 1.70 | 1.30 | 1.55 | 1.53 |
| Sense delay, 50 mV split, slower polarity (ps) | 700 | extracted, CI | 331 | 546 | 238 | 429 | 420 |
| Sense delay (ps) | 700 | schematic, R1 | 257 | 418 | 193 | 347 | 323 |
| Sense energy per read (fJ) | 350 | extracted, CI | 336.3 | | | | |
| Sense energy per read (fJ) | 350 | schematic, R1 | 307.1 | | | | |
| Offset sigma, 30 samples (mV) | 8 | extracted, CI (tt, ff_hot) and R2 | 4.03 | 3.58 | 4.75 | 3.79 | 3.80 |
| Offset sigma, 30 samples (mV) | 8 | schematic, R3 | 5.43 | | 6.28 | | |
| Offset shift for 200 mV droop, worst of 30 (mV) | 3 | extracted, CI (tt, ff_hot) and R2 | 0.39 | 0.23 | 0.70 | 0.23 | 0.63 |
| Offset shift, worst of 30 (mV) | 3 | schematic, R3 | 0.27 | | 0.74 | | |
| Offset sigma, stretch (mV) | 5 | extracted, CI and R2 | 4.03 | 3.58 | 4.75 | 3.79 | 3.80 |
| Kickback on a floating bitline, stretch (mV) | 5 | extracted, CI | 1.04 | 1.21 | 0.85 | 1.67 | 0.95 |
| Kickback, stretch (mV) | 5 | schematic, R1 | 2.45 | 1.82 | 3.15 | 1.87 | 3.04 |
| Model sense delay against the extracted transistors, 50 mV split (%) | 15 | model and extracted, CI | 0.62 | 1.53 | 0.19 | 1.29 | 0.63 |
| Failed checks of the sequencer bench around the model | 0 | Icarus, CI | 0 | | | | |
| Sequencer outputs unknown after reset (bits) | 0 | Icarus, CI | 0 | | | | |
| Routing and DRC markers after the stock OpenROAD flow | 0 | sequencer layout, CI | 0 | | | | |
| Worst slack of every check, slow / fast Liberty corner, 5 % derate (ns) | 0 or more | sequencer layout, CI | 0.009 / 0.119 | | | | |

Both stretch rows are met on the extracted core at every corner. The offset rows run their 30 fixed-seed samples at tt and ff_hot in CI, and `make offset-corners` runs the other three corners (R2). A sigma from 30 samples has a 95 % interval of 0.80 to 1.34 times the figure (chi-square with 29 degrees of freedom):

| Offset sigma, 95 % interval (mV) | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| extracted, CI and R2 | 3.21 to 5.42 | 2.85 to 4.81 | 3.78 to 6.38 | 3.02 to 5.10 | 3.03 to 5.11 |
| schematic, R3 | 4.32 to 7.30 | | 5.00 to 8.44 | | |

Every upper bound on the extracted core lies under the binding 8 mV. The schematic draws its mismatch for other devices than the extracted netlist, whose devices are numbered in another order, so its samples are a second draw of the same design: at ff_hot the two give 4.75 and 6.28 mV, 5.57 mV pooled over 60 samples (4.72 to 6.80 mV). The stretch row is therefore met by CI's figures and not in expectation at ff_hot, and the schematic's draw would miss it. doc/failures.rst records the three changes tried for it and why the pair and the latch cannot grow further. Without mismatch the extracted core has a systematic offset of -0.18 mV at tt, -0.14 mV at ss_cold, -0.25 mV at ff_hot, -0.14 mV at sf_cold and -0.10 mV at fs_hot (R4).

### Rows of the project

| Row | Limit | View, run | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|---|---|
| Bitline common mode at SAE against its intended level, sense bench (mV) | 3 | extracted, CI | 0.10 | 0.38 | 0.95 | 0.77 | 0.58 |
| The same, offset bench, worst of 30 samples (mV) | 3 | extracted, CI and R2 | 1.29 | 1.67 | 2.12 | 1.93 | 1.07 |
| Preamplifier gain, bitlines at VDD | 2 or more | schematic, CI | 2.54 | 3.08 | 2.13 | 2.76 | 2.72 |
| Preamplifier gain, bitlines 200 mV down | 2 or more | schematic, CI | 2.65 | 3.13 | 2.29 | 2.81 | 2.96 |
| Pair drain-source voltage, inputs at VDD (kT/q) | 5 or more | schematic, CI | 12.6 | 17.9 | 6.9 | 17.2 | 5.8 |
| Sense latch offset alone, 30 samples (mV) | 7 | schematic, CI | 6.15 | | 6.46 | | |
| N+ areas outside NWell beyond 20 um of a substrate tie (LU.b) | 0 | drawn core, CI | 0 | | | | |
| Spaces beside wide metal below the wide-metal rules | 0 | drawn core, CI | 0 | | | | |
| Items in the kit's antenna deck report | 0 | drawn core, CI | 0 | | | | |
| Cell read current that the model uses (uA) | 20 or more | cells schematic, core extracted, CI | 46.6 | 28.4 | 60.3 | 32.2 | 36.0 |
| Preamplifier gain that the model uses (V/V) | 2 or more | extracted, CI | 2.52 | 3.06 | 2.11 | 2.74 | 2.70 |
| Model's latch input against PREP - PREN at SAE (%) | 10 | model and extracted, CI | 3.96 | 6.01 | 2.25 | 5.03 | 6.09 |
| Model sense delay at a 20 mV / 200 mV split (%) | 15 | model and extracted, CI | 0.15 / 2.11 | 0.69 / 3.47 | 0.24 / 1.32 | 0.10 / 3.13 | 0.17 / 2.74 |
| Model cases of illegal controls and timing not driven to X | 0 | Icarus, CI | 0 | | | | |
| Reset assertion slack, slow / fast Liberty corner (ns) | 0 or more | sequencer layout, CI | 0.024 / 0.380 | | | | |
| Bitline below VDD before each read, column bench (mV) | | extracted, CI | 7.8 | 8.2 | 5.6 | 6.6 | 9.5 |
| Output latch, SAE to DOUT, sense bench (ps) | | extracted, CI | 494 | 826 | 351 | 632 | 637 |
| DOUT from the clock edge that starts cycle 2, column bench (ns) | | extracted, CI | 0.59 | 0.95 | 0.43 | 0.75 | 0.74 |

The specification's rows stand in signoff/column.limits.toml, a copy of the locked limits, and the drawn core's sense row in signoff/sense_core.limits.toml. The project's rows follow the design review (doc/design_review.rst). The last three lines hold no limit. The project also holds the block budgets of the cell, precharge, write driver and sense latch as rows at every corner (schematic), and rows for the sequencer's table and DIN capture. Rows that are not met or not built yet stand in signoff/pending, which CI prints: the output latch misses its 100 ps block budget, and the tail carries more than its 20 uA budget, neither of which holds a limit (doc/failures.rst).

Sense energy counts the supply of the sensing blocks and, at each enable pin (SAE, PAE and RST_B), the charge that the enable draws into the column: 14.6 fJ of the 336.3 fJ at tt (extracted, CI), 13.7 fJ of it SAE's.

### Thinnest margins

| Block | Thinnest margin | Where |
|---|---|---|
| Column | sense energy 336.3 fJ against 350 fJ (4 %) | tt, extracted, CI |
| Sense path | offset sigma 4.75 mV against the stretch row's 5 mV (5 %), upper bound 6.38 mV against 8 mV | ff_hot, extracted, CI |
| Preamplifier | gain 2.13 against 2 (6 %); drain-source voltage 5.62 kT/q against 5 (12 %) | ff_hot, schematic, CI; ff, 1.08 V, 105 C, R5 |
| Isolation | kickback 1.67 mV against 5 mV | sf_cold, extracted, CI |
| Sense latch | offset alone 6.46 mV against 7 mV (8 %); decision 211 ps against 300 ps with 100 mV in | ff_hot and ss_cold, schematic, CI |
| Cells | read current 28.4 uA against 20 uA; write pull 283 ps against 400 ps | ss_cold and ss_cold, CI |
| Sequencer | recovery slack 0.009 ns | slow Liberty corner, CI |

### Crossings of the supply and temperature ranges

`make crossings` (R5) runs the shortest bench of each block once at three crossings of the ranges: the cell, preamplifier and latch benches on the schematic and the sense bench on the extracted core. Every block works at each, and both stretch figures of the sense bench are met there.

| Figure | ss, 1.08 V, 105 C | ff, 1.08 V, 105 C | ff, 1.32 V, -20 C |
|---|---|---|---|
| Sense delay, extracted (ps) | 546.3 | 330.8 | 216.5 |
| Kickback, extracted, stretch (mV) | 1.22 | 0.80 | 1.03 |
| Output latch, SAE to DOUT, sense bench (ps) | 809.2 | 490.0 | 324.4 |
| Bitline common mode at SAE against its level (mV) | 0.24 | 0.44 | 0.35 |
| Preamplifier gain, bitlines at VDD / 200 mV down | 2.96 / 3.18 | 2.44 / 2.63 | 2.31 / 2.41 |
| Pair drain-source voltage (kT/q) | 8.01 | 5.62 | 15.33 |
| Tail current (uA) | 22.0 | 23.6 | 25.1 |
| Cell read current (uA) | 28.5 | 46.6 | 87.1 |
| Write pull to 100 mV (ps) | 302.9 | 220.6 | 144.3 |
| Precharge residue (mV) | 1.20 | 0.20 | 0.08 |
| Sense latch alone, 100 mV input, schematic (ps) | 198.1 | 130.7 | 87.5 |
| Latch bench wrong or disturbed states | 0 | 0 | 0 |

The thinnest figure is the pair's drain-source voltage at ff, 1.08 V, 105 C, 5.62 kT/q against 5. The design holds no kit resistor or capacitor, so the crossing of passives against transistors does not apply: every resistance and capacitance in it is a transistor or a parasitic of one, and moves with the transistor corner.

### Runs named above

| Run | Command | View |
|---|---|---|
| CI | `.ci/run` on a fresh clone: `signoff run` on signoff/column.toml and signoff/sense_core.toml | extracted core where a bench holds it, other blocks schematic |
| R1 | `signoff sim signoff/column.toml column sense --schematic` at every corner | schematic |
| R2 | `make offset-corners`: the offset bench's 30 samples at ss_cold, sf_cold and fs_hot | extracted |
| R3 | `signoff sim signoff/column.toml offset --schematic --samples 30` at tt and ff_hot | schematic |
| R4 | `signoff sim signoff/column.toml offset --samples 0` at every corner | extracted, no mismatch |
| R5 | `make crossings` | sense bench extracted, other benches schematic |
| R6 | `make model-record OFFSET_VALUES=build/plots/offset/spec/values.csv`, with the offset sigma at tt of the first cut's CI run (5.58 mV), 5000 reads a split | model |

## Drawn core

![sense core](doc/sense_core.png)

layout/sense_core.py draws the sense core (bias, isolation, preamplifier and sense latch) with the kit's PCells into build/gds/sense_core.gds, which `make gds` builds and which is never committed; `make core-png` draws the picture above with layout/plot_core.py. The cell is 6.20 um wide and 58.92 um tall (365.3 um2). That is the two bitcell pitches that the macro plan gives each core, in two tiers of cores, so the drawn core fits the plan's width. The two tiers make the sense band 117.8 um tall, and the far tier's bitlines cross the near core above Metal3, the core's top metal. The columns and the benches' bitline loads carry that line's 4.45 fF.

From the bottom: the tail switches and the bias switch; the tail and bias-diode units in two rows of tail, diode, tail with dummies at both ends; the sense latch, whose halves are mirrored about the centre line and whose output tracks cross once on it so that each output sees the same wiring; the preamplifier pair as a common-centroid quad, A B B A over B A A B, each finger split into two rows, with dummies at both ends; the triode loads, mirrored; the timing chain of the isolation in three cells a side; and, right under the bitline pins, one column a side of the bitline-side dummy, the switch and the pair-side dummy, so the bitlines run about 1.5 um inside the core. Substrate ties run across the cell between the groups, and the PMOS rows sit in NWell with ties. Every port is labelled on metal in the top cell.

SAE enters on the left edge and reaches only the timing chain. ISO and ISOB cross both switch columns on poly and reach the right half of the chain only through the switch gates, so no chain wiring crosses the pair gate lines, which run down over a VDD plate in Metal2 through the chain rows under Metal3 plates. SAED comes down both cell edges on two mirrored Metal3 lines of equal length and reaches the latch's tail gates on poly, below the common-source lines. The extraction gives no coupling from SAE to the bitlines, the pair gates or the common source, 0.02 fF or less from ISO and ISOB to each bitline, and 0.22 fF from SAED to the common source.

The latch input pair stands in one double row of six fingers, A B B A A B, which is the mirror of itself with the inputs swapped, so each input has one end finger and two inner ones and each drain one end column and one inner column. The inner drains cross to their own side between source straps, and the inputs' gate tracks lie between straps, so that each input and each drain has the same neighbours. Copies of the extracted netlist with one coupling changed moved the offset bench's result by 7 to 10 mV a femtofarad, which is why the straps are there.

Each paired gate net carries an antenna diode of the kit's minimum size tied to its gates in Metal1, as the kit's layout rules ask of circuits sensitive to mismatch (IHP SG13G2 OpenSource Layout Rules, section 7.1): dantenna on the latch inputs, and dpantenna in NWell to VDD on the pair gates and the latch outputs. The latch outputs settle at VSS, where the kit's dantenna model stops an ngspice transient. The two diodes of each pair are mirrored about the centre line, and the schematics hold them for LVS. The bitlines reach diffusion through the switches.

signoff/sense_core.toml checks the cell: zero DRC errors in the kit's deck, an LVS match against cells/sense_core.sp with its children, and the sense row on the extracted core at every corner. The project's own script layout/rules.py measures the LU.b substrate-tie distance and the wide-metal spacing rules on the same GDS (bench rules in signoff/column.toml). A substrate tie is P+ active outside NWell that reaches Metal1 through a contact, so a floating P+ island does not count. The bench antenna runs the kit's antenna deck on the same GDS, since the sign-off checks no antennas on drawn cells.

## Model

model/column.sv models the column with real-valued bitlines and follows the circuit's equations. A selected cell discharges the bitline on its 0 side at the read current into the bitline capacitance, and precharge returns both bitlines to VDD. The preamplifier's split moves toward I_tail R tanh(dV / (2 n kT/q)) with its time constant while PAE is high, plus the input-referred offset, the module parameter OFFSET. The sense latch decides t0 + tau ln(V_thr / dV) after SAE rises, with V_thr at half supply and dV the preamplified split at that moment, and DOUT follows the decision after the output latch's delay. A write stores DIN once the word line and WE have overlapped for the write time.

Where the column would give no defined result the model drives DOUT or the stored word to X and prints a line that starts with "column warning:": unknown controls, several word lines, a word line during precharge, a write with unknown DIN or an overlap shorter than the write time, SAE without PAE, IBIAS below half its nominal, SAE with no word line since precharge, and SAE falling before the decision. tb/model_x_tb.sv checks each of these in the logic bench.

The model bench (benches/model.py) measures the parameters at each corner and writes them to column_params.svh in its run folder.

| Parameter | Deck | View |
|---|---|---|
| IREAD, CBL, TWRITE | benches/model/cell.sp: a read of cell 0 beside a probe cell on the same word line, then a write | cells, precharge and write driver schematic, sense core extracted on the bitlines |
| ITAIL, GAIN, RLOAD, TAU_PREAMP | benches/model/preamp.sp: the core's supply current, the differential gain at 1 kHz and its bandwidth, and the split with BLB 400 mV down | extracted core with its latch in reset |
| T0, TAU_LATCH, TOUT | benches/model/latch.sp: four decisions at bitline splits of 25 and 100 mV, whose preamplified splits bracket that of 50 mV | extracted core, output latch schematic |

The bench then runs tb/model_sense_tb.sv in Icarus at the 50 mV split and the sense deck on the transistors in the same command, and prints error_pct. It also compares the model's latch input with PREP - PREN 50 ps before SAE crosses half supply, and the sense delay at 20 and 200 mV splits. No parameter comes from the sense deck. The bench fails if the two latch inputs do not bracket the model's preamplified 50 mV split.

| Figure (CI) | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| Model sense delay (ps) | 328.8 | 537.6 | 237.2 | 423.6 | 417.6 |
| Extracted transistors (ps) | 330.9 | 546.0 | 237.6 | 429.1 | 420.3 |
| Model read access, word line to DOUT (ns) | 1.492 | 1.809 | 1.346 | 1.628 | 1.627 |
| Bitline capacitance (fF) | 16.6 | 17.8 | 16.7 | 17.9 | 16.4 |
| Preamplifier time constant (ps) | 498 | 628 | 428 | 509 | 664 |
| t0 / tau (ps) | 304.2 / 15.0 | 490.4 / 34.0 | 216.3 / 11.1 | 383.9 / 26.7 | 390.3 / 18.7 |

The bitline capacitance is the one a cell sees over the first 50 mV of a read. The pair's gates lie behind the isolation switches (about 7 kOhm into 25 fF), so they fill later and do not count in it.

The sequencer's bench uses the typical set in model/typical, written by `make model-params`.

Run R6 reads the model 5000 times at each of 13 bitline splits, each read with an input offset drawn from the offset sigma at tt of the first cut (5.58 mV), with the first cut's typical parameters; it was not run again for this core. The error count follows the Gaussian expectation at every split, from 1955 errors at 1.58 mV (1943 expected) to one at 20.5 mV and none above. The datasheet holds the table.

## Sequencer flow

flow/run.sh takes the sequencer through the kit's stock OpenROAD flow at 1 GHz with the slow and fast Liberty corners (CORNERS = slow fast) and clock tree leaves of at most 8, and then times the routed design at each corner with only that corner's library loaded, the 5 % derate of flow/sequencer.sdc and an extraction whose RC is scaled by 1.11 at the slow corner and 0.89 at the fast one. The inputs are taken to come from the user's flip-flops 0.36 ns after the clock at most. The rising edge of RST_N is a false path, because the release reaches the registers only through the reset synchroniser. Its fall is timed: the SDC holds a setup data check from RST_N, 0.36 ns after the clock at most, to every clear pin it drives, against the next edge at that register, and flow/timing.tcl times clears that RST_N reaches only through another register's clear with OpenSTA's clear arcs enabled. The flow prints setup, hold, recovery, removal, reset assertion and the port timing apart. Routing markers, the kit's DRC deck and antenna checks give the violations figure. The deck's 15 global density markers (Activ, GatPoly, Metal1 to Metal5, TopMetal) are printed as density_markers and not counted, because density is met by the fill of the whole chip and cannot be met by a block of 156 cells.

## Planted faults

| Fault | Slip | Caught by |
|---|---|---|
| tests/faults/tail_minimum_length.patch | the four preamplifier tail units typed at 0.13 um instead of 1 um, in the schematic and the layout script; the GDS is rebuilt | row preamp_gain fails (gain about 0.6) |
| tests/faults/dropped_tail_via.patch | the vias between the tail switch columns and the tail strap left out of the layout script; the GDS is rebuilt | LVS of signoff/sense_core.toml fails |
| tests/faults/load_half_length.patch | the two triode loads of the preamplifier typed at 0.5 um instead of 1 um, in the schematic and the layout script; the GDS is rebuilt | row model_preamp_gain fails, with the model's gain below 2 |
| tests/faults/din_every_clock.patch | the sequencer loads DIN_Q at every edge instead of with the request | row din_capture fails |
| tests/faults/reset_through_synchroniser.patch | the sequencer's registers cleared through the reset synchroniser alone instead of straight from RST_N | row flow_reset_assert_slow fails (-0.276 ns, flow bench on a patched copy) |

## Use

| Command | What it does |
|---|---|
| `make gds` | draws the sense core into build/gds/sense_core.gds |
| `make sim` | builds the sequencer and the core and runs the column bench at tt (`make sim CORNER=ss_cold` for another corner) |
| `make check` | runs the tests of the project's measurement and rule code |
| `make signoff` | runs the whole sign-off of signoff/sense_core.toml and signoff/column.toml |
| `make offset-corners` | the offset bench's 30 samples at ss_cold, sf_cold and fs_hot, on the extracted core, outside CI (`JOBS=8` by default) |
| `make crossings` | the cell, preamp, latch and sense benches at ss 1.08 V 105 C, ff 1.08 V 105 C and ff 1.32 V -20 C, outside CI |
| `make core-png` | draws doc/sense_core.png from the GDS |
| `make model-params` | runs the model bench at tt and copies its parameters to model/typical, which the sequencer bench uses |
| `make model-record` | read errors of the model against bitline split over many reads, each with an offset drawn from the measured sigma, outside CI (`OFFSET_VALUES` names the values.csv of a run that holds offset_sigma at tt) |
| `make flow` | the sequencer through the kit's stock OpenROAD flow into build/flow |
| `make plots` | the runs behind the datasheet's curves into build/plots, then doc/plots.py draws doc/sense_delay_split.png, doc/offset_histogram.png and doc/preamp_gain_cm.png |

CI (`.ci/run`) installs what it needs, builds the sequencer and the drawn core from source, runs `signoff run` on each configuration in signoff/, prints signoff/pending and runs `make check`. It takes about 15 minutes on 8 cores (920 s in the CI run of this revision), most of it the 60 offset runs on the extracted core and the model bench. On this revision both configurations end in SIGNOFF PASS, and both stretch rows are met; signoff/pending holds the two unmet block budgets.

The project needs these tools on the machine: `signoff` (the project's sign-off command), ngspice 45 with OSDI and the d_cosim Icarus interface, Icarus Verilog, KLayout with its Python module, OpenROAD and Yosys with the stock OpenROAD flow scripts under `FLOW_HOME`, Python 3 with pytest, and the IHP SG13G2 kit under `PDK_ROOT`. `make plots` also needs matplotlib. `signoff run` ends with its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means every failure stands in signoff/pending.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | cells, precharge, write driver |
| VDDS | supply | bias, isolation, preamplifier, sense latch and output latch; tied to VDD in use and kept apart so that sense energy can be measured |
| WL0 to WL15 | input | word lines, active high, one at a time |
| PRE_B | input | precharge and equalize, active low |
| WE | input | write enable, active high |
| DIN | input | write data from the sequencer's register; 1 stores a high on the BL side |
| PAE | input | preamplifier tail enable, active high |
| SAE | input | sense enable, active high; low resets the sense latch |
| RST_B | input | output latch reset, active low; DOUT is 0 after reset |
| IBIAS | input | 10 uA into the pin |
| DOUT | output | read data, 1 when BL was above BLB, held until the next read decides |

## Operation

An operation takes three clock cycles, and every control comes straight from a flip-flop. The sequencer registers REQ, WRITE, DIN and ADDR (predecoded into two one-hot groups of four) at every edge and acts on them one cycle later. A request is taken at an edge that starts cycle 2 or an idle cycle, and its cycle 0 starts at the next edge. The DIN sent to the column holds the value presented with the request from its cycle 0 until the cycle 0 of the next operation. In the table, edges are counted from the one that takes the request.

| Control | Cycle 0 | Cycle 1 | Cycle 2, read | Cycle 2, write |
|---|---|---|---|---|
| Starts at edge | 1 | 2 | 3 | 3 |
| PRE_B | 0 | 1 | 1 | 0 |
| WL[ADDR] | 0 | 1 | 0 | 0 |
| WE | 0 | 1 for a write | 0 | 0 |
| PAE | 1 for a read | 1 for a read | 1 | 0 |
| SAE | 0 | 0 | 1 | 0 |

PAE stays high from one read into the next and falls only at a cycle 0 that starts a write or an idle cycle, so the tail is never switched on while the bitlines float. Reset holds PRE_B and RST_B low and every other control low.

RST_N clears the sequencer at once and is released through two flip-flops, so requests at the first two edges after RST_N rises are ignored. RST_B rises at the third edge, which is the first that can take a request. A write cut by reset leaves its word unknown.

The column bench measures DOUT up to 0.95 ns after the clock edge that starts cycle 2 (ss_cold, extracted core), with the sequencer as RTL whose controls reach the column about 0.1 ns after the edge. The routed sequencer raises SAE at its pin up to 0.85 ns after the edge at the slow Liberty corner, so DOUT must be captured at the edge that ends the cycle after cycle 2, the fifth edge after the one that takes the read. It holds until the next read decides, no earlier than the sixth edge. DIN must be 0 or 1 whenever REQ is high, because it is registered with reads too.

The preamplifier is open loop and the bias is a mirror fed from outside, so no stability or start-up row applies.

## Benches

| Bench | Prints | Circuit |
|---|---|---|
| column | errors, access_ns, clock_to_dout_ns, energy_fj, precharge_mv | the whole column under the sequencer in d_cosim (Icarus), controls through XSPICE bridges with 50 ps edges and sg13g2_buf_4 buffers, IBIAS from a PMOS mirror, DOUT loaded by a flip-flop input and 10 fF, SAE, PAE and RST_B through ammeters at the pins |
| sense | delay_ps, kickback_mv, dout_ps, cm_error_mv | sense core and output latch on bitlines loaded by 16 unselected cells, split set through transmission gates with half-size charge-cancelling dummies that open 300 ps before SAE, the second decision 4 ns after the first one's reset |
| offset | offset_mv, shift_mv, cm_error_mv | sense core and output latch on loaded bitlines, binary search on the split with the output latch reset before every decision, at common modes of VDD and VDD - 200 mV; reltol 1e-5 in its own deck |
| preamp | gain_vdd, gain_droop, pair_vds_kt, tail_margin_mv, itail_ua, vocm_v | bias and preamplifier at DC |
| cell | iread_ua, write_ok, hold_ok, precharge_mv, write_pull_ps and more | bitcells, precharge and write driver on one bitline pair |
| latch | latch_ps_50mv, latch_ps_100mv, latch_ps_200mv, dout_ps, errors | sense latch and output latch behind 10 kOhm sources |
| latch_offset | latch_offset_mv | sense latch and output latch behind 10 kOhm sources at the preamplifier's output common mode, binary search on the split as in the offset bench |
| control | table_failures, din_failures | the sequencer alone in Icarus over 2000 random cycles |
| model | error_pct, latch_input_error_pct, error_20mv_pct, error_200mv_pct, delays and the model's parameters | benches/model.py: the bitline, preamplifier and latch decks of benches/model/ at the corner, the model in Icarus at the 50 mV split, and the sense deck on the transistors |
| logic | failures, reset_unknowns, x_case_failures and counts | the sequencer driving the model in Icarus at 1 GHz (tb/logic_tb.sv), the reset test (tb/reset_tb.sv) and the model's illegal states (tb/model_x_tb.sv) |
| flow | violations, slow_slack_ns, fast_slack_ns, each check apart, reset assertion and port timing | flow/run.sh: the kit's stock OpenROAD flow, then each Liberty corner alone with the 5 % derate |
| rules | lub_violations, wide_metal_violations | layout/rules.py on build/gds/sense_core.gds, once |
| antenna | antenna_violations, antenna_rules | layout/antenna.py: the kit's antenna deck on build/gds/sense_core.gds, once |

The column and sense figures are computed from the waveforms by benches/column_measure.py and benches/sense_measure.py, the offset search is benches/offset_search.ctl, the model's fit and measures are in benches/model.py and benches/model_record.py, the flow's figures come from flow/flow_report.py, the rule counts come from layout/rules.py, and the antenna count is read from the deck's report by layout/antenna.py, which fails when the report is missing or unreadable or disagrees with the deck's exit code. Their tests are in tests/; the rule tests write small layouts with one known violation each into a temporary folder (tests/cases/rule_layouts.py). The measures inside the cell, latch and preamp decks are tested by running each deck on stand-in subcircuits of ideal elements whose figures are known in closed form (tests/test_block_decks.py with tests/cases/preamp_known.sp, latch_known.sp and cell_known.sp). Not covered there: a nonzero error count of the latch deck (every stand-in that gives a wrong DOUT also breaks a timing measure, so the deck prints failed), the averaging of the read current (the stand-in's current is constant), and the sign of the preamplifier gain, which the deck prints as a magnitude.

## Files

| Path | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block, and the sense_core and column levels |
| rtl/sequencer.sv | the sequencer |
| model/ | the real-number model of the column and its typical parameters |
| flow/ | the flow script, configuration and constraints of the sequencer |
| tb/ | the column bench's pattern and cosimulation top, the sequencer benches, and the model's testbenches |
| layout/ | the layout script of the sense core, its picture script, the project's rule script and the antenna bench |
| benches/ | ngspice decks and their measurement scripts |
| signoff/ | the sign-off configurations of the column (kind models) and the drawn core (kind analog), the copies of the locked limits, and the pending list |
| tests/ | tests of the measurement and rule code, test cases and planted faults |
| doc/ | the datasheet, the design review, the design failures, the plot script and the pictures |
