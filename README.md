# vitsense-column

vitsense-column is one read column of an L1 SRAM on IHP SG13G2, designed at transistor level with sg13_lv devices for a 1.08 to 1.32 V supply and -20 to 105 C. It contains 16 six-transistor cells on one bitline pair, a precharge and equalizer, a write driver, and a sense path in which an NMOS preamplifier drives a StrongARM sense latch and a NAND set-reset output latch. A synthesisable SystemVerilog sequencer, clocked from outside, orders precharge, word line, write and sense.

The preamplifier is what sets the column apart from a latch-only sense path. Its NMOS pair runs in weak inversion on a long-channel current-source tail mirrored from a 10 uA reference, and its PMOS loads are held in triode with their gates at VSS. The loads drop about 0.1 V, so the pair stays saturated with both inputs at VDD, and the tail's high output resistance keeps the output common mode, the gain and the offset nearly constant while the bitlines droop. The latch therefore decides at a fixed common mode on an amplified split.

## Block diagram

```
 WL[15:0] ──► 16 bitcells ──┬── BL ───────────┬──────────────► preamp INP
                            └── BLB ──────────┼──┬───────────► preamp INN
 PRE_B ──► precharge and equalize      write driver ◄── WE, DIN

 IBIAS ──► bias mirror ── VBN ──► preamp (weak-inversion pair, long-L tail, triode loads) ◄── PAE
                                      │ PREP, PREN
                                      ▼
                 SAE ──► sense latch (StrongARM, reset to VDD while SAE is low)
                                      │ OUTP, OUTN
                                      ▼
               RST_B ──► output latch (NAND set-reset) ──► DOUT

 CLK, RST_N, REQ, WRITE, ADDR[3:0], DIN ──► sequencer ──► PRE_B, WL[15:0], WE, DIN, PAE, SAE, RST_B
 drawn core (sense_core): bias, preamp and sense latch
```

## Results

Every figure below is from the schematic, with junction areas and estimated wire loads, in the run `signoff run signoff/column.toml` of this revision (the run that CI makes). The core is not drawn yet, so no figure is from the extracted core, and the model is not built yet.

| Row | Limit | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|---|
| Wrong reads of the checkerboard (function, function_typical) | 0 | 0 | 0 | 0 | 0 | 0 |
| Read access, word line to DOUT (ns) | 3.0 | 1.31 | 1.51 | 1.24 | 1.41 | 1.40 |
| Sense delay, 50 mV split, slower polarity (ps) | 700 | 84 | 131 | 70 | 118 | 102 |
| Sense energy per read (fJ) | 350 | 227 | | | | |
| Offset sigma, 30 samples (mV) | 8 | 5.57 | | | | |
| Offset shift for 200 mV droop, worst of 30 (mV) | 3 | 1.23 | | | | |
| Offset sigma, stretch (mV) | 5 | 5.57, unmet | | | | |
| Kickback on a floating bitline, stretch (mV) | 5 | 66, unmet | 50, unmet | 82, unmet | 52, unmet | 61, unmet |
| Preamplifier gain, bitlines at VDD | 2 or more | 2.55 | 3.11 | 2.13 | 2.78 | 2.71 |
| Preamplifier gain, bitlines 200 mV down | 2 or more | 2.67 | 3.16 | 2.30 | 2.84 | 2.97 |
| Pair drain-source voltage, inputs at VDD (kT/q) | 5 or more | 12.1 | 17.3 | 6.6 | 16.6 | 5.5 |
| Bitline below VDD before each read, column bench (mV) | | 7.1 | 8.7 | 4.4 | 6.8 | 7.9 |
| Output latch, SAE to DOUT, sense bench (ps) | | 314 | 496 | 242 | 400 | 406 |

The rows with a limit above the preamplifier's are the specification's (signoff/column.limits.toml, a copy of the locked limits). The preamplifier rows are the project's own and follow the design review (doc/design_review.rst). The last two lines are printed for information and hold no limit. The project also holds the block budgets of the cell, precharge, write driver and sense latch as rows at every corner, and two rows for the sequencer. Rows that are not met or not built yet stand in signoff/pending, which CI prints.

## Use

| Command | What it does |
|---|---|
| `make sim` | builds the sequencer and runs the column bench at tt (`make sim CORNER=ss_cold` for another corner) |
| `make check` | runs the tests of the project's measurement code |
| `make signoff` | runs the whole sign-off of signoff/column.toml |

CI (`.ci/run`) installs what it needs, builds from source, runs `signoff run` on each configuration in signoff/, prints signoff/pending and runs `make check`.

The project needs these tools on the machine: `signoff` (the project's sign-off command), ngspice 45 with OSDI and the d_cosim Icarus interface, Icarus Verilog, Python 3 with pytest, and the IHP SG13G2 kit under `PDK_ROOT`. `signoff run` ends with its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means every failure stands in signoff/pending.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | cells, precharge, write driver |
| VDDS | supply | bias, preamplifier, sense latch and output latch; tied to VDD in use and kept apart so that sense energy can be measured |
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

An operation takes three clock cycles, and every control comes straight from a flip-flop. The sequencer registers REQ, WRITE, ADDR (decoded to one-hot) and DIN at the edge that takes a request, and holds DIN until the next request is taken.

| Control | Cycle 0 | Cycle 1 | Cycle 2, read | Cycle 2, write |
|---|---|---|---|---|
| PRE_B | 0 | 1 | 1 | 0 |
| WL[ADDR] | 0 | 1 | 0 | 0 |
| WE | 0 | 1 for a write | 0 | 0 |
| PAE | 1 for a read | 1 for a read | 1 | 0 |
| SAE | 0 | 0 | 1 | 0 |

PAE stays high from one read into the next and falls only at a cycle 0 that starts a write or an idle cycle, so the tail is never switched on while the bitlines float. Reset holds PRE_B and RST_B low and every other control low.

The preamplifier is open loop and the bias is a mirror fed from outside, so no stability or start-up row applies.

## Benches

| Bench | Prints | Circuit |
|---|---|---|
| column | errors, access_ns, energy_fj, precharge_mv | the whole column under the sequencer in d_cosim (Icarus), controls through XSPICE bridges with 50 ps edges and sg13g2_buf_4 buffers, IBIAS from a PMOS mirror, DOUT loaded by a flip-flop input and 10 fF |
| sense | delay_ps, kickback_mv, dout_ps | sense core and output latch on bitlines loaded by 16 unselected cells, split set through transmission gates that open 100 ps before SAE |
| offset | offset_mv, shift_mv | sense core on loaded bitlines, binary search on the split, every decision from reset, at common modes of VDD and VDD - 200 mV |
| preamp | gain_vdd, gain_droop, pair_vds_kt, tail_margin_mv, itail_ua, vocm_v | bias and preamplifier at DC |
| cell | iread_ua, write_ok, hold_ok, precharge_mv, write_pull_ps and more | bitcells, precharge and write driver on one bitline pair |
| latch | latch_ps_50mv, latch_ps_100mv, latch_ps_200mv, dout_ps, errors | sense latch and output latch behind 10 kOhm sources |
| control | table_failures, din_failures | the sequencer alone in Icarus over 2000 random cycles |

The column and sense figures are computed from the waveforms by benches/column_measure.py and benches/sense_measure.py, and the offset search is benches/offset_search.ctl. Their tests are in tests/. The measures written inside the cell, latch and preamp decks have no tests of their own yet.

## Files

| Path | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block, and the sense_core and column levels |
| rtl/sequencer.sv | the sequencer |
| tb/ | the column bench's pattern and cosimulation top, and the sequencer bench |
| benches/ | ngspice decks and their measurement scripts |
| signoff/ | the sign-off configuration, the copy of the locked limits, and the pending list |
| tests/ | tests of the measurement code, test cases and planted faults |
| doc/ | the design review and the design failures |
