+ clk800 rd_start rd_phase1 rd_phase0 coarse3 coarse2 coarse1 coarse0
+ gcode_in8 gcode_in7 gcode_in6 gcode_in5 gcode_in4 gcode_in3 gcode_in2 gcode_in1 gcode_in0
+ dcode_in7 dcode_in6 dcode_in5 dcode_in4 dcode_in3 dcode_in2 dcode_in1 dcode_in0
+ fcode_in3 fcode_in2 fcode_in1 fcode_in0
+ vref_code5 vref_code4 vref_code3 vref_code2 vref_code1 vref_code0
+ trim_r5 trim_r4 trim_r3 trim_r2 trim_r1 trim_r0 trim_f5 trim_f4 trim_f3 trim_f2 trim_f1 trim_f0
+ odt_en odt_one cal_en gate_train frame_rst
+ rq3 rq2 rq1 rq0 rwclk rfirst fq3 fq2 fq1 fq0 fwclk ffirst gate_sample missing
+ vddq vdd_ref vdd 0 rx_top
