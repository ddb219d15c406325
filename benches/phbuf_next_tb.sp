phbuf_next testbench: every code settled from its own operating point, rising edges, duty cycle, slew, power and bias settling at 3.2 GHz
.include header.spice
.include ../../../../cells/phbuf_next/phbuf_next.spice
.include ../../../cells/sampler.spice
.include ../../../cells/sclkdrv.spice

.param freq=3.2e9
.param code=0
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

* trim code from the logic, static from the operating point on, behind 200 ohm
.func bit(c, b) {floor((c+64)/pow(2, b)) - 2*floor((c+64)/pow(2, b+1))}
vt0 u0 0 {vcore*bit(code, 0)}
vt1 u1 0 {vcore*bit(code, 1)}
vt2 u2 0 {vcore*bit(code, 2)}
vt3 u3 0 {vcore*bit(code, 3)}
vt4 u4 0 {vcore*bit(code, 4)}
vt5 u5 0 {vcore*bit(code, 5)}
rt0 u0 trim0 200
rt1 u1 trim1 200
rt2 u2 trim2 200
rt3 u3 trim3 200
rt4 u4 trim4 200
rt5 u5 trim5 200

x1 inp inn trim0 trim1 trim2 trim3 trim4 trim5 out vdd vcore vss phbuf_next

* sampler with its clock driver held, and 60 fF of route
xsclk vss sclk_buf vcore vss sclkdrv
xsampler out sclk_buf q vcore vss sampler
cload out vss 60f

.options method=trap
.save v(inp) v(inn) v(out) v(vdd) v(vcore) i(vdd) i(vcore) i(vap) i(van) v(x1.za) v(x1.zb) v(x1.qd) v(x1.pd)

.control
set num_threads=1
let fails = 0
let period = 1/3.2e9

* input capacitance at the operating point of code 0, driven in antiphase as from the ring
op
ac lin 1 3.2e9 3.2e9
let cinp = imag(i(vap)/v(inp))/(2*pi*3.2e9)*1e15
let cinn = imag(i(van)/v(inn))/(2*pi*3.2e9)*1e15
set cin_inp_ff = "$&cinp"
set cin_inn_ff = "$&cinn"
destroy all

* Each code starts from its own operating point, where its off plates sit at their DC level as
* after a long hold. A code read soon after a change still carries the switches' kick on those plates.
let nread = 20
let drift_limit = 0.05
let tstop = 0.2e-9 + (nread + 4)*period
let delay = vector(63)*0
let duty = vector(63)*0
let drift = vector(63)*0
let rise = vector(nread + 2)*0
let high = vector(nread + 2)*0
let k = 0
while k < 63
  let c = k - 31
  alterparam code = $&c
  reset
* periods nread and nread + 1 are read, periods nread - 4 and nread - 3 must agree with them
  tran 1p $&tstop 0 2p
  let supply = v(vdd)[0]
  let vmid = supply/2
  let dif = v(inp) - v(inn)

* rising-edge delay and duty cycle period by period, every period at code 0 for the settling
  let n = nread - 4
  if k eq 31
    let n = 0
  end
  while n < nread + 2
    let ts = 0.2e-9 + n*period
    let tir = -1
    let tor = -1
    let tof = -1
    let tor2 = -1
    meas tran tir when dif=0 rise=1 td=$&ts > /dev/null
    meas tran tor when v(out)=$&vmid rise=1 td=$&tir > /dev/null
    meas tran tof when v(out)=$&vmid fall=1 td=$&tor > /dev/null
    meas tran tor2 when v(out)=$&vmid rise=1 td=$&tof > /dev/null
    if tir < 0 | tor < 0 | tof < 0 | tor2 < 0
      let fails = fails + 1
    end
    let rise[n] = (tor - tir)*1e12
    let high[n] = (tof - tor)/(tor2 - tor)*100
    if n eq nread
      let tread = tir
    end
    let n = n + 1
  end

* each period unwrapped against the code before, where an edge passes a whole period
  let ref = rise[nread]
  if k > 0
    let ref = delay[k-1]
  end
  let n = nread - 4
  if k eq 31
    let n = 0
  end
  while n < nread + 2
    while rise[n] < ref - period*1e12/2
      let rise[n] = rise[n] + period*1e12
    end
    while rise[n] > ref + period*1e12/2
      let rise[n] = rise[n] - period*1e12
    end
    let n = n + 1
  end
  let read = (rise[nread] + rise[nread + 1])/2
  let early = (rise[nread - 4] + rise[nread - 3])/2
  let drift[k] = abs(read - early)
  let delay[k] = read
  let duty[k] = (high[nread] + high[nread + 1])/2

  if k eq 31
*   bias settling, every period against the two read
    let settle_ns = 0
    let n = 0
    while n < nread + 2
      if abs(rise[n] - read) > 0.2 | abs(high[n] - duty[k]) > 0.1
        let settle_ns = (0.2e-9 + (n + 1)*period)*1e9
      end
      let n = n + 1
    end
    set settle_ns = "$&settle_ns"
    set settled_delay_ps = "$&read"
    let duty_read = duty[k]
    set settled_duty_pct = "$&duty_read"

    let v20 = 0.2*supply
    let v80 = 0.8*supply
    let r20 = -1
    let r80 = -1
    let f80 = -1
    let f20 = -1
    meas tran r20 when v(out)=$&v20 rise=1 td=$&tread > /dev/null
    meas tran r80 when v(out)=$&v80 rise=1 td=$&r20 > /dev/null
    meas tran f80 when v(out)=$&v80 fall=1 td=$&r80 > /dev/null
    meas tran f20 when v(out)=$&v20 fall=1 td=$&f80 > /dev/null
    if r20 < 0 | r80 < 0 | f20 < 0 | f80 < 0
      let fails = fails + 1
    end
    let slew_mv_per_ps = 0.6*supply/max(r80 - r20, f20 - f80)*1e-9
    let t0 = tread
    let t1 = tread + 2*period
    meas tran ivdd avg i(vdd) from=$&t0 to=$&t1 > /dev/null
    meas tran ivcore avg i(vcore) from=$&t0 to=$&t1 > /dev/null
    let power_mw = -(ivdd*supply + ivcore*v(vcore)[0])*1e3
    set slew_mv_per_ps = "$&slew_mv_per_ps"
    set power_mw = "$&power_mw"

*   time constant of every node after the conversion, 10 to 90% of the rail over 2.2
    let v10 = 0.1*supply
    let v90 = 0.9*supply
    let tau_max_ps = 0
    foreach node x1.za x1.zb x1.qd x1.pd out
      let a10 = -1
      let a90 = -1
      let b90 = -1
      let b10 = -1
      meas tran a10 when v($node)=$&v10 rise=1 td=$&tread > /dev/null
      meas tran a90 when v($node)=$&v90 rise=1 td=$&a10 > /dev/null
      meas tran b90 when v($node)=$&v90 fall=1 td=$&a90 > /dev/null
      meas tran b10 when v($node)=$&v10 fall=1 td=$&b90 > /dev/null
      if a10 < 0 | a90 < 0 | b90 < 0 | b10 < 0
        let fails = fails + 1
      end
      let tau_rise = (a90 - a10)/2.2*1e12
      let tau_fall = (b10 - b90)/2.2*1e12
      echo node $node tau_rise_ps $&tau_rise tau_fall_ps $&tau_fall
      let tau_max_ps = max(tau_max_ps, max(tau_rise, tau_fall))
    end
    set tau_max_ps = "$&tau_max_ps"
  end
  destroy $curplot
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
let duty_pct = duty[31]
let duty_min_pct = vecmin(duty)
let duty_max_pct = vecmax(duty)
let drift_max_ps = vecmax(drift)
let meas_fails = fails
let unsettled_codes = 0
let code = 0
while code < 63
  let c = code - 31
  let dl = delay[code]
  let dt = duty[code]
  let dr = drift[code]
  echo code $&c delay $&dl duty $&dt drift $&dr
  if drift[code] > drift_limit
    let unsettled_codes = unsettled_codes + 1
  end
  let code = code + 1
end
if meas_fails > 0
  echo error: $&meas_fails measurements lack an edge
end
if unsettled_codes > 0
  echo error: $&unsettled_codes codes moved by more than $&drift_limit ps over their last four periods
end
if meas_fails > 0 | unsettled_codes > 0
  let trim_range_ps = 0
  let step_max_ps = 1000
end
echo delay_ps = $&delay_ps
echo step_max_ps = $&step_max_ps
echo step_min_ps = $&step_min_ps
echo range_neg_ps = $&range_neg_ps
echo range_pos_ps = $&range_pos_ps
echo trim_range_ps = $&trim_range_ps
echo duty_pct = $&duty_pct
echo duty_min_pct = $&duty_min_pct
echo duty_max_pct = $&duty_max_pct
echo slew_mv_per_ps = $slew_mv_per_ps
echo power_mw = $power_mw
echo tau_max_ps = $tau_max_ps
echo settle_ns = $settle_ns
echo settled_delay_ps = $settled_delay_ps
echo settled_duty_pct = $settled_duty_pct
echo cin_inp_ff = $cin_inp_ff
echo cin_inn_ff = $cin_inn_ff
echo drift_max_ps = $&drift_max_ps
echo unsettled_codes = $&unsettled_codes
echo meas_fails = $&meas_fails
rusage totcputime
.endc
.end
