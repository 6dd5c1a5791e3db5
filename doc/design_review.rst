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
     - Row preamp_pair_vds (preamp bench, every corner). The offset bench at fs_hot outside CI is not run yet.
   * - R3
     - A pair longer than minimum (L of 0.5 um) falls to gm/ID of 16 at tt and 12.6 at ff_hot, a gain of 1.7 and a total offset sigma of 9.7 mV, and its low threshold puts it in triode at fs_hot.
     - high
     - Pair in weak inversion, W/L of 20 (3.6/0.18 um), four instances a side.
     - Preamp bench gain and pair drain-source rows at every corner. Offset row.
   * - R4
     - A 4-to-16 decode between flip-flops takes 0.41 to 0.43 ns at the slow Liberty corner with 5 % derate, against about 0.40 ns of room, and the stock flow repairs on the typical library.
     - high
     - The address is decoded into a one-hot register when a request is taken, so each word-line flip-flop sees one two-input gate. The flow script sets the slow and fast corners.
     - Flow bench (slow and fast slack), not built yet.
   * - R5
     - The latch law t = tau ln(V_thr / dV) ignores the StrongARM's fixed integration time. Fitted at 200 mV it is 35 to 47 % off at the 50 mV split, against 15 %.
     - high
     - Latch modelled as t0 + tau ln(V_thr / dV), fitted from two inputs that bracket the preamplified split on the extracted core. Preamplifier modelled with tanh.
     - Model bench, not built yet.
   * - R6
     - The bitline carries about 40 fF once the preamplifier pair is counted, not 15 fF. A precharge sized for 15 fF leaves 40 to 75 mV against the next read after a full-swing read, and the write takes about 0.8 ns.
     - medium
     - Bitline budget of 40 fF. Precharge and write driver sized for it.
     - Rows precharge_restore and write_pull (cell bench, every corner). The column bench reads the checkerboard in address order, so every read follows a read of opposite data, and prints precharge_mv.
   * - R7
     - When SAE rises the latch input devices draw charge from the preamplifier outputs, which couples onto a floating bitline through the pair's overlap capacitance as 10 to 20 mV.
     - medium
     - Budget of 20 mV in the first cut. Charge-cancelling devices on the preamplifier outputs for the 5 mV stretch row.
     - Sense bench kickback_mv, a stretch row. The first cut measures 66 mV at tt and 82 mV at ff_hot and stands in signoff/pending.
   * - R8
     - DOUT has no reset. If its power-up state equals word 0's data, the first read gives no edge and the access measure fails or catches the next read's edge.
     - medium
     - Output latch reset RST_B. The checkerboard puts 1 in word 0. Each read is measured inside its own window, and a missing crossing fails the run.
     - Column bench errors and access_ns, rows function_typical, function and read_access.
   * - R9
     - A core two bitcell pitches wide cannot tile a one-pitch column, and the tail and bias row with dummies (about 7.2 um) exceeds 6.2 um.
     - medium
     - Two tiers of sense cores in the macro, with the far tier's bitlines over the near core counted in the budget. Tail and bias in two rows if needed.
     - Layout script, not built yet.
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
