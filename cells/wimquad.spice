* wimquad quadrature clock PLL
* wire loads are the floorplan's route estimates at 0.2 fF/um, lumped at the receiving end

* oscillator, its first divider and the phase buffers
.subckt wimquad_osc vctrl iref ipump band0 band1 band2
+ trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim0_5
+ trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim1_5
+ trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim2_5
+ trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trim3_5
+ c0 c90 c180 c270 half_p half_n vdd vcore vss

xv2i vctrl iref ipump itune ilatch vcore vss v2i
xring itune ilatch band0 band1 band2 ip in qp qn vdd vcore vss ring

* first divider on I, its dummy on Q
xdiv2 ip in half_p half_n vdd vss div2
xdummy qp qn vdd vss div2dummy

* c180 and c270 take their pair swapped
xbuf0 ip in trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim0_5 c0 vdd vcore vss phbuf
xbuf90 qp qn trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim1_5 c90 vdd vcore vss phbuf
xbuf180 in ip trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim2_5 c180 vdd vcore vss phbuf
xbuf270 qn qp trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trim3_5 c270 vdd vcore vss phbuf

* routes: v2i to ring 100 um, ring to buffers and divider 100 um each output
cw_itune itune vss 20f
cw_ilatch ilatch vss 20f
cw_ip ip vss 20f
cw_in in vss 20f
cw_qp qp vss 20f
cw_qn qn vss 20f
cw_vctrl_v2i vctrl vss 10f
.ends

.subckt wimquad ref sclk iref hold band0 band1 band2 ndiv0 ndiv1
+ trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim0_5
+ trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim1_5
+ trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim2_5
+ trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trim3_5
+ c0 c90 c180 c270 q0 q1 q2 q3 vctrl vdd vcore vss

* detector, pump and filter
xpfd ref fb up upb dn dnb vcore vss pfd
xpump up upb dn dnb hold ipump vctrl vcore vss pump
xfilter vctrl vss filter

xosc vctrl iref ipump band0 band1 band2
+ trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim0_5
+ trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim1_5
+ trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim2_5
+ trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trim3_5
+ c0 c90 c180 c270 half_p half_n vdd vcore vss wimquad_osc

* feedback divider
xdiv4 half_p half_n quarter_p quarter_n vdd vss div2
xdivn quarter_p quarter_n ndiv0 ndiv1 fb vdd vcore vss divn

* phase samplers on one clock driver
xsclk sclk sclk_buf vcore vss sclkdrv
xsample0 c0 sclk_buf q0 vcore vss sampler
xsample90 c90 sclk_buf q1 vcore vss sampler
xsample180 c180 sclk_buf q2 vcore vss sampler
xsample270 c270 sclk_buf q3 vcore vss sampler

* routes
cw_ref ref vss 10f
cw_fb fb vss 20f
cw_up up vss 6f
cw_upb upb vss 6f
cw_dn dn vss 6f
cw_dnb dnb vss 6f
cw_ipump ipump vss 10f
cw_vctrl vctrl vss 20f
cw_half_p half_p vss 6f
cw_half_n half_n vss 6f
cw_quarter_p quarter_p vss 10f
cw_quarter_n quarter_n vss 10f
cw_sclk sclk_buf vss 20f
cw_c0 c0 vss 6f
cw_c90 c90 vss 6f
cw_c180 c180 vss 6f
cw_c270 c270 vss 6f
.ends
