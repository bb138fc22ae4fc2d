v_vdd vdd 0 {vdd}

* both slicers, each with its own differential input, on one clock
xslicer_r inp_r inn_r clk trim5 trim4 trim3 trim2 trim1 trim0 q_rise qb_rise vdd 0 slicer
xslicer_f inp_f inn_f clk trim5 trim4 trim3 trim2 trim1 trim0 q_fall qb_fall vdd 0 slicer
c_q_rise q_rise 0 3f
c_qb_rise qb_rise 0 3f
c_q_fall q_fall 0 3f
c_qb_fall qb_fall 0 3f

* the CTLE's output resistance and wiring at each input
r_inp_r inp_r_src inp_r 2k
r_inn_r inn_r_src inn_r 2k
r_inp_f inp_f_src inp_f 2k
r_inn_f inn_f_src inn_f 2k
c_inp_r inp_r 0 20f
c_inn_r inn_r 0 20f
c_inp_f inp_f 0 20f
c_inn_f inn_f 0 20f
