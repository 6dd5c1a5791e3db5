preamplifier dc bench
.include cells/bias.sp
.include cells/preamp.sp

* second operating point, below vdd
.param droop=0.2
.csparam droop={droop}

* supplies
* The preamplifier has a supply of its own, whose current is the tail current.
vdd vdd 0 {vdd}
vpre vddp 0 {vdd}

* kelvin temperature for kT/q, read by the control section
btemp tk 0 v=temper+273.15

* ibias from a pmos mirror
iref ref 0 10u
xmref ref ref vdd vdd sg13_lv_pmos w=4u l=2u ng=1
xmout ibias ref vdd vdd sg13_lv_pmos w=4u l=2u ng=1
xbias ibias vbn vdd 0 bias

* enable and bitlines
vpae paes 0 {vdd}
rpae paes pae 1k
vcm cm 0 {vdd}
vp ps cm dc 0 ac 0.5
vn ns cm dc 0 ac 0.5 180
rp ps inp 1k
rn ns inn 1k

xdut inp inn outp outn vbn pae vdd vddp 0 preamp

* sense latch input load, 5 fF a side
cop outp 0 5f
con outn 0 5f

.control
save v(outp) v(outn) v(xdut.cs) v(xdut.tail) v(tk) v(vdd) vpre#branch

* inputs at vdd
op
let vsup = v(vdd)
let vlow = vsup - droop
let vtop = vsup + 0.15
set vlow = "$&vlow"
set vtop = "$&vtop"
let kt = 8.617333e-5*v(tk)
let pair_vds_kt = (min(v(outp), v(outn)) - v(xdut.cs))/kt
let itail_ua = -1e6*vpre#branch
let vocm_v = (v(outp) + v(outn))/2
set pair_vds_kt = "$&pair_vds_kt"
set itail_ua = "$&itail_ua"
set vocm_v = "$&vocm_v"
ac lin 1 1k 1k
if length(frequency) = 1
  let gain = mag(v(outp) - v(outn))
  set gain_vdd = "$&gain"
end

* inputs droop below vdd
alter vcm dc = $vlow
op
let vds_tail = v(xdut.cs) - v(xdut.tail)
set vds_tail = "$&vds_tail"
ac lin 1 1k 1k
if length(frequency) = 1
  let gain = mag(v(outp) - v(outn))
  set gain_droop = "$&gain"
end

* tail saturation voltage
* It is the drain-source voltage at which the tail current falls 2% below the
* tangent to its curve at 0.6 V, found by sweeping both inputs together. The
* sweep runs 150 mV above the supply so that the slow corner reaches 0.65 V.
dc vcm 0.2 $vtop 2m
let itail = -vpre#branch
let vds = v(xdut.cs) - v(xdut.tail)
let ilow = -1
let ihigh = -1
let vdsat = -1
meas dc ilow find itail when vds=0.55
meas dc ihigh find itail when vds=0.65
let slope = (ihigh - ilow)/0.1
let shortfall = itail - 0.98*((ilow + ihigh)/2 + slope*(vds - 0.6))
meas dc vdsat find vds when shortfall=0 cross=1
if ilow > 0 and ihigh > 0 and vdsat > 0
  let tail_margin_mv = 1000*($vds_tail - vdsat)
  set tail_margin_mv = "$&tail_margin_mv"
end

* a figure that did not run stops the deck
if $?gain_vdd = 0 or $?gain_droop = 0 or $?pair_vds_kt = 0 or $?tail_margin_mv = 0
  echo "error: a measure did not run"
  quit 1
end
echo "gain_vdd = $gain_vdd"
echo "gain_droop = $gain_droop"
echo "pair_vds_kt = $pair_vds_kt"
echo "tail_margin_mv = $tail_margin_mv"
echo "itail_ua = $itail_ua"
echo "vocm_v = $vocm_v"
.endc
.end
