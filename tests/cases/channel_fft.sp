* rank 0 pulse and ac response of the DQ route, ideal terminations
.include @ROOT@/channel/board.spice

* trapezoid of 625 ps between the 50% points, 50 ps edges, from 1 ns
v_source source 0 dc 0 ac 1 pulse(0 1 1n 50p 50p 575p 1)
r_driver source dram0 34
r_odt dram1 0 60
r_term ctrl 0 40
x_dq ctrl dram0 dram1 board_dq

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p 20n 0 1p
linearize v(ctrl)
wrdata tran.txt v(ctrl)
ac lin 8000 2.5meg 20g
let re = real(v(ctrl))
let im = imag(v(ctrl))
wrdata ac.txt re im
.endc
.end
