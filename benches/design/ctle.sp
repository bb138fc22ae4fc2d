* CTLE design bench
.param vdd=1.2 vddq=1.2
.param level_high={vddq} level_low={0.2*vddq}
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../analog/ctle.spice

* Stand-in board section, 40 ohm and 80 ps, with skin and dielectric loss rungs.
* Twelve sections give about 9 dB at 0.8 GHz (far rank), eight about 6 dB (near rank).
.subckt channel_section a b
lline a skin_in 1.7n
lskin skin_in skin_out 1.5n
rskin skin_in skin_out 8
rseries skin_out b 0.25
cline b 0 1.3p
rdielectric b dielectric 300
cdielectric dielectric 0 0.7p
.ends channel_section

* supplies and vref
vsupply vdd 0 {vdd}
vsupply_tran vdd_tran 0 {vdd}
vtermination vddq 0 {vddq}
vref_dac vref_dac 0 {0.8*vddq}
vcal cal_in 0 0

* ac path: pad at 0.8 x vddq from a 40 ohm source against the termination
vdrive drive 0 {0.6*vddq} ac 1
rdrive drive pad 40
xterm vddq pad 0 rppd w=20u l=2.8u
cpad pad 0 200f
rvref vref_dac vref 2k
cvref vref 0 2p
rcal cal_in cal_en 200
vsense_in pad pad_in 0
xdut pad_in vref cal_en outp outn vdd 0 ctle
cw_load_outp outp 0 20f
cw_load_outn outn 0 20f

* PRBS7 POD source: 1 pulls to vddq, 0 to 0.2 x vddq, through 40 ohm
vprbs_far prbs_far 0 ac 1 pwl(
+ 0p {level_high} 625p {level_high} 685p {level_low} 4375p {level_low} 4435p {level_high} 5000p {level_high}
+ 5060p {level_low} 8125p {level_low} 8185p {level_high} 9375p {level_high} 9435p {level_low} 11875p {level_low}
+ 11935p {level_high} 12500p {level_high} 12560p {level_low} 13125p {level_low} 13185p {level_high} 13750p {level_high}
+ 13810p {level_low} 15625p {level_low} 15685p {level_high} 18125p {level_high} 18185p {level_low} 19375p {level_low}
+ 19435p {level_high} 20000p {level_high} 20060p {level_low} 21875p {level_low} 21935p {level_high} 22500p {level_high}
+ 22560p {level_low} 23125p {level_low} 23185p {level_high} 24375p {level_high} 24435p {level_low} 25625p {level_low}
+ 25685p {level_high} 27500p {level_high} 27560p {level_low} 28125p {level_low} 28185p {level_high} 28750p {level_high}
+ 28810p {level_low} 29375p {level_low} 29435p {level_high} 30000p {level_high} 30060p {level_low} 31250p {level_low}
+ 31310p {level_high} 34375p {level_high} 34435p {level_low} 35000p {level_low} 35060p {level_high} 35625p {level_high}
+ 35685p {level_low} 38125p {level_low} 38185p {level_high} 40000p {level_high} 40060p {level_low} 41875p {level_low}
+ 41935p {level_high} 42500p {level_high} 42560p {level_low} 43750p {level_low} 43810p {level_high} 44375p {level_high}
+ 44435p {level_low} 45625p {level_low} 45685p {level_high} 46875p {level_high} 46935p {level_low} 47500p {level_low}
+ 47560p {level_high} 48750p {level_high} 48810p {level_low} 49375p {level_low} 49435p {level_high} 50000p {level_high}
+ 50060p {level_low} 50625p {level_low} 50685p {level_high} 51875p {level_high} 51935p {level_low} 52500p {level_low}
+ 52560p {level_high} 55000p {level_high} 55060p {level_low} 55625p {level_low} 55685p {level_high} 56875p {level_high}
+ 56935p {level_low} 58750p {level_low} 58810p {level_high} 60000p {level_high} 60060p {level_low} 60625p {level_low}
+ 60685p {level_high} 61250p {level_high} 61310p {level_low} 62500p {level_low} 62560p {level_high} 63125p {level_high}
+ 63185p {level_low} 63750p {level_low} 63810p {level_high} 65625p {level_high} 65685p {level_low} 66250p {level_low}
+ 66310p {level_high} 68125p {level_high} 68185p {level_low} 69375p {level_low} 69435p {level_high} 70625p {level_high}
+ 70685p {level_low} 71875p {level_low} 71935p {level_high} 72500p {level_high} 72560p {level_low} 73125p {level_low}
+ 73185p {level_high} 73750p {level_high} 73810p {level_low} 74375p {level_low} 74435p {level_high} 75000p {level_high}
+ 75060p {level_low} 75625p {level_low} 75685p {level_high} 79375p {level_high}
+ ) r=0
rprbs_far prbs_far line_far0 40
xfar1 line_far0 line_far1 channel_section
xfar2 line_far1 line_far2 channel_section
xfar3 line_far2 line_far3 channel_section
xfar4 line_far3 line_far4 channel_section
xfar5 line_far4 line_far5 channel_section
xfar6 line_far5 line_far6 channel_section
xfar7 line_far6 line_far7 channel_section
xfar8 line_far7 line_far8 channel_section
xfar9 line_far8 line_far9 channel_section
xfar10 line_far9 line_far10 channel_section
xfar11 line_far10 line_far11 channel_section
xfar12 line_far11 pad_far channel_section
xterm_far vddq pad_far 0 rppd w=20u l=2.8u
cpad_far pad_far 0 200f
rvref_far vref_dac vref_far 2k
cvref_far vref_far 0 2p
rcal_far cal_in cal_far 200
xctle_far pad_far vref_far cal_far outp_far outn_far vdd_tran 0 ctle
cw_load_outp_far outp_far 0 20f
cw_load_outn_far outn_far 0 20f

vprbs_near prbs_near 0 ac 1 pwl(
+ 0p {level_high} 625p {level_high} 685p {level_low} 4375p {level_low} 4435p {level_high} 5000p {level_high}
+ 5060p {level_low} 8125p {level_low} 8185p {level_high} 9375p {level_high} 9435p {level_low} 11875p {level_low}
+ 11935p {level_high} 12500p {level_high} 12560p {level_low} 13125p {level_low} 13185p {level_high} 13750p {level_high}
+ 13810p {level_low} 15625p {level_low} 15685p {level_high} 18125p {level_high} 18185p {level_low} 19375p {level_low}
+ 19435p {level_high} 20000p {level_high} 20060p {level_low} 21875p {level_low} 21935p {level_high} 22500p {level_high}
+ 22560p {level_low} 23125p {level_low} 23185p {level_high} 24375p {level_high} 24435p {level_low} 25625p {level_low}
+ 25685p {level_high} 27500p {level_high} 27560p {level_low} 28125p {level_low} 28185p {level_high} 28750p {level_high}
+ 28810p {level_low} 29375p {level_low} 29435p {level_high} 30000p {level_high} 30060p {level_low} 31250p {level_low}
+ 31310p {level_high} 34375p {level_high} 34435p {level_low} 35000p {level_low} 35060p {level_high} 35625p {level_high}
+ 35685p {level_low} 38125p {level_low} 38185p {level_high} 40000p {level_high} 40060p {level_low} 41875p {level_low}
+ 41935p {level_high} 42500p {level_high} 42560p {level_low} 43750p {level_low} 43810p {level_high} 44375p {level_high}
+ 44435p {level_low} 45625p {level_low} 45685p {level_high} 46875p {level_high} 46935p {level_low} 47500p {level_low}
+ 47560p {level_high} 48750p {level_high} 48810p {level_low} 49375p {level_low} 49435p {level_high} 50000p {level_high}
+ 50060p {level_low} 50625p {level_low} 50685p {level_high} 51875p {level_high} 51935p {level_low} 52500p {level_low}
+ 52560p {level_high} 55000p {level_high} 55060p {level_low} 55625p {level_low} 55685p {level_high} 56875p {level_high}
+ 56935p {level_low} 58750p {level_low} 58810p {level_high} 60000p {level_high} 60060p {level_low} 60625p {level_low}
+ 60685p {level_high} 61250p {level_high} 61310p {level_low} 62500p {level_low} 62560p {level_high} 63125p {level_high}
+ 63185p {level_low} 63750p {level_low} 63810p {level_high} 65625p {level_high} 65685p {level_low} 66250p {level_low}
+ 66310p {level_high} 68125p {level_high} 68185p {level_low} 69375p {level_low} 69435p {level_high} 70625p {level_high}
+ 70685p {level_low} 71875p {level_low} 71935p {level_high} 72500p {level_high} 72560p {level_low} 73125p {level_low}
+ 73185p {level_high} 73750p {level_high} 73810p {level_low} 74375p {level_low} 74435p {level_high} 75000p {level_high}
+ 75060p {level_low} 75625p {level_low} 75685p {level_high} 79375p {level_high}
+ ) r=0
rprbs_near prbs_near line_near0 40
xnear1 line_near0 line_near1 channel_section
xnear2 line_near1 line_near2 channel_section
xnear3 line_near2 line_near3 channel_section
xnear4 line_near3 line_near4 channel_section
xnear5 line_near4 line_near5 channel_section
xnear6 line_near5 line_near6 channel_section
xnear7 line_near6 line_near7 channel_section
xnear8 line_near7 pad_near channel_section
xterm_near vddq pad_near 0 rppd w=20u l=2.8u
cpad_near pad_near 0 200f
rvref_near vref_dac vref_near 2k
cvref_near vref_near 0 2p
rcal_near cal_in cal_near 200
xctle_near pad_near vref_near cal_near outp_near outn_near vdd_tran 0 ctle
cw_load_outp_near outp_near 0 20f
cw_load_outn_near outn_near 0 20f

.control
set num_threads=1

* operating point
op
let out_cm = (v(outp) + v(outn))/2
let supply_ma = -i(vsupply)*1000
let vdd_level = v(vdd)
print out_cm supply_ma

* gain and boost
ac dec 50 1e5 2e10
let gain = mag(v(outp) - v(outn))/mag(v(pad))
let gain_db = db(gain)
meas ac dc_gain_db find gain_db at=1e6
meas ac gain_0p8g_db find gain_db at=0.8e9
meas ac peak_gain_db max gain_db from=1e8 to=1e10
let slope = deriv(gain_db)
meas ac peak_freq when slope=0 fall=1 from=1e8
let boost_db = gain_0p8g_db - dc_gain_db
let dc_gain = 10^(dc_gain_db/20)
let peak_freq_ghz = peak_freq/1e9
print dc_gain boost_db peak_freq_ghz
let switch_db = db(mag(v(xdut.gate_dq))/mag(v(pad)))
meas ac switch_loss_db find switch_db at=0.8e9
let input_femtofarad = imag(i(vsense_in)/v(pad_in))/(2*pi*frequency)*1e15
meas ac input_cap_ff find input_femtofarad at=0.8e9
* stand-in channels against a matched thru, which gives half the source
let far_loss = db(2*mag(v(pad_far)))
let near_loss = db(2*mag(v(pad_near)))
meas ac far_channel_db find far_loss at=0.8e9
meas ac near_channel_db find near_loss at=0.8e9

* output noise, termination included
noise v(outp,outn) vdrive dec 20 1e6 2e10
setplot noise1
* 20 points a decade from 1 MHz: index 0 is 1 MHz, index 60 is 1 GHz
let noise_density_1m_nv = onoise_spectrum[0]*1e9
let noise_density_1g_nv = onoise_spectrum[60]*1e9
print noise_density_1m_nv noise_density_1g_nv
setplot noise2
let output_noise_mv = onoise_total*1000
print output_noise_mv

* calibration mode
setplot op1
alter vcal dc = $&vdd_level
op
let cal_offset_mv = (v(outp) - v(outn))*1000
print cal_offset_mv
ac dec 10 1e6 1e10
let leak_db = db(mag(v(outp) - v(outn))/mag(v(pad)))
meas ac cal_isolation_db find leak_db at=0.8e9
alter vcal dc = 0

* PRBS7 eyes
tran 5p 161.25n 0 5p
let far_pad = v(pad_far) - v(vref_far)
let far_out = v(outp_far) - v(outn_far)
let near_out = v(outp_near) - v(outn_near)
linearize far_pad far_out near_out
compose bits values 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1
* Eye: fold the second PRBS period at every 5 ps delay up to 2.5 ns, bit by bit.
foreach signal far_pad far_out near_out
  let trace = {$signal}
  let low1 = vector(500)*0 + 10
  let high0 = vector(500)*0 - 10
  let k = 0
  while k < 127
    let first = 15875 + k*125
    let last = first + 499
    let window = trace[first, last]
    if bits[k] > 0.5
      let low1 = (low1 + window - abs(low1 - window))/2
    else
      let high0 = (high0 + window + abs(high0 - window))/2
    end
    let k = k + 1
  end
  let height = low1 - high0
  let {$signal}_eye_mv = vecmax(height)*1000
  let open = height gt 0
  let {$signal}_eye_ui = mean(open)*length(open)/125
  print {$signal}_eye_mv {$signal}_eye_ui
end
.endc
.end
