* ideal bias and preamplifier with known answers
* the parameters in braces are set by tests/test_block_decks.py

.subckt bias IBIAS VBN VDD VSS
rdiode IBIAS VSS 50k
rtie IBIAS VBN 1k
.ends bias

.subckt preamp INP INN OUTP OUTN VBN PAE PRE_B VDD VSS

* pair source follows the input common mode
bcs cs VSS v = (v(INP) + v(INN))/2 - {pair_vgs}
vtail tail VSS {tail_level}

* tail current, drawn from the supply pin
* It is linear in the tail drain-source voltage below the knee and has the
* given slope above it, so it crosses 98% of the saturated line at 0.98 knee.
btail VDD VSS i = v(PAE) > v(VDD)/2 ? {tail_current}*(1 + {tail_slope}*(v(cs, tail) - 0.6))*min(1, v(cs, tail)/{tail_knee}) : 0

* outputs, differential gain set by the input common mode
bgain gain VSS v = {gain_at_1v} + {gain_slope}*((v(INP) + v(INN))/2 - 1)
boutp OUTP VSS v = {out_cm} + {out_offset}/2 - v(gain)*(v(INP) - v(INN))/2
boutn OUTN VSS v = {out_cm} - {out_offset}/2 + v(gain)*(v(INP) - v(INN))/2

.ends preamp
