# Taprill logic constraints
source /opt/signoff/sdc.tcl

# clocks
# clk_i is clk800 divided by 4 in the controller's own divider, so every clk_i edge meets a clk800 edge.
create_clock -name clk_i -period 5.0 [get_ports clk_i]
create_clock -name clk800 -period 1.25

# Each demux raises its word clock once for each four strobe periods of a burst, and the pulse ends
# on its own or at the next strobe edge. The strobe comes from the DRAM, so the word clocks are
# asynchronous to clk_i and to each other. The high time is the narrowest pulse of the demux4
# design deck (0.989 ns at fast), and the word FIFOs write on the fall.
create_clock -name wclk_rise -period 5.0 -waveform {0.0 0.98} [get_ports rise_wclk_i]
create_clock -name wclk_fall -period 5.0 -waveform {0.0 0.98} [get_ports fall_wclk_i]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks {clk_i wclk_rise wclk_fall}]
}

set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [delete_from_list [all_inputs] [get_ports {clk_i rise_wclk_i fall_wclk_i}]]
set_load 0.010 [all_outputs]

# Port budgets count from the mean arrival of clk_i at the registers, which is where the
# controller is expected to align its own clock.
set controller [at_mean_arrival clk_i]

# clk800 at the gate is aligned with the same mean arrival. The flow holds both corners in one
# session, and there the fast corner's arrival stands for both. With the slow one, hold repair
# at fast put about 1.5 ns of delay cells on the code outputs, which then left 0.08 ns of setup
# slack at slow. The fast one only makes setup at slow stricter than it is.
if {[catch {mean_clock_arrival clk_i} clk800_latency]} {
  set clk800_latency [mean_clock_arrival clk_i fast]
}
set_clock_latency $clk800_latency [get_clocks clk800]

# register bus, reset and status on the controller's side
set controller_inputs [get_ports {rst_ni reg_req_i reg_we_i reg_addr_i* reg_wdata_i*}]
set controller_outputs [get_ports {reg_rdata_o* rdata_o* rdata_valid_o train_done_o train_fail_o}]
set_input_delay {*}$controller -max 1.0 $controller_inputs
set_input_delay {*}$controller -min 0.0 $controller_inputs
set_output_delay {*}$controller -max 1.0 $controller_outputs
set_output_delay {*}$controller -min 0.0 $controller_outputs

# lane controls that change only between training steps or while the strobe is idle
set lane_controls [get_ports {rd_rank_o* vref_code_o* trim_rise_o* trim_fall_o* odt_one_o cal_en_o gate_train_o frame_rst_o}]
set_output_delay {*}$controller -max 1.0 $lane_controls
set_output_delay {*}$controller -min 0.0 $lane_controls

# read start into the gate's shift register
# The gate captures rd_start on the first clk800 edge after the clk_i edge that launched it, and
# never on that edge itself, so the default one-tCK setup and same-edge hold checks are the real
# ones. The 0.15 ns covers the capture flop's setup less its six-inverter input delay.
set_output_delay -clock clk800 -max 0.15 [get_ports rd_start_o]
set_output_delay -clock clk800 -min -0.05 [get_ports rd_start_o]

# read phase, coarse slot and codes into the gate
set placement_outputs [get_ports {rd_phase_o* coarse_o* gate_code_o* dqs_code_o* first_code_o*}]
set_output_delay -clock clk800 -max 0.15 $placement_outputs
set_output_delay -clock clk800 -min -0.05 $placement_outputs

# rd_phase and the coarse code select the tap only when the start pulse leaves the capture flops,
# from the second clk800 edge after rd_start on, and the codes are loaded later still. All of them
# hold until the next read, at least two clk_i cycles on, so setup gets two tCK and hold stays at
# the launching edge.
set_multicycle_path -setup -end 2 -to $placement_outputs
set_multicycle_path -hold -end 1 -to $placement_outputs

# demux words
# Each demux loads its word register on the rising word clock, and in the demux4 design deck the
# word changes 0.123 ns (fast) to 0.345 ns (slow) after that edge and holds until the next rise.
# The delays count from the rise, so setup and hold are checked at the falling-edge flops.
set_input_delay -clock wclk_rise -max 0.35 [get_ports {rise_word_i* rise_first_i}]
set_input_delay -clock wclk_rise -min 0.12 [get_ports {rise_word_i* rise_first_i}]
set_input_delay -clock wclk_fall -max 0.35 [get_ports {fall_word_i* fall_first_i}]
set_input_delay -clock wclk_fall -min 0.12 [get_ports {fall_word_i* fall_first_i}]

# word FIFO crossing
# The Gray write pointer reaches clk_i through two flops, and a word is read only after its pointer
# has passed them. Pointer bits and words are bounded to one clk_i period so that no word is read
# before it settles and the pointer bits never arrive a cycle apart.
set_max_delay -ignore_clock_latency 5.0 -from [get_clocks {wclk_rise wclk_fall}] -to [get_clocks clk_i]
set_false_path -hold -from [get_clocks {wclk_rise wclk_fall}] -to [get_clocks clk_i]

# The write side's reset comes from clk_i. The flush that drives it is applied only while the strobe
# is idle, so no word clock edge comes near its release, and a bound of one period is enough.
set_max_delay -ignore_clock_latency 5.0 -from [get_clocks clk_i] -to [get_clocks {wclk_rise wclk_fall}]
set_false_path -hold -from [get_clocks clk_i] -to [get_clocks {wclk_rise wclk_fall}]

# gate_sample and missing come from the strobe side and enter through two-flop synchronisers.
set_input_delay -clock clk_i 0.0 [get_ports {gate_sample_i missing_i}]
set_max_delay -ignore_clock_latency 2.0 -from [get_ports {gate_sample_i missing_i}]
set_false_path -hold -from [get_ports {gate_sample_i missing_i}]
