* supplies
v_vdd vdd 0 {vdd}
v_ref vdd_ref 0 {vddq}
v_term vddq 0 {vddq}
v_dram vddq_dram 0 {vddq}

* controller DQ front end in one-rank mode, odt_one on from the plan
xdq_term dq_pad odt_en odt_one vddq vdd 0 dq_term
xvref vref vref_code5 vref_code4 vref_code3 vref_code2 vref_code1 vref_code0 vdd_ref vdd 0 vref_gen
xctle dq_pad vref cal_en ctle_p ctle_n vdd 0 ctle
cw_dq dq_pad 0 20f
@CTLE_LOAD@

* board with slot 1 empty, and the DRAM in slot 0
xboard dq_pad dram0_dq board_dq_one
xdram0_dq dram0_dq dram0_dq_pu dram0_dq_pd dram0_odt vddq_dram 0 dram_pod legs={dram_legs}

.control
set num_threads=1
tran @STEP@ @TSTOP@ 0 @MAXSTEP@
rusage all
set wr_singlescale
set wr_vecnames
let dq = v(dq_pad)
wrdata waves.txt dq vref ctle_p ctle_n
.endc
