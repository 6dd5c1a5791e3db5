* bitline precharge and equalize
.subckt precharge BL BLB PRE_B VDD

xpull_bl BL PRE_B VDD VDD sg13_lv_pmos w=1.0u l=0.13u  ; about 2.7 kOhm at ss_cold, restores the column bitline after a full-swing read
xpull_blb BLB PRE_B VDD VDD sg13_lv_pmos w=1.0u l=0.13u  ; about 2.7 kOhm at ss_cold, restores the column bitline after a full-swing read
xequal BL PRE_B BLB VDD sg13_lv_pmos w=0.4u l=0.13u  ; shares charge from the high bitline first

.ends precharge
