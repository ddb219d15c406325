divn testbench: CML input through 200 ohm, fb into a detector input stand-in
.include header.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../../cells/divn.spice

* starting state of the counter, q1 q2 q3 q4 (0100 is among the slowest to enter every cycle)
.param s1=0 s2=1 s3=0 s4=0

* supplies
Vvdd vdd 0 {vdd}
Vvcore vcore 0 {vcore}

* second div2 output: 300 mV peak to peak on each side, common mode vdd - 0.15 V
Vcm cm 0 {vdd-0.15}
Vsp sp cm sin(0 0.15 0.8e9)
Vsn sn cm sin(0 0.15 0.8e9 0 0 180)
Rsp sp inp 200
Rsn sn inn 200

* division code through 200 ohm
Vndiv1 set1 0 0
Vndiv0 set0 0 0
Rndiv1 set1 ndiv1 200
Rndiv0 set0 ndiv0 200

X1 inp inn ndiv0 ndiv1 fb vdd vcore 0 divn

* detector input stand-in and its route
XMload_p load fb vcore vcore sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMload_n load fb 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Cwire fb 0 7f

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

.options method=trap
.control
op
let vc = v(vcore)
set vc = "$&vc"
let vh = v(vcore)/2
set vh = "$&vh"

* fb periods measured after the start, input cycles skipped before them
set periods = 8
set skip = 30

set fworst = 99

* three cases per code, then a scan in 0.4 GHz steps and a 0.1 GHz refinement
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
  set fg = 0.6
  set fpass = 0
  set rpass = 0
  set stepping = 0.4
  set scanning = 1
  while $scanning gt 0
    set label = "0p6"
    if $index = 1
      set label = "0p8"
    end
    if $index = 2
      set label = "1p2"
    end
    let f = $fg*1e9
    let ts = 1/(f*64)
    let tstop = ($skip + ($periods + 2)*$code)/f
    let tskip = $skip/f
    set f = "$&f"
    set ts = "$&ts"
    set tstop = "$&tstop"
    set tskip = "$&tskip"

    alter @vndiv1[dc] = $n1
    alter @vndiv0[dc] = $n0
    alter @vsp[sin] = [ 0 0.15 $f 0 0 0 ]
    alter @vsn[sin] = [ 0 0.15 $f 0 0 180 ]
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
    if vecmin(edges) gt 0
      let ratio = (edges[$periods] - edges[0])*$f/$periods
      let spans = (edges[1,$periods] - edges[0,$periods - 1])*$f
      let worst = vecmax(abs(spans - $code))
    end
    let exact = worst lt 0.05
    set ratio = "$&ratio"
    set exact = "$&exact"

    if $index lt 3
      echo "ratio_{$code}_$label = $ratio"
      echo "exact_{$code}_$label = $exact"
    end
    if $index = 1
      if vecmin(edges) gt 0
        let first = edges[0]
        let last = edges[$periods]
        set first = "$&first"
        set last = "$&last"
        let tf = -1
        meas tran tf when v(fb)=$vh fall=1 td=$first > /dev/null
        let duty = 100*(tf - edges[0])/(edges[1] - edges[0])
        let iavg = 1
        meas tran iavg avg i(vvcore) from=$first to=$last > /dev/null
        if tf gt 0
          echo "fb_duty_pct_$code = $&duty"
        end
        if iavg lt 0
          let ivcore = -iavg*1e3
          let pvcore = -iavg*$vc*1e3
          echo "ivcore_ma_$code = $&ivcore"
          echo "power_mw_$code = $&pvcore"
          if $code = 8
            echo "power_mw = $&pvcore"
          end
        end

        * input capacitance: fundamental of pin voltage and source current over whole fb periods
        if $code = 8
          linearize v(inp) v(sp) v(inn) v(sn)
          let phase = 2*pi*$f*time
          let inside = (time ge $first) * (time lt $last)
          let vre = mean(inside*v(inp)*cos(phase))
          let vim = -mean(inside*v(inp)*sin(phase))
          let ire = mean(inside*(v(sp) - v(inp))*cos(phase))/200
          let iim = -mean(inside*(v(sp) - v(inp))*sin(phase))/200
          let cin = (iim*vre - ire*vim)/(vre^2 + vim^2)/(2*pi*$f)*1e15
          echo "cin_inp_ff = $&cin"
          let vre = mean(inside*v(inn)*cos(phase))
          let vim = -mean(inside*v(inn)*sin(phase))
          let ire = mean(inside*(v(sn) - v(inn))*cos(phase))/200
          let iim = -mean(inside*(v(sn) - v(inn))*sin(phase))/200
          let cin = (iim*vre - ire*vim)/(vre^2 + vim^2)/(2*pi*$f)*1e15
          echo "cin_inn_ff = $&cin"
        end
      end
    end

    * next frequency
    let fnext = 0
    if $index = 0
      let fnext = 0.8
    end
    if $index = 1
      let fnext = 1.2
    end
    if $index = 2
      set fpass = 1.2
      set rpass = $ratio
      let fnext = 1.6
      if $exact = 0
        set fpass = 0
        set scanning = 0
      end
    end
    if $index gt 2
      if $exact gt 0
        set fpass = $fg
        set rpass = $ratio
        let fnext = $fg + $stepping
      else
        if $stepping gt 0.2
          let fnext = $fpass + 0.1
          set stepping = 0.1
        else
          set scanning = 0
        end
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
  echo "fmax_ghz_$code = $fpass"
  echo "ratio_{$code}_fmax = $rpass"
  if $fpass lt $fworst
    set fworst = $fpass
  end
end
echo "fmax_ghz = $fworst"

* start-up at 1.2 GHz from other counter states, and from rest with uic
set f = 1.2e9
let ts = 1/(1.2e9*64)
set ts = "$&ts"
set count = 10
foreach code 6 7 8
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
    alter @vsp[sin] = [ 0 0.15 $f 0 0 0 ]
    alter @vsn[sin] = [ 0 0.15 $f 0 0 180 ]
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
