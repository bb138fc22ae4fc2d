* dq_term design deck: leg resistance over pad voltage, pad capacitance, switching
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 25
.param vsup=1.2

.include ../../analog/dq_term.spice
.include ../../channel/board.spice
.include ../../channel/dram.spice

* DRAM legs for 34 ohm: 7 at tt, 8 at slow, 6 at fast
.param dram_legs=7

* supplies and enable through a gate-like source impedance
vvddq vddq 0 {vsup}
vvdd vdd 0 {vsup}
venable enable 0 dc 0 pulse(0 {vsup} 1n 60p 60p 4n 10n)
rsrc enable odt_en 150

* pad held by a stiff source for the resistance and admittance
vpad pad 0 {0.8*vsup} ac 1
venable_one enable_one 0 0
rsrc_one enable_one odt_one 150
xterm pad odt_en odt_one vddq vdd 0 dq_term

* One DIMM of one rank in slot 0, slot 1 empty, its pull-down on.
* No channel deck sets this up, so the route is built here from the board's own cells.
vdram vddq_dram 0 {vsup}
xmain1 pad_1d1r n1 board_cell len={board_length_main/4}
xmain2 n1 n2 board_cell len={board_length_main/4}
xmain3 n2 n3 board_cell len={board_length_main/4}
xmain4 n3 slot0 board_cell len={board_length_main/4}
xslots slot0 slot1 board_cell len={board_length_slots}
xstub0 slot0 dram0 board_cell len={board_length_stub0}
cpad_ctrl pad_1d1r 0 200f
cpad_dram dram0 0 250f
xrank0 dram0 vddq_dram vddq_dram 0 vddq_dram 0 dram_pod legs={dram_legs}
vodt_1d1r odt_1d1r 0 {vsup}
vodt_one_1d1r odt_one_1d1r 0 {vsup}
xterm_1d1r pad_1d1r odt_1d1r odt_one_1d1r vddq vdd 0 dq_term

.control
set num_threads=1
op
let vq = v(vddq)
set vq = "$&vq"
let half = 0.5*vq
set half = "$&half"

* leg resistance, odt_en high
alter venable dc=$vq
let lo = 0.5*vq
* end a little past 0.95 x VDDQ so that rounding keeps the last point
let hi = 0.951*vq
let step = 0.05*vq
dc vpad $&lo $&hi $&step
let r = ($vq - v(pad))/i(vpad)
let rswitch = ($vq - v(xterm.mid))/i(vpad)
let ratio = v(pad)/$vq
print ratio r rswitch
let r_050 = r[0]
let r_075 = r[5]
let r_095 = r[9]
let rswitch_075 = rswitch[5]
set r_050 = "$&r_050"
set r_075 = "$&r_075"
set r_095 = "$&r_095"
set rswitch_075 = "$&rswitch_075"
let rmin = vecmin(r)
let rmax = vecmax(r)
set r_min = "$&rmin"
set r_max = "$&rmax"

* one-rank leg, both legs on
let r_main = r
alter venable_one dc=$vq
dc vpad $&op1.lo $&op1.hi $&op1.step
let r_both = ($vq - v(pad))/i(vpad)
let r_one = 1/(1/r_both - 1/dc1.r_main)
let r_one_075 = r_one[5]
let r_both_075 = r_both[5]
set r_one_075 = "$&r_one_075"
set r_both_075 = "$&r_both_075"
let rmin = vecmin(r_one)
let rmax = vecmax(r_one)
set r_one_min = "$&rmin"
set r_one_max = "$&rmax"
alter venable_one dc=0

* one DIMM of one rank: low level with and without the one-rank leg
op
let level = v(pad_1d1r)/$vq
set level_1d1r = "$&level"
alter vodt_one_1d1r dc=0
op
let level = v(pad_1d1r)/$vq
set level_1d1r_off = "$&level"
alter vodt_one_1d1r dc=$vq

* small-signal at pad = VDDQ
alter vpad dc=$vq
ac lin 1 1k 1k
let r_100 = real(1/(-i(vpad)))
set r_100 = "$&r_100"
let rmin = $r_min
let rmax = $r_max
if r_100 < rmin
  let rmin = r_100
end
if r_100 > rmax
  let rmax = r_100
end
let rdev = 100*abs(rmax - 40)/40
if abs(rmin - 40) > abs(rmax - 40)
  let rdev = 100*abs(rmin - 40)/40
end
set r_min = "$&rmin"
set r_max = "$&rmax"
set r_dev = "$&rdev"

* pad admittance at 800 MHz, pad at 0.8 VDDQ
let vpad_dc = 0.8*$vq
alter vpad dc=$&vpad_dc
op
let i_on = i(vpad)*1e3
let i_vdd = -i(vvdd)*1e6
set i_on = "$&i_on"
set i_vdd = "$&i_vdd"
ac lin 1 800meg 800meg
let c_on = imag(-i(vpad))/(2*pi*800e6)*1e15
let r_800 = 1/real(-i(vpad))
set c_on = "$&c_on"
set r_800 = "$&r_800"
alter venable dc=0
ac lin 1 800meg 800meg
let c_off = imag(-i(vpad))/(2*pi*800e6)*1e15
set c_off = "$&c_off"
op
let i_off = abs(i(vpad))*1e6
set i_off = "$&i_off"

* switching, pad at 0.8 VDDQ
tran 2p 8n
let ion = i(vpad)
meas tran i_final find ion at=4.8n
let i90 = 0.9*i_final
let i10 = 0.1*i_final
set i90 = "$&i90"
set i10 = "$&i10"
meas tran t_on trig v(enable) val=$half rise=1 targ ion val=$i90 rise=1
meas tran t_off trig v(enable) val=$half fall=1 targ ion val=$i10 fall=1
let t_on = t_on*1e9
let t_off = t_off*1e9

echo
echo "r_050_ohm = $r_050"
echo "r_075_ohm = $r_075"
echo "r_095_ohm = $r_095"
echo "r_100_ohm = $r_100"
echo "r_min_ohm = $r_min"
echo "r_max_ohm = $r_max"
echo "r_dev_pct = $r_dev"
echo "r_switch_075_ohm = $rswitch_075"
echo "r_800m_ohm = $r_800"
echo "c_pad_on_ff = $c_on"
echo "c_pad_off_ff = $c_off"
echo "i_vddq_080_ma = $i_on"
echo "i_pad_off_ua = $i_off"
echo "i_vdd_static_ua = $i_vdd"
echo "r_one_075_ohm = $r_one_075"
echo "r_one_min_ohm = $r_one_min"
echo "r_one_max_ohm = $r_one_max"
echo "r_both_075_ohm = $r_both_075"
echo "level_1d1r_ratio = $level_1d1r"
echo "level_1d1r_off_ratio = $level_1d1r_off"
echo "t_on_ns = $&t_on"
echo "t_off_ns = $&t_off"
rusage all
.endc
.end
