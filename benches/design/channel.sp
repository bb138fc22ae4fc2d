* Taprill channel: insertion loss and flight time to each rank

.include ../../channel/board.spice

* DQ, rank 0 driving
v_dq_near source_dq_near 0 dc 0 ac 1
r_driver_dq_near source_dq_near dram0_dq_near 34
r_odt_dq_near dram1_dq_near 0 60
r_term_dq_near ctrl_dq_near 0 40
x_dq_near ctrl_dq_near dram0_dq_near dram1_dq_near board_dq

* DQ, rank 1 driving
v_dq_far source_dq_far 0 dc 0 ac 1
r_driver_dq_far source_dq_far dram1_dq_far 34
r_odt_dq_far dram0_dq_far 0 60
r_term_dq_far ctrl_dq_far 0 40
x_dq_far ctrl_dq_far dram0_dq_far dram1_dq_far board_dq

* DQS, rank 0 driving
v_dqs_near_t source_dqs_near_t 0 dc 0 ac 0.5
v_dqs_near_c source_dqs_near_c 0 dc 0 ac 0.5 180
r_driver_dqs_near_t source_dqs_near_t dram0_dqs_near_t 34
r_driver_dqs_near_c source_dqs_near_c dram0_dqs_near_c 34
r_odt_dqs_near_t dram1_dqs_near_t 0 60
r_odt_dqs_near_c dram1_dqs_near_c 0 60
r_term_dqs_near_t ctrl_dqs_near_t 0 40
r_term_dqs_near_c ctrl_dqs_near_c 0 40
x_dqs_near ctrl_dqs_near_t ctrl_dqs_near_c dram0_dqs_near_t dram0_dqs_near_c
+ dram1_dqs_near_t dram1_dqs_near_c board_dqs

* DQS, rank 1 driving
v_dqs_far_t source_dqs_far_t 0 dc 0 ac 0.5
v_dqs_far_c source_dqs_far_c 0 dc 0 ac 0.5 180
r_driver_dqs_far_t source_dqs_far_t dram1_dqs_far_t 34
r_driver_dqs_far_c source_dqs_far_c dram1_dqs_far_c 34
r_odt_dqs_far_t dram0_dqs_far_t 0 60
r_odt_dqs_far_c dram0_dqs_far_c 0 60
r_term_dqs_far_t ctrl_dqs_far_t 0 40
r_term_dqs_far_c ctrl_dqs_far_c 0 40
x_dqs_far ctrl_dqs_far_t ctrl_dqs_far_c dram0_dqs_far_t dram0_dqs_far_c
+ dram1_dqs_far_t dram1_dqs_far_c board_dqs

.control
set num_threads=1
ac dec 200 1k 4g

let h_dq_near = v(ctrl_dq_near)
let h_dq_far = v(ctrl_dq_far)
let h_dqs_near = v(ctrl_dqs_near_t) - v(ctrl_dqs_near_c)
let h_dqs_far = v(ctrl_dqs_far_t) - v(ctrl_dqs_far_c)
let db_dq_near = db(h_dq_near)
let db_dq_far = db(h_dq_far)
let db_dqs_near = db(h_dqs_near)
let db_dqs_far = db(h_dqs_far)
let phase_dq_near = cph(h_dq_near)
let phase_dq_far = cph(h_dq_far)
let phase_dqs_near = cph(h_dqs_near)
let phase_dqs_far = cph(h_dqs_far)

* loss at 0.8 GHz against dc
meas ac dc_dq_near find db_dq_near at=1k
meas ac hf_dq_near find db_dq_near at=0.8g
meas ac dc_dq_far find db_dq_far at=1k
meas ac hf_dq_far find db_dq_far at=0.8g
meas ac dc_dqs_near find db_dqs_near at=1k
meas ac hf_dqs_near find db_dqs_near at=0.8g
meas ac dc_dqs_far find db_dqs_far at=1k
meas ac hf_dqs_far find db_dqs_far at=0.8g

* flight time, phase delay at 0.8 GHz
meas ac phase_near find phase_dq_near at=0.8g
meas ac phase_far find phase_dq_far at=0.8g
meas ac phase_dqs_near find phase_dqs_near at=0.8g
meas ac phase_dqs_far find phase_dqs_far at=0.8g

let loss_near_db = dc_dq_near - hf_dq_near
let loss_far_db = dc_dq_far - hf_dq_far
let loss_dqs_near_db = dc_dqs_near - hf_dqs_near
let loss_dqs_far_db = dc_dqs_far - hf_dqs_far
let flight_near_ps = -phase_near/(2*pi*0.8g)*1e12
let flight_far_ps = -phase_far/(2*pi*0.8g)*1e12
let flight_dqs_near_ps = -phase_dqs_near/(2*pi*0.8g)*1e12
let flight_dqs_far_ps = -phase_dqs_far/(2*pi*0.8g)*1e12
print loss_near_db loss_far_db loss_dqs_near_db loss_dqs_far_db
print flight_near_ps flight_far_ps flight_dqs_near_ps flight_dqs_far_ps

* DQ loss against frequency, for the loss plot
set wr_singlescale
set wr_vecnames
let near = db_dq_near - dc_dq_near
let far = db_dq_far - dc_dq_far
wrdata channel_loss.txt near far
.endc
.end
