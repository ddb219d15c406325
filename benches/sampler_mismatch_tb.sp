sampler aperture of each of four samplers at the slow corner with the kit's mismatch models

* header.spice must carry the mismatch sections of the kit's libraries (mos_ss_mismatch and
* the like) and a fixed seed, as a mismatch sample of sign-off does; with the plain sections
* the four apertures come out equal and the bench fails
.include header.spice
.include ../../../cells/sampler.spice
.include ../../../cells/sclkdrv.spice

.options method=trap reltol=1e-4 abstol=1e-13 vntol=1e-7

.param tsclk = {1/97.0123e6}
.param tfirst = 1n
.param tphase = {1/3.2e9}
.param tedge = 25p
.param dpol = 0
.param off0 = 100p
.param off1 = 100p
.param off2 = 100p
.param off3 = 100p

vvdd vdd_ref 0 {vdd}
vcdrv vcore_drv 0 {vcore}
vcs vcore_s 0 {vcore}

* sclk from the die, 200 ohm and 50 ps edges
vsclk sclk_src 0 pulse(0 {vcore} {tfirst} 50p 50p {tsclk/2-50p} {tsclk})
rsclk sclk_src sclk 200
xdrv sclk clk vcore_drv 0 sclkdrv

* star route to the four clk pins, 50 um of 0.2 um metal each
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

* every d carries a 3.2 GHz clock whose edge near the clk edge sits at its own offset
vd0 d0_src 0 pulse({dpol*vdd} {(1-dpol)*vdd} {tfirst+off0-2*tphase} {tedge} {tedge} {tphase/2-tedge} {tphase})
vd1 d1_src 0 pulse({dpol*vdd} {(1-dpol)*vdd} {tfirst+off1-2*tphase} {tedge} {tedge} {tphase/2-tedge} {tphase})
vd2 d2_src 0 pulse({dpol*vdd} {(1-dpol)*vdd} {tfirst+off2-2*tphase} {tedge} {tedge} {tphase/2-tedge} {tphase})
vd3 d3_src 0 pulse({dpol*vdd} {(1-dpol)*vdd} {tfirst+off3-2*tphase} {tedge} {tedge} {tphase/2-tedge} {tphase})
rd0 d0_src d0 200
rd1 d1_src d1 200
rd2 d2_src d2 200
rd3 d3_src d3 200

x0 d0 clk0 q0 vcore_s 0 sampler
x1 d1 clk1 q1 vcore_s 0 sampler
x2 d2 clk2 q2 vcore_s 0 sampler
x3 d3 clk3 q3 vcore_s 0 sampler
cq0 q0 0 5f
cq1 q1 0 5f
cq2 q2 0 5f
cq3 q3 0 5f

.control
set failed = 0
let tfirst = 1e-9
let tstop = tfirst + 1.7e-9
let tread = tstop - 0.05e-9
set tstop = "$&tstop"
set tread = "$&tread"

* clk pin delay from the sclk source centres the bracket
tran 0.5p 1.6n 0 1p
let vh = v(vcore_s)[0]/2
let tclk = -1
meas tran tclk when v(clk0)=$&vh rise=1
set run = $curplot
setplot const
let base = {$run}.tclk - tfirst
destroy all
if base lt 0
  echo "error: no clk edge"
  quit 1
end

* the four samplers are bisected at once, each on its own d edge; results are kept
* in the constants plot, because every run's plot is destroyed
foreach pol 0 1
  alterparam dpol = $pol
  foreach i 0 1 2 3
    let lo{$i} = base - 70e-12
    let hi{$i} = base + 60e-12
  end
  let step = 0
  let broken = 0
  while step lt 14
    foreach i 0 1 2 3
      let off{$i} = (lo{$i} + hi{$i})/2
      if step eq 0
        let off{$i} = lo{$i}
      end
      if step eq 1
        let off{$i} = hi{$i}
      end
      let o = off{$i}
      alterparam off{$i} = $&o
    end
    reset
    tran 0.5p $tstop 0 1p
    let vh = v(vcore_s)[0]/2
    foreach i 0 1 2 3
      let latch{$i} = -1
      meas tran latch{$i} find v(x{$i}.qm) at=$tread
    end
    set run = $curplot
    setplot const
    let vhalf = {$run}.vh
    foreach i 0 1 2 3
      let qv = {$run}.latch{$i}
      if qv lt -0.1
        echo "error: latch of sampler $i not read"
        set failed = 1
      end
      let bit = qv gt vhalf
      if step eq 0
        let first{$i} = bit
      end
      let earlier = first{$i}
      if step eq 1
        if bit eq earlier
          echo "error: sampler $i does not change over the bracket (polarity $pol)"
          set failed = 1
          let broken = 1
        end
      end
      if step gt 1
        if bit eq earlier
          let lo{$i} = off{$i}
        else
          let hi{$i} = off{$i}
        end
      end
    end
    destroy all
    if broken gt 0
      break
    end
    let step = step + 1
  end

  * final run at the midpoints: edge times at the pins
  foreach i 0 1 2 3
    let o = (lo{$i} + hi{$i})/2
    alterparam off{$i} = $&o
  end
  reset
  tran 0.5p $tstop 0 1p
  let vh = v(vcore_s)[0]/2
  let dh = v(vdd_ref)[0]/2
  foreach i 0 1 2 3
    let tc{$i} = -1
    let td{$i} = -1
    meas tran tc{$i} when v(clk{$i})=$&vh rise=1
    if $pol = 0
      meas tran td{$i} when v(d{$i})=$&dh rise=3
    else
      meas tran td{$i} when v(d{$i})=$&dh fall=3
    end
  end
  set run = $curplot
  setplot const
  foreach i 0 1 2 3
    let tclk = {$run}.tc{$i}
    let tdata = {$run}.td{$i}
    if tclk lt 0 or tdata lt 0
      echo "error: edges of sampler $i not found (polarity $pol)"
      set failed = 1
    end
    let ap{$pol}{$i} = (tdata - tclk)*1e12
  end
  destroy all
end

let aprise = vector(4)*0
let apfall = vector(4)*0
foreach i 0 1 2 3
  let r = ap0{$i}
  let f = ap1{$i}
  let aprise[$i] = r
  let apfall[$i] = f
  echo "aperture_rise_ps_$i = $&r"
  echo "aperture_fall_ps_$i = $&f"
end

* spread among the four: sample standard deviation and largest difference
let drise = aprise - mean(aprise)
let dfall = apfall - mean(apfall)
let rise_rms = sqrt(mean(drise*drise)*4/3)
let fall_rms = sqrt(mean(dfall*dfall)*4/3)
let rise_spread = vecmax(aprise) - vecmin(aprise)
let fall_spread = vecmax(apfall) - vecmin(apfall)
let rise_fall = mean(aprise) - mean(apfall)
echo "aperture_rise_rms_ps = $&rise_rms"
echo "aperture_fall_rms_ps = $&fall_rms"
echo "aperture_rise_spread_ps = $&rise_spread"
echo "aperture_fall_spread_ps = $&fall_spread"
echo "aperture_rise_minus_fall_ps = $&rise_fall"
echo "aperture_spread_ps = $&rise_spread"
if rise_spread lt 1e-3 and fall_spread lt 1e-3
  echo "error: the four apertures are equal, so the models carry no mismatch"
  set failed = 1
end
if $failed = 1
  echo "sampler mismatch bench failed"
  quit 1
end
quit 0
.endc

.end
