* vref_gen: 64-tap rppd string DAC for the CTLE reference, 0.64 to 0.88 x VDDQ

* one-hot select of two code bits
* A line is low while it selects. Its NAND pulls down hard and pulls up through weak long PMOS,
* so a released line rises only after the new line has fallen (0.4 ns margin or more at every
* corner), and vref always has a conducting path to the string during a code change.
.subckt vref_gen_onehot high low line0 line1 line2 line3 vdd vss wn=2 lp=1
xinvhn highb high vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; unit inverter, inverter table
xinvhp highb high vdd vdd sg13_lv_pmos w=0.73u l=0.13u as=0.2482p ad=0.2482p ps=2.14u pd=2.14u ; unit inverter, equal edges at tt
xinvln lowb low vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; unit inverter
xinvlp lowb low vdd vdd sg13_lv_pmos w=0.73u l=0.13u as=0.2482p ad=0.2482p ps=2.14u pd=2.14u ; unit inverter
xn0a line0 highb x0 vss sg13_lv_nmos w={wn*1e-6} l=0.13u as={wn*0.34e-12} ad={wn*0.34e-12} ps={2*(wn+0.34)*1e-6} pd={2*(wn+0.34)*1e-6} ; wn per line load, two in series pull 16 switch gates down in 0.5 ns at slow
xn0b x0 lowb vss vss sg13_lv_nmos w={wn*1e-6} l=0.13u as={wn*0.34e-12} ad={wn*0.34e-12} ps={2*(wn+0.34)*1e-6} pd={2*(wn+0.34)*1e-6} ; wn, two in series
xp0a line0 highb vdd vdd sg13_lv_pmos w=0.3u l={lp*1e-6} as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak and long, releases about four times slower than it selects
xp0b line0 lowb vdd vdd sg13_lv_pmos w=0.3u l={lp*1e-6} as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak, slow release
xn1a line1 highb x1 vss sg13_lv_nmos w={wn*1e-6} l=0.13u as={wn*0.34e-12} ad={wn*0.34e-12} ps={2*(wn+0.34)*1e-6} pd={2*(wn+0.34)*1e-6} ; wn, two in series
xn1b x1 low vss vss sg13_lv_nmos w={wn*1e-6} l=0.13u as={wn*0.34e-12} ad={wn*0.34e-12} ps={2*(wn+0.34)*1e-6} pd={2*(wn+0.34)*1e-6} ; wn, two in series
xp1a line1 highb vdd vdd sg13_lv_pmos w=0.3u l={lp*1e-6} as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak, slow release
xp1b line1 low vdd vdd sg13_lv_pmos w=0.3u l={lp*1e-6} as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak, slow release
xn2a line2 high x2 vss sg13_lv_nmos w={wn*1e-6} l=0.13u as={wn*0.34e-12} ad={wn*0.34e-12} ps={2*(wn+0.34)*1e-6} pd={2*(wn+0.34)*1e-6} ; wn, two in series
xn2b x2 lowb vss vss sg13_lv_nmos w={wn*1e-6} l=0.13u as={wn*0.34e-12} ad={wn*0.34e-12} ps={2*(wn+0.34)*1e-6} pd={2*(wn+0.34)*1e-6} ; wn, two in series
xp2a line2 high vdd vdd sg13_lv_pmos w=0.3u l={lp*1e-6} as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak, slow release
xp2b line2 lowb vdd vdd sg13_lv_pmos w=0.3u l={lp*1e-6} as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak, slow release
xn3a line3 high x3 vss sg13_lv_nmos w={wn*1e-6} l=0.13u as={wn*0.34e-12} ad={wn*0.34e-12} ps={2*(wn+0.34)*1e-6} pd={2*(wn+0.34)*1e-6} ; wn, two in series
xn3b x3 low vss vss sg13_lv_nmos w={wn*1e-6} l=0.13u as={wn*0.34e-12} ad={wn*0.34e-12} ps={2*(wn+0.34)*1e-6} pd={2*(wn+0.34)*1e-6} ; wn, two in series
xp3a line3 high vdd vdd sg13_lv_pmos w=0.3u l={lp*1e-6} as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak, slow release
xp3b line3 low vdd vdd sg13_lv_pmos w=0.3u l={lp*1e-6} as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak, slow release
.ends vref_gen_onehot

* select lines of one code bit, both low during a change
.subckt vref_gen_select code line0 line1 vdd vss
xinvn codeb code vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; unit inverter, inverter table
xinvp codeb code vdd vdd sg13_lv_pmos w=0.73u l=0.13u as=0.2482p ad=0.2482p ps=2.14u pd=2.14u ; unit inverter
xn1 line1 code vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 2x unit, selects in 0.25 ns at slow
xp1 line1 code vdd vdd sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak and long, releases after the other line selects
xn0 line0 codeb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 2x unit
xp0 line0 codeb vdd vdd sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak and long
.ends vref_gen_select

* four-way PMOS selector
.subckt vref_gen_mux4 in0 in1 in2 in3 out line0 line1 line2 line3 vdd w=3
xs0 in0 line0 out vdd sg13_lv_pmos w={w*1e-6} l=0.13u as={w*0.34e-12} ad={w*0.34e-12} ps={2*(w+0.34)*1e-6} pd={2*(w+0.34)*1e-6} ; w per level, 8.1 kohm um at slow with 0.73 V on the source (on-resistance sweep)
xs1 in1 line1 out vdd sg13_lv_pmos w={w*1e-6} l=0.13u as={w*0.34e-12} ad={w*0.34e-12} ps={2*(w+0.34)*1e-6} pd={2*(w+0.34)*1e-6} ; w per level
xs2 in2 line2 out vdd sg13_lv_pmos w={w*1e-6} l=0.13u as={w*0.34e-12} ad={w*0.34e-12} ps={2*(w+0.34)*1e-6} pd={2*(w+0.34)*1e-6} ; w per level
xs3 in3 line3 out vdd sg13_lv_pmos w={w*1e-6} l=0.13u as={w*0.34e-12} ad={w*0.34e-12} ps={2*(w+0.34)*1e-6} pd={2*(w+0.34)*1e-6} ; w per level
.ends vref_gen_mux4

* four string units and their taps
.subckt vref_gen_quad bottom top node line0 line1 line2 line3 vdd vss
xr0 bottom t1 vss rppd w=24u l=4u ; string unit, 46.2 ohm, 4u long so its two contacts are only 6% of it
xr1 t1 t2 vss rppd w=24u l=4u ; string unit
xr2 t2 t3 vss rppd w=24u l=4u ; string unit
xr3 t3 top vss rppd w=24u l=4u ; string unit
xmux bottom t1 t2 t3 node line0 line1 line2 line3 vdd vref_gen_mux4 w=3
.ends vref_gen_quad

.subckt vref_gen vref code5 code4 code3 code2 code1 code0 vddq vdd vss

* select lines
xdecode0 code1 code0 a0 a1 a2 a3 vdd vss vref_gen_onehot wn=2 lp=1 ; 16 switches a line
xdecode2 code3 code2 b0 b1 b2 b3 vdd vss vref_gen_onehot wn=1 lp=2 ; 4 switches a line, pull-ups twice as long to keep the release margin
xselect4 code4 c0 c1 vdd vss vref_gen_select
xselect5 code5 d0 d1 vdd vss vref_gen_select

* string and tap selection on code bits 1 and 0
* The end pieces are single long bodies, but every unit carries two contacts whose resistance
* follows neither the sheet corner nor its temperature coefficient. Long units keep that share
* small, so code 0 drifts by about 0.55 LSB at slow and fast and code 63 by 0.02 LSB.
xbottom vss tap0 vss rppd w=2u l=59.84u ; 168 units in one piece, 0.64 at tt, narrow to keep it 60 um long
xquad0 tap0 tap4 g0 a0 a1 a2 a3 vdd vss vref_gen_quad ; 3 um taps, 2.7 kohm at slow
xquad1 tap4 tap8 g1 a0 a1 a2 a3 vdd vss vref_gen_quad
xquad2 tap8 tap12 g2 a0 a1 a2 a3 vdd vss vref_gen_quad
xquad3 tap12 tap16 g3 a0 a1 a2 a3 vdd vss vref_gen_quad
xquad4 tap16 tap20 g4 a0 a1 a2 a3 vdd vss vref_gen_quad
xquad5 tap20 tap24 g5 a0 a1 a2 a3 vdd vss vref_gen_quad
xquad6 tap24 tap28 g6 a0 a1 a2 a3 vdd vss vref_gen_quad
xquad7 tap28 tap32 g7 a0 a1 a2 a3 vdd vss vref_gen_quad
xquad8 tap32 tap36 g8 a0 a1 a2 a3 vdd vss vref_gen_quad
xquad9 tap36 tap40 g9 a0 a1 a2 a3 vdd vss vref_gen_quad
xquad10 tap40 tap44 g10 a0 a1 a2 a3 vdd vss vref_gen_quad
xquad11 tap44 tap48 g11 a0 a1 a2 a3 vdd vss vref_gen_quad
xquad12 tap48 tap52 g12 a0 a1 a2 a3 vdd vss vref_gen_quad
xquad13 tap52 tap56 g13 a0 a1 a2 a3 vdd vss vref_gen_quad
xquad14 tap56 tap60 g14 a0 a1 a2 a3 vdd vss vref_gen_quad
xr60 tap60 tap61 vss rppd w=24u l=4u ; string unit
xr61 tap61 tap62 vss rppd w=24u l=4u ; string unit
xr62 tap62 tap63 vss rppd w=24u l=4u ; string unit
xmux15 tap60 tap61 tap62 tap63 g15 a0 a1 a2 a3 vdd vref_gen_mux4 w=3 ; as in the quads
xtop tap63 vddq vss rppd w=2u l=11.0u ; 31.5 units in one piece, 0.88 at tt

* group selection on code bits 3 and 2
xgroup0 g0 g1 g2 g3 h0 b0 b1 b2 b3 vdd vref_gen_mux4 w=5 ; 1.6 kohm at slow
xgroup1 g4 g5 g6 g7 h1 b0 b1 b2 b3 vdd vref_gen_mux4 w=5
xgroup2 g8 g9 g10 g11 h2 b0 b1 b2 b3 vdd vref_gen_mux4 w=5
xgroup3 g12 g13 g14 g15 h3 b0 b1 b2 b3 vdd vref_gen_mux4 w=5

* code bit 4
xc0 h0 c0 k0 vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 1 kohm at slow, two switches a line
xc1 h1 c1 k0 vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 1 kohm at slow
xc2 h2 c0 k1 vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 1 kohm at slow
xc3 h3 c1 k1 vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 1 kohm at slow

* code bit 5
xd0 k0 d0 vref vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 1 kohm at slow
xd1 k1 d1 vref vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 1 kohm at slow

* decoupling in the tap ratio
xctop vref vddq cap_cmim w=16u l=16u ; 0.38 pF, three quarters of the total to VDDQ so vref follows VDDQ ripple as the string does
xcbot vref vss cap_cmim w=9.2u l=9.2u ; 0.13 pF, total 0.51 pF settles a full-scale step in 35 ns at slow

* wire loads
cw_vref vref vss 50f
cw_a0 a0 vss 20f
cw_a1 a1 vss 20f
cw_a2 a2 vss 20f
cw_a3 a3 vss 20f
cw_b0 b0 vss 10f
cw_b1 b1 vss 10f
cw_b2 b2 vss 10f
cw_b3 b3 vss 10f
cw_c0 c0 vss 5f
cw_c1 c1 vss 5f
cw_d0 d0 vss 5f
cw_d1 d1 vss 5f
.ends vref_gen
