* ctle: source-degenerated CTLE with current bleed and calibration input switch

.subckt ctle inp vref cal_en outp outn vdd vss

* calibration switch control
xinv_n cal_b cal_en vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, drives 12 fF of switch gates
xinv_p cal_b cal_en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 2x the nmos for equal edges

* series switch from the pad, on in mission mode
* At the pad's low level (0.56 x VDDQ at slow, -40 C) the nmos is nearly off and the pmos
* carries the signal. Its well follows the pad through xwell_pad in mission mode, which removes
* about 0.5 V of back bias there, and xwell_vdd pulls it to vdd in calibration, so that the pad
* does not reach gate_dq through the drain junction. The inner diffusion faces gate_dq.
xpass_p gate_dq cal_en inp well_pass sg13_lv_pmos w=24u l=0.13u ng=4 as=6.12p ad=4.08p ps=38.04u pd=25.36u ; 0.74 dB at 0.8 GHz at the slow, -40 C low level, where 32u gives 0.45 dB for 14 fF more at the pad
xpass_n gate_dq cal_b inp vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; helps the pmos at the low level at tt and fast, 4u for the pad's capacitance

* pass well
* xwell_vdd has its own well at vdd. In the pass well its vdd diffusion would be forward biased
* by 0.5 V at the pad's low level.
xwell_pad well_pass cal_en inp well_pass sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum, carries only the well's junction current
xwell_vdd well_pass cal_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u ; holds the well in calibration, 51 dB of isolation at slow, -40 C against 52 dB with 8u

* gate_dq to vref in calibration
xshort_n gate_dq cal_en vref vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; small, it only settles a DC gate
xshort_p gate_dq cal_b vref vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; small, conducts for vref near VDDQ

* input pair
* L 0.2u has a lower threshold than L 0.13u, which leaves the DQ-side tail its margin at the
* low level, and the body effect at the high level still keeps the pair out of triode.
xpair_dq outn gate_dq source_dq vss sg13_lv_nmos w=110u l=0.2u ng=22 as=20.4p ad=18.7p ps=128.2u pd=117.5u ; 7.6 uA/um, gm/ID 13 at the middle level, 11 mS at tt
xpair_ref outp vref source_ref vss sg13_lv_nmos w=110u l=0.2u ng=22 as=20.4p ad=18.7p ps=128.2u pd=117.5u ; matches xpair_dq

* loads
xload_p vdd outp vss rppd w=4u l=9.1u ; 0.6 kohm, carries 0.25 mA, output common mode 1.05 V at tt
xload_n vdd outn vss rppd w=4u l=9.1u ; matches xload_p

* current bleed
* The bleed carries 70% of the pair current, so the loads can be 3.5 times larger at the same
* drop. It leaves saturation at the top of the output swing, which costs DC gain at the pad's
* low and high levels, up to 21% at the low level with fast transistors and slow passives at -40 C.
xbleed_p outp bleed_bias vdd vdd sg13_lv_pmos w=195u l=0.35u ng=39 as=34p ad=34p ps=213.6u pd=213.6u ; 39 fingers of the diode's 5u, 0.6 mA at tt
xbleed_n outn bleed_bias vdd vdd sg13_lv_pmos w=195u l=0.35u ng=39 as=34p ad=34p ps=213.6u pd=213.6u ; matches xbleed_p
xbleed_diode bleed_bias bleed_bias vdd vdd sg13_lv_pmos w=10u l=0.35u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u ; 2 fingers, each bleed copies it 19.5 times
xbleed_mirror bleed_bias bias vss vss sg13_lv_nmos w=20u l=1u ng=2 as=6.8p ad=3.4p ps=41.36u pd=20.68u ; copy of xbias, 33 uA into the diode

* source degeneration
xdegen source_dq source_ref vss rppd w=4u l=7.9u ; 0.51 kohm, DC gain 0.92 at tt against the loads and bleeds
* Two equal MIMs in opposite orientation, so that each source sees one bottom plate.
xcdegen_a source_dq source_ref cap_cmim w=42u l=42u ; with xcdegen_b 5.3 pF, zero near 60 MHz, boost 8.6 dB at 0.8 GHz at tt
xcdegen_b source_ref source_dq cap_cmim w=42u l=42u ; matches xcdegen_a

* split tails
xtail_dq source_dq bias vss vss sg13_lv_nmos w=500u l=1u ng=50 as=88.4p ad=85p ps=537.7u pd=517u ; 25x xbias, gm/ID 15 at tt for a low Vdsat at the pad's low level, L 1u for matching
xtail_ref source_ref bias vss vss sg13_lv_nmos w=500u l=1u ng=50 as=88.4p ad=85p ps=537.7u pd=517u ; matches xtail_dq

* bias reference
xbias bias bias vss vss sg13_lv_nmos w=20u l=1u ng=2 as=6.8p ad=3.4p ps=41.36u pd=20.68u ; two 10u fingers of the tails, 33 uA at tt
xrbias vdd bias vss rppd w=0.5u l=58u ; 30 kohm, 33 uA at tt

* wire and well loads
cw_cal_b cal_b vss 1f ; short local net
cw_well_pass well_pass vss 12f ; pass well to substrate, 31 um2 and 22 um of edge with the kit's nwell junction at the low level, 20% added for the tap
cw_gate_dq gate_dq vss 3f ; switch to pair gate
cw_outp outp vss 4f ; pair drain to load, bleed and port
cw_outn outn vss 4f ; pair drain to load, bleed and port
cw_source_dq source_dq vss 8f ; routing plus one MIM bottom plate
cw_source_ref source_ref vss 8f ; routing plus one MIM bottom plate
cw_bias bias vss 4f ; tail gate line
cw_bleed_bias bleed_bias vss 3f ; bleed gate line

.ends ctle
