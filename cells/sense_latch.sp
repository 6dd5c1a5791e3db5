* strongarm sense latch
.subckt sense_latch INP INN SAE OUTP OUTN VDD VSS

* tail
xtail tail SAE VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2  ; wider slows the reset-to-decide fall less than it adds kickback

* input pair
xinp drainp INP tail VSS sg13_lv_nmos w=4u l=0.15u ng=4  ; 0.6 um2 for offset, high w/l for integration gain
xinn drainn INN tail VSS sg13_lv_nmos w=4u l=0.15u ng=4  ; 0.6 um2 for offset, high w/l for integration gain

* cross-coupled pair
* The cross-coupled devices are large and above minimum length because their
* mismatch reaches the input divided only by the small integration gain.
xnp OUTN OUTP drainp VSS sg13_lv_nmos w=4u l=0.2u ng=4
xnn OUTP OUTN drainn VSS sg13_lv_nmos w=4u l=0.2u ng=4
xpp OUTN OUTP VDD VDD sg13_lv_pmos w=4u l=0.2u ng=4
xpn OUTP OUTN VDD VDD sg13_lv_pmos w=4u l=0.2u ng=4

* reset to vdd
xrop OUTP SAE VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xron OUTN SAE VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrdp drainp SAE VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrdn drainn SAE VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1

.ends sense_latch
