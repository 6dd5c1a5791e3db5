Design failures
===============

Each entry is a failure met in simulation, with its cause and the fix. Figures are from the schematic at the corner named.

Precharge left the bitline short of VDD
---------------------------------------

With 0.6 um pull-ups the precharge left 14.6 mV on the low bitline 0.8 ns after a full-swing read at ss_cold (cell bench), against the 10 mV budget. At 0.8 um the cell bench left 2.7 mV, but the column bench still found the bitline 10.8 mV below VDD 100 ps before the next read's word line at ss_cold. The pull-ups are now 1.0 um, which leaves 8.7 mV in the column bench and 0.6 mV in the cell bench at ss_cold. The column's residue falls much less with width than the cell bench's, so part of it has another source, which has not been isolated yet.

Write driver at the edge of its budget
--------------------------------------

With 1.0 um devices the write driver took 399 ps to pull a bitline to 100 mV at sf_cold, against 400 ps. Both series devices were widened to 1.5 um in two fingers, which gives 259 ps.

Tail switch in the drain starved the preamplifier
-------------------------------------------------

The PAE switch was first placed between the common source and the tail. Its source then sits near 0.6 V, so it dropped 175 mV at tt and ate the tail's headroom. It was moved below the tail, where its gate sees the full supply and it drops about 4 mV. A matching always-on switch sits under the bias diode, so the mirror ratio holds.

Tail current above its budget
-----------------------------

The tail carries 21.3 to 25.2 uA against 20 uA (preamp bench, all corners), because its drain sits 0.4 to 0.8 V while the bias diode sits at 0.3 to 0.37 V, and the kit's long-channel NMOS current still rises about 3.5 % per 100 mV. A longer channel barely helps. This is open. It raises the tail's share of the sense energy by about 17 %, which the sense energy row still absorbs.

Output latch loaded the sense latch by its state
------------------------------------------------

With the NAND inputs at the top of their stacks, their gate charge depended on the stored state and loaded the two sense-latch outputs unequally. The latch bench showed 15.6 mV of data-dependent offset. The input devices were moved to the foot of each stack, which left 1.3 to 1.6 mV.

The offset bench later showed that the foot devices still moved the threshold with the stored value, by 2.2 mV on average (0.5 to 3.9 mV) over 30 samples at ff_hot, schematic, between DOUT held at 0 and at 1. The output latch now takes the sense latch outputs through two equal inverters whose outputs are low before every decision, whatever is stored, and drives a NOR latch. The difference between the two stored values is now 0.12 mV or less at tt, ff_hot and fs_hot without mismatch (a scratch copy of the offset bench with the latch forced to each state).

Offset bench thresholds moved with the tolerance
------------------------------------------------

At ff_hot the worst offset shift of 30 samples was 4.98 mV against the 3 mV limit (schematic, default reltol), and tightening reltol to 1e-5 moved single thresholds by up to 3.6 mV. A fine scan of one sample showed the decision flipping back and forth across a band of about 1.5 mV of split. The operating point at the start of each search step left the output latch in whichever state it converged to, and that state moved the threshold (see the entry above). The offset bench now resets the output latch before every decision. With that, reltol 1e-5 and 1e-6 gave the same threshold for every one of 30 samples at ff_hot within one search step (0.06 mV at that time), and the worst shift at ff_hot fell to 1.0 mV. The bench keeps reltol at 1e-5 in its own deck.

Bench gates lifted the bitlines
-------------------------------

The bench transmission gates of the sense and offset benches put their channel charge on the floating bitlines as they opened, about 40 mV above VDD at tt and 49 mV at ff_hot, 100 ps before SAE. The gates were halved, each got a half-width dummy on the bitline side switched through an inverter after its own gate, and they open 300 ps before SAE. The bitlines now sit within 2.3 mV of the intended level in the sense bench and within 2.5 mV in the offset bench's samples at every corner where they run (CI run and `make offset-corners`, extracted core).

Output latch slower than its budget
-----------------------------------

The NAND latch took 314 ps at tt and 496 ps at ss_cold from SAE to DOUT (sense bench), against its 100 ps budget, because of its 1 um foot devices and a three-high clear stack, and because both NAND inputs dipped together while the sense latch integrated. The NOR latch behind input inverters takes 244 ps at tt and 396 ps at ss_cold (sense bench on the extracted core, CI run). Its first stage can only switch once a sense latch output has fallen well below half supply, so the path does not reach 100 ps with a state-independent input. This is open. It holds no limit, and read access stays far inside its own.

Sense latch offset above its budget
-----------------------------------

With 2u/0.13u cross-coupled devices the sense latch alone showed 12.4 mV of offset sigma over 30 samples at tt (schematic, an offset search on the latch alone run with signoff sim outside CI), because their mismatch reaches the input divided only by the small integration gain. They were made 4u/0.2u in four fingers, which gives 9.85 mV. That is still above the 7 mV budget and is open. Behind the preamplifier the whole sense path meets the offset row (offset bench, 5.57 mV).

Kickback onto the floating bitlines
-----------------------------------

When SAE rises, the latch input devices pull both preamplifier outputs down by about 180 mV, and the pair's gate-drain capacitance carries that onto the floating bitlines as a common-mode dip of 66 mV at tt and 82 mV at ff_hot (sense bench). A run of the same deck at tt with the preamplifier outputs saved shows a differential part below 10 mV, so the decision is not upset. This is far above the 20 mV first-cut budget and the 5 mV stretch row, and is open. With the bench gates' charge cancelled and the core drawn, the sense bench gives 50 mV at tt and 57 mV at ff_hot on the extracted core (CI run) and 74 mV and 89 mV on the schematic (`signoff sim signoff/column.toml sense --schematic`); the difference between the two views has not been traced. Charge-cancelling devices on the preamplifier outputs are the planned fix.

Drawn core with a systematic offset
-----------------------------------

The first drawing of the core ran OUTN on the track next to the latch's PMOS row over the NWell and OUTP on the track beyond it. OUTN then carried 0.33 fF more to VDD than OUTP (3.60 against 3.45 fF in all), and the offset bench without mismatch found 3.1 mV at tt and 4.7 mV at ff_hot on the extracted core, against 0.02 mV on the schematic. Copies of the extracted netlist with single pairs of couplings made equal showed that the outputs' couplings to VDD caused 2.3 mV of it and their couplings to the latch's tail 0.4 mV; the input and preamplifier-output couplings each moved it by 0.1 mV or less, and all couplings made equal together left 0.02 mV. Both latch halves now take their own output on the near track and the other output's gates on the far track, and the tracks cross once on the centre line, so each output runs half its length on each track. The outputs now carry 3.74 and 3.70 fF, and the systematic offset is -0.64 mV at tt and -1.07 mV at ff_hot (offset bench, no mismatch, extracted core). The rest comes from the outputs' remaining couplings, which differ by up to 0.03 fF between the two outputs; making them equal in a copy of the extracted netlist leaves 0.1 mV at tt.

Schematic offset above the drawn core's
---------------------------------------

Once the core was drawn, the offset bench on the schematic gave a sigma of 6.98 mV at tt and 8.42 mV at ff_hot over 30 samples, against 8 mV, while the extracted core, before its output tracks were crossed, gave 5.64 and 6.10 mV. Putting the first cut's estimated wire capacitors back into a copy of the schematic changed it by less than 0.1 mV. The sense latch's schematic wrote each of its four-finger devices as one instance, and the kit draws one length and width deviation for each instance whatever its finger count, so all four gates of a device moved together; the drawn core has four separate gates, and its extraction gives four instances. The sense latch's schematic now writes one instance for each drawn finger, as the preamplifier's always did, which gives 5.19 mV at tt and 5.96 mV at ff_hot on the schematic (30 samples each, `signoff sim signoff/column.toml offset --schematic --samples 30`). Each of those instances now takes the kit's own source and drain areas for a lone finger, larger than the shared ones of the drawing, so the schematic's sense delay is now the slower view: 105 ps at tt against 96 ps extracted (sense bench).

Sequencer short of setup time at the slow corner
------------------------------------------------

Through the stock OpenROAD flow at 1 GHz, the first sequencer met the fast Liberty corner but missed setup by 0.332 ns at the slow one (1.08 V, 125 C, 5 % derate, inputs 0.30 ns after the clock from the user's flip-flops). The address decode and the take multiplexer sat between the ADDR pins and the one-hot row register, the take decision enabled 19 registers through a buffer tree (0.27 ns short between registers), and the reset tree left 0.04 ns of recovery. Registering the address at the request, as planned, had only moved the decode onto the input, where the cycle has less room than between registers. Every input is now registered at each edge behind at most its predecode or the acceptance term, the state machine acts one cycle later, the word line is the AND of two registered one-hot groups, and RST_N is released through two flip-flops. The slow corner now has 0.033 ns of setup slack and the fast one 0.112 ns of hold slack (flow bench). Each control comes one cycle later after the request, and the column bench's run was lengthened by 3 ns for it.

Model fault that did not reach its row
--------------------------------------

The first planted fault for the model typed the bitcell's access devices at 0.31 um instead of 0.13 um. The model's read current fell by only 23 to 31 % (52.3 to 38.1 uA at tt, 29.7 to 22.8 uA at ss_cold), which stayed above the 20 uA row. At 1.3 um the current would have fallen far enough, but the cell could no longer be written, so the model bench failed before it measured anything. A second try typed the preamplifier's triode loads at 0.13 um instead of 1 um. The preamplifier outputs then sat within 15 mV of VDD at ss_cold, the sense latch decided the same way at either sign of a 39 mV input, and the model bench stopped at three corners, which the sign-off does not count as a caught fault. The fault now types the loads at 0.5 um. The model's gain falls to 1.19 to 1.69 against its row of 2 at every corner, and the model still follows the transistors within 6.7 % (model bench on a patched copy).
