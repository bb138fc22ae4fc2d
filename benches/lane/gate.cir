v_vdd vdd 0 {vdd}

* the gate with its fine delay line; the strobe comes from a CMOS source
xgate dqs_in clk800 rd_start rd_phase1 rd_phase0 coarse3 coarse2 coarse1 coarse0
+ gcode_in8 gcode_in7 gcode_in6 gcode_in5 gcode_in4 gcode_in3 gcode_in2 gcode_in1 gcode_in0
+ dcode_in7 dcode_in6 dcode_in5 dcode_in4 dcode_in3 dcode_in2 dcode_in1 dcode_in0
+ fcode_in3 fcode_in2 fcode_in1 fcode_in0 gate_train frame_rst cal_en open_late
+ open_early dqs_gated gate_sample missing
+ gcode8 gcode7 gcode6 gcode5 gcode4 gcode3 gcode2 gcode1 gcode0
+ dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 vdd 0 gate
xgate_delay open_early open_late gcode8 gcode7 gcode6 gcode5 gcode4 gcode3 gcode2 gcode1 gcode0 vdd 0 gate_delay
c_dqs_delay dqs_gated 0 {load_dqs_delay_in}
cw_dqs_gated dqs_gated 0 4f
cw_open_early open_early 0 3f
cw_open_late open_late 0 3f
c_gate_sample gate_sample 0 3f
c_missing missing 0 3f
c_dcode7 dcode7 0 {load_code_input}
c_dcode6 dcode6 0 {load_code_input}
c_dcode5 dcode5 0 {load_code_input}
c_dcode4 dcode4 0 {load_code_input}
c_dcode3 dcode3 0 {load_code_input}
c_dcode2 dcode2 0 {load_code_input}
c_dcode1 dcode1 0 {load_code_input}
c_dcode0 dcode0 0 {load_code_input}

.control
set num_threads=1
tran @STEP@ @TSTOP@ 0 @MAXSTEP@
rusage all
set wr_singlescale
set wr_vecnames
let open_late = v(open_late)
let enable = v(xgate.gc)
let state = v(xgate.gst)
wrdata waves.txt dqs_in dqs_gated open_early open_late enable state
.endc
