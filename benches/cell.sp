bitcell, precharge and write driver on one bitline pair
.include cells/bitcell.sp
.include cells/precharge.sp
.include cells/write_driver.sp

.option method=gear reltol=1e-4

vdd vdd 0 {vdd}

* control inputs, 1 ns cycles with 50 ps edges
* read cell 0, read cell 1, write 1 into cell 0, write 0 into cell 1
vpre_in pre_in 0 pwl(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0 4n 0 4.05n {vdd} 6n {vdd} 6.05n 0 7n 0 7.05n {vdd}
+ 8n {vdd} 8.05n 0 10n 0 10.05n {vdd} 11n {vdd} 11.05n 0)
vwl0_in wl0_in 0 pwl(0 0 1n 0 1.05n {vdd} 2n {vdd} 2.05n 0 7n 0 7.05n {vdd} 8n {vdd} 8.05n 0)
vwl1_in wl1_in 0 pwl(0 0 4n 0 4.05n {vdd} 5n {vdd} 5.05n 0 10n 0 10.05n {vdd} 11n {vdd} 11.05n 0)
vwe_in we_in 0 pwl(0 0 7n 0 7.05n {vdd} 8n {vdd} 8.05n 0 10n 0 10.05n {vdd} 11n {vdd} 11.05n 0)
vdin_in din_in 0 pwl(0 0 7n 0 7.05n {vdd} 8n {vdd} 8.05n 0)

xbuf_pre pre_b pre_in vdd 0 sg13g2_buf_4
xbuf_wl0 wl0 wl0_in vdd 0 sg13g2_buf_4
xbuf_wl1 wl1 wl1_in vdd 0 sg13g2_buf_4
xbuf_we we we_in vdd 0 sg13g2_buf_4
xbuf_din din din_in vdd 0 sg13g2_buf_4

* bitline pair
xprecharge bl blb pre_b vdd precharge
xwrite bl blb we din vdd 0 write_driver
xcell0 bl blb wl0 vdd 0 bitcell
xcell1 bl blb wl1 vdd 0 bitcell
xcell2 bl blb 0 vdd 0 bitcell
xcell3 bl blb 0 vdd 0 bitcell
xcell4 bl blb 0 vdd 0 bitcell
xcell5 bl blb 0 vdd 0 bitcell
xcell6 bl blb 0 vdd 0 bitcell
xcell7 bl blb 0 vdd 0 bitcell
xcell8 bl blb 0 vdd 0 bitcell
xcell9 bl blb 0 vdd 0 bitcell
xcell10 bl blb 0 vdd 0 bitcell
xcell11 bl blb 0 vdd 0 bitcell
xcell12 bl blb 0 vdd 0 bitcell
xcell13 bl blb 0 vdd 0 bitcell
xcell14 bl blb 0 vdd 0 bitcell
xcell15 bl blb 0 vdd 0 bitcell

* bench estimate of the wire and the preamplifier input pair, about 30 fF a bitline
* the cells, precharge and write driver add their own junctions
cwire_bl bl 0 30f
cwire_blb blb 0 30f

* read current probe, bitlines held at vdd
vprobe_bl vdd probe_bl 0
vprobe_blb vdd probe_blb 0
xprobe probe_bl probe_blb wl0 vdd 0 bitcell

* cell 0 holds 0 and every other cell holds 1, against the first read
.ic v(bl)={vdd} v(blb)={vdd}
.ic v(xcell0.q)=0 v(xcell0.qb)={vdd} v(xprobe.q)=0 v(xprobe.qb)={vdd}
.ic v(xcell1.q)={vdd} v(xcell1.qb)=0 v(xcell2.q)={vdd} v(xcell2.qb)=0
.ic v(xcell3.q)={vdd} v(xcell3.qb)=0 v(xcell4.q)={vdd} v(xcell4.qb)=0
.ic v(xcell5.q)={vdd} v(xcell5.qb)=0 v(xcell6.q)={vdd} v(xcell6.qb)=0
.ic v(xcell7.q)={vdd} v(xcell7.qb)=0 v(xcell8.q)={vdd} v(xcell8.qb)=0
.ic v(xcell9.q)={vdd} v(xcell9.qb)=0 v(xcell10.q)={vdd} v(xcell10.qb)=0
.ic v(xcell11.q)={vdd} v(xcell11.qb)=0 v(xcell12.q)={vdd} v(xcell12.qb)=0
.ic v(xcell13.q)={vdd} v(xcell13.qb)=0 v(xcell14.q)={vdd} v(xcell14.qb)=0
.ic v(xcell15.q)={vdd} v(xcell15.qb)=0

.control
save v(vdd) v(pre_b) v(wl0) v(wl1) v(we) v(bl) v(blb) i(vprobe_bl)
save v(xcell0.q) v(xcell0.qb) v(xcell1.q) v(xcell1.qb)
save v(xcell2.q) v(xcell3.q) v(xcell4.q) v(xcell5.q) v(xcell6.q) v(xcell7.q) v(xcell8.q)
save v(xcell9.q) v(xcell10.q) v(xcell11.q) v(xcell12.q) v(xcell13.q) v(xcell14.q) v(xcell15.q)
tran 2p 12n

let supply = v(vdd)[0]
let half = supply/2
let missing = 0

* word-line edges at the cells
let t_wl0_read = -1
let t_wl1_read = -1
let t_wl0_write = -1
let t_wl1_write = -1
meas tran t_wl0_read when v(wl0)=half rise=1 > /dev/null
meas tran t_wl1_read when v(wl1)=half rise=1 > /dev/null
meas tran t_wl0_write when v(wl0)=half rise=2 > /dev/null
meas tran t_wl1_write when v(wl1)=half rise=2 > /dev/null
if t_wl0_read < 0 | t_wl1_read < 0 | t_wl0_write < 0 | t_wl1_write < 0
  echo "error: a word-line edge is missing"
  let missing = 1
end

* read current, last 200 ps of the first word-line pulse
let iread = -1
meas tran iread avg i(vprobe_bl) from=1.8n to=2.0n > /dev/null
let iread_ua = iread*1e6
if iread <= 0
  echo "error: no read current"
  let missing = 1
end

* bitline split of the first read, cell 0 holding 0
let split = v(blb) - v(bl)
let split_300 = -999
let split_1000 = -999
let at_300 = t_wl0_read + 300p
let at_1000 = t_wl0_read + 1n
meas tran split_300 find split at=$&at_300 > /dev/null
meas tran split_1000 find split at=$&at_1000 > /dev/null
let split_300ps_mv = split_300*1e3
let split_1ns_mv = split_1000*1e3
if split_300 < -900 | split_1000 < -900
  echo "error: no bitline split"
  let missing = 1
end

* droop of the high bitline from the 15 unselected cells, 0.1 to 0.9 ns after the word line
* rises, clear of the coupling from both word-line edges
let at_100 = t_wl0_read + 0.1n
let at_900 = t_wl0_read + 0.9n
let high_100 = -999
let high_900 = -999
meas tran high_100 find v(blb) at=$&at_100 > /dev/null
meas tran high_900 find v(blb) at=$&at_900 > /dev/null
if high_100 < -900 | high_900 < -900
  echo "error: no high bitline level"
  let missing = 1
end
let leak_droop_mv = 1e3*(high_100 - high_900)

* read disturb, low storage node of the read cell
let low_before0 = -999
let low_peak0 = -999
let low_before1 = -999
let low_peak1 = -999
meas tran low_before0 find v(xcell0.q) at=0.9n > /dev/null
meas tran low_peak0 max v(xcell0.q) from=1n to=2.5n > /dev/null
meas tran low_before1 find v(xcell1.qb) at=3.9n > /dev/null
meas tran low_peak1 max v(xcell1.qb) from=4n to=5.5n > /dev/null
if low_before0 < -900 | low_peak0 < -900 | low_before1 < -900 | low_peak1 < -900
  echo "error: no read disturb figure"
  let missing = 1
end
let bump0 = low_peak0 - low_before0
let bump1 = low_peak1 - low_before1
let read_bump_mv = 1e3*bump0
if bump1 > bump0
  let read_bump_mv = 1e3*bump1
end

* restore 0.8 ns after each precharge edge that follows a full swing
let worst_low = supply
foreach edge 3 6 8 11
  let t_fall = -1
  let t_from = ($edge - 0.5)*1n
  meas tran t_fall when v(pre_b)=half fall=1 from=$&t_from > /dev/null
  if t_fall < 0
    echo "error: precharge edge near $edge ns is missing"
    let missing = 1
  else
    let t_check = t_fall + 0.8n
    let low_bl = -999
    let low_blb = -999
    meas tran low_bl find v(bl) at=$&t_check > /dev/null
    meas tran low_blb find v(blb) at=$&t_check > /dev/null
    if low_bl < -900 | low_blb < -900
      echo "error: no bitline level at the restore check"
      let missing = 1
    end
    if low_bl < worst_low
      let worst_low = low_bl
    end
    if low_blb < worst_low
      let worst_low = low_blb
    end
  end
end
let precharge_mv = 1e3*(supply - worst_low)

* write driver pull, write-enable rise to the low bitline at 100 mV
let t_we0 = -1
let t_we1 = -1
let t_pull0 = -1
let t_pull1 = -1
meas tran t_we0 when v(we)=half rise=1 > /dev/null
meas tran t_we1 when v(we)=half rise=2 > /dev/null
meas tran t_pull0 when v(blb)=0.1 fall=1 from=6.5n > /dev/null
meas tran t_pull1 when v(bl)=0.1 fall=1 from=9.5n > /dev/null
let pull_ps = -1
if t_we0 > 0 & t_we1 > 0 & t_pull0 > 0 & t_pull1 > 0
  let pull0 = t_pull0 - t_we0
  let pull1 = t_pull1 - t_we1
  let pull_ps = 1e12*pull0
  if pull1 > pull0
    let pull_ps = 1e12*pull1
  end
else
  echo "error: the write driver did not pull a bitline to 100 mV"
  let missing = 1
end

* writes, cell 0 from 0 to 1, then cell 1 from 1 to 0
let diff0 = v(xcell0.q) - v(xcell0.qb)
let diff1 = v(xcell1.q) - v(xcell1.qb)
let t_flip0 = -1
let t_flip1 = -1
meas tran t_flip0 when diff0=0 rise=1 from=6.5n > /dev/null
meas tran t_flip1 when diff1=0 fall=1 from=9.5n > /dev/null
let end0 = -999
let end1 = -999
let keep0 = -999
meas tran end0 find diff0 at=8.9n > /dev/null
meas tran end1 find diff1 at=11.9n > /dev/null
meas tran keep0 find diff0 at=11.9n > /dev/null
if end0 < -900 | end1 < -900 | keep0 < -900
  echo "error: no cell level after the writes"
  let missing = 1
end
let write_ok = 0
if end0 > half & end1 < -half & keep0 > half & t_flip0 > 0 & t_flip1 > 0
  let write_ok = 1
end
let write_ps = -1
if t_flip0 > 0 & t_flip1 > 0
  let write0 = t_flip0 - t_wl0_write
  let write1 = t_flip1 - t_wl1_write
  let write_ps = 1e12*write0
  if write1 > write0
    let write_ps = 1e12*write1
  end
else
  echo "error: a written cell did not flip"
  let missing = 1
end

* read cells keep their data through the reads
let hold_ok = 1
let read0 = -999
let read1 = -999
meas tran read0 max diff0 from=0 to=6.5n > /dev/null
meas tran read1 min diff1 from=0 to=6.5n > /dev/null
if read0 < -900 | read1 < -900
  echo "error: no cell level through the reads"
  let missing = 1
end
if read0 > -half | read1 < half
  let hold_ok = 0
end

* unselected cells keep their 1 through every bitline swing
foreach node xcell2.q xcell3.q xcell4.q xcell5.q xcell6.q xcell7.q xcell8.q xcell9.q xcell10.q xcell11.q xcell12.q xcell13.q xcell14.q xcell15.q
  let level = v($node)
  if minimum(level) < half
    let hold_ok = 0
  end
end

echo "iread_ua = $&iread_ua"
echo "split_300ps_mv = $&split_300ps_mv"
echo "split_1ns_mv = $&split_1ns_mv"
echo "leak_droop_mv = $&leak_droop_mv"
echo "read_bump_mv = $&read_bump_mv"
echo "write_ok = $&write_ok"
echo "write_ps = $&write_ps"
echo "write_pull_ps = $&pull_ps"
echo "precharge_mv = $&precharge_mv"
echo "hold_ok = $&hold_ok"

if missing > 0
  echo "error: a measurement did not run"
  quit 1
end
.endc
.end
