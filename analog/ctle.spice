* ctle: source-degenerated CTLE with calibration input switch

.subckt ctle inp vref cal_en outp outn vdd vss

* calibration switch control
xinv_n cal_b cal_en vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, drives 6 fF of switch gates
xinv_p cal_b cal_en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 2x the nmos for equal edges

* series switch from the pad, on in mission mode
* The pad sits near VDDQ, where the nmos is off, so the pmos carries the signal; its inner diffusion
* faces gate_dq to keep the pair side light.
xpass_p gate_dq cal_en inp vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u ; 380 ohm at 0.8 x VDDQ, pole near 7 GHz with the 60 fF pair input
xpass_n gate_dq cal_b inp vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u ; holds the switch loss under 0.5 dB for pad levels down to 0.64 x VDDQ at slow

* gate_dq to vref in calibration
xshort_n gate_dq cal_en vref vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; small, it only settles a DC gate
xshort_p gate_dq cal_b vref vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; small, conducts for vref near VDDQ

* input pair
xpair_dq outn gate_dq source_dq vss sg13_lv_nmos w=24u l=0.13u ng=4 as=6.12p ad=4.08p ps=38.04u pd=25.36u ; gm/ID 12 at 10 uA/um from the nmos table, W 24u for 3.5 mV sigma of output offset
xpair_ref outp vref source_ref vss sg13_lv_nmos w=24u l=0.13u ng=4 as=6.12p ad=4.08p ps=38.04u pd=25.36u ; matches xpair_dq

* loads
xload_p vdd outp vss rppd w=2u l=15u ; 2.0 kohm, 0.48 V drop sets the 0.72 V output common mode
xload_n vdd outn vss rppd w=2u l=15u ; w 2u for 2 mV sigma of output offset

* source degeneration
xdegen source_dq source_ref vss rppd w=1u l=11.5u ; 3.0 kohm, DC gain 0.93 against the 2.0 kohm loads
* Two equal MIMs in opposite orientation, so that each source sees one bottom plate.
xcdegen_a source_dq source_ref cap_cmim w=13.5u l=13.5u ; with xcdegen_b 0.55 pF, zero near 95 MHz, peak near 1 GHz
xcdegen_b source_ref source_dq cap_cmim w=13.5u l=13.5u ; matches xcdegen_a

* split tails
xtail_dq source_dq bias vss vss sg13_lv_nmos w=24u l=2u ng=4 as=6.12p ad=4.08p ps=38.04u pd=25.36u ; 4x xbias, gm/ID 6 at L 2u, because split-tail mismatch goes straight to the output
xtail_ref source_ref bias vss vss sg13_lv_nmos w=24u l=2u ng=4 as=6.12p ad=4.08p ps=38.04u pd=25.36u ; matches xtail_dq

* bias reference
xbias bias bias vss vss sg13_lv_nmos w=6u l=2u as=2.04p ad=2.04p ps=12.68u pd=12.68u ; unit finger of the tails, 62 uA
xrbias vdd bias vss rppd w=0.5u l=20u ; 10.4 kohm, 62 uA, rppd like the loads so the common mode tracks

* wire loads
cw_cal_b cal_b vss 1f ; short local net
cw_gate_dq gate_dq vss 2f ; switch to pair gate
cw_outp outp vss 3f ; pair drain to load and port
cw_outn outn vss 3f ; pair drain to load and port
cw_source_dq source_dq vss 5f ; routing plus one MIM bottom plate
cw_source_ref source_ref vss 5f ; routing plus one MIM bottom plate
cw_bias bias vss 2f ; tail gate line

.ends ctle
