offset bench: input-referred offset of the sense core at two bitline common modes
.include cells/sense_core.sp
.include cells/output_latch.sp
.include benches/bitline_load.sp
.include benches/bitline_tg.sp

* supplies
vcore vdds 0 {vdd}
vcell vdd 0 {vdd}
vlogic vdl 0 {vdd}
vmirror vdm 0 {vdd}

* bias reference through a pmos mirror
iref mirror 0 10u
xmirror_in mirror mirror vdm vdm sg13_lv_pmos w=2u l=2u
xmirror_out ibias mirror vdds vdds sg13_lv_pmos w=2u l=2u

* split about the common mode, gates open 300 ps before sae
vbl_source bl_source 0 {vdd}
vblb_source blb_source 0 {vdd}
vgate gate_in 0 pwl(0 {vdd} 0.1n {vdd} 0.15n 0)
vgate_b gate_b_in 0 pwl(0 0 0.1n 0 0.15n {vdd})
vsae sae_in 0 pwl(0 0 0.4n 0 0.45n {vdd})
xbuf_gate gate gate_in vdl 0 sg13g2_buf_4
xbuf_gate_b gate_b gate_b_in vdl 0 sg13g2_buf_4
xbuf_sae sae sae_in vdl 0 sg13g2_buf_4
xbuf_pae pae vdl vdl 0 sg13g2_buf_4
xtg_bl bl_source bl gate gate_b vdl 0 bitline_tg
xtg_blb blb_source blb gate gate_b vdl 0 bitline_tg

* equalizers released long before, as in a read
xbuf_pre pre_b vdl vdl 0 sg13g2_buf_4

* output latch reset before every decision
* The latch's stored value loads the two sense latch outputs unequally, so an
* operating point that picks it freely moves the threshold from step to step.
vrst rst_b_in 0 pwl(0 0 0.2n 0 0.25n {vdd})
xbuf_rst rst_b rst_b_in vdl 0 sg13g2_buf_4

* bitlines and the sense path, each decision from reset
xload bl blb vdd 0 bitline_load
xcore bl blb ibias pae sae pre_b outp outn vdds 0 sense_core
xout outn outp rst_b dout vdds 0 output_latch
bmargin margin 0 v=v(outp)-v(outn)

* unselected cells hold a checkerboard, so their leakage is balanced
.ic v(xload.xcell0.q)=0 v(xload.xcell1.q)={vdd} v(xload.xcell2.q)=0 v(xload.xcell3.q)={vdd}
.ic v(xload.xcell4.q)=0 v(xload.xcell5.q)={vdd} v(xload.xcell6.q)=0 v(xload.xcell7.q)={vdd}
.ic v(xload.xcell8.q)=0 v(xload.xcell9.q)={vdd} v(xload.xcell10.q)=0 v(xload.xcell11.q)={vdd}
.ic v(xload.xcell12.q)=0 v(xload.xcell13.q)={vdd} v(xload.xcell14.q)=0 v(xload.xcell15.q)={vdd}
.ic v(xload.xcell0.qb)={vdd} v(xload.xcell1.qb)=0 v(xload.xcell2.qb)={vdd} v(xload.xcell3.qb)=0
.ic v(xload.xcell4.qb)={vdd} v(xload.xcell5.qb)=0 v(xload.xcell6.qb)={vdd} v(xload.xcell7.qb)=0
.ic v(xload.xcell8.qb)={vdd} v(xload.xcell9.qb)=0 v(xload.xcell10.qb)={vdd} v(xload.xcell11.qb)=0
.ic v(xload.xcell12.qb)={vdd} v(xload.xcell13.qb)=0 v(xload.xcell14.qb)={vdd} v(xload.xcell15.qb)=0

* At the default reltol of 1e-3 the threshold of a sample moved by about 1 mV
* rms with the tolerance. At 1e-5, none of 30 samples at ff_hot moved by more
* than one search step against 1e-6 (0.06 mV, with the +-60 mV bracket then in
* use).
.option reltol=1e-5

.control
save v(vdd) v(margin) v(sae) v(bl) v(blb)
op
let supply = v(vdd)
set supply_value = $&supply
let half = supply / 2
set sae_half = $&half
let level = 0.6 * supply
set search_level = $&level
set search_range = 0.04
* A start of 0 and a 10 ps bound on the internal step follow the stop time on
* the search's tran line, because its 2 ps output step would otherwise bound
* every internal step. Eight samples at tt and ff_hot gave the same offsets
* and shifts under the 2 ps bound, or differed by one search step.
set search_stop = "3.4n 0 10p"

* bitlines at vdd
set search_common = $supply_value
.include benches/offset_search.ctl
set offset_vdd = $search_result
.include benches/offset_common_mode.ctl
set cm_error_vdd = $common_mode_error

* bitlines 200 mV down
let droop = $supply_value - 0.2
set search_common = $&droop
.include benches/offset_search.ctl
set offset_droop = $search_result
.include benches/offset_common_mode.ctl
set cm_error_droop = $common_mode_error

let offset_mv = 1000 * ($offset_vdd)
let shift_mv = 1000 * abs(($offset_droop) - ($offset_vdd))
let cm_error_mv = max(abs($cm_error_vdd), abs($cm_error_droop))
echo "offset_mv = $&offset_mv"
echo "shift_mv = $&shift_mv"
echo "cm_error_mv = $&cm_error_mv"
.endc
.end
