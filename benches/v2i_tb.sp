wimquad v2i with the ring tails as load
.include header.spice
.include ../../../cells/v2i.spice
.param vtune=0.6

* supplies and reference
vvcore vcore 0 {vcore}
iref 0 iref 50u
rref iref 0 1meg
vctrl vctrl 0 dc {vtune} ac 1

xv2i vctrl iref ipump itune ilatch vcore 0 v2i
xpump ipump ipump 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1

* ring tails of one stage, drains held at the emitter level seen in the ring bench
vtail tail 0 0.35
xtune tail itune 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=32
xlatch tail ilatch 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=14
xtuneb tail itune 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=32
xlatchb tail ilatch 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=14

.control
* tail currents against vctrl
save all @n.xtune.nsg13_lv_nmos[ids] @n.xlatch.nsg13_lv_nmos[ids] @n.xpump.nsg13_lv_nmos[ids]
dc vctrl 0 1.3 0.02
let itune_stage = @n.xtune.nsg13_lv_nmos[ids]
let ilatch_stage = @n.xlatch.nsg13_lv_nmos[ids]
let vc = v(vcore)[0]
let v30 = 0.3*vc
let v50 = 0.5*vc
let v70 = 0.7*vc
meas dc i0 find itune_stage at=0 > /dev/null
meas dc ilo find itune_stage at=$&v30 > /dev/null
meas dc imid find itune_stage at=$&v50 > /dev/null
meas dc ihi find itune_stage at=$&v70 > /dev/null
meas dc il find ilatch_stage at=$&v50 > /dev/null
meas dc il0 find ilatch_stage at=0 > /dev/null
meas dc il1 find ilatch_stage at=$&vc > /dev/null
let itune_zero_ma = 1e3*i0
let itune_low_ma = 1e3*ilo
let itune_mid_ma = 1e3*imid
let itune_high_ma = 1e3*ihi
let ilatch_ma = 1e3*il
let ilatch_change_pct = 100*(il1 - il0)/il
let gm_low_ma_per_v = 1e3*(imid - ilo)/(v50 - v30)
let gm_high_ma_per_v = 1e3*(ihi - imid)/(v70 - v50)
echo "itune_zero_ma = $&itune_zero_ma"
echo "itune_low_ma = $&itune_low_ma"
echo "itune_mid_ma = $&itune_mid_ma"
echo "itune_high_ma = $&itune_high_ma"
echo "ilatch_ma = $&ilatch_ma"
echo "ilatch_change_pct = $&ilatch_change_pct"
echo "gm_low_ma_per_v = $&gm_low_ma_per_v"
echo "gm_high_ma_per_v = $&gm_high_ma_per_v"

* itune must rise at every step from 0 to vcore
let slope = deriv(itune_stage)
let beyond = itune_stage*0 + (vctrl gt vc)
let rise_ua_per_v = 1e6*vecmin(slope + beyond)
echo "itune_least_slope_ua_per_v = $&rise_ua_per_v"
if gm_low_ma_per_v le 0 or gm_high_ma_per_v le 0 or rise_ua_per_v le 0
  echo "error: itune does not rise with vctrl"
  quit 1
end

* pump reference and supply at vmid
op
let ipump_ua = 1e6*@n.xpump.nsg13_lv_nmos[ids]
let v2i_ua = -1e6*i(vvcore)
echo "ipump_ua = $&ipump_ua"
echo "v2i_ua = $&v2i_ua"

* vctrl load at the loop bandwidth
ac lin 1 3e6 3e6
let cin_ff = 1e15*imag(-i(vctrl))/(2*pi*3e6)
echo "cin_vctrl_ff = $&cin_ff"
quit 0
.endc
.end
