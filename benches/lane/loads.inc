* input capacitance of the next stage, where a characterisation run leaves that stage out
.param load_gate_dqs_in=40f       ; gate input as seen by dqs_rx
.param load_dqs_delay_in=10f      ; dqs_delay input as seen by the gate
.param load_gate_open_late=5f     ; gate open_late input as seen by gate_delay
.param load_demux_clk=3.4f        ; demux4 clock input
.param load_code_input=3f         ; a delay line's code input
