* ideal sense core, output latch, bitline load and bench gate with a known read history
* the parameters in braces are set by tests/test_history_deck.py

.subckt sense_core INP INN IBIAS PAE SAE PRE_B OUTP OUTN VDD VSS

* data of the last decision, 1 V after a 1 and -1 V after a 0, taken while SAE is high
blast VSS last i = v(SAE) > v(VDD)/2 ? 1e-3*(v(OUTP, OUTN)/v(VDD) - v(last)) : 0
clast last VSS 1f
rlast last VSS 1t

* threshold offset - history*last, so a positive history leans toward the last data
* decide = 0 keeps both outputs high through every step
bthreshold threshold VSS v = {offset} - {history}*v(last)
boutn OUTN VSS v = v(SAE) > v(VDD)/2 ? (v(INP, INN) > v(threshold) ? (1 - {decide})*v(VDD) : v(VDD)) : v(VDD)
boutp OUTP VSS v = v(SAE) > v(VDD)/2 ? (v(INP, INN) > v(threshold) ? v(VDD) : (1 - {decide})*v(VDD)) : v(VDD)
rbias IBIAS VSS 100k
.ends sense_core

.subckt output_latch SET_B CLR_B RST_B DOUT VDD VSS
rdout DOUT VSS 1meg
.ends output_latch

* the bench sets the unselected cells' nodes with .ic, so the load keeps them
.subckt known_cell VSS
rq q VSS 1meg
rqb qb VSS 1meg
.ends known_cell

.subckt bitline_load BL BLB VDD VSS
cbl BL VSS 20f
cblb BLB VSS 20f
xcell0 VSS known_cell
xcell1 VSS known_cell
xcell2 VSS known_cell
xcell3 VSS known_cell
xcell4 VSS known_cell
xcell5 VSS known_cell
xcell6 VSS known_cell
xcell7 VSS known_cell
xcell8 VSS known_cell
xcell9 VSS known_cell
xcell10 VSS known_cell
xcell11 VSS known_cell
xcell12 VSS known_cell
xcell13 VSS known_cell
xcell14 VSS known_cell
xcell15 VSS known_cell
.ends bitline_load

.subckt bitline_tg A B ON ON_B VDD VSS
bgate A B i = (v(ON) > v(VDD)/2 ? 1e-3 : 1e-12)*v(A, B)
.ends bitline_tg
