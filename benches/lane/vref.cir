v_vdd vdd 0 {vdd}
v_ref vdd_ref 0 {vddq}
xvref vref vref_code5 vref_code4 vref_code3 vref_code2 vref_code1 vref_code0 vdd_ref vdd 0 vref_gen
c_vref vref 0 10f
