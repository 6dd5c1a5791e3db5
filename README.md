# vitsense-column

vitsense-column is one read column of an L1 SRAM on IHP SG13G2, designed at transistor level with sg13_lv devices for a 1.08 to 1.32 V supply and -20 to 105 C. It contains 16 six-transistor cells on one bitline pair, a precharge and equalizer, a write driver, and a sense path in which an NMOS preamplifier drives a StrongARM sense latch and a NOR set-reset output latch behind two input inverters. Switches cut the bitlines off the preamplifier as the latch fires, so the latch's kick stays off the bitlines. The switch gate and the latch enable are made from SAE by logic that orders their edges: the switches open before the latch fires and reconnect only after it has reset. While precharge holds the bitlines, PMOS equalizers join the preamplifier's two inputs and its two outputs, so a read does not depend on the one before. A synthesisable SystemVerilog sequencer, clocked from outside, orders precharge, word line, write and sense.

A timed real-number SystemVerilog model of the column (model/column.sv) stands beside the transistors. Its parameters are fitted at each corner to block simulations of the cells and of the extracted core, and its sense delay is held within 15 % of the extracted transistors'. The reference manual of the IP is doc/datasheet.rst.

The preamplifier is what sets the column apart from a latch-only sense path. Its NMOS pair runs in weak inversion on a long-channel current-source tail mirrored from a 10 uA reference, and its PMOS loads are held in triode with their gates at VSS. The loads drop 0.10 to 0.17 V over the corners (preamp bench, schematic, CI), so the pair stays saturated with both inputs at VDD, and the tail's high output resistance keeps the output common mode, the gain and the offset nearly constant while the bitlines droop. The latch therefore decides at a fixed common mode on an amplified split.

## Block diagram

```
 WL[15:0] ──► 16 bitcells ──┬── BL ───────────┬──────────────► isolation BLP ──► PAIRP
                            └── BLB ──────────┼──┬───────────► isolation BLN ──► PAIRN
 PRE_B ──► precharge and equalize      write driver ◄── WE, DIN

 SAE ──► isolation: ISO = SAE or SAED opens the switches, SAED = SAE and ISO
 PRE_BS ──► equalizers in the preamp: PAIRP to PAIRN, PREP to PREN while low
 IBIAS ──► bias mirror ── VBN ──► preamp (weak-inversion pair on PAIRP, PAIRN, long-L tail, triode loads) ◄── PAE
                                      │ PREP, PREN
                                      ▼
                SAED ──► sense latch (StrongARM, reset to VDD while SAED is low)
                                      │ OUTP, OUTN
                                      ▼
               RST_B ──► output latch (inverters, NOR set-reset) ──► DOUT

 CLK, RST_N, REQ, WRITE, ADDR[3:0], DIN ──► sequencer ──► PRE_B (and PRE_BS), WL[15:0], WE, DIN, PAE, SAE, RST_B
 drawn core (sense_core): bias, isolation, preamp and sense latch
```

## Results

Each figure names its view and its run. "Extracted" means the sense core drawn by layout/sense_core.py and extracted by the sign-off (capacitance only) inside the bench, with the other blocks as schematics; "schematic" means every block as its hand-written schematic, with junction areas. The core's schematic carries no estimated wire capacitors since it was drawn, because LVS refuses ideal elements, and the extracted core carries the real wiring. The CI run is `signoff run signoff/column.toml` and `signoff run signoff/sense_core.toml` as .ci/run makes them on this revision. The sign-off's tables label every row of signoff/column.toml "met on the schematic", because that configuration is of kind models; its run logs and the cells.spice of each run show that the benches that hold the core simulate "sense_core, extracted by Magic".

### Specification rows

| Row | Limit | View, run | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|---|---|
| Wrong reads of the checkerboard (function, function_typical) | 0 | extracted, CI | 0 | 0 | 0 | 0 | 0 |
| Read access, word line to DOUT (ns) | 3.0 | extracted, CI | 1.42 | 1.70 | 1.31 | 1.55 | 1.54 |
| Read access (ns) | 3.0 | schematic, R1 | 1.43 | 1.71 | 1.31 | 1.57 | 1.54 |
| Sense delay, 50 mV split, slower polarity (ps) | 700 | extracted, CI | 258 | 416 | 194 | 346 | 322 |
| Sense delay (ps) | 700 | schematic, R1 | 257 | 416 | 196 | 354 | 320 |
| Sense energy per read (fJ) | 350 | extracted, CI | 343.2 | | | | |
| Sense energy per read (fJ) | 350 | schematic, R1 | 332.6 | | | | |
| Offset sigma, 30 samples (mV) | 8 | extracted, CI | 5.39 | | 6.06 | | |
| Offset sigma, 30 samples (mV) | 8 | schematic, R3 | 3.90 | | 4.63 | | |
| Offset shift for 200 mV droop, worst of 30 (mV) | 3 | extracted, CI | 0.35 | | 0.74 | | |
| Offset shift, worst of 30 (mV) | 3 | schematic, R3 | 0.23 | | 0.86 | | |
| Offset sigma, stretch (mV) | 5 | extracted, CI | 5.39 | | 6.06 | | |
| Kickback, sense bench with its gates on the bitlines, stretch (mV) | 5 | extracted, CI | 2.58 | 2.35 | 2.93 | 2.51 | 2.27 |
| Kickback, sense bench with its gates on the bitlines, stretch (mV) | 5 | schematic, R1 | 4.17 | 3.90 | 4.91 | 4.01 | 3.77 |
| Model sense delay against the extracted transistors, 50 mV split (%) | 15 | model and extracted, CI | 0.73 | 1.82 | 0.30 | 1.48 | 0.90 |
| Failed checks of the sequencer bench around the model | 0 | Icarus, CI | 0 | | | | |
| Sequencer outputs unknown after reset (bits) | 0 | Icarus, CI | 0 | | | | |
| Routing and DRC markers after the stock OpenROAD flow | 0 | sequencer layout, CI | 0 | | | | |
| Worst slack of every check, slow / fast Liberty corner, 5 % derate (ns) | 0 or more | sequencer layout, CI | 0.009 / 0.119 | | | | |

Every binding row is met on the extracted core at every corner. The kickback stretch row is met at every corner on the extracted core in the sense bench. The bench's gates stay on the bitlines after they open and add their capacitance, so the column's own bitlines see a larger kick than the sense bench gives, and no bench of the project measures kickback on them. On the schematic, whose pair gates carry none of their 8 fF of wiring, the sense bench gives 4.91 mV at ff_hot, within 0.1 mV of the row, so with the column's own bitline load the row is missed there. The offset stretch row is not: CI's draw gives 5.39 mV at tt and 6.06 mV at ff_hot against 5 mV. The offset rows run their 30 fixed-seed samples at tt and ff_hot in CI. A sigma from N samples has a 95 % interval from the chi-square distribution with N - 1 degrees of freedom, 0.80 to 1.34 times the figure for 30 samples:

| Offset sigma at ff_hot (mV) | Samples | Sigma | 95 % interval |
|---|---|---|---|
| extracted, CI's draw | 30 | 6.06 | 4.83 to 8.15 |
| extracted, CI's draw and two more (R7) | 90 | 6.12 | 5.34 to 7.18 |
| schematic (R3) | 30 | 4.63 | 3.69 to 6.22 |

At tt CI's draw gives 5.39 mV (4.29 to 7.24 mV). The pooled figure is the one to judge the design by: the draws of seeds 1 and 2 give 6.24 and 5.61 mV, and all 90 samples 6.12 mV, whose upper bound of 7.18 mV lies under the binding 8 mV and whose lower bound of 5.34 mV lies above the stretch row's 5 mV. The isolated core before this revision pooled 5.96 mV over 90 samples (design review, H6), so the design's offset did not move, and CI's draw of that core (4.75 mV) met the stretch row by chance. The extracted netlist numbers its devices in another order than the schematic, so the schematic's samples are another draw of the same design, which happens to meet the stretch row at both corners (3.90 mV at tt, 3.10 to 5.24 mV). doc/failures.rst records the three changes tried for the offset stretch row and why the pair and the latch cannot grow further within the sense energy. Without mismatch the extracted core has a systematic offset of +0.02 mV at tt, +0.06 mV at ss_cold, -0.10 mV at ff_hot, +0.02 mV at sf_cold and +0.06 mV at fs_hot (R4). `make offset-corners` (R2), the offset samples at ss_cold, sf_cold and fs_hot, was not run again for this core.

### Rows of the project

| Row | Limit | View, run | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|---|---|
| SAE to SAED, slower rise, sense bench (ps) | 250 | extracted, CI | 152.9 | 243.8 | 112.4 | 197.0 | 195.0 |
| ISO ahead of SAED as SAE rises (ps) | 30 or more | extracted, CI | 69.9 | 111.5 | 51.2 | 88.6 | 90.6 |
| SAED ahead of ISO as SAE falls (ps) | 30 or more | extracted, CI | 115.8 | 194.3 | 78.8 | 145.5 | 149.9 |
| PREP - PREN one clock after a full-swing read, residue bench (mV) | 3 | extracted, CI | 0.020 | 0.082 | 0.052 | 0.014 | 0.185 |
| PAIRP - PAIRN one clock after a full-swing read, residue bench (mV) | 1 | extracted, CI | 0.198 | 0.226 | 0.239 | 0.177 | 0.202 |
| Read history, history bench (mV) | -1 to 1 | extracted, CI | 0.049 | 0.420 | 0.127 | 0.029 | 0.625 |
| Bitline common mode at SAE against its intended level, sense bench (mV) | 3 | extracted, CI | 0.09 | 0.34 | 0.80 | 0.71 | 0.68 |
| The same, offset bench, worst of 30 samples (mV) | 3 | extracted, CI | 1.17 | | 1.88 | | |
| Preamplifier gain, bitlines at VDD | 2 or more | schematic, CI | 2.53 | 3.05 | 2.14 | 2.75 | 2.71 |
| Preamplifier gain, bitlines 200 mV down | 2 or more | schematic, CI | 2.64 | 3.08 | 2.31 | 2.78 | 2.96 |
| Pair drain-source voltage, inputs at VDD (kT/q) | 5 or more | schematic, CI | 12.4 | 17.8 | 6.7 | 17.0 | 5.6 |
| Sense latch offset alone, 30 samples (mV) | 7 | schematic, CI | 6.15 | | 6.46 | | |
| N+ areas outside NWell beyond 20 um of a substrate tie (LU.b) | 0 | drawn core, CI | 0 | | | | |
| Spaces beside wide metal below the wide-metal rules | 0 | drawn core, CI | 0 | | | | |
| Items in the kit's antenna deck report | 0 | drawn core, CI | 0 | | | | |
| Cell read current that the model uses (uA) | 20 or more | cells schematic, core extracted, CI | 49.2 | 28.6 | 65.8 | 33.1 | 38.2 |
| Preamplifier gain that the model uses (V/V) | 2 or more | extracted, CI | 2.55 | 3.05 | 2.16 | 2.76 | 2.74 |
| Model's latch input against PREP - PREN at SAE (%) | 10 | model and extracted, CI | 3.98 | 8.68 | 0.35 | 6.16 | 5.73 |
| Model sense delay at a 20 mV / 200 mV split (%) | 15 | model and extracted, CI | 0.35 / 2.48 | 1.17 / 4.34 | 0.52 / 1.37 | 0.34 / 3.70 | 0.29 / 3.48 |
| Model cases of illegal controls and timing not driven to X | 0 | Icarus, CI | 0 | | | | |
| Reset assertion slack, slow / fast Liberty corner (ns) | 0 or more | sequencer layout, CI | 0.024 / 0.380 | | | | |
| Threshold after full-swing reads, mean of both data, history bench (mV) | | extracted, CI | -0.53 | -0.74 | -0.59 | -0.37 | -0.58 |
| Bitline below VDD before each read, column bench (mV) | | extracted, CI | 5.6 | 9.1 | 4.0 | 5.0 | 7.9 |
| PAIRP - PAIRN before each read, column bench (mV) | | extracted, CI | 0.048 | 0.153 | 0.030 | 0.045 | 0.128 |
| Output latch, SAE to DOUT, sense bench (ps) | | extracted, CI | 421 | 695 | 308 | 549 | 538 |
| DOUT from the clock edge that starts cycle 2, column bench (ns) | | extracted, CI | 0.53 | 0.83 | 0.39 | 0.67 | 0.65 |

The specification's rows stand in signoff/column.limits.toml, a copy of the locked limits, and the drawn core's sense row in signoff/sense_core.limits.toml. The project's rows follow the design review (doc/design_review.rst). The last five lines hold no limit. The project also holds the block budgets of the cell, precharge, write driver and sense latch as rows at every corner (schematic), and rows for the sequencer's table and DIN capture. Rows that are not met or not built yet stand in signoff/pending, which CI prints: the output latch misses its 100 ps block budget, which holds no limit, and the offset stretch row is missed by CI's draw (doc/failures.rst). The tail now carries 15.4 to 18.9 uA (preamp bench, schematic, CI), inside its 20 uA budget.

The read-history row is the offset search of the history bench: each decision follows a full-swing read, one clock of precharge, and a split applied as PRE_B rises with SAE 0.3 ns later, with the nominal core. It is half the threshold after reads of 0 less the threshold after reads of 1, so a positive figure leans toward the data read before. The residue rows take PREP - PREN and PAIRP - PAIRN as the next word line crosses half supply, one clock of precharge after a full-swing read of either data, in the column under controls of the clocked timing. Both figures were -168 to -248 mV and 32 to 39 mV with the isolated core before the equalizers and the ordered chain.

Sense energy counts the supply of the sensing blocks and, at each enable pin (SAE, PAE, RST_B and the sense core's precharge pin PRE_BS), the charge that the enable draws into the column. At tt (extracted, CI) the supply draws 321.7 fJ a read, SAE 16.3 fJ, PRE_BS 4.3 fJ, PAE 0.7 fJ and RST_B 0.3 fJ, 343.2 fJ in all, 6.8 fJ (1.9 %) under the 350 fJ row. About 99 fJ of it is static over the three clocks of a read, 17.5 uA of tail current and the 10 uA reference.

### Thinnest margins

| Block | Thinnest margin | Where |
|---|---|---|
| Column | sense energy 343.2 fJ against 350 fJ (1.9 %) | tt, extracted, CI |
| Sense path | offset sigma 6.12 mV over 90 samples against 8 mV (23 %), upper bound 7.18 mV; the stretch row's 5 mV is missed | ff_hot, extracted, CI and R7 |
| Enable chain | SAE to SAED 243.8 ps against 250 ps (2.5 %); ISO ahead of SAED by 51.2 ps against 30 ps | ss_cold and ff_hot, extracted, CI |
| Read history | 0.63 mV against 1 mV | fs_hot, extracted, CI |
| Preamplifier | gain 2.14 against 2 (7 %); drain-source voltage 5.40 kT/q against 5 (8 %) | ff_hot, schematic, CI; ff, 1.08 V, 105 C, R5 |
| Isolation | kickback 2.93 mV against 5 mV, sense bench with its gates on the bitlines | ff_hot, extracted, CI |
| Sense latch | offset alone 6.46 mV against 7 mV (8 %); decision 211 ps against 300 ps with 100 mV in | ff_hot and ss_cold, schematic, CI |
| Cells | read current 29.8 uA against 20 uA; write pull 283 ps against 400 ps | ss_cold and ss_cold, schematic, CI |
| Sequencer | recovery slack 0.009 ns | slow Liberty corner, CI |

### Crossings of the supply and temperature ranges

`make crossings` (R5) runs the shortest bench of each block once at three crossings of the ranges: the cell, preamplifier and latch benches on the schematic and the sense bench on the extracted core. Every block works at each. The enable rows are met there, and so is the kickback stretch row in the sense bench.

| Figure | ss, 1.08 V, 105 C | ff, 1.08 V, 105 C | ff, 1.32 V, -20 C |
|---|---|---|---|
| Sense delay, extracted (ps) | 421.6 | 269.7 | 174.1 |
| Kickback, extracted, sense bench with its gates on the bitlines, stretch (mV) | 2.16 | 2.38 | 3.05 |
| SAE to SAED, extracted (ps) | 246.6 | 157.1 | 102.9 |
| ISO ahead of SAED / SAED ahead of ISO, extracted (ps) | 111.6 / 189.0 | 72.1 / 111.2 | 47.3 / 74.3 |
| Output latch, SAE to DOUT, sense bench (ps) | 684.0 | 429.0 | 282.1 |
| Bitline common mode at SAE against its level (mV) | 0.35 | 0.46 | 0.25 |
| Preamplifier gain, bitlines at VDD / 200 mV down | 2.93 / 3.14 | 2.44 / 2.64 | 2.35 / 2.44 |
| Pair drain-source voltage (kT/q) | 7.90 | 5.40 | 15.07 |
| Tail current (uA) | 16.2 | 17.8 | 18.7 |
| Cell read current (uA) | 28.5 | 46.6 | 87.1 |
| Write pull to 100 mV (ps) | 302.9 | 220.6 | 144.3 |
| Precharge residue (mV) | 1.20 | 0.20 | 0.08 |
| Sense latch alone, 100 mV input, schematic (ps) | 198.1 | 130.7 | 87.5 |
| Latch bench wrong or disturbed states | 0 | 0 | 0 |

The thinnest figures are the pair's drain-source voltage at ff, 1.08 V, 105 C, 5.40 kT/q against 5, and SAE to SAED at ss, 1.08 V, 105 C, 246.6 ps against 250 ps. The design holds no kit resistor or capacitor, so the crossing of passives against transistors does not apply: every resistance and capacitance in it is a transistor or a parasitic of one, and moves with the transistor corner.

### Runs named above

| Run | Command | View |
|---|---|---|
| CI | `.ci/run` on a fresh clone: `signoff run` on signoff/column.toml and signoff/sense_core.toml | extracted core where a bench holds it, other blocks schematic |
| R1 | `signoff sim signoff/column.toml column sense --schematic` at every corner | schematic |
| R2 | `make offset-corners`: the offset bench's 30 samples at ss_cold, sf_cold and fs_hot, not run for this core | extracted |
| R3 | `signoff sim signoff/column.toml offset --schematic --samples 30` at tt and ff_hot | schematic |
| R4 | `signoff sim signoff/column.toml offset --samples 0` at every corner | extracted, no mismatch |
| R5 | `make crossings` | sense bench extracted, other benches schematic |
| R6 | `make model-record OFFSET_VALUES=build/plots/offset/spec/values.csv`, with the offset sigma at tt of the first cut's CI run (5.58 mV), 5000 reads a split, not run for this core | model |
| R7 | `make offset-pooled` in the CI clone: the offset bench's 30 samples at ff_hot with seeds 1 and 2 (samples 10001 to 10030 and 20001 to 20030), pooled with CI's samples 1 to 30 by benches/offset_pool.py | extracted |

R3 and R4 ran before the offset bench bounded its internal step at 10 ps instead of 2 ps, a change under which eight samples at tt and ff_hot gave the same thresholds or thresholds one search step (0.04 mV) apart; CI and R7 ran with the bench as it is.

## Drawn core

![sense core](doc/sense_core.png)

layout/sense_core.py draws the sense core (bias, isolation, preamplifier and sense latch) with the kit's PCells into build/gds/sense_core.gds, which `make gds` builds and which is never committed; `make core-png` draws the picture above with layout/plot_core.py. The cell is 6.20 um wide and 58.02 um tall (359.7 um2). That is the two bitcell pitches that the macro plan gives each core, in two tiers of cores, so the drawn core fits the plan's width. The two tiers make the sense band 116.0 um tall, and the far tier's bitlines cross the near core above Metal3, the core's top metal. The columns and the benches' bitline loads carry that line's 6.38 fF, 0.11 fF a micrometre of the core's height.

From the bottom: the tail switches and the bias switch; the tail and bias-diode units in two rows of tail, diode, tail with dummies at both ends; the sense latch, whose halves are mirrored about the centre line and whose output tracks cross once on it so that each output sees the same wiring; the preamplifier pair as a common-centroid quad, A B B A over B A A B, each finger split into two rows, with dummies at both ends; the triode loads, mirrored; the equalizers on PRE_B, each drawn astride the centre line so that its two devices with swapped source and drain make one mirror-symmetric device; the timing chain of the isolation, with the SAED driver on the centre line between the NOR and the NAND and, above a substrate tie, the pass gate and the ISO inverter; and, right under the bitline pins, one column a side of the bitline-side dummy, the switch and the pair-side dummy, so the bitlines run about 1.5 um inside the core. Substrate ties run across the cell between the groups, and the PMOS rows sit in NWell with ties. Every port is labelled on metal in the top cell.

SAE enters on the left edge and reaches only the timing chain, which it crosses, over both pair gate lines, once. ISO and ISOB reach both switch columns through mirrored stubs, and Metal3 shields (VSS on the left, VDD on the right) stand beside the pair gate lines through the chain, so that the couplings of every chain net to PAIRP and to PAIRN lie within 0.01 fF of each other. SAED comes down on two mirrored Metal3 lines of equal length, midway between the supply straps at the cell edges and the latch's drain risers, and reaches the latch's tail gates on poly. The extraction gives SAED 13.1 fF, ISO 3.2 fF, ISOB 3.3 fF, the NOR's output 3.8 fF, the NAND's output 2.3 fF, SAE 2.2 fF and PRE_B 1.2 fF.

The latch input pair stands in one double row of six fingers, A B B A A B, which is the mirror of itself with the inputs swapped, so each input has one end finger and two inner ones and each drain one end column and one inner column. The inner drains cross to their own side between source straps, and the inputs' gate tracks lie between straps, so that each input and each drain has the same neighbours. Copies of the extracted netlist with one coupling changed moved the offset bench's result by 7 to 10 mV a femtofarad, which is why the straps are there.

Each paired gate net carries an antenna diode of the kit's minimum size tied to its gates in Metal1, as the kit's layout rules ask of circuits sensitive to mismatch (IHP SG13G2 OpenSource Layout Rules, section 7.1): dantenna on the latch inputs, and dpantenna in NWell to VDD on the pair gates and the latch outputs. The latch outputs settle at VSS, where the kit's dantenna model stops an ngspice transient. The two diodes of each pair are mirrored about the centre line, and the schematics hold them for LVS. The bitlines reach diffusion through the switches.

signoff/sense_core.toml checks the cell: zero DRC errors in the kit's deck, an LVS match against cells/sense_core.sp with its children, and the sense row on the extracted core at every corner. The project's own script layout/rules.py measures the LU.b substrate-tie distance and the wide-metal spacing rules on the same GDS (bench rules in signoff/column.toml). A substrate tie is P+ active outside NWell that reaches Metal1 through a contact, so a floating P+ island does not count. The bench antenna runs the kit's antenna deck on the same GDS, since the sign-off checks no antennas on drawn cells.

## Model

model/column.sv models the column with real-valued bitlines and follows the circuit's equations. A selected cell discharges the bitline on its 0 side at the read current into the bitline capacitance, and precharge returns both bitlines to VDD. The preamplifier's split moves toward I_tail R tanh(dV / (2 n kT/q)) with its time constant while PAE is high, plus the input-referred offset, the module parameter OFFSET, and it is held at 0 while PRE_BS is low, as the equalizers hold it. The sense latch decides t0 + tau ln(V_thr / dV) after SAE rises, with V_thr at half supply and dV the preamplified split at that moment, and DOUT follows the decision after the output latch's delay. A write stores DIN once the word line and WE have overlapped for the write time.

Where the column would give no defined result the model drives DOUT or the stored word to X and prints a line that starts with "column warning:": unknown controls, several word lines, a word line during precharge, a write with unknown DIN or an overlap shorter than the write time, SAE without PAE, IBIAS below half its nominal, SAE with no word line since precharge, SAE falling before the decision, SAE rising or the decision pending while PRE_BS is low, and PRE_BS low outside precharge, which spoils the bitlines. PRE_BS apart from PRE_B gives a warning. tb/model_x_tb.sv checks each of these in the logic bench (63 checks).

The model bench (benches/model.py) measures the parameters at each corner and writes them to column_params.svh in its run folder.

| Parameter | Deck | View |
|---|---|---|
| IREAD, CBL, TWRITE | benches/model/cell.sp: a read of cell 0 beside a probe cell on the same word line, then a write | cells, precharge and write driver schematic, sense core extracted on the bitlines |
| ITAIL, GAIN, RLOAD, TAU_PREAMP | benches/model/preamp.sp: the core's supply current, the differential gain at 1 kHz and its bandwidth, and the split with BLB 400 mV down | extracted core with its latch in reset |
| T0, TAU_LATCH, TOUT | benches/model/latch.sp: four decisions at bitline splits of 25 and 100 mV, whose preamplified splits bracket that of 50 mV | extracted core, output latch schematic |

The bench then runs tb/model_sense_tb.sv in Icarus at the 50 mV split and the sense deck on the transistors in the same command, and prints error_pct. It also compares the model's latch input with PREP - PREN 50 ps before SAE crosses half supply, and the sense delay at 20 and 200 mV splits. No parameter comes from the sense deck. The bench fails if the two latch inputs do not bracket the model's preamplified 50 mV split.

| Figure (CI) | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| Model sense delay (ps) | 255.7 | 408.0 | 193.7 | 341.2 | 319.1 |
| Extracted transistors (ps) | 257.6 | 415.6 | 194.3 | 346.3 | 322.0 |
| Model read access, word line to DOUT (ns) | 1.420 | 1.683 | 1.304 | 1.550 | 1.531 |
| Bitline capacitance (fF) | 19.2 | 19.9 | 20.1 | 20.4 | 19.2 |
| Tail current (uA) | 17.5 | 15.4 | 19.4 | 16.0 | 17.7 |
| Preamplifier time constant (ps) | 571 | 707 | 497 | 582 | 756 |
| t0 / tau (ps) | 232.1 / 14.5 | 360.2 / 33.6 | 174.2 / 10.7 | 301.6 / 26.4 | 293.1 / 18.1 |

The bitline capacitance is the one a cell sees over the first 50 mV of a read. The pair's gates lie behind the isolation switches (about 7 kOhm into 25 fF), so they fill later and do not count in it.

The sequencer's bench uses the typical set in model/typical, written by `make model-params`.

Run R6 reads the model 5000 times at each of 13 bitline splits, each read with an input offset drawn from the offset sigma at tt of the first cut (5.58 mV), with the first cut's typical parameters; it was not run again for this core or this model, whose preamplifier now starts each read from 0. The error count follows the Gaussian expectation at every split, from 1955 errors at 1.58 mV (1943 expected) to one at 20.5 mV and none above. The datasheet holds the table.

## Sequencer flow

flow/run.sh takes the sequencer through the kit's stock OpenROAD flow at 1 GHz with the slow and fast Liberty corners (CORNERS = slow fast) and clock tree leaves of at most 8, and then times the routed design at each corner with only that corner's library loaded, the 5 % derate of flow/sequencer.sdc and an extraction whose RC is scaled by 1.11 at the slow corner and 0.89 at the fast one. The inputs are taken to come from the user's flip-flops 0.36 ns after the clock at most. The rising edge of RST_N is a false path, because the release reaches the registers only through the reset synchroniser. Its fall is timed: the SDC holds a setup data check from RST_N, 0.36 ns after the clock at most, to every clear pin it drives, against the next edge at that register, and flow/timing.tcl times clears that RST_N reaches only through another register's clear with OpenSTA's clear arcs enabled. The flow prints setup, hold, recovery, removal, reset assertion and the port timing apart. Routing markers, the kit's DRC deck and antenna checks give the violations figure. The deck's 15 global density markers (Activ, GatPoly, Metal1 to Metal5, TopMetal) are printed as density_markers and not counted, because density is met by the fill of the whole chip and cannot be met by a block of 156 cells.

## Planted faults

| Fault | Slip | Caught by |
|---|---|---|
| tests/faults/tail_minimum_length.patch | the four preamplifier tail units typed at 0.13 um instead of 1 um, in the schematic and the layout script; the GDS is rebuilt | row preamp_gain fails (gain about 0.6) |
| tests/faults/dropped_tail_via.patch | the vias between the tail switch columns and the tail strap left out of the layout script; the GDS is rebuilt | LVS of signoff/sense_core.toml fails |
| tests/faults/load_half_length.patch | the two triode loads of the preamplifier typed at 0.5 um instead of 1 um, in the schematic and the layout script; the GDS is rebuilt | row model_preamp_gain fails, with the model's gain below 2 |
| tests/faults/no_equalizers.patch | the four equalizers on PRE_B left out of the preamplifier, in the schematic and the layout script; the GDS is rebuilt | row residue_preamp fails at every corner (111 to 306 mV; residue_pair 13 to 48 mV) |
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
| `make offset-pooled` | the offset bench's 30 samples at ff_hot with two more fixed seeds, pooled with CI's draw (`OFFSET_VALUES` names CI's values.csv, build/signoff/column/spec/values.csv by default) |
| `make crossings` | the cell, preamp, latch and sense benches at ss 1.08 V 105 C, ff 1.08 V 105 C and ff 1.32 V -20 C, outside CI |
| `make core-png` | draws doc/sense_core.png from the GDS |
| `make model-params` | runs the model bench at tt and copies its parameters to model/typical, which the sequencer bench uses |
| `make model-record` | read errors of the model against bitline split over many reads, each with an offset drawn from the measured sigma, outside CI (`OFFSET_VALUES` names the values.csv of a run that holds offset_sigma at tt) |
| `make flow` | the sequencer through the kit's stock OpenROAD flow into build/flow |
| `make plots` | the runs behind the datasheet's curves into build/plots, then doc/plots.py draws doc/sense_delay_split.png, doc/offset_histogram.png, doc/preamp_gain_cm.png and doc/enable_order.png |

CI (`.ci/run`) installs what it needs, builds the sequencer and the drawn core from source, runs `signoff run` on each configuration in signoff/, prints signoff/pending and runs `make check`. It takes about 27 minutes on 8 cores (1627 s in the CI run of this revision), most of it the 60 offset runs on the extracted core, the model bench and the history bench. On this revision both configurations end in SIGNOFF PASS. The kickback stretch row is met and the offset stretch row is missed by CI's draw; signoff/pending holds it and the output latch's block budget.

The project needs these tools on the machine: `signoff` (the project's sign-off command), ngspice 45 with OSDI and the d_cosim Icarus interface, Icarus Verilog, KLayout with its Python module, OpenROAD and Yosys with the stock OpenROAD flow scripts under `FLOW_HOME`, Python 3 with pytest, and the IHP SG13G2 kit under `PDK_ROOT`. `make plots` also needs matplotlib. `signoff run` ends with its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means every failure stands in signoff/pending.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | cells, precharge, write driver |
| VDDS | supply | bias, isolation, preamplifier, sense latch and output latch; tied to VDD in use and kept apart so that sense energy can be measured |
| WL0 to WL15 | input | word lines, active high, one at a time |
| PRE_B | input | precharge and equalize, active low |
| PRE_BS | input | the sense core's equalizers, active low; tied to PRE_B in use and kept apart so that its charge counts in the sense energy |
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

PAE stays high from one read into the next and falls only at a cycle 0 that starts a write or an idle cycle, so the tail is never switched on while the bitlines float. Reset holds PRE_B and RST_B low and every other control low. PRE_BS follows PRE_B.

Inside the core SAE reaches only the timing chain of the isolation. ISO, the gate of the PMOS switches between the bitlines and the pair gates, is SAE or SAED, and the latch enable SAED is SAE and ISO. As SAE rises, ISO rises first and opens the switches, and only then does SAED rise and fire the latch, 51 to 111 ps later over the corners (extracted, CI). As SAE falls, SAED falls first and resets the latch, and only then does ISO fall and reconnect the pair gates to the precharging bitlines, 79 to 194 ps later. Each order is held by the logic, whatever the skew of the stages. The dummies' gate ISOB is ISO's complement through a pass gate, so the dummies take back the switches' charge as the switches release it. While PRE_BS is low, the equalizers join PAIRP to PAIRN and PREP to PREN, and they release as precharge ends.

RST_N clears the sequencer at once and is released through two flip-flops, so requests at the first two edges after RST_N rises are ignored. RST_B rises at the third edge, which is the first that can take a request. A write cut by reset leaves its word unknown.

The column bench measures DOUT up to 0.83 ns after the clock edge that starts cycle 2 (ss_cold, extracted core), with the sequencer as RTL whose controls reach the column about 0.1 ns after the edge. The routed sequencer raises SAE at its pin up to 0.85 ns after the edge at the slow Liberty corner, so DOUT must be captured at the edge that ends the cycle after cycle 2, the fifth edge after the one that takes the read. It holds until the next read decides, no earlier than the sixth edge. DIN must be 0 or 1 whenever REQ is high, because it is registered with reads too.

The preamplifier is open loop and the bias is a mirror fed from outside, so no stability or start-up row applies.

## Benches

| Bench | Prints | Circuit |
|---|---|---|
| column | errors, access_ns, clock_to_dout_ns, energy_fj, precharge_mv, pair_residue_mv | the whole column under the sequencer in d_cosim (Icarus), controls through XSPICE bridges with 50 ps edges and sg13g2_buf_4 buffers, IBIAS from a PMOS mirror, DOUT loaded by a flip-flop input and 10 fF, SAE, PAE, RST_B and PRE_BS through ammeters at the pins |
| sense | delay_ps, kickback_mv, dout_ps, cm_error_mv, enable_ps, order_rise_ps, order_fall_ps | sense core and output latch on bitlines loaded by 16 unselected cells, split set through transmission gates with half-size charge-cancelling dummies that open 300 ps before SAE, the second decision 4 ns after the first one's reset, with precharge between them |
| residue | residue_preamp_mv, residue_pair_mv | the column under PWL controls of the clocked timing: full-swing reads of 1 and of 0, each followed by one clock of precharge and the next word line |
| history | read_history_mv, history_offset_mv | nominal sense core and output latch on loaded bitlines driven through the bench gates; an offset search of 11 steps after full-swing reads of 1 and again after reads of 0, each step a read, one clock of precharge and the split applied as PRE_B rises, with SAE 0.3 ns later; reltol 1e-5 |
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

The column, sense and residue figures are computed from the waveforms by benches/column_measure.py, benches/sense_measure.py and benches/residue_measure.py, the offset search is benches/offset_search.ctl (whose bracket edge the history bench takes as a failing figure), the pooled offset is benches/offset_pool.py, the model's fit and measures are in benches/model.py and benches/model_record.py, the flow's figures come from flow/flow_report.py, the rule counts come from layout/rules.py, and the antenna count is read from the deck's report by layout/antenna.py, which fails when the report is missing or unreadable or disagrees with the deck's exit code. Their tests are in tests/; the rule tests write small layouts with one known violation each into a temporary folder (tests/cases/rule_layouts.py). The measures inside the cell, latch and preamp decks are tested by running each deck on stand-in subcircuits of ideal elements whose figures are known in closed form (tests/test_block_decks.py with tests/cases/preamp_known.sp, latch_known.sp and cell_known.sp), and the history deck runs on a stand-in comparator with a known threshold (tests/test_history_deck.py with tests/cases/history_known.sp). Not covered there: a nonzero error count of the latch deck (every stand-in that gives a wrong DOUT also breaks a timing measure, so the deck prints failed), the averaging of the read current (the stand-in's current is constant), and the sign of the preamplifier gain, which the deck prints as a magnitude.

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
