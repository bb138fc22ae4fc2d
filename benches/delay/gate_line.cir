* gate fine delay line loaded by the gate's open_late input
v_vdd vdd 0 {vdd}

xgate_delay in out code8 code7 code6 code5 code4 code3 code2 code1 code0 vdd 0 gate_delay
c_open_late out 0 {load_gate_open_late}
cw_open_late out 0 3f

.control
set num_threads=1
tran @STEP@ @TSTOP@ 0 @MAXSTEP@
rusage all
set wr_singlescale
set wr_vecnames
wrdata waves.txt in out
.endc
