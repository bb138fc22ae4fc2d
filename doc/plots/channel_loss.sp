* board insertion loss to each rank, ideal terminations
.include ../../channel/board.spice

* rank 0 drives: 34 ohm source at dram0, 60 ohm termination at dram1, 40 ohm at the controller
v_near near_src 0 dc 0 ac 1
r_near_source near_src near0 34
r_near_odt near1 0 60
r_near_term near_ctrl 0 40
x_near near_ctrl near0 near1 board_dq

* rank 1 drives
v_far far_src 0 dc 0 ac 1
r_far_source far_src far1 34
r_far_odt far0 0 60
r_far_term far_ctrl 0 40
x_far far_ctrl far0 far1 board_dq

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 300 10meg 3g
let near = db(v(near_ctrl)) - db(v(near_ctrl)[0])
let far = db(v(far_ctrl)) - db(v(far_ctrl)[0])
wrdata channel_loss.txt near far
.endc
.end
