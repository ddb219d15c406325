sampler and sclkdrv bench: aperture, decision time, wrong words, clk to q, d input capacitance, power, clk skew

.include header.spice
.include ../../../cells/sampler.spice
.include ../../../cells/sclkdrv.spice

.options method=trap reltol=1e-4 abstol=1e-13 vntol=1e-7

.param tsclk = {1/97.0123e6}
.param tfirst = 1n
.param fd = 3.2e9
.param tphase = {1/fd}
.param tedge = 25p

* mode 0: d0 is a 3.2 GHz clock whose edge at doff is swept (dpol 0 rising, 1 falling)
* mode 1 with dpol 1: d0 alternates every sclk cycle (1 0 1 0) for clk to q and function
* mode 2: d0 to d3 are four phases of one clock at fd, as c0 to c270
.param mode = 0
.param doff = 100p
.param dpol = 0
.param d0delay = {mode == 1 ? tfirst + tsclk/2 : (mode == 2 ? tfirst - 2*tphase : tfirst + doff - 2*tphase)}
.param d0width = {mode == 1 ? tsclk - tedge : tphase/2 - tedge}
.param d0period = {mode == 1 ? 2*tsclk : tphase}

* supplies, one source each so that every block's current is read alone
vvdd vdd_ref 0 {vdd}
vcdrv vcore_drv 0 {vcore}
vc0 vcore0 0 {vcore}
vc1 vcore1 0 {vcore}
vc2 vcore2 0 {vcore}
vc3 vcore3 0 {vcore}

* sclk from the die, 200 ohm and 50 ps edges
vsclk sclk_src 0 pulse(0 {vcore} {tfirst} 50p 50p {tsclk/2-50p} {tsclk})
rsclk sclk_src sclk 200
xdrv sclk clk vcore_drv 0 sclkdrv

* star route to the four clk pins, 50 um of 0.2 um metal each (26 ohm, 10 fF)
cr0 clk 0 2.5f
cr1 clk 0 2.5f
cr2 clk 0 2.5f
cr3 clk 0 2.5f
rr0 clk clk0 26
rr1 clk clk1 26
rr2 clk clk2 26
rr3 clk clk3 26
cp0 clk0 0 5f
cp1 clk1 0 5f
cp2 clk2 0 5f
cp3 clk3 0 5f

* phase pins, 200 ohm and 25 ps edges
vd0 d0_src 0 pulse({dpol*vdd} {(1-dpol)*vdd} {d0delay} {tedge} {tedge} {d0width} {d0period})
vd1 d1_src 0 pulse(0 {vdd} {tfirst-2*tphase+tphase/4} {tedge} {tedge} {tphase/2-tedge} {tphase})
vd2 d2_src 0 pulse(0 {vdd} {tfirst-2*tphase+tphase/2} {tedge} {tedge} {tphase/2-tedge} {tphase})
vd3 d3_src 0 pulse(0 {vdd} {tfirst-2*tphase+3*tphase/4} {tedge} {tedge} {tphase/2-tedge} {tphase})
rd0 d0_src d0 200
rd1 d1_src d1 200
rd2 d2_src d2 200
rd3 d3_src d3 200

* samplers, q loaded by a standard-cell input
x0 d0 clk0 q0 vcore0 0 sampler
x1 d1 clk1 q1 vcore1 0 sampler
x2 d2 clk2 q2 vcore2 0 sampler
x3 d3 clk3 q3 vcore3 0 sampler
cq0 q0 0 5f
cq1 q1 0 5f
cq2 q2 0 5f
cq3 q3 0 5f

.control
set failed = 0
set failed4 = 0
let tsclk = 1/97.0123e6
let tfirst = 1e-9

* the aperture runs stop 1.5 ns after the sampling edge and read the set-reset latch, which
* q copies at the falling edge (checked on all four samplers in the four-cycle run below)
let tstop = tfirst + 1.7e-9
let tread = tstop - 0.05e-9
set tstop = "$&tstop"
set tread = "$&tread"

* clk pin delay from the sclk source, to centre the bisection bracket
alterparam mode = 0
reset
tran 0.5p 1.6n 0 1p
let vh = v(vcore0)[0]/2
let tclk = -1
meas tran tclk when v(clk0)=$&vh rise=1
if tclk lt 0
  echo "error: no clk edge"
  quit 1
end
let lo = tclk - tfirst - 70e-12
let hi = tclk - tfirst + 60e-12
set lo0 = "$&lo"
set hi0 = "$&hi"

set lo1 = "$&lo"
set hi1 = "$&hi"
destroy all

* aperture by bisection of the d0 edge time, rising then falling
foreach pol 0 1
  alterparam mode = 0
  alterparam dpol = $pol
  if $pol = 0
    set lo = $lo0
    set hi = $hi0
  else
    set lo = $lo1
    set hi = $hi1
  end
  set step = 0
  set slo = -1
  set shi = -1
  set found = 1
  while $step lt 14
    if $step = 0
      set off = $lo
    else
      if $step = 1
        set off = $hi
      else
        let mid = ($lo + $hi)/2
        set off = "$&mid"
      end
    end
    alterparam doff = $off
    reset
    tran 0.5p $tstop 0 1p
    let vh = v(vcore0)[0]/2
    let qval = -1
    meas tran qval find v(x0.qm) at=$tread
    let bit = qval gt vh
    echo "bisection $pol $step $off $&bit"
    if $step = 0
      set slo = "$&bit"
    else
      if $step = 1
        set shi = "$&bit"
        if $shi = $slo
          echo "error: q0 does not change over the bracket (polarity $pol)"
          set failed = 1
          set found = 0
          destroy all
          break
        end
      else
        if bit = $slo
          set lo = $off
        else
          set hi = $off
        end
      end
    end
    destroy all
    let span = $hi - $lo
    if span lt 0.05e-12
      break
    end
    let next = $step + 1
    set step = "$&next"
  end

  if $found = 0
    continue
  end
  let spanps = ($hi - $lo)*1e12
  if $pol = 0
    set span_rise = "$&spanps"
  else
    set span_fall = "$&spanps"
  end

  * final run at the midpoint: edge times at the pins and decision time
  let mid = ($lo + $hi)/2
  set midv = "$&mid"
  alterparam doff = $midv
  reset
  tran 0.5p $tstop 0 1p
  let vh = v(vcore0)[0]/2
  let dh = v(vdd_ref)[0]/2
  let dlo = 0.4*dh
  let dhi = 1.6*dh
  let tclk = -1
  let tdata = -1
  let d20 = -1
  let d80 = -1
  meas tran tclk when v(clk0)=$&vh rise=1
  if $pol = 0
    meas tran tdata when v(d0)=$&dh rise=3
    meas tran d20 when v(d0)=$&dlo rise=3
    meas tran d80 when v(d0)=$&dhi rise=3
  else
    meas tran tdata when v(d0)=$&dh fall=3
    meas tran d20 when v(d0)=$&dhi fall=3
    meas tran d80 when v(d0)=$&dlo fall=3
  end
  if tclk lt 0 or tdata lt 0 or d20 lt 0 or d80 lt 0
    echo "error: aperture edges not found (polarity $pol)"
    set failed = 1
  end
  let aperture = (tdata - tclk)*1e12
  let slew = 1.2*dh/(d80 - d20)*1e-12*1e3
  if $pol = 0
    set ap_rise = "$&aperture"
    set slew_rise = "$&slew"
    set lo_rise = $lo
    set hi_rise = $hi
  else
    set ap_fall = "$&aperture"
    set slew_fall = "$&slew"
  end
  destroy all

  * decision time of the sense amplifier against distance from the aperture
  foreach delta 0.01e-12 0.1e-12 1e-12 10e-12
    if $pol = 1
      break
    end
    let off = mid - $delta
    set offv = "$&off"
    alterparam doff = $offv
    reset
    tran 0.5p $tstop 0 1p
    let vh = v(vcore0)[0]/2
    let sad = abs(v(x0.setb) - v(x0.rstb))
    let tclk = -1
    let tdec = -1
    meas tran tclk when v(clk0)=$&vh rise=1
    meas tran tdec when sad=$&vh rise=1
    if tclk lt 0 or tdec lt 0
      echo "error: no decision at delta $delta (polarity $pol)"
      set failed = 1
    end
    let dec = (tdec - tclk)*1e12
    echo "decision $pol $delta $&dec"
    if $pol = 0
      if $delta = 0.01e-12
        set dec001 = "$&dec"
      end
      if $delta = 0.1e-12
        set dec01 = "$&dec"
      end
      if $delta = 1e-12
        set dec1 = "$&dec"
      end
      if $delta = 10e-12
        set dec10 = "$&dec"
      end
    end
    destroy all
  end
end

* wrong words: four phases at 3.2 and 2.4 GHz against 40 sclk cycles, whose edges walk
* over the phase period. The expected bit is the d level at the clk pin edge plus the
* aperture of the nearer d edge's polarity, and samples within 3 ps of that instant are left out.
set apr = 40
set apf = 30
if $?ap_rise
  set apr = $ap_rise
end
if $?ap_fall
  set apf = $ap_fall
end
let ncyc = 40
set failedw = 0
set cinwin = -1
foreach freq 3.2e9 2.4e9
  alterparam mode = 2
  alterparam dpol = 0
  alterparam fd = $freq
  reset
  let tlong = tfirst + ncyc*tsclk + 1.5e-9
  set tlong = "$&tlong"
  option reltol=1e-3
  tran 1p $tlong 0 5p
  option reltol=1e-4
  let vh = v(vcore0)[0]/2
  let dh = v(vdd_ref)[0]/2
  let tph = 1/$freq
  let td0 = tfirst - 2*tph
  let wrong = 0
  let total = 0
  let skipped = 0
  let k = 1
  while k le ncyc
    let tr = -1
    let tf = -1
    meas tran tr when v(clk0)=$&vh rise=$&k
    meas tran tf when v(clk0)=$&vh fall=$&k
    if tr lt 0 or tf lt tr
      echo "error: clk edge $&k not found ($freq)"
      set failedw = 1
      break
    end
    let tq = tf + 1e-9
    let skip = 0
    let bad = 0
    let word = 0
    let expected = 0
    let weight = 1
    foreach i 0 1 2 3
      let ta = tr + $apr*1e-12
      let tb = tr + $apf*1e-12
      let a = -1
      let b = -1
      let r1 = -1
      let r2 = -1
      let f1 = -1
      let f2 = -1
      let qv = -1
      meas tran a find v(d$i) at=$&ta
      meas tran b find v(d$i) at=$&tb
      let tt = ta - 3e-12
      meas tran r1 find v(d$i) at=$&tt
      let tt = ta + 3e-12
      meas tran r2 find v(d$i) at=$&tt
      let tt = tb - 3e-12
      meas tran f1 find v(d$i) at=$&tt
      let tt = tb + 3e-12
      meas tran f2 find v(d$i) at=$&tt
      meas tran qv find v(q$i) at=$&tq
      if a lt -0.1 or b lt -0.1 or r1 lt -0.1 or r2 lt -0.1 or f1 lt -0.1 or f2 lt -0.1 or qv lt -0.1
        echo "error: d or q level not found at sample $&k ($freq)"
        set failedw = 1
      end
      let a = a gt dh
      let b = b gt dh
      if $apr gt $apf
        let e = (a + b) gt 0
      else
        let e = (a + b) gt 1
      end
      let near = (r1 lt dh)*(r2 gt dh) + (f1 gt dh)*(f2 lt dh)
      if near gt 0
        let skip = 1
      end
      let bit = qv gt vh
      if bit ne e
        let bad = 1
      end
      let word = word + bit*weight
      let expected = expected + e*weight
      let weight = 2*weight
    end

    * d0 charge on a rising edge that starts inside the input window
    if $cinwin = -1
      let n = ceil((tr - td0)/tph)
      let te = td0 + n*tph
      if te lt tr + 30e-12
        let ts = te - 5e-12
        let tz = te + 100e-12
        let qin = 0
        meas tran qin integ i(vd0) from=$&ts to=$&tz
        let cw = abs(qin)/v(vdd_ref)[0]*1e15
        let tw = (te - tr)*1e12
        set cinwin = "$&cw"
        set cinwin_at = "$&tw"
      end
    end

    if skip eq 1
      let skipped = skipped + 1
    else
      let total = total + 1
      if bad eq 1
        let wrong = wrong + 1
        echo "wrong word at sample $&k ($freq): read $&word expected $&expected"
      end
    end
    let k = k + 1
  end
  echo "progress: $freq wrong $&wrong of $&total, $&skipped left out"
  if $freq = 2.4e9
    set wrong24 = "$&wrong"
    set total24 = "$&total"
    set skip24 = "$&skipped"
  else
    set wrong32 = "$&wrong"
    set total32 = "$&total"
    set skip32 = "$&skipped"
  end
  destroy all
end
alterparam fd = 3.2e9

* four sclk cycles: clk to q, function, power, skew, d input charge
alterparam mode = 1
alterparam dpol = 1
reset
let tlong = tfirst + 4*tsclk + 1e-9
set tlong = "$&tlong"
tran 0.5p $tlong 0 2p
let vh = v(vcore0)[0]/2
let dh = v(vdd_ref)[0]/2
let vc = v(vcore0)[0]
let vd = v(vdd_ref)[0]

let tcf2 = -1
let tcf3 = -1
let tqf = -1
let tqr = -1
meas tran tcf2 when v(clk0)=$&vh fall=2
meas tran tcf3 when v(clk0)=$&vh fall=3
meas tran tqf when v(q0)=$&vh fall=1 td=$&tcf2
meas tran tqr when v(q0)=$&vh rise=1 td=$&tcf3
if tcf2 lt 0 or tcf3 lt 0 or tqf lt tcf2 or tqr lt tcf3
  echo "error: clk to q edges not found"
  set failed4 = 1
end
let ctoq_fall = (tqf - tcf2)*1e12
let ctoq_rise = (tqr - tcf3)*1e12
let ctoq = ctoq_fall
if ctoq_rise gt ctoq_fall
  let ctoq = ctoq_rise
end

* q0 must read 1 0 1 0 after the four falling edges
let errors = 0
foreach k 1 2 3 4
  let tf = -1
  meas tran tf when v(clk0)=$&vh fall=$k
  let qv = -1
  let tat = tf + 1e-9
  meas tran qv find v(q0) at=$&tat
  let expect = 0
  if $k eq 1 or $k eq 3
    let expect = 1
  end
  let bit = qv gt vh
  if tf lt 0 or bit ne expect
    let errors = errors + 1
  end
end
if errors gt 0
  echo "error: q0 pattern wrong in $&errors cycles"
  set failed4 = 1
end

* samplers 1 to 3 take running 3.2 GHz clocks: the latch must hold from 1 ns after the
* rising edge to the falling edge while d keeps toggling, and q must copy it there; near its
* aperture the amplifier takes up to 0.85 ns at slow
let holderrors = 0
foreach k 1 2 3 4
  let tr = -1
  let tf = -1
  meas tran tr when v(clk0)=$&vh rise=$k
  meas tran tf when v(clk0)=$&vh fall=$k
  let ta = tr + 1e-9
  let tb = tf - 0.05e-9
  let tc = tf + 1e-9
  let early = -1
  let late = -1
  let qv = -1
  meas tran early find v(x1.qm) at=$&ta
  meas tran late find v(x1.qm) at=$&tb
  meas tran qv find v(q1) at=$&tc
  let b1 = early gt vh
  let b2 = late gt vh
  let b3 = qv gt vh
  if tr lt 0 or tf lt 0 or early lt -0.1 or b1 ne b2 or b2 ne b3
    let holderrors = holderrors + 1
  end
  let early = -1
  let late = -1
  let qv = -1
  meas tran early find v(x2.qm) at=$&ta
  meas tran late find v(x2.qm) at=$&tb
  meas tran qv find v(q2) at=$&tc
  let b1 = early gt vh
  let b2 = late gt vh
  let b3 = qv gt vh
  if tr lt 0 or tf lt 0 or early lt -0.1 or b1 ne b2 or b2 ne b3
    let holderrors = holderrors + 1
  end
  let early = -1
  let late = -1
  let qv = -1
  meas tran early find v(x3.qm) at=$&ta
  meas tran late find v(x3.qm) at=$&tb
  meas tran qv find v(q3) at=$&tc
  let b1 = early gt vh
  let b2 = late gt vh
  let b3 = qv gt vh
  if tr lt 0 or tf lt 0 or early lt -0.1 or b1 ne b2 or b2 ne b3
    let holderrors = holderrors + 1
  end
end
if holderrors gt 0
  echo "error: latch or retiming lost a sample $&holderrors times"
  set failed4 = 1
end

* power over cycles 2 to 4
let ta = tfirst + tsclk
let tb = tfirst + 4*tsclk
let i0 = 0
let i1 = 0
let i2 = 0
let i3 = 0
let idrv = 0
meas tran i0 avg i(vc0) from=$&ta to=$&tb
meas tran i1 avg i(vc1) from=$&ta to=$&tb
meas tran i2 avg i(vc2) from=$&ta to=$&tb
meas tran i3 avg i(vc3) from=$&ta to=$&tb
meas tran idrv avg i(vcdrv) from=$&ta to=$&tb
let psamp = vector(4)
let psamp[0] = -vc*i0*1e3
let psamp[1] = -vc*i1*1e3
let psamp[2] = -vc*i2*1e3
let psamp[3] = -vc*i3*1e3
let psampmax = vecmax(psamp)
let psampmean = mean(psamp)
let pdrv = -vc*idrv*1e3
if psampmax le 0 or pdrv le 0
  echo "error: supply currents not found"
  set failed4 = 1
end

* skew of the four clk pins on rising edges 2 to 4, and the pin slew
let skew = 0
foreach k 2 3 4
  let t0 = -1
  let t1 = -1
  let t2 = -1
  let t3 = -1
  meas tran t0 when v(clk0)=$&vh rise=$k
  meas tran t1 when v(clk1)=$&vh rise=$k
  meas tran t2 when v(clk2)=$&vh rise=$k
  meas tran t3 when v(clk3)=$&vh rise=$k
  if t0 lt 0 or t1 lt 0 or t2 lt 0 or t3 lt 0
    echo "error: clk pin edge $k not found"
    set failed4 = 1
  end
  let edges = vector(4)
  let edges[0] = t0
  let edges[1] = t1
  let edges[2] = t2
  let edges[3] = t3
  let spread = (vecmax(edges) - vecmin(edges))*1e12
  if spread gt skew
    let skew = spread
  end
end
let clo = 0.4*vh
let chi = 1.6*vh
let c20 = -1
let c80 = -1
let cf20 = -1
let cf80 = -1
meas tran c20 when v(clk0)=$&clo rise=2
meas tran c80 when v(clk0)=$&chi rise=2
meas tran cf80 when v(clk0)=$&chi fall=2
meas tran cf20 when v(clk0)=$&clo fall=2
if c20 lt 0 or c80 lt 0 or cf20 lt 0 or cf80 lt 0
  echo "error: clk slew edges not found"
  set failed4 = 1
end
let clkrise = (c80 - c20)*1e12
let clkfall = (cf20 - cf80)*1e12

* d input charge: d1 rising edges during evaluation, after it while clk is still high,
* and while clk is low (cycle 2)
let tph = 1/3.2e9
let td1 = tfirst - 2*tph + tph/4
let cin = vector(3)
let j = 0
foreach target 0.4e-9 2.0e-9 6.5e-9
  let tt = tfirst + tsclk + $target
  let kk = ceil((tt - td1)/tph)
  let ts = td1 + kk*tph - 5e-12
  let te = ts + 100e-12
  let qin = 0
  meas tran qin integ i(vd1) from=$&ts to=$&te
  let cin[j] = abs(qin)/vd*1e15
  let j = j + 1
end
if vecmin(cin) le 0
  echo "error: d input charge not found"
  set failed4 = 1
end
let cinmax = vecmax(cin)
let cineval = cin[0]
let cinhigh = cin[1]
let cinlow = cin[2]

* time-weighted load over one sclk period, with the evaluation counted for its first nanosecond
let teval = 1e-9
let cinmean = (cineval*teval + cinhigh*(tsclk/2 - teval) + cinlow*tsclk/2)/tsclk

* figures that were found are printed even when another part failed; the exit status tells
if $?ap_rise
  echo "aperture_rise_ps = $ap_rise"
  echo "d_slew_rise_mv_ps = $slew_rise"
  echo "bracket_rise_ps = $span_rise"
  echo "decision_ps_at_0p01ps = $dec001"
  echo "decision_ps_at_0p1ps = $dec01"
  echo "decision_ps_at_1ps = $dec1"
  echo "decision_ps_at_10ps = $dec10"
  let tau = ($dec001 - $dec01)/ln(10)
  echo "tau_ps = $&tau"
  let thold = (tsclk/2)*1e12
  let window = 2*0.01*exp(-(thold - $dec001)/tau)
  echo "window_ps = $&window"
end
if $?wrong24 and $?wrong32
  echo "wrong_words_2g4 = $wrong24"
  echo "words_total_2g4 = $total24"
  echo "words_left_out_2g4 = $skip24"
  echo "wrong_words_3g2 = $wrong32"
  echo "words_total_3g2 = $total32"
  echo "words_left_out_3g2 = $skip32"
  let wsum = $wrong24 + $wrong32
  let tsum = $total24 + $total32
  echo "wrong_words = $&wsum"
  echo "words_total = $&tsum"
end
if $cinwin ne -1
  echo "cin_d_window_ff = $cinwin"
  echo "cin_d_window_edge_ps = $cinwin_at"
end
if $?ap_fall
  echo "aperture_fall_ps = $ap_fall"
  echo "d_slew_fall_mv_ps = $slew_fall"
  echo "bracket_fall_ps = $span_fall"
end
if $failed4 = 0
  echo "clk_to_q_ps = $&ctoq"
  echo "clk_to_q_rise_ps = $&ctoq_rise"
  echo "clk_to_q_fall_ps = $&ctoq_fall"
  echo "cin_d_ff = $&cinmax"
  echo "cin_d_mean_ff = $&cinmean"
  echo "cin_d_evaluating_ff = $&cineval"
  echo "cin_d_clk_high_ff = $&cinhigh"
  echo "cin_d_clk_low_ff = $&cinlow"
  echo "power_sampler_mw = $&psampmax"
  echo "power_sampler_mean_mw = $&psampmean"
  echo "power_sclkdrv_mw = $&pdrv"
  echo "clk_skew_ps = $&skew"
  echo "clk_rise_ps = $&clkrise"
  echo "clk_fall_ps = $&clkfall"
end
if $?wrong24 and $?wrong32
  if $wrong24 ne 0 or $wrong32 ne 0
    set failedw = 1
  end
else
  set failedw = 1
end
if $failed = 1 or $failed4 = 1 or $failedw = 1
  echo "sampler bench failed"
  quit 1
end
quit 0
.endc

.end
