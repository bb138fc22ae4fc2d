* dq_term: switched rppd termination of DQ to VDDQ
.subckt dq_term pad odt_en odt_one vddq vdd vss

* gate drive
xdrvn gate odt_en vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 4x unit, drives 0.45 pF of switch gate, odt_en is static during a burst
xdrvp gate odt_en vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; Wp/Wn 1.46 for equal edges, inverter table

* main leg
xleg pad mid vss rppd w=30u l=3.55u ; 33 ohm, 30u wide for 15 mA with the pad at 0.5 VDDQ
xswitch mid gate vddq vddq sg13_lv_pmos w=300u l=0.13u ng=60 as=58.5p ad=57p ps=333.4u pd=322.8u ; 7 ohm on at tt (2.1 kohm um), small share of the leg keeps it linear

* one-rank gate drive
xdrvn_one gate_one odt_one vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; 3x unit, 0.3 pF of switch gate in the same edge as the main leg
xdrvp_one gate_one odt_one vdd vdd sg13_lv_pmos w=2.2u l=0.13u as=0.75p ad=0.75p ps=5.08u pd=5.08u ; Wp/Wn 1.46 as the main leg

* one-rank leg
* With no idle rank on the bus, 60 ohm beside the 40 ohm leg gives the 24 ohm that the
* two-rank modes see (40 ohm here against the idle rank's 60 ohm ODT).
xleg_one pad mid_one vss rppd w=20u l=3.55u ; 49.5 ohm, the main leg's length at 2/3 of its width
xswitch_one mid_one gate_one vddq vddq sg13_lv_pmos w=200u l=0.13u ng=40 as=39.6p ad=38p ps=225.9u pd=215.2u ; 10.5 ohm on at tt, the main switch at 2/3 of its width keeps the leg's share

* wire loads
cw_pad pad vss 10f
cw_mid mid vss 5f
cw_gate gate vss 10f
cw_odt_en odt_en vss 2f
cw_mid_one mid_one vss 4f
cw_gate_one gate_one vss 7f
cw_odt_one odt_one vss 2f
.ends dq_term
