column bench: checkerboard written and read under the sequencer
.include cells/column.sp
.include cells/sense_core.sp

* supplies: the sense path has its own source, so its energy is measured alone
vcell vdd 0 {vdd}
vsense vdds 0 {vdd}
vlogic vdl 0 {vdd}
vmirror vdm 0 {vdd}

* clock and reset
vclk clk 0 pulse(0 {vdd} 0.5n 50p 50p 0.45n 1n)
vrst rst_n 0 pwl(0 0 2.2n 0 2.25n {vdd})

* sequencer and pattern in Icarus
aclock [clk rst_n] [dclk drst_n] to_logic
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
asequencer [dclk drst_n] [dpre_b dwe ddin dpae dsae drst_b dwl15 dwl14 dwl13 dwl12 dwl11 dwl10 dwl9 dwl8 dwl7 dwl6 dwl5 dwl4 dwl3 dwl2 dwl1 dwl0] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/column_top.vvp"] delay=10p
acontrol [dpre_b dwe ddin dpae dsae drst_b dwl15 dwl14 dwl13 dwl12 dwl11 dwl10 dwl9 dwl8 dwl7 dwl6 dwl5 dwl4 dwl3 dwl2 dwl1 dwl0] [apre_b awe adin apae asae arst_b awl15 awl14 awl13 awl12 awl11 awl10 awl9 awl8 awl7 awl6 awl5 awl4 awl3 awl2 awl1 awl0] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)

* control buffers
xbuf_pre_b pre_b apre_b vdl 0 sg13g2_buf_4
xbuf_we we awe vdl 0 sg13g2_buf_4
xbuf_din din adin vdl 0 sg13g2_buf_4
xbuf_pae pae_drive apae vdl 0 sg13g2_buf_4
xbuf_sae sae_drive asae vdl 0 sg13g2_buf_4
xbuf_rst_b rst_b_drive arst_b vdl 0 sg13g2_buf_4

* enable pins of the sensing blocks
* The charge each enable draws into the column is counted in the sense energy.
vpae_pin pae_drive pae 0
vsae_pin sae_drive sae 0
vrst_b_pin rst_b_drive rst_b 0

* precharge pin of the sense core, apart from the bitline precharge
vpre_bs_pin pre_b pre_bs 0
xbuf_wl0 wl0 awl0 vdl 0 sg13g2_buf_4
xbuf_wl1 wl1 awl1 vdl 0 sg13g2_buf_4
xbuf_wl2 wl2 awl2 vdl 0 sg13g2_buf_4
xbuf_wl3 wl3 awl3 vdl 0 sg13g2_buf_4
xbuf_wl4 wl4 awl4 vdl 0 sg13g2_buf_4
xbuf_wl5 wl5 awl5 vdl 0 sg13g2_buf_4
xbuf_wl6 wl6 awl6 vdl 0 sg13g2_buf_4
xbuf_wl7 wl7 awl7 vdl 0 sg13g2_buf_4
xbuf_wl8 wl8 awl8 vdl 0 sg13g2_buf_4
xbuf_wl9 wl9 awl9 vdl 0 sg13g2_buf_4
xbuf_wl10 wl10 awl10 vdl 0 sg13g2_buf_4
xbuf_wl11 wl11 awl11 vdl 0 sg13g2_buf_4
xbuf_wl12 wl12 awl12 vdl 0 sg13g2_buf_4
xbuf_wl13 wl13 awl13 vdl 0 sg13g2_buf_4
xbuf_wl14 wl14 awl14 vdl 0 sg13g2_buf_4
xbuf_wl15 wl15 awl15 vdl 0 sg13g2_buf_4

* bias reference through a pmos mirror on the sense supply
iref mirror 0 10u
xmirror_in mirror mirror vdm vdm sg13_lv_pmos w=2u l=2u
xmirror_out ibias mirror vdds vdds sg13_lv_pmos w=2u l=2u

* column
xdut wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_b pre_bs we din pae sae rst_b ibias dout vdd vdds 0 column

* dout load: one flip-flop input and wire
xload q_load qn_load 0 dout vdl vdl 0 sg13g2_dfrbp_1
cload dout 0 10f

* cells start with the inverse of the checkerboard
.ic v(xdut.xcell0.q)=0 v(xdut.xcell0.qb)={vdd}
.ic v(xdut.xcell1.q)={vdd} v(xdut.xcell1.qb)=0
.ic v(xdut.xcell2.q)=0 v(xdut.xcell2.qb)={vdd}
.ic v(xdut.xcell3.q)={vdd} v(xdut.xcell3.qb)=0
.ic v(xdut.xcell4.q)=0 v(xdut.xcell4.qb)={vdd}
.ic v(xdut.xcell5.q)={vdd} v(xdut.xcell5.qb)=0
.ic v(xdut.xcell6.q)=0 v(xdut.xcell6.qb)={vdd}
.ic v(xdut.xcell7.q)={vdd} v(xdut.xcell7.qb)=0
.ic v(xdut.xcell8.q)=0 v(xdut.xcell8.qb)={vdd}
.ic v(xdut.xcell9.q)={vdd} v(xdut.xcell9.qb)=0
.ic v(xdut.xcell10.q)=0 v(xdut.xcell10.qb)={vdd}
.ic v(xdut.xcell11.q)={vdd} v(xdut.xcell11.qb)=0
.ic v(xdut.xcell12.q)=0 v(xdut.xcell12.qb)={vdd}
.ic v(xdut.xcell13.q)={vdd} v(xdut.xcell13.qb)=0
.ic v(xdut.xcell14.q)=0 v(xdut.xcell14.qb)={vdd}
.ic v(xdut.xcell15.q)={vdd} v(xdut.xcell15.qb)=0
.ic v(xdut.bl)={vdd} v(xdut.blb)={vdd}

.control
save v(vdd) v(clk) v(dout) v(xdut.bl) v(xdut.blb) i(vsense) i(vpae_pin) i(vsae_pin) i(vrst_b_pin) i(vpre_bs_pin)
+ v(xdut.xcore.pairp) v(xdut.xcore.pairn)
+ v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7)
+ v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
tran 5p 103n
set wr_singlescale
set wr_vecnames
wrdata column.dat v(vdd) v(clk) v(dout) v(xdut.bl) v(xdut.blb) i(vsense) i(vpae_pin) i(vsae_pin) i(vrst_b_pin) i(vpre_bs_pin)
+ v(xdut.xcore.pairp) v(xdut.xcore.pairn)
+ v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7)
+ v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
.endc
.end
