* Taprill channel: rank 0 pulse and ac response of board_dq, ideal terminations

.include ../../channel/board.spice

* trapezoid of 625 ps between the 50% points, 50 ps edges, from 1 ns
v_source source 0 dc 0 ac 1 pulse(0 1 1n 50p 50p 575p 1)
r_driver source dram0 34
r_odt dram1 0 60
r_term ctrl 0 40
x_dq ctrl dram0 dram1 board_dq

.control
set num_threads=1
tran 1p 30n 0 1p
meas tran pulse_peak max v(ctrl)
linearize v(ctrl)
wrdata channel_fft_tran.txt v(ctrl)

* 2.5 MHz steps, so the inverse transform spans 400 ns
ac lin 8000 2.5meg 20g
wrdata channel_fft_ac.txt v(ctrl)
.endc
.end
