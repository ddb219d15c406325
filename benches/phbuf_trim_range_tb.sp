phbuf trim range and largest step at 3.2 GHz, driven at the ring's levels and loaded by its sampler
.include ../build/cells/sampler.spice
.include ../build/cells/sclkdrv.spice

.param freq=3.2e9
.param window={6/freq}
.param start=3n
.param vcm={vdd-0.44}
.param swing=0.146

* supplies, ideal at the pins of the block
vdd vdd 0 {vdd}
vcore vcore 0 {vcore}
vss vss 0 0

* ring outputs at the ring's common mode and swing, each behind a copy of the ring's rppd load
vip sp 0 dc {vcm} ac 1 sin({vcm} {swing} {freq} 0 0 0)
vin sn 0 dc {vcm} ac 1 180 sin({vcm} {-swing} {freq} 0 0 0)
xrip sp pa vss rppd w=4e-6 l=6e-6 m=1 b=0
xrin sn na vss rppd w=4e-6 l=6e-6 m=1 b=0
vap pa inp 0
van na inn 0

* trim code from the logic: slot k holds code k - 31, 50 ps edges behind 200 ohm
.func slot(t) {min(max(floor((t-start)/window), 0), 62)}
.func bit(k, b) {floor((max(k, 0)+33)/pow(2, b)) - 2*floor((max(k, 0)+33)/pow(2, b+1))}
.func level(t, b) {bit(slot(t)-1, b) + (bit(slot(t), b) - bit(slot(t)-1, b))*min(max((t-start-slot(t)*window)/50p, 0), 1)}
bt0 u0 0 v={vcore*level(time, 0)}
bt1 u1 0 v={vcore*level(time, 1)}
bt2 u2 0 v={vcore*level(time, 2)}
bt3 u3 0 v={vcore*level(time, 3)}
bt4 u4 0 v={vcore*level(time, 4)}
bt5 u5 0 v={vcore*level(time, 5)}
rt0 u0 trim0 200
rt1 u1 trim1 200
rt2 u2 trim2 200
rt3 u3 trim3 200
rt4 u4 trim4 200
rt5 u5 trim5 200

x1 inp inn trim0 trim1 trim2 trim3 trim4 trim5 out vdd vcore vss phbuf

* sampler with its clock driver held, and the repeater route
xsclk vss sclk_buf vcore vss sclkdrv
xsampler out sclk_buf q vcore vss sampler
cload out vss 60f

.options method=trap
.save v(inp) v(inn) v(out) v(vdd) v(vcore) i(vdd) i(vcore) i(vap) i(van)

.control
let fails = 0

* input capacitance at the operating point, driven in antiphase as from the ring
op
ac lin 1 3.2e9 3.2e9
let cinp = imag(i(vap)/v(inp))/(2*pi*3.2e9)*1e15
let cinn = imag(i(van)/v(inn))/(2*pi*3.2e9)*1e15
set cin_inp_ff = "$&cinp"
set cin_inn_ff = "$&cinn"
destroy all

let period = 1/3.2e9
let tstop = 3e-9 + 6*period*63 + 2*period
tran 1p $&tstop 0 2p
let supply = v(vdd)[0]
let vmid = supply/2
let dif = v(inp) - v(inn)
let delay = vector(63)*0
let rises = vector(63)*0
let falls = vector(63)*0

let k = 0
while k < 63
* three cycles for the bottom plates of units just switched off to settle
  let ts = 3e-9 + 6*period*k + 3*period
  let tir = -1
  let tif = -1
  let tor = -1
  let tof = -1
  let tor2 = -1
  let tof2 = -1
  meas tran tir when dif=0 rise=1 td=$&ts > /dev/null
  meas tran tif when dif=0 fall=1 td=$&tir > /dev/null
  meas tran tor when v(out)=$&vmid rise=1 td=$&tir > /dev/null
  meas tran tof when v(out)=$&vmid fall=1 td=$&tor > /dev/null
  meas tran tor2 when v(out)=$&vmid rise=1 td=$&tof > /dev/null
  meas tran tof2 when v(out)=$&vmid fall=1 td=$&tor2 > /dev/null
  let rise = tor - tir
  let fall = tof - tif
  if tir < 0 | tif < 0 | tor < 0 | tof < 0 | tor2 < 0 | tof2 < 0
*   an edge is missing: keep the last delay and count the code as failed
    let fails = fails + 1
    let rise = 0
    let fall = 0
    if k > 0
      let rise = rises[k-1]
      let fall = falls[k-1]
    end
  else
    if fall < 0
      let fall = fall + period
    end
*   either edge can pass a whole period on its own, so each is unwrapped along the sweep
    if k eq 0
      if rise < fall - period/2
        let rise = rise + period
      end
      if fall < rise - period/2
        let fall = fall + period
      end
    else
      while rise < rises[k-1] - period/2
        let rise = rise + period
      end
      while fall < falls[k-1] - period/2
        let fall = fall + period
      end
    end
  end
  let rises[k] = rise
  let falls[k] = fall
  let delay[k] = (rise + fall)/2*1e12
  if k eq 31
    let duty_pct = ((tof - tor) + (tof2 - tor2))/2/period*100
    let t0 = tir
    let t1 = tir + 2*period
    meas tran ivdd avg i(vdd) from=$&t0 to=$&t1 > /dev/null
    meas tran ivcore avg i(vcore) from=$&t0 to=$&t1 > /dev/null
    let power_mw = -(ivdd*supply + ivcore*v(vcore)[0])*1e3
  end
  let k = k + 1
end

* figures
let step = delay[1,62] - delay[0,61]
let step_max_ps = vecmax(step)
let step_min_ps = vecmin(step)
let delay_ps = delay[31]
let range_neg_ps = delay[31] - delay[0]
let range_pos_ps = delay[62] - delay[31]
let trim_range_ps = min(range_neg_ps, range_pos_ps)
let meas_fails = fails

let code = 0
while code < 63
  let c = code - 31
  let dl = delay[code]
  echo code $&c delay $&dl
  let code = code + 1
end
if meas_fails > 0
  echo error: $&meas_fails codes lack an edge
  let trim_range_ps = 0
  let step_max_ps = 1000
end
echo trim_range_ps = $&trim_range_ps
echo step_max_ps = $&step_max_ps
echo step_min_ps = $&step_min_ps
echo range_neg_ps = $&range_neg_ps
echo range_pos_ps = $&range_pos_ps
echo delay_ps = $&delay_ps
echo duty_pct = $&duty_pct
echo power_mw = $&power_mw
echo cin_inp_ff = $cin_inp_ff
echo cin_inn_ff = $cin_inn_ff
echo meas_fails = $&meas_fails
rusage all
.endc
.end
