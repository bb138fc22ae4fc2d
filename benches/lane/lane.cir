@SUPPLIES@
@RX_TOP@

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
.ic v(xrx.dqs_rx)=0.2

* 1 Gohm from every node to ground. Without it the operating point of the whole lane at tt
* failed in gmin and source stepping; it leaks at most 1.3 nA from a node.
.option rshunt=1e9

.control
set num_threads=1
tran @STEP@ @TSTOP@ 0 @MAXSTEP@
rusage all
set wr_singlescale
set wr_vecnames
let dq = v(dq_pad)
let vref = v(xrx.vref)
let ctle_p = v(xrx.ctle_p)
let ctle_n = v(xrx.ctle_n)
let dqs_t = v(dqs_t_pad)
let dqs_c = v(dqs_c_pad)
let dqs_rx = v(xrx.dqs_rx)
let clk = v(xrx.clk)
let clkb = v(xrx.clkb)
let open_late = v(xrx.open_late)
let idd = -i(v_vdd)
let iref = -i(v_ref)
wrdata waves.txt dq vref ctle_p ctle_n dqs_t dqs_c dqs_rx clk clkb open_late rq0 rq1 rq2 rq3 rwclk rfirst fq0 fq1 fq2 fq3 fwclk ffirst missing idd iref
.endc
