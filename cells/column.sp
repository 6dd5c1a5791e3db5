* one column: 16 cells, precharge, write driver, sense core and output latch
.subckt column WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_B PRE_BS WE DIN PAE SAE RST_B IBIAS DOUT VDD VDDS VSS

* cells
xcell0 BL BLB WL0 VDD VSS bitcell
xcell1 BL BLB WL1 VDD VSS bitcell
xcell2 BL BLB WL2 VDD VSS bitcell
xcell3 BL BLB WL3 VDD VSS bitcell
xcell4 BL BLB WL4 VDD VSS bitcell
xcell5 BL BLB WL5 VDD VSS bitcell
xcell6 BL BLB WL6 VDD VSS bitcell
xcell7 BL BLB WL7 VDD VSS bitcell
xcell8 BL BLB WL8 VDD VSS bitcell
xcell9 BL BLB WL9 VDD VSS bitcell
xcell10 BL BLB WL10 VDD VSS bitcell
xcell11 BL BLB WL11 VDD VSS bitcell
xcell12 BL BLB WL12 VDD VSS bitcell
xcell13 BL BLB WL13 VDD VSS bitcell
xcell14 BL BLB WL14 VDD VSS bitcell
xcell15 BL BLB WL15 VDD VSS bitcell

* periphery on the cell supply
xpre BL BLB PRE_B VDD precharge
xwrite BL BLB WE DIN VDD VSS write_driver

* sense path on its own supply and precharge pins, tied to VDD and PRE_B in use
xcore BL BLB IBIAS PAE SAE PRE_BS CLRB SETB VDDS VSS sense_core
xout SETB CLRB RST_B DOUT VDDS VSS output_latch

* wire estimates: 16 cells of bitline, core to output latch
cwire_bl BL VSS 5f
cwire_blb BLB VSS 5f
cwire_setb SETB VSS 2f
cwire_clrb CLRB VSS 2f

* far tier: in the macro's second tier of cores the bitlines run on over the
* near tier's core, so every column carries that line's load
cfar_bl BL VSS 6.38f
cfar_blb BLB VSS 6.38f
.ends column
