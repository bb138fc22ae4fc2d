* CTLE step settling: a 100 mV pad step at the pad's low and middle levels with the lane's load

* corner (slow: mos_ss res_wcs cap_wcs 1.14 V 125 C, fast: mos_ff res_bcs cap_bcs 1.26 V -40 C)
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 25
.param vsup=1.2
.include ../../analog/ctle.spice
.include ../../analog/slicer_pair.spice
.include ../../analog/strobe_buf.spice

* Levels are near the lowest ratios to VDDQ that the ctle bench finds, at slow.
.param level_low=0.56
.param level_mid=0.78
.param step=0.1
.param step_time=10n

* supplies, VDDQ equal to VDD as at every corner
vsupply vdd 0 {vsup}
vdd_load vdd_load 0 {vsup}

* pads, 20 ohm for the DRAM pull-down against the termination, 200 fF of pad and 20 fF of wire
vpad_low source_low 0 pwl(0 {level_low*vsup} {step_time} {level_low*vsup} {step_time+50p} {level_low*vsup+step})
rpad_low source_low pad_low 20
cpad_low pad_low 0 220f
vpad_mid source_mid 0 pwl(0 {level_mid*vsup} {step_time} {level_mid*vsup} {step_time+50p} {level_mid*vsup+step})
rpad_mid source_mid pad_mid 20
cpad_mid pad_mid 0 220f

* trained VREF at the middle level, through the DAC's source impedance
vref_dac vref_dac 0 {level_mid*vsup}
rvref vref_dac vref 2k
cvref vref 0 2p

* devices under test, mission mode
vcal cal_in 0 0
rcal cal_in cal_en 200
xdut_low pad_low vref cal_en outp_low outn_low vdd 0 ctle
xdut_mid pad_mid vref cal_en outp_mid outn_mid vdd 0 ctle

* lane load: wires, the rise slicer deciding and the fall slicer in reset
vstrobe strobe_source 0 {vsup}
rstrobe strobe_source strobe 150
xstrobe_buf strobe clk clkb vdd_load 0 strobe_buf
cw_clk clk 0 10f
cw_clkb clkb 0 10f
cw_ctle_p_low outp_low 0 8f
cw_ctle_n_low outn_low 0 8f
xslicers_low outp_low outn_low clk clkb 0 0 0 0 0 0 0 0 0 0 0 0 rise_q_low rise_qb_low fall_q_low fall_qb_low vdd_load 0 slicer_pair
cw_ctle_p_mid outp_mid 0 8f
cw_ctle_n_mid outn_mid 0 8f
xslicers_mid outp_mid outn_mid clk clkb 0 0 0 0 0 0 0 0 0 0 0 0 rise_q_mid rise_qb_mid fall_q_mid fall_qb_mid vdd_load 0 slicer_pair

.control
set num_threads=1
tran 10p 90n

* settling error 6 ns after the step, against the output's change at 80 ns
foreach level low mid
  let out = v(outp_$level) - v(outn_$level)
  let before = -999
  let after = -999
  let final = -999
  meas tran before find out at=9.9n
  meas tran after find out at=16n
  meas tran final find out at=90n
  if before < -900 | after < -900 | final < -900
    echo "error: no output level around the step at the $level level"
    quit 1
  end
  let error = abs(after - final)/abs(final - before)*100
  set error_$level = "$&error"
  let change = (final - before)*1000
  set change_$level = "$&change"
end

let settle_error_low_pct = $error_low
let settle_error_mid_pct = $error_mid
let output_step_low_mv = $change_low
let output_step_mid_mv = $change_mid

echo
print output_step_low_mv output_step_mid_mv
print settle_error_low_pct settle_error_mid_pct
rusage all
.endc
.end
