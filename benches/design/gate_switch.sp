* Gate design bench: tightest rank switch, far rank then near rank at G = tCCD + 2
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
* The corner sets vdd and the temperature.
.param vsup={vdd}
.include ../../analog/dqs_rx.spice
.include ../../analog/gate.spice

* supplies: gate on vdd, receiver on vrx, bench drivers on vdrv
vdd vdd 0 {vsup}
vrx vrx 0 {vsup}
vdrv vdrv 0 {vsup}

* gate_delay stand-in for open_late
.subckt bench_drive a y vdrv wn=2u wp=3u
xn y a 0 0 sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xp y a vdrv vdrv sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends

* pad leg: channel impedance, on-die termination, pad
.subckt pad_leg src pad vddq
rs src pad 40
xrt vddq pad 0 rppd w=20u l=2.8u
cpad pad 0 200f
.ends

* DQS at the pads, +-200 mV around 0.8 VDDQ with 300 ps edges; a 40 ohm source against 40 ohm puts the pad at (src + VDDQ) / 2
.param swing=0.1
.param vhi={2*(0.8*vsup + swing) - vsup}
.param vlo={2*(0.8*vsup - swing) - vsup}

* Far rank A (data edge 0 at 8.6 ns) then near rank B 11.6 ns later (9.28 tCK), each from an idle bus.
* Edge -2 leaves idle 110 ps ahead of its slot and crosses 230 ps early, 745 ps after A's last edge.
vdt dt_src 0 pwl(0n {vsup} 7.09n {vsup} 7.39n {vhi} 7.825n {vhi} 8.125n {vlo} 8.45n {vlo} 8.75n {vhi} 9.075n {vhi} 9.375n {vlo} 9.7n {vlo} 10n {vhi}
+ 10.325n {vhi} 10.625n {vlo} 10.95n {vlo} 11.25n {vhi} 11.575n {vhi} 11.875n {vlo} 12.2n {vlo} 12.5n {vhi} 12.825n {vhi} 13.125n {vlo} 13.45n {vlo}
+ 13.75n {vhi} 14.075n {vhi} 14.375n {vlo} 14.7n {vlo} 15n {vhi} 15.325n {vhi} 15.625n {vlo} 15.95n {vlo} 16.25n {vhi} 16.575n {vhi} 16.875n {vlo}
+ 17.2n {vlo} 17.5n {vhi} 17.825n {vhi} 18.125n {vlo} 18.45n {vlo} 18.65n {vsup} 18.69n {vsup} 18.99n {vhi} 19.425n {vhi} 19.725n {vlo} 20.05n {vlo}
+ 20.35n {vhi} 20.675n {vhi} 20.975n {vlo} 21.3n {vlo} 21.6n {vhi} 21.925n {vhi} 22.225n {vlo} 22.55n {vlo} 22.85n {vhi} 23.175n {vhi} 23.475n {vlo}
+ 23.8n {vlo} 24.1n {vhi} 24.425n {vhi} 24.725n {vlo} 25.05n {vlo} 25.35n {vhi} 25.675n {vhi} 25.975n {vlo} 26.3n {vlo} 26.6n {vhi} 26.925n {vhi}
+ 27.225n {vlo} 27.55n {vlo} 27.85n {vhi} 28.175n {vhi} 28.475n {vlo} 28.8n {vlo} 29.1n {vhi} 29.425n {vhi} 29.725n {vlo} 30.05n {vlo} 30.25n {vsup})
vdc dc_src 0 pwl(0n {vsup} 7.09n {vsup} 7.39n {vlo} 7.825n {vlo} 8.125n {vhi} 8.45n {vhi} 8.75n {vlo} 9.075n {vlo} 9.375n {vhi} 9.7n {vhi} 10n {vlo}
+ 10.325n {vlo} 10.625n {vhi} 10.95n {vhi} 11.25n {vlo} 11.575n {vlo} 11.875n {vhi} 12.2n {vhi} 12.5n {vlo} 12.825n {vlo} 13.125n {vhi} 13.45n {vhi}
+ 13.75n {vlo} 14.075n {vlo} 14.375n {vhi} 14.7n {vhi} 15n {vlo} 15.325n {vlo} 15.625n {vhi} 15.95n {vhi} 16.25n {vlo} 16.575n {vlo} 16.875n {vhi}
+ 17.2n {vhi} 17.5n {vlo} 17.825n {vlo} 18.125n {vhi} 18.45n {vhi} 18.65n {vsup} 18.69n {vsup} 18.99n {vlo} 19.425n {vlo} 19.725n {vhi} 20.05n {vhi}
+ 20.35n {vlo} 20.675n {vlo} 20.975n {vhi} 21.3n {vhi} 21.6n {vlo} 21.925n {vlo} 22.225n {vhi} 22.55n {vhi} 22.85n {vlo} 23.175n {vlo} 23.475n {vhi}
+ 23.8n {vhi} 24.1n {vlo} 24.425n {vlo} 24.725n {vhi} 25.05n {vhi} 25.35n {vlo} 25.675n {vlo} 25.975n {vhi} 26.3n {vhi} 26.6n {vlo} 26.925n {vlo}
+ 27.225n {vhi} 27.55n {vhi} 27.85n {vlo} 28.175n {vlo} 28.475n {vhi} 28.8n {vhi} 29.1n {vlo} 29.425n {vlo} 29.725n {vhi} 30.05n {vhi} 30.25n {vsup})
xpt dt_src dqs_t vdrv pad_leg
xpc dc_src dqs_c vdrv pad_leg
xrx dqs_t dqs_c dqs_in vrx 0 dqs_rx
cw_rx dqs_in 0 4f ; route from the receiver

* clk800, 800 MHz, 50 ps edges through 150 ohm
vck ck_src 0 pulse(0 {vsup} 0.5n 50p 50p 575p 1.25n)
rck ck_src clk800 150

* reads 8 tCK apart on the 200 MHz grid: A at rd_phase 0, B at rd_phase 2, so the open pulses are 10 tCK apart;
* C at rd_phase 3 after the clock has come to rest
vrs rs_src 0 pwl(0n 0 2n 0 2.05n {vsup} 7n {vsup} 7.05n 0 12n 0 12.05n {vsup} 17n {vsup} 17.05n 0 52n 0 52.05n {vsup} 57n {vsup} 57.05n 0)
rrs rs_src rd_start 150
vph1 ph1_src 0 pwl(0n 0 10n 0 10.05n {vsup} 20n {vsup} 20.05n 0 45n 0 45.05n {vsup})
rph1 ph1_src rd_phase1 150
vlow low_src 0 0
vph0 ph0_src 0 pwl(0n 0 45n 0 45.05n {vsup})
rph0 ph0_src rd_phase0 150
rco3 low_src coarse3 150
rco2 low_src coarse2 150
rco1 low_src coarse1 150
rco0 low_src coarse0 150
rgi8 low_src gcode_in8 150
rgi7 low_src gcode_in7 150
rgi6 low_src gcode_in6 150
rgi5 low_src gcode_in5 150
rgi4 low_src gcode_in4 150
rgi3 low_src gcode_in3 150
rgi2 low_src gcode_in2 150
rgi1 low_src gcode_in1 150
rgi0 low_src gcode_in0 150
rdi7 low_src dcode_in7 150
rdi6 low_src dcode_in6 150
rdi5 low_src dcode_in5 150
rdi4 low_src dcode_in4 150
rdi3 low_src dcode_in3 150
rdi2 low_src dcode_in2 150
rdi1 low_src dcode_in1 150
rdi0 low_src dcode_in0 150
rgt low_src gate_train 150
rce low_src cal_en 150

* first-edge codes: 9 for A, 3 for B
vfi3 fi3_src 0 pwl(0n {vsup} 12n {vsup} 12.05n 0)
rfi3 fi3_src fcode_in3 150
rfi2 low_src fcode_in2 150
vfi1 fi1_src 0 pwl(0n 0 12n 0 12.05n {vsup})
rfi1 fi1_src fcode_in1 150
vhigh high_src 0 {vsup}
rfi0 high_src fcode_in0 150

* open_late 1.59 ns ahead of each rank's data edge 0, near the middle of B's window at tt and slow, one tCK wide,
* through an inverter (fine delays about 1.1 and 0.2 ns)
vol ol_src 0 pwl(0n {vsup} 7.01n {vsup} 7.06n 0 8.26n 0 8.31n {vsup} 18.61n {vsup} 18.66n 0 19.86n 0 19.91n {vsup})
rol ol_src ol_drv 150
xol ol_drv open_late vdrv bench_drive

* frame_rst at start
vfr fr_src 0 pwl(0n {vsup} 1.5n {vsup} 1.55n 0)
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
tran 20p 61n
let vm = 0.5*v(vdd)[0]
let vlo = 0.2*v(vdd)[0]
let vhi = 0.8*v(vdd)[0]
let tck = 1.25e-9
let n = length(time)
let tt = time[1,n-1]
let vsup_v = v(vdd)[0]
echo "vdd_v = $&vsup_v"
let bad = 0

* edges at the gate input (A before 18.4 ns) and through the gate (A before 18.7 ns, a gate latency later)
let di = v(dqs_in) gt vm
let dg = v(dqs_gated) gt vm
let dgl = v(dqs_gated) gt vlo
let dgh = v(dqs_gated) gt vhi
let wa = tt lt 18.4e-9
let wb = tt gt 18.4e-9
let wga = tt lt 18.7e-9
let wgb = tt gt 18.7e-9
let in_a = mean(abs(di[1,n-1] - di[0,n-2])*wa)*length(wa)
let in_b = mean(abs(di[1,n-1] - di[0,n-2])*wb)*length(wb)
let out_a = mean(abs(dg[1,n-1] - dg[0,n-2])*wga)*length(wa)
let out_b = mean(abs(dg[1,n-1] - dg[0,n-2])*wgb)*length(wb)
let runts = abs(mean(abs(dg[1,n-1] - dg[0,n-2])) - mean(abs(dgl[1,n-1] - dgl[0,n-2])))*length(wa) + abs(mean(abs(dg[1,n-1] - dg[0,n-2])) - mean(abs(dgh[1,n-1] - dgh[0,n-2])))*length(wa)
echo "input_edges_a = $&in_a"
echo "input_edges_b = $&in_b"
echo "gated_edges_a = $&out_a"
echo "gated_edges_b = $&out_b"
echo "runt_edges = $&runts"
let edges_ok = (abs(in_a - 18) lt 0.5) * (abs(in_b - 18) lt 0.5) * (abs(out_a - 18) lt 0.5) * (abs(out_b - 18) lt 0.5) * (runts lt 0.5)
echo "edges_ok = $&edges_ok"
meas tran mmax max v(missing) from=2n to=61n
let missing_ok = mmax lt vlo
echo "missing_ok = $&missing_ok"

* A's 9th falling edge and B's edge -2 at the gate input
let t9a = -1
let tb2 = -1
meas tran t9a when v(dqs_in)=$&vm fall=9
meas tran tb2 when v(dqs_in)=$&vm rise=10
let spacing_ps = (tb2 - t9a)*1e12
echo "spacing_ps = $&spacing_ps"
let bad = bad + (t9a lt 0) + (tb2 lt 0)

* close: the 9th falling edge to dm (the missing check) and gst (the latch state) both low; A and B close on opposite s
let t9b = -1
meas tran t9b when v(dqs_in)=$&vm fall=18
let tdma = -1
let tgsa = -1
let tdmb = -1
let tgsb = -1
let tgca = -1
meas tran tdma when v(xdut.dm)=$&vm fall=1 td=$&t9a
meas tran tgsa when v(xdut.gst)=$&vm fall=1 td=$&t9a
meas tran tdmb when v(xdut.dm)=$&vm fall=1 td=$&t9b
meas tran tgsb when v(xdut.gst)=$&vm fall=1 td=$&t9b
meas tran tgca when v(xdut.gc)=$&vm fall=1 td=$&t9a
let bad = bad + (t9b lt 0) + (tdma lt t9a) + (tgsa lt t9a) + (tdmb lt t9b) + (tgsb lt t9b) + (tgca lt t9a)
let t_close_a_ps = (max(tdma, tgsa) - t9a)*1e12
let t_close_b_ps = (max(tdmb, tgsb) - t9b)*1e12
let t_close_ps = max(t_close_a_ps, t_close_b_ps)
let t_close_enable_ps = (tgca - t9a)*1e12
echo "t_close_a_ps = $&t_close_a_ps"
echo "t_close_b_ps = $&t_close_b_ps"
echo "t_close_ps = $&t_close_ps"
echo "t_close_enable_ps = $&t_close_enable_ps"

* open: open_late to the enable, for A after idle and for B at the switch
let tola = -1
let tolb = -1
let tgoa = -1
let tgob = -1
meas tran tola when v(open_late)=$&vm rise=1
meas tran tolb when v(open_late)=$&vm rise=2
meas tran tgoa when v(xdut.gc)=$&vm rise=1 td=$&tola
meas tran tgob when v(xdut.gc)=$&vm rise=1 td=$&tolb
let bad = bad + (tola lt 0) + (tolb lt 0) + (tgoa lt tola) + (tgob lt tolb)
let t_open_a_ps = (tgoa - tola)*1e12
let t_open_b_ps = (tgob - tolb)*1e12
let t_open_ps = max(t_open_a_ps, t_open_b_ps)
echo "t_open_a_ps = $&t_open_a_ps"
echo "t_open_b_ps = $&t_open_b_ps"
echo "t_open_ps = $&t_open_ps"

* window: open_late times that open the enable before B's edge -2 and after A's latch has closed
let window_ps = spacing_ps - t_close_ps - t_open_ps
let window_tck = window_ps*1e-12/tck
let ol_early_margin_ps = (tolb - t9a)*1e12 - t_close_ps
let ol_late_margin_ps = (tb2 - tolb)*1e12 - t_open_ps
let window_plan_ps = 745 - t_close_ps - t_open_ps
echo "window_ps = $&window_ps"
echo "window_tck = $&window_tck"
echo "window_at_745_ps = $&window_plan_ps"
echo "open_late_early_margin_ps = $&ol_early_margin_ps"
echo "open_late_late_margin_ps = $&ol_late_margin_ps"

* first-edge trim of B in place: open_late to the switch of bit 1 (off for A, on for B)
let tsw = -1
meas tran tsw when v(xdut.xstrobe.swb1)=$&vm fall=1 td=$&tolb
let t_trim_ready_ps = (tsw - tolb)*1e12
let bad = bad + (tsw lt tolb)
echo "t_trim_ready_ps = $&t_trim_ready_ps"

* strobe latency from the receiver's input (pad differential zero crossing) to dqs_gated, A's data edges 0 to 15
let vdiff = v(dqs_t) - v(dqs_c)
let sr = 0
let sf = 0
let rr = 0
let rf = 0
let k = 1
while k le 8
  let a = -1
  let b = -1
  let c = -1
  let d = -1
  meas tran a trig vdiff val=0 rise=$&k td=8.45n targ v(dqs_gated) val=$&vm rise=$&k td=8.45n
  meas tran b trig vdiff val=0 fall=$&k td=8.45n targ v(dqs_gated) val=$&vm fall=$&k td=8.45n
  meas tran c trig vdiff val=0 rise=$&k td=8.45n targ v(dqs_in) val=$&vm rise=$&k td=8.45n
  meas tran d trig vdiff val=0 fall=$&k td=8.45n targ v(dqs_in) val=$&vm fall=$&k td=8.45n
  let bad = bad + (a le 0) + (b le 0) + (c le 0) + (d le 0)
  let sr = sr + a/8
  let sf = sf + b/8
  let rr = rr + c/8
  let rf = rf + d/8
  let k = k + 1
end
let strobe_rise_ps = sr*1e12
let strobe_fall_ps = sf*1e12
let rx_rise_ps = rr*1e12
let rx_fall_ps = rf*1e12
let gate_rise_ps = (sr - rr)*1e12
let gate_fall_ps = (sf - rf)*1e12
let strobe_latency_ps = max(strobe_rise_ps, strobe_fall_ps)
echo "rx_rise_ps = $&rx_rise_ps"
echo "rx_fall_ps = $&rx_fall_ps"
echo "gate_rise_ps = $&gate_rise_ps"
echo "gate_fall_ps = $&gate_fall_ps"
echo "strobe_rise_ps = $&strobe_rise_ps"
echo "strobe_fall_ps = $&strobe_fall_ps"
echo "strobe_latency_ps = $&strobe_latency_ps"
meas tran dqs_in_low min v(dqs_in) from=9n to=17n
meas tran dqs_in_high max v(dqs_in) from=9n to=17n
meas tran fea trig v(dqs_in) val=$&vm rise=1 targ v(dqs_gated) val=$&vm rise=1
meas tran feb trig v(dqs_in) val=$&vm rise=10 targ v(dqs_gated) val=$&vm rise=10
meas tran fdb trig v(dqs_in) val=$&vm rise=11 targ v(dqs_gated) val=$&vm rise=11
let first_edge_a_ps = fea*1e12
let first_edge_b_ps = feb*1e12
let second_edge_b_ps = fdb*1e12
echo "first_edge_fcode9_a_ps = $&first_edge_a_ps"
echo "first_edge_fcode3_b_ps = $&first_edge_b_ps"
echo "second_edge_b_ps = $&second_edge_b_ps"

* placement: open_early 10 tCK apart for rd_phase 0 and 2, and C's at rd_phase 3 as many tCK after its capture as A's plus 3
* Pulses are counted from A's capture at 3 ns: the register keeps its power-up contents until frame_rst runs the clock.
let toe1 = -1
let toe2 = -1
let toe3 = -1
meas tran toe1 when v(open_early)=$&vm rise=1 td=3n
meas tran toe2 when v(open_early)=$&vm rise=2 td=3n
meas tran toe3 when v(open_early)=$&vm rise=3 td=3n
let d = v(open_early) gt vm
let oe_pulses = mean(((d[1,n-1] - d[0,n-2]) gt 0.5)*(tt gt 3e-9))*length(wa)
let oe_spacing_tck = (toe2 - toe1)/tck
let oe_after_rest_tck = ((toe3 - 53e-9) - (toe1 - 3e-9))/tck
echo "open_early_pulses = $&oe_pulses"
echo "open_early_spacing_tck = $&oe_spacing_tck"
echo "open_early_after_rest_tck = $&oe_after_rest_tck"
let placement_ok = (abs(oe_pulses - 3) lt 0.5) * (abs(oe_spacing_tck - 10) lt 0.1) * (abs(oe_after_rest_tck - 3) lt 0.1)
echo "placement_ok = $&placement_ok"

* gated clock: edges while reads are in flight, at rest after B (47 to 52 ns), and after C's rd_start
let dc = v(xdut.ck) gt vm
let dk = (dc[1,n-1] - dc[0,n-2]) gt 0.5
let ck_running = mean(dk*(tt gt 2.5e-9)*(tt lt 38e-9))*length(wa)
let ck_rest = mean(dk*(tt gt 47e-9)*(tt lt 52e-9))*length(wa)
let ck_after_rest = mean(dk*(tt gt 52e-9))*length(wa)
echo "clock_edges_in_flight = $&ck_running"
echo "clock_edges_at_rest = $&ck_rest"
echo "clock_edges_after_rest = $&ck_after_rest"
let clock_ok = (ck_rest lt 0.5) * (ck_after_rest gt 5) * (ck_running gt 25)
echo "clock_ok = $&clock_ok"

* gate supply: one read every 10 tCK (A's burst and B's capture), and at rest
meas tran iread avg i(vdd) from=7.0n to=19.5n
meas tran irest avg i(vdd) from=47n to=52n
let i_vdd_read_ua = -iread*1e6
let i_vdd_rest_ua = -irest*1e6
echo "i_vdd_read_ua = $&i_vdd_read_ua"
echo "i_vdd_rest_ua = $&i_vdd_rest_ua"

echo "measure_failures = $&bad"
rusage totcputime
rusage all
.endc
.end
