* supplies: the PHY, the VREF string, the terminations and the DRAMs apart
v_vdd vdd 0 {vdd}
v_ref vdd_ref 0 {vddq}
v_term vddq 0 {vddq}
v_dram vddq_dram 0 {vddq}

* logic inputs on the outputs
c_rq3 rq3 0 3f
c_rq2 rq2 0 3f
c_rq1 rq1 0 3f
c_rq0 rq0 0 3f
c_rwclk rwclk 0 5f
c_rfirst rfirst 0 3f
c_fq3 fq3 0 3f
c_fq2 fq2 0 3f
c_fq1 fq1 0 3f
c_fq0 fq0 0 3f
c_fwclk fwclk 0 5f
c_ffirst ffirst 0 3f
c_gate_sample gate_sample 0 3f
c_missing missing 0 3f
