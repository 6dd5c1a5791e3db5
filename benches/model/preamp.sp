model parameters of the preamplifier on the extracted core: tail current, gain, output resistance and time constant
.include cells/sense_core.sp

* supplies: the core alone on vdds, so its current is the tail current
vsense vdds 0 {vdd}
vlogic vdl 0 {vdd}
vmirror vdm 0 {vdd}

* bias reference through a pmos mirror from its own supply
iref mirror 0 10u
xmirror_in mirror mirror vdm vdm sg13_lv_pmos w=2u l=2u
xmirror_out ibias mirror vdm vdm sg13_lv_pmos w=2u l=2u

* bitlines from 1 kOhm sources, bl held at vdd, blb stepped down by the split
.param split=0
vbl_source bl_source 0 dc {vdd} ac 0.5
vblb_source blb_source 0 dc {vdd-split} ac 0.5 180
rbl bl_source bl 1k
rblb blb_source blb 1k

* tail on, equalizers off, latch in reset
xbuf_pae pae vdl vdl 0 sg13g2_buf_4
xbuf_pre pre_b vdl vdl 0 sg13g2_buf_4
xbuf_sae sae 0 vdl 0 sg13g2_buf_4
xcore bl blb ibias pae sae pre_b outp outn vdds 0 sense_core

* output latch load, held in reset
xout outn outp 0 dout vdl 0 output_latch

.control
set num_threads=1
save v(vdds) v(xcore.prep) v(xcore.pren) vsense#branch

* tail current and gain with both bitlines at vdd
op
let itail_a = -vsense#branch
echo "itail_a = $&itail_a"
let blb_low = v(vdds) - 0.4
set blb_low = "$&blb_low"
ac dec 40 1e6 1e12
let gain = mag(v(xcore.prep) - v(xcore.pren))
let gain_dc = gain[0]
echo "gain = $&gain_dc"
let corner_gain = gain_dc/sqrt(2)
meas ac bandwidth when gain=corner_gain fall=1
echo "bandwidth_hz = $&bandwidth"

* full steering: blb 400 mV down
alter vblb_source dc = $blb_low
op
let steered = v(xcore.prep) - v(xcore.pren)
echo "steered_v = $&steered"
.endc
.end
