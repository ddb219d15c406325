sampler aperture of each of four samplers at the slow corner with the kit's mismatch models

* The slow corner is written out here, because the mismatch sections of the model
* libraries replace the plain ones and header.spice carries the plain ones.
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_wcs_mismatch
.temp 105
.param vdd=1.425 vcore=1.14
.options seed=20261220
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
if tclk lt 0
  echo "error: no clk edge"
  quit 1
end
let base = tclk - tfirst
destroy all

let aprise = vector(4)
let apfall = vector(4)
foreach pol 0 1
  alterparam dpol = $pol
  let lo = vector(4)
  let hi = vector(4)
  let blo = vector(4)
  let lo = lo*0 + base - 80e-12
  let hi = hi*0 + base + 60e-12

  * all four samplers are bisected at once, each on its own d edge
  let step = 0
  while step lt 14
    let off = (lo + hi)/2
    if step = 0
      let off = lo
    end
    if step = 1
      let off = hi
    end
    let o0 = off[0]
    let o1 = off[1]
    let o2 = off[2]
    let o3 = off[3]
    alterparam off0 = $&o0
    alterparam off1 = $&o1
    alterparam off2 = $&o2
    alterparam off3 = $&o3
    reset
    tran 0.5p $tstop 0 1p
    let vh = v(vcore_s)[0]/2
    let bits = vector(4)
    foreach i 0 1 2 3
      let qval = -1
      meas tran qval find v(x$i.qm) at=$tread
      if qval lt -0.1
        echo "error: latch of sampler $i not read"
        set failed = 1
      end
      let bits[$i] = qval gt vh
    end
    destroy all
    if step = 0
      let blo = bits
    end
    if step = 1
      if vecmin(abs(bits - blo)) lt 1
        echo "error: a sampler does not change over the bracket (polarity $pol)"
        set failed = 1
        break
      end
    end
    if step gt 1
      let same = bits eq blo
      let lo = same*off + (1 - same)*lo
      let hi = same*hi + (1 - same)*off
    end
    let step = step + 1
  end

  * final run at the midpoints: edge times at the pins
  let off = (lo + hi)/2
  let o0 = off[0]
  let o1 = off[1]
  let o2 = off[2]
  let o3 = off[3]
  alterparam off0 = $&o0
  alterparam off1 = $&o1
  alterparam off2 = $&o2
  alterparam off3 = $&o3
  reset
  tran 0.5p $tstop 0 1p
  let vh = v(vcore_s)[0]/2
  let dh = v(vdd_ref)[0]/2
  foreach i 0 1 2 3
    let tclk = -1
    let tdata = -1
    meas tran tclk when v(clk$i)=$&vh rise=1
    if $pol = 0
      meas tran tdata when v(d$i)=$&dh rise=3
    else
      meas tran tdata when v(d$i)=$&dh fall=3
    end
    if tclk lt 0 or tdata lt 0
      echo "error: edges of sampler $i not found (polarity $pol)"
      set failed = 1
    end
    if $pol = 0
      let aprise[$i] = (tdata - tclk)*1e12
    else
      let apfall[$i] = (tdata - tclk)*1e12
    end
  end
  destroy all
end

foreach i 0 1 2 3
  let r = aprise[$i]
  let f = apfall[$i]
  echo "aperture_rise_ps_$i = $&r"
  echo "aperture_fall_ps_$i = $&f"
end

* spread among the four: sample standard deviation and largest difference
let rise_rms = sqrt(sum((aprise - mean(aprise))^2)/3)
let fall_rms = sqrt(sum((apfall - mean(apfall))^2)/3)
let rise_spread = vecmax(aprise) - vecmin(aprise)
let fall_spread = vecmax(apfall) - vecmin(apfall)
let rise_fall = mean(aprise) - mean(apfall)
echo "aperture_rise_rms_ps = $&rise_rms"
echo "aperture_fall_rms_ps = $&fall_rms"
echo "aperture_rise_spread_ps = $&rise_spread"
echo "aperture_fall_spread_ps = $&fall_spread"
echo "aperture_rise_minus_fall_ps = $&rise_fall"
if $failed = 1
  echo "sampler mismatch bench failed"
  quit 1
end
quit 0
.endc

.end
