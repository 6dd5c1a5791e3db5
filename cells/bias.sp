.subckt bias IBIAS VBN VDD VSS

* diode, two tail units
xd1 IBIAS VBN SRC VSS sg13_lv_nmos w=2u l=1u ng=1 ; same l as the tail units
xd2 IBIAS VBN SRC VSS sg13_lv_nmos w=2u l=1u ng=1

* replica of the tail enable switch
xs1 SRC VDD VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ; one switch unit for 10 uA, same drop as the tail's

* gate tie
* The diode closes through an always-on device so that IBIAS and VBN stay
* separate pins. It carries no dc current.
xtie IBIAS VDD VBN VSS sg13_lv_nmos w=2u l=0.13u ng=1 ; low on-resistance for fast recovery of VBN

.ends bias
