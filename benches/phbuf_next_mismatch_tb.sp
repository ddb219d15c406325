phbuf_next mismatch testbench: duty cycle and rising-edge delay of twelve buffers at the slow corner, code 0
* slow corner with the kit's mismatch sections for MOS, rppd, rhigh and cap_cmim, so this deck does not take header.spice
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss_mismatch
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs_mismatch
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_wcs_mismatch
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_wcs
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_ss
.temp 105
.param vdd=1.425
.param vcore=1.14
.include ../../../../cells/phbuf_next/phbuf_next.spice
.include ../../../cells/sampler.spice
.include ../../../cells/sclkdrv.spice

.param vcm={vdd-0.44}
.param swing=0.146

vdd vdd 0 {vdd}
vcore vcore 0 {vcore}
vss vss 0 0

* ring outputs at 3.2 GHz, each buffer behind its own copies of the ring's rppd load
vip sp 0 sin({vcm} {swing} 3.2e9 0 0 0)
vin sn 0 sin({vcm} {-swing} 3.2e9 0 0 0)

* each buffer draws its own mismatch, code 0 on every one
xsclk vss sclk_buf vcore vss sclkdrv
xrip0 sp inp0 vss rppd w=4e-6 l=6e-6 m=1 b=0
xrin0 sn inn0 vss rppd w=4e-6 l=6e-6 m=1 b=0
x0 inp0 inn0 vss vss vss vss vss vss out0 vdd vcore vss phbuf_next
xs0 out0 sclk_buf q0 vcore vss sampler
cl0 out0 vss 60f
xrip1 sp inp1 vss rppd w=4e-6 l=6e-6 m=1 b=0
xrin1 sn inn1 vss rppd w=4e-6 l=6e-6 m=1 b=0
x1 inp1 inn1 vss vss vss vss vss vss out1 vdd vcore vss phbuf_next
xs1 out1 sclk_buf q1 vcore vss sampler
cl1 out1 vss 60f
xrip2 sp inp2 vss rppd w=4e-6 l=6e-6 m=1 b=0
xrin2 sn inn2 vss rppd w=4e-6 l=6e-6 m=1 b=0
x2 inp2 inn2 vss vss vss vss vss vss out2 vdd vcore vss phbuf_next
xs2 out2 sclk_buf q2 vcore vss sampler
cl2 out2 vss 60f
xrip3 sp inp3 vss rppd w=4e-6 l=6e-6 m=1 b=0
xrin3 sn inn3 vss rppd w=4e-6 l=6e-6 m=1 b=0
x3 inp3 inn3 vss vss vss vss vss vss out3 vdd vcore vss phbuf_next
xs3 out3 sclk_buf q3 vcore vss sampler
cl3 out3 vss 60f
xrip4 sp inp4 vss rppd w=4e-6 l=6e-6 m=1 b=0
xrin4 sn inn4 vss rppd w=4e-6 l=6e-6 m=1 b=0
x4 inp4 inn4 vss vss vss vss vss vss out4 vdd vcore vss phbuf_next
xs4 out4 sclk_buf q4 vcore vss sampler
cl4 out4 vss 60f
xrip5 sp inp5 vss rppd w=4e-6 l=6e-6 m=1 b=0
xrin5 sn inn5 vss rppd w=4e-6 l=6e-6 m=1 b=0
x5 inp5 inn5 vss vss vss vss vss vss out5 vdd vcore vss phbuf_next
xs5 out5 sclk_buf q5 vcore vss sampler
cl5 out5 vss 60f
xrip6 sp inp6 vss rppd w=4e-6 l=6e-6 m=1 b=0
xrin6 sn inn6 vss rppd w=4e-6 l=6e-6 m=1 b=0
x6 inp6 inn6 vss vss vss vss vss vss out6 vdd vcore vss phbuf_next
xs6 out6 sclk_buf q6 vcore vss sampler
cl6 out6 vss 60f
xrip7 sp inp7 vss rppd w=4e-6 l=6e-6 m=1 b=0
xrin7 sn inn7 vss rppd w=4e-6 l=6e-6 m=1 b=0
x7 inp7 inn7 vss vss vss vss vss vss out7 vdd vcore vss phbuf_next
xs7 out7 sclk_buf q7 vcore vss sampler
cl7 out7 vss 60f
xrip8 sp inp8 vss rppd w=4e-6 l=6e-6 m=1 b=0
xrin8 sn inn8 vss rppd w=4e-6 l=6e-6 m=1 b=0
x8 inp8 inn8 vss vss vss vss vss vss out8 vdd vcore vss phbuf_next
xs8 out8 sclk_buf q8 vcore vss sampler
cl8 out8 vss 60f
xrip9 sp inp9 vss rppd w=4e-6 l=6e-6 m=1 b=0
xrin9 sn inn9 vss rppd w=4e-6 l=6e-6 m=1 b=0
x9 inp9 inn9 vss vss vss vss vss vss out9 vdd vcore vss phbuf_next
xs9 out9 sclk_buf q9 vcore vss sampler
cl9 out9 vss 60f
xrip10 sp inp10 vss rppd w=4e-6 l=6e-6 m=1 b=0
xrin10 sn inn10 vss rppd w=4e-6 l=6e-6 m=1 b=0
x10 inp10 inn10 vss vss vss vss vss vss out10 vdd vcore vss phbuf_next
xs10 out10 sclk_buf q10 vcore vss sampler
cl10 out10 vss 60f
xrip11 sp inp11 vss rppd w=4e-6 l=6e-6 m=1 b=0
xrin11 sn inn11 vss rppd w=4e-6 l=6e-6 m=1 b=0
x11 inp11 inn11 vss vss vss vss vss vss out11 vdd vcore vss phbuf_next
xs11 out11 sclk_buf q11 vcore vss sampler
cl11 out11 vss 60f

.options method=trap
.save v(sp) v(sn) v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) v(out8) v(out9) v(out10) v(out11)

.control
set num_threads=1
setseed 11
mc_source
tran 1p 8n 0 2p
let vmid = 1.425/2
let period = 1/3.2e9
let dif = v(sp) - v(sn)
let duty = vector(12)*0
let delay = vector(12)*0
let fails = 0
let i = 0
foreach name 0 1 2 3 4 5 6 7 8 9 10 11
  let dsum = 0
  let rsum = 0
* four periods read from 6.4 ns on, after the bias has settled
  let n = 0
  while n < 4
    let ts = 6.4e-9 + n*period
    let tir = -1
    let tor = -1
    let tof = -1
    let tor2 = -1
    meas tran tir when dif=0 rise=1 td=$&ts > /dev/null
    meas tran tor when v(out$name)=$&vmid rise=1 td=$&tir > /dev/null
    meas tran tof when v(out$name)=$&vmid fall=1 td=$&tor > /dev/null
    meas tran tor2 when v(out$name)=$&vmid rise=1 td=$&tof > /dev/null
    if tir < 0 | tor < 0 | tof < 0 | tor2 < 0
      let fails = fails + 1
    end
    let dsum = dsum + (tof - tor)/(tor2 - tor)*100
    let rsum = rsum + (tor - tir)*1e12
    let n = n + 1
  end
  let duty[i] = dsum/4
  let delay[i] = rsum/4
  let d = duty[i]
  let r = delay[i]
  echo draw $name duty $&d rise_delay $&r
  let i = i + 1
end

* figures
let duty_mean_pct = mean(duty)
let duty_sigma_pct = sqrt(mean((duty - duty_mean_pct)^2)*12/11)
let duty_min_pct = vecmin(duty)
let duty_max_pct = vecmax(duty)
let delay_mean_ps = mean(delay)
let delay_sigma_ps = sqrt(mean((delay - delay_mean_ps)^2)*12/11)
let delay_range_ps = vecmax(delay) - vecmin(delay)
let meas_fails = fails
echo duty_mean_pct = $&duty_mean_pct
echo duty_sigma_pct = $&duty_sigma_pct
echo duty_min_pct = $&duty_min_pct
echo duty_max_pct = $&duty_max_pct
echo delay_mean_ps = $&delay_mean_ps
echo delay_sigma_ps = $&delay_sigma_ps
echo delay_range_ps = $&delay_range_ps
echo meas_fails = $&meas_fails
rusage totcputime
.endc
.end
