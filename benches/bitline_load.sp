* bitline pair of an idle column for the sense and offset benches: 16 unselected cells,
* precharge off, write driver off, and the same wire estimate as the column
.include cells/bitcell.sp
.include cells/precharge.sp
.include cells/write_driver.sp

.subckt bitline_load BL BLB VDD VSS
xcell0 BL BLB VSS VDD VSS bitcell
xcell1 BL BLB VSS VDD VSS bitcell
xcell2 BL BLB VSS VDD VSS bitcell
xcell3 BL BLB VSS VDD VSS bitcell
xcell4 BL BLB VSS VDD VSS bitcell
xcell5 BL BLB VSS VDD VSS bitcell
xcell6 BL BLB VSS VDD VSS bitcell
xcell7 BL BLB VSS VDD VSS bitcell
xcell8 BL BLB VSS VDD VSS bitcell
xcell9 BL BLB VSS VDD VSS bitcell
xcell10 BL BLB VSS VDD VSS bitcell
xcell11 BL BLB VSS VDD VSS bitcell
xcell12 BL BLB VSS VDD VSS bitcell
xcell13 BL BLB VSS VDD VSS bitcell
xcell14 BL BLB VSS VDD VSS bitcell
xcell15 BL BLB VSS VDD VSS bitcell
xprecharge BL BLB VDD VDD precharge
xwrite BL BLB VSS VSS VDD VSS write_driver
cwire_bl BL VSS 5f
cwire_blb BLB VSS 5f

* far tier: in the macro's second tier of cores the bitlines run on over the
* near tier's core, so every column carries that line's load
cfar_bl BL VSS 6.38f
cfar_blb BLB VSS 6.38f
.ends bitline_load
