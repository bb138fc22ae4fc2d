* CTLE testbench: gain, boost and headroom at the pad's levels with the lane's load
* The corner sets vdd and vddq, so the deck defines neither.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../analog/ctle.spice
.include ../../analog/dq_term.spice
.include ../../analog/slicer_pair.spice
.include ../../analog/strobe_buf.spice
.include ../../channel/board.spice
.include ../../channel/dram.spice

* The impedance calibration below overrides this leg count before any measurement.
.param dram_legs=7

* supplies
vsupply vdd 0 {vdd}
vsupply_one vdd_one 0 {vdd}
vdd_load vdd_load 0 {vdd}
vtermination vddq 0 {vddq}
vdram vddq_dram 0 {vddq}
vodt_on odt_on 0 {vdd}
vodt_off odt_off 0 0

* DRAM impedance calibration, one pull-down of each leg count with its pad at VDDQ/2
vcal_pad6 cal_pad6 0 {vddq/2}
vcal_pad7 cal_pad7 0 {vddq/2}
vcal_pad8 cal_pad8 0 {vddq/2}
xcal6 cal_pad6 vddq_dram vddq_dram 0 vddq_dram 0 dram_pod legs=6
xcal7 cal_pad7 vddq_dram vddq_dram 0 vddq_dram 0 dram_pod legs=7
xcal8 cal_pad8 vddq_dram vddq_dram 0 vddq_dram 0 dram_pod legs=8

* Two DIMMs of one rank each: rank 1 drives, rank 0 terminates.
* The driving DRAM holds its pull-down on, and its ground, gates and bulk move with the
* stimulus, which so sets the pad level (0 gives the low level, VDDQ the high one) and
* carries the ac signal.
vstimulus ground_drive 0 dc 0 ac 1
vgate_drive gate_drive ground_drive {vddq}
vdram_drive vddq_drive ground_drive {vddq}
xboard pad dram0 dram1 board_dq
xrank0 dram0 vddq_dram 0 vddq_dram vddq_dram 0 dram_pod legs={dram_legs}
xrank1 dram1 vddq_drive gate_drive ground_drive vddq_drive ground_drive dram_pod legs={dram_legs}
xterm pad odt_on odt_off vddq vdd 0 dq_term
cw_dq pad 0 20f

* trained VREF at the middle level, through the DAC's source impedance
vref_dac vref_dac 0 {0.79*vddq}
rvref vref_dac vref 2k
cvref vref 0 2p

* device under test
vcal cal_in 0 0
rcal cal_in cal_en 200
vsense_in pad pad_in 0
xdut pad_in vref cal_en outp outn vdd 0 ctle

* lane load: wires, the rise slicer deciding and the fall slicer in reset
cw_ctle_p outp 0 8f
cw_ctle_n outn 0 8f
vstrobe strobe_source 0 {vdd}
rstrobe strobe_source strobe 150
xstrobe_buf strobe clk clkb vdd_load 0 strobe_buf
cw_clk clk 0 10f
cw_clkb clkb 0 10f
cdemux_clk clk 0 3.4f
cdemux_clkb clkb 0 3.4f
xslicers outp outn clk clkb 0 0 0 0 0 0 0 0 0 0 0 0 rise_q rise_qb fall_q fall_qb vdd_load 0 slicer_pair
cw_rise_q rise_q 0 3f
cw_fall_q fall_q 0 3f

* One DIMM of one rank in slot 0, slot 1 empty, one-rank termination on.
* No channel deck sets this up, so the route is built here from the board's own cells.
vstimulus_one ground_one 0 dc 0 ac 1
vgate_one gate_one ground_one {vddq}
vdram_one vddq_one ground_one {vddq}
xmain1_one pad_one n1_one board_cell len={board_length_main/4}
xmain2_one n1_one n2_one board_cell len={board_length_main/4}
xmain3_one n2_one n3_one board_cell len={board_length_main/4}
xmain4_one n3_one slot0_one board_cell len={board_length_main/4}
xslots_one slot0_one slot1_one board_cell len={board_length_slots}
xstub0_one slot0_one dram0_one board_cell len={board_length_stub0}
cpad_ctrl_one pad_one 0 200f
cpad_dram_one dram0_one 0 250f
xrank0_one dram0_one vddq_one gate_one ground_one vddq_one ground_one dram_pod legs={dram_legs}
vodt_one odt_one_en 0 {vdd}
xterm_one pad_one odt_on odt_one_en vddq vdd 0 dq_term
cw_dq_one pad_one 0 20f
vref_dac_one vref_dac_one 0 {0.79*vddq}
rvref_one vref_dac_one vref_one 2k
cvref_one vref_one 0 2p
rcal_one cal_in cal_en_one 200
xdut_one pad_one vref_one cal_en_one outp_one outn_one vdd_one 0 ctle
cw_ctle_p_one outp_one 0 8f
cw_ctle_n_one outn_one 0 8f
xstrobe_buf_one strobe clk_one clkb_one vdd_load 0 strobe_buf
cw_clk_one clk_one 0 10f
cw_clkb_one clkb_one 0 10f
cdemux_clk_one clk_one 0 3.4f
cdemux_clkb_one clkb_one 0 3.4f
xslicers_one outp_one outn_one clk_one clkb_one 0 0 0 0 0 0 0 0 0 0 0 0 rise_q_one rise_qb_one fall_q_one fall_qb_one vdd_load 0 slicer_pair
cw_rise_q_one rise_q_one 0 3f
cw_fall_q_one fall_q_one 0 3f

.control
set num_threads=1
set failures = 0

* DRAM impedance calibration: the leg count nearest 34 ohm
op
let vq = v(vddq)
let r6 = vq/2/abs(i(vcal_pad6))
let r7 = vq/2/abs(i(vcal_pad7))
let r8 = vq/2/abs(i(vcal_pad8))
let legs = 6
let r_driver = r6
if abs(r7 - 34) < abs(r_driver - 34)
  let legs = 7
  let r_driver = r7
end
if abs(r8 - 34) < abs(r_driver - 34)
  let legs = 8
  let r_driver = r8
end
set legs = "$&legs"
set r_driver = "$&r_driver"
alterparam dram_legs = $legs
reset

* pad levels: low with the pull-down on, high at VDDQ, middle by one secant step
op
let value = v(vddq)
set vq = "$&value"
let value = v(vddq)/2
set half = "$&value"
let value = v(vdd)
set supply = "$&value"
set pad_low = "$&v(pad)"
set pad_low_one = "$&v(pad_one)"
alter vodt_one dc = 0
op
set level_one_off = "$&v(pad_one)"
alter vodt_one dc = $supply
alter vstimulus dc = $vq
alter vstimulus_one dc = $vq
op
set pad_high = "$&v(pad)"
set pad_high_one = "$&v(pad_one)"
alter vstimulus dc = $half
alter vstimulus_one dc = $half
op
let target = ($pad_low + $pad_high)/2
let target_one = ($pad_low_one + $pad_high_one)/2
let ground = $half + (target - v(pad))*$vq/($pad_high - $pad_low)
let ground_one = $half + (target_one - v(pad_one))*$vq/($pad_high_one - $pad_low_one)
set ground_mid = "$&ground"
set ground_mid_one = "$&ground_one"
alter vref_dac dc = $&target
alter vref_dac_one dc = $&target_one

* operating point and ac at the low, middle and high levels
* results are kept as variables named by level, 0 low, 1 middle, 2 high
set level = 0
foreach ground 0 $ground_mid $vq
  alter vstimulus dc = $ground
  op
  let value = v(pad)/$vq
  set level_$level = "$&value"
  let value = (v(outp) + v(outn))/2
  set out_cm_$level = "$&value"
  let value = max(v(outp), v(outn))
  set out_top_$level = "$&value"
  let value = min(v(outp), v(outn))
  set out_bottom_$level = "$&value"
  let value = -i(vsupply)*1000
  set current_$level = "$&value"
  * vsat is the model's own Vds - Vdsat
  let margin = min(@n.xdut.xpair_dq.nsg13_lv_nmos[vsat], @n.xdut.xpair_ref.nsg13_lv_nmos[vsat])
  let margin = min(margin, min(@n.xdut.xtail_dq.nsg13_lv_nmos[vsat], @n.xdut.xtail_ref.nsg13_lv_nmos[vsat]))
  let value = margin*1000
  set headroom_$level = "$&value"
  ac dec 20 1e6 1e10
  let gain_db = db(mag(v(outp) - v(outn))/mag(v(pad)))
  let dc_db = -999
  let hf_db = -999
  meas ac dc_db find gain_db at=1e6
  meas ac hf_db find gain_db at=0.8e9
  if dc_db < -900 | hf_db < -900
    let count = $failures + 1
    set failures = "$&count"
  end
  let value = 10^(dc_db/20)
  set dc_gain_$level = "$&value"
  let value = hf_db - dc_db
  set boost_$level = "$&value"
  let switch_db = db(mag(v(xdut.gate_dq))/mag(v(pad)))
  let switch_level = 999
  meas ac switch_level find switch_db at=0.8e9
  if switch_level > 900
    let count = $failures + 1
    set failures = "$&count"
  end
  set switch_$level = "$&switch_level"
  let value = $level + 1
  set level = "$&value"
end

* input capacitance at the middle level
alter vstimulus dc = $ground_mid
op
ac dec 20 1e6 1e10
let input_femtofarad = imag(i(vsense_in)/v(pad_in))/(2*pi*frequency)*1e15
let input_cap = -999
meas ac input_cap find input_femtofarad at=0.8e9
if input_cap < -900
  let count = $failures + 1
  set failures = "$&count"
end
set input_cap = "$&input_cap"

* output noise at the middle level, termination and DRAM included
noise v(outp,outn) vstimulus dec 20 1e6 2e10
let total = onoise_total*1000
set noise_total = "$&total"

* calibration mode: zero input, the CTLE's own offset, isolation from the pad
alter vcal dc = $supply
op
let offset = (v(outp) - v(outn))*1000
set cal_offset = "$&offset"
ac dec 10 1e6 1e10
let leak_db = db(mag(v(outp) - v(outn))/mag(v(pad)))
let isolation = 999
meas ac isolation find leak_db at=0.8e9
if isolation > 900
  let count = $failures + 1
  set failures = "$&count"
end
set cal_isolation = "$&isolation"
alter vcal dc = 0

* one-rank mode at its own low level, VREF at its own middle level
alter vstimulus dc = 0
alter vstimulus_one dc = 0
op
let level = v(pad_one)/$vq
set level_one = "$&level"
let level = v(vref_one)/$vq
set vref_one = "$&level"
let out_cm = (v(outp_one) + v(outn_one))/2
set out_cm_one = "$&out_cm"
let margin = min(@n.xdut_one.xpair_dq.nsg13_lv_nmos[vsat], @n.xdut_one.xpair_ref.nsg13_lv_nmos[vsat])
let margin = min(margin, min(@n.xdut_one.xtail_dq.nsg13_lv_nmos[vsat], @n.xdut_one.xtail_ref.nsg13_lv_nmos[vsat]))
let headroom = margin*1000
set headroom_one = "$&headroom"
ac dec 20 1e6 1e10
let gain_db = db(mag(v(outp_one) - v(outn_one))/mag(v(pad_one)))
let dc_db = -999
let hf_db = -999
meas ac dc_db find gain_db at=1e6
meas ac hf_db find gain_db at=0.8e9
if dc_db < -900 | hf_db < -900
  let count = $failures + 1
  set failures = "$&count"
end
let dc_gain_one = 10^(dc_db/20)
let boost_db_one = hf_db - dc_db

* figures
let level_low_ratio = $level_0
let level_mid_ratio = $level_1
let dc_gain_low = $dc_gain_0
let dc_gain_mid = $dc_gain_1
let dc_gain_high = $dc_gain_2
let gain_spread = max(abs(dc_gain_low/dc_gain_mid - 1), abs(dc_gain_high/dc_gain_mid - 1))
let boost_db_low = $boost_0
let boost_db_mid = $boost_1
let boost_db_high = $boost_2
let boost_db = min(boost_db_low, min(boost_db_mid, boost_db_high))
let headroom_low_mv = $headroom_0
let headroom_mid_mv = $headroom_1
let headroom_high_mv = $headroom_2
let headroom_mv = min(headroom_low_mv, min(headroom_mid_mv, headroom_high_mv))
let out_cm_low = $out_cm_0
let out_cm_mid = $out_cm_1
let out_cm_high = $out_cm_2
let out_max = max($out_top_0, max($out_top_1, $out_top_2))
let out_min = min($out_bottom_0, min($out_bottom_1, $out_bottom_2))
let supply_ma = max($current_0, max($current_1, $current_2))
let switch_loss_db = min($switch_0, min($switch_1, $switch_2))
let input_cap_ff = $input_cap
let output_noise_mv = $noise_total
let cal_offset_mv = $cal_offset
let cal_isolation_db = $cal_isolation
let level_one_ratio = $level_one
let level_one_off_ratio = $level_one_off/$vq
let vref_one_ratio = $vref_one
let out_cm_one = $out_cm_one
let headroom_one_mv = $headroom_one
let dram_legs = $legs
let dram_pull_down_ohm = $r_driver
let failures = $failures
* A failed measure fails every row rather than leaving an old value in a figure.
if failures > 0
  let gain_spread = 999
  let boost_db = -999
  let headroom_mv = -999
end

echo
print dram_legs dram_pull_down_ohm level_low_ratio level_mid_ratio
print dc_gain_low dc_gain_mid dc_gain_high gain_spread
print boost_db_low boost_db_mid boost_db_high boost_db
print headroom_low_mv headroom_mid_mv headroom_high_mv headroom_mv
print out_cm_low out_cm_mid out_cm_high out_max out_min supply_ma
print switch_loss_db input_cap_ff
print output_noise_mv
print cal_offset_mv cal_isolation_db
print level_one_ratio level_one_off_ratio vref_one_ratio out_cm_one
print dc_gain_one boost_db_one headroom_one_mv
print failures
rusage all
.endc
.end
