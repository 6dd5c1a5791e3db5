.subckt preamp INP INN OUTP OUTN VBN PAE PRE_B VDD VSS

* input pair
xa1 OUTN INP CS VSS sg13_lv_nmos w=1.8u l=0.18u ng=1 ; w/l 10 a finger holds weak inversion at 10 uA a side
xa2 OUTN INP CS VSS sg13_lv_nmos w=1.8u l=0.18u ng=1 ; eight a side average the kit's length mismatch of each finger
xa3 OUTN INP CS VSS sg13_lv_nmos w=1.8u l=0.18u ng=1 ; narrow fingers keep vgs, so the pair stays saturated at fs_hot
xa4 OUTN INP CS VSS sg13_lv_nmos w=1.8u l=0.18u ng=1
xa5 OUTN INP CS VSS sg13_lv_nmos w=1.8u l=0.18u ng=1
xa6 OUTN INP CS VSS sg13_lv_nmos w=1.8u l=0.18u ng=1
xa7 OUTN INP CS VSS sg13_lv_nmos w=1.8u l=0.18u ng=1
xa8 OUTN INP CS VSS sg13_lv_nmos w=1.8u l=0.18u ng=1
xb1 OUTP INN CS VSS sg13_lv_nmos w=1.8u l=0.18u ng=1
xb2 OUTP INN CS VSS sg13_lv_nmos w=1.8u l=0.18u ng=1
xb3 OUTP INN CS VSS sg13_lv_nmos w=1.8u l=0.18u ng=1
xb4 OUTP INN CS VSS sg13_lv_nmos w=1.8u l=0.18u ng=1
xb5 OUTP INN CS VSS sg13_lv_nmos w=1.8u l=0.18u ng=1
xb6 OUTP INN CS VSS sg13_lv_nmos w=1.8u l=0.18u ng=1
xb7 OUTP INN CS VSS sg13_lv_nmos w=1.8u l=0.18u ng=1
xb8 OUTP INN CS VSS sg13_lv_nmos w=1.8u l=0.18u ng=1

* triode loads
xlp OUTP VSS VDD VDD sg13_lv_pmos w=1u l=1u ng=1 ; about 13 kohm at tt, long l narrows the fs to ff spread
xln OUTN VSS VDD VDD sg13_lv_pmos w=1u l=1u ng=1

* tail, four bias units
* Each unit is 0.75 times the bias diode's, for 15 to 19 uA in all. Less current
* with narrower loads keeps the same drop and gain and saves static sense energy.
xt1 CS VBN TAIL VSS sg13_lv_nmos w=1.5u l=1u ng=1 ; long l for output resistance
xt2 CS VBN TAIL VSS sg13_lv_nmos w=1.5u l=1u ng=1
xt3 CS VBN TAIL VSS sg13_lv_nmos w=1.5u l=1u ng=1
xt4 CS VBN TAIL VSS sg13_lv_nmos w=1.5u l=1u ng=1

* enable switch
* The switch sits below the tail so that its gate sees the full supply, which
* keeps its drop near 4 mV. The bias block carries a matching unit.
xs1 TAIL PAE VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ; one unit per 10 uA
xs2 TAIL PAE VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1

* antenna diodes
* Each pair gate reaches a diode in metal1, as the kit's layout rules ask of
* circuits sensitive to mismatch; the bitlines reach their drains only outside.
* P+ in the loads' well, because the kit's dantenna model stops a transient
* once its cathode settles near VSS, and the bitlines fall to VSS in reads.
xdinp INP VDD dpantenna w=0.48u l=0.48u ; kit minimum, about 0.2 fF of junction
xdinn INN VDD dpantenna w=0.48u l=0.48u

* equalizers while precharge holds the bitlines
* Each pair is two devices with source and drain swapped, so that their release
* puts the same charge on both sides.
xeq_in1 INP PRE_B INN VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ; pair gates, behind the switches' 7 kOhm
xeq_in2 INN PRE_B INP VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xeq_out1 OUTP PRE_B OUTN VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ; outputs kicked above VDD by the latch reset
xeq_out2 OUTN PRE_B OUTP VDD sg13_lv_pmos w=0.3u l=0.13u ng=1

.ends preamp
