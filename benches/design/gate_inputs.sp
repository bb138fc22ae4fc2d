* Gate input capacitance
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 25
.param vsup=1.2
.include ../../analog/gate.spice

* supply
vdd vdd 0 {vsup}

* each input in turn through 150 ohm; capacitance from the charge per transition
* frame_rst is held high until 1 ns to clear the latch; every other input idles low
vlow low_src 0 0
vin_dqs_in src_dqs_in 0 pwl(0n 0 2n 0 2.05n {vsup} 3.2n {vsup} 3.25n 0)
rin_dqs_in src_dqs_in dqs_in 150
vin_clk800 src_clk800 0 pwl(0n 0 4.5n 0 4.55n {vsup} 5.7n {vsup} 5.75n 0)
rin_clk800 src_clk800 clk800 150
vin_rd_start src_rd_start 0 pwl(0n 0 7n 0 7.05n {vsup} 8.2n {vsup} 8.25n 0)
rin_rd_start src_rd_start rd_start 150
rin_rd_phase1 low_src rd_phase1 150
vin_rd_phase0 src_rd_phase0 0 pwl(0n 0 9.5n 0 9.55n {vsup} 10.7n {vsup} 10.75n 0)
rin_rd_phase0 src_rd_phase0 rd_phase0 150
vin_coarse3 src_coarse3 0 pwl(0n 0 12n 0 12.05n {vsup} 13.2n {vsup} 13.25n 0)
rin_coarse3 src_coarse3 coarse3 150
rin_coarse2 low_src coarse2 150
rin_coarse1 low_src coarse1 150
vin_coarse0 src_coarse0 0 pwl(0n 0 14.5n 0 14.55n {vsup} 15.7n {vsup} 15.75n 0)
rin_coarse0 src_coarse0 coarse0 150
rin_gcode_in8 low_src gcode_in8 150
rin_gcode_in7 low_src gcode_in7 150
rin_gcode_in6 low_src gcode_in6 150
rin_gcode_in5 low_src gcode_in5 150
rin_gcode_in4 low_src gcode_in4 150
rin_gcode_in3 low_src gcode_in3 150
rin_gcode_in2 low_src gcode_in2 150
rin_gcode_in1 low_src gcode_in1 150
vin_gcode_in0 src_gcode_in0 0 pwl(0n 0 17n 0 17.05n {vsup} 18.2n {vsup} 18.25n 0)
rin_gcode_in0 src_gcode_in0 gcode_in0 150
rin_dcode_in7 low_src dcode_in7 150
rin_dcode_in6 low_src dcode_in6 150
rin_dcode_in5 low_src dcode_in5 150
rin_dcode_in4 low_src dcode_in4 150
rin_dcode_in3 low_src dcode_in3 150
rin_dcode_in2 low_src dcode_in2 150
rin_dcode_in1 low_src dcode_in1 150
vin_dcode_in0 src_dcode_in0 0 pwl(0n 0 19.5n 0 19.55n {vsup} 20.7n {vsup} 20.75n 0)
rin_dcode_in0 src_dcode_in0 dcode_in0 150
rin_fcode_in3 low_src fcode_in3 150
rin_fcode_in2 low_src fcode_in2 150
rin_fcode_in1 low_src fcode_in1 150
vin_fcode_in0 src_fcode_in0 0 pwl(0n 0 22n 0 22.05n {vsup} 23.2n {vsup} 23.25n 0)
rin_fcode_in0 src_fcode_in0 fcode_in0 150
vin_gate_train src_gate_train 0 pwl(0n 0 24.5n 0 24.55n {vsup} 25.7n {vsup} 25.75n 0)
rin_gate_train src_gate_train gate_train 150
vin_frame_rst src_frame_rst 0 pwl(0n {vsup} 0.8n {vsup} 0.85n 0 27n 0 27.05n {vsup} 28.2n {vsup} 28.25n 0)
rin_frame_rst src_frame_rst frame_rst 150
vin_cal_en src_cal_en 0 pwl(0n 0 29.5n 0 29.55n {vsup} 30.7n {vsup} 30.75n 0)
rin_cal_en src_cal_en cal_en 150
vin_open_late src_open_late 0 pwl(0n 0 32n 0 32.05n {vsup} 33.2n {vsup} 33.25n 0)
rin_open_late src_open_late open_late 150

xdut dqs_in clk800 rd_start rd_phase1 rd_phase0 coarse3 coarse2 coarse1 coarse0
+ gcode_in8 gcode_in7 gcode_in6 gcode_in5 gcode_in4 gcode_in3 gcode_in2 gcode_in1 gcode_in0
+ dcode_in7 dcode_in6 dcode_in5 dcode_in4 dcode_in3 dcode_in2 dcode_in1 dcode_in0 fcode_in3 fcode_in2 fcode_in1 fcode_in0
+ gate_train frame_rst cal_en open_late open_early dqs_gated gate_sample missing
+ gcode8 gcode7 gcode6 gcode5 gcode4 gcode3 gcode2 gcode1 gcode0 dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 vdd 0 gate

* loads: dqs_delay and gate_delay inputs, their code inputs, logic inputs
cl_dqs_gated dqs_gated 0 10f
cl_open_early open_early 0 10f
cl_gcode8 gcode8 0 5f
cl_gcode7 gcode7 0 5f
cl_gcode6 gcode6 0 5f
cl_gcode5 gcode5 0 5f
cl_gcode4 gcode4 0 5f
cl_gcode3 gcode3 0 5f
cl_gcode2 gcode2 0 5f
cl_gcode1 gcode1 0 5f
cl_gcode0 gcode0 0 5f
cl_dcode7 dcode7 0 5f
cl_dcode6 dcode6 0 5f
cl_dcode5 dcode5 0 5f
cl_dcode4 dcode4 0 5f
cl_dcode3 dcode3 0 5f
cl_dcode2 dcode2 0 5f
cl_dcode1 dcode1 0 5f
cl_dcode0 dcode0 0 5f
cl_gate_sample gate_sample 0 3f
cl_missing missing 0 3f

.options klu
.control
set num_threads=1
tran 20p 34.5n
let vs = v(vdd)[0]
meas tran qr_dqs_in integ i(vin_dqs_in) from=1.9n to=3.1n
meas tran qf_dqs_in integ i(vin_dqs_in) from=3.1n to=4.3n
let cin_dqs_in_ff = (abs(qr_dqs_in) + abs(qf_dqs_in))/(2*vs)*1e15
echo "cin_dqs_in_ff = $&cin_dqs_in_ff"
meas tran qr_clk800 integ i(vin_clk800) from=4.4n to=5.6n
meas tran qf_clk800 integ i(vin_clk800) from=5.6n to=6.8n
let cin_clk800_ff = (abs(qr_clk800) + abs(qf_clk800))/(2*vs)*1e15
echo "cin_clk800_ff = $&cin_clk800_ff"
meas tran qr_rd_start integ i(vin_rd_start) from=6.9n to=8.1n
meas tran qf_rd_start integ i(vin_rd_start) from=8.1n to=9.3n
let cin_rd_start_ff = (abs(qr_rd_start) + abs(qf_rd_start))/(2*vs)*1e15
echo "cin_rd_start_ff = $&cin_rd_start_ff"
meas tran qr_rd_phase0 integ i(vin_rd_phase0) from=9.4n to=10.6n
meas tran qf_rd_phase0 integ i(vin_rd_phase0) from=10.6n to=11.8n
let cin_rd_phase0_ff = (abs(qr_rd_phase0) + abs(qf_rd_phase0))/(2*vs)*1e15
echo "cin_rd_phase0_ff = $&cin_rd_phase0_ff"
meas tran qr_coarse3 integ i(vin_coarse3) from=11.9n to=13.1n
meas tran qf_coarse3 integ i(vin_coarse3) from=13.1n to=14.3n
let cin_coarse3_ff = (abs(qr_coarse3) + abs(qf_coarse3))/(2*vs)*1e15
echo "cin_coarse3_ff = $&cin_coarse3_ff"
meas tran qr_coarse0 integ i(vin_coarse0) from=14.4n to=15.6n
meas tran qf_coarse0 integ i(vin_coarse0) from=15.6n to=16.8n
let cin_coarse0_ff = (abs(qr_coarse0) + abs(qf_coarse0))/(2*vs)*1e15
echo "cin_coarse0_ff = $&cin_coarse0_ff"
meas tran qr_gcode_in0 integ i(vin_gcode_in0) from=16.9n to=18.1n
meas tran qf_gcode_in0 integ i(vin_gcode_in0) from=18.1n to=19.3n
let cin_gcode_in0_ff = (abs(qr_gcode_in0) + abs(qf_gcode_in0))/(2*vs)*1e15
echo "cin_gcode_in0_ff = $&cin_gcode_in0_ff"
meas tran qr_dcode_in0 integ i(vin_dcode_in0) from=19.4n to=20.6n
meas tran qf_dcode_in0 integ i(vin_dcode_in0) from=20.6n to=21.8n
let cin_dcode_in0_ff = (abs(qr_dcode_in0) + abs(qf_dcode_in0))/(2*vs)*1e15
echo "cin_dcode_in0_ff = $&cin_dcode_in0_ff"
meas tran qr_fcode_in0 integ i(vin_fcode_in0) from=21.9n to=23.1n
meas tran qf_fcode_in0 integ i(vin_fcode_in0) from=23.1n to=24.3n
let cin_fcode_in0_ff = (abs(qr_fcode_in0) + abs(qf_fcode_in0))/(2*vs)*1e15
echo "cin_fcode_in0_ff = $&cin_fcode_in0_ff"
meas tran qr_gate_train integ i(vin_gate_train) from=24.4n to=25.6n
meas tran qf_gate_train integ i(vin_gate_train) from=25.6n to=26.8n
let cin_gate_train_ff = (abs(qr_gate_train) + abs(qf_gate_train))/(2*vs)*1e15
echo "cin_gate_train_ff = $&cin_gate_train_ff"
meas tran qr_frame_rst integ i(vin_frame_rst) from=26.9n to=28.1n
meas tran qf_frame_rst integ i(vin_frame_rst) from=28.1n to=29.3n
let cin_frame_rst_ff = (abs(qr_frame_rst) + abs(qf_frame_rst))/(2*vs)*1e15
echo "cin_frame_rst_ff = $&cin_frame_rst_ff"
meas tran qr_cal_en integ i(vin_cal_en) from=29.4n to=30.6n
meas tran qf_cal_en integ i(vin_cal_en) from=30.6n to=31.8n
let cin_cal_en_ff = (abs(qr_cal_en) + abs(qf_cal_en))/(2*vs)*1e15
echo "cin_cal_en_ff = $&cin_cal_en_ff"
meas tran qr_open_late integ i(vin_open_late) from=31.9n to=33.1n
meas tran qf_open_late integ i(vin_open_late) from=33.1n to=34.3n
let cin_open_late_ff = (abs(qr_open_late) + abs(qf_open_late))/(2*vs)*1e15
echo "cin_open_late_ff = $&cin_open_late_ff"
rusage totcputime
rusage all
.endc
.end
