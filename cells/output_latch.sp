* nand set-reset output latch
.subckt output_latch SET_B CLR_B RST_B DOUT VDD VSS

* The input nmos sit at the foot of each stack, so their gate charge does not
* depend on the stored state. Higher up they load the two sense latch outputs
* unequally and add a data-dependent offset.

* set side, q = nand(set_b, qb)
xqps Q SET_B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1  ; sets the input threshold, larger is faster but adds offset hysteresis
xqpf Q QB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xqnf Q QB qmid VSS sg13_lv_nmos w=3u l=0.13u ng=1
xqns qmid SET_B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* clear side, qb = nand3(clr_b, rst_b, q)
xbpc QB CLR_B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1  ; same as xqps for equal input load
xbpr QB RST_B VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xbpf QB Q VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xbnf QB Q bmid1 VSS sg13_lv_nmos w=3u l=0.13u ng=1
xbnr bmid1 RST_B bmid2 VSS sg13_lv_nmos w=3u l=0.13u ng=1
xbnc bmid2 CLR_B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1  ; same as xqns for equal input load

* dout driver
xdn DOUT QB VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
xdp DOUT QB VDD VDD sg13_lv_pmos w=2.5u l=0.13u ng=1

.ends output_latch
