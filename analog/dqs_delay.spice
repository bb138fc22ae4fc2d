* DQS fine delay line, twelve starved-inverter stages with 8-bit switched loads

* switched load unit: transmission gate and complementary MOS capacitor
.subckt dqs_delay_unit node on off vdd vss mult=1
xsn node on store vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m={mult} ; minimum switch, 0.28 fF off-state load per unit
xsp node off store vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m={mult} ; minimum, passes the high level so no charge is left stored
xcn vss store vss vss sg13_lv_nmos w=0.66u l=0.15u as=0.2244p ad=0.2244p ps=2u pd=2u m={mult} ; with xcp one third of an LSB per node, 1.6 ns range at fast in the line sweeps
xcp vdd store vdd vdd sg13_lv_pmos w=0.66u l=0.15u as=0.2244p ad=0.2244p ps=2u pd=2u m={mult} ; matches xcn so that rise and fall see the same C(V)
.ends

* starved inverter
.subckt dqs_delay_inv in out nbias pbias vdd vss
xsn foot nbias vss vss sg13_lv_nmos w=40u l=0.13u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; 20x the reference, 1.1 mA at tt, sets the fall ramp; 62 ps code-0 node at slow in the line sweeps
xn out in foot vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; switch, passes the starved current with a small drop
xp out in head vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u ; switch, 2x xn for the hole mobility
xsp head pbias vdd vdd sg13_lv_pmos w=150u l=0.13u ng=16 as=31.31p ad=28.5p ps=175.4u pd=156.1u ; 1.5x the NMOS current, centres the duty cycle at slow full code
.ends

* one stage: two inverters, both nodes carry the same loads of bits 7 to 3
.subckt dqs_delay_stage in mid out c7 c7b c6 c6b c5 c5b c4 c4b c3 c3b nbias pbias vdd vss
xfirst in mid nbias pbias vdd vss dqs_delay_inv
xsecond mid out nbias pbias vdd vss dqs_delay_inv

xm7 mid c7 c7b vdd vss dqs_delay_unit mult=16
xm6 mid c6 c6b vdd vss dqs_delay_unit mult=8
xm5 mid c5 c5b vdd vss dqs_delay_unit mult=4
xm4 mid c4 c4b vdd vss dqs_delay_unit mult=2
xm3 mid c3 c3b vdd vss dqs_delay_unit mult=1

xo7 out c7 c7b vdd vss dqs_delay_unit mult=16
xo6 out c6 c6b vdd vss dqs_delay_unit mult=8
xo5 out c5 c5b vdd vss dqs_delay_unit mult=4
xo4 out c4 c4b vdd vss dqs_delay_unit mult=2
xo3 out c3 c3b vdd vss dqs_delay_unit mult=1

cw_mid mid vss 3f ; wire through the load array
cw_out out vss 3f ; wire through the load array and to the next stage
.ends

* code bit buffer, true and complement
.subckt dqs_delay_driver code on off vdd vss wn=1u wp=2u
xan bar code vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; small, the flip-flop output sees 2 fF
xap bar code vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 2x xan
xbn on bar vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)} ; scaled to the switch gates on the line
xbp on bar vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)} ; 2x xbn
xcn off on vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)} ; same load as xbn
xcp off on vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)} ; 2x xcn
.ends

* starving bias from a kit resistor
.subckt dqs_delay_bias nbias pbias vdd vss
xr vdd nbias vss rppd w=0.5u l=20u ; 10 kohm, 57 uA at tt
xdn nbias nbias vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; diode at the starving devices' current density
xmn pbias nbias vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; copies the reference into the PMOS diode
xdp pbias pbias vdd vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u ; PMOS diode, 1/30 of xsp
xcn vss nbias vss vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u m=4 ; 0.8 pF, holds nbias against switching kicks
xcp vdd pbias vdd vdd sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u m=4 ; 0.8 pF, holds pbias against switching kicks
.ends

.subckt dqs_delay in out code7 code6 code5 code4 code3 code2 code1 code0 vdd vss
xbias nbias pbias vdd vss dqs_delay_bias

* code buffers
xd7 code7 c7 c7b vdd vss dqs_delay_driver wn=2u wp=4u
xd6 code6 c6 c6b vdd vss dqs_delay_driver wn=1u wp=2u
xd5 code5 c5 c5b vdd vss dqs_delay_driver wn=1u wp=2u
xd4 code4 c4 c4b vdd vss dqs_delay_driver wn=0.5u wp=1u
xd3 code3 c3 c3b vdd vss dqs_delay_driver wn=0.5u wp=1u
xd2 code2 c2 c2b vdd vss dqs_delay_driver wn=0.5u wp=1u
xd1 code1 c1 c1b vdd vss dqs_delay_driver wn=0.5u wp=1u
xd0 code0 c0 c0b vdd vss dqs_delay_driver wn=0.5u wp=1u
cw_c7 c7 vss 20f ; code line along all stages
cw_c7b c7b vss 20f ; complement line, same length
cw_c6 c6 vss 20f ; code line along all stages
cw_c6b c6b vss 20f ; complement line, same length
cw_c5 c5 vss 20f ; code line along all stages
cw_c5b c5b vss 20f ; complement line, same length
cw_c4 c4 vss 20f ; code line along all stages
cw_c4b c4b vss 20f ; complement line, same length
cw_c3 c3 vss 20f ; code line along all stages
cw_c3b c3b vss 20f ; complement line, same length
cw_c2 c2 vss 20f ; code line along all stages
cw_c2b c2b vss 20f ; complement line, same length
cw_c1 c1 vss 20f ; code line along all stages
cw_c1b c1b vss 20f ; complement line, same length
cw_c0 c0 vss 20f ; code line along all stages
cw_c0b c0b vss 20f ; complement line, same length
cw_nbias nbias vss 20f ; bias line along all stages
cw_pbias pbias vss 20f ; bias line along all stages

* stages
xs1 in m1 s1 c7 c7b c6 c6b c5 c5b c4 c4b c3 c3b nbias pbias vdd vss dqs_delay_stage
xs2 s1 m2 s2 c7 c7b c6 c6b c5 c5b c4 c4b c3 c3b nbias pbias vdd vss dqs_delay_stage
xs3 s2 m3 s3 c7 c7b c6 c6b c5 c5b c4 c4b c3 c3b nbias pbias vdd vss dqs_delay_stage
xs4 s3 m4 s4 c7 c7b c6 c6b c5 c5b c4 c4b c3 c3b nbias pbias vdd vss dqs_delay_stage
xs5 s4 m5 s5 c7 c7b c6 c6b c5 c5b c4 c4b c3 c3b nbias pbias vdd vss dqs_delay_stage
xs6 s5 m6 s6 c7 c7b c6 c6b c5 c5b c4 c4b c3 c3b nbias pbias vdd vss dqs_delay_stage
xs7 s6 m7 s7 c7 c7b c6 c6b c5 c5b c4 c4b c3 c3b nbias pbias vdd vss dqs_delay_stage
xs8 s7 m8 s8 c7 c7b c6 c6b c5 c5b c4 c4b c3 c3b nbias pbias vdd vss dqs_delay_stage
xs9 s8 m9 s9 c7 c7b c6 c6b c5 c5b c4 c4b c3 c3b nbias pbias vdd vss dqs_delay_stage
xs10 s9 m10 s10 c7 c7b c6 c6b c5 c5b c4 c4b c3 c3b nbias pbias vdd vss dqs_delay_stage
xs11 s10 m11 s11 c7 c7b c6 c6b c5 c5b c4 c4b c3 c3b nbias pbias vdd vss dqs_delay_stage
xs12 s11 m12 out c7 c7b c6 c6b c5 c5b c4 c4b c3 c3b nbias pbias vdd vss dqs_delay_stage

* bits 2 to 0: one 8 LSB unit per node on 12, 6 and 3 of the 24 nodes
* Whole units keep these weights exact. A smaller capacitor behind its own
* minimum switch weighs more than its share, because the switch adds load
* when it turns on.
xb2m1 m1 c2 c2b vdd vss dqs_delay_unit
xb2o1 s1 c2 c2b vdd vss dqs_delay_unit
xb2m3 m3 c2 c2b vdd vss dqs_delay_unit
xb2o3 s3 c2 c2b vdd vss dqs_delay_unit
xb2m5 m5 c2 c2b vdd vss dqs_delay_unit
xb2o5 s5 c2 c2b vdd vss dqs_delay_unit
xb2m7 m7 c2 c2b vdd vss dqs_delay_unit
xb2o7 s7 c2 c2b vdd vss dqs_delay_unit
xb2m9 m9 c2 c2b vdd vss dqs_delay_unit
xb2o9 s9 c2 c2b vdd vss dqs_delay_unit
xb2m11 m11 c2 c2b vdd vss dqs_delay_unit
xb2o11 s11 c2 c2b vdd vss dqs_delay_unit
xb1m2 m2 c1 c1b vdd vss dqs_delay_unit
xb1o2 s2 c1 c1b vdd vss dqs_delay_unit
xb1m6 m6 c1 c1b vdd vss dqs_delay_unit
xb1o6 s6 c1 c1b vdd vss dqs_delay_unit
xb1m10 m10 c1 c1b vdd vss dqs_delay_unit
xb1o10 s10 c1 c1b vdd vss dqs_delay_unit
xb0m4 m4 c0 c0b vdd vss dqs_delay_unit
xb0o4 s4 c0 c0b vdd vss dqs_delay_unit
xb0m8 m8 c0 c0b vdd vss dqs_delay_unit
.ends
