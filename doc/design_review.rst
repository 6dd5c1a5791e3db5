Design review
=============

The plan of the column was reviewed before design by reviewers who had only the requirement and the plan, and a second reading of the plan found one more case. Each row gives the failing case that was shown, its severity, the fix or the reason for none, and the test or run that covers it. Where the covering part is not built yet, the row says so and the part stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The preamplifier gain is gm/ID times the drop across a load. gm/ID is capped near 28 /V at 25 C and 22 /V at 105 C, and the drop is capped by pair saturation at fs_hot, so a gain of 3 to 6 cannot be reached. With a latch offset budget sized for such a gain, the total offset sigma comes to 7.4 mV against 8 mV.
     - high
     - Gain budget of 2.5 at tt and 2 at every corner. The sense latch carries its own low offset (7 mV budget).
     - Rows preamp_gain and preamp_gain_droop (preamp bench, every corner). Rows offset_sigma and offset_shift (offset bench).
   * - R2
     - At fs_hot with the bitlines at VDD a weak-inversion pair has a VGS near 0.35 V, so a load drop of 0.24 to 0.29 V leaves it 0.05 to 0.14 V, although a threshold-based rule passes. Gain then moves with common mode and the offset shift of the worst seed reaches 4 to 17 mV.
     - high
     - The rule is the pair drain-source voltage, 5 kT/q or more at every corner. Loads near 10 kOhm at tt.
     - Row preamp_pair_vds (preamp bench, every corner). Rows offset_sigma and offset_shift at tt and ff_hot in CI, and `make offset-corners` at ss_cold, sf_cold and fs_hot: worst shift 1.09 mV at fs_hot on the extracted core (README).
   * - R3
     - A pair longer than minimum (L of 0.5 um) falls to gm/ID of 16 at tt and 12.6 at ff_hot, a gain of 1.7 and a total offset sigma of 9.7 mV, and its low threshold puts it in triode at fs_hot.
     - high
     - Pair in weak inversion, W/L of 20 (3.6/0.18 um), four instances a side.
     - Preamp bench gain and pair drain-source rows at every corner. Offset row.
   * - R4
     - A 4-to-16 decode between flip-flops takes 0.41 to 0.43 ns at the slow Liberty corner with 5 % derate, against about 0.40 ns of room, and the stock flow repairs on the typical library.
     - high
     - The address is decoded into a one-hot register when a request is taken, so each word-line flip-flop sees one two-input gate. The flow script sets the slow and fast corners. The flow then showed the decode on the input path instead (see the sequencer review below), and every input is now registered first.
     - Flow bench: 0.017 ns at the slow corner, 0.117 ns at the fast one (CI).
   * - R5
     - The latch law t = tau ln(V_thr / dV) ignores the StrongARM's fixed integration time. Fitted at 200 mV it is 35 to 47 % off at the 50 mV split, against 15 %.
     - high
     - Latch modelled as t0 + tau ln(V_thr / dV), fitted from two inputs that bracket the preamplified split on the extracted core. Preamplifier modelled with tanh.
     - Model bench, row model_agreement: 0.04 to 0.81 % at the five corners (CI).
   * - R6
     - The bitline carries about 40 fF once the preamplifier pair is counted, not 15 fF. A precharge sized for 15 fF leaves 40 to 75 mV against the next read after a full-swing read, and the write takes about 0.8 ns.
     - medium
     - Bitline budget of 40 fF. Precharge and write driver sized for it.
     - Rows precharge_restore and write_pull (cell bench, every corner). The column bench reads the checkerboard in address order, so every read follows a read of opposite data, and prints precharge_mv.
   * - R7
     - When SAE rises the latch input devices draw charge from the preamplifier outputs, which couples onto a floating bitline through the pair's overlap capacitance as 10 to 20 mV.
     - medium
     - Budget of 20 mV in the first cut. Charge-cancelling devices on the preamplifier outputs for the 5 mV stretch row.
     - Sense bench kickback_mv, a stretch row, unmet and listed in signoff/pending: 74 mV at tt and 89 mV at ff_hot on the schematic, with the extracted figures in the README. R7 underestimated it about fourfold (F3).
   * - R8
     - DOUT has no reset. If its power-up state equals word 0's data, the first read gives no edge and the access measure fails or catches the next read's edge.
     - medium
     - Output latch reset RST_B. The checkerboard puts 1 in word 0. Each read is measured inside its own window, and a missing crossing fails the run.
     - Column bench errors and access_ns, rows function_typical, function and read_access.
   * - R9
     - A core two bitcell pitches wide cannot tile a one-pitch column, and the tail and bias row with dummies (about 7.2 um) exceeds 6.2 um.
     - medium
     - Two tiers of sense cores in the macro, with the far tier's bitlines over the near core counted in the budget. Tail and bias in two rows if needed.
     - layout/sense_core.py draws the core 6.20 um wide and 40.61 um tall, with the tail and bias units in two rows of tail, diode, tail between dummies, and the preamplifier pair in two rows (A B B A over B A A B); DRC and LVS in signoff/sense_core.toml.
   * - R10
     - The operation text said PAE falls with every cycle 0 while the table kept it high for a read, so back-to-back reads could switch the tail on with the bitlines floating.
     - medium
     - PAE stays high from read to read and falls only at a cycle 0 that starts a write or an idle cycle.
     - Row control_table: the sequencer bench fails any cycle in which PAE rises while PRE_B is high.
   * - R11
     - DIN bypassed the sequencer and drove the write driver during cycle 1. A user who presents DIN with ADDR and changes both after the accepting edge writes the next word's data, and a change inside cycle 1 leaves both bitlines low under an open word line.
     - high
     - DIN is registered with WRITE and ADDR when a request is taken and held until the next one. The pattern of the column bench changes DIN right after that edge.
     - Row din_capture (sequencer bench with DIN changed right after the accepting edge), the planted fault din_every_clock, and the column bench's function rows.

Review of the first cut
-----------------------

The first cut was read as netlists and waveforms, from the sense and column benches at tt, the CI run, and runs at three crossings of the supply and temperature ranges. Every row was met on the schematic. The findings were these.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - No.
     - Case seen
     - Severity
     - Fix
     - Covered by
   * - F1
     - The bench transmission gates of the sense and offset benches lifted both bitlines about 40 mV above VDD as they opened, 100 ps before SAE, and the kickback window opened while that step settled. Sense delay and offset were taken at VDD + 40 mV.
     - medium
     - Gates of half the size, each with a half-width dummy on the bitline side that is switched through an inverter after its own gate, and opened 300 ps before SAE. Both benches print the bitline common mode 50 ps before SAE crosses half supply, against the intended level.
     - Rows sense_common_mode (sense bench, every corner) and offset_common_mode (offset bench, 30 samples at tt and ff_hot).
   * - F2
     - The output latch took 314 ps (tt) to 496 ps (ss_cold) from SAE to DOUT against a 100 ps budget.
     - medium
     - The latch was rebuilt as a NOR set-reset latch behind two input inverters. It takes 244 ps at tt and 396 ps at ss_cold (sense bench, extracted core), about a fifth faster, and still misses the budget, which holds no limit (doc/failures.rst).
     - Sense bench dout_ps and latch bench dout_ps and errors at every corner.
   * - F3
     - Kickback of 66 to 83 mV, mostly common mode, against the 5 mV stretch row.
     - stretch
     - Not chased here. Charge cancellation on the preamplifier outputs is planned once the specification is built.
     - Stretch row kickback, listed in signoff/pending with its figures.
   * - F4
     - The word line stays high for the whole cycle, so the column bench never senses near the 50 mV design point.
     - note
     - No row fails. An early-sense mode is planned beyond the specification.
     - Sense bench, which senses at a 50 mV split.
   * - F5
     - Offset sigma was run at tt only, while ff_hot has the lowest preamplifier gain.
     - medium
     - The offset rows run their 30 samples at tt and ff_hot in CI, and `make offset-corners` runs ss_cold, sf_cold and fs_hot.
     - Rows offset_sigma and offset_shift, and the recorded offset-corners run (README).
   * - F6
     - The tail carries 21 to 25 uA against 20 uA because the bias diode's drain sits lower than the tail's.
     - low
     - None. Energy is within its limit.
     - Preamp bench itail_ua, row sense_energy.
   * - F7
     - The estimated wire capacitors sat inside the drawn cell's schematic, which LVS refuses.
     - high for the layout
     - They left cells/sense_core.sp. The extracted netlist carries the real ones.
     - LVS of signoff/sense_core.toml.

Review of the work orders for the drawn core and the model
----------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - In a configuration of kind analog a listed cell without a layout fails every row whose bench uses it, and listing only sense_core left the sense deck without its other cells and LVS without the core's children.
     - high
     - signoff/sense_core.toml lists sense_core alone, with the schematics of bias, preamp and sense_latch for LVS. The sense deck and the bitline load include the other cells' schematics, which signoff/column.toml replaces with its own listed cells.
     - signoff run signoff/sense_core.toml (DRC, LVS and the sense row on the extracted core).
   * - W2
     - Sixty offset runs, made longer by the extracted core, a tighter tolerance and a longer decision window, could take most of the CI time.
     - medium
     - The tolerance is set in the offset deck only. Each search step stops as soon as the latch has decided, the lead-in before SAE is 0.4 ns, and the bracket is plus or minus 40 mV, about six sigma.
     - One sample on the extracted core at ss_cold took about 40 s (`signoff sim`, timed before landing). The whole CI run takes about 10 minutes on 8 cores (README).
   * - W3
     - A planted slip in the core's schematic alone reaches only the schematic block bench, a slip in the layout script alone is no catch unless the GDS is rebuilt, and a slip that moves t0 or tau moves the model's delay by a few picoseconds.
     - medium
     - The circuit fault tail_minimum_length patches cells/preamp.sp and the layout script together and rebuilds the GDS. The layout fault dropped_tail_via rebuilds the GDS. The model fault load_half_length halves the length of the preamplifier's loads in both and rebuilds the GDS, which moves the model's gain from 2.11 to 1.19 at ff_hot, where its row has a margin of 0.11, and below 2 at every corner.
     - [[fault]] entries of signoff/column.toml and signoff/sense_core.toml.
   * - W4
     - A pending key carries no corner, so listing offset_shift while ff_hot failed would also stop the met typical corner from gating.
     - medium
     - Project row offset_shift_tt on the same runs, binding at tt.
     - Row offset_shift_tt.
   * - W5
     - Committed GDS test cases for the rule script would break the rule that no GDS is committed.
     - low
     - The cases are written at test time into a temporary folder by tests/cases/rule_layouts.py.
     - tests/test_rules.py.

Review of the model and the retimed sequencer
---------------------------------------------

The model, its bench and the retimed sequencer were reviewed before landing, from the requirement, the plan, the RTL, the decks and a run of the model bench at every corner. The sequencer was driven in Icarus by a reference written from the operation table, over eight seeds of about 800 operations with 200 resets each, and its routed netlist was timed again in OpenSTA with the clear arcs enabled.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - DOUT was to be captured at the edge that ends cycle 2. At the slow corner SAE leaves the sequencer 0.42 ns after the edge, its buffer adds 0.11 ns and SAE to DOUT takes 0.40 ns at ss_cold, so DOUT settles 0.93 ns into the cycle, past a flip-flop's setup time.
     - high
     - DOUT is captured at the edge after the one that ends cycle 2 (fifth after the taking edge). It holds until the next read decides, after the sixth.
     - Datasheet and README, section Operation. The testbenches drive the controls without delay, so no bench times it.
   * - S2
     - RST_N cleared the controls through the synchroniser's clear-to-Q and the reset tree, and at the slow corner the clear reached the registers up to 0.17 ns after the next edge, so a reset late in cycle 0 of a write could start a word-line and WE pulse of about 0.29 ns, longer than the write time.
     - medium
     - The controls are cleared by RST_N AND the synchroniser's second stage, so assertion passes one gate and the tree (about 0.6 ns from the pin, reaching the word-line registers 11 ps before the next edge), while the release stays synchronised. The rising edge of RST_N is a false path in the SDC. The datasheet takes the word of any write cut by reset as unknown.
     - Flow bench (recovery from the synchroniser, 0.017 ns at the slow corner). OpenSTA with clear arcs enabled, run once by hand on the routed design.
   * - S3
     - The SDC's input delay of 0.30 ns was below the user's flip-flop's clock-to-Q at this tree's leaf slew (0.32 ns, 0.34 ns with the late derate, plus skew).
     - low
     - Input delay 0.36 ns.
     - Flow bench.
   * - S4
     - A read presented with DIN unknown carries X on DIN_Q to the column until the next request, because DIN is registered with reads too.
     - low
     - None in the logic: WE is low on reads. The datasheet requires DIN to be 0 or 1 whenever REQ is high.
     - Datasheet, section Operation.
   * - S5
     - The model's testbench held the split 1 ns before SAE against the sense deck's 2 ns, so at fs_hot the model's preamplifier reached 96 % of its final split (a bias under 0.6 ps).
     - low
     - The model's testbench holds the split 2 ns.
     - Model bench.

Cases worked and found sound: the operation table under back-to-back reads with REQ high at every edge, a write followed at once by a read of the same word, reads and writes of other words, idle cycles, resets asserted in every cycle and released mid-cycle, X and Z on every input during reset, and REQ held over the two ignored edges; PAE rises only after a cycle with PRE_B low; one word line at a time, WE only with a word line; the flow's corner, tree and track settings; the model's units, signs and thresholds, its time origin against the sense deck, the fit's bracket of the preamplified 50 mV split at every corner, and no parameter taken from the sense deck.

Review of the signed-off column
-------------------------------

The column as signed off (both configurations passing, every binding row met on the extracted core) was read again by three reviewers side by side: the drawn core and its extraction, the circuits and benches, and the model, sequencer, flow and datasheet. No binding row failed. The findings and their repairs follow. Figures name their runs as the README does.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - Kickback comes from the latch's integration, which pulls both preamplifier outputs down about 180 mV, carried onto the floating bitlines by the pair's gate-drain capacitance (50 to 57 mV, extracted). An unintended 2.1 fF between SAE and the pair's common source gave an opposite spike, and cancelling charge on the preamplifier outputs cannot reach 5 mV.
     - stretch
     - PMOS switches between the bitlines and the pair gates open as SAE rises, with half-size dummies on both sides driven by a matched complementary chain, and the latch fires only once they are off (cells/isolation.sp). SAE reaches only that chain, away from the common source. Three arrangements tried (doc/failures.rst).
     - Stretch row kickback, sense bench on the extracted core at every corner: 0.85 to 1.67 mV (CI).
   * - G2
     - Offset sigma of 5.58 mV (tt) and 6.03 mV (ff_hot) over 30 samples has a 95 % upper bound near 8.1 mV, and a second seed draw gave 6.74 mV at ff_hot.
     - high for margin
     - Pair of eight 1.8/0.18 um fingers a side, so the kit's per-finger mismatch averages and the drain-source voltage holds, and a latch input pair of six fingers a side. Every sigma is given with its 95 % interval. A larger, longer pair failed the drain-source row (doc/failures.rst).
     - Rows offset_sigma and offset_sigma_stretch (CI, tt and ff_hot) and `make offset-corners`: 4.03 and 4.75 mV at tt and ff_hot, upper bounds 5.4 and 6.4 mV.
   * - G3
     - SAE on Metal3 over the Metal2 jog of OUTP gave -0.64 mV (tt) and -1.07 mV (ff_hot) of systematic offset, and the latch input pair was mirrored, not interleaved.
     - low
     - SAE reaches only the timing chain. The latch takes SAED on two mirrored lines of equal length at the cell edges. The latch input pair is interleaved in a double row, mirror-symmetric with the inputs swapped.
     - Offset bench without mismatch at every corner (README, run R4).
   * - G4
     - layout/rules.py counted an uncontacted P+ island as a substrate tie.
     - high for the check
     - A tie must reach Metal1 through a contact on its P+ active.
     - tests/test_rules.py, with the floating island 5 um from N+ and the only contacted tie 30 um away, and with a contact without Metal1 and Metal1 without a contact.
   * - G5
     - The paired gate nets reached a diode only through the bitlines or upper metal, and no antenna check ran, though the kit's layout rules ask mismatch-sensitive gates for a diode in Metal1.
     - medium
     - Matched antenna diodes of the kit's minimum size on the pair gates, the latch inputs and the cross-coupled gates, tied in Metal1 and held in the schematics for LVS. The kit's antenna deck runs on the core as bench antenna.
     - Row rule_antenna (0 items in the kit's report, CI) and LVS of signoff/sense_core.toml.
   * - G6
     - The thinnest margin was the pair's drain-source voltage: 5.47 kT/q at fs_hot and 5.33 kT/q at ff, 1.08 V, 105 C, and the README's load drop of about 0.1 V was 0.12 to 0.18 V.
     - medium
     - The narrower pair fingers raise the gate-source voltage, which gives 5.79 kT/q at fs_hot. The README gives the drop as measured.
     - Row preamp_pair_vds (CI) and `make crossings` (README).
   * - G7
     - The model gave a clean 0 or 1 for illegal controls, a write overlap shorter than the write time and splits inside the latch's decision window.
     - high for the model view
     - DOUT and the stored word go to X with a warning for each of these. The offset is the module parameter OFFSET.
     - Row model_illegal_states (tb/model_x_tb.sv, 51 cases, CI).
   * - G8
     - model_agreement could not catch a wrong preamplifier, since delay is logarithmic in the latch input.
     - medium
     - The model bench compares the model's latch input with PREP - PREN at SAE, and its delay at 20 and 200 mV.
     - Rows model_latch_input (2.2 to 6.1 %), model_agreement_20mv and model_agreement_200mv (CI).
   * - G9
     - Reset assertion was timed by nothing, and a slip that clears through the synchroniser passed every row.
     - medium
     - A data check from RST_N falling to every clear pin, repaired by the flow and timed with OpenSTA's clear arcs where a clear passes another register.
     - Rows flow_reset_assert_slow and flow_reset_assert_fast, and the planted fault reset_through_synchroniser.
   * - G10
     - The datasheet called a recovery slack a setup slack, the sequencer's port timing was in the constraints only, and DOUT from the clock edge was added by hand.
     - medium
     - Every check is named apart, the datasheet has an interface timing table, and the column bench measures DOUT from the clock edge.
     - Flow bench and column bench clock_to_dout_ns (CI).
   * - G11
     - Two tiers of cores make the sense band twice the core's height, and a far-tier bitline over the near core adds 4.45 fF a line that no bench carried.
     - low
     - The band height is stated, and the column and the bench bitline load carry 4.45 fF a line more.
     - README, section Drawn core. cells/column.sp and benches/bitline_load.sp.
   * - G12
     - The clocked column senses only splits of 0.77 V or more, so the sense path's design point never acts in it.
     - note
     - None in this revision. The self-timed read mode is the next step beyond the specification.
     - The sense bench, which senses at 50 mV.
   * - G13
     - The charge of SAE, PAE and RST_B came from the logic supply and was not counted in the sense energy, and the sense latch offset figure predated one instance per finger.
     - low
     - The column bench adds the charge that each enable draws into its pin, and the latch offset bench runs with a row of its own.
     - Rows sense_energy (336 fJ at tt, CI) and sense_latch_offset (6.15 and 6.46 mV, CI).

Review of the isolated core
---------------------------

The column with bitline isolation (both configurations passing) was read by one reviewer with two short runs of a deck of its own: a full-swing read, one clock of precharge, then an opposite-data read with SAE 0.3 ns after the word line. No binding row failed. H1, H4 and the replica half of H5 belong to the self-timed read mode, which is not built yet, and stay open.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - In a self-timed read the latch sees the split late and small: the switch (about 7 kOhm into the pair's gates) and the preamplifier's time constant lag it twice, so PREP - PREN at SAE 0.3 ns after the word line is 0.18 to 0.25 of the settled gain times the bitline split (schematic). A replica sized for six sigma at the bitline reads wrong.
     - high for the mode
     - Open. The self-timed mode budgets PREP - PREN at SAED against six times the offset sigma times the gain, on a bench with a weak cell, the replica's timing and an opposite previous read.
     - Not built: the self-timed read mode.
   * - H2
     - A read remembered the one before. The switches reconnected before the latch reset, the reset kicked the preamplifier outputs above VDD and the reconnected pair gates with them, and one clock later PREP - PREN was still -168 to -248 mV and PAIRP - PAIRN 32 to 39 mV (extracted). An opposite-data read with SAE 0.3 ns after the word line reached 101 mV at the latch input against 169 mV from a settled start.
     - high for small splits
     - ISO is SAE or SAED and SAED is SAE and ISO, so the switches open before the latch fires and the latch resets before they reconnect, by logic. PMOS equalizers on PRE_B join the pair gates and the preamplifier outputs during precharge. The chain's falling path is sized so that the switches reconnect early in precharge (doc/failures.rst).
     - Rows enable_order_rise and enable_order_fall (sense bench), residue_preamp and residue_pair (residue bench), read_history (history bench), all at every corner on the extracted core. The column bench prints the pair-gate residue before each read. The planted fault no_equalizers fails residue_preamp.
   * - H3
     - SAE to SAED took 344 ps at ss_cold (extracted), most of the sense delay, and the sense energy had 14 fJ left under its row, 120 fJ of it static over a three-clock read.
     - medium for margin, high for the mode
     - The chain is four stages sized for their loads, with the SAED lines off the supply straps. The tail's on-time cannot shrink while reads take three clocks, so the static share falls only in the self-timed mode. A narrower tail with narrower loads keeps the gain and pays for the chain's falling path.
     - Row enable_delay (sense bench, every corner). Row sense_energy with its margin in the README. The tail switched off between reads belongs to the self-timed mode, not built.
   * - H4
     - The model would be optimistic for an early SAE: its bitline leaves out the pair gates behind the switches, it drives the preamplifier from the bitline split through one pole and samples at SAE, while the core freezes the pair gates as ISO rises and fires at SAED. Every agreement row is at a settled split.
     - medium
     - Open. The self-timed mode adds the switch pole and the pair-gate capacitance to the model's bitline, freezes the pair at ISO, samples at SAED, and adds an agreement row at SAE 0.3 ns after the word line.
     - Not built: the self-timed read mode.
   * - H5
     - The far-tier load of 4.45 fF a line was computed for a 40.6 um core. In the macro the near tier carries no far-tier line, so one replica loaded like either tier gives the other about 1.5 times its split.
     - low now, medium for the mode
     - The far-tier load is 0.11 fF a micrometre of the drawn core's height, 6.38 fF a line for 58.02 um, in cells/column.sp and benches/bitline_load.sp. The replica half is open.
     - Every bench that loads the bitlines. The replica belongs to the self-timed mode, not built.
   * - H6
     - The offset stretch row was met by CI's draw of 30 samples (4.75 mV at ff_hot) but not in expectation: two more draws gave 5.99 and 7.05 mV, 5.96 mV pooled over 90 samples.
     - medium, stretch
     - The README and the datasheet give the pooled sigma at ff_hot over CI's draw and two more fixed seeds, with its 95 % interval, beside CI's figure.
     - `make offset-pooled` (run R7, README).
   * - H7
     - The sense bench's gates load the bitlines, so it understates the column's kickback, and its schematic 4.91 mV at ff_hot was read as met in the column.
     - low
     - Kickback figures name the bench and its gates.
     - README, datasheet.

The plan of these repairs was read once more before they were made. That reading found that an energy aim for the tail's on-time cannot be met while reads take three clocks and PAE must not rise on floating bitlines, that chains of equal depth order the edges by skew alone, that LVS of an assembled column refuses the ideal wire capacitors of cells/column.sp, that the bitcell's width is bounded from below by half the core's width, and that a fault aimed at the read-history search would rerun the costliest bench at every corner. The plan was changed for each, and the fault without equalizers is aimed at the short residue bench.
