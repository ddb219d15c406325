wimquad loop with behavioural detector, pump, oscillator and divider
* the development stand-in for the transistor loop: kit filter, everything else ideal
.include header.spice
.include ../../../cells/filter.spice

.param icp = 100u
.param ndiv = 24
.param fcentre = 2.4g
.param kvco = 0.91g
.param vlock = 0.68

* supplies and reference through 200 ohm, 50 ps edges
vcore vcore 0 {vcore}
vref refsrc 0 pulse(0 {vcore} 5n 50p 50p 4.95n 10n)
rref refsrc ref 200
cref ref 0 5f

* detector: two flip-flops cleared together after 200 ps
aref_in [ref fb] [ref_d fb_d] adc_in
aup one_d ref_d nul_d clear_d up_d upb_d dff_ideal
adn one_d fb_d nul_d clear_d dn_d dnb_d dff_ideal
aboth [up_d dn_d] both_d and_ideal
aclear both_d clear_d delay_reset
aone one_d pullup
anul nul_d pulldown
aout [up_d dn_d] [up dn] dac_out

.model adc_in adc_bridge(in_low={vcore/2} in_high={vcore/2} rise_delay=1e-12 fall_delay=1e-12)
.model dac_out dac_bridge(out_low=0 out_high={vcore} t_rise=20p t_fall=20p)
.model dff_ideal d_dff(clk_delay=20p set_delay=20p reset_delay=20p)
.model and_ideal d_and(rise_delay=20p fall_delay=20p)
.model delay_reset d_buffer(rise_delay=160p fall_delay=20p)
.model pullup d_pullup
.model pulldown d_pulldown

* pump
bpump 0 vctrl i = {icp} * (v(up) - v(dn)) / {vcore}

* filter, kit rppd and cap_cmim
xfilter vctrl 0 filter

* oscillator and divider as one phase integrator in fb cycles
bphase 0 phase i = ({fcentre} + {kvco} * (v(vctrl) - {vlock})) / {ndiv}
cphase phase 0 1
bfb fb 0 v = {vcore} * (0.5 + 0.5 * tanh(20 * sin(2 * pi * v(phase))))

* preset: vctrl at its lock value, fb 1 ns behind ref
.ic v(vctrl)={vlock} v(xfilter.zero)={vlock} v(phase)=0.4

.control
tran 5p 2u
set filetype=binary
write loop_behavioural.raw v(ref) v(fb) v(vctrl) v(up) v(dn)
.endc
.end
