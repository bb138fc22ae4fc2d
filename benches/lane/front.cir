* supplies
v_vdd vdd 0 {vdd}
v_ref vdd_ref 0 {vddq}
v_term vddq 0 {vddq}
v_dram vddq_dram 0 {vddq}

* controller front end; the gate is its input load
xdq_term dq_pad odt_en odt_one vddq vdd 0 dq_term
xvref vref vref_code5 vref_code4 vref_code3 vref_code2 vref_code1 vref_code0 vdd_ref vdd 0 vref_gen
xctle dq_pad vref cal_en ctle_p ctle_n vdd 0 ctle
xdqs_term_t dqs_t_pad odt_en odt_one vddq vdd 0 dqs_term
xdqs_term_c dqs_c_pad odt_en odt_one vddq vdd 0 dqs_term
xdqs_rx dqs_t_pad dqs_c_pad dqs_rx vdd 0 dqs_rx
c_gate_input dqs_rx 0 {load_gate_dqs_in}
cw_dq dq_pad 0 20f
cw_dqs_rx dqs_rx 0 4f
@CTLE_LOAD@

* board and DRAMs
xboard dq_pad dram0_dq dram1_dq board_dq
xboard_dqs dqs_t_pad dqs_c_pad dram0_dqst dram0_dqsc dram1_dqst dram1_dqsc board_dqs
xdram0_dq dram0_dq dram0_dq_pu dram0_dq_pd dram0_odt vddq_dram 0 dram_pod legs={dram_legs}
xdram0_dqst dram0_dqst dram0_dqst_pu dram0_dqst_pd dram0_odt vddq_dram 0 dram_pod legs={dram_legs}
xdram0_dqsc dram0_dqsc dram0_dqsc_pu dram0_dqsc_pd dram0_odt vddq_dram 0 dram_pod legs={dram_legs}
xdram1_dq dram1_dq dram1_dq_pu dram1_dq_pd dram1_odt vddq_dram 0 dram_pod legs={dram_legs}
xdram1_dqst dram1_dqst dram1_dqst_pu dram1_dqst_pd dram1_odt vddq_dram 0 dram_pod legs={dram_legs}
xdram1_dqsc dram1_dqsc dram1_dqsc_pu dram1_dqsc_pd dram1_odt vddq_dram 0 dram_pod legs={dram_legs}


* The receiver holds its state at zero differential, so the run starts it low, as every
* postamble leaves it; its power-up from a ramped supply is shown in its design deck.
* A nodeset is lost when the operating point needs gmin stepping (at fast it came out
* high), so the output is held low while the operating point is found and then released.
.ic v(dqs_rx)=0.2

.control
set num_threads=1
tran @STEP@ @TSTOP@ 0 @MAXSTEP@
rusage all
set wr_singlescale
set wr_vecnames
let dq = v(dq_pad)
wrdata waves.txt dq vref ctle_p ctle_n dqs_rx
.endc
