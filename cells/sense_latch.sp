* strongarm sense latch
* Each drawn finger is its own instance, as the drawn core has it: the kit draws
* one length and width deviation for each instance whatever its finger count,
* so one instance of four fingers would move all four gates together.
.subckt sense_latch INP INN SAE OUTP OUTN VDD VSS

* tail, 2u in two fingers
* Wider slows the reset-to-decide fall less than it adds kickback.
xtail1 tail SAE VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xtail2 tail SAE VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* input pair, 6u/0.15u a side in six fingers
* Six fingers average the kit's mismatch of each finger, for offset. The
* bitlines are cut off before the latch fires, so its larger kick no longer
* reaches them. Wider fingers lower the offset further but cost sense energy.
xinp1 drainp INP tail VSS sg13_lv_nmos w=1u l=0.15u ng=1
xinp2 drainp INP tail VSS sg13_lv_nmos w=1u l=0.15u ng=1
xinp3 drainp INP tail VSS sg13_lv_nmos w=1u l=0.15u ng=1
xinp4 drainp INP tail VSS sg13_lv_nmos w=1u l=0.15u ng=1
xinp5 drainp INP tail VSS sg13_lv_nmos w=1u l=0.15u ng=1
xinp6 drainp INP tail VSS sg13_lv_nmos w=1u l=0.15u ng=1
xinn1 drainn INN tail VSS sg13_lv_nmos w=1u l=0.15u ng=1
xinn2 drainn INN tail VSS sg13_lv_nmos w=1u l=0.15u ng=1
xinn3 drainn INN tail VSS sg13_lv_nmos w=1u l=0.15u ng=1
xinn4 drainn INN tail VSS sg13_lv_nmos w=1u l=0.15u ng=1
xinn5 drainn INN tail VSS sg13_lv_nmos w=1u l=0.15u ng=1
xinn6 drainn INN tail VSS sg13_lv_nmos w=1u l=0.15u ng=1

* cross-coupled pair, 4u/0.2u a device in four fingers
* The cross-coupled devices are large and above minimum length because their
* mismatch reaches the input divided only by the small integration gain.
xnp1 OUTN OUTP drainp VSS sg13_lv_nmos w=1u l=0.2u ng=1
xnp2 OUTN OUTP drainp VSS sg13_lv_nmos w=1u l=0.2u ng=1
xnp3 OUTN OUTP drainp VSS sg13_lv_nmos w=1u l=0.2u ng=1
xnp4 OUTN OUTP drainp VSS sg13_lv_nmos w=1u l=0.2u ng=1
xnn1 OUTP OUTN drainn VSS sg13_lv_nmos w=1u l=0.2u ng=1
xnn2 OUTP OUTN drainn VSS sg13_lv_nmos w=1u l=0.2u ng=1
xnn3 OUTP OUTN drainn VSS sg13_lv_nmos w=1u l=0.2u ng=1
xnn4 OUTP OUTN drainn VSS sg13_lv_nmos w=1u l=0.2u ng=1
xpp1 OUTN OUTP VDD VDD sg13_lv_pmos w=1u l=0.2u ng=1
xpp2 OUTN OUTP VDD VDD sg13_lv_pmos w=1u l=0.2u ng=1
xpp3 OUTN OUTP VDD VDD sg13_lv_pmos w=1u l=0.2u ng=1
xpp4 OUTN OUTP VDD VDD sg13_lv_pmos w=1u l=0.2u ng=1
xpn1 OUTP OUTN VDD VDD sg13_lv_pmos w=1u l=0.2u ng=1
xpn2 OUTP OUTN VDD VDD sg13_lv_pmos w=1u l=0.2u ng=1
xpn3 OUTP OUTN VDD VDD sg13_lv_pmos w=1u l=0.2u ng=1
xpn4 OUTP OUTN VDD VDD sg13_lv_pmos w=1u l=0.2u ng=1

* reset to vdd
xrop OUTP SAE VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xron OUTN SAE VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrdp drainp SAE VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrdn drainn SAE VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1

* antenna diodes on the input and cross-coupled gates, kit minimum
* The inputs reach the preamplifier's drains and the cross-coupled gates the
* other half's drains only through metal2 and above. The outputs fall to VSS,
* where the kit's dantenna model stops a transient, so theirs are P+ in the
* reset row's well.
xdinp VSS INP dantenna w=0.48u l=0.48u
xdinn VSS INN dantenna w=0.48u l=0.48u
xdoutp OUTP VDD dpantenna w=0.48u l=0.48u
xdoutn OUTN VDD dpantenna w=0.48u l=0.48u

.ends sense_latch
