divider chain testbench: ring-level source, div2, div2 and divn with their real loads
.include header.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../../cells/div2.spice
.include ../../../cells/div2dummy.spice
.include ../../../cells/phbuf.spice
.include ../../../cells/divn.spice

* ring range, band 0 to the top band with vctrl at the pump's rail, chosen by the passive corner
* because rppd and MIM set most of the ring's frequency
.param ring_low={cap_cpara < 0.95 ? 1.9e9 : (cap_cpara > 1.05 ? 1.4e9 : 1.6e9)}
.param ring_high={cap_cpara < 0.95 ? 7.0e9 : (cap_cpara > 1.05 ? 4.3e9 : 5.4e9)}

* levels for the control section
.csparam supply_value={vdd}
.csparam vc_value={vcore}
.csparam low_value={ring_low}
.csparam high_value={ring_high}
.param fin=3.2e9 amp=0.15
.param vcm={vdd-0.4}

* one supply per cell for its current, ideal and without series impedance
vfirst vdd_first 0 {vdd}
vsecond vdd_second 0 {vdd}
vdummy vdd_dummy 0 {vdd}
vbuf vdd_buf 0 {vdd}
vnvdd vdd_divn 0 {vdd}
vncore vcore_divn 0 {vcore}
vcore vcore 0 {vcore}

* ring outputs at their measured level, 300 mV peak to peak a side about 1.1 V at tt
vip ip_src 0 dc {vcm} sin({vcm} {amp} {fin} 0 0 0)
vin in_src 0 dc {vcm} sin({vcm} {amp} {fin} 0 0 180)
vqp qp_src 0 dc {vcm} sin({vcm} {amp} {fin} 0 0 90)
vqn qn_src 0 dc {vcm} sin({vcm} {amp} {fin} 0 0 270)
rip ip_src ip 200
rin in_src in 200
rqp qp_src qp 200
rqn qn_src qn 200

* first divider and two phase buffers at code 0 on I, the dummy on Q
* the Q buffers are left out because an ideal source on Q does not pass their load to I
xfirst ip in half_p half_n vdd_first 0 div2
xdummy qp qn vdd_dummy 0 div2dummy
xbuf0 ip in 0 0 0 0 0 0 c0 vdd_buf vcore 0 phbuf
xbuf180 in ip 0 0 0 0 0 0 c180 vdd_buf vcore 0 phbuf
cpin0 c0 0 60f
cpin180 c180 0 60f

* feedback divider
xsecond half_p half_n quarter_p quarter_n vdd_second 0 div2
vndiv1 ndiv1 0 0
vndiv0 ndiv0 0 0
xdivn quarter_p quarter_n ndiv0 ndiv1 fb vdd_divn vcore_divn 0 divn

* detector input stand-in
xmload_p load fb vcore vcore sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xmload_n load fb 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* route estimates of the top level
cw_ip ip 0 20f
cw_in in 0 20f
cw_qp qp 0 20f
cw_qn qn 0 20f
cw_half_p half_p 0 6f
cw_half_n half_n 0 6f
cw_quarter_p quarter_p 0 10f
cw_quarter_n quarter_n 0 10f
cw_fb fb 0 20f

* divn needs its clocks at the rails and a counter state (0100) for the operating point at ss
.ic v(xdivn.clk)=0 v(xdivn.clkb)={vcore}
.ic v(xdivn.slave1)=0 v(xdivn.master1)={vcore}
.ic v(xdivn.slave2)=0 v(xdivn.master2)={vcore}
.ic v(xdivn.slave3)=0 v(xdivn.master3)={vcore}
.ic v(xdivn.slave4)={vcore} v(xdivn.master4)=0
.nodeset v(xdivn.square_p)=0 v(xdivn.square_n)={vcore}

.options method=trap
.control
save v(ip) v(in) v(half_p) v(half_n) v(quarter_p) v(quarter_n) v(fb)
save i(vfirst) i(vsecond) i(vdummy) i(vnvdd) i(vncore)
save v(xfirst.etm) v(xfirst.elm) v(xfirst.ets) v(xfirst.els)
save v(xsecond.etm) v(xsecond.elm) v(xsecond.ets) v(xsecond.els)
save @n.xfirst.xm1.nsg13_lv_nmos[vdss] @n.xfirst.xm2.nsg13_lv_nmos[vdss]
save @n.xfirst.xm3.nsg13_lv_nmos[vdss] @n.xfirst.xm4.nsg13_lv_nmos[vdss]
save @n.xsecond.xm1.nsg13_lv_nmos[vdss] @n.xsecond.xm2.nsg13_lv_nmos[vdss]
save @n.xsecond.xm3.nsg13_lv_nmos[vdss] @n.xsecond.xm4.nsg13_lv_nmos[vdss]

* state kept across runs lives in the constant plot, so it is made before the first analysis
set drains = ( xfirst.etm xfirst.elm xfirst.ets xfirst.els xsecond.etm xsecond.elm xsecond.ets xsecond.els )
set saturation = ( @n.xfirst.xm1.nsg13_lv_nmos[vdss] @n.xfirst.xm2.nsg13_lv_nmos[vdss] @n.xfirst.xm3.nsg13_lv_nmos[vdss] @n.xfirst.xm4.nsg13_lv_nmos[vdss] @n.xsecond.xm1.nsg13_lv_nmos[vdss] @n.xsecond.xm2.nsg13_lv_nmos[vdss] @n.xsecond.xm3.nsg13_lv_nmos[vdss] @n.xsecond.xm4.nsg13_lv_nmos[vdss] )
set pairs = ( ip half_p quarter_p )
set partners = ( in half_n quarter_n )
let periods = 2
let skip = 24
let aborted = 0
let chain_ok = 1
let vds_min = 10
let margin_min = 10

* levels and ring range
let supply = supply_value
let vc = vc_value
let low = low_value
let high = high_value
let vcm = supply - 0.4
let vh = vc / 2
set vh = "$&vh"
let ghz = low / 1e9
echo "ring_low_ghz = $&ghz"
let ghz = high / 1e9
echo "ring_high_ghz = $&ghz"

* named points: the bottom at full and half swing, then the top for each code
* the bottom runs divide by 6 because they are long and only test the CML stages
compose points values 0.9 0.9 1.1 1.1 1.1
compose sides values 0 0 1 1 1
compose codes values 6 6 6 7 8
compose scales values 1 0.5 1 1 1
set tags = ( _low90 _low90_half _high110 _high110 _high110 )
let npoints = length(points)

* stage 0 runs the named points, 1 scans up in 15% steps, 2 scans down by a factor of 1.5
let stage = 0
let index = 0
let upper = 0
let lower = 0
while stage < 3
  let code = 8
  let scale = 1
  if stage = 0
    let code = codes[index]
    let scale = scales[index]
    let f = points[index] * (low * (1 - sides[index]) + high * sides[index])
  end
  if stage = 1
    let f = upper * 1.15
  end
  if stage = 2
    let f = lower / 1.5
  end

  let n1 = vc * (code = 8)
  let n0 = vc * (code = 7)
  let a = 0.15 * scale
  alter vndiv1 dc = $&n1
  alter vndiv0 dc = $&n0
  alter @vip[sin] = [ $&vcm $&a $&f 0 0 0 ]
  alter @vin[sin] = [ $&vcm $&a $&f 0 0 180 ]
  alter @vqp[sin] = [ $&vcm $&a $&f 0 0 90 ]
  alter @vqn[sin] = [ $&vcm $&a $&f 0 0 270 ]

  let period = 1 / f
  let tskip = skip * period
  let tstop = (skip + (periods + 1) * 4 * code + 2) * period
  let step = period / 50

  * steps above about 10 ps let a Newton failure at a latch edge end the run
  if step > 10e-12
    let step = 10e-12
  end
  tran $&step $&tstop 0 $&step

  let n = length(time)
  let last = n - 1
  let before = n - 2
  let complete = time[$&last] ge 0.999 * tstop
  let aborted = aborted + 1 - complete

  * fb rising edges after the skip
  let edges = vector(periods + 1) * 0 - 1
  let k = 0
  while k le periods
    let rise = k + 1
    let tr = -1
    meas tran tr when v(fb)=$vh rise=$&rise td=$&tskip > /dev/null
    set kk = "$&k"
    let edges[$kk] = tr
    let k = k + 1
  end

  * rising zero crossings of each differential pair between fb edges
  let t0 = time[0,$&before]
  let t1 = time[1,$&last]
  let counts = vector(3 * periods) * 0
  let window_counts = vector(3) * 0
  let j = 0
  while j < 3
    let jj = j + 1
    set pos = $pairs[$&jj]
    set neg = $partners[$&jj]

    * a missing node leaves d flat, so its stage counts nothing and fails
    let d = time * 0 - 1
    let d = v($pos) - v($neg)
    let d0 = d[0,$&before]
    let d1 = d[1,$&last]
    let rise = (d0 le 0) * (d1 gt 0)
    let cross = t0 + (t1 - t0) * (0 - d0) / (d1 - d0 + 1 - rise)
    let hits = rise * (cross gt tskip) * (cross le tstop)
    set slot = "$&j"
    let window_counts[$slot] = floor(mean(hits) * length(hits) + 0.5)
    let k = 0
    while k < periods
      let hits = rise * (cross gt edges[k]) * (cross le edges[k + 1])
      let slot = j * periods + k
      set slot = "$&slot"
      let counts[$slot] = floor(mean(hits) * length(hits) + 0.5)
      let k = k + 1
    end
    let j = j + 1
  end

  * each stage checked against the one before it
  let found = complete * (vecmin(edges) gt 0)
  let bound = periods - 1
  let ring_counts = counts[0,$&bound]
  let bound = 2 * periods - 1
  let half_counts = counts[$&periods,$&bound]
  let start = 2 * periods
  let bound = 3 * periods - 1
  let quarter_counts = counts[$&start,$&bound]
  let first_ok = found * (vecmax(abs(2 * half_counts - ring_counts)) = 0)
  let second_ok = found * (vecmax(abs(2 * quarter_counts - half_counts)) = 0)
  let divn_ok = found * (vecmax(abs(quarter_counts - code)) = 0)
  let ok = first_ok * second_ok * divn_ok * (vecmax(abs(ring_counts - 4 * code)) = 0)

  * the window is a whole, even number of input cycles, so a correct stage is off by one at most
  let first_window_ok = complete * (abs(2 * window_counts[1] - window_counts[0]) le 1)
  let second_window_ok = complete * (abs(2 * window_counts[2] - window_counts[1]) le 1)

  * swing of the second stage, which drives divn
  let x = v(quarter_p) - v(quarter_n)
  let x0 = x[0,$&before]
  let peak = vecmax(x0 * (t0 ge tskip) - 10 * (t0 lt tskip))
  let valley = vecmin(x0 * (t0 ge tskip) + 10 * (t0 lt tskip))
  let quarter_mv = 1000 * (peak - valley) / 2

  if stage = 0
    let jj = index + 1
    set tag = $tags[$&jj]
    let fg = f / 1e9
    echo "f_ghz_{$&code}$tag = $&fg"
    echo "chain_ok_{$&code}$tag = $&ok"
    echo "stage_ok_{$&code}$tag = $&first_ok $&second_ok $&divn_ok"
    echo "cml_window_ok_{$&code}$tag = $&first_window_ok $&second_window_ok"
    echo "divn_input_mv_{$&code}$tag = $&quarter_mv"
    let chain_ok = chain_ok * ok

    * clock devices, sources on vss so Vds is the drain voltage
    let j = 1
    while j < 9
      set drain = $drains[$&j]
      set vdsat = $saturation[$&j]
      let vds = v($drain)
      let vdsat = $vdsat
      let floor_vds = vecmin(vds[0,$&before] * (t0 ge tskip) + 10 * (t0 lt tskip))
      if floor_vds < vds_min
        let vds_min = floor_vds
      end
      let margin = vds - vdsat
      let floor_vds = vecmin(margin[0,$&before] * (t0 ge tskip) + 10 * (t0 lt tskip))
      if floor_vds < margin_min
        let margin_min = floor_vds
      end
      let j = j + 1
    end

    * supply power over the counted fb periods at the top, divide by 8
    if index = 4 & found = 1
      let first_edge = edges[0]
      let last_edge = edges[periods]
      set window = "from=$&first_edge to=$&last_edge"
      set sources = ( vfirst vsecond vdummy vnvdd vncore )
      set labels = ( div2_first div2_second dummy divn_vdd divn_vcore )
      let rails = vector(5) * 0 + supply
      let rails[4] = vc
      let j = 0
      while j < 5
        let jj = j + 1
        set source = $sources[$&jj]
        set label = $labels[$&jj]
        let current = 0
        meas tran current avg i($source) $window > /dev/null
        let power_mw = -1000 * current * rails[j]
        echo "power_{$label}_mw = $&power_mw"
        let j = j + 1
      end
    end

    let index = index + 1
    if index = npoints
      let stage = 1
      let upper = 1.1 * high
      let lower = 0.9 * low
    end
    destroy all
    continue
  end

  * the scan up stops at its first failure or above 1.5 times the top, and the scan down takes one step
  let fg = f / 1e9
  if stage = 1
    if ok = 1
      let upper = f
    else
      echo "fail_up_ghz = $&fg"
      echo "fail_up_stage_ok = $&first_ok $&second_ok $&divn_ok"
      echo "fail_up_cml_window_ok = $&first_window_ok $&second_window_ok"
      echo "fail_up_divn_input_mv = $&quarter_mv"
    end
    if ok = 0 | f > 1.5 * high
      let stage = 2
    end
    destroy all
    continue
  end
  if ok = 1
    let lower = f
  else
    echo "fail_down_ghz = $&fg"
    echo "fail_down_stage_ok = $&first_ok $&second_ok $&divn_ok"
  end
  let stage = 3
  destroy all
end

echo "clock_vds_min_v = $&vds_min"
echo "clock_vds_over_vdsat_min_v = $&margin_min"
echo "aborted_runs = $&aborted"
echo "chain_ok = $&chain_ok"

* the scans start from the named ends, so they only count when those pass
if chain_ok = 1
  let fmax_ghz = upper / 1e9
  let fmin_ghz = lower / 1e9
  let fmax_at_scan_end = upper gt 1.5 * high
  echo "chain_fmax_ghz = $&fmax_ghz"
  echo "chain_fmax_at_scan_end = $&fmax_at_scan_end"
  echo "chain_fmin_ghz = $&fmin_ghz"
end
.endc
.end
