* ideal bitcell, precharge and write driver with known answers
* the parameters in braces are set by tests/test_block_decks.py

.subckt bitcell BL BLB WL VDD VSS

* stored bit on q, held by a keeper
* While the word line is high, the keeper lifts a low q to bump_q and the
* complement drive lifts a low qb by bump_qb.
bkeep VSS q i = 1e-4*((v(q) > v(VDD)/2 ? v(VDD) : v(WL) > v(VDD)/2 ? {bump_q} : 0) - v(q))
cq q VSS 1f
bqb qb VSS v = v(VDD) - v(q) + (v(q) > v(VDD)/2 && v(WL) > v(VDD)/2 ? {bump_qb} : 0)

* write, once a selected bitline falls below write_trip
bwrite VSS q i = v(WL) > v(VDD)/2 ? (v(BLB) < {write_trip} ? 1e-3*(v(VDD) - v(q)) : v(BL) < {write_trip} ? -1e-3*v(q) : 0) : 0

* read current from the low side while selected, leakage while not
bsink_bl BL VSS i = v(q) < v(VDD)/2 ? (v(WL) > v(VDD)/2 ? {read_current} : {leak_current})*min(1, max(0, v(BL)/0.05)) : 0
bsink_blb BLB VSS i = v(q) > v(VDD)/2 ? (v(WL) > v(VDD)/2 ? {read_current} : {leak_current})*min(1, max(0, v(BLB)/0.05)) : 0

.ends bitcell

.subckt precharge BL BLB PRE_B VDD

* constant-current pull-up while PRE_B is low
* It fades in across 55% to 45% of the supply on PRE_B, which starts the pull
* at the half supply crossing of a straight edge without a hard switch.
bgate gate 0 v = min(1, max(0, (0.55 - v(PRE_B)/v(VDD))/0.1))
bpull_bl VDD BL i = v(gate)*{precharge_bl}*min(1, max(0, v(VDD, BL)/0.01))
bpull_blb VDD BLB i = v(gate)*{precharge_blb}*min(1, max(0, v(VDD, BLB)/0.01))

.ends precharge

.subckt write_driver BL BLB WE DIN VDD VSS

* constant-current pull-down while WE is high, gated as in the precharge
bgate gate VSS v = min(1, max(0, (v(WE)/v(VDD) - 0.45)/0.1))
bpull_bl BL VSS i = v(DIN) < v(VDD)/2 ? v(gate)*{write_bl}*min(1, max(0, v(BL)/0.05)) : 0
bpull_blb BLB VSS i = v(DIN) > v(VDD)/2 ? v(gate)*{write_blb}*min(1, max(0, v(BLB)/0.05)) : 0

.ends write_driver
