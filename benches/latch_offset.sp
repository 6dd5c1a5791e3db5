sense latch offset: the latch alone behind the preamplifier's output resistance
.include cells/sense_latch.sp
.include cells/output_latch.sp

vdd vdd 0 {vdd}
vlogic vdl 0 {vdd}

* inputs at the preamplifier's output common mode, each behind 10 kOhm
* The 5 fF stand for the preamplifier's drains and loads.
vbl_source srcp 0 {vdd-0.13}
vblb_source srcn 0 {vdd-0.13}
rsrcp srcp inp 10k
rsrcn srcn inn 10k
cnodep inp 0 5f
cnoden inn 0 5f

* sense enable and output latch reset, each decision from reset
vsae sae_in 0 pwl(0 0 0.4n 0 0.45n {vdd})
xbuf_sae sae sae_in vdl 0 sg13g2_buf_4
vrst rst_b_in 0 pwl(0 0 0.2n 0 0.25n {vdd})
xbuf_rst rst_b rst_b_in vdl 0 sg13g2_buf_4

xsense inp inn sae outp outn vdd 0 sense_latch
xout outn outp rst_b dout vdd 0 output_latch
xflop q qn 0 dout vdl vdl 0 sg13g2_dfrbp_1
cwire dout 0 10f
bmargin margin 0 v=v(outp)-v(outn)

* same tolerance as the offset bench
.option reltol=1e-5

.control
save v(vdd) v(margin)
op
let supply = v(vdd)
let level = 0.6 * supply
set search_level = $&level
set search_range = 0.08
set search_stop = 2.4n
let common = supply - 0.13
set search_common = $&common
.include benches/offset_search.ctl
let latch_offset_mv = 1000 * ($search_result)
echo "latch_offset_mv = $&latch_offset_mv"
.endc
.end
