* strobe clock buffer, true and complement phases for both slicers and demuxes
.subckt strobe_buf in clk clkb vdd vss

* Both phases pass two stages. The complement's first stage is an always-on transmission
* gate, so it keeps the polarity of in and matches the inverter of the true phase in delay.

* true phase
Xan clkx in vss vss sg13_lv_nmos w=1.8u l=0.13u ng=2 as=0.612p ad=0.342p ps=4.96u pd=2.56u ; sets the rise of clk against the fall of clkb (2.2u led it by 11 ps at slow with the real loads)
Xap clkx in vdd vdd sg13_lv_pmos w=5.6u l=0.13u ng=2 as=1.904p ad=1.064p ps=12.56u pd=6.36u ; sets the fall of clk against the rise of clkb, so 3.1x NMOS
Xbn clk clkx vss vss sg13_lv_nmos w=4.1u l=0.13u ng=4 as=1.087p ad=0.779p ps=8.27u pd=5.62u ; weaker than Xcn, so the fall of clk is no faster than the edges of clkb (4.5u gave 15.4 ps at slow)
Xbp clk clkx vdd vdd sg13_lv_pmos w=9u l=0.13u ng=4 as=2.385p ad=1.71p ps=15.62u pd=10.52u ; 9u, 46 fF of slicer, demux and spine in 46 ps at slow

* complement phase
Xtn clkbx vdd in vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; transmission gate, sets the clkb crossing against clk
Xtp clkbx vss in vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u ; 1.5x NMOS, passes the high level
Xcn clkb clkbx vss vss sg13_lv_nmos w=6u l=0.13u ng=4 as=1.59p ad=1.14p ps=11.12u pd=7.52u ; fan-out about 3 into the same 46 fF as clk
Xcp clkb clkbx vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u ; 1.67x NMOS, the rise of clkb follows the slower edge of the gate

* wire estimates
cw_clkx clkx vss 1f ; first to second stage
cw_clkbx clkbx vss 1f ; same
.ends
