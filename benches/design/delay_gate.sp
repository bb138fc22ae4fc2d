* Gate fine delay line: delay at every code
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 25
.param vdd=1.2

.include ../../analog/gate_delay.spice

* One slot per code. The code changes at the start of a slot, the edge pair
* goes in once the code buffers have settled, and the slot covers the full
* code delay at each supply corner of the project.
.param slot={vdd < 1.17 ? 9n : (vdd < 1.23 ? 7.6n : 6.2n)}
.param launch=0.8n

* Gear integration: with trapezoidal steps the slow-corner sweep stopped on a
* too-small time step at a code change near the end.
.option method=gear
.csparam slot_length={slot}

vsup vdd 0 {vdd}

* code counter, bit k toggles every 2^k slots
vq8 q8 0 pulse(0 {vdd} {256*slot} 60p 60p {256*slot-60p} {512*slot})
vq7 q7 0 pulse(0 {vdd} {128*slot} 60p 60p {128*slot-60p} {256*slot})
vq6 q6 0 pulse(0 {vdd} {64*slot} 60p 60p {64*slot-60p} {128*slot})
vq5 q5 0 pulse(0 {vdd} {32*slot} 60p 60p {32*slot-60p} {64*slot})
vq4 q4 0 pulse(0 {vdd} {16*slot} 60p 60p {16*slot-60p} {32*slot})
vq3 q3 0 pulse(0 {vdd} {8*slot} 60p 60p {8*slot-60p} {16*slot})
vq2 q2 0 pulse(0 {vdd} {4*slot} 60p 60p {4*slot-60p} {8*slot})
vq1 q1 0 pulse(0 {vdd} {2*slot} 60p 60p {2*slot-60p} {4*slot})
vq0 q0 0 pulse(0 {vdd} {slot} 60p 60p {slot-60p} {2*slot})
rq8 q8 code8 150
rq7 q7 code7 150
rq6 q6 code6 150
rq5 q5 code5 150
rq4 q4 code4 150
rq3 q3 code3 150
rq2 q2 code2 150
rq1 q1 code1 150
rq0 q0 code0 150

* open pulse, 1.25 ns wide, from a CMOS driver
vstrobe strobe 0 pulse(0 {vdd} {launch} 60p 60p 1.19n {slot})
rstrobe strobe strobe_r 150
xan strobe_b strobe_r 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xap strobe_b strobe_r vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xbn in strobe_b 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbp in strobe_b vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

xdut in out code8 code7 code6 code5 code4 code3 code2 code1 code0 vdd 0 gate_delay
cload out 0 10f

.control
set num_threads=1
let ncode = 512
let slot = slot_length
let tstop = ncode*slot
tran 10p $&tstop 0 20p
let vh = v(vdd)[0]/2

* rise and fall delays and the output width, code by code
let rise = vector(ncode)
let fall = vector(ncode)
let width = vector(ncode)
let failed = 0
let k = 0
while k < ncode
  let t0 = k*slot + 0.1e-9
  let tend = (k + 1)*slot
  let a = -1
  let b = -1
  let c = -1
  let e = -1
  let f = 1
  meas tran a trig v(in) val=$&vh rise=1 td=$&t0 targ v(out) val=$&vh rise=1 td=$&t0
  meas tran b trig v(in) val=$&vh fall=1 td=$&t0 targ v(out) val=$&vh fall=1 td=$&t0
  meas tran c trig v(in) val=$&vh rise=1 td=$&t0 targ v(in) val=$&vh fall=1 td=$&t0
  meas tran e trig v(out) val=$&vh rise=1 td=$&t0 targ v(out) val=$&vh fall=1 td=$&t0
  meas tran f when v(out)=$&vh fall=1 td=$&t0
  if a < 0 | b < 0 | c < 0 | e < 0 | f > tend
    let failed = failed + 1
  end
  let rise[k] = a
  let fall[k] = b
  let width[k] = e - c
  let rp = a*1e12
  let fp = b*1e12
  let wp = (e - c)*1e12
  echo "code $&k rise $&rp ps fall $&fp ps width change $&wp ps"
  let k = k + 1
end

* steps and reversals, rise and fall edges apart
let step = 0
let reversals = 0
let worst_width = 0
let k = 1
while k < ncode
  let up = rise[k] - rise[k-1]
  let down = fall[k] - fall[k-1]
  if up <= 0 | down <= 0
    let reversals = reversals + 1
  end
  if up > step
    let step = up
  end
  if down > step
    let step = down
  end
  let k = k + 1
end
let k = 0
while k < ncode
  if abs(width[k]) > worst_width
    let worst_width = abs(width[k])
  end
  let k = k + 1
end

let gate_range_ns = min(rise[ncode-1] - rise[0], fall[ncode-1] - fall[0])*1e9
let gate_step_ps = step*1e12
let gate_reversals = reversals
let gate_code0_ps = (rise[0] + fall[0])/2*1e12
let gate_full_ps = (rise[ncode-1] + fall[ncode-1])/2*1e12
let gate_width_error_ps = worst_width*1e12
let gate_codes_failed = failed
print gate_range_ns gate_step_ps gate_reversals gate_code0_ps gate_full_ps gate_width_error_ps gate_codes_failed

* every 16th code and the full code: mean of rise and fall, width change
let k = 0
while k < ncode
  let d = (rise[k] + fall[k])/2*1e12
  let w = width[k]*1e12
  echo "gate_table_ps_$&k = $&d"
  echo "gate_width_error_ps_$&k = $&w"
  let k = k + 16
end
let k = ncode - 1
let d = (rise[k] + fall[k])/2*1e12
let w = width[k]*1e12
echo "gate_table_ps_$&k = $&d"
echo "gate_width_error_ps_$&k = $&w"
.endc
.end
