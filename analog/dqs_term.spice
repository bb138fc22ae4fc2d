* dqs_term: switched rppd termination of one DQS leg to VDDQ
.subckt dqs_term pad odt_en vddq vdd vss

* gate drive
xdrvn gate odt_en vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 4x unit, drives 0.45 pF of switch gate, odt_en is static during a burst
xdrvp gate odt_en vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; Wp/Wn 1.46 for equal edges, inverter table

* leg
xleg pad mid vss rppd w=30u l=3.55u ; 33 ohm, 30u wide for 15 mA with the pad at 0.5 VDDQ
xswitch mid gate vddq vddq sg13_lv_pmos w=300u l=0.13u ng=60 as=58.5p ad=57p ps=333.4u pd=322.8u ; 7 ohm on at tt (2.1 kohm um), small share of the leg keeps it linear

* wire loads
cw_pad pad vss 10f
cw_mid mid vss 5f
cw_gate gate vss 10f
cw_odt_en odt_en vss 2f
.ends dqs_term
