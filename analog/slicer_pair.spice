* rise and fall StrongARM slicers on the shared CTLE outputs, with their trim DACs

.subckt slicer_pair_half inp inn clk trim5 trim4 trim3 trim2 trim1 trim0 q qb vdd vss

* clocked tail and input pair
xtail tail clk vss vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.4p ad=2.72p ps=23.4u pd=18.72u ; 8 x 2u, tail below 0.1 V 20 ps after the clock edge at slow
xinp midp inp tail vss sg13_lv_nmos w=8u l=0.2u ng=8 as=1.7p ad=1.36p ps=13.4u pd=10.72u ; 8 x 1u, 1.6 um2 for 4.4 mV pair sigma; 10u left a trim reach of 38 mV at slow at the CTLE's 0.99 V
xinn midn inn tail vss sg13_lv_nmos w=8u l=0.2u ng=8 as=1.7p ad=1.36p ps=13.4u pd=10.72u ; matches xinp

* regenerative latch
xlatnp setn resetn midp vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.51p ps=7.36u pd=3.68u ; 2 x 1.5u, 34 ps faster at tt than 2u on the extracted netlist, where setn carries 8.7 fF of wire
xlatnn resetn setn midn vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.51p ps=7.36u pd=3.68u ; matches xlatnp
xlatpp setn resetn vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; 1.5u, 18 ps faster at slow than 0.6u on the extracted netlist
xlatpn resetn setn vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; matches xlatpp

* precharge
xpreset setn clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 0.5u, output node back at vdd well inside the low half at slow
xpreres resetn clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matches xpreset
* The drain nodes also charge the tail and the enabled trim legs through the pair while the
* clock is low. 1u left them up to 40 mV short at slow, which moved the threshold with the
* previous decision. With 2u they end 6 mV short at slow, 2 mV apart.
xpremidp midp clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.34p ps=5.36u pd=2.68u ; 2 x 1u, see above
xpremidn midn clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.34p ps=5.36u pd=2.68u ; matches xpremidp

* Each trim unit is a leg with its gate at vdd, so it adds a current on one drain and no
* differential gain. With the gates on inp and inn the step followed the pair's overdrive,
* which is smallest at slow and -40 C, and the reach there was 33 mV. From vdd the legs
* have 0.15 V more overdrive than the pair at the CTLE's common mode, so their current
* falls less when the threshold rises. The legs keep the pair's length, and the inputs no
* longer carry their gates. The bit and sign switches sit above the legs as cascodes. Below
* the legs they delayed the leg current at slow until their own nodes had discharged, and
* the reach fell to 42 mV at slow.
* trim5 low, threshold down
xbitp4 midp trim4 selp4 vss sg13_lv_nmos w=2.4u l=0.13u ng=16 as=0.459p ad=0.408p ps=8.82u pd=7.84u ; 16 x 0.15u unit, minimum width keeps the drain node light
xsignp4 selp4 signp legp4 vss sg13_lv_nmos w=2.4u l=0.13u ng=16 as=0.459p ad=0.408p ps=8.82u pd=7.84u ; 16 x unit switch
xlegp4 legp4 vdd tail vss sg13_lv_nmos w=4.8u l=0.2u ng=32 as=0.867p ad=0.816p ps=16.66u pd=15.68u ; 32 x 0.15u, two unit legs a step; minimum width, gate at vdd
xbitp3 midp trim3 selp3 vss sg13_lv_nmos w=1.2u l=0.13u ng=8 as=0.255p ad=0.204p ps=4.9u pd=3.92u ; 8 x unit switch
xsignp3 selp3 signp legp3 vss sg13_lv_nmos w=1.2u l=0.13u ng=8 as=0.255p ad=0.204p ps=4.9u pd=3.92u ; 8 x unit switch
xlegp3 legp3 vdd tail vss sg13_lv_nmos w=2.4u l=0.2u ng=16 as=0.459p ad=0.408p ps=8.82u pd=7.84u ; 16 x unit leg
xbitp2 midp trim2 selp2 vss sg13_lv_nmos w=0.6u l=0.13u ng=4 as=0.153p ad=0.102p ps=2.94u pd=1.96u ; 4 x unit switch
xsignp2 selp2 signp legp2 vss sg13_lv_nmos w=0.6u l=0.13u ng=4 as=0.153p ad=0.102p ps=2.94u pd=1.96u ; 4 x unit switch
xlegp2 legp2 vdd tail vss sg13_lv_nmos w=1.2u l=0.2u ng=8 as=0.255p ad=0.204p ps=4.9u pd=3.92u ; 8 x unit leg
xbitp1 midp trim1 selp1 vss sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.051p ps=1.96u pd=0.98u ; 2 x unit switch
xsignp1 selp1 signp legp1 vss sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.051p ps=1.96u pd=0.98u ; 2 x unit switch
xlegp1 legp1 vdd tail vss sg13_lv_nmos w=0.6u l=0.2u ng=4 as=0.153p ad=0.102p ps=2.94u pd=1.96u ; 4 x unit leg
xbitp0 midp trim0 selp0 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; 1 x unit switch
xsignp0 selp0 signp legp0 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; 1 x unit switch
xlegp0 legp0 vdd tail vss sg13_lv_nmos w=0.3u l=0.2u ng=2 as=0.102p ad=0.051p ps=1.96u pd=0.98u ; 2 x 0.15u unit leg, minimum width, a step of 1.9 mV at slow and -40 C
* trim5 high, threshold up
xbitn4 midn trim4 seln4 vss sg13_lv_nmos w=2.4u l=0.13u ng=16 as=0.459p ad=0.408p ps=8.82u pd=7.84u ; 16 x 0.15u unit, minimum width keeps the drain node light
xsignn4 seln4 signn legn4 vss sg13_lv_nmos w=2.4u l=0.13u ng=16 as=0.459p ad=0.408p ps=8.82u pd=7.84u ; 16 x unit switch
xlegn4 legn4 vdd tail vss sg13_lv_nmos w=4.8u l=0.2u ng=32 as=0.867p ad=0.816p ps=16.66u pd=15.68u ; 32 x 0.15u, two unit legs a step; minimum width, gate at vdd
xbitn3 midn trim3 seln3 vss sg13_lv_nmos w=1.2u l=0.13u ng=8 as=0.255p ad=0.204p ps=4.9u pd=3.92u ; 8 x unit switch
xsignn3 seln3 signn legn3 vss sg13_lv_nmos w=1.2u l=0.13u ng=8 as=0.255p ad=0.204p ps=4.9u pd=3.92u ; 8 x unit switch
xlegn3 legn3 vdd tail vss sg13_lv_nmos w=2.4u l=0.2u ng=16 as=0.459p ad=0.408p ps=8.82u pd=7.84u ; 16 x unit leg
xbitn2 midn trim2 seln2 vss sg13_lv_nmos w=0.6u l=0.13u ng=4 as=0.153p ad=0.102p ps=2.94u pd=1.96u ; 4 x unit switch
xsignn2 seln2 signn legn2 vss sg13_lv_nmos w=0.6u l=0.13u ng=4 as=0.153p ad=0.102p ps=2.94u pd=1.96u ; 4 x unit switch
xlegn2 legn2 vdd tail vss sg13_lv_nmos w=1.2u l=0.2u ng=8 as=0.255p ad=0.204p ps=4.9u pd=3.92u ; 8 x unit leg
xbitn1 midn trim1 seln1 vss sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.051p ps=1.96u pd=0.98u ; 2 x unit switch
xsignn1 seln1 signn legn1 vss sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.051p ps=1.96u pd=0.98u ; 2 x unit switch
xlegn1 legn1 vdd tail vss sg13_lv_nmos w=0.6u l=0.2u ng=4 as=0.153p ad=0.102p ps=2.94u pd=1.96u ; 4 x unit leg
xbitn0 midn trim0 seln0 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; 1 x unit switch
xsignn0 seln0 signn legn0 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; 1 x unit switch
xlegn0 legn0 vdd tail vss sg13_lv_nmos w=0.3u l=0.2u ng=2 as=0.102p ad=0.051p ps=1.96u pd=0.98u ; 2 x 0.15u unit leg, minimum width, a step of 1.9 mV at slow and -40 C

* trim line decoupling
* The bit switch channels kick their gate line by up to 160 mV through a 2 kohm driver while
* the drain nodes fall, more for bit 4 than for the others, which made code 16 weaker than
* code 15 at slow. The decoupling keeps the code monotonic up to that driver.
xdecap4 vss trim4 vss vss sg13_lv_nmos w=9.6u l=0.5u ng=16 as=1.836p ad=1.632p ps=16.92u pd=15.04u ; 16 x 0.6u/0.5u, 8 times the gate area of the switches on the line
xdecap3 vss trim3 vss vss sg13_lv_nmos w=4.8u l=0.5u ng=8 as=1.02p ad=0.816p ps=9.4u pd=7.52u ; 8 x unit
xdecap2 vss trim2 vss vss sg13_lv_nmos w=2.4u l=0.5u ng=4 as=0.612p ad=0.408p ps=5.64u pd=3.76u ; 4 x unit
xdecap1 vss trim1 vss vss sg13_lv_nmos w=1.2u l=0.5u ng=2 as=0.408p ad=0.204p ps=3.76u pd=1.88u ; 2 x unit
xdecap0 vss trim0 vss vss sg13_lv_nmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; 1 x unit

* sign lines
* Each line has its own inverter from trim5. With signn driven from signp, the bounce on
* signp made negative codes 30% weaker than positive ones.
xsignpp signp trim5 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2u, holds the line against the gate kick of the enabled switches
xsignpn signp trim5 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1u, same
xsignxp signx trim5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, drives one inverter
xsignxn signx trim5 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xsignnp signn signx vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as xsignpp
xsignnn signn signx vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xsignpn

* SR latch
* setn and resetn drive the bottom device of each stack, whose channel is the same in both
* held states. The PMOS gates still see the held state through their drains, which moves
* the threshold by about 0.8 mV against the previous decision.
xsetp q setn vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; 1.5u against 0.5u NMOS, fast rise of q, trip point below the 0.7 V dip of the losing side
xholdp q qb vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; matches xsetp
xholdn q qb qstack vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 0.5u, weak pull-down keeps the trip point low
xsetn qstack setn vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; same
xresetp qb resetn vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; as xsetp
xholdbp qb q vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; as xholdp
xholdbn qb q qbstack vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as xholdn
xresetn qbstack resetn vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as xsetn

* direct pull-downs
* Through the NAND stack a falling q waits for qb to rise, 130 ps after the rising side at
* slow. An inverter on resetn pulls q down as resetn falls, and one on setn pulls qb down.
* The inverters are skewed toward their NMOS so that they trip only below the point where
* setn and resetn hang together while the latch resolves, near 0.55 V at slow and -40 C.
xresetinvp reset resetn vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 0.5u, trip point below the latch's balance point
xresetinvn reset resetn vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 0.5u, same
xpulldown q reset vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.34p ps=5.36u pd=2.68u ; 2 x 1u, falling q 85 ps sooner at slow against the 1.5u hold PMOS
xsetinvp set setn vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as xresetinvp
xsetinvn set setn vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as xresetinvn
xpulldownb qb set vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.34p ps=5.36u pd=2.68u ; as xpulldown

* wire estimates
cw_tail tail vss 1f ; strap under the pair
cw_midp midp vss 1f ; pair drain to the latch and the trim columns
cw_midn midn vss 1f ; same
cw_setn setn vss 1.5f ; latch to the SR latch
cw_resetn resetn vss 1.5f ; same
cw_set set vss 1f ; inverter to its pull-down, two rows
cw_reset reset vss 1f ; same
cw_signp signp vss 1f ; along the trim columns
cw_signn signn vss 1f ; same

.ends slicer_pair_half

.subckt slicer_pair inp inn clk clkb trim_r5 trim_r4 trim_r3 trim_r2 trim_r1 trim_r0
+ trim_f5 trim_f4 trim_f3 trim_f2 trim_f1 trim_f0 rise_q rise_qb fall_q fall_qb vdd vss

* The two halves are mirrored about inp and inn, so each sees the same input wiring.
xrise inp inn clk trim_r5 trim_r4 trim_r3 trim_r2 trim_r1 trim_r0 rise_q rise_qb vdd vss slicer_pair_half
xfall inp inn clkb trim_f5 trim_f4 trim_f3 trim_f2 trim_f1 trim_f0 fall_q fall_qb vdd vss slicer_pair_half

.ends slicer_pair
