* Gate design bench: first-edge trim table
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 25
.param vsup=1.2
.include ../../analog/gate.spice

* supplies: block on vdd, bench drivers on vdrv
vdd vdd 0 {vsup}
vdrv vdrv 0 {vsup}

* receiver-like driver for dqs_in and a gate_delay stand-in for open_late
.subckt bench_drive a y vdrv wn=2u wp=3u
xn y a 0 0 sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xp y a vdrv vdrv sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends

* clk800 held low: the placement section idles
vlow low_src 0 0
rck low_src clk800 150
r_rd_start low_src rd_start 150
r_rd_phase1 low_src rd_phase1 150
r_rd_phase0 low_src rd_phase0 150
r_coarse3 low_src coarse3 150
r_coarse2 low_src coarse2 150
r_coarse1 low_src coarse1 150
r_coarse0 low_src coarse0 150
r_gate_train low_src gate_train 150
r_cal_en low_src cal_en 150
r_gcode_in8 low_src gcode_in8 150
r_gcode_in7 low_src gcode_in7 150
r_gcode_in6 low_src gcode_in6 150
r_gcode_in5 low_src gcode_in5 150
r_gcode_in4 low_src gcode_in4 150
r_gcode_in3 low_src gcode_in3 150
r_gcode_in2 low_src gcode_in2 150
r_gcode_in1 low_src gcode_in1 150
r_gcode_in0 low_src gcode_in0 150
r_dcode_in7 low_src dcode_in7 150
r_dcode_in6 low_src dcode_in6 150
r_dcode_in5 low_src dcode_in5 150
r_dcode_in4 low_src dcode_in4 150
r_dcode_in3 low_src dcode_in3 150
r_dcode_in2 low_src dcode_in2 150
r_dcode_in1 low_src dcode_in1 150
r_dcode_in0 low_src dcode_in0 150

* one slot of 4.5 ns per code: fcode_in set, open_late 0.4 tCK before the preamble, edges -2 to 1, then frame_rst while idle
vfi3 fi3_src 0 pwl(0n 0 36.6n 0 36.65n {vsup})
rfi3 fi3_src fcode_in3 150
vfi2 fi2_src 0 pwl(0n 0 18.6n 0 18.65n {vsup} 36.6n {vsup} 36.65n 0 54.6n 0 54.65n {vsup})
rfi2 fi2_src fcode_in2 150
vfi1 fi1_src 0 pwl(0n 0 9.6n 0 9.65n {vsup} 18.6n {vsup} 18.65n 0 27.6n 0 27.65n {vsup} 36.6n {vsup} 36.65n 0 45.6n 0 45.65n {vsup} 54.6n {vsup} 54.65n 0 63.6n 0 63.65n {vsup})
rfi1 fi1_src fcode_in1 150
vfi0 fi0_src 0 pwl(0n 0 5.1n 0 5.15n {vsup} 9.6n {vsup} 9.65n 0 14.1n 0 14.15n {vsup} 18.6n {vsup} 18.65n 0 23.1n 0 23.15n {vsup} 27.6n {vsup} 27.65n 0 32.1n 0 32.15n {vsup} 36.6n {vsup} 36.65n 0 41.1n 0 41.15n {vsup} 45.6n {vsup} 45.65n 0 50.1n 0 50.15n {vsup} 54.6n {vsup} 54.65n 0 59.1n 0 59.15n {vsup} 63.6n {vsup} 63.65n 0 68.1n 0 68.15n {vsup})
rfi0 fi0_src fcode_in0 150
vdq dq_src 0 pwl(0n {vsup} 1.5n {vsup} 1.55n 0 2.125n 0 2.175n {vsup} 2.75n {vsup} 2.8n 0 3.375n 0 3.425n {vsup} 6n {vsup} 6.05n 0 6.625n 0 6.675n {vsup} 7.25n {vsup} 7.3n 0 7.875n 0 7.925n {vsup} 10.5n {vsup} 10.55n 0 11.12n 0 11.18n {vsup} 11.75n {vsup} 11.8n 0 12.38n 0 12.43n {vsup} 15n {vsup} 15.05n 0 15.62n 0 15.68n {vsup} 16.25n {vsup} 16.3n 0 16.88n 0 16.93n {vsup} 19.5n {vsup} 19.55n 0 20.12n 0 20.18n {vsup} 20.75n {vsup} 20.8n 0 21.38n 0 21.43n {vsup} 24n {vsup} 24.05n 0 24.62n 0 24.68n {vsup} 25.25n {vsup} 25.3n 0 25.88n 0 25.93n {vsup} 28.5n {vsup} 28.55n 0 29.12n 0 29.18n {vsup} 29.75n {vsup} 29.8n 0 30.38n 0 30.43n {vsup} 33n {vsup} 33.05n 0 33.62n 0 33.67n {vsup} 34.25n {vsup} 34.3n 0 34.88n 0 34.92n {vsup} 37.5n {vsup} 37.55n 0 38.12n 0 38.17n {vsup} 38.75n {vsup} 38.8n 0 39.38n 0 39.42n {vsup} 42n {vsup} 42.05n 0 42.62n 0 42.67n {vsup} 43.25n {vsup} 43.3n 0 43.88n 0 43.92n {vsup} 46.5n {vsup} 46.55n 0 47.12n 0 47.17n {vsup} 47.75n {vsup} 47.8n 0 48.38n 0 48.42n {vsup} 51n {vsup} 51.05n 0 51.62n 0 51.67n {vsup} 52.25n {vsup} 52.3n 0 52.88n 0 52.92n {vsup} 55.5n {vsup} 55.55n 0 56.12n 0 56.17n {vsup} 56.75n {vsup} 56.8n 0 57.38n 0 57.42n {vsup} 60n {vsup} 60.05n 0 60.62n 0 60.67n {vsup} 61.25n {vsup} 61.3n 0 61.88n 0 61.92n {vsup} 64.5n {vsup} 64.55n 0 65.12n 0 65.17n {vsup} 65.75n {vsup} 65.8n 0 66.38n 0 66.42n {vsup} 69n {vsup} 69.05n 0 69.62n 0 69.67n {vsup} 70.25n {vsup} 70.3n 0 70.88n 0 70.92n {vsup})
rdq dq_src dq_drv 150
xdq dq_drv dqs_in vdrv bench_drive wn=3u wp=4.5u
vol ol_src 0 pwl(0n {vsup} 1n {vsup} 1.05n 0 2.25n 0 2.3n {vsup} 5.5n {vsup} 5.55n 0 6.75n 0 6.8n {vsup} 10n {vsup} 10.05n 0 11.25n 0 11.3n {vsup} 14.5n {vsup} 14.55n 0 15.75n 0 15.8n {vsup} 19n {vsup} 19.05n 0 20.25n 0 20.3n {vsup} 23.5n {vsup} 23.55n 0 24.75n 0 24.8n {vsup} 28n {vsup} 28.05n 0 29.25n 0 29.3n {vsup} 32.5n {vsup} 32.55n 0 33.75n 0 33.8n {vsup} 37n {vsup} 37.05n 0 38.25n 0 38.3n {vsup} 41.5n {vsup} 41.55n 0 42.75n 0 42.8n {vsup} 46n {vsup} 46.05n 0 47.25n 0 47.3n {vsup} 50.5n {vsup} 50.55n 0 51.75n 0 51.8n {vsup} 55n {vsup} 55.05n 0 56.25n 0 56.3n {vsup} 59.5n {vsup} 59.55n 0 60.75n 0 60.8n {vsup} 64n {vsup} 64.05n 0 65.25n 0 65.3n {vsup} 68.5n {vsup} 68.55n 0 69.75n 0 69.8n {vsup})
rol ol_src ol_drv 150
xol ol_drv open_late vdrv bench_drive
vfr fr_src 0 pwl(0n {vsup} 0.4n {vsup} 0.45n 0 4.1n 0 4.15n {vsup} 4.6n {vsup} 4.65n 0 8.6n 0 8.65n {vsup} 9.1n {vsup} 9.15n 0 13.1n 0 13.15n {vsup} 13.6n {vsup} 13.65n 0 17.6n 0 17.65n {vsup} 18.1n {vsup} 18.15n 0 22.1n 0 22.15n {vsup} 22.6n {vsup} 22.65n 0 26.6n 0 26.65n {vsup} 27.1n {vsup} 27.15n 0 31.1n 0 31.15n {vsup} 31.6n {vsup} 31.65n 0 35.6n 0 35.65n {vsup} 36.1n {vsup} 36.15n 0 40.1n 0 40.15n {vsup} 40.6n {vsup} 40.65n 0 44.6n 0 44.65n {vsup} 45.1n {vsup} 45.15n 0 49.1n 0 49.15n {vsup} 49.6n {vsup} 49.65n 0 53.6n 0 53.65n {vsup} 54.1n {vsup} 54.15n 0 58.1n 0 58.15n {vsup} 58.6n {vsup} 58.65n 0 62.6n 0 62.65n {vsup} 63.1n {vsup} 63.15n 0 67.1n 0 67.15n {vsup} 67.6n {vsup} 67.65n 0)
rfr fr_src frame_rst 150

xdut dqs_in clk800 rd_start rd_phase1 rd_phase0 coarse3 coarse2 coarse1 coarse0
+ gcode_in8 gcode_in7 gcode_in6 gcode_in5 gcode_in4 gcode_in3 gcode_in2 gcode_in1 gcode_in0
+ dcode_in7 dcode_in6 dcode_in5 dcode_in4 dcode_in3 dcode_in2 dcode_in1 dcode_in0 fcode_in3 fcode_in2 fcode_in1 fcode_in0
+ gate_train frame_rst cal_en open_late open_early dqs_gated gate_sample missing
+ gcode8 gcode7 gcode6 gcode5 gcode4 gcode3 gcode2 gcode1 gcode0 dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 vdd 0 gate

* loads: dqs_delay and gate_delay inputs, their code inputs, logic inputs
cl_dqs_gated dqs_gated 0 10f
cl_open_early open_early 0 10f
cl_gcode8 gcode8 0 5f
cl_gcode7 gcode7 0 5f
cl_gcode6 gcode6 0 5f
cl_gcode5 gcode5 0 5f
cl_gcode4 gcode4 0 5f
cl_gcode3 gcode3 0 5f
cl_gcode2 gcode2 0 5f
cl_gcode1 gcode1 0 5f
cl_gcode0 gcode0 0 5f
cl_dcode7 dcode7 0 5f
cl_dcode6 dcode6 0 5f
cl_dcode5 dcode5 0 5f
cl_dcode4 dcode4 0 5f
cl_dcode3 dcode3 0 5f
cl_dcode2 dcode2 0 5f
cl_dcode1 dcode1 0 5f
cl_dcode0 dcode0 0 5f
cl_gate_sample gate_sample 0 3f
cl_missing missing 0 3f

.options klu trtol=1
.control
set num_threads=1
tran 20p 73n
let vm = 0.5*v(vdd)[0]

* per code: first rising edge, first falling edge and second rising edge through the gate
let fe = vector(16)
let ff = vector(16)
let sr = vector(16)
let k = 0
while k lt 16
  let r1 = 2*k + 1
  let r2 = 2*k + 2
  let a = -1
  let b = -1
  let c = -1
  meas tran a trig v(dqs_in) val=$&vm rise=$&r1 targ v(dqs_gated) val=$&vm rise=$&r1
  meas tran b trig v(dqs_in) val=$&vm fall=$&r1 targ v(dqs_gated) val=$&vm fall=$&r1
  meas tran c trig v(dqs_in) val=$&vm rise=$&r2 targ v(dqs_gated) val=$&vm rise=$&r2
  let fe[k] = a*1e12
  let ff[k] = b*1e12
  let sr[k] = c*1e12
  let a1 = fe[k]
  let b1 = ff[k]
  let c1 = sr[k]
  echo "fcode $&k: first rise $&a1 ps, first fall $&b1 ps, second rise $&c1 ps"
  let k = k + 1
end
let st = fe[1,15] - fe[0,14]
let trim_range_ps = fe[15] - fe[0]
let trim_step_ps = trim_range_ps/15
let trim_step_min_ps = vecmin(st)
let trim_step_max_ps = vecmax(st)
let trim_offset_ps = fe[0] - mean(sr)
let first_fall_shift_ps = vecmax(abs(ff - ff[0]))
let second_rise_shift_ps = vecmax(abs(sr - sr[0]))
let monotonic = vecmin(st) gt 0
echo "trim_range_ps = $&trim_range_ps"
echo "trim_step_ps = $&trim_step_ps"
echo "trim_step_min_ps = $&trim_step_min_ps"
echo "trim_step_max_ps = $&trim_step_max_ps"
echo "trim_monotonic = $&monotonic"
echo "trim_offset_ps = $&trim_offset_ps"
echo "first_fall_shift_ps = $&first_fall_shift_ps"
echo "second_rise_shift_ps = $&second_rise_shift_ps"
rusage totcputime
rusage all
.endc
.end
