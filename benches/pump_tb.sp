pump testbench: matching, leakage, input capacitance, charge per cycle, hold and power
.include header.spice
.include ../../../cells/pump.spice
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
.param per=10n edge=50p width=200p extra=1n t0=3.1u thold=3u
vcc vcore 0 {vcore}
iref vcore iref 50u
rref vcore iref 1meg

* up is the 200 ps reset pulse plus, from cycle 20 on, a 1 ns extension that
* starts as the first pulse falls, so the sum of the two sources stays flat
vupeq upa 0 pulse(0 {vcore} {t0} {edge} {edge} {width-edge} {per})
vupex upsrc upa pulse(0 {vcore} {t0+20*per+width} {edge} {edge} {extra-edge} {per})
rup upsrc up 200
vupbhigh upbb 0 {vcore}
vupbeq upbc upbb pulse(0 {-vcore} {t0} {edge} {edge} {width-edge} {per})
vupbex upbsrc upbc pulse(0 {-vcore} {t0+20*per+width} {edge} {edge} {extra-edge} {per})
rupb upbsrc upb 200
vdn dnsrc 0 pulse(0 {vcore} {t0} {edge} {edge} {width-edge} {per})
rdn dnsrc dn 200
vdnb dnbsrc 0 pulse({vcore} 0 {t0} {edge} {edge} {width-edge} {per})
rdnb dnbsrc dnb 200
vhold holdsrc 0 pwl(0 {vcore} {thold} {vcore} {thold+edge} 0)
rhold holdsrc hold 200
xtr up upb dn dnb hold iref vctrl vcore 0 pump

* filter: 6.3 kohm, 35 pF, 1.2 pF, plus 50 fF for the v2i input
vsense vctrl vload 0
xrf vload c1top 0 rppd w=1e-6 l=24e-6 b=0 m=1
xc1 c1top 0 cap_cmim w=76e-6 l=76e-6 m=4
xc2 vload 0 cap_cmim w=28e-6 l=28e-6 m=1
cv2i vload 0 50f

* hold starts with the filter at 0.3 V
.ic v(vctrl)=0.3 v(vload)=0.3 v(c1top)=0.3

.control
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

* transient: hold from 0.3 V, then 20 equal cycles and 10 with up 1 ns longer
tran 100p 3.41u
let tq1 = 3.1u + 10*10n - 1n
let tq2 = 3.1u + 20*10n - 1n
let tq3 = 3.1u + 25*10n - 1n
let tq4 = 3.1u + 30*10n - 1n
let tg1 = 3.1u + 19*10n - 1n
let vc1 = v(c1top)
let trackv = abs(v(xtr.dump) - v(vctrl))
let pcore = -i(vcc)*v(vcore)

meas tran vmid_v find v(vctrl) at=2.95u
meas tran vmid_node_v find v(xtr.vmid) at=2.95u
let vnear = vmid_v - 5m
meas tran hold_settle when v(vctrl)=$&vnear cross=1
meas tran hold_c1_settle when vc1=$&vnear cross=1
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
.endc
.end
