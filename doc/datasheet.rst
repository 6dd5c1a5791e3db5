vitsense-column datasheet
=========================

vitsense-column is one read column of an L1 SRAM on IHP SG13G2, built from sg13_lv devices for a 1.08 to 1.32 V supply and -20 to 105 C. It holds 16 six-transistor cells on one bitline pair, a precharge and equalizer, a write driver, and a sense path in which an NMOS preamplifier drives a StrongARM sense latch and a NOR set-reset output latch. The preamplifier pair runs in weak inversion on a long-channel tail mirrored from a 10 uA reference, with PMOS loads held in triode, so the latch decides at a fixed common mode on an amplified split while the bitlines droop. Switches cut the bitlines off the preamplifier before the latch fires, so its kick stays off the bitlines. The switch gate and the latch enable are made from SAE by logic that orders their edges, so the switches open before the latch fires and reconnect only after it has reset. While precharge holds the bitlines, PMOS equalizers join the preamplifier's two inputs and its two outputs, so a read does not depend on the one before. A synthesisable SystemVerilog sequencer, clocked from outside at 1 GHz, orders precharge, word line, write and sense. A timed real-number SystemVerilog model of the column is fitted at every corner to block simulations of the cells and of the drawn and extracted sense core.

Block diagram
-------------

::

    WL[15:0] ──► 16 bitcells ──┬── BL ───────────┬──────────────► isolation INP ──► PAIRP
                               └── BLB ──────────┼──┬───────────► isolation INN ──► PAIRN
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

Ports
-----

The column (cells/column.sp) has these ports.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Port
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - cells, precharge and write driver
   * - VDDS
     - supply
     - bias, bitline isolation, preamplifier, sense latch and output latch. It is tied to VDD in use and kept apart so that sense energy can be measured.
   * - WL0 to WL15
     - input
     - word lines, active high, one at a time
   * - PRE_B
     - input
     - bitline precharge and equalize, active low
   * - PRE_BS
     - input
     - the sense core's equalizers, active low. It is tied to PRE_B in use and kept apart so that its charge counts in the sense energy.
   * - WE
     - input
     - write enable, active high
   * - DIN
     - input
     - write data from the sequencer's DIN_Q. A 1 stores a high on the BL side.
   * - PAE
     - input
     - preamplifier tail enable, active high
   * - SAE
     - input
     - sense enable, active high. Its rise opens the switches between the bitlines and the preamplifier and then fires the sense latch. Its fall resets the sense latch and then reconnects the bitlines.
   * - RST_B
     - input
     - output latch reset, active low. DOUT is 0 after reset.
   * - IBIAS
     - input
     - reference current, 10 uA into the pin
   * - DOUT
     - output
     - read data, 1 when BL was above BLB, held until the next read decides

The sequencer (rtl/sequencer.sv) has these ports. Its outputs drive the column inputs of the same name, and DIN_Q drives the column's DIN.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Port
     - Direction
     - Function
   * - CLK
     - input
     - clock, 1 GHz, from outside
   * - RST_N
     - input
     - reset, active low. It clears the sequencer at once and is released through two flip-flops.
   * - REQ
     - input
     - request, sampled at every rising edge
   * - WRITE
     - input
     - 1 for a write, 0 for a read, sampled with REQ
   * - ADDR[3:0]
     - input
     - word address, sampled with REQ
   * - DIN
     - input
     - write data, sampled with REQ
   * - PRE_B, WL[15:0], WE, PAE, SAE, RST_B
     - output
     - column controls, each straight from a flip-flop. PRE_B drives both PRE_B and PRE_BS of the column.
   * - DIN_Q
     - output
     - the DIN presented with a taken request, from its cycle 0 until the cycle 0 of the next one

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Quantity
     - Range
   * - VDD, VDDS
     - 1.08 to 1.32 V, VDDS tied to VDD
   * - Temperature
     - -20 to 105 C
   * - IBIAS
     - 10 uA into the pin
   * - Clock
     - 1 GHz, from outside
   * - Devices
     - sg13_lv only, no kit resistor or capacitor

Every figure below is taken at one of five corners.

.. list-table::
   :header-rows: 1
   :widths: 16 26 12 14 32

   * - Corner
     - Process
     - VDD
     - Temperature
     - Chosen for
   * - tt
     - tt
     - 1.20 V
     - 25 C
     - typical
   * - ss_cold
     - ss, wcs passives
     - 1.08 V
     - -20 C
     - slowest sense, tail headroom
   * - ff_hot
     - ff, bcs passives
     - 1.32 V
     - 105 C
     - leakage, energy, kickback, lowest gain
   * - sf_cold
     - sf
     - 1.08 V
     - -20 C
     - weakest write
   * - fs_hot
     - fs
     - 1.08 V
     - 105 C
     - preamplifier pair nearest triode, weakest hold

Operation
---------

An operation takes three clock cycles. The sequencer registers REQ, WRITE, ADDR and DIN at every rising edge. It takes a request at an edge where REQ is high, unless that edge starts cycle 0 or 1 of the operation before, and starts the new operation's cycle 0 at the next edge. Back-to-back requests are therefore taken every third edge. The address is decoded into a one-hot register, and every control comes straight from a flip-flop.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Control
     - Cycle 0
     - Cycle 1
     - Cycle 2, read
     - Cycle 2, write
   * - PRE_B, PRE_BS
     - 0
     - 1
     - 1
     - 0
   * - WL[ADDR]
     - 0
     - 1
     - 0
     - 0
   * - WE
     - 0
     - 1 for a write
     - 0
     - 0
   * - PAE
     - 1 for a read
     - 1 for a read
     - 1
     - 0
   * - SAE
     - 0
     - 0
     - 1
     - 0

In cycle 0 the bitlines are precharged and equalized, the sense core's equalizers join the preamplifier's inputs and its outputs, and for a read the preamplifier tail is switched on while the bitlines are still held. In cycle 1 precharge is released and the addressed word line rises. For a write the write driver pulls one bitline to VSS and the cell flips. For a read SAE rises at the start of cycle 2, when the word line falls, and DOUT then takes the decision. PAE stays high from one read into the next and falls only at a cycle 0 that starts a write or an idle cycle, so the tail is never switched on while the bitlines float.

The diagram shows a read of word a taken at edge 0, followed by a write of d into word b taken at edge 3, at 1 ns per cycle. Inputs are drawn changing at the edges; the testbenches change them 100 ps after.

::

    edge         0     1     2     3     4     5     6     7
    CLK       ___/‾‾\__/‾‾\__/‾‾\__/‾‾\__/‾‾\__/‾‾\__/‾‾\__/‾‾\
    REQ       ‾‾‾\___________/‾‾‾‾‾\___________________________
    WRITE     _______________/‾‾‾‾‾\___________________________
    ADDR, DIN =a=X-----------X=b,d=X---------------------------
    PRE_B     _______________/‾‾‾‾‾‾‾‾‾‾‾\_____/‾‾‾‾‾\_________
    WL[a]     _______________/‾‾‾‾‾\___________________________
    WL[b]     _________________________________/‾‾‾‾‾\_________
    WE        _________________________________/‾‾‾‾‾\_________
    DIN_Q     =========previous==========X==========d==========
    PAE       _________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_____________________
    SAE       _____________________/‾‾‾‾‾\_____________________
    DOUT      =======previous========X=========word a==========

Word line to DOUT (read access) is 1.31 to 1.70 ns over the corners (extracted core, CI). The column bench measures DOUT up to 0.83 ns after the clock edge that starts cycle 2 (ss_cold), with the sequencer as RTL in the cosimulation, whose controls reach the column about 0.1 ns after the edge (Interface timing). The routed sequencer raises SAE at its pin up to 0.85 ns after the edge at the slow Liberty corner, so at the slow corners DOUT is not settled by the edge that ends cycle 2. DOUT must therefore be captured at the edge that ends the cycle after cycle 2, the fifth edge after the one that takes the read. It holds until the next read decides, no earlier than the sixth edge.

DIN is registered with every request, reads included, and must be 0 or 1 whenever REQ is high, because DIN_Q carries it to the column until the next request is taken.

While RST_N is low the sequencer holds every control low, PRE_B and RST_B included. The bitlines are then precharged, the equalizers are on and DOUT is 0. RST_N is released through two flip-flops, so requests at the first two rising edges after its release are ignored and RST_B rises at the third. It clears the registers straight through one gate and the reset tree. A fall of RST_N that meets its setup time below clears every register before the next edge. A later fall may let that edge start its controls before the clear cuts them. A reset during an operation cuts it, and the word of a write cut in any of its cycles must be taken as unknown.

Enable order and equalizers
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Inside the core SAE reaches only the timing chain of the bitline isolation (cells/isolation.sp). While ISO is low, a PMOS switch of 0.3/0.13 um connects each bitline to its pair gate. ISO is SAE or SAED, made by a NOR and an inverter, and the latch enable SAED is SAE and ISO, made by a NAND and a driver. As SAE rises, ISO rises first and opens the switches, and only then does SAED rise, turn on the sense latch's tail and release its reset. As SAE falls, SAED falls first and resets the latch, and only then does ISO fall and reconnect the pair gates to the bitlines, which precharge is already returning to VDD. Each order is held by the logic, whatever the skew of the stages. The falling path is sized so that the switches reconnect early in precharge, because a pair gate that follows its bitline to VSS in a full-swing read comes back to VDD only through its switch (Design failures, section Pair gates returned late after a full-swing read).

ISOB drives the half-size dummies (0.15/0.13 um) on both sides of each switch. It is the NOR's output through an always-on pass gate, which stands for the delay of the ISO inverter, so the dummies take back the channel charge that the switches release.

Two pairs of 0.3/0.13 um PMOS equalizers on PRE_BS join PAIRP to PAIRN and PREP to PREN while precharge holds the bitlines (cells/preamp.sp). The two devices of each pair have source and drain swapped, so that their release puts the same charge on both sides. They clear what a full-swing read leaves on the pair gates and on the preamplifier outputs, which the latch reset kicks above VDD, and they release as PRE_B rises in cycle 1, one clock before SAE rises.

The diagram shows a read's cycle 2 and the next operation's cycle 0, with each clock edge marked by the cycle that it starts. It is not drawn to scale. SAE, PRE_B and PRE_BS come from flip-flops clocked by the same edge and are drawn changing together. The separations are the sense bench's over the five corners (extracted, CI), and the rows of each corner are given under Electrical characteristics.

::

    cycle starts   2, read                  0                        1
    CLK            /‾‾‾‾‾‾‾‾‾‾‾\____________/‾‾‾‾‾‾‾‾‾‾‾\____________/‾‾‾‾‾‾‾‾‾
    SAE            ___/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_______________________________
    ISO            _____/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\__________________________
    ISOB           ‾‾‾‾‾\___________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
    SAED           _______/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_____________________________
    PRE_B, PRE_BS  ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\________________________/‾‾‾‾‾‾
                      a b c                    d e  f

    a to c    SAE to SAED, slower rise      112 to 244 ps
    b to c    ISO ahead of SAED              51 to 111 ps
    e to f    SAED ahead of ISO              79 to 194 ps

At d SAE falls and the equalizers turn on, while the switches are still open. The sense latch has decided long before, since SAE is high for a whole cycle.

.. figure:: enable_order.png
   :alt: enable order around the rise and the fall of SAE

   SAE, ISO, SAED, OUTP and OUTN around the rise and the fall of SAE in the sense bench's first decision at ss_cold with a 50 mV split, extracted core, run P1, drawn by run P3.

Interface timing
~~~~~~~~~~~~~~~~

The sequencer's port timing comes from the routed layout in the CI run at each Liberty corner, with the 5 % derate and the extraction scaled by 1.11 (slow) and 0.89 (fast). Times count from the clock's rising edge at CLK, which is driven by a sg13g2_buf_4. Each input is driven by a sg13g2_dfrbp_1 and each output loaded with 10 fF. The clock reaches the registers about 0.40 ns (slow) and 0.16 ns (fast) after CLK, so an input may change a little after the edge that takes it, which shows as a negative setup time.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Input
     - Setup, slow (ns)
     - Hold, slow (ns)
     - Setup, fast (ns)
     - Hold, fast (ns)
   * - REQ
     - 0.184
     - 0.149
     - 0.070
     - 0.054
   * - WRITE
     - -0.061
     - 0.278
     - -0.027
     - 0.111
   * - ADDR[3:0]
     - 0.165
     - 0.195
     - 0.067
     - 0.075
   * - DIN
     - -0.065
     - 0.281
     - -0.028
     - 0.112
   * - RST_N falling, before the edge that must find every register cleared
     - 0.196
     -
     - 0.088
     -

RST_N rises with no timing requirement, because the synchroniser takes it.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Output
     - Clock to output, slow, min (ns)
     - Slow, max (ns)
     - Fast, min (ns)
     - Fast, max (ns)
   * - PRE_B
     - 0.753
     - 0.852
     - 0.309
     - 0.350
   * - WL[15:0]
     - 0.741
     - 0.853
     - 0.304
     - 0.349
   * - WE
     - 0.745
     - 0.840
     - 0.306
     - 0.346
   * - DIN_Q
     - 0.782
     - 0.885
     - 0.320
     - 0.364
   * - PAE
     - 0.742
     - 0.837
     - 0.305
     - 0.345
   * - SAE
     - 0.753
     - 0.852
     - 0.308
     - 0.349
   * - RST_B
     - 0.744
     - 0.841
     - 0.305
     - 0.346

DOUT is measured by the column bench, in which the sequencer runs as RTL in Icarus. Its controls change 10 ps after the clock edge and reach the column through XSPICE bridges with 50 ps edges and a sg13g2_buf_4 each, so the figure holds the column's part of the path and not the routed sequencer's clock to SAE above.

.. list-table::
   :header-rows: 1
   :widths: 34 16 10 10 10 10 10

   * - Figure
     - View, run
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - DOUT from the clock edge that starts cycle 2, slowest of the 16 reads (ns)
     - extracted, CI
     - 0.525
     - 0.834
     - 0.393
     - 0.674
     - 0.652

Electrical characteristics
--------------------------

"Extracted" means the sense core drawn by layout/sense_core.py and extracted by the sign-off (capacitance only) inside the bench, with the other blocks as schematics. "Schematic" means every block as its hand-written schematic, with junction areas. The core's schematic carries no estimated wire capacitors, because LVS refuses ideal elements, so only the extracted core carries its wiring. The sign-off's tables label every row of signoff/column.toml "met on the schematic" because that configuration is of kind models, while its run logs show that the benches holding the core simulate it extracted. The runs are listed under Runs. Limits marked as the specification's are its binding rows, or its stretch rows where marked so. The other limits are rows or budgets of the project.

.. list-table::
   :header-rows: 1
   :widths: 30 10 14 9 9 9 9 9

   * - Figure
     - Limit
     - View, run
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - Wrong reads of the 16-word checkerboard
     - 0, specification
     - extracted, CI
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Read access, word line to DOUT (ns)
     - 3.0, specification
     - extracted, CI
     - 1.42
     - 1.70
     - 1.31
     - 1.55
     - 1.54
   * - Read access (ns)
     - 3.0, specification
     - schematic, R1
     - 1.43
     - 1.71
     - 1.31
     - 1.57
     - 1.54
   * - Sense delay, 50 mV split, slower polarity (ps)
     - 700, specification
     - extracted, CI
     - 258
     - 416
     - 194
     - 346
     - 322
   * - Sense delay (ps)
     - 700, specification
     - schematic, R1
     - 257
     - 416
     - 196
     - 354
     - 320
   * - SAE to DOUT, sense bench (ps)
     -
     - extracted, CI
     - 421
     - 695
     - 308
     - 549
     - 538
   * - SAE to DOUT, sense bench (ps)
     -
     - schematic, R1
     - 426
     - 706
     - 312
     - 564
     - 545
   * - SAE to SAED, slower rise, sense bench (ps)
     - 250
     - extracted, CI
     - 152.9
     - 243.8
     - 112.4
     - 197.0
     - 195.0
   * - ISO ahead of SAED as SAE rises, sense bench (ps)
     - 30 or more
     - extracted, CI
     - 69.9
     - 111.5
     - 51.2
     - 88.6
     - 90.6
   * - SAED ahead of ISO as SAE falls, sense bench (ps)
     - 30 or more
     - extracted, CI
     - 115.8
     - 194.3
     - 78.8
     - 145.5
     - 149.9
   * - Kickback, sense bench with its gates on the bitlines (mV)
     - 5, specification, stretch
     - extracted, CI
     - 2.58
     - 2.35
     - 2.93
     - 2.51
     - 2.27
   * - Kickback, sense bench with its gates on the bitlines (mV)
     - 5, specification, stretch
     - schematic, R1
     - 4.17
     - 3.9
     - 4.91
     - 4.01
     - 3.77
   * - Bitline common mode at SAE against its intended level, sense bench (mV)
     - 3
     - extracted, CI
     - 0.09
     - 0.34
     - 0.80
     - 0.71
     - 0.68
   * - PREP - PREN one clock after a full-swing read, residue bench (mV)
     - 3
     - extracted, CI
     - 0.020
     - 0.082
     - 0.052
     - 0.014
     - 0.185
   * - PAIRP - PAIRN one clock after a full-swing read, residue bench (mV)
     - 1
     - extracted, CI
     - 0.198
     - 0.226
     - 0.239
     - 0.177
     - 0.202
   * - Read history, history bench (mV)
     - -1 to 1
     - extracted, CI
     - 0.049
     - 0.420
     - 0.127
     - 0.029
     - 0.625
   * - Threshold after full-swing reads, mean of both data, history bench (mV)
     -
     - extracted, CI
     - -0.53
     - -0.74
     - -0.59
     - -0.37
     - -0.58
   * - PAIRP - PAIRN before each read, column bench (mV)
     -
     - extracted, CI
     - 0.048
     - 0.153
     - 0.030
     - 0.045
     - 0.128
   * - Bitline below VDD before each read, column bench (mV)
     -
     - extracted, CI
     - 5.6
     - 9.1
     - 4.0
     - 5.0
     - 7.9

Sense delay runs from the rise of SAE to the sense latch output, so it holds the isolation chain ahead of the latch (Operation). SAE to SAED takes up to 243.8 ps at ss_cold against its 250 ps row. The kickback stretch row is met at every corner in the sense bench, from 2.27 mV (fs_hot) to 2.93 mV (ff_hot) on the extracted core. The bench's gates stay on the bitlines after they open and add their capacitance, so these figures lie below the kick on the column's own bitlines, which no bench of the project measures. The offset stretch row is missed by CI's draw (Offset). The sense bench precharges only between its two decisions, and its equalizers release 3 ns before the second decision, so the preamplifier has settled on its split at each decision, as the model's agreement rows assume (Design failures, section Model latch input off after an early precharge).

The residue rows take PREP - PREN and PAIRP - PAIRN as the next word line crosses half supply, one clock of precharge after a full-swing read of either data, in the column under controls of the clocked timing. The read-history row is the offset search of the history bench with the nominal core, in which each decision follows a full-swing read, one clock of precharge and a split applied as PRE_B rises, with SAE 0.3 ns later. It is half the threshold after reads of 0 less the threshold after reads of 1, so a positive figure leans toward the data read before, and the mean of the two thresholds is given beside it. With the isolated core, before the equalizers and the ordered chain, the residues were -168 to -248 mV and 32 to 39 mV (Design failures, section Read remembered the read before). The column bench prints PAIRP - PAIRN before each of its reads as well. The planted fault no_equalizers leaves the equalizers out of the schematic and the drawing and is aimed at the PREP - PREN residue row.

Sense delay falls slowly with the bitline split, because the preamplifier saturates and the latch has a fixed integration time. From 20 to 200 mV it falls by 16 ps at tt, 26 ps at ss_cold and 17 ps at ff_hot (extracted, CI). The model follows the extracted core within 1.82 % at the 50 mV design point and within 4.34 % at 20 and 200 mV at every corner (CI), the worst at ss_cold in both cases.

.. figure:: sense_delay_split.png
   :alt: sense delay against bitline split

   Sense delay against bitline split at tt, ss_cold and ff_hot. Extracted core from run P1, model from run P3 with the parameters of run P2.

Blocks
~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 10 14 9 9 9 9 9

   * - Figure
     - Limit
     - View, run
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - Preamplifier gain, bitlines at VDD
     - 2 or more
     - schematic, CI
     - 2.53
     - 3.05
     - 2.14
     - 2.75
     - 2.71
   * - Preamplifier gain, bitlines 200 mV down
     - 2 or more
     - schematic, CI
     - 2.64
     - 3.08
     - 2.31
     - 2.78
     - 2.96
   * - Pair drain-source voltage, inputs at VDD (kT/q)
     - 5 or more
     - schematic, CI
     - 12.4
     - 17.8
     - 6.7
     - 17.0
     - 5.6
   * - Tail current (uA)
     - 20, budget
     - schematic, CI
     - 17.3
     - 15.4
     - 18.9
     - 15.9
     - 17.4
   * - Tail drain-source margin, bitlines 200 mV down (mV)
     -
     - schematic, CI
     - 327
     - 133
     - 544
     - 159
     - 300
   * - Preamplifier output common mode (V)
     -
     - schematic, CI
     - 1.082
     - 0.969
     - 1.186
     - 0.975
     - 0.906
   * - Cell read current (uA)
     - 20 or more
     - schematic, CI
     - 53.9
     - 29.8
     - 74.9
     - 34.4
     - 41.7
   * - Write enable to the low bitline at 100 mV (ps)
     - 400
     - schematic, CI
     - 196
     - 283
     - 169
     - 260
     - 234
   * - Bitline below VDD 0.8 ns after precharge starts (mV)
     - 10
     - schematic, CI
     - 0.16
     - 0.60
     - 0.16
     - 0.13
     - 0.66
   * - Sense latch alone, 100 mV input (ps)
     - 300
     - schematic, CI
     - 127
     - 211
     - 94
     - 190
     - 142
   * - Sense latch offset alone, 30 samples (mV)
     - 7, budget
     - schematic, CI
     - 6.15
     -
     - 6.46
     -
     -
   * - Output latch, sense latch output to DOUT, latch bench (ps)
     - 100, budget
     - schematic, CI
     - 187
     - 323
     - 123
     - 236
     - 253

The preamplifier's tail is four units of 1.5/1 um, 0.75 of the bias diode's 2/1 um units, and its PMOS loads are 1/1 um in triode with their gates at VSS. The tail carries 15.4 to 18.9 uA (schematic, CI), inside its 20 uA budget, at the gain that the wider tail and loads of the earlier core gave (Design failures, section Tail current above its budget). The loads drop 0.10 to 0.17 V over the corners, so the pair stays saturated with both inputs at VDD. The preamplifier gain stays at 2.14 or more over a 300 mV fall of the bitline common mode at every corner, and moves by at most 0.33 (12 %) (fs_hot) over that range.

.. figure:: preamp_gain_cm.png
   :alt: preamplifier gain against bitline common mode

   Preamplifier gain against the bitline common mode below VDD at the five corners, schematic, run P5. The dotted line is the 2 V/V row.

The isolation's timing chain is sized for its loads. The NOR's pull-ups are 2 um and its SAE pull-down 0.8 um, the ISO inverter is 1.2/2.4 um (NMOS/PMOS) for the two switches, the NAND and about 4 fF of line, the pass gate is 0.6/1.2 um, the NAND's series NMOS devices and its SAE pull-up are 1.6 um, and the SAED driver, 1.5/4 um, drives the latch's tail and reset gates and the two SAED lines down the core. Every length is 0.13 um.

The sense latch offset is that of the latch and output latch alone, with the inputs behind 10 kOhm at the preamplifier's output common mode. It reaches the column's input divided by the preamplifier gain.

Offset
~~~~~~

Offset is input-referred, untrimmed and found by a binary search on the split with the output latch reset before every decision. Each corner runs 30 fixed-seed mismatch samples. The shift is the change of each sample's offset as the bitline common mode falls 200 mV from VDD. The preamplifier pair has eight 1.8/0.18 um fingers a side, so the kit's mismatch of each finger averages, and the latch input pair has six 1/0.15 um fingers a side. A sigma from N samples has a 95 % interval from the chi-square distribution with N - 1 degrees of freedom, 0.80 to 1.34 times the figure for 30 samples, and each sigma below is given with it.

.. list-table::
   :header-rows: 1
   :widths: 30 10 14 9 9 9 9 9

   * - Figure
     - Limit
     - View, run
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - Offset sigma, 30 samples (mV)
     - 8, specification
     - extracted, CI
     - 5.39
     -
     - 6.06
     -
     -
   * - 95 % interval of that sigma (mV)
     -
     - extracted, CI
     - 4.29 to 7.24
     -
     - 4.83 to 8.15
     -
     -
   * - Offset sigma, 90 samples (mV)
     - 8, specification
     - extracted, CI and R7
     -
     -
     - 6.12
     -
     -
   * - 95 % interval of that sigma (mV)
     -
     - extracted, CI and R7
     -
     -
     - 5.34 to 7.18
     -
     -
   * - Offset sigma, 30 samples (mV)
     - 8, specification
     - schematic, R3
     - 3.90
     -
     - 4.63
     -
     -
   * - 95 % interval of that sigma (mV)
     -
     - schematic, R3
     - 3.10 to 5.24
     -
     - 3.69 to 6.22
     -
     -
   * - Offset sigma, 30 samples (mV)
     - 5, specification, stretch
     - extracted, CI
     - 5.39
     -
     - 6.06
     -
     -
   * - Offset shift for 200 mV droop, worst of 30 (mV)
     - 3, specification
     - extracted, CI
     - 0.35
     -
     - 0.74
     -
     -
   * - Offset shift, worst of 30 (mV)
     - 3, specification
     - schematic, R3
     - 0.23
     -
     - 0.86
     -
     -
   * - Bitline common mode at SAE against its level, offset bench, worst of 30 (mV)
     - 3
     - extracted, CI
     - 1.17
     -
     - 1.88
     -
     -
   * - Systematic offset, no mismatch (mV)
     -
     - extracted, R4
     - 0.02
     - 0.06
     - -0.10
     - 0.02
     - 0.06

CI runs tt and ff_hot. Run R2, which gave the other three corners for the earlier core, was not run for this core, so they hold no figure here. CI's draw meets the binding 8 mV at both corners, but the upper bound of its sigma at ff_hot, 8.15 mV, lies above it.

The offset stretch row is missed by CI's draw at both corners, with 5.39 mV at tt and 6.06 mV at ff_hot against 5 mV. Run R7 draws 60 more samples at ff_hot with two other fixed seeds and pools them with CI's 30 about their common mean (benches/offset_pool.py). The pooled figure is the one to judge the design by, and the 90 samples give 6.12 mV (5.34 to 7.18 mV), whose upper bound lies under the binding 8 mV and whose lower bound lies above the stretch row's 5 mV, so the stretch row is missed in expectation. The isolated core before the ordered chain pooled 5.96 mV over 90 samples (Design review, H6), so the design's offset did not move. The schematic draws its mismatch for other devices than the extracted netlist, whose devices are numbered in another order, so its samples are another draw of the same design. The pair cannot grow without breaking the drain-source row at fs_hot, and the latch input pair cannot grow without breaking the sense energy row (Design failures, section Offset sigma above the stretch row).

The mean of the 30 samples is -1.49 mV at tt and -1.75 mV at ff_hot (CI). Run P4, from which the histogram is drawn, is CI's own samples at tt and ff_hot, which `make plots` would draw again with the same seeds, and gives 5.39 and 6.06 mV.

.. figure:: offset_histogram.png
   :alt: histogram of the input-referred offset

   Input-referred offset of the 30 mismatch samples at tt and ff_hot, extracted core, run P4.

Energy and static current
~~~~~~~~~~~~~~~~~~~~~~~~~

Sense energy is the energy per read drawn from VDDS, which feeds the bias, isolation, preamplifier, sense latch and output latch and carries the IBIAS reference, together with the charge that SAE, PRE_BS, PAE and RST_B draw into their pins, over back-to-back reads of three 1 ns cycles. Bitline precharge, the write driver, the cells and the word lines are excluded. The specification sets the limit at tt alone.

.. list-table::
   :header-rows: 1
   :widths: 30 10 14 9 9 9 9 9

   * - Figure
     - Limit
     - View, run
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - Sense energy per read (fJ)
     - 350 at tt, specification
     - extracted, CI
     - 343.2
     - 273.6
     - 429.4
     - 279.3
     - 284.6
   * - Sense energy per read (fJ)
     - 350 at tt, specification
     - schematic, R1
     - 332.6
     - 262.4
     - 419.9
     - 269.7
     - 274.0

At tt (extracted, CI) the supply draws 321.7 fJ a read, and the pins draw 16.3 fJ at SAE, 4.3 fJ at PRE_BS, 0.7 fJ at PAE and 0.3 fJ at RST_B, 343.2 fJ in all. That leaves 6.8 fJ (1.9 %) under the 350 fJ row, the thinnest margin of the column. The extracted core draws 10.7 fJ a read more than the schematic. No split among the blocks was run on the final sizes, so none is given. The output latch is sized for the sense energy rather than for speed, with input inverters of 0.3 um NMOS and 2 um PMOS and a DOUT driver of 0.5 um and 2 um.

The bias draws the 10 uA of IBIAS at all times. While PAE is high the tail draws its own current as well. The static power below is computed from these currents and the corner's supply, with the tail currents of the preamplifier bench (schematic, CI).

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - Static current, PAE low (uA)
     - 10
     - 10
     - 10
     - 10
     - 10
   * - Static current, PAE high (uA)
     - 27.3
     - 25.4
     - 28.9
     - 25.9
     - 27.4
   * - Static power, PAE high (uW)
     - 32.7
     - 27.4
     - 38.2
     - 27.9
     - 29.6
   * - Static energy over a 3 ns read (fJ)
     - 98.1
     - 82.1
     - 114.5
     - 83.8
     - 88.7

At tt the static share is 98.1 fJ of the 343.2 fJ per read. The rest is drawn as the isolation chain, the latches and the preamplifier outputs switch and as the enables and PRE_BS charge their pins.

Crossings of the supply and temperature ranges
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Run R5 runs the shortest bench of each block once at three crossings of the ranges: the cell, preamplifier and latch benches on the schematic and the sense bench on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (R5)
     - ss, 1.08 V, 105 C
     - ff, 1.08 V, 105 C
     - ff, 1.32 V, -20 C
   * - Sense delay, extracted (ps)
     - 421.6
     - 269.7
     - 174.1
   * - Kickback, extracted, sense bench with its gates on the bitlines (mV)
     - 2.16
     - 2.38
     - 3.05
   * - SAE to DOUT, sense bench, extracted (ps)
     - 684.0
     - 429.0
     - 282.1
   * - SAE to SAED, slower rise, extracted (ps)
     - 246.6
     - 157.1
     - 102.9
   * - ISO ahead of SAED / SAED ahead of ISO, extracted (ps)
     - 111.6 / 189.0
     - 72.1 / 111.2
     - 47.3 / 74.3
   * - Bitline common mode at SAE against its level, extracted (mV)
     - 0.35
     - 0.46
     - 0.25
   * - Preamplifier gain, bitlines at VDD / 200 mV down
     - 2.93 / 3.14
     - 2.44 / 2.64
     - 2.35 / 2.44
   * - Pair drain-source voltage (kT/q)
     - 7.9
     - 5.4
     - 15.07
   * - Tail current (uA)
     - 16.2
     - 17.8
     - 18.7
   * - Cell read current (uA)
     - 28.5
     - 46.6
     - 87.1
   * - Write enable to the low bitline at 100 mV (ps)
     - 302.9
     - 220.6
     - 144.3
   * - Bitline below VDD 0.8 ns after precharge starts (mV)
     - 1.2
     - 0.2
     - 0.08
   * - Sense latch alone, 100 mV input (ps)
     - 198.1
     - 130.7
     - 87.5
   * - Latch bench, wrong or disturbed states
     - 0
     - 0
     - 0

Every block works at each crossing. The enable rows are met there, and so is the kickback stretch row in the sense bench. The thinnest figures are the pair's drain-source voltage at ff, 1.08 V, 105 C, 5.40 kT/q against 5, and SAE to SAED at ss, 1.08 V, 105 C, 246.6 ps against 250 ps.

Drawn core
----------

The sense core (bias, bitline isolation, preamplifier and sense latch) is drawn by layout/sense_core.py with the kit's PCells into build/gds/sense_core.gds. signoff/sense_core.toml checks it with zero DRC errors in the kit's deck, an LVS match against cells/sense_core.sp with its children, and the sense row on the extracted core at every corner. The project's layout/rules.py measures the LU.b substrate-tie distance and the wide-metal spacing rules on the same layout, and the antenna bench runs the kit's antenna deck on it, because the sign-off checks no antennas on drawn cells. A substrate tie counts only where P+ active outside NWell reaches Metal1 through a contact.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure (CI)
     - Value
   * - Width
     - 6.20 um, two bitcell pitches
   * - Height
     - 58.02 um
   * - Area
     - 359.7 um2
   * - Sense band, two tiers of cores
     - 116.0 um tall
   * - DRC errors, kit deck
     - 0
   * - LVS against cells/sense_core.sp
     - match, 92 devices and 10 ports
   * - LU.b and wide-metal violations
     - 0 and 0, worst tie distance 10.18 um against 20 um
   * - Items in the kit's antenna report
     - 0, over 31 rules

The macro places the cores in two tiers, so each core takes two bitcell pitches of width. The far tier's bitlines cross the near core above Metal3, the core's top metal, and the column (cells/column.sp) and the benches' bitline load (benches/bitline_load.sp) carry that line's 6.38 fF on each bitline, 0.11 fF a micrometre of the core's height.

From the bottom the cell holds the tail switches and the bias switch, the tail and bias-diode units in two rows of tail, diode, tail with dummies at both ends, and the sense latch, whose halves are mirrored about the centre line and whose output tracks cross once on it so that each output sees the same wiring. Above the latch stand the preamplifier pair as a common-centroid quad (A B B A over B A A B) with each finger split into two rows and dummies at both ends, and the mirrored triode loads. The equalizers on PRE_B follow, each drawn astride the centre line so that its two devices with swapped source and drain make one mirror-symmetric device. Above them stands the isolation's timing chain, with the SAED driver on the centre line between the NOR and the NAND and, above a substrate tie, the pass gate and the ISO inverter. Right under the bitline pins each side holds one column of the bitline-side dummy, the switch and the pair-side dummy, so the bitlines run about 1.5 um into the core. Substrate ties run across the cell between the groups, and the PMOS rows sit in NWell with ties. Every port is labelled on metal in the top cell.

SAE enters on the left edge and reaches only the timing chain, which it crosses once, over both pair gate lines. ISO and ISOB reach both switch columns through mirrored stubs, and Metal3 shields (VSS on the left, VDD on the right) stand beside the pair gate lines through the chain, so that each chain net couples to PAIRP and PAIRN within 0.01 fF of each other. SAED comes down on two mirrored Metal3 lines of equal length, midway between the supply straps at the cell edges and the latch's drain risers, and reaches the latch's tail gates on poly. The sign-off's extraction gives the chain's nets these capacitances and couplings (extracted, CI).

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Net
     - Capacitance (fF)
   * - SAED
     - 13.1
   * - NOR output
     - 3.8
   * - ISOB
     - 3.3
   * - ISO
     - 3.2
   * - NAND output
     - 2.3
   * - SAE
     - 2.2
   * - PRE_B
     - 1.2

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - From
     - To
     - Coupling (fF)
   * - SAE
     - INP / INN
     - 0 / 0
   * - SAE
     - PAIRP / PAIRN
     - 0.021 / 0.022
   * - ISO
     - INP / INN
     - 0.019 / 0.019
   * - ISO
     - PAIRP / PAIRN
     - 0.029 / 0.030
   * - ISOB
     - INP / INN
     - 0.012 / 0.012
   * - ISOB
     - PAIRP / PAIRN
     - 0.057 / 0.057
   * - NOR output
     - PAIRP / PAIRN
     - 0.010 / 0.004
   * - NAND output
     - PAIRP / PAIRN
     - 0.009 / 0.010
   * - SAED
     - PAIRP / PAIRN
     - 0.237 / 0.245
   * - SAED
     - PREP / PREN
     - 1.112 / 1.113
   * - SAED
     - preamplifier and latch common sources
     - 0.249 and 0.069
   * - PRE_B
     - PAIRP / PAIRN
     - 0.102 / 0.097
   * - PRE_B
     - PREP / PREN
     - 0.033 / 0.031

INP and INN are the core's bitline inputs, PAIRP and PAIRN the pair gates behind the switches, and PREP and PREN the preamplifier outputs. PRE_B is the core's pin, which PRE_BS drives in the column. In a first drawing of the chain ISO and ISOB each reached only one of the two switch columns, which gave +1.35 mV of offset without mismatch at tt. The mirrored stubs and the shields bring it to the figures of run R4 (Design failures, section Layout of the ordered chain).

The latch input pair stands in one double row of six fingers, A B B A A B, which is its own mirror with the inputs swapped, so each input has one end finger and two inner ones, and each drain one end column and one inner column. The inner drains cross to their own side between source straps, and the inputs' gate tracks lie between straps, so that each input and each drain has the same neighbours. A coupling changed in a copy of the extracted netlist moved the offset by 7 to 10 mV a femtofarad, which is why the straps are there.

Each paired gate net carries an antenna diode of the kit's minimum size tied to its gates in Metal1, as the kit's layout rules ask of circuits sensitive to mismatch (IHP SG13G2 OpenSource Layout Rules, section 7.1). The latch inputs take dantenna, and the pair gates and the latch outputs take dpantenna in NWell to VDD, because the latch outputs settle at VSS, where the kit's dantenna model stops an ngspice transient. The two diodes of each pair are mirrored about the centre line, and the schematics hold them for LVS. The bitlines reach diffusion through the switches.

.. figure:: sense_core.png
   :alt: drawn sense core

   The drawn sense core, from build/gds/sense_core.gds (make core-png).

Model
-----

model/column.sv is a timed real-number model of the column. It has the column's ports less VSS, and VDD, VDDS and IBIAS are real inputs. Its parameters are written into column_params.svh by the model bench at each corner, and model/typical/column_params.svh holds those of tt for the sequencer benches.

Equations
~~~~~~~~~

The model steps at 1 ps. A precharge (PRE_B low) holds both bitlines at VDD, and a write (WE high) drives them to DIN. Otherwise a cell whose word line is high discharges the bitline on its low side:

.. math::

   C_{BL} \frac{dV_{BL}}{dt} = -I_{read}

The preamplifier output moves toward a hyperbolic tangent of the split with a first-order time constant while PAE is high:

.. math::

   \tau_p \frac{dv_p}{dt} = I_{tail} R_L \tanh\frac{\Delta V_{BL} + V_{os}}{2 n V_T} - v_p,
   \qquad I_{tail} = I_{tail,0} \frac{I_{BIAS}}{10\,\mu A},
   \qquad n = \frac{I_{tail,0} R_L}{2 V_T A_0}

where V_T is kT/q at the corner temperature, A_0 the small-signal gain and V_os the input-referred offset, the module parameter OFFSET (0 V by default, one value for each instance). While PRE_BS is low, v_p is held at 0, as the equalizers hold the preamplifier outputs together. At the rising edge of SAE the sense latch takes v_p and decides after

.. math::

   t_d = t_0 + \tau_l \ln\frac{V_{DDS}/2}{|v_p|}

with t_d no shorter than t_0, which holds the isolation chain from SAE to SAED and the StrongARM stage's fixed integration time. DOUT follows the decision after t_out unless RST_B is low, and holds until the next decision. A cell takes DIN once its word line and WE have overlapped for t_write.

Illegal states
~~~~~~~~~~~~~~

Where the column would give no defined result, the model drives DOUT or the stored word to X and prints a line that starts with "column warning:", the instance and the time. Timing checks warn in the same way and never stop the simulation. The controls are checked 0.5 ps after every change, so controls that switch at the same clock edge do not count as overlapping, and pulses shorter than that are not seen. Every word is X until it is written.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - State
     - Result
   * - WL, PRE_B, PRE_BS, WE, PAE, SAE or RST_B at X or Z
     - The words under a word line that is high or unknown are X. The bitlines count as unknown until a precharge with every word line and WE low, so the next read gives X. SAE or RST_B unknown drives DOUT to X at once.
   * - More than one word line high
     - Their words are X, and so is the next read.
   * - A word line high while PRE_B is low
     - Its word is X, because no bench simulates a cell against bitlines held by the precharge devices, and so is the next read.
   * - A write (word line and WE high) with DIN at X or Z
     - The word is X.
   * - Word line and WE overlapping for less than t_write (timing check)
     - The word is X. DIN that changes during the overlap starts the write time again.
   * - SAE rising while PAE is not high, or PAE falling before the latch decides
     - DOUT is X.
   * - SAE rising while PRE_BS is not high, or PRE_BS falling before the latch decides
     - DOUT is X, because the equalizers short the split.
   * - PRE_BS low while SAE is low, outside a precharge
     - The bitlines count as unknown, so the next read gives X. The switches and the pair-gate equalizers then pull the bitlines together by an amount that the model does not know.
   * - PRE_BS apart from PRE_B
     - A warning. PRE_BS held high through a precharge leaves the next read legal.
   * - IBIAS below half its nominal 10 uA while PAE is high
     - Reads are X until five tau_p after IBIAS, PAE and the bitlines are legal again. The parameters were measured at 10 uA, and the tail follows IBIAS only near it.
   * - SAE rising with no word line since the last precharge
     - DOUT is X. With no split the latch would decide on its offset alone.
   * - A read in the latch's decision window (timing check)
     - DOUT is X.

The decision window is taken from the latch law. It holds every latch input v_p whose decision t_0 + tau_l ln(V_DDS/2 / \|v_p\|) would end after SAE falls, and an input of exactly zero. With SAE high for one 1 ns cycle, as the sequencer drives it, the window is \|v_p\| below about 5e-24 V at tt, so in practice it catches SAE pulses shorter than the decision and a zero input. The model holds no noise, which would widen the window in silicon.

Parameters
~~~~~~~~~~

The model bench (benches/model.py) measures every parameter at the corner from block simulations. The bitline figures come from the cells as schematics with the extracted core on the bitlines. I_read is the mean cell current while the split runs from 10 to 50 mV, and C_BL is that current times the time of those 40 mV. The pair gates lie behind the isolation switches (about 7 kOhm into 25 fF), so they fill later and do not count in C_BL. The preamplifier figures come from the extracted core driven at its bitline inputs, through the switches, with its equalizers off, its latch in reset and the output latch as its load. R_L is the fully steered output split over the tail current, and tau_p is 1/(2 pi f_3dB). t_0 and tau_l are fitted on the extracted core, driven by its own preamplifier, from two latch inputs that bracket the preamplified 50 mV split. The latch deck holds the equalizers off and fires SAE every 4 ns, so that the preamplifier outputs, which each latch reset kicks above VDD, settle between decisions. No parameter is taken from the sense deck that the model is compared with.

.. list-table::
   :header-rows: 1
   :widths: 34 16 10 10 10 10 10

   * - Parameter (CI)
     - View
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - I_read, cell read current (uA)
     - schematic cells, extracted core
     - 49.2
     - 28.6
     - 65.8
     - 33.1
     - 38.2
   * - C_BL, bitline capacitance (fF)
     - schematic cells, extracted core
     - 19.2
     - 19.9
     - 20.1
     - 20.4
     - 19.2
   * - t_write, word line to the written cell at half supply (ps)
     - schematic cells, extracted core
     - 137
     - 225
     - 105
     - 208
     - 158
   * - I_tail,0, tail current (uA)
     - extracted
     - 17.5
     - 15.4
     - 19.4
     - 16.0
     - 17.7
   * - A_0, preamplifier gain with its latch
     - extracted
     - 2.55
     - 3.05
     - 2.16
     - 2.76
     - 2.74
   * - R_L, load resistance (kOhm)
     - extracted
     - 15.1
     - 16.7
     - 15.2
     - 14.6
     - 26.7
   * - n, slope factor
     - extracted
     - 2.00
     - 1.93
     - 2.09
     - 1.94
     - 2.64
   * - tau_p, preamplifier time constant (ps)
     - extracted
     - 571
     - 707
     - 497
     - 582
     - 756
   * - t_0, isolation chain and latch integration time (ps)
     - extracted
     - 232.1
     - 360.2
     - 174.2
     - 301.6
     - 293.1
   * - tau_l, latch regeneration time constant (ps)
     - extracted
     - 14.5
     - 33.6
     - 10.7
     - 26.4
     - 18.1
   * - Latch inputs of the fit, low and high (mV)
     - extracted
     - 63.3, 180.5
     - 75.1, 180.3
     - 54.0, 174.1
     - 68.0, 179.0
     - 68.7, 175.0
   * - t_out, sense latch output to DOUT (ps)
     - schematic behind the extracted core
     - 174
     - 287
     - 120
     - 220
     - 229

Agreement
~~~~~~~~~

The model testbench (tb/model_sense_tb.sv) lets a word line discharge the bitlines to the split, holds it for 2 ns, as the sense bench does, and raises SAE, once for each polarity. The model bench runs it in Icarus at 50 mV, and then the sense deck on the transistors with the core extracted, at the same corner.

.. list-table::
   :header-rows: 1
   :widths: 34 16 10 10 10 10 10

   * - Figure
     - View, run
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - Sense delay, 50 mV split (ps)
     - model, CI
     - 255.7
     - 408.0
     - 193.7
     - 341.2
     - 319.1
   * - Sense delay, 50 mV split (ps)
     - extracted, CI
     - 257.6
     - 415.6
     - 194.3
     - 346.3
     - 322.0
   * - Model against transistors (%), specification limit 15
     - CI
     - 0.73
     - 1.82
     - 0.30
     - 1.48
     - 0.90
   * - SAE to DOUT (ps)
     - model, CI
     - 429
     - 695
     - 314
     - 561
     - 549
   * - SAE to DOUT, sense bench (ps)
     - extracted, CI
     - 421
     - 695
     - 308
     - 549
     - 538
   * - Read access, word line to DOUT (ns)
     - model, CI
     - 1.420
     - 1.683
     - 1.304
     - 1.550
     - 1.531
   * - Read access, column bench (ns)
     - extracted, CI
     - 1.42
     - 1.70
     - 1.31
     - 1.55
     - 1.54

The model's read access holds the word line for one 1 ns cycle and raises SAE when it falls, as the sequencer does.

A wrong preamplifier moves the sense delay little, because the delay is logarithmic in the latch input, so the model bench also compares the model's latch input with the transistors'. The transistors' latch input is PREP - PREN 50 ps before SAE crosses half supply in the sense deck, the instant at which the bench takes every latch input of its fit. The bench also runs the model and the sense deck at bitline splits of 20 and 200 mV.

.. list-table::
   :header-rows: 1
   :widths: 34 16 10 10 10 10 10

   * - Figure
     - View, run
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - Latch input at SAE, 50 mV split, BL high / BLB high (mV)
     - model, CI
     - 117.3 / 117.3
     - 129.9 / 129.9
     - 106.1 / 106.1
     - 120.6 / 120.6
     - 128.3 / 128.3
   * - Latch input at SAE, BL high / BLB high (mV)
     - extracted, CI
     - 122.2 / 121.1
     - 142.3 / 138.9
     - 106.0 / 105.7
     - 128.6 / 127.3
     - 136.1 / 131.7
   * - Model latch input against the transistors, worse polarity (%), limit 10
     - CI
     - 3.98
     - 8.68
     - 0.35
     - 6.16
     - 5.73
   * - Sense delay, 20 mV split, model / extracted (ps)
     - CI
     - 268.0 / 267.0
     - 435.7 / 430.7
     - 202.2 / 203.2
     - 361.9 / 360.6
     - 334.3 / 333.3
   * - Model against transistors, 20 mV split (%), limit 15
     - CI
     - 0.35
     - 1.17
     - 0.52
     - 0.34
     - 0.29
   * - Sense delay, 200 mV split, model / extracted (ps)
     - CI
     - 245.0 / 251.2
     - 387.4 / 405.0
     - 184.1 / 186.6
     - 324.9 / 337.4
     - 300.3 / 311.1
   * - Model against transistors, 200 mV split (%), limit 15
     - CI
     - 2.48
     - 4.34
     - 1.37
     - 3.70
     - 3.48

The limits of 10 % on the latch input and 15 % at 20 and 200 mV are rows of the project. The 15 % is the specification's limit on the agreement at 50 mV, held at the ends of the range of splits.

Read errors against bitline split
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Run R6 was made on the first cut of the core and was not run again for this core or for the present model, whose preamplifier output starts each read from 0, so the record below holds the first cut's model and its figures are the first cut's. It reads 5000 instances of the model at each split with the first cut's tt parameters. Each instance is a column of its own, whose OFFSET is drawn once from a normal distribution with the first cut's offset sigma at tt (5.58 mV, extracted), and each split gives every column a new random word. The word line closes once the split is reached, which the model's 1 ps step rounds up to a multiple of 1.58 mV with those parameters, and SAE rises 1 ns later. Every error is an offset larger than the split and of the other sign, and the counts follow the Gaussian expectation, reads times Q(split / sigma). No read decided later than 1 ns after SAE. This core's offset sigma at tt is 5.39 mV (CI).

.. list-table::
   :header-rows: 1
   :widths: 15 17 13 13 14 14 14

   * - Split set (mV)
     - Split at SAE (mV)
     - Reads
     - Errors
     - Error rate
     - Gaussian expectation
     - Slowest decision (ps)
   * - 1
     - 1.58
     - 5000
     - 1955
     - 0.3910
     - 1943.2
     - 263.9
   * - 2
     - 3.16
     - 5000
     - 1416
     - 0.2832
     - 1428.9
     - 260.6
   * - 3
     - 3.16
     - 5000
     - 1407
     - 0.2814
     - 1428.9
     - 238.1
   * - 4
     - 4.73
     - 5000
     - 1055
     - 0.2110
     - 990.2
     - 262.9
   * - 5
     - 6.31
     - 5000
     - 670
     - 0.1340
     - 644.6
     - 250.1
   * - 6
     - 6.31
     - 5000
     - 661
     - 0.1322
     - 644.6
     - 283.6
   * - 8
     - 9.47
     - 5000
     - 236
     - 0.0472
     - 224.1
     - 226.2
   * - 10
     - 11.05
     - 5000
     - 124
     - 0.0248
     - 119.2
     - 213.7
   * - 12
     - 12.62
     - 5000
     - 68
     - 0.0136
     - 59.1
     - 230.4
   * - 15
     - 15.78
     - 5000
     - 10
     - 0.0020
     - 11.7
     - 213.0
   * - 20
     - 20.52
     - 5000
     - 1
     - 0.0002
     - 0.6
     - 172.6
   * - 25
     - 25.25
     - 5000
     - 0
     - 0.0000
     - 0.0
     - 128.7
   * - 30
     - 31.56
     - 5000
     - 0
     - 0.0000
     - 0.0
     - 116.3

The set splits of 2 and 3 mV, and of 5 and 6 mV, end on the same step and read the same columns with other words. The record holds no noise, since the model has none, so it shows the offset alone. In a read of the column the word line stays up for its whole 1 ns cycle, so the low bitline is discharged far beyond the last row.

Sequencer
---------

The sequencer is checked in Icarus, which no process corner moves. The logic and reset testbenches drive the model with the tt parameters of model/typical.

.. list-table::
   :header-rows: 1
   :widths: 30 40 10 20

   * - Figure
     - Testbench
     - Limit
     - Result, run
   * - Failed checks (logic.failures)
     - tb/logic_tb.sv, 2000 cycles of random requests with 17 resets, aimed in turn at each cycle of a read and of a write and at an idle cycle. DOUT of every read of a known word is compared with a reference memory at the edge that ends cycle 2, and the control interlocks are checked after every edge.
     - 0, specification
     - 0, CI
   * - Output bits unknown after reset (logic.reset_unknowns)
     - tb/reset_tb.sv, every input unknown or floating, reset asserted with the clock unknown, then a write and a read of one word, 44 checks of every output
     - 0, specification
     - 0, CI
   * - Controls unlike the operation table (control.table_failures)
     - tb/sequencer_tb.sv, the sequencer alone over 2000 random cycles
     - 0
     - 0, CI
   * - Writes of the wrong data (control.din_failures)
     - tb/sequencer_tb.sv, DIN changed right after the accepting edge
     - 0
     - 0, CI
   * - Cases in which the model misses an illegal state (logic.x_case_failures)
     - tb/model_x_tb.sv, the model alone: 61 checks of DOUT, stored words and warnings under illegal controls, PRE_BS apart from PRE_B and short timing, and two legal reads (Model, Illegal states)
     - 0
     - 0 of 63, CI

In the CI run the logic testbench checked 290 of 301 reads against the reference memory. The others were cut by a reset or by the end of the run. DOUT moved at most 420.4 ps after the edge that raised SAE (model, tt).

The sequencer also goes through the kit's stock OpenROAD flow by flow/run.sh at 1 GHz. The routed design is then timed at the slow and at the fast Liberty corner, each with its own library alone, the 5 % derate of flow/sequencer.sdc and an extraction whose RC is scaled by 1.11 at the slow corner and 0.89 at the fast one.

.. list-table::
   :header-rows: 1
   :widths: 44 20 18 18

   * - Figure (CI)
     - Limit
     - Slow
     - Fast
   * - Routing, DRC and antenna markers (flow.violations)
     - 0, specification
     - 0
     -
   * - Worst slack of every check (flow.slow_slack_ns, flow.fast_slack_ns)
     - 0 or more, specification
     - 0.009
     - 0.119
   * - Setup slack, registers and outputs (ns)
     -
     - 0.036
     - 0.308
   * - Hold slack, registers and outputs (ns)
     -
     - 0.170
     - 0.119
   * - Recovery slack, release of the clears (ns)
     -
     - 0.009
     - 0.588
   * - Removal slack (ns)
     -
     - 0.762
     - 0.310
   * - Reset assertion slack (flow.slow_reset_assert_ns, flow.fast_reset_assert_ns)
     - 0 or more
     - 0.024
     - 0.380
   * - Cells, area
     -
     - 156 cells, 3427 um2
     -

The worst slack at the slow corner is the recovery check of the release, from the synchroniser's second stage through the reset gate to the word-line registers. The reset assertion check holds a fall of RST_N, 0.36 ns after the clock at most, to the next clock edge at every register whose clear it drives (a setup data check between each register's clock and clear pins, set in flow/sequencer.sdc, which the flow repairs against). A clear that RST_N reaches only through another register's clear, as when the sequencer is cleared through its synchroniser alone, is timed with OpenSTA's preset and clear arcs enabled. That slip, the planted fault reset_through_synchroniser, gives -0.276 ns at the slow corner (flow bench on a patched copy).

The kit's DRC deck also reports 15 global density markers, which are printed apart and not counted, because density is met by the fill of the whole chip.

Not met
-------

Every binding row of the specification is met on the extracted core. The offset stretch row is missed by CI's draw and the output latch's block budget is open, and both stand in signoff/pending. A stretch row gates nothing in the sign-off, and the block budget holds no limit.

.. list-table::
   :header-rows: 1
   :widths: 22 34 14 30

   * - Item
     - Figure
     - Limit
     - Cause
   * - Offset sigma, stretch
     - 5.39 mV at tt and 6.06 mV at ff_hot over 30 samples (extracted, CI). 6.12 mV at ff_hot over 90 samples (extracted, CI and R7).
     - 5 mV, specification, stretch
     - The pair cannot grow without breaking the drain-source row at fs_hot, and the latch input pair cannot grow without breaking the sense energy row (Offset).
   * - Output latch
     - About 165 ps at tt and 280 ps at ss_cold from the sense latch's decision to DOUT (sense bench, extracted, CI, SAE to DOUT less the sense delay). 123 ps (ff_hot) to 323 ps (ss_cold) from the sense latch output to DOUT in the latch bench (schematic, CI).
     - 100 ps, budget
     - Its input inverters switch only once a sense latch output has fallen well below half supply, which keeps the inputs independent of the stored state, and its devices are sized for the sense energy. Read access stays far inside its limit.

The tail current, which exceeded its 20 uA budget in the earlier core, is now met (Blocks).

Runs
----

.. list-table::
   :header-rows: 1
   :widths: 8 62 30

   * - Run
     - Command
     - View
   * - CI
     - ``.ci/run`` on a fresh clone: ``signoff run`` on signoff/column.toml and signoff/sense_core.toml
     - extracted core where a bench holds it, other blocks schematic
   * - R1
     - ``signoff sim signoff/column.toml column sense --schematic`` at every corner
     - schematic
   * - R2
     - ``make offset-corners``: the offset bench's 30 samples at ss_cold, sf_cold and fs_hot, made on the earlier core and not run for this core
     - extracted
   * - R3
     - ``signoff sim signoff/column.toml offset --schematic --samples 30`` at tt and ff_hot
     - schematic
   * - R4
     - ``signoff sim signoff/column.toml offset --samples 0`` at every corner
     - extracted, no mismatch
   * - R5
     - ``make crossings``: the cell, preamplifier, latch and sense benches at ss 1.08 V 105 C, ff 1.08 V 105 C and ff 1.32 V -20 C
     - sense bench extracted, other benches schematic
   * - R6
     - ``make model-record OFFSET_VALUES=build/plots/offset/spec/values.csv``: 5000 columns read at each of 13 splits, with the offset sigma at tt of the first cut's CI run (5.58 mV), made on the first cut and not run again for this core
     - model
   * - R7
     - ``make offset-pooled`` in the CI clone: the offset bench's 30 samples at ff_hot with seeds 1 and 2 (samples 10001 to 10030 and 20001 to 20030), pooled with CI's samples 1 to 30 by benches/offset_pool.py
     - extracted
   * - P1
     - ``signoff sim signoff/column.toml sense --corner tt,ss_cold,ff_hot --at split=0.02,0.03,0.05,0.1,0.2 --out build/plots/sense``
     - extracted
   * - P2
     - ``signoff sim signoff/column.toml model --corner tt,ss_cold,ff_hot,sf_cold,fs_hot --out build/plots/model``
     - model fitted to the extracted core, and the extracted core
   * - P3
     - ``python3 doc/plots.py build/plots``, which runs tb/model_sense_tb.sv at each split of P1 with the parameters of P2 and draws the three curves of this datasheet, and draws the enable order from P1's sense run at ss_cold with a 50 mV split
     - model
   * - P4
     - ``signoff sim signoff/column.toml offset --samples 30 --corner tt,ff_hot --out build/plots/offset``; for this core build/plots/offset/spec was CI's own run folder, whose samples have the same seeds
     - extracted
   * - P5
     - ``signoff sim signoff/column.toml preamp --corner tt,ss_cold,ff_hot,sf_cold,fs_hot --at droop=0,0.05,0.1,0.15,0.2,0.25,0.3 --out build/plots/preamp``
     - schematic

Runs P1 to P5 are the steps of ``make plots``, and they were made in the CI clone of this revision. R3, R4 and P1 to P5 ran before the offset bench bounded its internal step at 10 ps instead of 2 ps, a change under which eight samples at tt and ff_hot gave the same thresholds or thresholds one search step (0.04 mV) apart. CI and R7 ran with the bench as it is.
