* bench transmission gate of sg13_lv devices, closed while ON is high
.subckt bitline_tg A B ON ON_B VDD VSS
xn A ON B VSS sg13_lv_nmos w=0.5u l=0.13u
xp A ON_B B VDD sg13_lv_pmos w=1u l=0.13u

* charge cancellation on the bitline side
* Half-width devices with drain and source on B take back the channel and
* overlap charge that the gates put on the floating bitline as they open.
* Each is driven through an inverter from the gate signal of its own device
* type, so it turns on only after that switch is off and the source can no
* longer refill what it takes.
xinv_n dummy_gate_n ON VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xinv_p dummy_gate_n ON VDD VDD sg13_lv_pmos w=1u l=0.13u
xinv_bn dummy_gate_p ON_B VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xinv_bp dummy_gate_p ON_B VDD VDD sg13_lv_pmos w=1u l=0.13u
xdummy_n B dummy_gate_n B VSS sg13_lv_nmos w=0.25u l=0.13u
xdummy_p B dummy_gate_p B VDD sg13_lv_pmos w=0.5u l=0.13u
.ends bitline_tg
