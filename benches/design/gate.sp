* Gate design bench: read placement, code loading and bursts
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

* reads: rd_start for one 200 MHz cycle after edges 1, 9, 17, 25, with rd_phase and coarse held to the next read
vrs rs_src 0 pwl(0n 0 2n 0 2.05n {vsup} 7n {vsup} 7.05n 0 12n 0 12.05n {vsup} 17n {vsup} 17.05n 0 22n 0 22.05n {vsup} 27n {vsup} 27.05n 0 32n 0 32.05n {vsup} 37n {vsup} 37.05n 0)
rrs rs_src rd_start 150
vph1 ph1_src 0 pwl(0n 0 22n 0 22.05n {vsup})
rph1 ph1_src rd_phase1 150
vph0 ph0_src 0 pwl(0n 0 12n 0 12.05n {vsup} 22n {vsup} 22.05n 0 32n 0 32.05n {vsup})
rph0 ph0_src rd_phase0 150
vco3 co3_src 0 pwl(0n 0 2n 0 2.05n {vsup} 22n {vsup} 22.05n 0)
rco3 co3_src coarse3 150
vco2 co2_src 0 pwl(0n 0 2n 0 2.05n {vsup} 12n {vsup} 12.05n 0)
rco2 co2_src coarse2 150
vco1 co1_src 0 pwl(0n 0 2n 0 2.05n {vsup} 12n {vsup} 12.05n 0 22n 0 22.05n {vsup} 32n {vsup} 32.05n 0)
rco1 co1_src coarse1 150
vco0 co0_src 0 pwl(0n 0 2n 0 2.05n {vsup} 22n {vsup} 22.05n 0)
rco0 co0_src coarse0 150

* gcode_in: each read's word around its load edge; 0x0f0 sits on the bus between loads and must not be taken
vgi8 gi8_src 0 pwl(0n 0 16.1n 0 16.15n {vsup} 23.6n {vsup} 23.65n 0 27.35n 0 27.4n {vsup} 29.85n {vsup} 29.9n 0)
rgi8 gi8_src gcode_in8 150
vgi7 gi7_src 0 pwl(0n 0 23.6n 0 23.65n {vsup} 29.85n {vsup} 29.9n 0 30.85n 0 30.9n {vsup} 35.6n {vsup} 35.65n 0)
rgi7 gi7_src gcode_in7 150
vgi6 gi6_src 0 pwl(0n 0 16.1n 0 16.15n {vsup} 23.6n {vsup} 23.65n 0 27.35n 0 27.4n {vsup} 29.85n {vsup} 29.9n 0 30.85n 0 30.9n {vsup} 35.6n {vsup} 35.65n 0)
rgi6 gi6_src gcode_in6 150
vgi5 gi5_src 0 pwl(0n 0 23.6n 0 23.65n {vsup} 29.85n {vsup} 29.9n 0 30.85n 0 30.9n {vsup} 35.6n {vsup} 35.65n 0)
rgi5 gi5_src gcode_in5 150
vgi4 gi4_src 0 pwl(0n 0 16.1n 0 16.15n {vsup} 23.6n {vsup} 23.65n 0 27.35n 0 27.4n {vsup} 29.85n {vsup} 29.9n 0 30.85n 0 30.9n {vsup} 35.6n {vsup} 35.65n 0)
rgi4 gi4_src gcode_in4 150
vgi3 gi3_src 0 pwl(0n 0 23.6n 0 23.65n {vsup} 29.85n {vsup} 29.9n 0)
rgi3 gi3_src gcode_in3 150
vgi2 gi2_src 0 pwl(0n 0 16.1n 0 16.15n {vsup} 23.6n {vsup} 23.65n 0 27.35n 0 27.4n {vsup} 29.85n {vsup} 29.9n 0)
rgi2 gi2_src gcode_in2 150
vgi1 gi1_src 0 pwl(0n 0 23.6n 0 23.65n {vsup} 29.85n {vsup} 29.9n 0)
rgi1 gi1_src gcode_in1 150
vgi0 gi0_src 0 pwl(0n 0 16.1n 0 16.15n {vsup} 23.6n {vsup} 23.65n 0 27.35n 0 27.4n {vsup} 29.85n {vsup} 29.9n 0)
rgi0 gi0_src gcode_in0 150

* DQS and first-edge codes: 0xa5 and fcode 6 for the first burst, 0x5a and fcode 0 for the second, 0x33 and fcode 0 for the third
vdi7 di7_src 0 pwl(0n {vsup} 12n {vsup} 12.05n 0)
rdi7 di7_src dcode_in7 150
vdi6 di6_src 0 pwl(0n 0 12n 0 12.05n {vsup} 24n {vsup} 24.05n 0)
rdi6 di6_src dcode_in6 150
vdi5 di5_src 0 pwl(0n {vsup} 12n {vsup} 12.05n 0 24n 0 24.05n {vsup})
rdi5 di5_src dcode_in5 150
vdi4 di4_src 0 pwl(0n 0 12n 0 12.05n {vsup})
rdi4 di4_src dcode_in4 150
vdi3 di3_src 0 pwl(0n 0 12n 0 12.05n {vsup} 24n {vsup} 24.05n 0)
rdi3 di3_src dcode_in3 150
vdi2 di2_src 0 pwl(0n {vsup} 12n {vsup} 12.05n 0)
rdi2 di2_src dcode_in2 150
vdi1 di1_src 0 pwl(0n 0 12n 0 12.05n {vsup})
rdi1 di1_src dcode_in1 150
vdi0 di0_src 0 pwl(0n {vsup} 12n {vsup} 12.05n 0 24n 0 24.05n {vsup})
rdi0 di0_src dcode_in0 150
vfi3 fi3_src 0 pwl(0n 0)
rfi3 fi3_src fcode_in3 150
vfi2 fi2_src 0 pwl(0n {vsup} 12n {vsup} 12.05n 0)
rfi2 fi2_src fcode_in2 150
vfi1 fi1_src 0 pwl(0n {vsup} 12n {vsup} 12.05n 0)
rfi1 fi1_src fcode_in1 150
vfi0 fi0_src 0 pwl(0n 0)
rfi0 fi0_src fcode_in0 150

* bursts with preamble rising edges at 5.0 ns and 17.5 ns (10 tCK apart), then at 29.1 ns, whose open_late comes 0.38 tCK after the last edge of the second (rank switch), through an inverter
vdq dq_src 0 pwl(0n {vsup} 5n {vsup} 5.05n 0 5.625n 0 5.675n {vsup} 6.25n {vsup} 6.3n 0 6.875n 0 6.925n {vsup} 7.5n {vsup} 7.55n 0 8.125n 0 8.175n {vsup} 8.75n {vsup} 8.8n 0 9.375n 0 9.425n {vsup} 10n {vsup} 10.05n 0 10.62n 0 10.68n {vsup} 11.25n {vsup} 11.3n 0 11.88n 0 11.93n {vsup} 12.5n {vsup} 12.55n 0 13.12n 0 13.18n {vsup} 13.75n {vsup} 13.8n 0 14.38n 0 14.43n {vsup} 15n {vsup} 15.05n 0 15.62n 0 15.68n {vsup} 17.5n {vsup} 17.55n 0 18.12n 0 18.18n {vsup} 18.75n {vsup} 18.8n 0 19.38n 0 19.43n {vsup} 20n {vsup} 20.05n 0 20.62n 0 20.68n {vsup} 21.25n {vsup} 21.3n 0 21.88n 0 21.93n {vsup} 22.5n {vsup} 22.55n 0 23.12n 0 23.18n {vsup} 23.75n {vsup} 23.8n 0 24.38n 0 24.43n {vsup} 25n {vsup} 25.05n 0 25.62n 0 25.68n {vsup} 26.25n {vsup} 26.3n 0 26.88n 0 26.93n {vsup} 27.5n {vsup} 27.55n 0 28.12n 0 28.18n {vsup} 29.1n {vsup} 29.15n 0 29.73n 0 29.78n {vsup} 30.35n {vsup} 30.4n 0 30.98n 0 31.03n {vsup} 31.6n {vsup} 31.65n 0 32.23n 0 32.27n {vsup} 32.85n {vsup} 32.9n 0 33.48n 0 33.52n {vsup} 34.1n {vsup} 34.15n 0 34.73n 0 34.77n {vsup} 35.35n {vsup} 35.4n 0 35.98n 0 36.02n {vsup} 36.6n {vsup} 36.65n 0 37.23n 0 37.27n {vsup} 37.85n {vsup} 37.9n 0 38.48n 0 38.52n {vsup} 39.1n {vsup} 39.15n 0 39.73n 0 39.77n {vsup})
rdq dq_src dq_drv 150
xdq dq_drv dqs_in vdrv bench_drive wn=3u wp=4.5u
* open_late 0.4 tCK before each preamble, one tCK wide, through an inverter
vol ol_src 0 pwl(0n {vsup} 4.5n {vsup} 4.55n 0 5.75n 0 5.8n {vsup} 17n {vsup} 17.05n 0 18.25n 0 18.3n {vsup} 28.6n {vsup} 28.65n 0 29.85n 0 29.9n {vsup})
rol ol_src ol_drv 150
xol ol_drv open_late vdrv bench_drive

* frame_rst at start, gate_train and cal_en low
vfr fr_src 0 pwl(0n {vsup} 1.5n {vsup} 1.55n 0)
rfr fr_src frame_rst 150
vlow low_src 0 0
rgt low_src gate_train 150
rce low_src cal_en 150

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
tran 20p 41n
let vm = 0.5*v(vdd)[0]
let vlo = 0.2*v(vdd)[0]
let vhi = 0.8*v(vdd)[0]
let tck = 1.25e-9
let vsup_v = v(vdd)[0]
echo "vdd_v = $&vsup_v"

* read placement: open_early against the first clk800 edge that sees rd_start (t_cap)
let nreads = 4
let e0 = vector(4)
let ph = vector(4)
let co = vector(4)
compose e0 values 1 9 17 25
compose ph values 0 1 2 3
compose co values 15 9 2 0
let n0 = vector(4)
let td = vector(4)
let i = 0
while i lt nreads
  let capn = e0[i] + 2
  let oen = i + 1
  let tcap = -1
  let toe = -1
  meas tran tcap when v(clk800)=$&vm rise=$&capn
  meas tran toe when v(open_early)=$&vm rise=$&oen
  let n0[i] = floor((toe - tcap)/tck + 1e-3) - ph[i] - co[i]
  let td[i] = toe - tcap - (n0[i] + ph[i] + co[i])*tck
  let p_i = ph[i]
  let c_i = co[i]
  let n0_i = n0[i]
  echo "read $&oen: rd_phase $&p_i coarse $&c_i t_cap $&tcap open_early $&toe n0 $&n0_i"
  let i = i + 1
end
let d = v(open_early) gt vm
let n = length(d)
let dd = d[1,n-1] - d[0,n-2]
let oe_rises = mean(dd gt 0.5)*length(dd)
echo "open_early_pulses = $&oe_rises"
let n0_all = n0[0]
let n0_ok = (vecmax(n0) eq vecmin(n0)) * (abs(oe_rises - 4) lt 0.5)
let t_d_ps = mean(td)*1e12
let t_d_spread_ps = (vecmax(td) - vecmin(td))*1e12
echo "n0 = $&n0_all"
echo "t_d_ps = $&t_d_ps"
echo "t_d_spread_ps = $&t_d_spread_ps"
echo "placement_ok = $&n0_ok"

* open_early width
meas tran oe_r when v(open_early)=$&vm rise=1
meas tran oe_f when v(open_early)=$&vm fall=1 td=$&oe_r
let oe_width_tck = (oe_f - oe_r)/tck
echo "open_early_width_tck = $&oe_width_tck"

* gcode: word just before and one tCK after each load edge (open_early edge - 1)
compose ld values 18 21 23 30
compose wexp values 341 170 511 0
let gok = 1
let i = 0
while i lt 4
  let kn = ld[i] + 1
  let tedge = -1
  meas tran tedge when v(clk800)=$&vm rise=$&kn
  let tpre = tedge - 0.1e-9
  let tpost = tedge + 0.9*tck
  let wpre = 0
  let wpost = 0
  let b = 0
  let wt = 1
  while b lt 9
    let gv = -1
    meas tran gv find v(gcode$&b) at=$&tpost
    let wpost = wpost + (gv gt vm)*wt
    meas tran gv find v(gcode$&b) at=$&tpre
    let wpre = wpre + (gv gt vm)*wt
    let wt = 2*wt
    let b = b + 1
  end
  let ld_i = ld[i]
  let we_i = wexp[i]
  echo "gcode load at edge $&ld_i: before $&wpre after $&wpost expected $&we_i"
  let gok = gok * (wpost eq wexp[i])
  if i gt 0
    let gok = gok * (wpre eq wexp[i-1])
  end
  let i = i + 1
end
* no other load: count gcode transitions after the first load
let ntr = 0
let b = 0
while b lt 9
  let d = v(gcode$&b) gt vm
  let dd = d[1,n-1] - d[0,n-2]
  let tt = time[1,n-1]
  let ntr = ntr + mean(abs(dd)*(tt gt 24.0e-9))*length(dd)
  let b = b + 1
end
echo "gcode_transitions_after_first_load = $&ntr"
let gok = gok * (abs(ntr - 23) lt 0.5)
echo "gcode_load_ok = $&gok"

* bursts: edges through the gate in each window, at 20, 50 and 80 percent
compose wa values 3e-9 16.9e-9 28.5e-9
compose wb values 16.9e-9 28.5e-9 41e-9
let ew = vector(3)
let glitch = 0
let i = 0
while i lt 3
  let tt = time[1,n-1]
  let win = (tt gt wa[i]) * (tt lt wb[i])
  let dm = v(dqs_gated) gt vm
  let dl = v(dqs_gated) gt vlo
  let dh = v(dqs_gated) gt vhi
  let em = mean(abs(dm[1,n-1] - dm[0,n-2])*win)*length(win)
  let el = mean(abs(dl[1,n-1] - dl[0,n-2])*win)*length(win)
  let eh = mean(abs(dh[1,n-1] - dh[0,n-2])*win)*length(win)
  let ew[i] = em
  let glitch = glitch + (abs(em - el) gt 0.5) + (abs(em - eh) gt 0.5)
  echo "burst $&i: edges $&em (20% $&el, 80% $&eh)"
  let i = i + 1
end
let edges_out = ew[0] + ew[1]
let rank_switch_edges = ew[2]
echo "edges_out = $&edges_out"
echo "rank_switch_edges = $&rank_switch_edges"
echo "runt_windows = $&glitch"
meas tran idle1 max v(dqs_gated) from=2n to=5.0n
meas tran idle2 max v(dqs_gated) from=16.3n to=17.5n
meas tran idle3 max v(dqs_gated) from=28.5n to=29.1n
meas tran idle4 max v(dqs_gated) from=40.3n to=41n
let idle_max_mv = 1e3*idle1
if idle2*1e3 gt idle_max_mv
  let idle_max_mv = 1e3*idle2
end
if idle3*1e3 gt idle_max_mv
  let idle_max_mv = 1e3*idle3
end
if idle4*1e3 gt idle_max_mv
  let idle_max_mv = 1e3*idle4
end
echo "dqs_gated_idle_max_mv = $&idle_max_mv"

* strobe path through the open gate, second burst (fcode 0), data edges
let rd = vector(8)
let fd = vector(8)
let k = 0
while k lt 8
  let rn = 11 + k
  let fn = 11 + k
  let tr = -1
  let tf = -1
  meas tran tr trig v(dqs_in) val=$&vm rise=$&rn targ v(dqs_gated) val=$&vm rise=$&rn
  meas tran tf trig v(dqs_in) val=$&vm fall=$&fn targ v(dqs_gated) val=$&vm fall=$&fn
  let rd[k] = tr
  let fd[k] = tf
  let k = k + 1
end
let dqs_path_rise_ps = mean(rd)*1e12
let dqs_path_fall_ps = mean(fd)*1e12
let dqs_path_spread_ps = (vecmax(rd) - vecmin(rd) + vecmax(fd) - vecmin(fd))*1e12
let rise_fall_mismatch_ps = abs(dqs_path_rise_ps - dqs_path_fall_ps)
echo "dqs_path_rise_ps = $&dqs_path_rise_ps"
echo "dqs_path_fall_ps = $&dqs_path_fall_ps"
echo "rise_fall_mismatch_ps = $&rise_fall_mismatch_ps"
echo "dqs_path_edge_spread_ps = $&dqs_path_spread_ps"

* first edges: fcode 6 in the first burst, fcode 0 in the second
meas tran fe6 trig v(dqs_in) val=$&vm rise=1 targ v(dqs_gated) val=$&vm rise=1
meas tran fe0 trig v(dqs_in) val=$&vm rise=10 targ v(dqs_gated) val=$&vm rise=10
meas tran ff6 trig v(dqs_in) val=$&vm fall=1 targ v(dqs_gated) val=$&vm fall=1
meas tran ff0 trig v(dqs_in) val=$&vm fall=10 targ v(dqs_gated) val=$&vm fall=10
meas tran fe0b trig v(dqs_in) val=$&vm rise=19 targ v(dqs_gated) val=$&vm rise=19
let first_edge_rank_switch_ps = fe0b*1e12
echo "first_edge_rank_switch_ps = $&first_edge_rank_switch_ps"
let first_edge_fcode0_ps = fe0*1e12
let first_edge_fcode6_ps = fe6*1e12
let first_fall_fcode6_ps = ff6*1e12
let first_fall_fcode0_ps = ff0*1e12
echo "first_edge_fcode0_ps = $&first_edge_fcode0_ps"
echo "first_edge_fcode6_ps = $&first_edge_fcode6_ps"
echo "first_fall_fcode0_ps = $&first_fall_fcode0_ps"
echo "first_fall_fcode6_ps = $&first_fall_fcode6_ps"

* dcode loaded on open_late, gate_sample, missing
compose tsd values 6.5e-9 19.0e-9 30.0e-9
compose dexp values 165 90 51
let dok = 1
let i = 0
while i lt 3
  let w = 0
  let b = 0
  let wt = 1
  let ts = tsd[i]
  while b lt 8
    let gv = -1
    meas tran gv find v(dcode$&b) at=$&ts
    let w = w + (gv gt vm)*wt
    let wt = 2*wt
    let b = b + 1
  end
  meas tran gs find v(gate_sample) at=$&ts
  let de_i = dexp[i]
  echo "open_late $&i: dcode $&w expected $&de_i, gate_sample $&gs"
  let dok = dok * (w eq dexp[i]) * (gs lt vm)
  let i = i + 1
end
echo "dcode_sample_ok = $&dok"
meas tran mmax max v(missing) from=3n to=41n
let missing_ok = mmax lt vlo
echo "missing_ok = $&missing_ok"

* supply
meas tran iavg avg i(vdd) from=2n to=41n
let i_vdd_ua = -iavg*1e6
echo "i_vdd_ua = $&i_vdd_ua"
rusage totcputime
rusage all
.endc
.end
