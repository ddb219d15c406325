div2 testbench: two div2 in series from the ring's I outputs, div2dummy on Q
.include header.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../../cells/div2.spice
.include ../../../cells/div2dummy.spice
.include ../../../cells/divn.spice

.param fin=3.2g amp=0.15 kick=0
.param vcm={vdd-0.4}

* ring range, band 0 to the top band with vctrl at the pump's rail, chosen by the passive corner
.param ring_low={cap_cpara < 0.95 ? 1.9e9 : (cap_cpara > 1.05 ? 1.4e9 : 1.6e9)}
.param ring_high={cap_cpara < 0.95 ? 7.0e9 : (cap_cpara > 1.05 ? 4.3e9 : 5.4e9)}
.csparam low_value={ring_low}
.csparam high_value={ring_high}

* one supply per cell for its current
vfirst vdd_first 0 {vdd}
vsecond vdd_second 0 {vdd}
vdummy vdd_dummy 0 {vdd}
vcore vcore 0 {vcore}
vss vss 0 0

* ring outputs as sines at the ring's level, 300 mV peak to peak each side about 1.1 V at tt
vip ip_src 0 dc {vcm} sin({vcm} {amp} {fin} 0 0 0)
vin in_src 0 dc {vcm} sin({vcm} {amp} {fin} 0 0 180)
rip ip_src clkp 200
rin in_src clkn 200
vqp qp_src 0 dc {vcm} sin({vcm} {amp} {fin} 0 0 90)
vqn qn_src 0 dc {vcm} sin({vcm} {amp} {fin} 0 0 270)
rqp qp_src dclkp 200
rqn qn_src dclkn 200

xfirst clkp clkn mid_p mid_n vdd_first vss div2
xsecond mid_p mid_n out_p out_n vdd_second vss div2
xdummy dclkp dclkn vdd_dummy vss div2dummy

* divn at divide by 8 with its routes, clocks at the rails and a counter state for the operating point
vdivn vdd_divn 0 {vdd}
xdivn out_p out_n vss vcore fb vdd_divn vcore vss divn
cw_out_p out_p vss 10f
cw_out_n out_n vss 10f
cw_mid_p mid_p vss 6f
cw_mid_n mid_n vss 6f
cw_fb fb vss 20f
.ic v(xdivn.clk)=0 v(xdivn.clkb)={vcore}
.ic v(xdivn.slave1)=0 v(xdivn.master1)={vcore}
.ic v(xdivn.slave2)=0 v(xdivn.master2)={vcore}
.ic v(xdivn.slave3)=0 v(xdivn.master3)={vcore}
.ic v(xdivn.slave4)={vcore} v(xdivn.master4)=0
.nodeset v(xdivn.square_p)=0 v(xdivn.square_n)={vcore}

* start-up kick for the free-running case only
ikick 0 mid_p pulse(0 {kick} 0.1n 20p 20p 100p 1)

.control
save v(ip_src) v(in_src) v(clkp) v(clkn) v(qp_src) v(qn_src) v(dclkp) v(dclkn)
save v(mid_p) v(mid_n) v(out_p) v(out_n) v(vdd_first)
save i(vfirst) i(vsecond) i(vdummy)
save v(xfirst.etm) v(xfirst.elm) v(xfirst.ets) v(xfirst.els)
save v(xsecond.etm) v(xsecond.elm) v(xsecond.ets) v(xsecond.els)
save @n.xfirst.xm1.nsg13_lv_nmos[vdss] @n.xfirst.xm2.nsg13_lv_nmos[vdss]
save @n.xfirst.xm3.nsg13_lv_nmos[vdss] @n.xfirst.xm4.nsg13_lv_nmos[vdss]
save @n.xsecond.xm1.nsg13_lv_nmos[vdss] @n.xsecond.xm2.nsg13_lv_nmos[vdss]
save @n.xsecond.xm3.nsg13_lv_nmos[vdss] @n.xsecond.xm4.nsg13_lv_nmos[vdss]

* named points at 0.9 and 1 times the bottom and 1 and 1.1 times the top of the ring
let low = low_value
let high = high_value
let named = vector(4)
let named[0] = 0.9 * low
let named[1] = low
let named[2] = high
let named[3] = 1.1 * high
set tags = ( _low90 _low _high _high110 )
set drains = ( xfirst.etm xfirst.elm xfirst.ets xfirst.els xsecond.etm xsecond.elm xsecond.ets xsecond.els )
set saturation = ( @n.xfirst.xm1.nsg13_lv_nmos[vdss] @n.xfirst.xm2.nsg13_lv_nmos[vdss] @n.xfirst.xm3.nsg13_lv_nmos[vdss] @n.xfirst.xm4.nsg13_lv_nmos[vdss] @n.xsecond.xm1.nsg13_lv_nmos[vdss] @n.xsecond.xm2.nsg13_lv_nmos[vdss] @n.xsecond.xm3.nsg13_lv_nmos[vdss] @n.xsecond.xm4.nsg13_lv_nmos[vdss] )
set pins = ( clkp clkn dclkp dclkn )
set sources = ( ip_src in_src qp_src qn_src )
set labels = ( div2_clkp div2_clkn dummy_clkp dummy_clkn )
let upper = 0
let lower = 0
let k = 0
let stage = 0
let named_ok = 1
let aborted = 0
let points = length(named)

* stage 0 runs the named points, 1 sweeps up from the last in 15% steps, 2 sweeps down from the first in steps of 1.5
while stage < 3
  if stage = 0
    let f = named[k]
  end
  if stage = 1
    let f = upper * 1.15
  end
  if stage = 2
    let f = lower / 1.5
  end

  alterparam fin = $&f
  reset
  let period = 1 / f
  let tstart = (ceil(3e-9 * f) + 4.25) * period
  let tstop = tstart + 32 * period
  let step = period / 50

  * steps above about 10 ps let a Newton failure at a latch edge end the run, so cap them at 5 ps
  if step > 5e-12
    let step = 5e-12
  end
  tran $&step $&tstop 0 $&step

  let n = length(time)
  let last = n - 1
  let before = n - 2
  let t0 = time[0,$&before]
  let t1 = time[1,$&last]
  let inside = (t0 ge tstart) * (t1 - t0)
  let span = mean(inside) * length(inside)

  * rising crossings, interpolated, inside 32 input cycles
  let d = v(ip_src) - v(in_src)
  let d0 = d[0,$&before]
  let d1 = d[1,$&last]
  let rise = (d0 le 0) * (d1 gt 0)
  let cross = t0 + (t1 - t0) * (0 - d0) / (d1 - d0 + 1 - rise)
  let hits = rise * (cross gt tstart) * (cross le tstop)
  let count_in = floor(mean(hits) * length(hits) + 0.5)

  let d = v(mid_p) - v(mid_n)
  let d0 = d[0,$&before]
  let d1 = d[1,$&last]
  let rise = (d0 le 0) * (d1 gt 0)
  let cross = t0 + (t1 - t0) * (0 - d0) / (d1 - d0 + 1 - rise)
  let hits = rise * (cross gt tstart) * (cross le tstop)
  let count_first = floor(mean(hits) * length(hits) + 0.5)

  let d = v(out_p) - v(out_n)
  let d0 = d[0,$&before]
  let d1 = d[1,$&last]
  let rise = (d0 le 0) * (d1 gt 0)
  let cross = t0 + (t1 - t0) * (0 - d0) / (d1 - d0 + 1 - rise)
  let hits = rise * (cross gt tstart) * (cross le tstop)
  let count_second = floor(mean(hits) * length(hits) + 0.5)

  * peak differential swing of each stage
  let x = v(mid_p) - v(mid_n)
  let x0 = x[0,$&before]
  let high = vecmax(x0 * (t0 ge tstart) - 10 * (t0 lt tstart))
  let low = vecmin(x0 * (t0 ge tstart) + 10 * (t0 lt tstart))
  let swing_first = (high - low) / 2

  let x = v(out_p) - v(out_n)
  let x0 = x[0,$&before]
  let high = vecmax(x0 * (t0 ge tstart) - 10 * (t0 lt tstart))
  let low = vecmin(x0 * (t0 ge tstart) + 10 * (t0 lt tstart))
  let swing_second = (high - low) / 2

  * a run that stopped short counts as a failure and is reported
  let complete = time[$&last] ge 0.999 * tstop
  let aborted = aborted + 1 - complete

  let ok = complete * (count_in = 32) * (count_first = 16) * (count_second = 8)
  let ok = ok * (swing_first gt 0.1) * (swing_second gt 0.1)

  if stage = 0
    let j = k + 1
    set tag = $tags[$&j]
    echo "div_ok$tag = $&ok"
    echo "count_in$tag = $&count_in"
    echo "count_first$tag = $&count_first"
    echo "count_second$tag = $&count_second"
    let swing_mv = 1000 * swing_first
    echo "swing_first_mv$tag = $&swing_mv"
    let swing_mv = 1000 * swing_second
    echo "swing_second_mv$tag = $&swing_mv"
    let named_ok = named_ok * ok

    * supply current and power of each cell
    let supply = v(vdd_first)[0]
    let x = i(vfirst)
    let i_first = mean(inside * (x[0,$&before] + x[1,$&last]) / 2) * length(inside) / span
    let x = i(vsecond)
    let i_second = mean(inside * (x[0,$&before] + x[1,$&last]) / 2) * length(inside) / span
    let x = i(vdummy)
    let i_dummy = mean(inside * (x[0,$&before] + x[1,$&last]) / 2) * length(inside) / span
    let current_ma = -1000 * i_first
    let power_mw = current_ma * supply
    echo "current_div2_first_ma$tag = $&current_ma"
    echo "power_div2_first_mw$tag = $&power_mw"
    let current_ma = -1000 * i_second
    let power_mw = current_ma * supply
    echo "current_div2_second_ma$tag = $&current_ma"
    echo "power_div2_second_mw$tag = $&power_mw"
    let current_ma = -1000 * i_dummy
    let power_mw = current_ma * supply
    echo "current_dummy_ma$tag = $&current_ma"
    echo "power_dummy_mw$tag = $&power_mw"

    * clock devices, sources on vss so Vds is the drain voltage
    let vds_min = 10
    let margin_min = 10
    let j = 1
    while j < 9
      set drain = $drains[$&j]
      set vdsat = $saturation[$&j]
      let vds = v($drain)
      let vdsat = $vdsat
      let low = vecmin(vds[0,$&before] * (t0 ge tstart) + 10 * (t0 lt tstart))
      if low < vds_min
        let vds_min = low
      end
      let margin = vds - vdsat
      let low = vecmin(margin[0,$&before] * (t0 ge tstart) + 10 * (t0 lt tstart))
      if low < margin_min
        let margin_min = low
      end
      let j = j + 1
    end
    echo "clock_vds_min_v$tag = $&vds_min"
    echo "clock_vds_over_vdsat_min_v$tag = $&margin_min"

    * input admittance at the fundamental over the window
    let omega = 2 * pi * f
    let cosine = cos(omega * time)
    let sine = sin(omega * time)
    let j = 1
    while j < 5
      set pin = $pins[$&j]
      set source = $sources[$&j]
      set label = $labels[$&j]
      let x = v($pin)
      let vpin_dc = mean(inside * (x[0,$&before] + x[1,$&last]) / 2) * length(inside) / span
      let x = (v($source) - v($pin)) / 200
      let ipin_dc = mean(inside * (x[0,$&before] + x[1,$&last]) / 2) * length(inside) / span
      let vpin = v($pin) - vpin_dc
      let ipin = (v($source) - v($pin)) / 200 - ipin_dc
      let x = vpin * cosine
      let vc = mean(inside * (x[0,$&before] + x[1,$&last]) / 2) * length(inside) / span
      let x = vpin * sine
      let vs = mean(inside * (x[0,$&before] + x[1,$&last]) / 2) * length(inside) / span
      let x = ipin * cosine
      let ic = mean(inside * (x[0,$&before] + x[1,$&last]) / 2) * length(inside) / span
      let x = ipin * sine
      let is = mean(inside * (x[0,$&before] + x[1,$&last]) / 2) * length(inside) / span
      let vmag = vc^2 + vs^2
      let cin_ff = 1e15 * (ic * vs - is * vc) / vmag / omega
      let gin_us = 1e6 * (ic * vc + is * vs) / vmag
      echo "cin_ff_$label$tag = $&cin_ff"
      echo "gin_us_$label$tag = $&gin_us"
      let j = j + 1
    end

    let k = k + 1
    if k = points
      let stage = 1
      let upper = named[3]
      let lower = named[0]
    end
    continue
  end

  * each sweep stops at its first failure or at the end of its range, 0.6 to 30 GHz
  if stage = 1
    if ok = 1
      let upper = f
    end
    if ok = 0 | f > 28.6e9
      let stage = 2
    end
    continue
  end
  if ok = 1
    let lower = f
  end
  if ok = 0 | f < 0.6e9
    let stage = 3
  end
end

echo "aborted_runs = $&aborted"

* the sweeps start from the named ends, so they only count when those divide
if named_ok = 1
  let fmax_ghz = upper / 1e9
  let fmin_ghz = lower / 1e9
  let fmax_at_sweep_end = upper gt 28.6e9
  let fmin_at_sweep_end = lower lt 0.6e9
  echo "fmax_ghz = $&fmax_ghz"
  echo "fmax_at_sweep_end = $&fmax_at_sweep_end"
  echo "fmin_ghz = $&fmin_ghz"
  echo "fmin_at_sweep_end = $&fmin_at_sweep_end"
end

* free running, with both clock inputs held at the ring's DC level after one kick
alterparam amp = 0
alterparam kick = 100u
reset
let tstart = 20e-9
let tstop = 40e-9
tran 2p $&tstop 0 2p
  let n = length(time)
  let last = n - 1
  let before = n - 2
  let t0 = time[0,$&before]
  let t1 = time[1,$&last]
  let inside = (t0 ge tstart) * (t1 - t0)
  let span = mean(inside) * length(inside)
  let d = v(mid_p) - v(mid_n)
  let d0 = d[0,$&before]
  let d1 = d[1,$&last]
  let rise = (d0 le 0) * (d1 gt 0)
  let cross = t0 + (t1 - t0) * (0 - d0) / (d1 - d0 + 1 - rise)
  let hits = rise * (cross gt tstart) * (cross le tstop)
  let count_free = floor(mean(hits) * length(hits) + 0.5)
  let first_cross = vecmin(cross * hits + 1 * (1 - hits))
  let last_cross = vecmax(cross * hits)
  let x = v(mid_p) - v(mid_n)
  let x0 = x[0,$&before]
  let high = vecmax(x0 * (t0 ge tstart) - 10 * (t0 lt tstart))
  let low = vecmin(x0 * (t0 ge tstart) + 10 * (t0 lt tstart))
let free_swing_mv = 1000 * (high - low) / 2
echo "self_osc_swing_mv = $&free_swing_mv"
echo "self_osc_cycles = $&count_free"
if count_free > 4 & free_swing_mv > 20
  let self_osc_in_ghz = 2 * (count_free - 1) / (last_cross - first_cross) / 1e9
  echo "self_osc_in_ghz = $&self_osc_in_ghz"
end
.endc

.end
