* vref_gen design deck: vref against code, string current, settling after code changes
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 25
.param vsup=1.2

.include ../../analog/vref_gen.spice

vvddq vddq 0 {vsup}
vvdd vdd 0 {vsup}

* code bits from register outputs through a gate-like source impedance
vcode5 drive5 0 dc 0 pwl(0 0 50n 0 50.06n {vsup} 250n {vsup} 250.06n 0 650n 0 650.06n {vsup} 850n {vsup} 850.06n 0)
rcode5 drive5 code5 150
vcode4 drive4 0 dc 0 pwl(0 0 50n 0 50.06n {vsup} 250n {vsup} 250.06n 0 450n 0 450.06n {vsup} 650n {vsup} 650.06n 0 850n 0 850.06n {vsup})
rcode4 drive4 code4 150
vcode3 drive3 0 dc 0 pwl(0 0 50n 0 50.06n {vsup} 250n {vsup} 250.06n 0 450n 0 450.06n {vsup} 650n {vsup} 650.06n 0 850n 0 850.06n {vsup})
rcode3 drive3 code3 150
vcode2 drive2 0 dc 0 pwl(0 0 50n 0 50.06n {vsup} 250n {vsup} 250.06n 0 450n 0 450.06n {vsup} 650n {vsup} 650.06n 0 850n 0 850.06n {vsup})
rcode2 drive2 code2 150
vcode1 drive1 0 dc 0 pwl(0 0 50n 0 50.06n {vsup} 250n {vsup} 250.06n 0 450n 0 450.06n {vsup} 650n {vsup} 650.06n 0 850n 0 850.06n {vsup})
rcode1 drive1 code1 150
vcode0 drive0 0 dc 0 pwl(0 0 50n 0 50.06n {vsup} 250n {vsup} 250.06n 0 450n 0 450.06n {vsup} 650n {vsup} 650.06n 0 850n 0 850.06n {vsup})
rcode0 drive0 code0 150

xvref vref code5 code4 code3 code2 code1 code0 vddq vdd 0 vref_gen

* CTLE reference gate
cload vref 0 60f
iprobe 0 vref dc 0 ac 0

.control
set num_threads=1
op
let vq = v(vddq)
set vq = "$&vq"
let lsb_ideal = 0.24/63
set lsb_ideal = "$&lsb_ideal"
let istring = -i(vvddq)*1e6
let ivdd = -i(vvdd)*1e6
set istring = "$&istring"
set ivdd = "$&ivdd"

* vref against code
set prev = 0
set dnl_max = 0
set inl_max = 0
set monotonic = 1
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  let code = $c
  let b5 = floor(code/32)
  let b4 = floor(code/16) - 2*floor(code/32)
  let b3 = floor(code/8) - 2*floor(code/16)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b0 = code - 2*floor(code/2)
  let d5 = b5*$vq
  let d4 = b4*$vq
  let d3 = b3*$vq
  let d2 = b2*$vq
  let d1 = b1*$vq
  let d0 = b0*$vq
  alter vcode5 dc=$&d5
  alter vcode4 dc=$&d4
  alter vcode3 dc=$&d3
  alter vcode2 dc=$&d2
  alter vcode1 dc=$&d1
  alter vcode0 dc=$&d0
  op
  let ratio = v(vref)/$vq
  let inl = abs(ratio - 0.64 - $c*$lsb_ideal)/$lsb_ideal
  if inl > $inl_max
    set inl_max = "$&inl"
  end
  if $c > 0
    let dnl = abs((ratio - $prev)/$lsb_ideal - 1)
    if dnl > $dnl_max
      set dnl_max = "$&dnl"
    end
    if ratio <= $prev
      set monotonic = 0
    end
  end
  if $c = 0
    set ratio_0 = "$&ratio"
  end
  if $c = 63
    set ratio_63 = "$&ratio"
  end
  set prev = "$&ratio"
  if $c = 0 | $c = 1 | $c = 16 | $c = 31 | $c = 32 | $c = 48 | $c = 63
    echo "vref_ratio_code_$c = $&ratio"
  end
end
let lsb_mv = ($ratio_63 - $ratio_0)/63*$vq*1e3
let half_lsb = ($ratio_63 - $ratio_0)/126*$vq
set lsb_mv = "$&lsb_mv"
set half_lsb = "$&half_lsb"

* output impedance at code 0, the slowest tap
alter vcode5 dc=0
alter vcode4 dc=0
alter vcode3 dc=0
alter vcode2 dc=0
alter vcode1 dc=0
alter vcode0 dc=0
alter iprobe acmag=1
ac lin 1 1k 1k
let zout = abs(v(vref))*1e-3
set zout = "$&zout"
alter iprobe acmag=0

* settling after code steps 0 to 63, 63 to 0, 0 to 31, 31 to 32, 32 to 31
tran 0.5n 1050n
set settle_max = 0
set settle_failed = 0
foreach t 50 250 450 650 850
  let tstart = $t*1e-9
  let tend = tstart + 195e-9
  let vfinal = -1
  meas tran vfinal find v(vref) at=$&tend
  if vfinal < 0
    set settle_failed = 1
  end
  let above = vfinal + $half_lsb
  let below = vfinal - $half_lsb

  * a band edge that is never crossed leaves its time at the step itself
  let tabove = tstart
  let tbelow = tstart
  meas tran tabove when v(vref)=$&above cross=last from=$&tstart to=$&tend
  meas tran tbelow when v(vref)=$&below cross=last from=$&tstart to=$&tend
  let settle = (tabove - tstart)*1e9
  if tbelow > tabove
    let settle = (tbelow - tstart)*1e9
  end
  if settle <= 0
    set settle_failed = 1
  end
  if settle > $settle_max
    set settle_max = "$&settle"
  end
  echo "settle_ns_at_$t = $&settle"
  if $t = 650
    set vmid = "$&vfinal"
  end
end

* at least one select line of each group stays low
let low_a = (v(xvref.a0) + v(xvref.a1) - abs(v(xvref.a0) - v(xvref.a1)))/2
let low_a = (low_a + v(xvref.a2) - abs(low_a - v(xvref.a2)))/2
let low_a = (low_a + v(xvref.a3) - abs(low_a - v(xvref.a3)))/2
let low_b = (v(xvref.b0) + v(xvref.b1) - abs(v(xvref.b0) - v(xvref.b1)))/2
let low_b = (low_b + v(xvref.b2) - abs(low_b - v(xvref.b2)))/2
let low_b = (low_b + v(xvref.b3) - abs(low_b - v(xvref.b3)))/2
let low_c = (v(xvref.c0) + v(xvref.c1) - abs(v(xvref.c0) - v(xvref.c1)))/2
let low_d = (v(xvref.d0) + v(xvref.d1) - abs(v(xvref.d0) - v(xvref.d1)))/2
let worst = vecmax(low_a)
set overlap = "$&worst"
foreach group low_b low_c low_d
  let worst = vecmax($group)
  if worst > $overlap
    set overlap = "$&worst"
  end
end

* mid-scale carry, every bit changes
meas tran peak_high max v(vref) from=650n to=700n
meas tran peak_low min v(vref) from=650n to=700n
let glitch = abs(peak_high - $vmid)
if abs(peak_low - $vmid) > glitch
  let glitch = abs(peak_low - $vmid)
end
let glitch = glitch*1e3
set glitch = "$&glitch"

echo
echo "vref_ratio_code0 = $ratio_0"
echo "vref_ratio_code63 = $ratio_63"
echo "lsb_mv = $lsb_mv"
echo "dnl_max_lsb = $dnl_max"
echo "inl_max_lsb = $inl_max"
echo "monotonic = $monotonic"
echo "i_string_ua = $istring"
echo "i_vdd_static_ua = $ivdd"
echo "settle_max_ns = $settle_max"
echo "settle_failed = $settle_failed"
echo "carry_glitch_mv = $glitch"
echo "select_overlap_max_v = $overlap"
echo "zout_code0_kohm = $zout"
rusage all
.endc
.end
