wimquad ring and v2i, band and vctrl sweep
.include header.spice
.include ../../../cells/v2i.spice
.include ../../../cells/ring.spice
.param band=0 vtune=0.6

* supplies and reference
vvdd vdd 0 {vdd}
vvcore vcore 0 {vcore}
iref 0 iref 50u
rref iref 0 1meg

* control voltage and band code
vctrl vctrl 0 {vtune}
vband0 band0s 0 {vcore*(band%2)}
vband1 band1s 0 {vcore*(floor(band/2)%2)}
vband2 band2s 0 {vcore*floor(band/4)}
rband0 band0s band0 200
rband1 band1s band1 200
rband2 band2s band2 200

xv2i vctrl iref ipump itune ilatch vcore 0 v2i
xpump ipump ipump 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xring itune ilatch band0 band1 band2 ip in qp qn vdd vcore 0 ring

* the divider input, its dummy and two phase buffers stand in as 55 fF, which matches
* band 7 with the real loads at tt
cip ip 0 55f
cin in 0 55f
cqp qp 0 55f
cqn qn 0 55f

* the balanced operating point is metastable, so ip starts 50 mV off it
.ic v(ip)=1.15

.control
setplot const
let vlist = vector(4)
let vlist[0] = 0.36
let vlist[1] = 0.6
let vlist[2] = 0.84
let vlist[3] = 0
let freq = vector(32)*0
let failed = 0

* 5 cycles after 1.5 ns of start-up, down to 0.9 GHz, 3 ps steps (50 a cycle at 6.7 GHz)
foreach code 0 1 2 3 4 5 6 7
  foreach point 0 1 2 3
    let skip = ($point eq 3) and ($code gt 0) and ($code lt 7)
    if skip eq 0
      let vnow = vlist[$point]
      alterparam band = $code
      alterparam vtune = $&vnow
      reset
      tran 3p 7n
      let t1 = -1
      let t2 = -1
      meas tran t1 when v(ip)=v(in) rise=1 td=1.5n > /dev/null
      meas tran t2 when v(ip)=v(in) rise=6 td=1.5n > /dev/null
      let slot = 4*$code + $point
      if t1 gt 0 and t2 gt t1
        let freq[slot] = 5e-9/(t2 - t1)
      else
        let failed = failed + 1
        echo "ring_sweep: no oscillation in band $code at vctrl $&vnow"
      end
      destroy all
    end
  end
end

* band table
let span = vlist[2] - vlist[0]
let minov = 100
let k = 0
while k lt 8
  let fl = freq[4*k]
  let fm = freq[4*k + 1]
  let fh = freq[4*k + 2]
  let kv = (fh - fl)/span
  let kf = kv/fm
  echo "f_low_b$&k = $&fl"
  echo "f_mid_b$&k = $&fm"
  echo "f_high_b$&k = $&fh"
  echo "kvco_ghz_per_v_b$&k = $&kv"
  echo "kvco_frac_per_v_b$&k = $&kf"
  if k gt 0
    let ov = 100*(freq[4*(k - 1) + 2]/fl - 1)
    echo "overlap_pct_b$&k = $&ov"
    if ov lt minov
      let minov = ov
    end
  end
  let k = k + 1
end
let fz0 = freq[3]
let fz7 = freq[31]
echo "f_zero_b0 = $&fz0"
echo "f_zero_b7 = $&fz7"
let low_ghz = freq[0]
let high_ghz = freq[30]
echo "low_ghz = $&low_ghz"
echo "high_ghz = $&high_ghz"
echo "overlap_pct = $&minov"
echo "failed_runs = $&failed"
.endc
.end
