* 1:4 strobe-clocked demultiplexer with burst sequencer

.subckt demux4_dff d ckp ckn q vdd vss
* master, open while clk low
Xtmn d ckn m vss sg13_lv_nmos w=0.22u l=0.13u as=0.0748p ad=0.0748p ps=1.12u pd=1.12u ; 0.22u pass gate, 2 fF master node in about 20 ps
Xtmp d ckp m vdd sg13_lv_pmos w=0.22u l=0.13u as=0.0748p ad=0.0748p ps=1.12u pd=1.12u ; equal to the NMOS, passes both levels
Ximn mb m vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; drives slave gate and keeper only
Ximp mb m vdd vdd sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u ; 1.5x NMOS, equal rise and fall
Xkmp1 km1 mb vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum keeper, holds against leakage only
Xkmp2 m ckn km1 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum, off while master is written
Xkmn2 m ckp km2 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum, off while master is written
Xkmn1 km2 mb vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum keeper
* slave, open while clk high
Xtsn mb ckp s vss sg13_lv_nmos w=0.22u l=0.13u as=0.0748p ad=0.0748p ps=1.12u pd=1.12u ; same pass gate as the master
Xtsp mb ckn s vdd sg13_lv_pmos w=0.22u l=0.13u as=0.0748p ad=0.0748p ps=1.12u pd=1.12u ; same pass gate as the master
Xisn q s vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; fan-out of two flops and 2 fF wire
Xisp q s vdd vdd sg13_lv_pmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u ; 1.5x NMOS, equal rise and fall
Xksp1 ks1 q vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum keeper
Xksp2 s ckp ks1 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum, off while slave is written
Xksn2 s ckn ks2 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum, off while slave is written
Xksn1 ks2 q vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum keeper
.ends

.subckt demux4_dffr d ckp ckn r rb q vdd vss
* The master clears through rb and the slave through r, so q stays low when the reset
* ends in either clock phase.
* master, open while clk low
Xtmn d ckn m vss sg13_lv_nmos w=0.22u l=0.13u as=0.0748p ad=0.0748p ps=1.12u pd=1.12u ; 0.22u pass gate, as in demux4_dff
Xtmp d ckp m vdd sg13_lv_pmos w=0.22u l=0.13u as=0.0748p ad=0.0748p ps=1.12u pd=1.12u ; equal to the NMOS
Xmnm mb m mr1 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; 2x for the series pair
Xmnr mr1 rb vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; 2x for the series pair
Xmpm mb m vdd vdd sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u ; as the master inverter
Xmpr mb rb vdd vdd sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u ; reset pull-up, as the master inverter
Xkmp1 km1 mb vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum keeper
Xkmp2 m ckn km1 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum, off while master is written
Xkmn2 m ckp km2 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum, off while master is written
Xkmn1 km2 mb vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum keeper
* slave, open while clk high
Xtsn mb ckp s vss sg13_lv_nmos w=0.22u l=0.13u as=0.0748p ad=0.0748p ps=1.12u pd=1.12u ; same pass gate as the master
Xtsp mb ckn s vdd sg13_lv_pmos w=0.22u l=0.13u as=0.0748p ad=0.0748p ps=1.12u pd=1.12u ; same pass gate as the master
Xsnm q s vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as the slave inverter
Xsnr q r vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; reset pull-down, as the slave inverter
Xspr sr1 r vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; 2x for the series pair
Xsps q s sr1 vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; 2x for the series pair
Xksp1 ks1 q vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum keeper
Xksp2 s ckp ks1 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum, off while slave is written
Xksn2 s ckn ks2 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum, off while slave is written
Xksn1 ks2 q vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum keeper
.ends

.subckt demux4 d clk frame q3 q2 q1 q0 wclk first vdd vss

* strobe phases
Xcan ckn clk vss vss sg13_lv_nmos w=0.32u l=0.13u as=0.1088p ad=0.1088p ps=1.32u pd=1.32u ; one stage at fan-out 11, within 5 ps of ckp at every corner (phase sweep)
Xcap ckn clk vdd vdd sg13_lv_pmos w=0.48u l=0.13u as=0.1632p ad=0.1632p ps=1.64u pd=1.64u ; 1.5x NMOS, equal rise and fall
Xcbn ckb clk vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; first of two stages to ckp, fan-out 3
Xcbp ckb clk vdd vdd sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u ; 1.5x NMOS, equal rise and fall
Xccn ckp ckb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; fan-out 4 into the ckp bus
Xccp ckp ckb vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; 1.5x NMOS, equal rise and fall
cw_ckn ckn vss 4f ; ten flops of wire
cw_ckp ckp vss 4f ; ten flops of wire

* data input
* Three stages move the capture window of d to about -60 to 1150 ps from the clk rise, clear
* of the slicer's 100 to 300 ps at every corner. The register stores d inverted.
Xdan d1 d vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small, 1.5 fF on the slicer latch
Xdap d1 d vdd vdd sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u ; 1.5x NMOS, equal rise and fall
Xdbn d2 d1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; hold delay stage
Xdbp d2 d1 vdd vdd sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u ; 1.5x NMOS, equal rise and fall
Xdcn dn d2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; hold delay stage
Xdcp dn d2 vdd vdd sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u ; 1.5x NMOS, equal rise and fall
cw_d d vss 2f ; input route

* shift register, s0 newest
Xshift0 dn ckp ckn s0 vdd vss demux4_dff
Xshift1 s0 ckp ckn s1 vdd vss demux4_dff
Xshift2 s1 ckp ckn s2 vdd vss demux4_dff
Xshift3 s2 ckp ckn s3 vdd vss demux4_dff
cw_s0 s0 vss 2f ; route to the output register
cw_s1 s1 vss 2f ; route to the output register
cw_s2 s2 vss 2f ; route to the output register
cw_s3 s3 vss 2f ; route to the output register

* burst counter, twisted ring of nine states
* c0..c4 run 00000 10000 11000 11100 11110 01111 00111 00011 00001. The feedback
* c0 <= not(c3 or (c4 and not c1)) also brings every unused state into the ring within ten edges.
Xcount0 f0 ckp ckn frame frameb c0 vdd vss demux4_dffr
Xcount1 c0 ckp ckn frame frameb c1 vdd vss demux4_dffr
Xcount2 c1 ckp ckn frame frameb c2 vdd vss demux4_dffr
Xcount3 c2 ckp ckn frame frameb c3 vdd vss demux4_dffr
Xcount4 c3 ckp ckn frame frameb c4 vdd vss demux4_dffr
Xc1in c1b c1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; one gate load
Xc1ip c1b c1 vdd vdd sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u ; 1.5x NMOS, equal rise and fall
Xc3in c3b c3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; a gate and a flop input
Xc3ip c3b c3 vdd vdd sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u ; 1.5x NMOS, equal rise and fall
* feedback f0 = not(c3 or (c1b and c4))
Xfn1 f0 c1b fx vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; series pair, settles in a fraction of a period
Xfn2 fx c4 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; series pair
Xfn3 f0 c3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; single pull-down, same size
Xfp3 fy c3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; 2x for the series path
Xfp1 f0 c1b fy vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; 2x for the series path
Xfp2 f0 c4 fy vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; 2x for the series path

* word strobe
* load = (c0 and c3) or (c4 and not c3): true in the states just before edges 5 and 9.
Xen1 loadb c0 ex1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; series pair
Xen2 ex1 c3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; series pair
Xen3 loadb c4 ex2 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; series pair
Xen4 ex2 c3b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; series pair
Xep1 ey c0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; 2x for the series path
Xep2 ey c3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; 2x for the series path
Xep3 loadb c4 ey vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; 2x for the series path
Xep4 loadb c3b ey vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; 2x for the series path
Xein load loadb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; one flop input
Xeip load loadb vdd vdd sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u ; 1.5x NMOS, equal rise and fall
* The pulse flop is cleared by its own delayed output, so wclk ends without a further
* strobe edge. Inside a burst the next edge, where load is always low, ends it first at tt
* and slow. The clear may outlast that edge.
* Only the devices that delay the clear (r1 falling, wreset rising) have the long channel, so
* the flop is released soon after wclk falls.
Xpulse load ckp ckn wreset wresetb p vdd vss demux4_dffr
Xpan p1 p vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; delay stage, places wclk after the register settles
Xpap p1 p vdd vdd sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u ; 1.5x NMOS, equal rise and fall
Xpbn p2 p1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; delay stage
Xpbp p2 p1 vdd vdd sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u ; 1.5x NMOS, equal rise and fall
Xpcn p3 p2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; fan-out 3 into the driver
Xpcp p3 p2 vdd vdd sg13_lv_pmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u ; 1.5x NMOS, equal rise and fall
Xpdn wclk p3 vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; drives 20 fF of logic clock and the word register
Xpdp wclk p3 vdd vdd sg13_lv_pmos w=2.25u l=0.13u as=0.765p ad=0.765p ps=5.18u pd=5.18u ; 1.5x NMOS, equal rise and fall
Xran r1 wclk vss vss sg13_lv_nmos w=0.3u l=1.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; L 1.5u, with Xrbp1 holds wclk 0.99 ns at fast for the logic's falling-edge capture (L sweep 0.5 to 2u)
Xrap r1 wclk vdd vdd sg13_lv_pmos w=0.45u l=0.5u as=0.153p ad=0.153p ps=1.58u pd=1.58u ; L 0.5u, release path, frees the pulse flop 2.4 ns before the next word at slow
* frame also clears the pulse flop, so no word is written at power-up
Xfin frameb frame vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; one gate load
Xfip frameb frame vdd vdd sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u ; 1.5x NMOS, equal rise and fall
Xrbn1 wreset r1 rx vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; L 0.5u, release path as Xrap
Xrbn2 rx frameb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; series with the width stage, as wide
Xrbp1 wreset r1 vdd vdd sg13_lv_pmos w=0.45u l=1.5u as=0.153p ad=0.153p ps=1.58u pd=1.58u ; L 1.5u, second stage of the width path with Xran
Xrbp2 wreset frameb vdd vdd sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u ; frame pull-up, small
Xrcn wresetb wreset vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; one flop load
Xrcp wresetb wreset vdd vdd sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u ; 1.5x NMOS, equal rise and fall
cw_wclk wclk vss 3f ; output route

* word register phase
* The word register takes wclk itself as its true phase. Its inputs hold for a whole
* strobe period around the wclk edge, so the skew of the inverted phase is harmless.
Xwan wckn wclk vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; fan-out 3 into five flops
Xwap wckn wclk vdd vdd sg13_lv_pmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u ; 1.5x NMOS, equal rise and fall
cw_wckn wckn vss 2f ; five flops of wire

* word register, loaded on wclk rising
* first comes from c3, which is 1 in state 5 and 0 in state 0 and does not change on
* edges 5 and 9, so it has no race with wclk.
Xword_q3 s0 wclk wckn w3 vdd vss demux4_dff
Xword_q2 s1 wclk wckn w2 vdd vss demux4_dff
Xword_q1 s2 wclk wckn w1 vdd vss demux4_dff
Xword_q0 s3 wclk wckn w0 vdd vss demux4_dff
Xword_first c3b wclk wckn wf vdd vss demux4_dff
Xoq3n q3 w3 vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u ; drives a logic flop input and its route
Xoq3p q3 w3 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u ; 1.5x NMOS, equal rise and fall
Xoq2n q2 w2 vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u ; drives a logic flop input and its route
Xoq2p q2 w2 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u ; 1.5x NMOS, equal rise and fall
Xoq1n q1 w1 vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u ; drives a logic flop input and its route
Xoq1p q1 w1 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u ; 1.5x NMOS, equal rise and fall
Xoq0n q0 w0 vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u ; drives a logic flop input and its route
Xoq0p q0 w0 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u ; 1.5x NMOS, equal rise and fall
Xofirstn first wf vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u ; drives a logic flop input and its route
Xofirstp first wf vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u ; 1.5x NMOS, equal rise and fall
.ends
