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

With the NAND inputs at the top of their stacks, their gate charge depended on the stored state and loaded the two sense-latch outputs unequally. The latch bench showed 15.6 mV of data-dependent offset. The input devices were moved to the foot of each stack, which leaves 1.3 to 1.6 mV.

Sense latch offset above its budget
-----------------------------------

With 2u/0.13u cross-coupled devices the sense latch alone showed 12.4 mV of offset sigma over 30 samples at tt (schematic, an offset search on the latch alone run with signoff sim outside CI), because their mismatch reaches the input divided only by the small integration gain. They were made 4u/0.2u in four fingers, which gives 9.85 mV. That is still above the 7 mV budget and is open. Behind the preamplifier the whole sense path meets the offset row (offset bench, 5.57 mV).

Kickback onto the floating bitlines
-----------------------------------

When SAE rises, the latch input devices pull both preamplifier outputs down by about 180 mV, and the pair's gate-drain capacitance carries that onto the floating bitlines as a common-mode dip of 66 mV at tt and 82 mV at ff_hot (sense bench). A run of the same deck at tt with the preamplifier outputs saved shows a differential part below 10 mV, so the decision is not upset. This is far above the 20 mV first-cut budget and the 5 mV stretch row, and is open. Charge-cancelling devices on the preamplifier outputs are the planned fix.
