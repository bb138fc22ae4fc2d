* The CTLE loaded as in the lane: wires, both slicers and strobe_buf with the demuxes' clock
* inputs. The strobe rests high, so the rise slicer decides and the fall slicer stays in reset.
v_strobe strobe_src 0 {vdd}
r_strobe strobe_src strobe 150
xstrobe_buf strobe clk clkb vdd 0 strobe_buf
xslicer_pair ctle_p ctle_n clk clkb 0 0 0 0 0 0 0 0 0 0 0 0 rise_q rise_qb fall_q fall_qb vdd 0 slicer_pair
c_demux_clk clk 0 {load_demux_clk}
c_demux_clkb clkb 0 {load_demux_clk}
cw_strobe strobe 0 4f
cw_clk clk 0 10f
cw_clkb clkb 0 10f
cw_ctle_p ctle_p 0 8f
cw_ctle_n ctle_n 0 8f
cw_rise_q rise_q 0 3f
cw_fall_q fall_q 0 3f
