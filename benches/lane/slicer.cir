v_vdd vdd 0 {vdd}

* both slicers, each with its own differential input, on one clock
* Two pairs, so that each slicer has an input of its own; the half that is not searched
* rests in precharge as the load the other sees in the lane.
xpair_r inp_r inn_r clk 0 trim5 trim4 trim3 trim2 trim1 trim0 0 0 0 0 0 0 q_rise qb_rise rest_r restb_r vdd 0 slicer_pair
xpair_f inp_f inn_f 0 clk 0 0 0 0 0 0 trim5 trim4 trim3 trim2 trim1 trim0 rest_f restb_f q_fall qb_fall vdd 0 slicer_pair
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
