* bench transmission gate of sg13_lv devices, closed while ON is high
.subckt bitline_tg A B ON ON_B VDD VSS
xn A ON B VSS sg13_lv_nmos w=1u l=0.13u
xp A ON_B B VDD sg13_lv_pmos w=2u l=0.13u
.ends bitline_tg
