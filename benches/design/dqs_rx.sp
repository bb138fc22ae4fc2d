* dqs_rx design bench

* corner (slow: mos_ss res_wcs cap_wcs 1.14 V 125 C, fast: mos_ff res_bcs cap_bcs 1.26 V -40 C)
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../analog/dqs_rx.spice
.include ../../analog/dqs_term.spice
.include ../../channel/board.spice
.include ../../channel/dram.spice

.param vq=1.2
.temp 25
.param swing=0.1
.csparam vq={vq}

* DRAM legs for 34 ohm: 7 at tt, 8 at slow, 6 at fast
.param dram_legs=7

* pad leg: channel impedance, on-die termination, pad
.subckt pad_leg src pad vddq
rs src pad 40
xrt vddq pad 0 rppd w=20u l=2.8u
cpad pad 0 200f
.ends pad_leg

* gate block input and the wire to it
.subckt rx_load out
cgate out 0 5f
cwire out 0 4f
.ends rx_load

* A 40 ohm source against 40 ohm to VDDQ puts the pad at (src + VDDQ) / 2.
.func drive(vpad) {2*vpad - vq}

vddq vddq 0 {vq}

* trip points: dqs_c held at the common mode, dqs_t swept by dc in the control block
vdd_trip vdd_trip 0 {vq}
vt75 st75 0 {drive(0.75*vq)}
vc75 sc75 0 {drive(0.75*vq)}
vt80 st80 0 {drive(0.8*vq)}
vc80 sc80 0 {drive(0.8*vq)}
vt90 st90 0 {drive(0.9*vq)}
vc90 sc90 0 {drive(0.9*vq)}
vt100 st100 0 {drive(vq)}
vc100 sc100 0 {drive(vq)}
xlt75 st75 pt75 vddq pad_leg
xlc75 sc75 pc75 vddq pad_leg
xlt80 st80 pt80 vddq pad_leg
xlc80 sc80 pc80 vddq pad_leg
xlt90 st90 pt90 vddq pad_leg
xlc90 sc90 pc90 vddq pad_leg
xlt100 st100 pt100 vddq pad_leg
xlc100 sc100 pc100 vddq pad_leg
xrx75 pt75 pc75 out75 vdd_trip 0 dqs_rx
xrx80 pt80 pc80 out80 vdd_trip 0 dqs_rx
xrx90 pt90 pc90 out90 vdd_trip 0 dqs_rx
xrx100 pt100 pc100 out100 vdd_trip 0 dqs_rx
xload75 out75 rx_load
xload80 out80 rx_load
xload90 out90 rx_load
xload100 out100 rx_load

* far-rank strobe: 800 MHz, 300 ps edges, +-200 mV at 0.8 VDDQ
vdd_duty vdd_duty 0 {vq}
vdt sdt 0 pulse({drive(0.8*vq - swing)} {drive(0.8*vq + swing)} 1n 300p 300p 325p 1.25n)
vdc sdc 0 pulse({drive(0.8*vq + swing)} {drive(0.8*vq - swing)} 1n 300p 300p 325p 1.25n)
xldt sdt pdt vddq pad_leg
xldc sdc pdc vddq pad_leg
xduty pdt pdc outduty vdd_duty 0 dqs_rx
xloadduty outduty rx_load

* burst end, postamble, release to idle, then the first preamble edge
vdd_idle vdd_idle 0 {vq}
vit sit 0 pwl(0 {drive(0.8*vq + swing)} 2n {drive(0.8*vq + swing)} 2.3n {drive(0.8*vq - swing)}
+ 3n {drive(0.8*vq - swing)} 3.2n {vq} 10n {vq})
vic sic 0 pwl(0 {drive(0.8*vq - swing)} 2n {drive(0.8*vq - swing)} 2.3n {drive(0.8*vq + swing)}
+ 3n {drive(0.8*vq + swing)} 3.2n {vq} 10n {vq} 10.3n {drive(vq - 2*swing)} 14n {drive(vq - 2*swing)})
xlit sit pit vddq pad_leg
xlic sic pic vddq pad_leg
xidle pit pic outidle vdd_idle 0 dqs_rx
xloadidle outidle rx_load

* power-up with both legs released to VDDQ
vpower vdd_power 0 pwl(0 0 1n {vq})
xlpt vdd_power ppt vdd_power pad_leg
xlpc vdd_power ppc vdd_power pad_leg
xpower ppt ppc outpower vdd_power 0 dqs_rx
xloadpower outpower rx_load

* One DIMM of one rank in slot 0, slot 1 empty, one-rank termination on, the DRAM
* driving DQS_t low and DQS_c high. No channel deck sets this up, so the route is built
* here from the board's own pair cells.
vdd_1d1r vdd_1d1r 0 {vq}
vdram vddq_dram 0 {vq}
vpu_t pu_t 0 {vq}
vpd_t pd_t 0 {vq}
vpu_c pu_c 0 0
vpd_c pd_c 0 0
xmain1 pad_t_1d1r pad_c_1d1r n1t n1c board_pair_cell len={board_length_main/4}
xmain2 n1t n1c n2t n2c board_pair_cell len={board_length_main/4}
xmain3 n2t n2c n3t n3c board_pair_cell len={board_length_main/4}
xmain4 n3t n3c slot0t slot0c board_pair_cell len={board_length_main/4}
xslots slot0t slot0c slot1t slot1c board_pair_cell len={board_length_slots}
xstub0 slot0t slot0c dram0t dram0c board_pair_cell len={board_length_stub0}
cpad_ctrl_t pad_t_1d1r 0 200f
cpad_ctrl_c pad_c_1d1r 0 200f
cpad_dram_t dram0t 0 250f
cpad_dram_c dram0c 0 250f
xrank0_t dram0t pu_t pd_t 0 vddq_dram 0 dram_pod legs={dram_legs}
xrank0_c dram0c pu_c pd_c 0 vddq_dram 0 dram_pod legs={dram_legs}
xterm_t pad_t_1d1r vdd_1d1r vdd_1d1r vddq vdd_1d1r 0 dqs_term
xterm_c pad_c_1d1r vdd_1d1r vdd_1d1r vddq vdd_1d1r 0 dqs_term
xrx_1d1r pad_t_1d1r pad_c_1d1r out_1d1r vdd_1d1r 0 dqs_rx
xload_1d1r out_1d1r rx_load

* trip points at the one-rank common mode, set in the control block
vt_one st_one 0 {drive(0.8*vq)}
vc_one sc_one 0 {drive(0.8*vq)}
xlt_one st_one pt_one vddq pad_leg
xlc_one sc_one pc_one vddq pad_leg
xrx_one pt_one pc_one out_one vdd_trip 0 dqs_rx
xload_one out_one rx_load

.control
set num_threads=1
let vhalf = vq/2
set trips_missing = 0

* trip points in mV of pad differential; the sweep moves dqs_t only, so the
* common mode shifts by half the differential (under 15 mV at any trip)
foreach k 75 80 90 100
  let base = 2*({vq}*$k/100 - 0.06) - {vq}
  let top = 2*({vq}*$k/100 + 0.06) - {vq}
  dc vt$k $&base $&top 0.5m
  let vdiff = v(pt$k) - v(pc$k)
  let trip = -1e3
  meas dc trip find vdiff when v(out$k)=$&vhalf rise=1
  if trip = -1e3
    let count = $trips_missing + 1
    set trips_missing = "$&count"
  end
  let trip_rise_mv_$k = 1e3*trip
  print trip_rise_mv_$k
  dc vt$k $&top $&base -0.5m
  let vdiff = v(pt$k) - v(pc$k)
  let trip = -1e3
  meas dc trip find vdiff when v(out$k)=$&vhalf fall=1
  if trip = -1e3
    let count = $trips_missing + 1
    set trips_missing = "$&count"
  end
  let trip_fall_mv_$k = 1e3*trip
  print trip_fall_mv_$k
end

* one DIMM of one rank: burst common mode and the read of both polarities
set cm_one = 0
set out_one_low = 99
set out_one_high = -99
op
let cm_1d1r_ratio = (v(pad_t_1d1r) + v(pad_c_1d1r))/2/{vq}
let swing_1d1r_mv = (v(pad_c_1d1r) - v(pad_t_1d1r))*1e3
let out_1d1r_low = v(out_1d1r)
print cm_1d1r_ratio swing_1d1r_mv out_1d1r_low
set cm_one = "$&cm_1d1r_ratio"
set out_one_low = "$&out_1d1r_low"
alter vpu_t dc=0
alter vpd_t dc=0
alter vpu_c dc=$&vq
alter vpd_c dc=$&vq
op
let out_1d1r_high = v(out_1d1r)
print out_1d1r_high
set out_one_high = "$&out_1d1r_high"
alter vpu_t dc=$&vq
alter vpd_t dc=$&vq
alter vpu_c dc=0
alter vpd_c dc=0

* trip points at the one-rank common mode
let centre = 2*{vq}*$cm_one - {vq}
alter vc_one dc=$&centre
let base = 2*({vq}*$cm_one - 0.06) - {vq}
let top = 2*({vq}*$cm_one + 0.06) - {vq}
dc vt_one $&base $&top 0.5m
let vdiff = v(pt_one) - v(pc_one)
let trip = -1e3
meas dc trip find vdiff when v(out_one)=$&vhalf rise=1
if trip = -1e3
  let count = $trips_missing + 1
  set trips_missing = "$&count"
end
let trip_rise_mv_one = 1e3*trip
print trip_rise_mv_one
dc vt_one $&top $&base -0.5m
let vdiff = v(pt_one) - v(pc_one)
let trip = -1e3
meas dc trip find vdiff when v(out_one)=$&vhalf fall=1
if trip = -1e3
  let count = $trips_missing + 1
  set trips_missing = "$&count"
end
let trip_fall_mv_one = 1e3*trip
print trip_fall_mv_one

tran 2p 20n 0 5p
let vhalf = vq/2
let missing = $trips_missing
if $out_one_low > vhalf | $out_one_high < vhalf | $cm_one < 0.5
  let missing = missing + 1
end

* idle after the postamble, and during power-up while the bias settles
let idle_peak = -1
meas tran idle_peak max v(outidle) from=2.9n to=10n
let idle_out = -1
meas tran idle_out find v(outidle) at=9.9n
let power_peak = -1
meas tran power_peak max v(outpower) from=2n to=20n
if idle_peak < 0 | idle_out < 0 | power_peak < 0
  let missing = missing + 1
end

* first preamble edge from idle, from the differential leaving zero
let vdidle = v(pit) - v(pic)
let first = -1
meas tran first trig vdidle val=1m rise=1 td=9n targ v(outidle) val=$&vhalf rise=1 td=9n
if first < 0
  let missing = missing + 1
end
let delay_first_ps = 1e12*first

* far-rank strobe, edges 4 to 11
let vdduty = v(pdt) - v(pdc)
let sum_rise = 0
let sum_fall = 0
let sum_high = 0
let sum_low = 0
foreach n 4 5 6 7 8 9 10 11
  let d = -1
  meas tran d trig vdduty val=0 rise=$n targ v(outduty) val=$&vhalf rise=$n
  if d < 0
    let missing = missing + 1
  end
  let sum_rise = sum_rise + d
  let d = -1
  meas tran d trig vdduty val=0 fall=$n targ v(outduty) val=$&vhalf fall=$n
  if d < 0
    let missing = missing + 1
  end
  let sum_fall = sum_fall + d
  let d = -1
  meas tran d trig v(outduty) val=$&vhalf rise=$n targ v(outduty) val=$&vhalf fall=$n
  if d < 0
    let missing = missing + 1
  end
  let sum_high = sum_high + d
  let d = -1
  meas tran d trig v(outduty) val=$&vhalf fall=$n targ v(outduty) val=$&vhalf rise=$n+1
  if d < 0
    let missing = missing + 1
  end
  let sum_low = sum_low + d
end
let delay_rise_ps = 1e12*sum_rise/8
let delay_fall_ps = 1e12*sum_fall/8
let duty_error_ui = abs(sum_high - sum_low)/2/8/625e-12

* supply current while toggling and at idle
let idd = 1
meas tran idd avg i(vdd_duty) from=5n to=15n
let idd_toggle_ua = -1e6*idd
let idd = 1
meas tran idd avg i(vdd_idle) from=5n to=9.9n
let idd_idle_ua = -1e6*idd
if idd_toggle_ua < 0 | idd_idle_ua < 0
  let missing = missing + 1
end
let supply_ua = max(idd_toggle_ua, idd_idle_ua)

echo
echo "dqs_rx figures"
print idle_out idle_peak power_peak
print duty_error_ui delay_rise_ps delay_fall_ps delay_first_ps
print idd_toggle_ua idd_idle_ua supply_ua
print missing
rusage all
.endc

.end
