* strobe clock buffer, true and complement phases for both slicers and demuxes
.subckt strobe_buf in clk clkb vdd vss

* true phase, two stages
Xan clkx in vss vss sg13_lv_nmos w=1.8u l=0.13u ng=2 as=0.612p ad=0.342p ps=4.96u pd=2.56u ; fan-out 2, in to clk 90 ps at slow (20 ps a fan-out, slow inverter table)
Xap clkx in vdd vdd sg13_lv_pmos w=2.7u l=0.13u ng=2 as=0.918p ad=0.513p ps=6.76u pd=3.46u ; 1.5x NMOS, equal rise and fall in the inverter table
Xbn clk clkx vss vss sg13_lv_nmos w=3.7u l=0.13u ng=4 as=0.9805p ad=0.703p ps=7.67u pd=5.22u ; fan-out 1.5 into slicer 15 fF, demux 3.5 fF and 10 fF spine
Xbp clk clkx vdd vdd sg13_lv_pmos w=5.55u l=0.13u ng=4 as=1.4708p ad=1.0545p ps=10.445u pd=7.07u ; 1.5x NMOS, equal rise and fall in the inverter table

* complement phase, one stage
* The one-stage path is matched to the two-stage path at the present load only. The skew
* moves by about 1.5 ps for each fF added to both outputs, so c is resized with the load.
Xcn clkb in vss vss sg13_lv_nmos w=1.2u l=0.13u ng=2 as=0.408p ad=0.228p ps=3.76u pd=1.96u ; single stage at fan-out 4.6, as slow as the two-stage path
Xcp clkb in vdd vdd sg13_lv_pmos w=1.9u l=0.13u ng=2 as=0.646p ad=0.361p ps=5.16u pd=2.66u ; 1.6x NMOS, equal rise and fall at this load
.ends
