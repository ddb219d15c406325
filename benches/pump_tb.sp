pump testbench: matching, leakage, input capacitance, charge per cycle, hold and power
.include header.spice
.include ../../../cells/pump.spice
.include ../../../cells/pfd.spice
.include ../../../cells/filter.spice
.options method=trap

* dc fixture: static inputs, vctrl forced by vdc_vctrl
vdc_core dc_core 0 {vcore}
idc_ref dc_core dc_iref 50u
rdc_ref dc_core dc_iref 1meg
vdc_up dc_up 0 0
vdc_upb dc_upb 0 {vcore}
vdc_dn dc_dn 0 0
vdc_dnb dc_dnb 0 {vcore}
vdc_hold dc_hold 0 0
vdc_vctrl dc_vctrl 0 {vcore/2}
xdc dc_up dc_upb dc_dn dc_dnb dc_hold dc_iref dc_vctrl dc_core 0 pump

* transient copy with the loop filter and the v2i input as load
.param per=10n edge=50p t0=3.1u thold=3u
vcc vcore 0 {vcore}
iref vcore iref 50u
rref vcore iref 1meg

* ref and fb from the die through 200 ohm with 50 ps edges into the real pfd: in phase for
* 20 cycles, then fb 1 ns late, so up is 1 ns longer than dn
vrefsrc refsrc 0 pulse(0 {vcore} {t0} {edge} {edge} {per/2-edge} {per})
rrefsrc refsrc ref 200
vfbsrc fbsrc 0 pwl(0 0 3.100000e-06 0 3.100050e-06 {vcore} 3.105000e-06 {vcore} 3.105050e-06 0 3.110000e-06 0
+ 3.110050e-06 {vcore} 3.115000e-06 {vcore} 3.115050e-06 0 3.120000e-06 0 3.120050e-06 {vcore} 3.125000e-06 {vcore}
+ 3.125050e-06 0 3.130000e-06 0 3.130050e-06 {vcore} 3.135000e-06 {vcore} 3.135050e-06 0 3.140000e-06 0
+ 3.140050e-06 {vcore} 3.145000e-06 {vcore} 3.145050e-06 0 3.150000e-06 0 3.150050e-06 {vcore} 3.155000e-06 {vcore}
+ 3.155050e-06 0 3.160000e-06 0 3.160050e-06 {vcore} 3.165000e-06 {vcore} 3.165050e-06 0 3.170000e-06 0
+ 3.170050e-06 {vcore} 3.175000e-06 {vcore} 3.175050e-06 0 3.180000e-06 0 3.180050e-06 {vcore} 3.185000e-06 {vcore}
+ 3.185050e-06 0 3.190000e-06 0 3.190050e-06 {vcore} 3.195000e-06 {vcore} 3.195050e-06 0 3.200000e-06 0
+ 3.200050e-06 {vcore} 3.205000e-06 {vcore} 3.205050e-06 0 3.210000e-06 0 3.210050e-06 {vcore} 3.215000e-06 {vcore}
+ 3.215050e-06 0 3.220000e-06 0 3.220050e-06 {vcore} 3.225000e-06 {vcore} 3.225050e-06 0 3.230000e-06 0
+ 3.230050e-06 {vcore} 3.235000e-06 {vcore} 3.235050e-06 0 3.240000e-06 0 3.240050e-06 {vcore} 3.245000e-06 {vcore}
+ 3.245050e-06 0 3.250000e-06 0 3.250050e-06 {vcore} 3.255000e-06 {vcore} 3.255050e-06 0 3.260000e-06 0
+ 3.260050e-06 {vcore} 3.265000e-06 {vcore} 3.265050e-06 0 3.270000e-06 0 3.270050e-06 {vcore} 3.275000e-06 {vcore}
+ 3.275050e-06 0 3.280000e-06 0 3.280050e-06 {vcore} 3.285000e-06 {vcore} 3.285050e-06 0 3.290000e-06 0
+ 3.290050e-06 {vcore} 3.295000e-06 {vcore} 3.295050e-06 0 3.301000e-06 0 3.301050e-06 {vcore} 3.306000e-06 {vcore}
+ 3.306050e-06 0 3.311000e-06 0 3.311050e-06 {vcore} 3.316000e-06 {vcore} 3.316050e-06 0 3.321000e-06 0
+ 3.321050e-06 {vcore} 3.326000e-06 {vcore} 3.326050e-06 0 3.331000e-06 0 3.331050e-06 {vcore} 3.336000e-06 {vcore}
+ 3.336050e-06 0 3.341000e-06 0 3.341050e-06 {vcore} 3.346000e-06 {vcore} 3.346050e-06 0 3.351000e-06 0
+ 3.351050e-06 {vcore} 3.356000e-06 {vcore} 3.356050e-06 0 3.361000e-06 0 3.361050e-06 {vcore} 3.366000e-06 {vcore}
+ 3.366050e-06 0 3.371000e-06 0 3.371050e-06 {vcore} 3.376000e-06 {vcore} 3.376050e-06 0 3.381000e-06 0
+ 3.381050e-06 {vcore} 3.386000e-06 {vcore} 3.386050e-06 0 3.391000e-06 0 3.391050e-06 {vcore} 3.396000e-06 {vcore}
+ 3.396050e-06 0 3.401000e-06 0 3.401050e-06 {vcore} 3.406000e-06 {vcore} 3.406050e-06 0 3.411000e-06 0
+ 3.411050e-06 {vcore} 3.416000e-06 {vcore} 3.416050e-06 0)
rfbsrc fbsrc fb 200
vcpfd vcore_pfd 0 {vcore}
xpfd ref fb up upb dn dnb vcore_pfd 0 pfd
vhold holdsrc 0 pwl(0 {vcore} {thold} {vcore} {thold+edge} 0)
rhold holdsrc hold 200
xtr up upb dn dnb hold iref vctrl vcore 0 pump

* the real loop filter, plus 50 fF for the v2i input
vsense vctrl vload 0
xfilter vload 0 filter
cv2i vload 0 50f

* cold start: hold is high from t = 0 with the filter discharged
.ic v(vctrl)=0 v(vload)=0 v(xfilter.zero)=0

.control
set failed = 0
op
set opname = $curplot
setplot const
let vc = {$opname}.v(dc_core)
let iup = vector(5)
let idn = vector(5)
let leak = vector(3)

* matching, up on alone then dn on alone
alter vdc_up dc=$&vc
alter vdc_upb dc=0
foreach k 0 1 2 3 4
  let vx = (0.3 + 0.1*$k)*vc
  alter vdc_vctrl dc=$&vx
  op
  let isrc = i(vdc_vctrl)
  set opname = $curplot
  setplot const
  let iup[$k] = {$opname}.isrc*1e6
end
alter vdc_up dc=0
alter vdc_upb dc=$&vc
alter vdc_dn dc=$&vc
alter vdc_dnb dc=0
foreach k 0 1 2 3 4
  let vx = (0.3 + 0.1*$k)*vc
  alter vdc_vctrl dc=$&vx
  op
  let isrc = i(vdc_vctrl)
  set opname = $curplot
  setplot const
  let idn[$k] = -{$opname}.isrc*1e6
end
alter vdc_dn dc=0
alter vdc_dnb dc=$&vc

foreach k 0 1 2 3 4
  let vctrl_v = (0.3 + 0.1*$k)*vc
  let iup_ua = iup[$k]
  let idn_ua = idn[$k]
  let n = $k + 1
  echo "vctrl_v_$&n = $&vctrl_v"
  echo "iup_ua_$&n = $&iup_ua"
  echo "idn_ua_$&n = $&idn_ua"
end
let mismatch = abs(iup-idn)/((iup+idn)/2)*100
let mismatch_pct = vecmax(mismatch)
echo "mismatch_pct = $&mismatch_pct"

* leakage with both switches off and hold low
foreach k 0 1 2
  let vx = (0.3 + 0.2*$k)*vc
  alter vdc_vctrl dc=$&vx
  op
  let isrc = i(vdc_vctrl)
  set opname = $curplot
  setplot const
  let leak[$k] = abs({$opname}.isrc)*1e9
end
let leak_na = vecmax(leak)
echo "leak_na = $&leak_na"

* input capacitance at 100 MHz, both switches off, vctrl at vcore/2
setplot const
let vx = 0.5*vc
alter vdc_vctrl dc=$&vx
foreach port up upb dn dnb hold vctrl
  alter vdc_$port ac=1
  ac lin 1 100meg 100meg
  let cin = -imag(i(vdc_$port))/(2*pi*frequency)*1e15
  echo "cin_{$port}_ff = $&cin"
  alter vdc_$port ac=0
end
alter idc_ref ac=1
ac lin 1 100meg 100meg
let cin = imag(1/v(dc_iref))/(2*pi*frequency)*1e15
echo "cin_iref_ff = $&cin"
alter idc_ref ac=0

* transient: hold from 0 V, then 20 cycles in phase and 12 with fb 1 ns late
tran 100p 3.41u
let tq1 = 3.1u + 10*10n - 1n
let tq2 = 3.1u + 20*10n - 1n
let tq3 = 3.1u + 25*10n - 1n
let tq4 = 3.1u + 30*10n - 1n
let tg1 = 3.1u + 19*10n - 1n
let vc1 = v(xfilter.zero)
let trackv = abs(v(xtr.dump) - v(vctrl))
let pcore = -i(vcc)*v(vcore)

meas tran vmid_v find v(xtr.vmid) at=2.95u
meas tran vctrl_held_v find v(vctrl) at=2.95u
let hold_offset_mv = (vctrl_held_v - vmid_v)*1e3
echo "hold_offset_mv = $&hold_offset_mv"
let verr = abs(v(vctrl) - v(xtr.vmid))
let cerr = abs(vc1 - v(xtr.vmid))
meas tran verr300 find verr at=300n
meas tran cerr2u find cerr at=2u
let vctrl_err_300ns_mv = verr300*1e3
let c1_err_2us_mv = cerr2u*1e3
echo "vctrl_err_300ns_mv = $&vctrl_err_300ns_mv"
echo "c1_err_2us_mv = $&c1_err_2us_mv"

* last time each error leaves 10 mV before hold is released
let hold_settle = -1
let hold_c1_settle = -1
meas tran hold_settle when verr=10m fall=last
meas tran hold_c1_settle when cerr=10m fall=last
if hold_settle lt 0 or hold_c1_settle lt 0 or hold_settle gt 2.9u or hold_c1_settle gt 2.9u
  echo "error: hold does not settle within 10 mV"
  set failed = 1
end
let hold_settle_ns = hold_settle*1e9
let hold_c1_settle_ns = hold_c1_settle*1e9
echo "hold_settle_ns = $&hold_settle_ns"
echo "hold_c1_settle_ns = $&hold_c1_settle_ns"

meas tran qeq integ i(vsense) from=$&tq1 to=$&tq2
meas tran qlong integ i(vsense) from=$&tq3 to=$&tq4
let q_equal_fc = qeq/10*1e15
let q_long_fc = qlong/5*1e15
echo "q_equal_fc = $&q_equal_fc"
echo "q_long_fc = $&q_long_fc"

meas tran glitch pp v(vctrl) from=$&tg1 to=$&tq2
meas tran trk_eq max trackv from=$&tq1 to=$&tq2
meas tran trk_long max trackv from=$&tq2 to=$&tq4
let glitch_mv = glitch*1e3
let track_equal_mv = trk_eq*1e3
let track_long_mv = trk_long*1e3
echo "glitch_mv = $&glitch_mv"
echo "track_equal_mv = $&track_equal_mv"
echo "track_long_mv = $&track_long_mv"

meas tran phold avg pcore from=2.5u to=2.95u
let hold_power_mw = phold*1e3
echo "hold_power_mw = $&hold_power_mw"

* supply current includes the 50 uA of iref and its 1 Mohm
meas tran icc avg i(vcc) from=$&tq1 to=$&tq4
meas tran pavg avg pcore from=$&tq1 to=$&tq4
let icore_ua = -icc*1e6
let power_mw = pavg*1e3
echo "icore_ua = $&icore_ua"
echo "power_mw = $&power_mw"
if $failed = 1
  quit 1
end
quit 0
.endc
.end
