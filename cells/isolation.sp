* bitline isolation and sense enable timing
* The switches connect the bitlines to the preamplifier gates while ISO is low.
* ISO is SAE or SAED and SAED is SAE and ISO, so on SAE's rise the switches
* open before the latch fires, and on its fall the latch resets before they
* reconnect, whatever the skew of the stages. The falling path is sized so that
* the switches reconnect early in precharge: the pair gates come back from a
* full-swing read through them, and a late return leaves the next small read
* depending on the last one.
.subckt isolation BLP BLN INP INN SAE ISO SAED VDD VSS

* first = nor(sae, saed)
xfirst_ns first SAE VSS VSS sg13_lv_nmos w=0.8u l=0.13u ; the fast edge, sae rising
xfirst_nd first SAED VSS VSS sg13_lv_nmos w=0.15u l=0.13u ; saed only ever falls while sae holds first low
xfirst_ps first_mid SAE VDD VDD sg13_lv_pmos w=2u l=0.13u ; reconnects the switches soon after the reset
xfirst_pd first SAED first_mid VDD sg13_lv_pmos w=2u l=0.13u ; saed arrives last, next to the output

* switch gate
xiso_n ISO first VSS VSS sg13_lv_nmos w=1.2u l=0.13u
xiso_p ISO first VDD VDD sg13_lv_pmos w=2.4u l=0.13u ; two switches, the nand and 4 fF of line

* dummy gate
* ISOB is first through an always-on pass gate, which stands for the ISO
* inverter's delay, so the dummies take back the switches' charge as the
* switches release it.
xpass_n first VDD ISOB VSS sg13_lv_nmos w=0.6u l=0.13u
xpass_p first VSS ISOB VDD sg13_lv_pmos w=1.2u l=0.13u

* enable_b = nand(sae, iso)
xenable_ns enable_mid SAE VSS VSS sg13_lv_nmos w=1.6u l=0.13u
xenable_ni enable_b ISO enable_mid VSS sg13_lv_nmos w=1.6u l=0.13u ; iso arrives last, next to the output
xenable_ps enable_b SAE VDD VDD sg13_lv_pmos w=1.6u l=0.13u ; starts the reset as sae falls
xenable_pi enable_b ISO VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; only holds, sae's device is already on

* latch enable
xsaed_n SAED enable_b VSS VSS sg13_lv_nmos w=1.5u l=0.13u
xsaed_p SAED enable_b VDD VDD sg13_lv_pmos w=4u l=0.13u ; latch tail and reset gates and two lines down the core

* switches
xswitch_p BLP ISO INP VDD sg13_lv_pmos w=0.3u l=0.13u ; about 7 kOhm into the pair's 25 fF, small charge
xswitch_n BLN ISO INN VDD sg13_lv_pmos w=0.3u l=0.13u

* half-size dummies on both sides of each switch
xdummy_bp BLP ISOB BLP VDD sg13_lv_pmos w=0.15u l=0.13u
xdummy_bn BLN ISOB BLN VDD sg13_lv_pmos w=0.15u l=0.13u
xdummy_p INP ISOB INP VDD sg13_lv_pmos w=0.15u l=0.13u
xdummy_n INN ISOB INN VDD sg13_lv_pmos w=0.15u l=0.13u

.ends isolation
