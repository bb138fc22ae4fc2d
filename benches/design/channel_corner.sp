* Taprill channel: insertion loss to each rank through the DRAM drivers

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param supply=1.2
.temp 25

* legs on for 34 ohm: 7 at tt, 8 at slow, 6 at fast
.param legs_on=7

.include ../../channel/board.spice
.include ../../channel/dram.spice

v_vddq vddq 0 {supply}

* The driving DRAM holds its pull-down on, and its ground, gates and bulk move
* together with the ac source, which so becomes its Thevenin voltage.
v_dq_near ground_dq_near 0 dc 0 ac 1
v_gate_dq_near gate_dq_near ground_dq_near {supply}
x_dq_near ctrl_dq_near dram0_dq_near dram1_dq_near board_dq
r_term_dq_near ctrl_dq_near vddq 40
x_dq_near_rank0 dram0_dq_near vddq gate_dq_near ground_dq_near vddq ground_dq_near dram_pod legs={legs_on}
x_dq_near_rank1 dram1_dq_near vddq 0 vddq vddq 0 dram_pod legs={legs_on}

v_dq_far ground_dq_far 0 dc 0 ac 1
v_gate_dq_far gate_dq_far ground_dq_far {supply}
x_dq_far ctrl_dq_far dram0_dq_far dram1_dq_far board_dq
r_term_dq_far ctrl_dq_far vddq 40
x_dq_far_rank0 dram0_dq_far vddq 0 vddq vddq 0 dram_pod legs={legs_on}
x_dq_far_rank1 dram1_dq_far vddq gate_dq_far ground_dq_far vddq ground_dq_far dram_pod legs={legs_on}

* DQS, both legs driven low with opposite ac
v_dqs_near_t ground_dqs_near_t 0 dc 0 ac 0.5
v_dqs_near_c ground_dqs_near_c 0 dc 0 ac 0.5 180
v_gate_dqs_near_t gate_dqs_near_t ground_dqs_near_t {supply}
v_gate_dqs_near_c gate_dqs_near_c ground_dqs_near_c {supply}
x_dqs_near ctrl_dqs_near_t ctrl_dqs_near_c dram0_dqs_near_t dram0_dqs_near_c
+ dram1_dqs_near_t dram1_dqs_near_c board_dqs
r_term_dqs_near_t ctrl_dqs_near_t vddq 40
r_term_dqs_near_c ctrl_dqs_near_c vddq 40
x_dqs_near_rank0_t dram0_dqs_near_t vddq gate_dqs_near_t ground_dqs_near_t vddq ground_dqs_near_t dram_pod legs={legs_on}
x_dqs_near_rank0_c dram0_dqs_near_c vddq gate_dqs_near_c ground_dqs_near_c vddq ground_dqs_near_c dram_pod legs={legs_on}
x_dqs_near_rank1_t dram1_dqs_near_t vddq 0 vddq vddq 0 dram_pod legs={legs_on}
x_dqs_near_rank1_c dram1_dqs_near_c vddq 0 vddq vddq 0 dram_pod legs={legs_on}

v_dqs_far_t ground_dqs_far_t 0 dc 0 ac 0.5
v_dqs_far_c ground_dqs_far_c 0 dc 0 ac 0.5 180
v_gate_dqs_far_t gate_dqs_far_t ground_dqs_far_t {supply}
v_gate_dqs_far_c gate_dqs_far_c ground_dqs_far_c {supply}
x_dqs_far ctrl_dqs_far_t ctrl_dqs_far_c dram0_dqs_far_t dram0_dqs_far_c
+ dram1_dqs_far_t dram1_dqs_far_c board_dqs
r_term_dqs_far_t ctrl_dqs_far_t vddq 40
r_term_dqs_far_c ctrl_dqs_far_c vddq 40
x_dqs_far_rank0_t dram0_dqs_far_t vddq 0 vddq vddq 0 dram_pod legs={legs_on}
x_dqs_far_rank0_c dram0_dqs_far_c vddq 0 vddq vddq 0 dram_pod legs={legs_on}
x_dqs_far_rank1_t dram1_dqs_far_t vddq gate_dqs_far_t ground_dqs_far_t vddq ground_dqs_far_t dram_pod legs={legs_on}
x_dqs_far_rank1_c dram1_dqs_far_c vddq gate_dqs_far_c ground_dqs_far_c vddq ground_dqs_far_c dram_pod legs={legs_on}

.control
set num_threads=1
ac dec 200 1k 4g
let db_dq_near = db(v(ctrl_dq_near))
let db_dq_far = db(v(ctrl_dq_far))
let db_dqs_near = db(v(ctrl_dqs_near_t) - v(ctrl_dqs_near_c))
let db_dqs_far = db(v(ctrl_dqs_far_t) - v(ctrl_dqs_far_c))
meas ac dc_dq_near find db_dq_near at=1k
meas ac hf_dq_near find db_dq_near at=0.8g
meas ac dc_dq_far find db_dq_far at=1k
meas ac hf_dq_far find db_dq_far at=0.8g
meas ac dc_dqs_near find db_dqs_near at=1k
meas ac hf_dqs_near find db_dqs_near at=0.8g
meas ac dc_dqs_far find db_dqs_far at=1k
meas ac hf_dqs_far find db_dqs_far at=0.8g
let loss_near_db = dc_dq_near - hf_dq_near
let loss_far_db = dc_dq_far - hf_dq_far
let loss_dqs_near_db = dc_dqs_near - hf_dqs_near
let loss_dqs_far_db = dc_dqs_far - hf_dqs_far
let gain_dc_near_db = dc_dq_near
let gain_dc_far_db = dc_dq_far
print loss_near_db loss_far_db loss_dqs_near_db loss_dqs_far_db gain_dc_near_db gain_dc_far_db
.endc
.end
