sense bench: sense core and output latch on floating bitlines with a 50 mV split
.include cells/sense_core.sp
.include cells/output_latch.sp
.include benches/bitline_load.sp
.include benches/bitline_tg.sp

.param split=0.05

* supplies
vcore vdds 0 {vdd}
vcell vdd 0 {vdd}
vlogic vdl 0 {vdd}
vmirror vdm 0 {vdd}

* bias reference through a pmos mirror
iref mirror 0 10u
xmirror_in mirror mirror vdm vdm sg13_lv_pmos w=2u l=2u
xmirror_out ibias mirror vdds vdds sg13_lv_pmos w=2u l=2u

* split sources: bl high first, then blb high
vbl_source bl_source 0 pwl(0 {vdd} 3.5n {vdd} 3.6n {vdd-split})
vblb_source blb_source 0 pwl(0 {vdd-split} 3.5n {vdd-split} 3.6n {vdd})

* gates open 300 ps before each sae edge, so the bitlines have settled when it rises
* The second decision comes 4 ns after the first one's reset. The preamplifier
* gates, kicked while isolated, return through the isolation switches and the
* bench gates with a time constant near 0.6 ns. In the column precharge holds
* the bitlines while they return.
vgate gate_in 0 pwl(0 {vdd} 1.8n {vdd} 1.85n 0 3.6n 0 3.65n {vdd} 7.3n {vdd} 7.35n 0)
vgate_b gate_b_in 0 pwl(0 0 1.8n 0 1.85n {vdd} 3.6n {vdd} 3.65n 0 7.3n 0 7.35n {vdd})
vsae sae_in 0 pwl(0 0 2.1n 0 2.15n {vdd} 3.5n {vdd} 3.55n 0 7.6n 0 7.65n {vdd} 9.0n {vdd} 9.05n 0)
vrst rst_b_in 0 pwl(0 0 0.3n 0 0.35n {vdd})
xbuf_gate gate gate_in vdl 0 sg13g2_buf_4
xbuf_gate_b gate_b gate_b_in vdl 0 sg13g2_buf_4
xbuf_sae sae sae_in vdl 0 sg13g2_buf_4
xbuf_pae pae vdl vdl 0 sg13g2_buf_4
xbuf_rst rst_b rst_b_in vdl 0 sg13g2_buf_4
xtg_bl bl_source bl gate gate_b vdl 0 bitline_tg
xtg_blb blb_source blb gate gate_b vdl 0 bitline_tg

* precharge after the first decision's reset, as in the column
* The equalizers release 3 ns before the second decision, so the preamplifier
* has settled on its split there as it has on the first one's.
vpre pre_b_in 0 pwl(0 {vdd} 3.6n {vdd} 3.65n 0 4.6n 0 4.65n {vdd})
xbuf_pre pre_b pre_b_in vdl 0 sg13g2_buf_4

* bitlines and the sense path
xload bl blb vdd 0 bitline_load
xcore bl blb ibias pae sae pre_b outp outn vdds 0 sense_core
xout outn outp rst_b dout vdds 0 output_latch
xdout_load q_load qn_load 0 dout vdl vdl 0 sg13g2_dfrbp_1
cdout dout 0 10f

* unselected cells all hold 0 on the bl side, so their leakage works against the first split
.ic v(xload.xcell0.q)=0 v(xload.xcell1.q)=0 v(xload.xcell2.q)=0 v(xload.xcell3.q)=0
.ic v(xload.xcell4.q)=0 v(xload.xcell5.q)=0 v(xload.xcell6.q)=0 v(xload.xcell7.q)=0
.ic v(xload.xcell8.q)=0 v(xload.xcell9.q)=0 v(xload.xcell10.q)=0 v(xload.xcell11.q)=0
.ic v(xload.xcell12.q)=0 v(xload.xcell13.q)=0 v(xload.xcell14.q)=0 v(xload.xcell15.q)=0
.ic v(xload.xcell0.qb)={vdd} v(xload.xcell1.qb)={vdd} v(xload.xcell2.qb)={vdd} v(xload.xcell3.qb)={vdd}
.ic v(xload.xcell4.qb)={vdd} v(xload.xcell5.qb)={vdd} v(xload.xcell6.qb)={vdd} v(xload.xcell7.qb)={vdd}
.ic v(xload.xcell8.qb)={vdd} v(xload.xcell9.qb)={vdd} v(xload.xcell10.qb)={vdd} v(xload.xcell11.qb)={vdd}
.ic v(xload.xcell12.qb)={vdd} v(xload.xcell13.qb)={vdd} v(xload.xcell14.qb)={vdd} v(xload.xcell15.qb)={vdd}

.control
save v(vdd) v(sae) v(outp) v(outn) v(bl) v(blb) v(bl_source) v(blb_source) v(dout) v(xcore.iso) v(xcore.saed)
tran 2p 10.2n
set wr_singlescale
set wr_vecnames
wrdata sense.dat v(vdd) v(sae) v(outp) v(outn) v(bl) v(blb) v(bl_source) v(blb_source) v(dout) v(xcore.iso) v(xcore.saed)
.endc
.end
