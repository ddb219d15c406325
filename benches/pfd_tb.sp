pfd testbench: phase error sweep, reset overlap, output pair skew and power, loaded by the real pump
.include header.spice
.include ../../../cells/pfd.spice
.include ../../../cells/pump.spice
.include ../../../cells/filter.spice

.param tr=50p period=10n t0=2n rs=200
.param width={period/2-tr}

vsupply vdd 0 {vcore}
vpump vp 0 {vcore}

* one detector with its own sources, supply meter and the real pump as load; the pump
* has its own supply, hold low, and its filter starts at vcore/2
.subckt lane vdd vp tdelay=0 fbperiod=10n
vref sref 0 pulse(0 {vcore} {t0} {tr} {tr} {width} {period})
vfb sfb 0 pulse(0 {vcore} {t0+tdelay} {tr} {tr} {fbperiod/2-tr} {fbperiod})
rref sref ref {rs}
rfb sfb fb {rs}
vmeter vdd vc 0
xpfd ref fb up upb dn dnb vc 0 pfd
ipump vp iref 50u
rpump vp iref 1meg
xpump up upb dn dnb 0 iref vctrl vp 0 pump
xfilter vctrl 0 filter
.ic v(vctrl)={vcore/2} v(xfilter.zero)={vcore/2}
.ends

* fb lagging ref by tdelay
x0 vdd vp lane tdelay=0
xp20 vdd vp lane tdelay=20p
xm20 vdd vp lane tdelay=-20p
xp100 vdd vp lane tdelay=100p
xp1000 vdd vp lane tdelay=1n
xm1000 vdd vp lane tdelay=-1n

* fb at 90 MHz, ref ahead
xslow vdd vp lane tdelay=0 fbperiod=11.111n

.options method=trap
.control
tran 1p 45n 0 5p

* raw meas results carry an m. prefix, so that only the derived figures
* below print as name = value lines

meas tran m.vc find v(vdd) at=1n
let half = m.vc/2
let bad = 0
let reset_low = 1e6
let reset_high = 0

* pulse widths in the fourth reference cycle
foreach lane 0 p20 m20 p100 p1000 m1000
  let m.uprise = -1
  let m.upfall = -1
  let m.dnrise = -1
  let m.dnfall = -1
  meas tran m.uprise when v(x{$lane}.up)=half rise=1 td=30n
  meas tran m.upfall when v(x{$lane}.up)=half fall=1 td=30n
  meas tran m.dnrise when v(x{$lane}.dn)=half rise=1 td=30n
  meas tran m.dnfall when v(x{$lane}.dn)=half fall=1 td=30n
  if m.uprise < 0 or m.upfall < m.uprise or m.dnrise < 0 or m.dnfall < m.dnrise
    echo "error: missing edge in lane $lane"
    let bad = 1
  end
  let upwidth = (m.upfall - m.uprise)*1e12
  let dnwidth = (m.dnfall - m.dnrise)*1e12
  let overlap = (min(m.upfall, m.dnfall) - max(m.uprise, m.dnrise))*1e12
  let difference = upwidth - dnwidth
  echo "up_ps_$lane = $&upwidth"
  echo "dn_ps_$lane = $&dnwidth"
  echo "diff_ps_$lane = $&difference"
  echo "reset_ps_$lane = $&overlap"
  let width_{$lane} = difference
  if overlap < reset_low
    let reset_low = overlap
  end
  if overlap > reset_high
    let reset_high = overlap
  end
  let overlap_{$lane} = overlap
end

let reset = overlap_0
echo "reset_ps = $&reset"
echo "reset_min_ps = $&reset_low"
echo "reset_max_ps = $&reset_high"

* detector gain through zero and at large error
let gain = (width_p20 - width_m20)/40
let gain_err = (gain - 1)*100
let large = (width_p1000 - width_m1000)/2000
let large_err = (large - 1)*100
echo "gain_err_pct = $&gain_err"
echo "gain_err_1ns_pct = $&large_err"

* pair skew, complement edge minus true edge, in lock
foreach out up dn
  let m.truerise = -1
  let m.truefall = -1
  let m.comprise = -1
  let m.compfall = -1
  let m.crossrise = -1
  let m.crossfall = -1
  meas tran m.truerise when v(x0.$out)=half rise=1 td=30n
  meas tran m.truefall when v(x0.$out)=half fall=1 td=30n
  meas tran m.compfall when v(x0.{$out}b)=half fall=1 td=30n
  meas tran m.comprise when v(x0.{$out}b)=half rise=1 td=30n
  meas tran m.crossrise when v(x0.$out)=v(x0.{$out}b) rise=1 td=30n
  meas tran m.crossfall when v(x0.$out)=v(x0.{$out}b) fall=1 td=30n
  if m.truerise < 0 or m.truefall < 0 or m.comprise < 0 or m.compfall < 0 or m.crossrise < 0 or m.crossfall < 0
    echo "error: missing edge on $out"
    let bad = 1
  end
  let m.levelrise = -1
  let m.levelfall = -1
  meas tran m.levelrise find v(x0.$out) at=m.crossrise
  meas tran m.levelfall find v(x0.$out) at=m.crossfall
  let skewrise = (m.compfall - m.truerise)*1e12
  let skewfall = (m.comprise - m.truefall)*1e12
  let skew = (abs(skewrise) + abs(skewfall) + abs(abs(skewrise) - abs(skewfall)))/2
  let crossrise = 100*m.levelrise/m.vc
  let crossfall = 100*m.levelfall/m.vc
  echo "skew_{$out}_rise_ps = $&skewrise"
  echo "skew_{$out}_fall_ps = $&skewfall"
  echo "skew_{$out}_ps = $&skew"
  echo "cross_{$out}_rise_pct = $&crossrise"
  echo "cross_{$out}_fall_pct = $&crossfall"
end

* supply over two whole cycles, locked and at 1 ns error
let m.current = -1
let m.current_error = -1
meas tran m.current avg i(v.x0.vmeter) from=20n to=40n
meas tran m.current_error avg i(v.xp1000.vmeter) from=20n to=40n
if m.current < 0 or m.current_error < 0
  echo "error: supply m.current not measured"
  let bad = 1
end
let current_ua = m.current*1e6
let power = m.current*m.vc*1e3
let power_error = m.current_error*m.vc*1e3
echo "current_ua = $&current_ua"
echo "power_mw = $&power"
echo "power_mw_p1000 = $&power_error"

* input charge on the rising edge, as an equivalent capacitance
let m.charge_ref = 1
let m.charge_fb = 1
meas tran m.charge_ref integ i(v.x0.vref) from=31.95n to=32.2n
meas tran m.charge_fb integ i(v.x0.vfb) from=31.95n to=32.2n
if m.charge_ref > 0 or m.charge_fb > 0
  echo "error: input charge not measured"
  let bad = 1
end
let cin_ref = -m.charge_ref/m.vc*1e15
let cin_fb = -m.charge_fb/m.vc*1e15
echo "cin_ref_ff = $&cin_ref"
echo "cin_fb_ff = $&cin_fb"

* frequency detection with fb slow, over 45 ns
let m.uphigh = -1
let m.dnhigh = -1
meas tran m.uphigh avg v(xslow.up) from=2n to=45n
meas tran m.dnhigh avg v(xslow.dn) from=2n to=45n
if m.uphigh < 0 or m.dnhigh < 0
  echo "error: frequency lane not measured"
  let bad = 1
end
let upduty = 100*m.uphigh/m.vc
let dnduty = 100*m.dnhigh/m.vc
echo "freq_up_pct = $&upduty"
echo "freq_dn_pct = $&dnduty"

if bad > 0
  quit 1
end
quit 0
.endc
.end
