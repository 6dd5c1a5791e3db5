* six-transistor bitcell, logic rules
.subckt bitcell BL BLB WL VDD VSS

* access
xaccess_q BL WL q VSS sg13_lv_nmos w=0.15u l=0.13u  ; minimum, sets read current
xaccess_qb BLB WL qb VSS sg13_lv_nmos w=0.15u l=0.13u  ; minimum, sets read current

* cross-coupled inverters
xdown_q q qb VSS VSS sg13_lv_nmos w=0.30u l=0.13u  ; cell ratio 2 against the access device
xup_q q qb VDD VDD sg13_lv_pmos w=0.15u l=0.13u  ; minimum, so the access device wins a write
xdown_qb qb q VSS VSS sg13_lv_nmos w=0.30u l=0.13u  ; cell ratio 2 against the access device
xup_qb qb q VDD VDD sg13_lv_pmos w=0.15u l=0.13u  ; minimum, so the access device wins a write

.ends bitcell
