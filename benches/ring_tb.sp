wimquad ring and v2i, one band and vctrl
.include header.spice
.include ../../../cells/v2i.spice
.include ../../../cells/ring.spice
.param band=4 vtune=0.6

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
tran 4p 14n
let t1 = -1
let t2 = -1
let tq1 = -1
let tq2 = -1
meas tran t1 when v(ip)=v(in) rise=1 td=4n > /dev/null
meas tran t2 when v(ip)=v(in) rise=13 td=4n > /dev/null
meas tran tq1 when v(qp)=v(qn) rise=1 td=4n > /dev/null
meas tran tq2 when v(qp)=v(qn) rise=13 td=4n > /dev/null
if t1 gt 0 and t2 gt 0 and tq1 gt 0 and tq2 gt 0
  let period = (t2 - t1)/12
  let lag = ((tq1 + tq2) - (t1 + t2))/2
  let turns = lag/period - floor(lag/period)
  meas tran vhigh max v(ip) from=$&t1 to=$&t2 > /dev/null
  meas tran vlow min v(ip) from=$&t1 to=$&t2 > /dev/null
  meas tran iring avg i(vvdd) from=$&t1 to=$&t2 > /dev/null
  meas tran icore avg i(vvcore) from=$&t1 to=$&t2 > /dev/null
  let pdraw = -i(vvdd)*v(vdd) - i(vvcore)*v(vcore)
  meas tran pin avg pdraw from=$&t1 to=$&t2 > /dev/null
  let freq_ghz = 1e-9/period
  let swing_mv = 1e3*(vhigh - vlow)
  let iq_deg = 360*turns
  let ring_ma = -1e3*iring
  let v2i_ua = -1e6*icore
  let power_mw = 1e3*pin
  echo "freq_ghz = $&freq_ghz"
  echo "swing_mv = $&swing_mv"
  echo "iq_deg = $&iq_deg"
  echo "ring_ma = $&ring_ma"
  echo "v2i_ua = $&v2i_ua"
  echo "power_mw = $&power_mw"
else
  echo "ring_tb: no oscillation found after 4 ns"
end
.endc
.end
