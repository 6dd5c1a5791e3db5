history bench: threshold of the sense core one clock after full-swing reads of either data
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

* bitline drive: full-swing read, precharge, then the split of the search
* Each step starts with the read's bitlines already at VDD and VSS. The search
* alters vbl_source and vblb_source, whose levels reach the bench gates only
* from the end of precharge, so the bitlines stand at VDD while PRE_B is low
* whatever split the step tries. vlow_bl and vlow_blb pick the bitline that the
* read pulls to VSS.
vbl_source bl_level 0 {vdd}
vblb_source blb_level 0 {vdd}
vlow_bl low_bl 0 0
vlow_blb low_blb 0 1
vread read 0 pwl(0 1 1n 1 1.05n 0)
vapply apply 0 pwl(0 0 2n 0 2.05n 1)
bbl_drive bl_source 0 v = v(vdd) * (1 - v(read) * v(low_bl)) + (v(bl_level) - v(vdd)) * v(apply)
bblb_drive blb_source 0 v = v(vdd) * (1 - v(read) * v(low_blb)) + (v(blb_level) - v(vdd)) * v(apply)

* bench gates closed throughout
* The bitlines hold exactly the split of the step when SAE rises, so the
* threshold is a bitline split. The isolation switches open before the latch
* fires, so driving the bitlines through the decision does not damp its kick.
xtg_bl bl_source bl vdl 0 vdl 0 bitline_tg
xtg_blb blb_source blb vdl 0 vdl 0 bitline_tg

* controls: read sae at 0.2 ns, precharge from 1 ns to 2 ns, decision sae at 2.3 ns
vrst rst_b_in 0 pwl(0 0 0.05n 0 0.1n {vdd})
vsae sae_in 0 pwl(0 0 0.2n 0 0.25n {vdd} 1n {vdd} 1.05n 0 2.3n 0 2.35n {vdd})
vpre pre_b_in 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 2n 0 2.05n {vdd})
xbuf_rst rst_b rst_b_in vdl 0 sg13g2_buf_4
xbuf_sae sae sae_in vdl 0 sg13g2_buf_4
xbuf_pre pre_b pre_b_in vdl 0 sg13g2_buf_4
xbuf_pae pae vdl vdl 0 sg13g2_buf_4

* bitlines and the sense path
* The output latch is reset once, before the read, and then keeps the read's
* data into the decision, as DOUT does in the column.
xload bl blb vdd 0 bitline_load
xcore bl blb ibias pae sae pre_b outp outn vdds 0 sense_core
xout outn outp rst_b dout vdds 0 output_latch

* latch difference of the decision alone
* The read's own decision is masked, so the search stops only on the second one.
vdecision decision 0 pwl(0 0 1.8n 0 1.85n 1)
bmargin margin 0 v = (v(outp) - v(outn)) * v(decision)

* unselected cells hold a checkerboard, so their leakage is balanced
.ic v(xload.xcell0.q)=0 v(xload.xcell1.q)={vdd} v(xload.xcell2.q)=0 v(xload.xcell3.q)={vdd}
.ic v(xload.xcell4.q)=0 v(xload.xcell5.q)={vdd} v(xload.xcell6.q)=0 v(xload.xcell7.q)={vdd}
.ic v(xload.xcell8.q)=0 v(xload.xcell9.q)={vdd} v(xload.xcell10.q)=0 v(xload.xcell11.q)={vdd}
.ic v(xload.xcell12.q)=0 v(xload.xcell13.q)={vdd} v(xload.xcell14.q)=0 v(xload.xcell15.q)={vdd}
.ic v(xload.xcell0.qb)={vdd} v(xload.xcell1.qb)=0 v(xload.xcell2.qb)={vdd} v(xload.xcell3.qb)=0
.ic v(xload.xcell4.qb)={vdd} v(xload.xcell5.qb)=0 v(xload.xcell6.qb)={vdd} v(xload.xcell7.qb)=0
.ic v(xload.xcell8.qb)={vdd} v(xload.xcell9.qb)=0 v(xload.xcell10.qb)={vdd} v(xload.xcell11.qb)=0
.ic v(xload.xcell12.qb)={vdd} v(xload.xcell13.qb)=0 v(xload.xcell14.qb)={vdd} v(xload.xcell15.qb)=0

* the offset bench's tolerance, for the reasons given there
.option reltol=1e-5

.control
save v(vdd) v(margin)
op
let supply = v(vdd)
set supply_value = $&supply
let level = 0.6 * supply
set search_level = $&level
set search_common = $supply_value
set search_range = 0.02

* steps end 3 ns after sae at the latest
* A start time of 0 and a 10 ps bound on the internal step follow the stop time
* on the search's tran line, because its 2 ps output step would otherwise bound
* every step through the read and precharge and double the run time. The
* thresholds at fs_hot came out the same under the 2 ps bound.
set search_stop = "5.3n 0 10p"

* a threshold outside the range comes back as the range's edge with search_outside set
set search_clip

* after reads of 1
alter vlow_bl dc = 0
alter vlow_blb dc = 1
.include benches/offset_search.ctl
set threshold_one = $search_result
set outside_one = $search_outside

* after reads of 0
alter vlow_bl dc = 1
alter vlow_blb dc = 0
.include benches/offset_search.ctl
set threshold_zero = $search_result
set outside_zero = $search_outside

let threshold_one_mv = 1000 * ($threshold_one)
let threshold_zero_mv = 1000 * ($threshold_zero)
echo "history: threshold $&threshold_one_mv mV after reads of 1, $&threshold_zero_mv mV after reads of 0"
let outside = $outside_one + $outside_zero
if outside > 0
  let read_history_mv = 2000 * $search_range
  echo "history: a threshold lies outside the search range of +-$search_range V, so read_history_mv is the range's full width"
  echo "read_history_mv = $&read_history_mv"
else
  let read_history_mv = 500 * (($threshold_zero) - ($threshold_one))
  let history_offset_mv = 500 * (($threshold_zero) + ($threshold_one))
  echo "read_history_mv = $&read_history_mv"
  echo "history_offset_mv = $&history_offset_mv"
end
.endc
.end
