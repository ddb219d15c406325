sampler aperture spread of four samplers on one sclkdrv, rising phase edges, one mismatch sample

* the models must carry the kit's mismatch sections and a seed; with nominal models the four
* apertures are equal and the bench fails
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ_mismatch
.include build/cells/sampler.spice
.include build/cells/sclkdrv.spice

.options method=trap reltol=1e-3 abstol=1e-12 vntol=1e-6

.param tsclk = {1/97.0123e6}
.param tfirst = 0.7n
.param tedge = 25p
.param off0 = 0
.param off1 = 0
.param off2 = 0
.param off3 = 0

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

* phase pins at rate_ghz, 200 ohm and 25 ps edges, rising edge at the sclk source plus off; rate_ghz
* has no default here because a later .param would override the row's value
.param tphase = {1e-9/rate_ghz}
vd0 d0_src 0 pulse(0 {vdd} {tfirst+off0-2*tphase} {tedge} {tedge} {tphase/2-tedge} {tphase})
vd1 d1_src 0 pulse(0 {vdd} {tfirst+off1-2*tphase} {tedge} {tedge} {tphase/2-tedge} {tphase})
vd2 d2_src 0 pulse(0 {vdd} {tfirst+off2-2*tphase} {tedge} {tedge} {tphase/2-tedge} {tphase})
vd3 d3_src 0 pulse(0 {vdd} {tfirst+off3-2*tphase} {tedge} {tedge} {tphase/2-tedge} {tphase})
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
let tfirst = 0.7e-9
let tstop = tfirst + 0.7e-9
set tstop = "$&tstop"

* clk pin delay from the sclk source
tran 1p 1.1n 0 2p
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

* all four bisected at once; d rising early in the bracket reads 1, late reads 0
foreach i 0 1 2 3
  let lo{$i} = base - 40e-12
  let hi{$i} = base + 60e-12
end
let step = 0
while step lt 15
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
  tran 1p $tstop 0 2p
  let last = length(time) - 1
  foreach i 0 1 2 3
    let sense{$i} = v(x{$i}.rstb)[last] - v(x{$i}.setb)[last]
  end
  set run = $curplot
  setplot const
  foreach i 0 1 2 3
    let sv = {$run}.sense{$i}
    if step eq 0
      if sv le 0
        echo "error: sampler $i reads 0 for a d edge 40 ps before its clk pin"
        set failed = 1
      end
    end
    if step eq 1
      if sv ge 0
        echo "error: sampler $i reads 1 for a d edge 60 ps after its clk pin"
        set failed = 1
      end
    end
    if step gt 1
      if sv gt 0
        let lo{$i} = off{$i}
      else
        let hi{$i} = off{$i}
      end
    end
  end
  destroy all
  if $failed = 1
    quit 1
  end
  let step = step + 1
end

* edge times at the pins at the midpoints
foreach i 0 1 2 3
  let o = (lo{$i} + hi{$i})/2
  alterparam off{$i} = $&o
end
reset
tran 1p $tstop 0 2p
let vh = v(vcore_s)[0]/2
let dh = v(vdd_ref)[0]/2
foreach i 0 1 2 3
  let tc{$i} = -1
  let td{$i} = -1
  meas tran tc{$i} when v(clk{$i})=$&vh rise=1
  meas tran td{$i} when v(d{$i})=$&dh rise=3
end
set run = $curplot
setplot const
let aperture = vector(4)*0
foreach i 0 1 2 3
  let tclk = {$run}.tc{$i}
  let tdata = {$run}.td{$i}
  if tclk lt 0 or tdata lt 0
    echo "error: edges of sampler $i not found"
    quit 1
  end
  let a = (tdata - tclk)*1e12
  let aperture[$i] = a
  echo "aperture_ps_$i = $&a"
end
let spread = vecmax(aperture) - vecmin(aperture)
echo "aperture_spread_ps = $&spread"
if spread lt 1e-3
  echo "error: the four apertures are equal, so the models carry no mismatch"
  quit 1
end
quit 0
.endc

.end
