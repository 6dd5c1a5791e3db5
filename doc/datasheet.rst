vitsense-column datasheet
=========================

vitsense-column is one read column of an L1 SRAM on IHP SG13G2, built from sg13_lv devices for a 1.08 to 1.32 V supply and -20 to 105 C. It holds 16 six-transistor cells on one bitline pair, a precharge and equalizer, a write driver, and a sense path in which an NMOS preamplifier drives a StrongARM sense latch and a NOR set-reset output latch. The preamplifier pair runs in weak inversion on a long-channel tail mirrored from a 10 uA reference, with PMOS loads held in triode, so the latch decides at a fixed common mode on an amplified split while the bitlines droop. Switches cut the bitlines off the preamplifier as SAE rises, and the latch fires only once they are off, so its kick stays off the bitlines. A synthesisable SystemVerilog sequencer, clocked from outside at 1 GHz, orders precharge, word line, write and sense. A timed real-number SystemVerilog model of the column is fitted at every corner to block simulations of the cells and of the drawn and extracted sense core.

Block diagram
-------------

::

    WL[15:0] ──► 16 bitcells ──┬── BL ───────────┬──────────────► isolation INP ──► PAIRP
                               └── BLB ──────────┼──┬───────────► isolation INN ──► PAIRN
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
     - precharge and equalize, active low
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
     - sense enable, active high. Its rise cuts the bitlines off the preamplifier and then fires the sense latch. Low resets the sense latch and reconnects the bitlines.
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
     - column controls, each straight from a flip-flop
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
   * - PRE_B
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

In cycle 0 the bitlines are precharged and equalized, and for a read the preamplifier tail is switched on while the bitlines are still held. In cycle 1 precharge is released and the addressed word line rises. For a write the write driver pulls one bitline to VSS and the cell flips. For a read SAE rises at the start of cycle 2, when the word line falls, and DOUT then takes the decision. PAE stays high from one read into the next and falls only at a cycle 0 that starts a write or an idle cycle, so the tail is never switched on while the bitlines float.

Inside the core SAE reaches only the timing chain of the bitline isolation (cells/isolation.sp). While SAE is low, ISO is low and a PMOS switch of 0.3/0.13 um connects each bitline to its pair gate. As SAE rises, ISO follows through two inversions and ISOB falls through a pass gate and one inversion. A weak cross-coupled pair holds the two edges together on ramps of about 60 ps, so the half-size dummies (0.15/0.13 um) on both sides of each switch take back the channel charge that the switch releases. The latch enable SAED is taken from ISO through two inverters, so the sense latch's tail turns on and its reset releases only once the switches are off. When SAE falls, SAED resets the latch and the switches reconnect the pair gates, which the next precharge returns to VDD with the bitlines.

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

Word line to DOUT (read access) is 1.35 to 1.82 ns over the corners (extracted core, CI). The column bench measures DOUT up to 0.95 ns after the clock edge that starts cycle 2 (ss_cold), with the sequencer as RTL in the cosimulation, whose controls reach the column about 0.1 ns after the edge (Interface timing). The routed sequencer raises SAE at its pin up to 0.85 ns after the edge at the slow Liberty corner, so at the slow corners DOUT is not settled by the edge that ends cycle 2. DOUT must therefore be captured at the edge that ends the cycle after cycle 2, the fifth edge after the one that takes the read. It holds until the next read decides, no earlier than the sixth edge.

DIN is registered with every request, reads included, and must be 0 or 1 whenever REQ is high, because DIN_Q carries it to the column until the next request is taken.

While RST_N is low the sequencer holds every control low, PRE_B and RST_B included. The bitlines are then precharged and DOUT is 0. RST_N is released through two flip-flops, so requests at the first two rising edges after its release are ignored and RST_B rises at the third. It clears the registers straight through one gate and the reset tree. A fall of RST_N that meets its setup time below clears every register before the next edge. A later fall may let that edge start its controls before the clear cuts them. A reset during an operation cuts it, and the word of a write cut in any of its cycles must be taken as unknown.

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
     - 0.594
     - 0.955
     - 0.433
     - 0.750
     - 0.743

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
     - 1.49
     - 1.82
     - 1.35
     - 1.63
     - 1.63
   * - Read access (ns)
     - 3.0, specification
     - schematic, R1
     - 1.42
     - 1.70
     - 1.30
     - 1.55
     - 1.53
   * - Sense delay, 50 mV split, slower polarity (ps)
     - 700, specification
     - extracted, CI
     - 331
     - 546
     - 238
     - 429
     - 420
   * - Sense delay (ps)
     - 700, specification
     - schematic, R1
     - 257
     - 418
     - 193
     - 347
     - 323
   * - SAE to DOUT, sense bench (ps)
     -
     - extracted, CI
     - 494
     - 826
     - 351
     - 632
     - 637
   * - SAE to DOUT, sense bench (ps)
     -
     - schematic, R1
     - 426
     - 707
     - 309
     - 556
     - 546
   * - Kickback on a floating bitline (mV)
     - 5, specification, stretch
     - extracted, CI
     - 1.04
     - 1.21
     - 0.85
     - 1.67
     - 0.95
   * - Kickback (mV)
     - 5, specification, stretch
     - schematic, R1
     - 2.45
     - 1.82
     - 3.15
     - 1.87
     - 3.04
   * - Bitline common mode at SAE against its intended level, sense bench (mV)
     - 3
     - extracted, CI
     - 0.10
     - 0.38
     - 0.95
     - 0.77
     - 0.58
   * - Bitline below VDD before each read, column bench (mV)
     -
     - extracted, CI
     - 7.8
     - 8.2
     - 5.6
     - 6.6
     - 9.5

Sense delay runs from the rise of SAE to the sense latch output, so it holds the isolation chain ahead of the latch (Operation). Both stretch rows, kickback and offset sigma, are met on the extracted core at every corner (Offset). The bitlines are cut off before the latch fires, which keeps the kickback between 0.85 mV (ff_hot) and 1.67 mV (sf_cold) on the extracted core. The sense bench makes its second decision 4 ns after the first one's reset, because the pair gates, kicked while the latch decides, settle back after SAE falls through the switches and the bench's split gates with a time constant near 0.6 ns. In the column, precharge holds the bitlines at that time.

Sense delay falls slowly with the bitline split, because the preamplifier saturates and the latch has a fixed integration time. From 20 to 200 mV it falls by 17 ps at tt, 28 ps at ss_cold and 17 ps at ff_hot (extracted, CI). The model follows the extracted core within 1.53 % at the 50 mV design point and within 3.47 % at 20 and 200 mV at every corner (CI), the worst at ss_cold in both cases.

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
     - 2.54
     - 3.08
     - 2.13
     - 2.76
     - 2.72
   * - Preamplifier gain, bitlines 200 mV down
     - 2 or more
     - schematic, CI
     - 2.65
     - 3.13
     - 2.29
     - 2.81
     - 2.96
   * - Pair drain-source voltage, inputs at VDD (kT/q)
     - 5 or more
     - schematic, CI
     - 12.6
     - 17.9
     - 6.9
     - 17.2
     - 5.8
   * - Tail current (uA)
     - 20, budget
     - schematic, CI
     - 23.4
     - 21.2
     - 25.2
     - 21.8
     - 23.2
   * - Tail drain-source margin, bitlines 200 mV down (mV)
     -
     - schematic, CI
     - 316
     - 124
     - 531
     - 149
     - 288
   * - Preamplifier output common mode (V)
     -
     - schematic, CI
     - 1.076
     - 0.961
     - 1.182
     - 0.968
     - 0.901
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

The preamplifier loads drop 0.11 to 0.18 V over the corners, so the pair stays saturated with both inputs at VDD. The preamplifier gain stays at 2.1 or more over a 300 mV fall of the bitline common mode at every corner, and moves by at most 0.32 (fs_hot) over that range.

.. figure:: preamp_gain_cm.png
   :alt: preamplifier gain against bitline common mode

   Preamplifier gain against the bitline common mode below VDD at the five corners, schematic, run P5. The dotted line is the 2 V/V row.

The sense latch offset is that of the latch and output latch alone, with the inputs behind 10 kOhm at the preamplifier's output common mode. It reaches the column's input divided by the preamplifier gain.

Offset
~~~~~~

Offset is input-referred, untrimmed and found by a binary search on the split with the output latch reset before every decision. Each corner runs 30 fixed-seed mismatch samples. The shift is the change of each sample's offset as the bitline common mode falls 200 mV from VDD. The preamplifier pair has eight 1.8/0.18 um fingers a side, so the kit's mismatch of each finger averages, and the latch input pair has six 1/0.15 um fingers a side. A sigma from 30 samples has a 95 % interval of 0.80 to 1.34 times the figure (chi-square, 29 degrees of freedom), and each sigma below is given with it.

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
     - extracted, CI and R2
     - 4.03
     - 3.58
     - 4.75
     - 3.79
     - 3.80
   * - 95 % interval of that sigma (mV)
     -
     - extracted, CI and R2
     - 3.21 to 5.42
     - 2.85 to 4.81
     - 3.78 to 6.38
     - 3.02 to 5.10
     - 3.03 to 5.11
   * - Offset sigma, 30 samples (mV)
     - 8, specification
     - schematic, R3
     - 5.43
     -
     - 6.28
     -
     -
   * - 95 % interval of that sigma (mV)
     -
     - schematic, R3
     - 4.32 to 7.30
     -
     - 5.00 to 8.44
     -
     -
   * - Offset sigma, 30 samples (mV)
     - 5, specification, stretch
     - extracted, CI and R2
     - 4.03
     - 3.58
     - 4.75
     - 3.79
     - 3.80
   * - Offset shift for 200 mV droop, worst of 30 (mV)
     - 3, specification
     - extracted, CI and R2
     - 0.39
     - 0.23
     - 0.70
     - 0.23
     - 0.63
   * - Offset shift, worst of 30 (mV)
     - 3, specification
     - schematic, R3
     - 0.27
     -
     - 0.74
     -
     -
   * - Bitline common mode at SAE against its level, offset bench, worst of 30 (mV)
     - 3
     - extracted, CI and R2
     - 1.29
     - 1.67
     - 2.12
     - 1.93
     - 1.07
   * - Systematic offset, no mismatch (mV)
     -
     - extracted, R4
     - -0.18
     - -0.14
     - -0.25
     - -0.14
     - -0.10

CI runs tt and ff_hot, and R2 runs the other three corners. Every upper bound on the extracted core lies under the binding 8 mV. The schematic's upper bound at ff_hot, 8.44 mV, does not.

The schematic draws its mismatch for other devices than the extracted netlist, whose devices are numbered in another order, so its samples are a second draw of the same design. The stretch row at ff_hot is met by the CI figure of 30 samples, 4.75 mV, while the schematic's draw gives 6.28 mV and the two pooled over 60 samples give 5.57 mV (4.72 to 6.80 mV). The row therefore holds without statistical margin, and the schematic's draw alone would miss it. The pair cannot grow without breaking the drain-source row at fs_hot, and the latch input pair cannot grow without breaking the sense energy row (Design failures, section Offset sigma above the stretch row).

The mean of the 30 samples is -0.87 mV at tt and -1.20 mV at ff_hot (CI). Run P4, from which the histogram is drawn, repeats the CI samples at tt and ff_hot and gives the same sigma.

.. figure:: offset_histogram.png
   :alt: histogram of the input-referred offset

   Input-referred offset of the 30 mismatch samples at tt and ff_hot, extracted core, run P4.

Energy and static current
~~~~~~~~~~~~~~~~~~~~~~~~~

Sense energy is the energy per read drawn from VDDS, which feeds the bias, isolation, preamplifier, sense latch and output latch and carries the IBIAS reference, together with the charge that SAE, PAE and RST_B draw into their pins, over back-to-back reads of three 1 ns cycles. Bitline precharge, the write driver, the cells and the word lines are excluded. The specification sets the limit at tt alone.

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
     - 336.3
     - 268.5
     - 417.3
     - 274.6
     - 279.5
   * - Sense energy per read (fJ)
     - 350 at tt, specification
     - schematic, R1
     - 307.1
     - 243.4
     - 384.1
     - 250.5
     - 254.8

At tt the extracted core leaves 4 % of margin and draws 29 fJ a read more than the schematic. The enable pins draw 14.6 fJ of it at tt, 13.7 fJ of that at SAE (extracted, CI). No split among the blocks was run on the final sizes, so none is given. The output latch is sized for the sense energy rather than for speed, with input inverters of 0.3 um NMOS and 2 um PMOS and a DOUT driver of 0.5 um and 2 um.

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
     - 33.4
     - 31.2
     - 35.2
     - 31.8
     - 33.2
   * - Static power, PAE high (uW)
     - 40.1
     - 33.7
     - 46.4
     - 34.3
     - 35.8
   * - Static energy over a 3 ns read (fJ)
     - 120.3
     - 101.2
     - 139.3
     - 102.9
     - 107.5

At tt the static share is 120.3 fJ of the 336.3 fJ per read. The rest is drawn as the isolation chain, the latches and the preamplifier outputs switch and as the enables charge their pins.

Crossings of the supply and temperature ranges
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Run R5 runs the shortest bench of each block once at three crossings of the ranges: the cell, preamplifier and latch benches on the schematic and the sense bench on the extracted core. Every block works at each, and the kickback stretch row is met there.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (R5)
     - ss, 1.08 V, 105 C
     - ff, 1.08 V, 105 C
     - ff, 1.32 V, -20 C
   * - Sense delay, extracted (ps)
     - 546.3
     - 330.8
     - 216.5
   * - Kickback, extracted (mV)
     - 1.22
     - 0.80
     - 1.03
   * - SAE to DOUT, sense bench, extracted (ps)
     - 809.2
     - 490.0
     - 324.4
   * - Bitline common mode at SAE against its level, extracted (mV)
     - 0.24
     - 0.44
     - 0.35
   * - Preamplifier gain, bitlines at VDD / 200 mV down
     - 2.96 / 3.18
     - 2.44 / 2.63
     - 2.31 / 2.41
   * - Pair drain-source voltage (kT/q)
     - 8.01
     - 5.62
     - 15.33
   * - Tail current (uA)
     - 22.0
     - 23.6
     - 25.1
   * - Cell read current (uA)
     - 28.5
     - 46.6
     - 87.1
   * - Write enable to the low bitline at 100 mV (ps)
     - 302.9
     - 220.6
     - 144.3
   * - Bitline below VDD 0.8 ns after precharge starts (mV)
     - 1.20
     - 0.20
     - 0.08
   * - Sense latch alone, 100 mV input (ps)
     - 198.1
     - 130.7
     - 87.5
   * - Latch bench, wrong or disturbed states
     - 0
     - 0
     - 0

The thinnest figure is the pair's drain-source voltage at ff, 1.08 V, 105 C, which is 5.62 kT/q against the 5 kT/q row.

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
     - 58.92 um
   * - Area
     - 365.3 um2
   * - Sense band, two tiers of cores
     - 117.8 um tall
   * - DRC errors, kit deck
     - 0
   * - LVS against cells/sense_core.sp
     - match
   * - LU.b and wide-metal violations
     - 0 and 0, worst tie distance 8.31 um against 20 um
   * - Items in the kit's antenna report
     - 0, over 31 rules

The macro places the cores in two tiers, so each core takes two bitcell pitches of width. The far tier's bitlines cross the near core above Metal3, the core's top metal, and the column (cells/column.sp) and the benches' bitline load (benches/bitline_load.sp) carry that line's 4.45 fF on each bitline.

From the bottom the cell holds the tail switches and the bias switch, the tail and bias-diode units in two rows of tail, diode, tail with dummies at both ends, and the sense latch, whose halves are mirrored about the centre line and whose output tracks cross once on it so that each output sees the same wiring. Above the latch stand the preamplifier pair as a common-centroid quad (A B B A over B A A B) with each finger split into two rows and dummies at both ends, the mirrored triode loads, and the isolation's timing chain in three cells a side. Right under the bitline pins each side holds one column of the bitline-side dummy, the switch and the pair-side dummy, so the bitlines run about 1.5 um into the core. Substrate ties run across the cell between the groups, and the PMOS rows sit in NWell with ties.

SAE enters on the left edge and reaches only the timing chain. ISO and ISOB cross both switch columns on poly and reach the right half of the chain only through the switch gates, so no chain wiring crosses the pair gate lines. Those run down over a VDD plate in Metal2 through the chain rows, under Metal3 plates. SAED comes down both cell edges on two mirrored Metal3 lines of equal length and reaches the latch's tail gates on poly, below the common-source lines. The extraction gives these couplings.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - From
     - To
     - Coupling (fF)
   * - SAE
     - bitlines, pair gates, common source
     - 0
   * - ISO
     - INP / INN
     - 0.019
   * - ISO
     - PAIRP / PAIRN
     - 0.044 / 0.045
   * - ISOB
     - INP / INN
     - 0.012
   * - ISOB
     - PAIRP / PAIRN
     - 0.032 / 0.037
   * - SAED
     - PAIRP / PAIRN
     - 0.116 / 0.133
   * - SAED
     - latch common source
     - 0.22

INP and INN are the core's bitline inputs, and PAIRP and PAIRN the pair gates behind the switches.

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

where V_T is kT/q at the corner temperature, A_0 the small-signal gain and V_os the input-referred offset, the module parameter OFFSET (0 V by default, one value for each instance). At the rising edge of SAE the sense latch takes v_p and decides after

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
   * - WL, PRE_B, WE, PAE, SAE or RST_B at X or Z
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
   * - IBIAS below half its nominal 10 uA while PAE is high
     - Reads are X until five tau_p after IBIAS, PAE and the bitlines are legal again. The parameters were measured at 10 uA, and the tail follows IBIAS only near it.
   * - SAE rising with no word line since the last precharge
     - DOUT is X. The latch would decide on what is left of the last read in the preamplifier.
   * - A read in the latch's decision window (timing check)
     - DOUT is X.

The decision window is taken from the latch law. It holds every latch input v_p whose decision t_0 + tau_l ln(V_DDS/2 / \|v_p\|) would end after SAE falls, and an input of exactly zero. With SAE high for one 1 ns cycle, as the sequencer drives it, the window is \|v_p\| below about 4e-21 V at tt, so in practice it catches SAE pulses shorter than the decision and a zero input. The model holds no noise, which would widen the window in silicon.

Parameters
~~~~~~~~~~

The model bench (benches/model.py) measures every parameter at the corner from block simulations. The bitline figures come from the cells as schematics with the extracted core on the bitlines. I_read is the mean cell current while the split runs from 10 to 50 mV, and C_BL is that current times the time of those 40 mV. The pair gates lie behind the isolation switches (about 7 kOhm into 25 fF), so they fill later and do not count in C_BL. The preamplifier figures come from the extracted core driven at its bitline inputs, through the switches, with its latch in reset and the output latch as its load. R_L is the fully steered output split over the tail current, and tau_p is 1/(2 pi f_3dB). t_0 and tau_l are fitted on the extracted core, driven by its own preamplifier, from two latch inputs that bracket the preamplified 50 mV split. The latch deck fires SAE every 4 ns, because the latch reset kicks the preamplifier outputs up to 1.32 V at tt and they take about 2 ns to settle. No parameter is taken from the sense deck that the model is compared with.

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
     - 46.6
     - 28.4
     - 60.3
     - 32.2
     - 36.0
   * - C_BL, bitline capacitance (fF)
     - schematic cells, extracted core
     - 16.6
     - 17.8
     - 16.7
     - 17.9
     - 16.4
   * - t_write, word line to the written cell at half supply (ps)
     - schematic cells, extracted core
     - 129
     - 212
     - 99
     - 195
     - 150
   * - I_tail,0, tail current (uA)
     - extracted
     - 23.1
     - 21.0
     - 24.9
     - 21.5
     - 23.0
   * - A_0, preamplifier gain with its latch
     - extracted
     - 2.52
     - 3.06
     - 2.11
     - 2.74
     - 2.70
   * - R_L, load resistance (kOhm)
     - extracted
     - 11.7
     - 13.2
     - 11.8
     - 11.4
     - 20.6
   * - n, slope factor
     - extracted
     - 2.09
     - 2.08
     - 2.13
     - 2.05
     - 2.69
   * - tau_p, preamplifier time constant (ps)
     - extracted
     - 498
     - 628
     - 428
     - 509
     - 664
   * - t_0, isolation chain and latch integration time (ps)
     - extracted
     - 304.2
     - 490.4
     - 216.3
     - 383.9
     - 390.3
   * - tau_l, latch regeneration time constant (ps)
     - extracted
     - 15.0
     - 34.0
     - 11.1
     - 26.7
     - 18.7
   * - Latch inputs of the fit, low and high (mV)
     - extracted
     - 62.4, 193.4
     - 75.5, 203.8
     - 52.7, 180.5
     - 67.6, 195.5
     - 67.7, 195.8
   * - t_out, sense latch output to DOUT (ps)
     - schematic behind the extracted core
     - 173
     - 287
     - 119
     - 219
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
     - 328.8
     - 537.6
     - 237.1
     - 423.6
     - 417.6
   * - Sense delay, 50 mV split (ps)
     - extracted, CI
     - 330.9
     - 546.0
     - 237.6
     - 429.1
     - 420.3
   * - Model against transistors (%), specification limit 15
     - CI
     - 0.62
     - 1.53
     - 0.19
     - 1.29
     - 0.63
   * - SAE to DOUT (ps)
     - model, CI
     - 502
     - 824
     - 356
     - 642
     - 646
   * - SAE to DOUT, sense bench (ps)
     - extracted, CI
     - 494
     - 826
     - 351
     - 632
     - 637
   * - Read access, word line to DOUT (ns)
     - model, CI
     - 1.492
     - 1.809
     - 1.346
     - 1.628
     - 1.627
   * - Read access, column bench (ns)
     - extracted, CI
     - 1.49
     - 1.82
     - 1.35
     - 1.63
     - 1.63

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
     - 116.3 / 116.0
     - 136.0 / 134.9
     - 101.4 / 101.3
     - 122.6 / 122.3
     - 126.1 / 124.7
   * - Latch input at SAE, BL high / BLB high (mV)
     - extracted, CI
     - 121.0 / 120.8
     - 144.7 / 143.4
     - 103.5 / 103.6
     - 129.1 / 128.8
     - 134.3 / 132.6
   * - Model latch input against the transistors, worse polarity (%), limit 10
     - CI
     - 3.96
     - 6.01
     - 2.25
     - 5.03
     - 6.09
   * - Sense delay, 20 mV split, model / extracted (ps)
     - CI
     - 340.1 / 340.6
     - 565.5 / 561.7
     - 246.2 / 246.8
     - 444.1 / 443.7
     - 432.8 / 432.0
   * - Model against transistors, 20 mV split (%), limit 15
     - CI
     - 0.15
     - 0.69
     - 0.24
     - 0.10
     - 0.17
   * - Sense delay, 200 mV split, model / extracted (ps)
     - CI
     - 317.1 / 323.9
     - 515.4 / 533.9
     - 226.6 / 229.6
     - 406.1 / 419.2
     - 397.5 / 408.8
   * - Model against transistors, 200 mV split (%), limit 15
     - CI
     - 2.11
     - 3.47
     - 1.32
     - 3.13
     - 2.74

The limits of 10 % on the latch input and 15 % at 20 and 200 mV are rows of the project. The 15 % is the specification's limit on the agreement at 50 mV, held at the ends of the range of splits.

Read errors against bitline split
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Run R6 was made on the first cut of the core and was not run again for this core, so the record below holds the first cut's model. It reads 5000 instances of the model at each split with the first cut's tt parameters. Each instance is a column of its own, whose OFFSET is drawn once from a normal distribution with the first cut's offset sigma at tt (5.58 mV, extracted), and each split gives every column a new random word. The word line closes once the split is reached, which the model's 1 ps step rounds up to a multiple of 1.58 mV with those parameters, and SAE rises 1 ns later. Every error is an offset larger than the split and of the other sign, and the counts follow the Gaussian expectation, reads times Q(split / sigma). No read decided later than 1 ns after SAE. This core's offset sigma at tt is 4.03 mV (CI).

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
     - tb/model_x_tb.sv, the model alone: 49 checks of DOUT, stored words and warnings under illegal controls and short timing, and two legal reads (Model, Illegal states)
     - 0
     - 0 of 51, CI

In the CI run the logic testbench checked 290 of 301 reads against the reference memory. The others were cut by a reset or by the end of the run. DOUT moved at most 491.7 ps after the edge that raised SAE (model, tt).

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

Every row of the specification is met on the extracted core, the offset stretch row without statistical margin (Offset). These block budgets are open and stand in signoff/pending, and neither holds a limit.

.. list-table::
   :header-rows: 1
   :widths: 22 34 14 30

   * - Item
     - Figure
     - Limit
     - Cause
   * - Output latch
     - About 160 ps at tt and 280 ps at ss_cold from the sense latch's decision to DOUT (sense bench, extracted, CI, SAE to DOUT less the sense delay). 123 ps (ff_hot) to 323 ps (ss_cold) from the sense latch output to DOUT in the latch bench (schematic, CI).
     - 100 ps, budget
     - Its input inverters switch only once a sense latch output has fallen well below half supply, which keeps the inputs independent of the stored state, and its devices are sized for the sense energy. Read access stays far inside its limit.
   * - Tail current
     - 21.2 to 25.2 uA (schematic, CI)
     - 20 uA, budget
     - The bias diode's drain sits lower than the tail's, and the long-channel tail current still rises about 3.5 % per 100 mV. The gain rows need that current, and sense energy absorbs it.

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
     - ``make offset-corners``: the offset bench's 30 samples at ss_cold, sf_cold and fs_hot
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
   * - P1
     - ``signoff sim signoff/column.toml sense --corner tt,ss_cold,ff_hot --at split=0.02,0.03,0.05,0.1,0.2 --out build/plots/sense``
     - extracted
   * - P2
     - ``signoff sim signoff/column.toml model --corner tt,ss_cold,ff_hot,sf_cold,fs_hot --out build/plots/model``
     - model fitted to the extracted core, and the extracted core
   * - P3
     - ``python3 doc/plots.py build/plots``, which runs tb/model_sense_tb.sv at each split of P1 with the parameters of P2 and draws the three curves of this datasheet
     - model
   * - P4
     - ``signoff sim signoff/column.toml offset --samples 30 --corner tt,ff_hot --out build/plots/offset``
     - extracted
   * - P5
     - ``signoff sim signoff/column.toml preamp --corner tt,ss_cold,ff_hot,sf_cold,fs_hot --at droop=0,0.05,0.1,0.15,0.2,0.25,0.3 --out build/plots/preamp``
     - schematic

Runs P1 to P5 are the steps of ``make plots``.
