* DQS fine delay line: a burst after idle, a code switch in flight and the line's power
v_vdd vdd 0 {vdd}
* own supply, so that the line's power can be read
v_line vdd_line 0 {vdd}

xdqs_delay in strobe code7 code6 code5 code4 code3 code2 code1 code0 vdd_line 0 dqs_delay
xstrobe_buf strobe clk clkb vdd 0 strobe_buf
* The slicer inputs sit 20 mV apart. With equal inputs and no mismatch both latches stay
* balanced through every evaluation, and at slow the transient stops (timestep too small).
v_common common 0 0.72
v_common_n common_n 0 0.70
xslicers common common_n clk clkb 0 0 0 0 0 0 0 0 0 0 0 0 rise_q rise_qb fall_q fall_qb vdd 0 slicer_pair
c_demux_r clk 0 {load_demux_clk}
c_demux_f clkb 0 {load_demux_clk}
cw_strobe strobe 0 4f
cw_clk clk 0 10f
cw_clkb clkb 0 10f

.control
set num_threads=1
tran @STEP@ @TSTOP@ 0 @MAXSTEP@
rusage all
set wr_singlescale
set wr_vecnames
let out = v(strobe)
let idd = -i(v_line)
wrdata waves.txt in out idd
.endc
