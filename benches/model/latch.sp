model parameters of the sense latch on the extracted core, driven by its own preamplifier
.include cells/sense_core.sp
.include cells/output_latch.sp

* two bitline splits whose preamplified splits bracket that of the 50 mV split
.param split_low=0.025 split_high=0.1

* supplies
vcore vdds 0 {vdd}
vlogic vdl 0 {vdd}
vmirror vdm 0 {vdd}

* bias reference through a pmos mirror
iref mirror 0 10u
xmirror_in mirror mirror vdm vdm sg13_lv_pmos w=2u l=2u
xmirror_out ibias mirror vdds vdds sg13_lv_pmos w=2u l=2u

* bitlines from 1 kOhm sources, one split for each sense enable pulse:
* +low, -low, +high, -high, each set 1.55 ns ahead of sense enable
vbl_source bl_source 0 pwl(0 {vdd} 4.5n {vdd} 4.55n {vdd-split_low} 8.5n {vdd-split_low} 8.55n {vdd}
+ 12.5n {vdd} 12.55n {vdd-split_high})
vblb_source blb_source 0 pwl(0 {vdd-split_low} 4.5n {vdd-split_low} 4.55n {vdd}
+ 8.5n {vdd} 8.55n {vdd-split_high} 12.5n {vdd-split_high} 12.55n {vdd})
rbl bl_source bl 1k
rblb blb_source blb 1k

* sense enable every 4 ns from 2.1 ns, 1.2 ns high
* The latch's reset kicks the preamplifier outputs above the supply, and they
* take about 2 ns to return, so the pulses are 4 ns apart.
vsae sae_in 0 pwl(0 0 2.1n 0 2.15n {vdd} 3.3n {vdd} 3.35n 0 6.1n 0 6.15n {vdd} 7.3n {vdd} 7.35n 0
+ 10.1n 0 10.15n {vdd} 11.3n {vdd} 11.35n 0 14.1n 0 14.15n {vdd} 15.3n {vdd} 15.35n 0)
vrst rst_b_in 0 pwl(0 0 0.3n 0 0.35n {vdd})
xbuf_sae sae sae_in vdl 0 sg13g2_buf_4
xbuf_pae pae vdl vdl 0 sg13g2_buf_4
xbuf_pre pre_b vdl vdl 0 sg13g2_buf_4
xbuf_rst rst_b rst_b_in vdl 0 sg13g2_buf_4

* sense path and its load, as in the column
xcore bl blb ibias pae sae pre_b outp outn vdds 0 sense_core
xout outn outp rst_b dout vdds 0 output_latch
xdout_load q_load qn_load 0 dout vdl vdl 0 sg13g2_dfrbp_1
cdout dout 0 10f

.control
set num_threads=1
save v(vdds) v(sae) v(xcore.prep) v(xcore.pren) v(outp) v(outn) v(dout)
tran 2p 16n
set wr_singlescale
set wr_vecnames
wrdata latch.dat v(vdds) v(sae) v(xcore.prep) v(xcore.pren) v(outp) v(outn) v(dout)
.endc
.end
