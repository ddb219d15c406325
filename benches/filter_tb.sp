loop filter impedance at the corner
.include header.spice
.include ../../../cells/filter.spice

xdut vctrl 0 filter
vtest vctrl 0 dc 0.6 ac 1

.control
ac dec 20 100 1g
let yre = real(-i(vtest))
let yim = imag(-i(vtest))
meas ac yre_hf find yre at=1e8
meas ac yim_hf find yim at=1e8
meas ac yim_lf find yim at=1e3
let r_kohm = 1e-3 / yre_hf
let c2_pf = 1e12 * yim_hf / (2 * pi * 1e8)
let c1_pf = 1e12 * yim_lf / (2 * pi * 1e3) - c2_pf
let zero_mhz = 1e-6 / (2 * pi * r_kohm * 1e3 * c1_pf * 1e-12)
let ratio = c1_pf / c2_pf
echo "r_kohm = $&r_kohm"
echo "c1_pf = $&c1_pf"
echo "c2_pf = $&c2_pf"
echo "zero_mhz = $&zero_mhz"
echo "c1_over_c2 = $&ratio"
if r_kohm le 0 or c1_pf le 0 or c2_pf le 0
  echo "error: filter values not found"
  quit 1
end
quit 0
.endc
.end
