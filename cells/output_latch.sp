* nor set-reset output latch
.subckt output_latch SET_B CLR_B RST_B DOUT VDD VSS

* input inverters
* S and R are low before every decision whatever the stored data, so the load on
* the sense latch outputs does not depend on it and adds no offset hysteresis.
* The weak nmos raises the threshold, so S or R starts to rise soon after the
* sense latch outputs part. Every device is sized for the sense energy, which
* counts this latch, rather than for speed.
xsn S SET_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xsp S SET_B VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
xrn R CLR_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xrp R CLR_B VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1

* qb = nor(s, q), reset foot shared so that RST_B overrides S
xbns QB S foot VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
xbnq QB Q foot VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xbnr foot RST_B VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
xbps bup S VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1
xbpq QB Q bup VDD sg13_lv_pmos w=0.75u l=0.13u ng=1
xbpr QB RST_B VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1

* q = nor(r, qb)
xqnr Q R VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
xqnb Q QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xqpr qup R VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1
xqpb Q QB qup VDD sg13_lv_pmos w=0.75u l=0.13u ng=1

* dout = nor(r, qb), a copy of q that sets in three stages and clears in two
xdnr DOUT R VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xdnb DOUT QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xdpr dup R VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
xdpb DOUT QB dup VDD sg13_lv_pmos w=2u l=0.13u ng=1

* matching load on s
* S and R partly rise together while both sense latch outputs dip, and couple
* back through the input inverters. S gets the same gate load as R has from the
* dout gate, to avoid a systematic offset.
xmn DOUTB S VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmp DOUTB S VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1

.ends output_latch
