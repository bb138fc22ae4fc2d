* Taprill board channel: DQ trace and DQS pair, controller to two DIMM slots

* route lengths in cm
* The DIMM in slot 1 routes its DRAM 6.5 cm from the connector. The 1 cm between
* the slots alone would leave the ranks about 0.3 dB apart, not 3 dB.
.param board_length_main=8 board_length_slots=1
.param board_length_stub0=1.5 board_length_stub1=6.5

* line per cm, 40 ohm and 66.7 ps/cm at 0.8 GHz
.param board_line_l=2.668n board_line_c=1.6675p

* loss per cm: dc copper, skin at 1 GHz, dielectric conductance at 1 GHz
* The loss is about ten times that of a plain FR-4 trace of this length, so that
* it stands in for the connectors, vias and packages that are not drawn.
.param board_copper=0.1 board_skin=3.3 board_dielectric=1.65m

* DQS pair: 40 ohm odd mode, 49 ohm even mode, coupling of the lumped inductors
.param board_pair_coupling=0.1 board_pair_k=0.8

* one lossy cell, loss lumped in front of a lossless delay
.subckt board_cell a b len=1
.param rs={board_skin*len} gd={board_dielectric*len}
.param lt={len*board_line_l - 0.132n*rs} ct={len*board_line_c - 0.2998n*gd}

* skin branch
r_copper a s1 {board_copper*len}            ; dc resistance of the trace
r_skin1 s1 s2 {0.27445*rs}                  ; sqrt(f) fit, corner 26.6 MHz
l_skin1 s1 s2 {0.27445*rs*5.9833n}
r_skin2 s2 s3 {0.44038*rs}                  ; sqrt(f) fit, corner 266 MHz
l_skin2 s2 s3 {0.44038*rs*0.59833n}
r_skin3 s3 m {1.51515*rs}                   ; sqrt(f) fit, corner 2 GHz
l_skin3 s3 m {1.51515*rs*0.079577n}

* dielectric branch
r_dielectric1 m d1 {1/(0.061000*gd)}        ; G proportional to f, corner 35.5 MHz
c_dielectric1 d1 0 {0.061000*gd*4.4832n}
r_dielectric2 m d2 {1/(0.49932*gd)}         ; G proportional to f, corner 355 MHz
c_dielectric2 d2 0 {0.49932*gd*0.44832n}
r_dielectric3 m d3 {1/(6.1519*gd)}          ; G proportional to f, corner 3.55 GHz
c_dielectric3 d3 0 {6.1519*gd*0.044832n}

* The internal inductance and the rung capacitance at 0.8 GHz are taken out of
* the delay line, so that the cell keeps 40 ohm and 66.7 ps/cm there.
t_delay m 0 b 0 z0={sqrt(lt/ct)} td={sqrt(lt*ct)} rel=10
.ends board_cell

* one cell of the coupled pair
.subckt board_pair_cell at ac bt bc len=1
.param rs={board_skin*len} gd={board_dielectric*len}
.param lc={len*board_line_l*board_pair_coupling/((1-board_pair_coupling)*board_pair_k)}
.param lt={len*board_line_l - lc*(1-board_pair_k) - 0.132n*rs}
.param ct={len*board_line_c*(1-board_pair_coupling)/(1+board_pair_coupling) - 0.2998n*gd}
.param cm={len*board_line_c*board_pair_coupling/(1+board_pair_coupling)}

* skin branch, true leg
r_copper_t at st1 {board_copper*len}        ; dc resistance of the trace
r_skin1_t st1 st2 {0.27445*rs}              ; sqrt(f) fit, corner 26.6 MHz
l_skin1_t st1 st2 {0.27445*rs*5.9833n}
r_skin2_t st2 st3 {0.44038*rs}              ; sqrt(f) fit, corner 266 MHz
l_skin2_t st2 st3 {0.44038*rs*0.59833n}
r_skin3_t st3 mt {1.51515*rs}               ; sqrt(f) fit, corner 2 GHz
l_skin3_t st3 mt {1.51515*rs*0.079577n}

* skin branch, complement leg
r_copper_c ac sc1 {board_copper*len}        ; dc resistance of the trace
r_skin1_c sc1 sc2 {0.27445*rs}              ; sqrt(f) fit, corner 26.6 MHz
l_skin1_c sc1 sc2 {0.27445*rs*5.9833n}
r_skin2_c sc2 sc3 {0.44038*rs}              ; sqrt(f) fit, corner 266 MHz
l_skin2_c sc2 sc3 {0.44038*rs*0.59833n}
r_skin3_c sc3 mc {1.51515*rs}               ; sqrt(f) fit, corner 2 GHz
l_skin3_c sc3 mc {1.51515*rs*0.079577n}

* dielectric branch, true leg
r_dielectric1_t mt dt1 {1/(0.061000*gd)}    ; G proportional to f, corner 35.5 MHz
c_dielectric1_t dt1 0 {0.061000*gd*4.4832n}
r_dielectric2_t mt dt2 {1/(0.49932*gd)}     ; G proportional to f, corner 355 MHz
c_dielectric2_t dt2 0 {0.49932*gd*0.44832n}
r_dielectric3_t mt dt3 {1/(6.1519*gd)}      ; G proportional to f, corner 3.55 GHz
c_dielectric3_t dt3 0 {6.1519*gd*0.044832n}

* dielectric branch, complement leg
r_dielectric1_c mc dc1 {1/(0.061000*gd)}    ; G proportional to f, corner 35.5 MHz
c_dielectric1_c dc1 0 {0.061000*gd*4.4832n}
r_dielectric2_c mc dc2 {1/(0.49932*gd)}     ; G proportional to f, corner 355 MHz
c_dielectric2_c dc2 0 {0.49932*gd*0.44832n}
r_dielectric3_c mc dc3 {1/(6.1519*gd)}      ; G proportional to f, corner 3.55 GHz
c_dielectric3_c dc3 0 {6.1519*gd*0.044832n}

* mutual capacitance, split across the delay
c_mutual_in mt mc {cm/2}                    ; half the pair's mutual C
c_mutual_out xt xc {cm/2}                   ; half the pair's mutual C

* delay lines, even-mode C less the lumped parts
t_delay_t mt 0 xt 0 z0={sqrt(lt/ct)} td={sqrt(lt*ct)} rel=10
t_delay_c mc 0 xc 0 z0={sqrt(lt/ct)} td={sqrt(lt*ct)} rel=10

* mutual inductance
* The lumped inductors are coupled by 0.8 so that they add little self inductance
* to the odd mode, which the delay lines already carry.
l_mutual_t xt bt {lc}
l_mutual_c xc bc {lc}
k_mutual l_mutual_t l_mutual_c {board_pair_k}
.ends board_pair_cell

* DQ route
.subckt board_dq ctrl dram0 dram1
c_pad_ctrl ctrl 0 200f                      ; controller pad
c_pad_dram0 dram0 0 250f                    ; DRAM pad, rank 0
c_pad_dram1 dram1 0 250f                    ; DRAM pad, rank 1

* controller to slot 0
x_main1 ctrl n1 board_cell len={board_length_main/4}
x_main2 n1 n2 board_cell len={board_length_main/4}
x_main3 n2 n3 board_cell len={board_length_main/4}
x_main4 n3 slot0 board_cell len={board_length_main/4}

* slot 0 to slot 1
x_slots slot0 slot1 board_cell len={board_length_slots}

* stubs, slot to DRAM pad
x_stub0 slot0 dram0 board_cell len={board_length_stub0}
x_stub1a slot1 s1 board_cell len={board_length_stub1/3}
x_stub1b s1 s2 board_cell len={board_length_stub1/3}
x_stub1c s2 dram1 board_cell len={board_length_stub1/3}
.ends board_dq

* DQS route, same cells as a coupled pair
.subckt board_dqs ctrl_t ctrl_c dram0_t dram0_c dram1_t dram1_c
c_pad_ctrl_t ctrl_t 0 200f                  ; controller pad
c_pad_ctrl_c ctrl_c 0 200f                  ; controller pad
c_pad_dram0_t dram0_t 0 250f                ; DRAM pad, rank 0
c_pad_dram0_c dram0_c 0 250f                ; DRAM pad, rank 0
c_pad_dram1_t dram1_t 0 250f                ; DRAM pad, rank 1
c_pad_dram1_c dram1_c 0 250f                ; DRAM pad, rank 1

* controller to slot 0
x_main1 ctrl_t ctrl_c n1t n1c board_pair_cell len={board_length_main/4}
x_main2 n1t n1c n2t n2c board_pair_cell len={board_length_main/4}
x_main3 n2t n2c n3t n3c board_pair_cell len={board_length_main/4}
x_main4 n3t n3c slot0t slot0c board_pair_cell len={board_length_main/4}

* slot 0 to slot 1
x_slots slot0t slot0c slot1t slot1c board_pair_cell len={board_length_slots}

* stubs, slot to DRAM pad
x_stub0 slot0t slot0c dram0_t dram0_c board_pair_cell len={board_length_stub0}
x_stub1a slot1t slot1c s1t s1c board_pair_cell len={board_length_stub1/3}
x_stub1b s1t s1c s2t s2c board_pair_cell len={board_length_stub1/3}
x_stub1c s2t s2c dram1_t dram1_c board_pair_cell len={board_length_stub1/3}
.ends board_dqs

* DQ route with one DIMM in slot 0; slot 1 is empty, so the trace between the slots ends open
.subckt board_dq_one ctrl dram0
c_pad_ctrl ctrl 0 200f                      ; controller pad
c_pad_dram0 dram0 0 250f                    ; DRAM pad, rank 0

* controller to slot 0
x_main1 ctrl n1 board_cell len={board_length_main/4}
x_main2 n1 n2 board_cell len={board_length_main/4}
x_main3 n2 n3 board_cell len={board_length_main/4}
x_main4 n3 slot0 board_cell len={board_length_main/4}

* slot 0 to the empty slot 1
x_slots slot0 slot1 board_cell len={board_length_slots}

* stub, slot to DRAM pad
x_stub0 slot0 dram0 board_cell len={board_length_stub0}
.ends board_dq_one
