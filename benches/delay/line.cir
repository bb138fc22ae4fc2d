* DQS fine delay line loaded by the strobe buffer, the slicers' clock inputs and the demux clocks
v_vdd vdd 0 {vdd}

xdqs_delay in strobe code7 code6 code5 code4 code3 code2 code1 code0 vdd 0 dqs_delay
xstrobe_buf strobe clk clkb vdd 0 strobe_buf
c_demux_r clk 0 {load_demux_clk}
c_demux_f clkb 0 {load_demux_clk}
cw_strobe strobe 0 4f
cw_clk clk 0 10f
cw_clkb clkb 0 10f

* The slicers are stood in for by the clocked devices of each slicer_pair half, drawn as in the
* cell with their other terminals on the rail they rest at. The whole pair cost a fifth of each
* run and moved no delay at codes 0 and 255 (tt, 5 ps step).
xtail_rise 0 clk 0 0 sg13_lv_nmos w=16u l=0.13u ng=8 as=3.4p ad=2.72p ps=23.4u pd=18.72u ; xtail
xpreset_rise vdd clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; xpreset
xpreres_rise vdd clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; xpreres
xpremidp_rise vdd clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.34p ps=5.36u pd=2.68u ; xpremidp
xpremidn_rise vdd clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.34p ps=5.36u pd=2.68u ; xpremidn
xtail_fall 0 clkb 0 0 sg13_lv_nmos w=16u l=0.13u ng=8 as=3.4p ad=2.72p ps=23.4u pd=18.72u ; xtail
xpreset_fall vdd clkb vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; xpreset
xpreres_fall vdd clkb vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; xpreres
xpremidp_fall vdd clkb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.34p ps=5.36u pd=2.68u ; xpremidp
xpremidn_fall vdd clkb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.34p ps=5.36u pd=2.68u ; xpremidn

.control
set num_threads=1
tran @STEP@ @TSTOP@ 0 @MAXSTEP@
rusage all
set wr_singlescale
set wr_vecnames
let out = v(strobe)
wrdata waves.txt in out
.endc
