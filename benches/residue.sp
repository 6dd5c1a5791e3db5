residue bench: preamplifier and pair gate split left by a full-swing read, one clock later
.include cells/column.sp
.include cells/sense_core.sp

* supplies
vcell vdd 0 {vdd}
vsense vdds 0 {vdd}
vlogic vdl 0 {vdd}
vmirror vdm 0 {vdd}

* controls at 1 GHz, three reads: word 0 (1), word 1 (0), word 2 (1)
* Each read is precharge, word line, sense enable, one clock each, with the
* next read's precharge in the clock after sense enable.
vpre pre_b_in 0 pwl(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0 4n 0 4.05n {vdd} 6n {vdd} 6.05n 0 7n 0 7.05n {vdd})
vwl0 wl0_in 0 pwl(0 0 1n 0 1.05n {vdd} 2n {vdd} 2.05n 0)
vwl1 wl1_in 0 pwl(0 0 4n 0 4.05n {vdd} 5n {vdd} 5.05n 0)
vwl2 wl2_in 0 pwl(0 0 7n 0 7.05n {vdd})
vsae sae_in 0 pwl(0 0 2n 0 2.05n {vdd} 3n {vdd} 3.05n 0 5n 0 5.05n {vdd} 6n {vdd} 6.05n 0)
vrst rst_b_in 0 pwl(0 0 0.3n 0 0.35n {vdd})

* control buffers
xbuf_pre_b pre_b pre_b_in vdl 0 sg13g2_buf_4
xbuf_pae pae vdl vdl 0 sg13g2_buf_4
xbuf_sae sae sae_in vdl 0 sg13g2_buf_4
xbuf_rst_b rst_b rst_b_in vdl 0 sg13g2_buf_4
xbuf_we we 0 vdl 0 sg13g2_buf_4
xbuf_din din 0 vdl 0 sg13g2_buf_4
xbuf_wl0 wl0 wl0_in vdl 0 sg13g2_buf_4
xbuf_wl1 wl1 wl1_in vdl 0 sg13g2_buf_4
xbuf_wl2 wl2 wl2_in vdl 0 sg13g2_buf_4
xbuf_wl3 wl3 0 vdl 0 sg13g2_buf_4
xbuf_wl4 wl4 0 vdl 0 sg13g2_buf_4
xbuf_wl5 wl5 0 vdl 0 sg13g2_buf_4
xbuf_wl6 wl6 0 vdl 0 sg13g2_buf_4
xbuf_wl7 wl7 0 vdl 0 sg13g2_buf_4
xbuf_wl8 wl8 0 vdl 0 sg13g2_buf_4
xbuf_wl9 wl9 0 vdl 0 sg13g2_buf_4
xbuf_wl10 wl10 0 vdl 0 sg13g2_buf_4
xbuf_wl11 wl11 0 vdl 0 sg13g2_buf_4
xbuf_wl12 wl12 0 vdl 0 sg13g2_buf_4
xbuf_wl13 wl13 0 vdl 0 sg13g2_buf_4
xbuf_wl14 wl14 0 vdl 0 sg13g2_buf_4
xbuf_wl15 wl15 0 vdl 0 sg13g2_buf_4

* bias reference through a pmos mirror on the sense supply
iref mirror 0 10u
xmirror_in mirror mirror vdm vdm sg13_lv_pmos w=2u l=2u
xmirror_out ibias mirror vdds vdds sg13_lv_pmos w=2u l=2u

* column, with the sense core's precharge pin on the same line
xdut wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_b pre_b we din pae sae rst_b ibias dout vdd vdds 0 column

* dout load: one flip-flop input and wire
xload q_load qn_load 0 dout vdl vdl 0 sg13g2_dfrbp_1
cload dout 0 10f

* words 0 to 2 hold 1, 0, 1; the rest a checkerboard
.ic v(xdut.xcell0.q)={vdd} v(xdut.xcell0.qb)=0
.ic v(xdut.xcell1.q)=0 v(xdut.xcell1.qb)={vdd}
.ic v(xdut.xcell2.q)={vdd} v(xdut.xcell2.qb)=0
.ic v(xdut.xcell3.q)=0 v(xdut.xcell3.qb)={vdd}
.ic v(xdut.xcell4.q)={vdd} v(xdut.xcell4.qb)=0
.ic v(xdut.xcell5.q)=0 v(xdut.xcell5.qb)={vdd}
.ic v(xdut.xcell6.q)={vdd} v(xdut.xcell6.qb)=0
.ic v(xdut.xcell7.q)=0 v(xdut.xcell7.qb)={vdd}
.ic v(xdut.xcell8.q)={vdd} v(xdut.xcell8.qb)=0
.ic v(xdut.xcell9.q)=0 v(xdut.xcell9.qb)={vdd}
.ic v(xdut.xcell10.q)={vdd} v(xdut.xcell10.qb)=0
.ic v(xdut.xcell11.q)=0 v(xdut.xcell11.qb)={vdd}
.ic v(xdut.xcell12.q)={vdd} v(xdut.xcell12.qb)=0
.ic v(xdut.xcell13.q)=0 v(xdut.xcell13.qb)={vdd}
.ic v(xdut.xcell14.q)={vdd} v(xdut.xcell14.qb)=0
.ic v(xdut.xcell15.q)=0 v(xdut.xcell15.qb)={vdd}
.ic v(xdut.bl)={vdd} v(xdut.blb)={vdd}

.control
save v(vdd) v(dout) v(wl0) v(wl1) v(wl2) v(xdut.bl) v(xdut.blb)
+ v(xdut.xcore.prep) v(xdut.xcore.pren) v(xdut.xcore.pairp) v(xdut.xcore.pairn)
tran 2p 7.3n
set wr_singlescale
set wr_vecnames
wrdata residue.dat v(vdd) v(dout) v(wl0) v(wl1) v(wl2) v(xdut.bl) v(xdut.blb)
+ v(xdut.xcore.prep) v(xdut.xcore.pren) v(xdut.xcore.pairp) v(xdut.xcore.pairn)
.endc
.end
