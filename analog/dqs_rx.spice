* dqs_rx: DQS differential receiver with hysteresis, resistor-loaded input pair and two mirror amplifiers
.subckt dqs_rx dqs_t dqs_c out vdd vss

* constant-gm bias
xbias_diode nbias nbias vss vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; 2 mirror units of 2u/0.5u at 15 uA, every tail copies these fingers
xbias_wide pbias nbias bias_src vss sg13_lv_nmos w=16u l=0.5u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u ; 4x the diode sets the multiplier ratio
xres_bias bias_src vss vss rppd w=1u l=12u ; 3.2 kohm gives 15.1 uA a unit at tt, 16.7 at slow, 15.2 at fast
xbias_pdiode pbias pbias vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; L 0.5u so both branches match, Vsg 0.53 to 0.60 V over corners
xbias_pmirror nbias pbias vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; copy of the diode

* start-up
xstart_inject pbias start nbias vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum size, only lifts nbias off zero
xstart_pullup start vss vdd vdd sg13_lv_pmos w=0.3u l=8u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; 8u long, under 2 uA once the bias runs
xstart_sense start nbias vss vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds start below 25 mV once nbias runs, so the injector is off

* input pair; pre_p rises and pre_n falls when dqs_t rises
xin_t pre_n dqs_t tail_in vss sg13_lv_nmos w=24u l=0.13u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u ; 9 uA/um, gm/ID 11 at slow in the nmos table, 2.5 mS
xin_c pre_p dqs_c tail_in vss sg13_lv_nmos w=24u l=0.13u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u ; matches xin_t
xtail_in tail_in nbias vss vss sg13_lv_nmos w=56u l=0.5u ng=28 as=11.24p ad=10.64p ps=71.24u pd=66.64u ; 28 units, 420 uA at tt
xres_load_n vdd pre_n vss rppd w=1u l=4.5u ; 1.24 kohm, 0.26 V drop keeps the pair saturated up to VCM = VDDQ
xres_load_p vdd pre_p vss rppd w=1u l=4.5u ; matches xres_load_n

* hysteresis and offset
xhys_low pre_p out_b tail_hys vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; switch for 30 uA, on while out is low
xhys_high pre_n out tail_hys vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; switch for 30 uA, on while out is high
xtail_hys tail_hys nbias vss vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; 2 units, hysteresis of 13 mV each side at tt
xoffset pre_p nbias vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; one unit moves the hysteresis 6 mV positive, so zero differential reads low with 3 sigma of mismatch to spare

* amplifier a, out_b falls when dqs_t rises
xamp_a_mirror_in mirror_a pre_n tail_a vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; 27 uA/um, gm/ID 6.7, a light load on the pre nodes
xamp_a_out_in out_b pre_p tail_a vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; matches the mirror side
xtail_a tail_a nbias vss vss sg13_lv_nmos w=24u l=0.5u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u ; 12 units, 165 uA at tt
xmirror_a_diode mirror_a mirror_a vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u ; 1.5u fingers, short L for a fast mirror pole
xmirror_a_out out_b mirror_a vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u ; 1:1 copy

* amplifier b, out rises when dqs_t rises
* out is this amplifier's own output, without a buffer, to save a gate delay. Its low level is
* therefore tail_b, 0.17 V at slow to 0.28 V at fast, which the gate block reads as a solid low.
xamp_b_mirror_in mirror_b pre_p tail_b vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; as amplifier a
xamp_b_out_in out pre_n tail_b vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; as amplifier a
xtail_b tail_b nbias vss vss sg13_lv_nmos w=24u l=0.5u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u ; as amplifier a
xmirror_b_diode mirror_b mirror_b vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u ; as amplifier a
xmirror_b_out out mirror_b vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u ; as amplifier a

* keeper
xkeep_n out out_b vss vss sg13_lv_nmos w=0.35u l=0.13u as=0.119p ad=0.119p ps=1.38u pd=1.38u ; small, keeps out and out_b complementary and adds to the hysteresis
xkeep_p out out_b vdd vdd sg13_lv_pmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u ; 2x the nmos
xkeep_nb out_b out vss vss sg13_lv_nmos w=0.35u l=0.13u as=0.119p ad=0.119p ps=1.38u pd=1.38u ; matches xkeep_n
xkeep_pb out_b out vdd vdd sg13_lv_pmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u ; matches xkeep_p

* wire loads
cw_nbias nbias vss 3f
cw_pre_p pre_p vss 2f
cw_pre_n pre_n vss 2f
cw_mirror_a mirror_a vss 1f
cw_mirror_b mirror_b vss 1f
cw_out_b out_b vss 1f
.ends dqs_rx
