* DQS fine delay line: bursts after idle, power and a code switch in flight
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 25
.param vdd=1.2

.include ../../analog/dqs_delay.spice

.param burst_a=2n burst_b=1020n single=1040n
.option trtol=1

vsup vdd 0 {vdd}
* the line has its own supply so that its power can be read
vline vdd_line 0 {vdd}

* code 127 until the second single pair is in flight, then 128, then bursts at
* codes 0, 64, 192 and 255
.param switch={single+10n+1n}
vq7 q7 0 pwl(0 {0*vdd} {switch} {0*vdd} {switch+60p} {1*vdd} 1070n {1*vdd} 1070.06n {0*vdd} 1110n {0*vdd} 1110.06n {1*vdd})
vq6 q6 0 pwl(0 {1*vdd} {switch} {1*vdd} {switch+60p} {0*vdd} 1090n {0*vdd} 1090.06n {1*vdd})
vq5 q5 0 pwl(0 {1*vdd} {switch} {1*vdd} {switch+60p} {0*vdd} 1130n {0*vdd} 1130.06n {1*vdd})
vq4 q4 0 pwl(0 {1*vdd} {switch} {1*vdd} {switch+60p} {0*vdd} 1130n {0*vdd} 1130.06n {1*vdd})
vq3 q3 0 pwl(0 {1*vdd} {switch} {1*vdd} {switch+60p} {0*vdd} 1130n {0*vdd} 1130.06n {1*vdd})
vq2 q2 0 pwl(0 {1*vdd} {switch} {1*vdd} {switch+60p} {0*vdd} 1130n {0*vdd} 1130.06n {1*vdd})
vq1 q1 0 pwl(0 {1*vdd} {switch} {1*vdd} {switch+60p} {0*vdd} 1130n {0*vdd} 1130.06n {1*vdd})
vq0 q0 0 pwl(0 {1*vdd} {switch} {1*vdd} {switch+60p} {0*vdd} 1130n {0*vdd} 1130.06n {1*vdd})
rq7 q7 code7 150
rq6 q6 code6 150
rq5 q5 code5 150
rq4 q4 code4 150
rq3 q3 code3 150
rq2 q2 code2 150
rq1 q1 code1 150
rq0 q0 code0 150

* strobe: a burst of 18 edges, 1 us idle, another burst, then three single
* UI-wide pulses 10 ns apart (code 127, code switched in flight, code 128),
* then four more bursts
va strobe sb pulse(0 {vdd} {burst_a} 60p 60p 565p 1.25n 9)
vb sb sc pulse(0 {vdd} {burst_b} 60p 60p 565p 1.25n 9)
vc sc sd pulse(0 {vdd} {single} 60p 60p 565p 10n 3)
vd sd se pulse(0 {vdd} 1072n 60p 60p 565p 1.25n 9)
ve se sf pulse(0 {vdd} 1092n 60p 60p 565p 1.25n 9)
vf sf sg pulse(0 {vdd} 1112n 60p 60p 565p 1.25n 9)
vg sg 0 pulse(0 {vdd} 1132n 60p 60p 565p 1.25n 9)
rstrobe strobe strobe_r 150
xan strobe_b strobe_r 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xap strobe_b strobe_r vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xbn in strobe_b 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbp in strobe_b vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

xdut in out code7 code6 code5 code4 code3 code2 code1 code0 vdd_line 0 dqs_delay
cload out 0 15f

.control
set num_threads=1
tran 10p 1150n 0 100p
let vh = v(vdd)[0]/2

* first edge after idle against the 8th edge, both bursts
let ta = 1.9e-9
let tb = 1019e-9
meas tran a1 trig v(in) val=$&vh rise=1 td=$&ta targ v(out) val=$&vh rise=1 td=$&ta
meas tran a8 trig v(in) val=$&vh fall=4 td=$&ta targ v(out) val=$&vh fall=4 td=$&ta
meas tran b1 trig v(in) val=$&vh rise=1 td=$&tb targ v(out) val=$&vh rise=1 td=$&tb
meas tran b8 trig v(in) val=$&vh fall=4 td=$&tb targ v(out) val=$&vh fall=4 td=$&tb
meas tran b9 trig v(in) val=$&vh rise=5 td=$&tb targ v(out) val=$&vh rise=5 td=$&tb

* width of the sixth high pulse, in and out
meas tran win trig v(in) val=$&vh rise=6 td=$&tb targ v(in) val=$&vh fall=6 td=$&tb
meas tran wout trig v(out) val=$&vh rise=6 td=$&tb targ v(out) val=$&vh fall=6 td=$&tb

* line power over the last six periods of the second burst, line full of edges
meas tran qline integ i(vline) from=1023.75n to=1031.25n

* single pairs: code 127, switched to 128 in flight, code 128
let t1 = 1039e-9
let t2 = 1049e-9
let t3 = 1059e-9
meas tran r127 trig v(in) val=$&vh rise=1 td=$&t1 targ v(out) val=$&vh rise=1 td=$&t1
meas tran f127 trig v(in) val=$&vh fall=1 td=$&t1 targ v(out) val=$&vh fall=1 td=$&t1
meas tran rsw trig v(in) val=$&vh rise=1 td=$&t2 targ v(out) val=$&vh rise=1 td=$&t2
meas tran fsw trig v(in) val=$&vh fall=1 td=$&t2 targ v(out) val=$&vh fall=1 td=$&t2
meas tran r128 trig v(in) val=$&vh rise=1 td=$&t3 targ v(out) val=$&vh rise=1 td=$&t3
meas tran f128 trig v(in) val=$&vh fall=1 td=$&t3 targ v(out) val=$&vh fall=1 td=$&t3

let first_edge_error_ps = (b1 - b8)*1e12
let first_edge_rise_error_ps = (b1 - b9)*1e12
let first_edge_from_dc_ps = (a1 - a8)*1e12
let burst_width_error_ps = (wout - win)*1e12
let dqs_power_mw = -qline/7.5e-9*v(vdd)[0]*1e3
let code127_ps = (r127 + f127)/2*1e12
let code128_ps = (r128 + f128)/2*1e12
let switch_rise_shift_ps = (rsw - r127)*1e12
let switch_fall_shift_ps = (fsw - f127)*1e12
print first_edge_error_ps first_edge_rise_error_ps first_edge_from_dc_ps burst_width_error_ps dqs_power_mw
print code127_ps code128_ps switch_rise_shift_ps switch_fall_shift_ps

* width of the sixth high pulse at codes 0, 64, 192 and 255
foreach code 0 64 192 255
  if $code = 0
    let t = 1071e-9
  end
  if $code = 64
    let t = 1091e-9
  end
  if $code = 192
    let t = 1111e-9
  end
  if $code = 255
    let t = 1131e-9
  end
  meas tran win trig v(in) val=$&vh rise=6 td=$&t targ v(in) val=$&vh fall=6 td=$&t
  meas tran wout trig v(out) val=$&vh rise=6 td=$&t targ v(out) val=$&vh fall=6 td=$&t
  let w = (wout - win)*1e12
  echo "burst_width_error_ps_$code = $&w"
end
.endc
.end
