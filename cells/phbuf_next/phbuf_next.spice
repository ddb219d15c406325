* phase buffer: two trimmed CML stages, a limiting stage, a conversion that uses both sides, three output stages
.subckt phbuf_next inp inn trim0 trim1 trim2 trim3 trim4 trim5 out vdd vcore vss

* bias
XRB vdd bias vss rppd w=0.5e-6 l=32.7e-6 b=0 m=1 $ about 50 uA; rppd like the loads, so the stage swing I*R holds over the corners
XMB bias bias vss vss sg13_lv_nmos w=1u l=0.26u ng=1 m=1 $ mirror reference, twice the minimum length for output resistance
XMTA taila bias vss vss sg13_lv_nmos w=5u l=0.26u ng=2 m=1 $ five times the reference, 0.25 mA a trimmed stage
XMTB tailb bias vss vss sg13_lv_nmos w=5u l=0.26u ng=2 m=1 $ as XMTA
XMTC tailc bias vss vss sg13_lv_nmos w=3u l=0.26u ng=2 m=1 $ three times the reference, 0.15 mA; at 0.2 mA the block took 5.01 mW at tt

* first CML stage
XMA1 an inp taila vss sg13_lv_nmos w=8u l=0.13u ng=2 m=1 $ same size as the present buffer's pair, for a similar load on the ring
XMA2 ap inn taila vss sg13_lv_nmos w=8u l=0.13u ng=2 m=1 $ as XMA1
XRA1 vdd an vss rppd w=1e-6 l=5e-6 b=0 m=1 $ 1.35 kohm at tt; with one unit it sets the step
XRA2 vdd ap vss rppd w=1e-6 l=5e-6 b=0 m=1 $ as XRA1

* second CML stage
XMB1 bn ap tailb vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1 $ half the first pair, its gate is fixed load on the first stage's trim nodes
XMB2 bp an tailb vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1 $ as XMB1
XRB1 vdd bn vss rppd w=1e-6 l=5e-6 b=0 m=1 $ equal to XRA1, so a unit weighs the same on either stage
XRB2 vdd bp vss rppd w=1e-6 l=5e-6 b=0 m=1 $ as XRB1

* limiting stage, untrimmed
XMC1 cn bp tailc vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1 $ equal to the second pair, so the second stage's drains carry the same fixed load as the first's
XMC2 cp bn tailc vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1 $ as XMC1
XRC1 vdd cn vss rppd w=1e-6 l=9.3e-6 b=0 m=1 $ longer than XRB1 in step with the smaller tail, so the limiter swings as far as the trimmed stages at every code
XRC2 vdd cp vss rppd w=1e-6 l=9.3e-6 b=0 m=1 $ as XRC1

* trim, code + 32 units a drain, the first stage takes the odd one
XMS5 t5n trim5 vcore vcore sg13_lv_pmos w=3u l=0.13u ng=1 m=1 $ sign inverter, sized for the 64 switch gates of bit 5
XMS6 t5n trim5 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 $ as XMS5
XUA0N an trim0 vss phbuf_next_units n=1 $ bit 0, 1 unit on the first stage
XUA0P ap trim0 vss phbuf_next_units n=1 $ as XUA0N
XUA1N an trim1 vss phbuf_next_units n=1 $ bit 1, 1 unit on the first stage
XUA1P ap trim1 vss phbuf_next_units n=1 $ as XUA1N
XUA2N an trim2 vss phbuf_next_units n=2 $ bit 2, 2 units on the first stage
XUA2P ap trim2 vss phbuf_next_units n=2 $ as XUA2N
XUA3N an trim3 vss phbuf_next_units n=4 $ bit 3, 4 units on the first stage
XUA3P ap trim3 vss phbuf_next_units n=4 $ as XUA3N
XUA4N an trim4 vss phbuf_next_units n=8 $ bit 4, 8 units on the first stage
XUA4P ap trim4 vss phbuf_next_units n=8 $ as XUA4N
XUA5N an t5n vss phbuf_next_units n=16 $ bit 5, 16 units on the first stage
XUA5P ap t5n vss phbuf_next_units n=16 $ as XUA5N
XUB1N bn trim1 vss phbuf_next_units n=1 $ bit 1, 1 unit on the second stage
XUB1P bp trim1 vss phbuf_next_units n=1 $ as XUB1N
XUB2N bn trim2 vss phbuf_next_units n=2 $ bit 2, 2 units on the second stage
XUB2P bp trim2 vss phbuf_next_units n=2 $ as XUB2N
XUB3N bn trim3 vss phbuf_next_units n=4 $ bit 3, 4 units on the second stage
XUB3P bp trim3 vss phbuf_next_units n=4 $ as XUB3N
XUB4N bn trim4 vss phbuf_next_units n=8 $ bit 4, 8 units on the second stage
XUB4P bp trim4 vss phbuf_next_units n=8 $ as XUB4N
XUB5N bn t5n vss phbuf_next_units n=16 $ bit 5, 16 units on the second stage
XUB5P bp t5n vss phbuf_next_units n=16 $ as XUB5N

* conversion, three self-biased inverters on each side
XCA cn ga cap_cmim w=6e-6 l=1.14e-6 m=1 $ about 10 fF against 4 fF of gate, smaller than before because the limiter swings further
XCB cp gb cap_cmim w=6e-6 l=1.14e-6 m=1 $ as XCA
XMSA1 ya ga vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 $ held at its own trip point, gain of about 3 at slow into XMJA, P/N 2.5 like every inverter here
XMSA2 ya ga vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1 $ as XMSA1
XMSB1 yb gb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 $ as XMSA1
XMSB2 yb gb vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1 $ as XMSA1
XRFA ya ga vss rhigh w=0.5e-6 l=15e-6 b=0 m=1 $ 49 kohm at tt, linear; a MOS resistor here rectified and moved the duty cycle
XRFB yb gb vss rhigh w=0.5e-6 l=15e-6 b=0 m=1 $ as XRFA
XCJA ya ha cap_cmim w=7e-6 l=1.14e-6 m=1 $ about 12 fF against 4 fF of gate; the coupling keeps each stage's offset out of the next
XCJB yb hb cap_cmim w=7e-6 l=1.14e-6 m=1 $ as XCJA
XMJA1 ja ha vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 $ second self-biased gain stage, equal to XMSA1
XMJA2 ja ha vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1 $ as XMJA1
XMJB1 jb hb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 $ as XMJA1
XMJB2 jb hb vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1 $ as XMJA1
XRJA ja ha vss rhigh w=0.5e-6 l=15e-6 b=0 m=1 $ as XRFA
XRJB jb hb vss rhigh w=0.5e-6 l=15e-6 b=0 m=1 $ as XRFA
XCKA ja la cap_cmim w=7e-6 l=1.14e-6 m=1 $ as XCJA; a DC-coupled stage here spread the duty cycle by 2.8% (sigma) at slow
XCKB jb lb cap_cmim w=7e-6 l=1.14e-6 m=1 $ as XCJA
XMKA1 ka la vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1 $ third self-biased stage, 1.5 times XMJA, to drive XMIA
XMKA2 ka la vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1 $ as XMKA1
XMKB1 kb lb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1 $ as XMKA1
XMKB2 kb lb vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1 $ as XMKA1
XRKA ka la vss rhigh w=0.5e-6 l=15e-6 b=0 m=1 $ as XRFA
XRKB kb lb vss rhigh w=0.5e-6 l=15e-6 b=0 m=1 $ as XRFA
XMIA1 za ka vdd vdd sg13_lv_pmos w=3.4u l=0.13u ng=2 m=1 $ drives XMQ at fanout 2.5
XMIA2 za ka vss vss sg13_lv_nmos w=1.35u l=0.13u ng=1 m=1 $ as XMIA1
XMIB1 zb kb vdd vdd sg13_lv_pmos w=3.4u l=0.13u ng=2 m=1 $ as XMIA1
XMIB2 zb kb vss vss sg13_lv_nmos w=1.35u l=0.13u ng=1 m=1 $ as XMIA1
XMLA1 za zb vdd vdd sg13_lv_pmos w=0.85u l=0.13u ng=1 m=1 $ a quarter of XMIA; at half of XMIA the slow duty cycle fell from 50.4 to 47.4% over the codes
XMLA2 za zb vss vss sg13_lv_nmos w=0.35u l=0.13u ng=1 m=1 $ as XMLA1
XMLB1 zb za vdd vdd sg13_lv_pmos w=0.85u l=0.13u ng=1 m=1 $ as XMLA1
XMLB2 zb za vss vss sg13_lv_nmos w=0.35u l=0.13u ng=1 m=1 $ as XMLA1
XMDP vdd zb vdd vdd sg13_lv_pmos w=8.5u l=0.13u ng=2 m=1 $ gate load equal to XMQ1, so both sides carry the same load
XMDN vss zb vss vss sg13_lv_nmos w=3.4u l=0.13u ng=2 m=1 $ gate load equal to XMQ2

* output stages
XMQ1 qd za vdd vdd sg13_lv_pmos w=8.5u l=0.13u ng=2 m=1 $ fanout 2.5 into XMP
XMQ2 qd za vss vss sg13_lv_nmos w=3.4u l=0.13u ng=2 m=1 $ as XMQ1
XMP1 pd qd vdd vdd sg13_lv_pmos w=21.6u l=0.13u ng=4 m=1 $ fanout 2.5 into XMD
XMP2 pd qd vss vss sg13_lv_nmos w=8.64u l=0.13u ng=2 m=1 $ as XMP1
XMD1 out pd vdd vdd sg13_lv_pmos w=54u l=0.13u ng=8 m=1 $ slews 42 mV/ps at slow into the sampler and 60 fF
XMD2 out pd vss vss sg13_lv_nmos w=21.6u l=0.13u ng=8 m=1 $ as XMD1
.ends phbuf_next

* n trim units on one drain, each of two cap_cmim in series through its own switch
.subckt phbuf_next_units top ctl vss n=1
XC1 top mid cap_cmim w=1.34e-6 l=1.14e-6 m={n} $ two in series, so the loads can be twice as large for the same step; 6% wider than the smallest cap_cmim for the range at fast
XC2 mid plate cap_cmim w=1.34e-6 l=1.14e-6 m={n} $ as XC1
XS plate ctl vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m={n} $ 1.7 kohm at slow, 2 ps with the unit; small junction, so an off unit keeps little load
XK mid vss vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m={n} $ off-biased keeper of the mid node, 3 to 80 Gohm over the corners; the off switch keeps the plate the same way
.ends phbuf_next_units
