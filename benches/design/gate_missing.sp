* Gate design bench: missing strobe, frame_rst, gate_train and cal_en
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

* clk800, 800 MHz, 50 ps edges through 150 ohm
vck ck_src 0 pulse(0 {vsup} 0.5n 50p 50p 575p 1.25n)
rck ck_src clk800 150

* no reads: rd_start, rd_phase, coarse and gcode_in low
vlow low_src 0 0
r_rd_start low_src rd_start 150
r_rd_phase1 low_src rd_phase1 150
r_rd_phase0 low_src rd_phase0 150
r_coarse3 low_src coarse3 150
r_coarse2 low_src coarse2 150
r_coarse1 low_src coarse1 150
r_coarse0 low_src coarse0 150
r_gcode_in8 low_src gcode_in8 150
r_gcode_in7 low_src gcode_in7 150
r_gcode_in6 low_src gcode_in6 150
r_gcode_in5 low_src gcode_in5 150
r_gcode_in4 low_src gcode_in4 150
r_gcode_in3 low_src gcode_in3 150
r_gcode_in2 low_src gcode_in2 150
r_gcode_in1 low_src gcode_in1 150
r_gcode_in0 low_src gcode_in0 150

* DQS code 0x3c and first-edge code 3 throughout
vhigh high_src 0 {vsup}
r_dcode_in7 low_src dcode_in7 150
r_dcode_in6 low_src dcode_in6 150
r_dcode_in5 high_src dcode_in5 150
r_dcode_in4 high_src dcode_in4 150
r_dcode_in3 high_src dcode_in3 150
r_dcode_in2 high_src dcode_in2 150
r_dcode_in1 low_src dcode_in1 150
r_dcode_in0 low_src dcode_in0 150
r_fcode_in3 low_src fcode_in3 150
r_fcode_in2 low_src fcode_in2 150
r_fcode_in1 high_src fcode_in1 150
r_fcode_in0 high_src fcode_in0 150

* DQS: a burst cut after 9 edges at 3.0 ns, then full bursts at 15.5, 30.0 and 43.0 ns, through an inverter
vdq dq_src 0 pwl(0n {vsup} 3n {vsup} 3.05n 0 3.625n 0 3.675n {vsup} 4.25n {vsup} 4.3n 0 4.875n 0 4.925n {vsup} 5.5n {vsup} 5.55n 0 6.125n 0 6.175n {vsup} 6.75n {vsup} 6.8n 0 7.375n 0 7.425n {vsup} 8n {vsup} 8.05n 0 8.625n 0 8.675n {vsup} 15.5n {vsup} 15.55n 0 16.12n 0 16.18n {vsup} 16.75n {vsup} 16.8n 0 17.38n 0 17.43n {vsup} 18n {vsup} 18.05n 0 18.62n 0 18.68n {vsup} 19.25n {vsup} 19.3n 0 19.88n 0 19.93n {vsup} 20.5n {vsup} 20.55n 0 21.12n 0 21.18n {vsup} 21.75n {vsup} 21.8n 0 22.38n 0 22.43n {vsup} 23n {vsup} 23.05n 0 23.62n 0 23.68n {vsup} 24.25n {vsup} 24.3n 0 24.88n 0 24.93n {vsup} 25.5n {vsup} 25.55n 0 26.12n 0 26.18n {vsup} 30n {vsup} 30.05n 0 30.62n 0 30.68n {vsup} 31.25n {vsup} 31.3n 0 31.88n 0 31.93n {vsup} 32.5n {vsup} 32.55n 0 33.12n 0 33.17n {vsup} 33.75n {vsup} 33.8n 0 34.38n 0 34.42n {vsup} 35n {vsup} 35.05n 0 35.62n 0 35.67n {vsup} 36.25n {vsup} 36.3n 0 36.88n 0 36.92n {vsup} 37.5n {vsup} 37.55n 0 38.12n 0 38.17n {vsup} 38.75n {vsup} 38.8n 0 39.38n 0 39.42n {vsup} 40n {vsup} 40.05n 0 40.62n 0 40.67n {vsup} 43n {vsup} 43.05n 0 43.62n 0 43.67n {vsup} 44.25n {vsup} 44.3n 0 44.88n 0 44.92n {vsup} 45.5n {vsup} 45.55n 0 46.12n 0 46.17n {vsup} 46.75n {vsup} 46.8n 0 47.38n 0 47.42n {vsup} 48n {vsup} 48.05n 0 48.62n 0 48.67n {vsup} 49.25n {vsup} 49.3n 0 49.88n 0 49.92n {vsup} 50.5n {vsup} 50.55n 0 51.12n 0 51.17n {vsup} 51.75n {vsup} 51.8n 0 52.38n 0 52.42n {vsup} 53n {vsup} 53.05n 0 53.62n 0 53.67n {vsup})
rdq dq_src dq_drv 150
xdq dq_drv dqs_in vdrv bench_drive wn=3u wp=4.5u
* open_late 0.4 tCK before each preamble, plus two while DQS is high (20.8 ns blocked by missing, 45.8 ns under gate_train)
vol ol_src 0 pwl(0n {vsup} 2.5n {vsup} 2.55n 0 3.75n 0 3.8n {vsup} 15n {vsup} 15.05n 0 16.25n 0 16.3n {vsup} 20.8n {vsup} 20.85n 0 22.05n 0 22.1n {vsup} 29.5n {vsup} 29.55n 0 30.75n 0 30.8n {vsup} 42.5n {vsup} 42.55n 0 43.75n 0 43.8n {vsup} 45.8n {vsup} 45.85n 0 47.05n 0 47.1n {vsup})
rol ol_src ol_drv 150
xol ol_drv open_late vdrv bench_drive

* frame_rst at start and at 27 ns, gate_train from 41.5 to 54 ns, cal_en from 55 to 60 ns
vfr fr_src 0 pwl(0n {vsup} 1.5n {vsup} 1.55n 0 27n 0 27.05n {vsup} 28n {vsup} 28.05n 0)
rfr fr_src frame_rst 150
vgt gt_src 0 pwl(0n 0 41.5n 0 41.55n {vsup} 54n {vsup} 54.05n 0)
rgt gt_src gate_train 150
vce ce_src 0 pwl(0n 0 55n 0 55.05n {vsup} 60n {vsup} 60.05n 0)
rce ce_src cal_en 150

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
let tt = time[1,length(time)-1]
let n = length(time)

* edges through the gate per window, at 20, 50 and 80 percent
compose wa values 2e-9 14.9e-9 28.5e-9 41.2e-9
compose wb values 14.9e-9 27e-9 41e-9 54.5e-9
compose wexp values 10 0 18 0
let edges_ok = 1
let glitch = 0
let i = 0
while i lt 4
  let win = (tt gt wa[i]) * (tt lt wb[i])
  let dm = v(dqs_gated) gt vm
  let dl = v(dqs_gated) gt vlo
  let dh = v(dqs_gated) gt vhi
  let em = mean(abs(dm[1,n-1] - dm[0,n-2])*win)*length(win)
  let el = mean(abs(dl[1,n-1] - dl[0,n-2])*win)*length(win)
  let eh = mean(abs(dh[1,n-1] - dh[0,n-2])*win)*length(win)
  let ex = wexp[i]
  let glitch = glitch + (abs(em - el) gt 0.5) + (abs(em - eh) gt 0.5)
  let edges_ok = edges_ok * (abs(em - ex) lt 0.5)
  echo "window $&i: edges $&em expected $&ex (20% $&el, 80% $&eh)"
  let i = i + 1
end
echo "runt_windows = $&glitch"
echo "window_edges_ok = $&edges_ok"
meas tran blk max v(dqs_gated) from=15.2n to=27n
let blocked_max_mv = 1e3*blk
echo "blocked_burst_max_mv = $&blocked_max_mv"

* missing: set by the open_late that finds the latch still open, cleared by frame_rst
meas tran tol2 when v(open_late)=$&vm rise=2
meas tran tfr2 when v(frame_rst)=$&vm rise=1 td=20n
meas tran tmr when v(missing)=$&vm rise=1
meas tran tmf when v(missing)=$&vm fall=1 td=$&tmr
meas tran mpre max v(missing) from=2n to=14.9n
meas tran mpost max v(missing) from=29n to=61n
let missing_set_ps = (tmr - tol2)*1e12
let missing_clear_ps = (tmf - tfr2)*1e12
echo "missing_set_after_open_late_ps = $&missing_set_ps"
echo "missing_clear_after_frame_rst_ps = $&missing_clear_ps"
let missing_ok = (mpre lt vlo) * (mpost lt vlo) * (missing_set_ps gt 0) * (missing_set_ps lt 1000) * (missing_clear_ps gt 0) * (missing_clear_ps lt 1000) * edges_ok
echo "missing_ok = $&missing_ok"

* gate_sample after each open_late
compose tso values 2.5e-9 15.0e-9 20.8e-9 29.5e-9 42.5e-9 45.8e-9
compose sexp values 0 0 1 0 0 1
let sok = 1
let i = 0
while i lt 6
  let ts = tso[i] + 0.9e-9
  let gs = -1
  meas tran gs find v(gate_sample) at=$&ts
  let sv = gs gt vm
  let se = sexp[i]
  let tso_ns = tso[i]*1e9
  echo "open_late at $&tso_ns ns: gate_sample $&sv expected $&se"
  let sok = sok * (sv eq se)
  let i = i + 1
end
echo "gate_sample_ok = $&sok"

* dcode after the first open_late
let w = 0
let b = 0
let wt = 1
while b lt 8
  let gv = -1
  meas tran gv find v(dcode$&b) at=4e-9
  let w = w + (gv gt vm)*wt
  let wt = 2*wt
  let b = b + 1
end
echo "dcode_word = $&w"

* opening and closing delays of the latch (third burst)
meas tran tol4 when v(open_late)=$&vm rise=4
meas tran tgco when v(xdut.gc)=$&vm rise=1 td=$&tol4
let t_open_ps = (tgco - tol4)*1e12
echo "t_open_ps = $&t_open_ps"
meas tran tlast when v(dqs_in)=$&vm fall=23
meas tran tdm when v(xdut.dm)=$&vm fall=1 td=$&tlast
let t_close_ps = (tdm - tlast)*1e12
echo "t_close_ps = $&t_close_ps"

* cal_en: dqs_gated follows clk800, edges counted in windows offset by the path delay
meas tran tcr trig v(clk800) val=$&vm rise=1 td=56n targ v(dqs_gated) val=$&vm rise=1 td=56n
meas tran tcf trig v(clk800) val=$&vm fall=1 td=56n targ v(dqs_gated) val=$&vm fall=1 td=56n
let cal_rise_ps = tcr*1e12
let cal_fall_ps = tcf*1e12
let winc = (tt gt 55.6e-9) * (tt lt 59.6e-9)
let wing = (tt gt (55.6e-9 + tcr)) * (tt lt (59.6e-9 + tcr))
let dc = v(clk800) gt vm
let dg = v(dqs_gated) gt vm
let ec = mean(abs(dc[1,n-1] - dc[0,n-2])*winc)*length(winc)
let eg = mean(abs(dg[1,n-1] - dg[0,n-2])*wing)*length(wing)
echo "cal_clock_edges = $&eg"
echo "cal_reference_edges = $&ec"
echo "cal_path_rise_ps = $&cal_rise_ps"
echo "cal_path_fall_ps = $&cal_fall_ps"
let cal_ok = (abs(eg - ec) lt 0.5) * (ec gt 5)
echo "cal_ok = $&cal_ok"

meas tran iavg avg i(vdd) from=2n to=61n
let i_vdd_ua = -iavg*1e6
echo "i_vdd_ua = $&i_vdd_ua"
rusage totcputime
rusage all
.endc
.end
