* dqs_delay design bench: code 0, full code and the major carries, loaded as in the lane

* corner (slow: mos_ss res_wcs cap_wcs 1.14 V 125 C, fast: mos_ff res_bcs cap_bcs 1.26 V -40 C)
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 25
.param vsup=1.2
.param vdd={vsup}

.include ../../analog/dqs_delay.spice
.include ../../analog/strobe_buf.spice
.include ../../analog/slicer_pair.spice
.include ../lane/loads.inc

vdd vdd 0 {vdd}
vdd_line vdd_line 0 {vdd}
vddl vddl 0 {vdd}
.csparam supply_value={vdd}
.option klu

* six DQS cycles, 50 ps edges, into a copy of the gate's output stage through 150 ohm
vsrc src 0 pwl(
+ 0.000n {vdd} 2.000n {vdd} 2.050n 0 2.625n 0 2.675n {vdd} 3.250n {vdd} 3.300n 0 3.875n 0
+ 3.925n {vdd} 4.500n {vdd} 4.550n 0 5.125n 0 5.175n {vdd} 5.750n {vdd} 5.800n 0 6.375n 0
+ 6.425n {vdd} 7.000n {vdd} 7.050n 0 7.625n 0 7.675n {vdd} 8.250n {vdd} 8.300n 0 8.875n 0
+ 8.925n {vdd})
rsrc src drv 150
xdrvn in drv 0 0 sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdrvp in drv vddl vddl sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
cw_in in 0 4f

* code bits from flip-flop outputs, set by alter in the control block
vcode7 code7_src 0 0
vcode6 code6_src 0 0
vcode5 code5_src 0 0
vcode4 code4_src 0 0
vcode3 code3_src 0 0
vcode2 code2_src 0 0
vcode1 code1_src 0 0
vcode0 code0_src 0 0
rcode7 code7_src code7 100
rcode6 code6_src code6 100
rcode5 code5_src code5 100
rcode4 code4_src code4 100
rcode3 code3_src code3 100
rcode2 code2_src code2 100
rcode1 code1_src code1 100
rcode0 code0_src code0 100

* the line on its own supply, loaded by strobe_buf, both slicers and the demux clocks
xdqs_delay in strobe code7 code6 code5 code4 code3 code2 code1 code0 vdd_line 0 dqs_delay
xstrobe_buf strobe clk clkb vdd 0 strobe_buf
* The slicer inputs sit 20 mV apart. With equal inputs and no mismatch both latches stay
* balanced through every evaluation, and at slow the transient stops (timestep too small).
v_common common 0 {vdd-0.15}
v_common_n common_n 0 {vdd-0.17}
xslicer_pair common common_n clk clkb 0 0 0 0 0 0 0 0 0 0 0 0 rise_q rise_qb fall_q fall_qb vdd 0 slicer_pair
c_demux_r clk 0 {load_demux_clk}
c_demux_f clkb 0 {load_demux_clk}
cw_strobe strobe 0 4f
cw_clk clk 0 10f
cw_clkb clkb 0 10f

.control
set num_threads=1
let supply = supply_value
let vh = 0.5*supply
compose codes values 0 31 32 63 64 127 128 255
let count = length(codes)
let rise = vector(count)*0
let fall = vector(count)*0
let rise_first = vector(count)*0
let fall_first = vector(count)*0
let power = vector(count)*0
let moves = vector(4)*0
let runs = 0

* every code at a 5 ps maximum step, then codes 0 and 255 again at 2.5 ps
* A 10 ps step moved codes 0 and 255 by 2.5 ps against 5 ps at tt.
let index = 0
let check = 0
while index < count + 2
  if index < count
    let code = codes[index]
    set step = 5p
  else
    let check = index - count
    let code = check*255
    set step = 2.5p
  end
  let bit = 0
  while bit < 8
    let level = supply*(floor(code/2^bit) - 2*floor(code/2^(bit + 1)))
    alter vcode$&bit dc = $&level
    let bit = bit + 1
  end
  tran 5p 15n 0 $step
  let runs = runs + 1
  echo "run $&runs code $&code maximum step $step"
  rusage traniter tranpoints

  * Edges are paired by their count, so every one of the six pulses must leave the line. A
  * line that swallows the first pulse would otherwise read a whole tCK long.
  foreach name rise1 fall1 rise3 fall3 start_time last_rise last_fall
    let $name = -1
  end
  meas tran rise1 trig v(in) val=$&vh rise=1 targ v(strobe) val=$&vh rise=1
  meas tran fall1 trig v(in) val=$&vh fall=1 targ v(strobe) val=$&vh fall=1
  meas tran rise3 trig v(in) val=$&vh rise=3 targ v(strobe) val=$&vh rise=3
  meas tran fall3 trig v(in) val=$&vh fall=3 targ v(strobe) val=$&vh fall=3
  meas tran start_time when v(strobe)=$&vh rise=1
  meas tran last_rise when v(strobe)=$&vh rise=6
  meas tran last_fall when v(strobe)=$&vh fall=6
  foreach name rise1 fall1 rise3 fall3 start_time last_rise last_fall
    if $name <= 0
      echo "error: no $name edge at code $&code"
      quit 1
    end
  end

  if index < count
    let rise[index] = rise3*1e12
    let fall[index] = fall3*1e12
    let rise_first[index] = rise1*1e12
    let fall_first[index] = fall1*1e12

    * two DQS cycles once the whole line toggles
    let stop_time = start_time + 2.5e-9
    if stop_time > 14.9e-9
      echo "error: power window runs past the transient at code $&code"
      quit 1
    end
    let current = 1
    meas tran current avg i(vdd_line) from=$&start_time to=$&stop_time
    if current >= 0
      echo "error: no line supply current at code $&code"
      quit 1
    end
    let power[index] = -current*supply*1e6
  else
    let other = check*(count - 1)
    let moves[2*check] = abs(rise3*1e12 - rise[other])
    let moves[2*check + 1] = abs(fall3*1e12 - fall[other])
  end
  destroy all
  let index = index + 1
end

* figures
let last = count - 1
let code0_rise_ps = rise[0]
let code0_fall_ps = fall[0]
let full_rise_ps = rise[last]
let full_fall_ps = fall[last]
let range_rise_ns = (rise[last] - rise[0])*1e-3
let range_fall_ns = (fall[last] - fall[0])*1e-3
let range_ns = range_rise_ns
if range_fall_ns < range_ns
  let range_ns = range_fall_ns
end
let mismatch_ps = vecmax(abs(rise - fall))
let first_edge_ps = vecmax(abs(rise_first - rise))
let first_fall_ps = vecmax(abs(fall_first - fall))
if first_fall_ps > first_edge_ps
  let first_edge_ps = first_fall_ps
end

* carries: 31 to 32, 63 to 64, 127 to 128, largest and smallest of rise and fall
let carry_step_max_ps = -1e9
let carry_step_min_ps = 1e9
let pair = 1
while pair < last
  let step_rise = rise[pair + 1] - rise[pair]
  let step_fall = fall[pair + 1] - fall[pair]
  foreach name step_rise step_fall
    if $name > carry_step_max_ps
      let carry_step_max_ps = $name
    end
    if $name < carry_step_min_ps
      let carry_step_min_ps = $name
    end
  end
  let pair = pair + 2
end
let average_step_ps = range_ns*1e3/255
let power_code0_uw = power[0]
let power_full_uw = power[last]
let half_step_move_ps = vecmax(moves)

foreach name code0_rise_ps code0_fall_ps full_rise_ps full_fall_ps range_ns average_step_ps carry_step_max_ps carry_step_min_ps mismatch_ps first_edge_ps power_code0_uw power_full_uw half_step_move_ps
  print $name
end
if half_step_move_ps >= 2
  echo "error: codes 0 and 255 moved by 2 ps or more at half the maximum step"
  quit 1
end
rusage all
.endc
.end
