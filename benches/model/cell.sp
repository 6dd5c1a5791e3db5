model parameters of the bitline: read current, bitline capacitance and write time
.include cells/column.sp

.option method=gear reltol=1e-4

* supplies
vcell vdd 0 {vdd}
vsense vdds 0 {vdd}
vlogic vdl 0 {vdd}
vmirror vdm 0 {vdd}

* bias reference through a pmos mirror
iref mirror 0 10u
xmirror_in mirror mirror vdm vdm sg13_lv_pmos w=2u l=2u
xmirror_out ibias mirror vdds vdds sg13_lv_pmos w=2u l=2u

* controls, 50 ps edges through buffers
* read cell 0 holding 0, precharge, then write 1 into it
vpre_in pre_in 0 pwl(0 0 1n 0 1.05n {vdd} 2.5n {vdd} 2.55n 0 3.5n 0 3.55n {vdd})
vwl_in wl_in 0 pwl(0 0 1n 0 1.05n {vdd} 2.5n {vdd} 2.55n 0 3.5n 0 3.55n {vdd} 4.5n {vdd} 4.55n 0)
vwe_in we_in 0 pwl(0 0 3.5n 0 3.55n {vdd} 4.5n {vdd} 4.55n 0)
vrst_in rst_in 0 pwl(0 0 0.3n 0 0.35n {vdd})
xbuf_pre pre_b pre_in vdl 0 sg13g2_buf_4
xbuf_wl wl0 wl_in vdl 0 sg13g2_buf_4
xbuf_we we we_in vdl 0 sg13g2_buf_4
xbuf_din din vdl vdl 0 sg13g2_buf_4
xbuf_pae pae vdl vdl 0 sg13g2_buf_4
xbuf_sae sae 0 vdl 0 sg13g2_buf_4
xbuf_rst rst_b rst_in vdl 0 sg13g2_buf_4

* column, sense core on the bitlines with its tail on
xdut wl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ pre_b pre_b we din pae sae rst_b ibias dout vdd vdds 0 column
cload dout 0 10f

* read current probe: a cell on the same word line with its bitlines held at vdd
vprobe_bl vdd probe_bl 0
vprobe_blb vdd probe_blb 0
xprobe probe_bl probe_blb wl0 vdd 0 bitcell

* cell 0 holds 0, the unselected cells hold 1 against the read
.ic v(xdut.xcell0.q)=0 v(xdut.xcell0.qb)={vdd} v(xprobe.q)=0 v(xprobe.qb)={vdd}
.ic v(xdut.xcell1.q)={vdd} v(xdut.xcell1.qb)=0 v(xdut.xcell2.q)={vdd} v(xdut.xcell2.qb)=0
.ic v(xdut.xcell3.q)={vdd} v(xdut.xcell3.qb)=0 v(xdut.xcell4.q)={vdd} v(xdut.xcell4.qb)=0
.ic v(xdut.xcell5.q)={vdd} v(xdut.xcell5.qb)=0 v(xdut.xcell6.q)={vdd} v(xdut.xcell6.qb)=0
.ic v(xdut.xcell7.q)={vdd} v(xdut.xcell7.qb)=0 v(xdut.xcell8.q)={vdd} v(xdut.xcell8.qb)=0
.ic v(xdut.xcell9.q)={vdd} v(xdut.xcell9.qb)=0 v(xdut.xcell10.q)={vdd} v(xdut.xcell10.qb)=0
.ic v(xdut.xcell11.q)={vdd} v(xdut.xcell11.qb)=0 v(xdut.xcell12.q)={vdd} v(xdut.xcell12.qb)=0
.ic v(xdut.xcell13.q)={vdd} v(xdut.xcell13.qb)=0 v(xdut.xcell14.q)={vdd} v(xdut.xcell14.qb)=0
.ic v(xdut.xcell15.q)={vdd} v(xdut.xcell15.qb)=0
.ic v(xdut.bl)={vdd} v(xdut.blb)={vdd}

.control
set num_threads=1
save v(vdd) v(wl0) v(xdut.bl) v(xdut.blb) v(xdut.xcell0.q) i(vprobe_bl)
tran 2p 5n
set wr_singlescale
set wr_vecnames
wrdata cell.dat v(vdd) v(wl0) v(xdut.bl) v(xdut.blb) v(xdut.xcell0.q) i(vprobe_bl)
.endc
.end
