divn testbench: driven by the second div2, fb into a detector input stand-in
.include header.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../../cells/div2.spice
.include ../../../cells/divn.spice

* starting state of the counter, q1 q2 q3 q4 (0100 is among the slowest to enter every cycle)
.param s1=0 s2=1 s3=0 s4=0

* supplies
Vvdd vdd 0 {vdd}
Vvcore vcore 0 {vcore}

* top of the ring's range at this passive corner, so the top point is 10% above it after two div2
.param ring_high={cap_cpara < 0.95 ? 7.0e9 : (cap_cpara > 1.05 ? 4.3e9 : 5.4e9)}

* first div2 output level, 300 mV peak to peak on each side below vdd, into the real second div2
Vdrive vdd_drive 0 {vdd}
Vcm cm 0 {vdd-0.15}
Vsp sp cm sin(0 0.15 1.6e9)
Vsn sn cm sin(0 0.15 1.6e9 0 0 180)
Rsp sp half_p 200
Rsn sn half_n 200
Xdrive half_p half_n quarter_p quarter_n vdd_drive 0 div2
Cw_p quarter_p 0 10f
Cw_n quarter_n 0 10f

* zero-volt sources read the input current for the input capacitance
Vmp quarter_p inp 0
Vmn quarter_n inn 0

* division code through 200 ohm
Vndiv1 set1 0 0
Vndiv0 set0 0 0
Rndiv1 set1 ndiv1 200
Rndiv0 set0 ndiv0 200

X1 inp inn ndiv0 ndiv1 fb vdd vcore 0 divn

* detector input stand-in and its route
XMload_p load fb vcore vcore sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMload_n load fb 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Cwire fb 0 20f

* counter state: each slave node and its master, which holds the complement
.ic v(x1.slave1)={s1*vcore} v(x1.master1)={(1-s1)*vcore}
.ic v(x1.slave2)={(1-s2)*vcore} v(x1.master2)={s2*vcore}
.ic v(x1.slave3)={s3*vcore} v(x1.master3)={(1-s3)*vcore}
.ic v(x1.slave4)={(1-s4)*vcore} v(x1.master4)={s4*vcore}

* clocks at the rails for the operating point
* the operating point fails at ss and -40 C without this, because mid-rail clocks close the
* counter into one high-gain loop
.ic v(x1.clk)=0 v(x1.clkb)={vcore}
.nodeset v(x1.square_p)=0 v(x1.square_n)={vcore}

.csparam vcore_value={vcore}
.csparam vdd_value={vdd}
.csparam top_value={1.1*ring_high/4}

.options method=trap
.control
let vc = vcore_value
set vc = "$&vc"
let vh = vcore_value/2
set vh = "$&vh"
let vd = vdd_value
set vd = "$&vd"
let ftop = top_value/1e9
set ftop = "$&ftop"
echo "top_ghz = $ftop"

* fb periods measured after the start, input cycles skipped before them
set periods = 6
set skip = 30


* 0.8 GHz and the top point for each code, then a scan above the top
foreach code 6 7 8
  set n1 = 0
  set n0 = 0
  if $code = 7
    set n0 = $vc
  end
  if $code = 8
    set n1 = $vc
  end

  set index = 0
  set fg = 0.8
  set fpass = 0
  set rpass = 0
  set scanning = 1
  while $scanning gt 0
    set label = "0p8"
    if $index = 1
      set label = "top"
    end
    let f = $fg*1e9
    let f2 = 2*f
    set f2 = "$&f2"
    let ts = 1/(f*100)

    * steps above about 10 ps let a Newton failure at a div2 latch edge end the run
    if ts > 8e-12
      let ts = 8e-12
    end
    let tstop = ($skip + ($periods + 2)*$code)/f
    let tskip = $skip/f
    set f = "$&f"
    set ts = "$&ts"
    set tstop = "$&tstop"
    set tskip = "$&tskip"

    alter @vndiv1[dc] = $n1
    alter @vndiv0[dc] = $n0
    alter @vsp[sin] = [ 0 0.15 $f2 0 0 0 ]
    alter @vsn[sin] = [ 0 0.15 $f2 0 0 180 ]
    tran $ts $tstop 0 $ts

    * rising edges of fb after the skip
    let edges = vector($periods + 1)*0 - 1
    let k = 0
    while k le $periods
      let rise = k + 1
      set rise = "$&rise"
      set kk = "$&k"
      let tr = -1
      meas tran tr when v(fb)=$vh rise=$rise td=$tskip > /dev/null
      let edges[$kk] = tr
      let k = k + 1
    end
    let worst = 99
    let ratio = 0
    let complete = time[length(time) - 1] ge 0.999 * $tstop
    if vecmin(edges) gt 0 & complete
      let ratio = (edges[$periods] - edges[0])*$f/$periods
      let spans = (edges[1,$periods] - edges[0,$periods - 1])*$f
      let worst = vecmax(abs(spans - $code))
    end
    let exact = worst lt 0.05
    set ratio = "$&ratio"
    set exact = "$&exact"

    if $index lt 2
      echo "ratio_{$code}_$label = $ratio"
      echo "exact_{$code}_$label = $exact"
    end
    if $index = 0
      if vecmin(edges) gt 0
        let first = edges[0]
        let last = edges[$periods]
        set first = "$&first"
        set last = "$&last"
        let tf = -1
        meas tran tf when v(fb)=$vh fall=1 td=$first > /dev/null
        let duty = 100*(tf - edges[0])/(edges[1] - edges[0])
        let iavg = 1
        let ihigh = 1
        meas tran iavg avg i(vvcore) from=$first to=$last > /dev/null
        meas tran ihigh avg i(vvdd) from=$first to=$last > /dev/null
        if tf gt 0
          echo "fb_duty_pct_$code = $&duty"
        end
        if iavg lt 0 & ihigh lt 0
          let ivcore = -iavg*1e3
          let ivdd = -ihigh*1e3
          let pvcore = -iavg*$vc*1e3
          let pvdd = -ihigh*$vd*1e3
          let ptotal = pvcore + pvdd
          echo "ivcore_ma_$code = $&ivcore"
          echo "ivdd_ma_$code = $&ivdd"
          echo "power_mw_$code = $&ptotal"
          if $code = 8
            echo "power_mw = $&ptotal"
          end
        end

        * input capacitance: fundamental of pin voltage and pin current over whole fb periods
        if $code = 8
          linearize v(inp) i(vmp) v(inn) i(vmn)
          let phase = 2*pi*$f*time
          let inside = (time ge $first) * (time lt $last)
          let vre = mean(inside*v(inp)*cos(phase))
          let vim = -mean(inside*v(inp)*sin(phase))
          let ire = mean(inside*i(vmp)*cos(phase))
          let iim = -mean(inside*i(vmp)*sin(phase))
          let cin = (iim*vre - ire*vim)/(vre^2 + vim^2)/(2*pi*$f)*1e15
          echo "cin_inp_ff = $&cin"
          let vre = mean(inside*v(inn)*cos(phase))
          let vim = -mean(inside*v(inn)*sin(phase))
          let ire = mean(inside*i(vmn)*cos(phase))
          let iim = -mean(inside*i(vmn)*sin(phase))
          let cin = (iim*vre - ire*vim)/(vre^2 + vim^2)/(2*pi*$f)*1e15
          echo "cin_inn_ff = $&cin"
        end
      end
    end

    * next frequency
    * only divide by 8 scans on above the top, in 15% steps
    let fnext = 0
    if $index = 0
      let fnext = $ftop
    end
    if $index = 1
      set fpass = $fg
      set rpass = $ratio
      let fnext = $fg * 1.15
      if $exact = 0
        set fpass = 0
        set scanning = 0
      end
      if $code lt 8
        set scanning = 0
      end
    end
    if $index gt 1
      if $exact gt 0
        set fpass = $fg
        set rpass = $ratio
        let fnext = $fg * 1.15
      else
        set scanning = 0
      end
    end
    if fnext gt 5.01
      set scanning = 0
    end
    set fg = "$&fnext"
    let next = $index + 1
    set index = "$&next"
    destroy all
  end
  if $code = 8
    echo "fmax_ghz = $fpass"
    echo "ratio_fmax = $rpass"
  end
end

* start-up at 1.2 GHz from other counter states, and from rest with uic, divide by 8 only
set f = 1.2e9
let ts = 1/(1.2e9*100)
set ts = "$&ts"
set count = 10
foreach code 8
  set n1 = 0
  set n0 = 0
  if $code = 7
    set n0 = $vc
  end
  if $code = 8
    set n1 = $vc
  end
  foreach start 1 2 3
    set name = "1001"
    alterparam s1=1
    alterparam s2=0
    alterparam s3=0
    alterparam s4=1
    if $start = 2
      set name = "0101"
      alterparam s1=0
      alterparam s2=1
      alterparam s4=1
    end
    if $start = 3
      set name = "rest"
      alterparam s1=0
      alterparam s2=0
      alterparam s4=0
    end
    reset
    alter @vndiv1[dc] = $n1
    alter @vndiv0[dc] = $n0
    alter @vsp[sin] = [ 0 0.15 2.4e9 0 0 0 ]
    alter @vsn[sin] = [ 0 0.15 2.4e9 0 0 180 ]
    let tstop = (20 + ($count + 1)*$code)/$f
    set tstop = "$&tstop"
    if $start = 3
      tran $ts $tstop 0 $ts uic
    else
      tran $ts $tstop 0 $ts
    end

    * input cycles from the start to the first fb edge after which every period is exact
    let edges = vector($count)*0 - 1
    let k = 0
    while k lt $count
      let rise = k + 1
      set rise = "$&rise"
      set kk = "$&k"
      let tr = -1
      meas tran tr when v(fb)=$vh rise=$rise > /dev/null
      let edges[$kk] = tr
      let k = k + 1
    end
    if vecmin(edges) gt 0
      let spans = abs((edges[1,$count - 1] - edges[0,$count - 2])*$f - $code)
      let first = $count - 2
      let k = $count - 2
      while k ge 0
        set kk = "$&k"
        if spans[$kk] lt 0.05
          let first = k
        else
          let k = 0
        end
        let k = k - 1
      end
      set kk = "$&first"
      let cycles = edges[$kk]*$f
      if first lt $count - 4
        echo "start_cycles_{$code}_$name = $&cycles"
      end
    end
    destroy all
  end
end
.endc
.end
