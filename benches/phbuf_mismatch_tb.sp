phbuf mismatch testbench: duty cycle of six buffers on three fixed seeds at the slow corner
* slow corner with the kit's mismatch sections, so this deck does not take header.spice
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss_mismatch
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_wcs
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_wcs
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_ss
.temp 105
.param vdd=1.425
.param vcore=1.14
.include ../../../cells/phbuf.spice
.include ../../../cells/sampler.spice
.include ../../../cells/sclkdrv.spice

.param vcm={vdd-0.44}
.param swing=0.146

vdd vdd 0 {vdd}
vcore vcore 0 {vcore}
vss vss 0 0

* ring outputs at 3.2 and 2.4 GHz behind copies of the ring's rppd load
vip3 sp3 0 sin({vcm} {swing} 3.2e9 0 0 0)
vin3 sn3 0 sin({vcm} {-swing} 3.2e9 0 0 0)
xrip3 sp3 inp3 vss rppd w=4e-6 l=6e-6 m=1 b=0
xrin3 sn3 inn3 vss rppd w=4e-6 l=6e-6 m=1 b=0
vip2 sp2 0 sin({vcm} {swing} 2.4e9 0 0 0)
vin2 sn2 0 sin({vcm} {-swing} 2.4e9 0 0 0)
xrip2 sp2 inp2 vss rppd w=4e-6 l=6e-6 m=1 b=0
xrin2 sn2 inn2 vss rppd w=4e-6 l=6e-6 m=1 b=0

* codes -31, 0 and +31 as static levels
vhigh high 0 {vcore}
vlow low 0 0

* each buffer draws its own mismatch
xa3 inp3 inn3 high low low low low high outa3 vdd vcore vss phbuf
xb3 inp3 inn3 low low low low low low outb3 vdd vcore vss phbuf
xc3 inp3 inn3 high high high high high low outc3 vdd vcore vss phbuf
xa2 inp2 inn2 high low low low low high outa2 vdd vcore vss phbuf
xb2 inp2 inn2 low low low low low low outb2 vdd vcore vss phbuf
xc2 inp2 inn2 high high high high high low outc2 vdd vcore vss phbuf

* samplers with their clock held, and the repeater routes
xsclk vss sclk_buf vcore vss sclkdrv
xsa3 outa3 sclk_buf qa3 vcore vss sampler
xsb3 outb3 sclk_buf qb3 vcore vss sampler
xsc3 outc3 sclk_buf qc3 vcore vss sampler
xsa2 outa2 sclk_buf qa2 vcore vss sampler
xsb2 outb2 sclk_buf qb2 vcore vss sampler
xsc2 outc2 sclk_buf qc2 vcore vss sampler
cla3 outa3 vss 60f
clb3 outb3 vss 60f
clc3 outc3 vss 60f
cla2 outa2 vss 60f
clb2 outb2 vss 60f
clc2 outc2 vss 60f

.options method=trap
.save v(inp3) v(inn3) v(inp2) v(inn2) v(outa3) v(outb3) v(outc3) v(outa2) v(outb2) v(outc2)

.control
compose seeds values 11 23 37
let duty_min_pct = 100
let duty_max_pct = 0
let rise_fall_max_pct = 0
let fails = 0
let s = 0
while s < 3
  let seed = seeds[s]
  setseed $&seed
  mc_source
  tran 1p 6n 0 2p
  let vmid = 1.425/2
  let dif3 = v(inp3) - v(inn3)
  let dif2 = v(inp2) - v(inn2)
  let dif = dif3
  let period = 1/3.2e9
  foreach name a3 b3 c3
    let tir = -1
    let tif = -1
    let tor = -1
    let tof = -1
    let tor2 = -1
    let tof2 = -1
    meas tran tir when dif=0 rise=1 td=3.5n > /dev/null
    meas tran tif when dif=0 fall=1 td=$&tir > /dev/null
    meas tran tor when v(out$name)=$&vmid rise=1 td=$&tir > /dev/null
    meas tran tof when v(out$name)=$&vmid fall=1 td=$&tor > /dev/null
    meas tran tor2 when v(out$name)=$&vmid rise=1 td=$&tof > /dev/null
    meas tran tof2 when v(out$name)=$&vmid fall=1 td=$&tor2 > /dev/null
    let duty = ((tof - tor) + (tof2 - tor2))/2/period*100
    if tir < 0 | tif < 0 | tor < 0 | tof < 0 | tor2 < 0 | tof2 < 0
      let fails = fails + 1
      let duty = 0
    end
    let rise = tor - tir
    let fall = tof - tif
    let skew = rise - fall
    if skew > period/2
      let skew = skew - period
    end
    if skew < -period/2
      let skew = skew + period
    end
    let skew_pct = skew/period*100
    if duty < duty_min_pct
      let duty_min_pct = duty
    end
    if duty > duty_max_pct
      let duty_max_pct = duty
    end
    if abs(skew_pct) > rise_fall_max_pct
      let rise_fall_max_pct = abs(skew_pct)
    end
    echo seed $&seed buffer $name duty $&duty rise_fall $&skew_pct
  end
  let dif = dif2
  let period = 1/2.4e9
  foreach name a2 b2 c2
    let tir = -1
    let tif = -1
    let tor = -1
    let tof = -1
    let tor2 = -1
    let tof2 = -1
    meas tran tir when dif=0 rise=1 td=3.5n > /dev/null
    meas tran tif when dif=0 fall=1 td=$&tir > /dev/null
    meas tran tor when v(out$name)=$&vmid rise=1 td=$&tir > /dev/null
    meas tran tof when v(out$name)=$&vmid fall=1 td=$&tor > /dev/null
    meas tran tor2 when v(out$name)=$&vmid rise=1 td=$&tof > /dev/null
    meas tran tof2 when v(out$name)=$&vmid fall=1 td=$&tor2 > /dev/null
    let duty = ((tof - tor) + (tof2 - tor2))/2/period*100
    if tir < 0 | tif < 0 | tor < 0 | tof < 0 | tor2 < 0 | tof2 < 0
      let fails = fails + 1
      let duty = 0
    end
    let rise = tor - tir
    let fall = tof - tif
    let skew = rise - fall
    if skew > period/2
      let skew = skew - period
    end
    if skew < -period/2
      let skew = skew + period
    end
    let skew_pct = skew/period*100
    if duty < duty_min_pct
      let duty_min_pct = duty
    end
    if duty > duty_max_pct
      let duty_max_pct = duty
    end
    if abs(skew_pct) > rise_fall_max_pct
      let rise_fall_max_pct = abs(skew_pct)
    end
    echo seed $&seed buffer $name duty $&duty rise_fall $&skew_pct
  end
  destroy $curplot
  let s = s + 1
end
let meas_fails = fails
echo duty_min_pct = $&duty_min_pct
echo duty_max_pct = $&duty_max_pct
echo rise_fall_max_pct = $&rise_fall_max_pct
echo meas_fails = $&meas_fails
rusage all
.endc
.end
