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

The tail carried 21.3 to 25.2 uA against 20 uA (preamp bench, all corners), because its drain sits 0.4 to 0.8 V while the bias diode sits at 0.3 to 0.37 V, and the kit's long-channel NMOS current still rises about 3.5 % per 100 mV. A longer channel barely helps. The tail units are now 1.5 um wide against the diode units' 2 um, with the triode loads narrowed from 1.33 to 1 um so that the drop across them, and with it the gain and the pair's drain-source voltage, stays as it was. The tail carries 15.4 to 18.9 uA (preamp bench, schematic), inside the budget at every corner, and the sense energy falls by about 12 fJ (entry below on the sense energy of the ordered chain).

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

The NAND latch took 314 ps at tt and 496 ps at ss_cold from SAE to DOUT (sense bench), against its 100 ps budget, because of its 1 um foot devices and a three-high clear stack, and because both NAND inputs dipped together while the sense latch integrated. The NOR latch behind input inverters took 244 ps at tt and 396 ps at ss_cold. With the isolated core and the latch resized for energy it takes about 160 ps at tt and 280 ps at ss_cold from the sense latch's decision to DOUT (sense bench, extracted core, CI run, dout_ps less delay_ps). Its first stage can only switch once a sense latch output has fallen well below half supply, so the path does not reach 100 ps with a state-independent input. This is open. It holds no limit, and read access stays far inside its own.

Sense latch offset above its budget
-----------------------------------

With 2u/0.13u cross-coupled devices the sense latch alone showed 12.4 mV of offset sigma over 30 samples at tt (schematic, an offset search on the latch alone run with signoff sim outside CI), because their mismatch reaches the input divided only by the small integration gain. They were made 4u/0.2u in four fingers, which gave 9.85 mV, still above the 7 mV budget. Once the latch was written with one instance for each drawn finger, the latch offset bench (benches/latch_offset.sp) gave 9.13 mV at tt over 30 samples and 9.38 mV at ff_hot over 200 samples, and most of it came from the input pair: doubling its width gave 7.3 mV, doubling the cross-coupled NMOS 8.6 mV, and halving the cross-coupled devices raised it from 6.1 to 7.4 mV. With the bitlines isolated before the latch fires, the input pair's larger kick no longer matters. Six fingers of 1.5/0.15 um a side gave 6.06 mV at ff_hot over 200 samples, and six of 1/0.15 um, taken for the sense energy (entry below), give 7.18 mV over 200 samples, and 6.15 mV at tt and 6.46 mV at ff_hot over the 30 samples of row sense_latch_offset (CI).

Offset sigma above the stretch row
----------------------------------

The offset budget is the pair's sigma and the latch's divided by the preamplifier gain, which is lowest at ff_hot (2.13). The first cut gave 5.58 mV at tt and 6.03 mV at ff_hot on the extracted core against the stretch row's 5 mV. The pair figures below are the preamplifier's input-referred offset at dc over 200 samples at ff_hot (a scratch deck on the schematic), and the whole-path figures come from the offset bench.

1. A pair of four 7.2/0.36 um fingers a side, four times the area. Its offset fell from 3.60 to 1.77 mV, but the longer channel's lower threshold left the pair 2.75 kT/q of drain-source voltage at fs_hot and 3.96 kT/q at ff_hot, against the 5 kT/q of row preamp_pair_vds. Keeping that row would need a smaller load drop and so a gain below 2. Not kept.
2. Eight fingers of 1.8/0.18 um a side, the same area as before. The kit draws a length and width deviation for each finger, so more fingers average it (3.42 mV), and the narrower fingers raise the pair's gate-source voltage, so the drain-source voltage at fs_hot rose from 5.47 to 5.79 kT/q. With six latch input fingers of 1.5/0.15 um a side the whole path gave 5.34 mV at ff_hot over 60 samples (schematic).
3. Eight fingers of 2.2/0.18 um a side and six latch input fingers of 2/0.15 um a side: 4.79 mV at ff_hot over 60 samples (schematic), but the drain-source voltage at fs_hot falls back to 5.46 kT/q and the latch draws 13 fJ more a read, with the sense energy already above its row (entry below). Not kept.

The design keeps the pair of the second change with the latch input fingers of 1/0.15 um that the sense energy allows. On the extracted core of this revision CI's draw of 30 samples gives 5.39 mV at tt and 6.06 mV at ff_hot, and CI's draw pooled with two more fixed seeds gives 6.12 mV over 90 samples at ff_hot (95 % interval 5.34 to 7.18 mV, make offset-pooled). The stretch row is therefore missed in expectation, while the binding 8 mV row holds with the interval's upper bound. The isolated core before the ordered chain pooled 5.96 mV over 90 samples, and its CI draw of 4.75 mV met the stretch row by chance. The pair cannot grow without breaking the drain-source row at fs_hot, and the latch cannot grow without breaking the sense energy row, which now has 6.8 fJ left. The offset stretch row stands in signoff/pending.

Sense energy over its limit with the isolation
----------------------------------------------

The isolated core, once drawn, drew 387 fJ a read at tt in the column bench against the 350 fJ row (extracted core). On the schematic the isolation's timing chain drew 35 fJ, the larger latch input pair 24 fJ more than the first cut's, and the drawing added about 36 fJ, much of it on the two SAED lines down the cell edges (13.5 fF). Smaller drivers in the chain and smaller latch reset devices saved 10 and 5 fJ on the schematic but broke the drawing's design rules, so they were not kept. The output latch, whose devices had been sized for speed, was resized for energy (its input inverters, the NOR latch and the DOUT driver at about half), which saved 34 fJ and left it slightly faster, and the latch input fingers went from 1.5 to 1 um, which saved 12 fJ. The column now draws 336 fJ at tt (CI).

Kickback onto the floating bitlines
-----------------------------------

When SAE rises, the latch input devices pull both preamplifier outputs down by about 180 mV, and the pair's gate-drain capacitance carries that onto the floating bitlines as a common-mode dip of 66 mV at tt and 82 mV at ff_hot in the first cut (sense bench, schematic). The drawn core gave less, 50 mV at tt and 57 mV at ff_hot, only because 2.1 fF between SAE and the pair's common source put an opposite spike on the bitlines. With SAE taken off the common source the extracted figure rose to 72 mV at tt. Charge on the preamplifier outputs cannot cancel it to 5 mV, because the fall as the latch integrates and the recovery as it regenerates cannot both be matched, so the kick is kept off the bitlines once SAE rises. Three arrangements were tried (sense bench, schematic, five corners).

1. Switches between the preamplifier outputs and the latch inputs. The bitlines moved by 2.0 to 2.7 mV, but the latch inputs, left floating, fell from 1.13 V to 0.46 V as the latch fired (tt), and the latch did not decide within 1.3 ns. Matched NMOS devices on the latch inputs, driven by the latch enable, restored their common mode, but the offset sigma over 30 samples at tt rose from 5.19 mV to 6.5 mV, and to 7.9 mV with three of them a side (30-sample figures scatter by about 13 %), because the inputs' capacitance grows as the latch fires and the added devices bring mismatch of their own. Not kept.
2. Switches between the bitlines and the pair's gates, gated by SAE, with half-size dummies gated by its inverse. The dummies took their charge 20 to 37 ps after the switches released theirs, and the bitlines saw spikes of 13 to 25 mV. Not kept.
3. The same switches, with both gate signals made by matched paths (two inversions against a pass gate and one inversion) and held together by a weak cross-coupled pair, on ramps of about 60 ps, and the latch enabled from the switch gate once the switches are off. The bitlines move by 1.4 to 2.5 mV. This is the design (cells/isolation.sp).

The isolated pair gates are kicked while the latch decides and return through the switches after SAE falls. In the column precharge holds the bitlines then. In the sense bench they return through the bench gates with a time constant near 0.6 ns, and a second decision 2 ns after the first one's reset found the bitlines up to 8 mV off their level at fs_hot (row sense_common_mode), so the second decision now comes 4 ns after the reset.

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

Kit antenna diode model stopped transients
------------------------------------------

With dantenna on every paired gate net, the sense bench stopped with "timestep too small" at the diode's inner node once its cathode settled within about 1 mV of VSS, first on OUTN after a decision. The diode alone behind 5 kOhm showed the same at -20, 25 and 105 C, and removing either the model's 700 ns transit time or its breakdown parameters avoided it, while dpantenna did not show it. The nets that settle at VSS (the latch outputs) and the pair gates now carry dpantenna, P+ in an NWell at VDD, and only the latch inputs, which stay near 1 V, carry dantenna.

Latch input routing with unequal couplings
------------------------------------------

The first common-centroid drawing of the latch input pair gave +0.80 mV of offset without mismatch on the extracted core, against -0.25 mV before. The drainp route crossed 0.96 um under PREP's gate track, which gave 0.20 fF between PREP and drainp against 0.06 fF between PREN and drainn. Making that pair of couplings equal in a copy of the extracted netlist moved the offset by -1.37 mV, about 10 mV a femtofarad, and equalising the couplings to the tail (0.48 against 0.57 fF) moved it by 0.6 mV. Source straps now surround the crossing drain routes and the gate tracks so that each has the same neighbours, the differences are below 0.01 fF and the offset was +0.10 mV.

Timing chain beside one pair gate line
--------------------------------------

In the first drawing of the isolated core the pass gate's lane ran beside PAIRP for about 8 um, with 0.065 fF from that node to PAIRP, and the offset without mismatch was -0.68 mV at tt and -0.72 mV at ff_hot (extracted). Copies of the extracted netlist with the couplings to PAIRP and PAIRN made mirror-equal gave -0.02 mV, and with only SAE, the first inverter's output and the pass gate's made equal +0.06 mV, because these switch while the switches still conduct. A VDD plate in Metal2 now runs under PAIRP and PAIRN through the chain rows, Metal3 plates cover the chain cells, and the right-hand ISO lane is mirrored. The pass gate's node now couples 0.0055 fF to a pair gate. The right SAED line also ran about 2 um further up than the left one, with 0.125 fF to PAIRN against 0.057 fF to PAIRP, and now ends at the same height (0.116 and 0.133 fF). The offset without mismatch is now -0.10 to -0.25 mV at the five corners (R4).

Preamplifier outputs kicked above the supply by the latch reset
---------------------------------------------------------------

With the larger latch input pair, the model's latch deck, which fired SAE every 2 ns, could not fit the latch: at its second pulse PREP - PREN was -29 mV for a -25 mV split whose settled value is about -62 mV. When the latch resets, its input devices' gate-drain capacitance kicks the preamplifier outputs up to 1.32 V at tt, and they take about 2 ns to settle through the loads. The deck now fires every 4 ns. In the column the next SAE comes 2 ns after the reset, on a split far larger than this error.

Reset assertion late at the slow corner
---------------------------------------

A fall of RST_N at its 0.36 ns input budget reached the word-line registers' clears 0.041 ns after the next clock edge at the slow corner (buf_1, and2_2 with a fanout of 6, buf_2), because nothing timed the assertion. A data check from RST_N to every clear pin in flow/sequencer.sdc now lets the flow repair it (the input buffer became buf_2), and the slack is 0.024 ns (flow bench).

Record testbench read every 1 mV read as unknown
------------------------------------------------

The model's record testbench raised and dropped the word line within one model time step at a 1 mV split, so the model's half-step check never saw it and took the read as one with no word line, which gives X. The model's bitline step now records that a cell discharged the bitlines.


Read remembered the read before
-------------------------------

With the isolated core, the switches reconnected the pair gates about 0.2 ns before the latch reset at ss_cold, because ISO and SAED fell through chains of equal depth. The reset then kicked PREN to 1.23 V, and through the pair's gate-drain capacitance the reconnected pair gate to 1.13 V. One clock later PREP - PREN was still -168 to -248 mV and PAIRP - PAIRN 32 to 39 mV (extracted), so a small split read right after a full-swing read of the opposite data reached the latch at about 60 % of its settled value. The chain now makes ISO from SAE or SAED and SAED from SAE and ISO, so each order holds by logic at every corner, and PMOS equalizers on PRE_B join PAIRP to PAIRN and PREP to PREN during precharge (cells/isolation.sp, cells/preamp.sp). The residue bench and the read-history bench hold the result with rows of their own.

Pair gates returned late after a full-swing read
------------------------------------------------

The first drawing of the ordered chain gave 5.74 mV of read history at ss_cold and 1.37 mV at fs_hot against the 1 mV row (history bench, extracted), although the schematic gave 0.60 and 0.65 mV. During a full-swing read one pair gate follows its bitline to VSS, and after SAE falls the pair gates come back to VDD only through the switches, which reconnected 0.56 ns after SAE fell at ss_cold, so the next read sensed while the pair gates still settled from 0.89 V. The equalizer between the pair gates hardly conducts at that level, since its gate is at VSS and its source and drain sit near mid supply. Four changes were tried on edited copies of the extracted netlist:

1. A transmission-gate equalizer between the pair gates, which conducts at mid supply: 4.58 and 0.98 mV. It equalizes the gates but leaves them low, and the common mode still settles while the next read senses. Not kept.
2. PMOS pull-ups to VDD on both pair gates, 0.3 um on PRE_B: 0.14 and 0.47 mV, but the pair gates' charge, about 36 fC a read, then comes from the sense supply, about 40 fJ against the 6 fJ left under the sense energy row. Not kept.
3. Stronger equalizers on the schematic (1 um on the pair gates, 0.6 um on the outputs): 0.17 mV at ss_cold, but still 0.40 mV at fs_hot, where the latch outputs are still resetting as the next read senses. Not kept.
4. A faster falling path of the chain: the NOR's pull-ups from 1 to 2 um, the ISO inverter's NMOS from 0.6 to 1.2 um, the NAND's SAE pull-up from 0.8 to 1.6 um and the SAED driver's NMOS from 1.2 to 1.5 um. The switches reconnect 0.34 ns after SAE falls at ss_cold instead of 0.56 ns (sense bench, extracted), and the read history falls to 0.42 mV at ss_cold and 0.63 mV at fs_hot on the redrawn core (CI). This is the design; it costs about 11 fJ a read, which the lower tail current pays (entry below).

Sense energy of the ordered chain
---------------------------------

Schematic copies with wire estimates put the ordered chain about 13 fJ above the old one and the equalizers' PRE_B charge at 2 to 3 fJ, against 14 fJ left under the 350 fJ row. The first drawing gave 352.6 fJ at tt, mostly because SAE climbed past a substrate tie and under a VDD plate to reach the NAND (4.4 fF on SAE). With SAE across the pair gate lines once, straight, the plate over the SAED driver removed, and the SAED lines moved off the supply straps and the latch's drain risers (13.0 fF on SAED against 16.9 fF before), the column drew 343.8 fJ, and the faster falling path of the entry above would have taken it to 354 fJ. The tail units, at 0.75 of the bias diode's width with narrower loads, now carry 15.4 to 18.9 uA instead of 21.2 to 25.2 uA at the same gain, which saves about 12 fJ.

Layout of the ordered chain
---------------------------

Three faults of the first drawing of the chain were found on the extracted core and mended before it was kept.

1. The NAND's two pull-ups, of unequal width, could not share a contact head, because the narrower device's gate then passed 0.04 um from the wider one's diffusion against the 0.07 um of rule Gat.d. The narrow device now stands above the wide one with its gate 0.07 um clear.
2. ISO reached only the right-hand switch pad and ISOB only the left-hand joint, so ISO coupled 0.064 fF to PAIRN against 0.019 fF to PAIRP and ISOB 0.076 against 0.016 fF, and the offset without mismatch was +1.35 mV at tt and +0.92 mV at ff_hot. Mirrored stubs at the pads and Metal3 shields beside the pair gate lines through the chain (VSS on the left, VDD on the right) bring it to -0.02 and -0.14 mV.
3. Each SAED line ran 0.27 um from a latch drain riser for 5 um and took 0.82 fF from it. The lines now run midway between the supply straps and the risers, and the straps moved out to the cell edge.

Model latch input off after an early precharge
----------------------------------------------

With the equalizers held on until 1 ns before the first decision of the sense bench, the model bench's latch input row gave 21.5 % at tt (schematic) against its 10 %: the transistors' PREP - PREN at SAE was 96 to 100 mV against the model's settled 116 mV, because the preamplifier had only 1 ns, about two of its time constants, to build the split. The model's agreement rows compare settled splits, so the sense bench now precharges only between its two decisions, 3 ns before the second, and the row gives 4.6 % at tt (schematic). Sensing before the preamplifier settles belongs to the self-timed mode and its model.

Fault builds failed together
----------------------------

The first CI run of the ordered core found two planted faults not caught, because their builds failed: the sign-off builds the patched copies of the faults at the same time, and the kit's PCell library writes its preprocessed modules under fixed names in the temporary folder and deletes them after loading, so one KLayout deleted a file that another was loading. `make gds` and `make core-png` now give each KLayout a temporary folder of its own, and four builds at once all finish.
