phbuf testbench: trim sweep, duty cycle, slew, power and input capacitance
.include header.spice
.include ../../../cells/phbuf.spice

.param freq=2.4e9
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0
.param vcm={vdd-0.15}

* supplies
vdd vdd 0 {vdd}
vcore vcore 0 {vcore}
vss vss 0 0

* ring output stand-in: 300 mV single-ended sine pair behind 200 ohm
vip sp 0 dc {vcm} ac 1 sin({vcm} 0.15 {freq} 0 0 0)
vin sn 0 dc {vcm} ac 1 180 sin({vcm} -0.15 {freq} 0 0 0)
rip sp inp 200
rin sn inn 200

* static trim code from the logic
vt0 u0 0 {vcore*b0}
vt1 u1 0 {vcore*b1}
vt2 u2 0 {vcore*b2}
vt3 u3 0 {vcore*b3}
vt4 u4 0 {vcore*b4}
vt5 u5 0 {vcore*b5}
rt0 u0 trim0 200
rt1 u1 trim1 200
rt2 u2 trim2 200
rt3 u3 trim3 200
rt4 u4 trim4 200
rt5 u5 trim5 200

x1 inp inn trim0 trim1 trim2 trim3 trim4 trim5 out vdd vcore vss phbuf

* sampler gate stand-in and repeater route
xsampler 0 out 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
cload out 0 60f

.options method=trap
.tran 1p 5.5n 0 1p

.control

* input capacitance at the operating point, differential drive as from the ring
op
ac lin 1 2.4e9 2.4e9
let yin = (v(sp) - v(inp)) / 200 / v(inp)
let cin = imag(yin) / (2*pi*2.4e9) * 1e15
set cin_inp_ff = "$&cin"
let yinn = (v(sn) - v(inn)) / 200 / v(inn)
let cinn = imag(yinn) / (2*pi*2.4e9) * 1e15
set cin_inn_ff = "$&cinn"
destroy all

* every code at 2.4 GHz, then eleven codes at 3.2 GHz for range and monotonicity
let codes = vector(63) - 31
let delay24 = vector(63) * 0
let duty24 = vector(63) * 0
* compose reads a leading minus as subtraction, so the list is offset by 64
compose codes32 values 33 40 48 56 63 64 65 72 80 88 95
let codes32 = codes32 - 64
let delay32 = vector(11) * 0
let duty32 = vector(11) * 0
let power24_mw = 0
let power32_mw = 0
let slew24 = 0
let skew24_pct = 0
let skew32_pct = 0
let vdd_ma = 0
let fails = 0

let pass = 0
while pass < 2
  if pass eq 0
    alterparam freq = 2.4e9
    let ncode = 63
  else
    alterparam freq = 3.2e9
    let ncode = 11
  end
  let k = 0
  while k < ncode
    if pass eq 0
      let code = codes[k]
    else
      let code = codes32[k]
    end
    let c = code + 64
    let bits = vector(6)
    let bit = 0
    while bit < 6
      let bits[bit] = c - 2*floor(c/2)
      let c = floor(c/2)
      let bit = bit + 1
    end
    let x = bits[0]
    alterparam b0 = $&x
    let x = bits[1]
    alterparam b1 = $&x
    let x = bits[2]
    alterparam b2 = $&x
    let x = bits[3]
    alterparam b3 = $&x
    let x = bits[4]
    alterparam b4 = $&x
    let x = bits[5]
    alterparam b5 = $&x
    reset
    run

*   six cycles after 2.5 ns of settling
    let supply = v(vdd)[0]
    let vmid = supply/2
    let v20 = 0.2*supply
    let v80 = 0.8*supply
    let dif = v(inp) - v(inn)
    let sumr = 0
    let sumf = 0
    let sumh = 0
    let sumtr = 0
    let sumtf = 0
    let n = 1
    while n <= 6
      let tir = -1
      let tor = -1
      let tif = -1
      let tof = -1
      let r20 = -1
      let r80 = -1
      let f20 = -1
      let f80 = -1
      meas tran tir when dif=0 rise=$&n td=2.5n > /dev/null
      if n eq 1
        let tir1 = tir
      end
      meas tran tor when v(out)=$&vmid rise=1 td=$&tir > /dev/null
      meas tran tif when dif=0 fall=1 td=$&tir > /dev/null
      meas tran tof when v(out)=$&vmid fall=1 td=$&tif > /dev/null
      meas tran r20 when v(out)=$&v20 rise=1 td=$&tir > /dev/null
      meas tran r80 when v(out)=$&v80 rise=1 td=$&tir > /dev/null
      meas tran f80 when v(out)=$&v80 fall=1 td=$&tif > /dev/null
      meas tran f20 when v(out)=$&v20 fall=1 td=$&tif > /dev/null
      if tir < 0 | tor < 0 | tif < 0 | tof < 0 | r20 < 0 | r80 < 0 | f20 < 0 | f80 < 0
        let fails = fails + 1
      end
      let sumr = sumr + tor - tir
      let sumf = sumf + tof - tif
      let sumh = sumh + tof - tor
      let sumtr = sumtr + r80 - r20
      let sumtf = sumtf + f20 - f80
      let n = n + 1
    end
    let rate = 5/(tir - tir1)
    let tstart = tir1
    let tend = tir
    meas tran ivdd avg i(vdd) from=$&tstart to=$&tend > /dev/null
    meas tran ivcore avg i(vcore) from=$&tstart to=$&tend > /dev/null
    let delay = (sumr + sumf)/12*1e12
    let duty = sumh/6*rate*100
    if pass eq 0
      let delay24[k] = delay
      let duty24[k] = duty
    else
      let delay32[k] = delay
      let duty32[k] = duty
    end
    if code eq 0
      let power = -(ivdd*supply + ivcore*v(vcore)[0])*1e3
      let skew = (sumr - sumf)/6*rate*100
      if pass eq 0
        let power24_mw = power
        let skew24_pct = skew
        let rise_slew = 0.6*supply/(sumtr/6)*1e-9
        let fall_slew = 0.6*supply/(sumtf/6)*1e-9
        let slew24 = rise_slew
        if fall_slew < rise_slew
          let slew24 = fall_slew
        end
        let vdd_ma = -ivdd*1e3
      else
        let power32_mw = power
        let skew32_pct = skew
      end
    end
    echo code $&code delay $&delay duty $&duty
    destroy $curplot
    let k = k + 1
  end
  let pass = pass + 1
end

* figures
let delay_ps = delay24[31]
let step24 = delay24[1,62] - delay24[0,61]
let step_max_ps = vecmax(step24)
let step_min_ps = vecmin(step24)
let range_neg_ps = delay24[31] - delay24[0]
let range_pos_ps = delay24[62] - delay24[31]
let duty_pct = duty24[31]
let duty_min_pct = vecmin(duty24)
let duty_max_pct = vecmax(duty24)
let step32 = delay32[1,10] - delay32[0,9]
let monotonic_min_3g2_ps = vecmin(step32)
let delay_3g2_ps = delay32[5]
let range_neg_3g2_ps = delay32[5] - delay32[0]
let range_pos_3g2_ps = delay32[10] - delay32[5]
let duty_3g2_pct = duty32[5]
let duty_min_3g2_pct = vecmin(duty32)
let duty_max_3g2_pct = vecmax(duty32)
let slew_mv_per_ps = slew24
let power_mw = power24_mw
let power_3g2_mw = power32_mw
let rise_fall_pct = skew24_pct
let rise_fall_3g2_pct = skew32_pct
let meas_fails = fails

echo delay_ps = $&delay_ps
echo step_max_ps = $&step_max_ps
echo step_min_ps = $&step_min_ps
echo range_neg_ps = $&range_neg_ps
echo range_pos_ps = $&range_pos_ps
echo duty_pct = $&duty_pct
echo duty_min_pct = $&duty_min_pct
echo duty_max_pct = $&duty_max_pct
echo rise_fall_pct = $&rise_fall_pct
echo slew_mv_per_ps = $&slew_mv_per_ps
echo power_mw = $&power_mw
echo vdd_ma = $&vdd_ma
echo delay_3g2_ps = $&delay_3g2_ps
echo monotonic_min_3g2_ps = $&monotonic_min_3g2_ps
echo range_neg_3g2_ps = $&range_neg_3g2_ps
echo range_pos_3g2_ps = $&range_pos_3g2_ps
echo duty_3g2_pct = $&duty_3g2_pct
echo duty_min_3g2_pct = $&duty_min_3g2_pct
echo duty_max_3g2_pct = $&duty_max_3g2_pct
echo rise_fall_3g2_pct = $&rise_fall_3g2_pct
echo power_3g2_mw = $&power_3g2_mw
echo cin_inp_ff = $cin_inp_ff
echo cin_inn_ff = $cin_inn_ff
echo meas_fails = $&meas_fails
.endc
.end
