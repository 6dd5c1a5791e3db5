* bitline isolation and sense enable timing
* The switches connect the bitlines to the preamplifier gates while SAE is low
* and open as it rises, before the latch fires, so the latch's kick stays on
* the preamplifier side. The latch enable SAED comes only from the switch gate.
.subckt isolation BLP BLN INP INN SAE SAED VDD VSS

* complementary switch drive
* ISO takes two inversions and ISOB a pass gate and one inversion, and the
* weak cross-coupled pair holds their edges together, so the dummies take
* back the switches' charge as it is released at every corner. The small
* drivers give ramps of about 60 ps, over which a residual skew matters little.
xfirst_n first SAE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xfirst_p first SAE VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xiso_n ISO first VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xiso_p ISO first VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xpass_n SAE VDD pass VSS sg13_lv_nmos w=0.3u l=0.13u ; stands for the first inversion of iso
xpass_p SAE VSS pass VDD sg13_lv_pmos w=0.6u l=0.13u
xisob_n ISOB pass VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xisob_p ISOB pass VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xhold_bn ISOB ISO VSS VSS sg13_lv_nmos w=0.15u l=0.13u ; minimum, aligns without stalling the drivers
xhold_bp ISOB ISO VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xhold_n ISO ISOB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xhold_p ISO ISOB VDD VDD sg13_lv_pmos w=0.15u l=0.13u

* latch enable once the switches are off
xenable_n enable_b ISO VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xenable_p enable_b ISO VDD VDD sg13_lv_pmos w=1.2u l=0.13u
xsaed_n SAED enable_b VSS VSS sg13_lv_nmos w=1u l=0.13u ; latch tail and reset gates and 13 fF of line
xsaed_p SAED enable_b VDD VDD sg13_lv_pmos w=2u l=0.13u

* switches
xswitch_p BLP ISO INP VDD sg13_lv_pmos w=0.3u l=0.13u ; about 7 kOhm into the pair's 25 fF, small charge
xswitch_n BLN ISO INN VDD sg13_lv_pmos w=0.3u l=0.13u

* half-size dummies on both sides of each switch
xdummy_bp BLP ISOB BLP VDD sg13_lv_pmos w=0.15u l=0.13u
xdummy_bn BLN ISOB BLN VDD sg13_lv_pmos w=0.15u l=0.13u
xdummy_p INP ISOB INP VDD sg13_lv_pmos w=0.15u l=0.13u
xdummy_n INN ISOB INN VDD sg13_lv_pmos w=0.15u l=0.13u

.ends isolation
