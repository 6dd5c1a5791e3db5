* ideal sense latch and output latch with known answers
* the parameters in braces are set by tests/test_block_decks.py

.subckt sense_latch INP INN SAE OUTP OUTN VDD VSS

* decision progress, cleared while SAE is low
* It climbs at a rate proportional to the split, so the losing output crosses
* half supply latch_time*(0.1 V/|split|) after SAE, stretched by 1 + latch_skew
* for a positive split and by 1 - latch_skew for a negative one. The rate fades
* in across 45% to 55% of the supply on SAE, which starts the count at the half
* supply crossing of a straight edge without a hard switch.
bgate gate VSS v = min(1, max(0, (v(SAE)/v(VDD) - 0.45)/0.1))
brate VSS progress i = v(gate)*1f*abs(v(INP, INN))/(0.1*{latch_time}*(1 + {latch_skew}*sgn(v(INP, INN)))) - (1 - v(gate))*1e-4*v(progress)
cprogress progress VSS 1f
rprogress progress VSS 1g

* losing output ramps down between 0.75 and 1.25 of the progress
bfall fall VSS v = min(1, max(0, (v(progress) - 0.75)/0.5))
boutn OUTN VSS v = v(VDD)*(1 - (v(INP) > v(INN) ? v(fall) : 0))
boutp OUTP VSS v = v(VDD)*(1 - (v(INP) < v(INN) ? v(fall) : 0))

.ends sense_latch

.subckt output_latch SET_B CLR_B RST_B DOUT VDD VSS

* stored bit, reset overrides set
bstate VSS state i = v(RST_B) < v(VDD)/2 ? -1e-3*v(state) : v(SET_B) < v(VDD)/2 ? 1e-3*(v(VDD) - v(state)) : v(CLR_B) < v(VDD)/2 ? -1e-3*v(state) : 0
bkeep VSS state i = 1e-6*((v(state) > v(VDD)/2 ? v(VDD) : 0) - v(state))
cstate state VSS 1f

* rising and falling delays from two matched lines
* The max of the two delayed copies rises with the shorter delay and falls with
* the longer one, the min does the opposite, so dout takes whichever gives
* dout_rise on a rising edge and dout_fall on a falling one.
bdrive drive VSS v = v(state)
trise drive VSS rise_end VSS z0=100 td={dout_rise}
rrise rise_end VSS 100
tfall drive VSS fall_end VSS z0=100 td={dout_fall}
rfall fall_end VSS 100
bdout DOUT VSS v = {dout_rise} < {dout_fall} ? max(v(rise_end), v(fall_end)) : min(v(rise_end), v(fall_end))

.ends output_latch
