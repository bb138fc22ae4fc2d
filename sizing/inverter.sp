* Inverter delay and input capacitance, Wn 0.5u Wp 0.73u L 0.13u, fan-out chains
.lib cornerMOSlv.lib mos_tt
.temp 25
.param vsup=1.2
.param fanout=1

* unit inverter, n parallel copies
.subckt sizing_inv a y vdd vss n=1
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u m={n} as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp y a vdd vdd sg13_lv_pmos w=0.73u l=0.13u m={n} as=0.2482p ad=0.2482p ps=2.14u pd=2.14u
.ends

vdd vdd 0 {vsup}
vin src 0 pulse(0 {vsup} 200p 50p 50p 950p 2n)
rsrc src s0 150

* geometric chain, each stage fanout times the one before
x1 s0 s1 vdd 0 sizing_inv n=1
x2 s1 s2 vdd 0 sizing_inv n={fanout}
vmeas s2 s2m 0
x3 s2m s3 vdd 0 sizing_inv n={fanout**2}
x4 s3 s4 vdd 0 sizing_inv n={fanout**3}
x5 s4 s5 vdd 0 sizing_inv n={fanout**4}

.control
set num_threads=1
set corner=tt
echo "fanout tfall trise slewfall slewrise qrise qfall" > inverter_{$corner}.dat

foreach f 1 2 4 8
  alterparam fanout = $f
  reset
  tran 1p 4.2n
  let vmid = 0.5*v(vdd)[0]
  let vlow = 0.2*v(vdd)[0]
  let vhigh = 0.8*v(vdd)[0]
  meas tran tfall trig v(s2) val=$&vmid rise=2 targ v(s3) val=$&vmid fall=2
  meas tran trise trig v(s2) val=$&vmid fall=2 targ v(s3) val=$&vmid rise=2
  meas tran slewfall trig v(s3) val=$&vhigh fall=2 targ v(s3) val=$&vlow fall=2
  meas tran slewrise trig v(s3) val=$&vlow rise=2 targ v(s3) val=$&vhigh rise=2
  meas tran qrise integ i(vmeas) from=2.15n to=3.15n
  meas tran qfall integ i(vmeas) from=3.15n to=4.15n
  echo "$f $&tfall $&trise $&slewfall $&slewrise $&qrise $&qfall" >> inverter_{$corner}.dat
  let tfall = 0
  let trise = 0
  let slewfall = 0
  let slewrise = 0
  let qrise = 0
  let qfall = 0
end
.endc
.end
