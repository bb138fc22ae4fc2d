* DRAM pseudo-open-drain output with on-die termination

* pd_in high turns the pull-down legs on, pu_in low turns the pull-up legs on
.subckt dram_pod pad pu_in pd_in odt_en vddq vss legs=7

* pull-down legs
xr_pull_down pad pull_down vss rppd w=5u l=3.65u m={legs}      ; 200 ohm of a 240 ohm leg, keeps it linear
xm_pull_down pull_down pd_in vss vss sg13_lv_nmos w=21u l=0.13u ng=10 m={legs}
+ as=4.62p ad=3.99p ps=29.6u pd=24.8u                          ; 35 ohm at tt, 730 ohm um from the ron sweep

* pull-up legs
xr_pull_up pad pull_up vss rppd w=5u l=3.65u m={legs}          ; 200 ohm of a 240 ohm leg, keeps it linear
xm_pull_up pull_up pu_in vddq vddq sg13_lv_pmos w=60u l=0.13u ng=20 m={legs}
+ as=12.3p ad=11.4p ps=74.2u pd=67.6u                          ; 35 ohm at tt, 2.1 kohm um from the ron sweep

* termination, four pull-up legs
xr_odt pad odt vss rppd w=5u l=3.65u m=4                       ; as a pull-up leg, 60 ohm for four
xm_odt odt odt_b vddq vddq sg13_lv_pmos w=60u l=0.13u ng=20 m=4
+ as=12.3p ad=11.4p ps=74.2u pd=67.6u                          ; as a pull-up leg

* termination enable
xm_odt_en_n odt_b odt_en vss vss sg13_lv_nmos w=2u l=0.13u ng=2
+ as=0.68p ad=0.38p ps=5.36u pd=2.76u                          ; drives 240 um of switch gate, edge not critical
xm_odt_en_p odt_b odt_en vddq vddq sg13_lv_pmos w=4u l=0.13u ng=2
+ as=1.36p ad=0.76p ps=9.36u pd=4.76u                          ; twice the nmos for mobility
.ends dram_pod
