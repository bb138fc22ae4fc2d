* Taprill channel: transient cost of the DQ and DQS routes with ideal terminations

.include ../../channel/board.spice
.param supply=1.2

v_vddq vddq 0 {supply}

* DQ, PRBS7 from rank 0
v_dq source_dq 0 pwl(
+ 0p 1.2 80p 0 3750p 0 3830p 1.2 4375p 1.2 4455p 0 7500p 0 7580p 1.2 8750p 1.2 8830p 0
+ 11250p 0 11330p 1.2 11875p 1.2 11955p 0 12500p 0 12580p 1.2 13125p 1.2 13205p 0 15000p 0
+ 15080p 1.2 17500p 1.2 17580p 0 18750p 0 18830p 1.2 19375p 1.2 19455p 0 21250p 0 21330p 1.2
+ 21875p 1.2 21955p 0 22500p 0 22580p 1.2 23750p 1.2 23830p 0 25000p 0 25080p 1.2 26875p 1.2
+ 26955p 0 27500p 0 27580p 1.2 28125p 1.2 28205p 0 28750p 0 28830p 1.2 29375p 1.2 29455p 0 30625p 0
+ 30705p 1.2 33750p 1.2 33830p 0 34375p 0 34455p 1.2 35000p 1.2 35080p 0 37500p 0 37580p 1.2
+ 39375p 1.2 39455p 0 41250p 0 41330p 1.2 41875p 1.2 41955p 0 43125p 0 43205p 1.2 43750p 1.2
+ 43830p 0 45000p 0 45080p 1.2 46250p 1.2 46330p 0 46875p 0 46955p 1.2 48125p 1.2 48205p 0 48750p 0
+ 48830p 1.2 49375p 1.2 49455p 0 50000p 0 50080p 1.2 51250p 1.2 51330p 0 51875p 0 51955p 1.2
+ 54375p 1.2 54455p 0 55000p 0 55080p 1.2 56250p 1.2 56330p 0 58125p 0 58205p 1.2 59375p 1.2
+ 59455p 0 60000p 0 60080p 1.2 60625p 1.2 60705p 0 61875p 0 61955p 1.2 62500p 1.2 62580p 0 63125p 0
+ 63205p 1.2 65000p 1.2 65080p 0 65625p 0 65705p 1.2 67500p 1.2 67580p 0 68750p 0 68830p 1.2
+ 70000p 1.2 70080p 0 71250p 0 71330p 1.2 71875p 1.2 71955p 0 72500p 0 72580p 1.2 73125p 1.2
+ 73205p 0 73750p 0 73830p 1.2 74375p 1.2 74455p 0 75000p 0 75080p 1.2 79375p 1.2
+ ) r=0
r_driver_dq source_dq dram0_dq 34
r_odt_dq dram1_dq vddq 60
r_term_dq ctrl_dq vddq 40
x_dq ctrl_dq dram0_dq dram1_dq board_dq

* DQS, toggle from rank 0
v_dqs_t source_dqs_t 0 pulse(0 {supply} 0 80p 80p 545p 1250p)
v_dqs_c source_dqs_c 0 pulse({supply} 0 0 80p 80p 545p 1250p)
r_driver_dqs_t source_dqs_t dram0_dqs_t 34
r_driver_dqs_c source_dqs_c dram0_dqs_c 34
r_odt_dqs_t dram1_dqs_t vddq 60
r_odt_dqs_c dram1_dqs_c vddq 60
r_term_dqs_t ctrl_dqs_t vddq 40
r_term_dqs_c ctrl_dqs_c vddq 40
x_dqs ctrl_dqs_t ctrl_dqs_c dram0_dqs_t dram0_dqs_c dram1_dqs_t dram1_dqs_c board_dqs

.control
set num_threads=1
tran 5p 150n
rusage time
rusage tranpoints
meas tran dq_high max v(ctrl_dq) from=10n to=150n
meas tran dq_low min v(ctrl_dq) from=10n to=150n
let dqs_diff = v(ctrl_dqs_t) - v(ctrl_dqs_c)
meas tran dqs_high max dqs_diff from=10n to=150n
meas tran dqs_low min dqs_diff from=10n to=150n
.endc
.end
