* DQS gate: read placement, gate latch, first-edge trim and code registers

* inverter
.subckt gate_inv a y vdd vss wn=0.5u wp=0.75u
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)} ; width set per instance for its fan-out
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)} ; 1.5x nmos balances edges, inverter table
.ends

* two-input nand, a next to the output
.subckt gate_nand2 a b y vdd vss wn=0.8u wp=0.75u
xna y a mid vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)} ; series pair, about 1.6x unit
xnb mid b vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)} ; series pair, about 1.6x unit
xpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)} ; single pull-up, unit pmos
xpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)} ; single pull-up, unit pmos
.ends

* two-input nor
.subckt gate_nor2 a b y vdd vss wn=0.5u wp=1.5u
xna y a vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)} ; single pull-down, unit nmos
xnb y b vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)} ; single pull-down, unit nmos
xpb mid b vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)} ; series pair, 2x unit pmos
xpa y a mid vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)} ; series pair, 2x unit pmos
.ends

* three-input nor
.subckt gate_nor3 a b c y vdd vss wn=0.5u wp=2u
xna y a vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)} ; single pull-down, unit nmos
xnb y b vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)} ; single pull-down, unit nmos
xnc y c vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)} ; single pull-down, unit nmos
xpc m2 c vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)} ; stack of three, slow path only
xpb m1 b m2 vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)} ; stack of three, slow path only
xpa y a m1 vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)} ; stack of three, slow path only
.ends

* y = not(a*b + c)
.subckt gate_aoi21 a b c y vdd vss wn=0.8u wp=1.5u
xna y a mid vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)} ; series pair, about 1.6x unit
xnb mid b vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)} ; series pair, about 1.6x unit
xnc y c vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; single pull-down, unit nmos
xpc top c vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)} ; series with a or b, 2x unit pmos
xpa y a top vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)} ; series with c, 2x unit pmos
xpb y b top vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)} ; series with c, 2x unit pmos
.ends

* y = not(a*b + c*d)
.subckt gate_aoi22 a b c d y vdd vss wn=0.8u wp=1.5u
xna y a m1 vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)} ; series pair, about 1.6x unit
xnb m1 b vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)} ; series pair, about 1.6x unit
xnc y c m2 vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)} ; series pair, about 1.6x unit
xnd m2 d vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)} ; series pair, about 1.6x unit
xpc top c vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)} ; two in series, 2x unit pmos
xpd top d vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)} ; two in series, 2x unit pmos
xpa y a top vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)} ; two in series, 2x unit pmos
xpb y b top vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)} ; two in series, 2x unit pmos
.ends

* y = not(a * (b*c + d*e))
.subckt gate_aoai a b c d e y vdd vss wn=1.2u wp=1u
xna y a m0 vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)} ; stack of three, 2.4x unit
xnb m0 b m1 vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)} ; stack of three, 2.4x unit
xnc m1 c vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)} ; stack of three, 2.4x unit
xnd m0 d m2 vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)} ; stack of three, 2.4x unit
xne m2 e vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)} ; stack of three, 2.4x unit
xpa y a vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; static input, small
xpb y b p1 vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)} ; two in series, 2x unit
xpc y c p1 vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)} ; two in series, 2x unit
xpd p1 d vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)} ; two in series, 2x unit
xpe p1 e vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)} ; two in series, 2x unit
.ends

* y = not((a + b + e) * (c + d)); the a-b-e pull-up carries the fast rise, the c-d pull-up only holds
.subckt gate_oai32 a b e c d y vdd vss wn=2u wpa=6u wpc=1u
xnc y c mid vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)} ; series pair, set per instance
xnd y d mid vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)} ; series pair, set per instance
xna mid a vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)} ; series pair, set per instance
xnb mid b vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)} ; series pair, set per instance
xne mid e vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)} ; series pair, set per instance
xpa y a pa vdd sg13_lv_pmos w={wpa} l=0.13u as={wpa*0.34u} ad={wpa*0.34u} ps={2*(wpa+0.34u)} pd={2*(wpa+0.34u)} ; late input next to the output
xpb pa b pb vdd sg13_lv_pmos w={wpa} l=0.13u as={wpa*0.34u} ad={wpa*0.34u} ps={2*(wpa+0.34u)} pd={2*(wpa+0.34u)} ; stack of three with a
xpe pb e vdd vdd sg13_lv_pmos w={wpa} l=0.13u as={wpa*0.34u} ad={wpa*0.34u} ps={2*(wpa+0.34u)} pd={2*(wpa+0.34u)} ; stack of three with a
xpc y c pc vdd sg13_lv_pmos w={wpc} l=0.13u as={wpc*0.34u} ad={wpc*0.34u} ps={2*(wpc+0.34u)} pd={2*(wpc+0.34u)} ; holding pair, small
xpd pc d vdd vdd sg13_lv_pmos w={wpc} l=0.13u as={wpc*0.34u} ad={wpc*0.34u} ps={2*(wpc+0.34u)} pd={2*(wpc+0.34u)} ; holding pair, small
.ends

* latch with an inverted output, open while c is low (cb high)
.subckt gate_latch_inv d c cb qb vdd vss
xtn d cb a vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; unit pass gate
xtp d c a vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; unit pass gate
xin qb a vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; drives the enable gate, about 20 fF
xip qb a vdd vdd sg13_lv_pmos w=2.25u l=0.13u as=0.765p ad=0.765p ps=5.18u pd=5.18u ; drives the enable gate, about 20 fF
xkpa kp qb vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak keeper, yields to the pass gate
xkpb a cb kp vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak keeper, yields to the pass gate
xknb a c kn vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak keeper, yields to the pass gate
xkna kn qb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak keeper, yields to the pass gate
.ends

* rising-edge flip-flop, transmission-gate master and slave with clocked keepers; k scales the clock and data path
.subckt gate_dff d clk q qb vdd vss wo=0.5u k=1
* local clock phases
xcbn cb clk vss vss sg13_lv_nmos w={k*0.5u} l=0.13u as={k*0.17p} ad={k*0.17p} ps={2*(k*0.5u+0.34u)} pd={2*(k*0.5u+0.34u)} ; unit times k, drives four gates
xcbp cb clk vdd vdd sg13_lv_pmos w={k*0.75u} l=0.13u as={k*0.255p} ad={k*0.255p} ps={2*(k*0.75u+0.34u)} pd={2*(k*0.75u+0.34u)} ; unit times k, drives four gates
xcn c cb vss vss sg13_lv_nmos w={k*0.5u} l=0.13u as={k*0.17p} ad={k*0.17p} ps={2*(k*0.5u+0.34u)} pd={2*(k*0.5u+0.34u)} ; unit times k, drives four gates
xcp c cb vdd vdd sg13_lv_pmos w={k*0.75u} l=0.13u as={k*0.255p} ad={k*0.255p} ps={2*(k*0.75u+0.34u)} pd={2*(k*0.75u+0.34u)} ; unit times k, drives four gates

* master, open while clk is low
xt1n d cb a vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; unit pass gate
xt1p d c a vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; unit pass gate
xi1n b a vss vss sg13_lv_nmos w={k*0.5u} l=0.13u as={k*0.17p} ad={k*0.17p} ps={2*(k*0.5u+0.34u)} pd={2*(k*0.5u+0.34u)} ; unit times k, drives slave pass gate
xi1p b a vdd vdd sg13_lv_pmos w={k*0.75u} l=0.13u as={k*0.255p} ad={k*0.255p} ps={2*(k*0.75u+0.34u)} pd={2*(k*0.75u+0.34u)} ; unit times k, drives slave pass gate
xk1pa k1p b vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak keeper, yields to the pass gate
xk1pb a cb k1p vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak keeper, yields to the pass gate
xk1nb a c k1n vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak keeper, yields to the pass gate
xk1na k1n b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak keeper, yields to the pass gate

* slave, open while clk is high
xt2n b c s vss sg13_lv_nmos w={k*0.5u} l=0.13u as={k*0.17p} ad={k*0.17p} ps={2*(k*0.5u+0.34u)} pd={2*(k*0.5u+0.34u)} ; unit times k pass gate
xt2p b cb s vdd sg13_lv_pmos w={k*0.5u} l=0.13u as={k*0.17p} ad={k*0.17p} ps={2*(k*0.5u+0.34u)} pd={2*(k*0.5u+0.34u)} ; unit times k pass gate
xi2n sq s vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; unit, drives keeper and qb
xi2p sq s vdd vdd sg13_lv_pmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u ; unit, drives keeper and qb
xk2pa k2p sq vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak keeper, yields to the pass gate
xk2pb s c k2p vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak keeper, yields to the pass gate
xk2nb s cb k2n vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak keeper, yields to the pass gate
xk2na k2n sq vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak keeper, yields to the pass gate

* outputs
xqn q s vss vss sg13_lv_nmos w={wo} l=0.13u as={wo*0.34u} ad={wo*0.34u} ps={2*(wo+0.34u)} pd={2*(wo+0.34u)} ; set per instance for the load
xqp q s vdd vdd sg13_lv_pmos w={1.5*wo} l=0.13u as={1.5*wo*0.34u} ad={1.5*wo*0.34u} ps={2*(1.5*wo+0.34u)} pd={2*(1.5*wo+0.34u)} ; 1.5x nmos balances edges
xqbn qb sq vss vss sg13_lv_nmos w={wo} l=0.13u as={wo*0.34u} ad={wo*0.34u} ps={2*(wo+0.34u)} pd={2*(wo+0.34u)} ; set per instance for the load
xqbp qb sq vdd vdd sg13_lv_pmos w={1.5*wo} l=0.13u as={1.5*wo*0.34u} ad={1.5*wo*0.34u} ps={2*(1.5*wo+0.34u)} pd={2*(1.5*wo+0.34u)} ; 1.5x nmos balances edges
.ends

* rising-edge flip-flop with asynchronous clear (rst high gives q low); sn is the slave node itself (not q),
* for a path that cannot wait for the output inverters; k scales the clock and data path
.subckt gate_dffr d clk rst q qb sn vdd vss wo=0.5u k=1
xrbn rb rst vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; static, small
xrbp rb rst vdd vdd sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u ; static, small

* local clock phases
xcbn cb clk vss vss sg13_lv_nmos w={k*0.5u} l=0.13u as={k*0.17p} ad={k*0.17p} ps={2*(k*0.5u+0.34u)} pd={2*(k*0.5u+0.34u)} ; unit times k, drives four gates
xcbp cb clk vdd vdd sg13_lv_pmos w={k*0.75u} l=0.13u as={k*0.255p} ad={k*0.255p} ps={2*(k*0.75u+0.34u)} pd={2*(k*0.75u+0.34u)} ; unit times k, drives four gates
xcn c cb vss vss sg13_lv_nmos w={k*0.5u} l=0.13u as={k*0.17p} ad={k*0.17p} ps={2*(k*0.5u+0.34u)} pd={2*(k*0.5u+0.34u)} ; unit times k, drives four gates
xcp c cb vdd vdd sg13_lv_pmos w={k*0.75u} l=0.13u as={k*0.255p} ad={k*0.255p} ps={2*(k*0.75u+0.34u)} pd={2*(k*0.75u+0.34u)} ; unit times k, drives four gates

* master, open while clk is low; nand forces b high on clear
xt1n d cb a vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; unit pass gate
xt1p d c a vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; unit pass gate
xi1na b a i1m vss sg13_lv_nmos w={k*0.8u} l=0.13u as={k*0.272p} ad={k*0.272p} ps={2*(k*0.8u+0.34u)} pd={2*(k*0.8u+0.34u)} ; series pair, 1.6x unit times k
xi1nb i1m rb vss vss sg13_lv_nmos w={k*0.8u} l=0.13u as={k*0.272p} ad={k*0.272p} ps={2*(k*0.8u+0.34u)} pd={2*(k*0.8u+0.34u)} ; series pair, 1.6x unit times k
xi1pa b a vdd vdd sg13_lv_pmos w={k*0.75u} l=0.13u as={k*0.255p} ad={k*0.255p} ps={2*(k*0.75u+0.34u)} pd={2*(k*0.75u+0.34u)} ; unit pmos times k
xi1pb b rb vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; clear pull-up, no timing
xk1pa k1p b vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak keeper, yields to the pass gate
xk1pb a cb k1p vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak keeper, yields to the pass gate
xk1nb a c k1n vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak keeper, yields to the pass gate
xk1na k1n b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak keeper, yields to the pass gate

* slave, open while clk is high; nor forces sq low on clear
xt2n b c sn vss sg13_lv_nmos w={k*0.5u} l=0.13u as={k*0.17p} ad={k*0.17p} ps={2*(k*0.5u+0.34u)} pd={2*(k*0.5u+0.34u)} ; unit pass gate times k
xt2p b cb sn vdd sg13_lv_pmos w={k*0.5u} l=0.13u as={k*0.17p} ad={k*0.17p} ps={2*(k*0.5u+0.34u)} pd={2*(k*0.5u+0.34u)} ; unit pass gate times k
xi2na sq sn vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; unit nmos
xi2nb sq rst vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; clear pull-down, no timing
xi2pb i2m rst vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; series pair, 2x unit pmos
xi2pa sq sn i2m vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; series pair, 2x unit pmos
xk2pa k2p sq vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak keeper, also sets sn on clear
xk2pb sn c k2p vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak keeper, also sets sn on clear
xk2nb sn cb k2n vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak keeper, yields to the pass gate
xk2na k2n sq vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak keeper, yields to the pass gate

* outputs
xqn q sn vss vss sg13_lv_nmos w={wo} l=0.13u as={wo*0.34u} ad={wo*0.34u} ps={2*(wo+0.34u)} pd={2*(wo+0.34u)} ; set per instance for the load
xqp q sn vdd vdd sg13_lv_pmos w={1.5*wo} l=0.13u as={1.5*wo*0.34u} ad={1.5*wo*0.34u} ps={2*(1.5*wo+0.34u)} pd={2*(1.5*wo+0.34u)} ; 1.5x nmos balances edges
xqbn qb sq vss vss sg13_lv_nmos w={wo} l=0.13u as={wo*0.34u} ad={wo*0.34u} ps={2*(wo+0.34u)} pd={2*(wo+0.34u)} ; set per instance for the load
xqbp qb sq vdd vdd sg13_lv_pmos w={1.5*wo} l=0.13u as={1.5*wo*0.34u} ad={1.5*wo*0.34u} ps={2*(1.5*wo+0.34u)} pd={2*(1.5*wo+0.34u)} ; 1.5x nmos balances edges
.ends

* rising-edge flip-flop with asynchronous clear on the caller's clock phases (c rises with the clock edge, cb is its
* complement, one small inverter later); both slave nodes are outputs, sp true and sn inverted, for a path that cannot
* wait for an output inverter, and mt is the master's value
.subckt gate_dffr_phased d c cb rst sp sn mt vdd vss k=1
xrbn rb rst vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; static, small
xrbp rb rst vdd vdd sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u ; static, small

* master, open while c is low; nand forces b high on clear
xt1n d cb a vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; unit pass gate
xt1p d c a vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; unit pass gate
xi1na b a i1m vss sg13_lv_nmos w={k*0.8u} l=0.13u as={k*0.272p} ad={k*0.272p} ps={2*(k*0.8u+0.34u)} pd={2*(k*0.8u+0.34u)} ; series pair, 1.6x unit times k
xi1nb i1m rb vss vss sg13_lv_nmos w={k*0.8u} l=0.13u as={k*0.272p} ad={k*0.272p} ps={2*(k*0.8u+0.34u)} pd={2*(k*0.8u+0.34u)} ; series pair, 1.6x unit times k
xi1pa b a vdd vdd sg13_lv_pmos w={k*0.75u} l=0.13u as={k*0.255p} ad={k*0.255p} ps={2*(k*0.75u+0.34u)} pd={2*(k*0.75u+0.34u)} ; unit pmos times k
xi1pb b rb vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; clear pull-up, no timing
xk1pa k1p b vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak keeper, yields to the pass gate
xk1pb a cb k1p vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak keeper, yields to the pass gate
xk1nb a c k1n vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak keeper, yields to the pass gate
xk1na k1n b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak keeper, yields to the pass gate
xi3 b mt vdd vss gate_inv wn={k*0.5u} wp={k*0.75u} ; unit times k, drives the second slave

* slave, open while c is high; nor forces sq low on clear
xt2n b c sn vss sg13_lv_nmos w={k*0.5u} l=0.13u as={k*0.17p} ad={k*0.17p} ps={2*(k*0.5u+0.34u)} pd={2*(k*0.5u+0.34u)} ; unit pass gate times k
xt2p b cb sn vdd sg13_lv_pmos w={k*0.5u} l=0.13u as={k*0.17p} ad={k*0.17p} ps={2*(k*0.5u+0.34u)} pd={2*(k*0.5u+0.34u)} ; unit pass gate times k
xt3n mt c sp vss sg13_lv_nmos w={k*0.5u} l=0.13u as={k*0.17p} ad={k*0.17p} ps={2*(k*0.5u+0.34u)} pd={2*(k*0.5u+0.34u)} ; unit pass gate times k
xt3p mt cb sp vdd sg13_lv_pmos w={k*0.5u} l=0.13u as={k*0.17p} ad={k*0.17p} ps={2*(k*0.5u+0.34u)} pd={2*(k*0.5u+0.34u)} ; unit pass gate times k
xi2na sq sn vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; unit nmos
xi2nb sq rst vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; clear pull-down, no timing
xi2pb i2m rst vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; series pair, 2x unit pmos
xi2pa sq sn i2m vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; series pair, 2x unit pmos
xk2pa k2p sq vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak keeper, also sets sn on clear
xk2pb sn c k2p vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak keeper, also sets sn on clear
xk2nb sn cb k2n vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak keeper, yields to the pass gate
xk2na k2n sq vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak keeper, yields to the pass gate
xk3n sp sn vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; long, holds sp from sn and yields to the pass gate
xk3p sp sn vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; long, holds sp from sn and yields to the pass gate
.ends

* latch, open while c is low (cb high), using the caller's clock phases
.subckt gate_latch d c cb q vdd vss
xtn d cb a vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; unit pass gate
xtp d c a vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; unit pass gate
xin b a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; unit
xip b a vdd vdd sg13_lv_pmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u ; unit
xkpa kp b vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak keeper, yields to the pass gate
xkpb a cb kp vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak keeper, yields to the pass gate
xknb a c kn vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak keeper, yields to the pass gate
xkna kn b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak keeper, yields to the pass gate
xon q b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; unit output
xop q b vdd vdd sg13_lv_pmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u ; unit output
.ends

* one binary-weighted trim load: pmos switch (the trimmed node falls from vdd), plate reset to vdd while off
.subckt gate_trimload node con conb vdd vss wt=0.8u wc=1u
xsw node conb plate vdd sg13_lv_pmos w={wt} l=0.13u as={wt*0.34u} ad={wt*0.34u} ps={2*(wt+0.34u)} pd={2*(wt+0.34u)} ; weight x unit, keeps switch RC below the node fall time
xrs plate con vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small, holds a disconnected plate at the idle level
xcap vss plate vss vss sg13_lv_nmos w={wc} l=1u as={wc*0.34u} ad={wc*0.34u} ps={2*(wc+0.34u)} pd={2*(wc+0.34u)} ; inversion-mode load, weight x unit, L 1u for area
.ends

* gated strobe path: split input stage, weak first-edge footer into switched loads, cal_en clock
.subckt gate_strobe dqs clk cal gc gst fc3 fc2 fc1 fc0 out vdd vss
* first-edge flag f, set once n1a starts to fall while the gate is open, fb = not((f + nd) * gst * gc)
* f switches the strong footer in, so n1a snaps down and the delayed edge leaves as sharp as the others. The flag is cleared by
* gc (a missing strobe closes gc first) and by the latch state gst, which drops at every close, even when the next open_late
* follows at once and gc stays high across it.
xnd n1a nd vdd vss gate_inv wn=0.3u wp=1.5u ; skewed, trips early on a falling n1a, light load
xfna fb f fm vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; stack of three, 4x unit, flag loop speed
xfnb fb nd fm vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; stack of three, 4x unit, flag loop speed
xfnc fm gst fm2 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; stack of three, 4x unit, flag loop speed
xfnd fm2 gc vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; stack of three, 4x unit, flag loop speed
xfpa fp f vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; series pair, 2x unit
xfpb fb nd fp vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; series pair, 2x unit
xfpc fb gst vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; clears the flag soon after the latch closes
xfpd fb gc vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; clears the flag soon after gc falls
xfi fb f vdd vss gate_inv wn=2u wp=3u ; 7u footer and the flag keeper
cw_f f vss 2f ; local wire

* fall-side input stage, n1 = not(dqs*gc + clk*cal)
xn1a n1 dqs n1m vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u ; into the 4u output nmos at fan-out 2, inverter table
xn1b n1m gc vss vss sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u ; static footer at 2x so the stack costs little
xn1c n1 clk n1k vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; cal_en clock only
xn1d n1k cal vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; cal_en clock only
xp1c n1t cal vdd vdd sg13_lv_pmos w=9u l=0.13u as=3.06p ad=3.06p ps=18.68u pd=18.68u ; static, 2x so the series pair costs little
xp1d n1t clk vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; cal_en clock only
xp1a n1 dqs n1t vdd sg13_lv_pmos w=4.5u l=0.13u as=1.53p ad=1.53p ps=9.68u pd=9.68u ; sets the output fall, matched to the rise in the gate bench
xp1b n1 gc n1t vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds n1 high while closed
cw_n1 n1 vss 2f ; local wire

* rise-side input stage, n1a = not(dqs*(f + gc) + clk*cal); before the first edge only the weak gc footer pulls n1a down, into the trim loads
xnaa n1a dqs nam vss sg13_lv_nmos w=3.5u l=0.13u as=1.19p ad=1.19p ps=7.68u pd=7.68u ; into the 5u output pmos at fan-out 2, inverter table
xnae nam f vss vss sg13_lv_nmos w=7u l=0.13u as=2.38p ad=2.38p ps=14.68u pd=14.68u ; strong footer after the first edge, 2x so the stack costs little
xnag nam gc vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; weak footer, sets the trim step with the unit load
xnac n1a clk nak vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; cal_en clock only
xnad nak cal vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; cal_en clock only
xpac nat cal vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; static, 2x the dqs pmos
xpad nat clk vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; cal_en clock only
xpaa n1a dqs nat vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; turns the output pmos off ahead of the fall
xpae nae f nat vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds n1a high while closed
xpag n1a gc nae vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds n1a high while closed
cw_n1a n1a vss 2f ; local wire

* output stage
xon out n1 vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 10 fF line input, wire and junctions at fan-out 2
xopa out n1a vdd vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u ; 1.25x the nmos, rise matched to the fall in the gate bench
xoh out n1a vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; holds the output low while the first edge waits

* first-edge trim loads on n1a, binary weighted; connected while no edge has passed, so they sit at n1a's idle level when the gate opens
xswen f cal swen vdd vss gate_nor2
xsn0 fc0 swen swb0 vdd vss gate_nand2 wn=1u wp=1u ; switch gate up to 4u, closes before the preamble
xsn1 fc1 swen swb1 vdd vss gate_nand2 wn=1u wp=1u ; switch gate up to 4u, closes before the preamble
xsn2 fc2 swen swb2 vdd vss gate_nand2 wn=1u wp=1u ; switch gate up to 4u, closes before the preamble
xsn3 fc3 swen swb3 vdd vss gate_nand2 wn=1u wp=1u ; switch gate up to 4u, closes before the preamble
xsp0 swb0 sw0 vdd vss gate_inv
xsp1 swb1 sw1 vdd vss gate_inv
xsp2 swb2 sw2 vdd vss gate_inv
xsp3 swb3 sw3 vdd vss gate_inv
xl0 n1a sw0 swb0 vdd vss gate_trimload wt=0.5u wc=0.9u ; unit: about 10 fF for a 17 ps step at tt behind the 1u footer
xl1 n1a sw1 swb1 vdd vss gate_trimload wt=1u wc=1.8u ; 2x unit
xl2 n1a sw2 swb2 vdd vss gate_trimload wt=2u wc=3.6u ; 4x unit
xl3 n1a sw3 swb3 vdd vss gate_trimload wt=4u wc=7.2u ; 8x unit
.ends

* DQS gate
.subckt gate dqs_in clk800 rd_start rd_phase1 rd_phase0 coarse3 coarse2 coarse1 coarse0 gcode_in8 gcode_in7 gcode_in6 gcode_in5 gcode_in4 gcode_in3 gcode_in2 gcode_in1 gcode_in0 dcode_in7 dcode_in6 dcode_in5 dcode_in4 dcode_in3 dcode_in2 dcode_in1 dcode_in0 fcode_in3 fcode_in2 fcode_in1 fcode_in0 gate_train frame_rst cal_en open_late open_early dqs_gated gate_sample missing gcode8 gcode7 gcode6 gcode5 gcode4 gcode3 gcode2 gcode1 gcode0 dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 vdd vss

* clock gate: clk800 reaches the placement flip-flops only while a read is in flight or cal_en is high
* The enable latch is open while clk800 is low, so a rd_start launched just after an edge starts the clock at the next one.
xen1 rd_start run cal_en enb vdd vss gate_nor3
xen2 enb en vdd vss gate_inv
xckl clk800 ckl vdd vss gate_inv wn=0.3u wp=0.45u ; latch phase only, small load on clk800
xenl en clk800 ckl enl vdd vss gate_latch
xck1 clk800 enl ckb vdd vss gate_nand2 wn=2u wp=2u ; series pair at 2x, fan-out 4 into the second stage
xck2 ckb ck vdd vss gate_inv wn=4u wp=6u ; 23 flip-flop clocks and the code clock gate, about 85 fF
cw_ck ck vss 20f ; clock net across 23 flip-flops

* run counter: cleared by each captured read, stops the clock 25 edges later, after the longest placement (21 edges)
xrun0 rb0 ck runclr r0 rb0 rs0 vdd vss gate_dffr
xrun1 rb1 rb0 runclr r1 rb1 rs1 vdd vss gate_dffr
xrun2 rb2 rb1 runclr r2 rb2 rs2 vdd vss gate_dffr
xrun3 rb3 rb2 runclr r3 rb3 rs3 vdd vss gate_dffr
xrun4 rb4 rb3 runclr r4 rb4 rs4 vdd vss gate_dffr
xrunt r4 r3 run vdd vss gate_nand2
* frame_rst also clears the counter, so that the clock runs long enough to flush whatever the register held at power-up,
* and the logic holds frame_rst until that pulse's open_late has passed, so the latch stays closed
xrunc st1 st2b frame_rst runclrb vdd vss gate_aoi21
xrunci runclrb runclr vdd vss gate_inv wn=1u wp=1.5u ; five flip-flop clears, about 15 fF

* open_late buffers
xolf1 open_late olfb vdd vss gate_inv wn=3u wp=4.5u ; opening path, 9u enable pull-up and the second stage, about 40 fF
xolf2 olfb olf vdd vss gate_inv wn=3u wp=4.5u ; latch, sample and first-edge code flip-flops
cw_olf olf vss 3f ; short net, six flip-flops and the latch
xolfc olf olfc vdd vss gate_inv wn=1u wp=1.5u ; second phase of the four first-edge code flip-flops, about 10 fF
xol1 open_late olb vdd vss gate_inv wn=0.5u wp=0.75u ; unit, small load on gate_delay
xol2 olb ol vdd vss gate_inv wn=2u wp=3u ; eight code flip-flop clocks, about 30 fF
cw_ol ol vss 10f ; net across eight code flip-flops

* read capture and rising-edge detect
* rd_start goes through six inverters, about the clock buffer delay, so that the capture window opens before the clk800 edge
* and a rd_start launched just after the previous edge is never taken by that edge
xrd1 rd_start rd1 vdd vss gate_inv
xrd2 rd1 rd2 vdd vss gate_inv
xrd3 rd2 rd3 vdd vss gate_inv
xrd4 rd3 rd4 vdd vss gate_inv
xrd5 rd4 rd5 vdd vss gate_inv
xrd6 rd5 rsd vdd vss gate_inv
xcap1 rsd ck st1 st1b vdd vss gate_dff
xcap2 st1 ck st2 st2b vdd vss gate_dff
xdet st1b st2 det vdd vss gate_nor2

* rd_phase delay
xph1 det ck ph1 ph1b vdd vss gate_dff
xph2 ph1 ck ph2 ph2b vdd vss gate_dff
xph3 ph2 ck ph3 ph3b vdd vss gate_dff

* rd_phase tap select
xpi1 rd_phase1 rp1b vdd vss gate_inv
xpi0 rd_phase0 rp0b vdd vss gate_inv
xsel0 rd_phase1 rd_phase0 sel0 vdd vss gate_nor2
xsel1 rd_phase1 rp0b sel1 vdd vss gate_nor2
xsel2 rp1b rd_phase0 sel2 vdd vss gate_nor2
xsel3 rp1b rp0b sel3 vdd vss gate_nor2
xtap01 sel0 det sel1 ph1 tap01 vdd vss gate_aoi22
xtap23 sel2 ph2 sel3 ph3 tap23 vdd vss gate_aoi22
xtap tap01 tap23 inj vdd vss gate_nand2
xinjb inj injb vdd vss gate_inv wn=1u wp=1.5u ; four decoder inputs
cw_injb injb vss 3f ; runs to four decoders

* coarse predecode, upper pair and lower pair gated by the pulse
xci3 coarse3 c3b vdd vss gate_inv
xci2 coarse2 c2b vdd vss gate_inv
xci1 coarse1 c1b vdd vss gate_inv
xci0 coarse0 c0b vdd vss gate_inv
xhi0 coarse3 coarse2 hi0 vdd vss gate_nor2
xhi1 coarse3 c2b hi1 vdd vss gate_nor2
xhi2 c3b coarse2 hi2 vdd vss gate_nor2
xhi3 c3b c2b hi3 vdd vss gate_nor2
xlo0 injb coarse1 coarse0 lo0 vdd vss gate_nor3
xlo1 injb coarse1 c0b lo1 vdd vss gate_nor3
xlo2 injb c1b coarse0 lo2 vdd vss gate_nor3
xlo3 injb c1b c0b lo3 vdd vss gate_nor3
cw_hi0 hi0 vss 3f ; runs to four stages
cw_hi1 hi1 vss 3f ; runs to four stages
cw_hi2 hi2 vss 3f ; runs to four stages
cw_hi3 hi3 vss 3f ; runs to four stages
cw_lo0 lo0 vss 3f ; runs to four stages
cw_lo1 lo1 vss 3f ; runs to four stages
cw_lo2 lo2 vss 3f ; runs to four stages
cw_lo3 lo3 vss 3f ; runs to four stages

* coarse section: stage j takes the pulse when coarse = 15 - j, flip-flop qb is the stage output
xx0 hi3 lo3 x0 vdd vss gate_nand2
xc0 x0 ck cn0 c0 vdd vss gate_dff
xx1 hi3 lo2 c0 x1 vdd vss gate_aoi21
xc1 x1 ck cn1 c1 vdd vss gate_dff
xx2 hi3 lo1 c1 x2 vdd vss gate_aoi21
xc2 x2 ck cn2 c2 vdd vss gate_dff
xx3 hi3 lo0 c2 x3 vdd vss gate_aoi21
xc3 x3 ck cn3 c3 vdd vss gate_dff
xx4 hi2 lo3 c3 x4 vdd vss gate_aoi21
xc4 x4 ck cn4 c4 vdd vss gate_dff
xx5 hi2 lo2 c4 x5 vdd vss gate_aoi21
xc5 x5 ck cn5 c5 vdd vss gate_dff
xx6 hi2 lo1 c5 x6 vdd vss gate_aoi21
xc6 x6 ck cn6 c6 vdd vss gate_dff
xx7 hi2 lo0 c6 x7 vdd vss gate_aoi21
xc7 x7 ck cn7 c7 vdd vss gate_dff
xx8 hi1 lo3 c7 x8 vdd vss gate_aoi21
xc8 x8 ck cn8 c8 vdd vss gate_dff
xx9 hi1 lo2 c8 x9 vdd vss gate_aoi21
xc9 x9 ck cn9 c9 vdd vss gate_dff
xx10 hi1 lo1 c9 x10 vdd vss gate_aoi21
xc10 x10 ck cn10 c10 vdd vss gate_dff
xx11 hi1 lo0 c10 x11 vdd vss gate_aoi21
xc11 x11 ck cn11 c11 vdd vss gate_dff
xx12 hi0 lo3 c11 x12 vdd vss gate_aoi21
xc12 x12 ck cn12 c12 vdd vss gate_dff
xx13 hi0 lo2 c12 x13 vdd vss gate_aoi21
xc13 x13 ck cn13 c13 vdd vss gate_dff
xx14 hi0 lo1 c13 x14 vdd vss gate_aoi21
xc14 x14 ck cn14 c14 vdd vss gate_dff
xx15 hi0 lo0 c14 x15 vdd vss gate_aoi21
xc15 x15 ck cn15 c15 vdd vss gate_dff

* fixed end stage and open_early
xc16 c15 ck c16 c16b vdd vss gate_dff wo=1u ; drives the output inverter
xoe c16b open_early vdd vss gate_inv wn=2u wp=3u ; gate_delay input and wire, about 20 fF

* gate fine code, loaded on the edge that moves the pulse into the end stage; its clock is gated, so the nine
* flip-flops only switch on that edge
xge1 x15 gen vdd vss gate_inv
xgel gen ck ckb genl vdd vss gate_latch
xgck1 ck genl gckb vdd vss gate_nand2 wn=1u wp=1u ; fan-out 5 into the clock driver
xgck2 gckb gck vdd vss gate_inv wn=2u wp=3u ; nine flip-flop clocks, about 30 fF
cw_gck gck vss 5f ; net across nine flip-flops
xgr8 gcode_in8 gck gcode8 gqb8 vdd vss gate_dff wo=1u ; code line to gate_delay
xgr7 gcode_in7 gck gcode7 gqb7 vdd vss gate_dff wo=1u ; code line to gate_delay
xgr6 gcode_in6 gck gcode6 gqb6 vdd vss gate_dff wo=1u ; code line to gate_delay
xgr5 gcode_in5 gck gcode5 gqb5 vdd vss gate_dff wo=1u ; code line to gate_delay
xgr4 gcode_in4 gck gcode4 gqb4 vdd vss gate_dff wo=1u ; code line to gate_delay
xgr3 gcode_in3 gck gcode3 gqb3 vdd vss gate_dff wo=1u ; code line to gate_delay
xgr2 gcode_in2 gck gcode2 gqb2 vdd vss gate_dff wo=1u ; code line to gate_delay
xgr1 gcode_in1 gck gcode1 gqb1 vdd vss gate_dff wo=1u ; code line to gate_delay
xgr0 gcode_in0 gck gcode0 gqb0 vdd vss gate_dff wo=1u ; code line to gate_delay

* DQS and first-edge codes, gate_sample, loaded on open_late
xdc7 dcode_in7 ol dcode7 dcb7 vdd vss gate_dff wo=1u ; code line to dqs_delay
xdc6 dcode_in6 ol dcode6 dcb6 vdd vss gate_dff wo=1u ; code line to dqs_delay
xdc5 dcode_in5 ol dcode5 dcb5 vdd vss gate_dff wo=1u ; code line to dqs_delay
xdc4 dcode_in4 ol dcode4 dcb4 vdd vss gate_dff wo=1u ; code line to dqs_delay
xdc3 dcode_in3 ol dcode3 dcb3 vdd vss gate_dff wo=1u ; code line to dqs_delay
xdc2 dcode_in2 ol dcode2 dcb2 vdd vss gate_dff wo=1u ; code line to dqs_delay
xdc1 dcode_in1 ol dcode1 dcb1 vdd vss gate_dff wo=1u ; code line to dqs_delay
xdc0 dcode_in0 ol dcode0 dcb0 vdd vss gate_dff wo=1u ; code line to dqs_delay
xfc3 fcode_in3 olf olfc vss fc3 fcb3 fcm3 vdd vss gate_dffr_phased k=2 ; trim switches straight from the slave, so the loads are in place before the preamble
xfc2 fcode_in2 olf olfc vss fc2 fcb2 fcm2 vdd vss gate_dffr_phased k=2 ; trim switches straight from the slave, so the loads are in place before the preamble
xfc1 fcode_in1 olf olfc vss fc1 fcb1 fcm1 vdd vss gate_dffr_phased k=2 ; trim switches straight from the slave, so the loads are in place before the preamble
xfc0 fcode_in0 olf olfc vss fc0 fcb0 fcm0 vdd vss gate_dffr_phased k=2 ; trim switches straight from the slave, so the loads are in place before the preamble
xsmp dqs_in olf gate_sample smpb vdd vss gate_dff wo=1u ; output to the logic

* counter strobe buffer, so that dqs_in carries only the strobe stage, the r clock and gate_sample
xdin1 dqs_in dqsb vdd vss gate_inv wn=0.5u wp=0.75u ; unit, light on dqs_rx
xdin2 dqsb dqs vdd vss gate_inv wn=1u wp=1.5u ; counter clock gate

* gate latch: open while s differs from r; s toggles on open_late, r takes s on the 9th falling edge
xrs1 frame_rst gate_train rsrb vdd vss gate_nor2
xrs2 rsrb rsr vdd vss gate_inv wn=1u wp=1.5u ; clears three flip-flops
xls ds olf rsr sq sqb ssn vdd vss gate_dffr
xds sq mqb sqb missing ds vdd vss gate_aoi22
xlm dm olf frame_rst missing mqb msn vdd vss gate_dffr wo=1u ; output to the logic
* r runs on its own clock inverter from dqs_in and sees every falling edge; it holds while the counter is clear
xrck dqs_in rck vdd vss gate_inv wn=0.3u wp=1.2u ; trips high, so r and the close take the falling edge early
xrcb rck rcb vdd vss gate_inv wn=0.5u wp=0.75u ; r phase only, light so the two phases stay close
xlr dr rck rcb rsr rsp rsn rm vdd vss gate_dffr_phased k=2 ; closing path
xrmb rm rmb vdd vss gate_inv ; unit, settles while dqs is high
xdr s8 sqb s8b rsn dr vdd vss gate_aoi22 wn=0.5u wp=0.75u ; light on r's slave node

* closed = (s xnor r) + (s xnor r's master) * (dqs low)
* After the 9th rising edge r's master already holds s, so the 9th falling edge closes the latch two gates after the
* r clock inverter, while r's slave follows. Before that the master holds r and the second term adds nothing.
xgsts sq rsp sqb rsn gsts vdd vss gate_aoi22 wn=0.8u wp=1u ; s xor r from the slave nodes
xnext rck rm sq rmb sqb nextb vdd vss gate_aoai wn=2u wp=1u ; stack of three at 4x unit, the edge next to the output
xclosed gsts nextb closed vdd vss gate_nand2 wn=1u wp=3u ; pull-up at 3x unit, about 18 fF
cw_closed closed vss 2f ; short net
xgst closed gst vdd vss gate_inv wn=2u wp=1.5u ; closing fall at 4x unit into the strobe flag and the clear driver, about 15 fF
xcr gst crst vdd vss gate_inv wn=1.5u wp=2.25u ; five counter clears, about 20 fF
cw_crst crst vss 3f ; runs to five flip-flops
* missing check: dm = m + (s xor r)
xdm closed mqb dm vdd vss gate_nand2 wn=1.5u wp=0.75u ; one flip-flop input, series pair at 3x unit so dm falls with gst

* While open_late is high the enable shows the state the latch is about to take: opened if it was closed at the edge
* (held by the latch below) and neither missing, frame_rst nor gate_train is set; otherwise it shows the latch state.
* The raw open_late and its inverse select, so the enable rises one gate after olfb and never dips when open_late falls.
xgold closed olf olfb closedb vdd vss gate_latch_inv
xgok missing rsr gok vdd vss gate_nor2
xnextg gok gnextb vdd vss gate_inv wn=1u wp=1.5u ; fan-out 3 into the enable gate, static during open_late
xgc olfb gnextb closedb open_late closed gc vdd vss gate_oai32 wn=2u wpa=9u wpc=0.5u ; about 25 fF of enables behind a stack of three
cw_gc gc vss 3f ; runs to the strobe path and counter clocks

* falling-edge counter on the gated, undelayed strobe (Johnson, five stages, cleared while the latch is closed)
xdck dqs gc dck vdd vss gate_nand2 wn=1u wp=1.5u ; five flip-flop clocks
cw_dck dck vss 3f ; runs to five flip-flops
xj0 j4b dck crst j0 j0b j0sn vdd vss gate_dffr
xj1 j0 dck crst j1 j1b j1sn vdd vss gate_dffr
xj2 j1 dck crst j2 j2b j2sn vdd vss gate_dffr
xj3 j2 dck crst j3 j3b j3sn vdd vss gate_dffr
xj4 j3 dck crst j4 j4b j4sn vdd vss gate_dffr
xs8 j2 j3b s8 vdd vss gate_nor2
xs8b s8 s8b vdd vss gate_inv

* gated strobe
xstrobe dqs_in ck cal_en gc gst fc3 fc2 fc1 fc0 dqs_gated vdd vss gate_strobe
cw_dqs_in dqs_in vss 5f ; input route to the strobe stage, two inverters and the sample flip-flop
cw_dqs_gated dqs_gated vss 3f ; output route inside the block
.ends
