* write driver, nmos pull-downs
.subckt write_driver BL BLB WE DIN VDD VSS

* data complement
xinv_n din_b DIN VSS VSS sg13_lv_nmos w=0.30u l=0.13u  ; small, drives two data gates
xinv_p din_b DIN VDD VDD sg13_lv_pmos w=0.45u l=0.13u  ; 1.5 x nmos for a balanced edge

* din low pulls bl
xenable_bl BL WE mid_bl VSS sg13_lv_nmos w=1.5u l=0.13u ng=2  ; 40 fF under 100 mV in 0.4 ns at sf_cold
xdata_bl mid_bl din_b VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=2  ; same as the enable device of the stack

* din high pulls blb
xenable_blb BLB WE mid_blb VSS sg13_lv_nmos w=1.5u l=0.13u ng=2  ; 40 fF under 100 mV in 0.4 ns at sf_cold
xdata_blb mid_blb DIN VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=2  ; same as the enable device of the stack

.ends write_driver
