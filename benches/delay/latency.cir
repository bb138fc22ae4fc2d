@SUPPLIES@
@RX_TOP@

* rank 0's drivers straight on the controller pads, no board
xdram0_dq dq_pad dram0_dq_pu dram0_dq_pd dram0_odt vddq_dram 0 dram_pod legs={dram_legs}
xdram0_dqst dqs_t_pad dram0_dqst_pu dram0_dqst_pd dram0_odt vddq_dram 0 dram_pod legs={dram_legs}
xdram0_dqsc dqs_c_pad dram0_dqsc_pu dram0_dqsc_pd dram0_odt vddq_dram 0 dram_pod legs={dram_legs}
c_pad_dq dq_pad 0 200f
c_pad_dqs_t dqs_t_pad 0 200f
c_pad_dqs_c dqs_c_pad 0 200f

* Start the receiver low, as every postamble leaves it; a nodeset is lost under gmin stepping.
.ic v(xrx.dqs_rx)=0.2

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
let clk = v(xrx.clk)
let clkb = v(xrx.clkb)
let dqs_rx = v(xrx.dqs_rx)
let dqs_gated = v(xrx.dqs_gated)
let strobe = v(xrx.strobe)
wrdata waves.txt dq vref ctle_p ctle_n dqs_t dqs_c clk clkb dqs_rx dqs_gated strobe
.endc
