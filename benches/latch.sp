sense latch and output latch
.include cells/sense_latch.sp
.include cells/output_latch.sp

vdd vdd 0 {vdd}

* latch inputs
* Each input is an ideal source behind 10 kOhm, the preamplifier's output
* resistance, so the split at the latch is exact at every corner. The 5 fF
* stand for the drains of the preamplifier pair and loads.
vcm cm 0 {vdd-0.1}
vsplit split 0 pwl(0 0
+ 1.45n 0     1.5n 0.1
+ 3.45n 0.1   3.5n -0.1
+ 5.45n -0.1  5.5n 0.05
+ 7.45n 0.05  7.5n -0.05
+ 9.45n -0.05 9.5n 0.2
+ 11.45n 0.2  11.5n -0.2
+ 13.45n -0.2 13.5n -0.1
+ 15.45n -0.1  15.5n 0.1
+ 17.45n 0.1   17.5n 0.05)
esrcp srcp cm split 0 0.5
esrcn srcn cm split 0 -0.5
rsrcp srcp inp 10k
rsrcn srcn inn 10k
cnodep inp 0 5f
cnoden inn 0 5f

* sense enable
vsaein saein 0 pwl(0 0
+ 2n 0  2.05n {vdd}  3n {vdd}  3.05n 0
+ 4n 0  4.05n {vdd}  5n {vdd}  5.05n 0
+ 6n 0  6.05n {vdd}  7n {vdd}  7.05n 0
+ 8n 0  8.05n {vdd}  9n {vdd}  9.05n 0
+ 10n 0 10.05n {vdd} 11n {vdd} 11.05n 0
+ 12n 0 12.05n {vdd} 13n {vdd} 13.05n 0
+ 14n 0 14.05n {vdd} 15n {vdd} 15.05n 0
+ 16n 0 16.05n {vdd} 17n {vdd} 17.05n 0
+ 18n 0 18.05n {vdd} 19n {vdd} 19.05n 0)
xsaebuf sae saein vdd 0 sg13g2_buf_4

* output latch reset
vrstin rstin 0 pwl(0 0 1n 0 1.05n {vdd})
xrstbuf rst_b rstin vdd 0 sg13g2_buf_1

* blocks
xsense inp inn sae outp outn vdd 0 sense_latch
xout outn outp rst_b dout vdd 0 output_latch

* next stage
xflop q qn 0 dout vdd vdd 0 sg13g2_dfrbp_1
cwire dout 0 10f

.option method=gear reltol=1e-4
.control
save v(vdd) v(sae) v(outp) v(outn) v(dout)
tran 1p 20n 0 5p

meas tran supply find v(vdd) at=1n
let half = supply/2

* split and expected dout of each cycle
compose splits values 0.1 (-0.1) 0.05 (-0.05) 0.2 (-0.2) (-0.1) 0.1 0.05
compose expected values 1 0 1 0 1 0 0 1 1
let cycles = length(splits)
if cycles <> 9
  echo "split list garbled"
  let cycles = 0
end

let latch50 = -1
let latch100 = -1
let latch200 = -1
let doutmax = -1
let errors = 0
let missing = 0
let previous = 0

* dout low after reset
let cleared = -10
meas tran cleared find v(dout) at=1.5n
if cleared < -5
  let missing = missing + 1
end
if cleared > half
  let errors = errors + 1
end

let k = 0
while k < cycles
  let start = 1.8e-9 + 2e-9 * k
  let late = start + 1.1e-9
  let tdecide = -1
  let tdout = -1
  let level = -1
  if splits[k] > 0
    meas tran tdecide trig v(sae) val=$&half rise=1 td=$&start targ v(outn) val=$&half fall=1 td=$&start
  else
    meas tran tdecide trig v(sae) val=$&half rise=1 td=$&start targ v(outp) val=$&half fall=1 td=$&start
  end
  if tdecide < 0 | tdecide > 1e-9
    let missing = missing + 1
  end
  let magnitude = abs(splits[k])
  if magnitude < 0.07
    let latch50 = max(latch50, tdecide)
  end
  if magnitude > 0.07 & magnitude < 0.15
    let latch100 = max(latch100, tdecide)
  end
  if magnitude > 0.15
    let latch200 = max(latch200, tdecide)
  end

  * dout delay, only where dout moves
  if expected[k] <> previous
    if expected[k] > 0
      meas tran tdout trig v(outn) val=$&half fall=1 td=$&start targ v(dout) val=$&half rise=1 td=$&start
    else
      meas tran tdout trig v(outp) val=$&half fall=1 td=$&start targ v(dout) val=$&half fall=1 td=$&start
    end
    if tdout < 0 | tdout > 1e-9
      let missing = missing + 1
    end
    let doutmax = max(doutmax, tdout)
  else
    * a held output must not glitch across half supply
    let lowest = -10
    let highest = -10
    meas tran lowest min v(dout) from=$&start to=$&late
    meas tran highest max v(dout) from=$&start to=$&late
    if lowest < -5 | highest < -5
      let missing = missing + 1
    end
    if expected[k] > 0 & lowest < half
      let errors = errors + 1
    end
    if expected[k] < 1 & highest > half
      let errors = errors + 1
    end
  end
  let previous = expected[k]

  meas tran level find v(dout) at=$&late
  if abs(level - expected[k] * supply) > half
    let errors = errors + 1
  end

  * still held once sense enable has fallen and both inputs are high again
  let held = -10
  let settled = start + 1.95e-9
  meas tran held find v(dout) at=$&settled
  if held < -5
    let missing = missing + 1
  end
  if abs(held - expected[k] * supply) > half
    let errors = errors + 1
  end
  let k = k + 1
end

let latch_ps_50mv = latch50 * 1e12
let latch_ps_100mv = latch100 * 1e12
let latch_ps_200mv = latch200 * 1e12
let dout_ps = doutmax * 1e12
if missing > 0
  echo "latch_ps_50mv = failed"
  echo "latch_ps_100mv = failed"
  echo "latch_ps_200mv = failed"
  echo "dout_ps = failed"
  echo "errors = failed"
else
  echo "latch_ps_50mv = $&latch_ps_50mv"
  echo "latch_ps_100mv = $&latch_ps_100mv"
  echo "latch_ps_200mv = $&latch_ps_200mv"
  echo "dout_ps = $&dout_ps"
  echo "errors = $&errors"
end
.endc
.end
