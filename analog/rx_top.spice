* taprill read lane: one DQ bit and its DQS pair
.subckt rx_top dq dqs_t dqs_c clk800 rd_start rd_phase1 rd_phase0 coarse3 coarse2 coarse1 coarse0
+ gcode_in8 gcode_in7 gcode_in6 gcode_in5 gcode_in4 gcode_in3 gcode_in2 gcode_in1 gcode_in0
+ dcode_in7 dcode_in6 dcode_in5 dcode_in4 dcode_in3 dcode_in2 dcode_in1 dcode_in0
+ fcode_in3 fcode_in2 fcode_in1 fcode_in0
+ vref_code5 vref_code4 vref_code3 vref_code2 vref_code1 vref_code0
+ trim_r5 trim_r4 trim_r3 trim_r2 trim_r1 trim_r0 trim_f5 trim_f4 trim_f3 trim_f2 trim_f1 trim_f0
+ odt_en odt_one cal_en gate_train frame_rst
+ rq3 rq2 rq1 rq0 rwclk rfirst fq3 fq2 fq1 fq0 fwclk ffirst gate_sample missing
+ vddq vdd_ref vdd vss

* DQ path
xdq_term dq odt_en odt_one vddq vdd vss dq_term
xvref vref vref_code5 vref_code4 vref_code3 vref_code2 vref_code1 vref_code0 vdd_ref vdd vss vref_gen
xctle dq vref cal_en ctle_p ctle_n vdd vss ctle
xslicer_pair ctle_p ctle_n clk clkb trim_r5 trim_r4 trim_r3 trim_r2 trim_r1 trim_r0
+ trim_f5 trim_f4 trim_f3 trim_f2 trim_f1 trim_f0 rise_q rise_qb fall_q fall_qb vdd vss slicer_pair

* strobe path
xdqs_term_t dqs_t odt_en odt_one vddq vdd vss dqs_term
xdqs_term_c dqs_c odt_en odt_one vddq vdd vss dqs_term
xdqs_rx dqs_t dqs_c dqs_rx vdd vss dqs_rx
xgate dqs_rx clk800 rd_start rd_phase1 rd_phase0 coarse3 coarse2 coarse1 coarse0
+ gcode_in8 gcode_in7 gcode_in6 gcode_in5 gcode_in4 gcode_in3 gcode_in2 gcode_in1 gcode_in0
+ dcode_in7 dcode_in6 dcode_in5 dcode_in4 dcode_in3 dcode_in2 dcode_in1 dcode_in0
+ fcode_in3 fcode_in2 fcode_in1 fcode_in0 gate_train frame_rst cal_en open_late
+ open_early dqs_gated gate_sample missing
+ gcode8 gcode7 gcode6 gcode5 gcode4 gcode3 gcode2 gcode1 gcode0
+ dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 vdd vss gate
xgate_delay open_early open_late gcode8 gcode7 gcode6 gcode5 gcode4 gcode3 gcode2 gcode1 gcode0 vdd vss gate_delay
xdqs_delay dqs_gated strobe dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 vdd vss dqs_delay
xstrobe_buf strobe clk clkb vdd vss strobe_buf

* deserialisers
xdemux_r rise_q clk frame_rst rq3 rq2 rq1 rq0 rwclk rfirst vdd vss demux4
xdemux_f fall_q clkb frame_rst fq3 fq2 fq1 fq0 fwclk ffirst vdd vss demux4

* wiring between blocks
cw_dq dq vss 20f ; pad to CTLE and termination
cw_dqs_t dqs_t vss 15f
cw_dqs_c dqs_c vss 15f
cw_vref vref vss 5f
cw_ctle_p ctle_p vss 8f ; CTLE to both slicers
cw_ctle_n ctle_n vss 8f
cw_dqs_rx dqs_rx vss 4f
cw_dqs_gated dqs_gated vss 4f
cw_open_early open_early vss 3f
cw_open_late open_late vss 3f
cw_strobe strobe vss 4f
cw_clk clk vss 10f ; clock spine to slicer and demux
cw_clkb clkb vss 10f
cw_rise_q rise_q vss 3f
cw_fall_q fall_q vss 3f
.ends rx_top
