* demux4 design bench: both demuxes, two bursts, a cut burst with frame, a good burst

* corner (slow: mos_ss res_wcs cap_wcs 1.14 V 125 C, fast: mos_ff res_bcs cap_bcs 1.26 V -40 C)
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vs=1.2
.temp 25

.include ../../analog/demux4.spice

* supplies, one a demux
vddr vddr 0 {vs}
vddf vddf 0 {vs}

* strobe clocks through 150 ohm, each net with the slicer clock and its wire
* Bursts 1 and 2 carry +30 and -30 ps of duty error, and burst 2 follows burst 1 after 1.5 tCK.
* Burst 3 comes after 1 us of idle and stops after 5 edges. Frame follows, then burst 4.
vclkr clkr_src 0 pwl(
+ 0.000n 0 3.000n 0 3.060n {vs} 3.655n {vs} 3.715n 0 4.250n 0 4.310n {vs} 4.905n {vs}
+ 4.965n 0 5.500n 0 5.560n {vs} 6.155n {vs} 6.215n 0 6.750n 0 6.810n {vs} 7.405n {vs}
+ 7.465n 0 8.000n 0 8.060n {vs} 8.655n {vs} 8.715n 0 9.250n 0 9.310n {vs} 9.905n {vs}
+ 9.965n 0 10.500n 0 10.560n {vs} 11.155n {vs} 11.215n 0 11.750n 0 11.810n {vs}
+ 12.405n {vs} 12.465n 0 13.000n 0 13.060n {vs} 13.655n {vs} 13.715n 0 15.530n 0
+ 15.590n {vs} 16.125n {vs} 16.185n 0 16.780n 0 16.840n {vs} 17.375n {vs} 17.435n 0
+ 18.030n 0 18.090n {vs} 18.625n {vs} 18.685n 0 19.280n 0 19.340n {vs} 19.875n {vs}
+ 19.935n 0 20.530n 0 20.590n {vs} 21.125n {vs} 21.185n 0 21.780n 0 21.840n {vs}
+ 22.375n {vs} 22.435n 0 23.030n 0 23.090n {vs} 23.625n {vs} 23.685n 0 24.280n 0
+ 24.340n {vs} 24.875n {vs} 24.935n 0 25.530n 0 25.590n {vs} 26.125n {vs} 26.185n 0
+ 1030.000n 0 1030.060n {vs} 1030.625n {vs} 1030.685n 0 1031.250n 0 1031.310n {vs}
+ 1031.875n {vs} 1031.935n 0 1032.500n 0 1032.560n {vs} 1033.125n {vs} 1033.185n 0
+ 1033.750n 0 1033.810n {vs} 1034.375n {vs} 1034.435n 0 1035.000n 0 1035.060n {vs}
+ 1035.625n {vs} 1035.685n 0 1045.000n 0 1045.060n {vs} 1045.625n {vs} 1045.685n 0
+ 1046.250n 0 1046.310n {vs} 1046.875n {vs} 1046.935n 0 1047.500n 0 1047.560n {vs}
+ 1048.125n {vs} 1048.185n 0 1048.750n 0 1048.810n {vs} 1049.375n {vs} 1049.435n 0
+ 1050.000n 0 1050.060n {vs} 1050.625n {vs} 1050.685n 0 1051.250n 0 1051.310n {vs}
+ 1051.875n {vs} 1051.935n 0 1052.500n 0 1052.560n {vs} 1053.125n {vs} 1053.185n 0
+ 1053.750n 0 1053.810n {vs} 1054.375n {vs} 1054.435n 0 1055.000n 0 1055.060n {vs}
+ 1055.625n {vs} 1055.685n 0)
rclkr clkr_src clkr 150
vclkr_pin clkr clkr_pin 0
cslicer_r clkr 0 15f
cw_clkr clkr 0 10f
vclkf clkf_src 0 pwl(
+ 0.000n {vs} 3.000n {vs} 3.060n 0 3.655n 0 3.715n {vs} 4.250n {vs} 4.310n 0 4.905n 0
+ 4.965n {vs} 5.500n {vs} 5.560n 0 6.155n 0 6.215n {vs} 6.750n {vs} 6.810n 0 7.405n 0
+ 7.465n {vs} 8.000n {vs} 8.060n 0 8.655n 0 8.715n {vs} 9.250n {vs} 9.310n 0 9.905n 0
+ 9.965n {vs} 10.500n {vs} 10.560n 0 11.155n 0 11.215n {vs} 11.750n {vs} 11.810n 0
+ 12.405n 0 12.465n {vs} 13.000n {vs} 13.060n 0 13.655n 0 13.715n {vs} 15.530n {vs}
+ 15.590n 0 16.125n 0 16.185n {vs} 16.780n {vs} 16.840n 0 17.375n 0 17.435n {vs}
+ 18.030n {vs} 18.090n 0 18.625n 0 18.685n {vs} 19.280n {vs} 19.340n 0 19.875n 0
+ 19.935n {vs} 20.530n {vs} 20.590n 0 21.125n 0 21.185n {vs} 21.780n {vs} 21.840n 0
+ 22.375n 0 22.435n {vs} 23.030n {vs} 23.090n 0 23.625n 0 23.685n {vs} 24.280n {vs}
+ 24.340n 0 24.875n 0 24.935n {vs} 25.530n {vs} 25.590n 0 26.125n 0 26.185n {vs}
+ 1030.000n {vs} 1030.060n 0 1030.625n 0 1030.685n {vs} 1031.250n {vs} 1031.310n 0
+ 1031.875n 0 1031.935n {vs} 1032.500n {vs} 1032.560n 0 1033.125n 0 1033.185n {vs}
+ 1033.750n {vs} 1033.810n 0 1034.375n 0 1034.435n {vs} 1035.000n {vs} 1035.060n 0
+ 1035.625n 0 1035.685n {vs} 1045.000n {vs} 1045.060n 0 1045.625n 0 1045.685n {vs}
+ 1046.250n {vs} 1046.310n 0 1046.875n 0 1046.935n {vs} 1047.500n {vs} 1047.560n 0
+ 1048.125n 0 1048.185n {vs} 1048.750n {vs} 1048.810n 0 1049.375n 0 1049.435n {vs}
+ 1050.000n {vs} 1050.060n 0 1050.625n 0 1050.685n {vs} 1051.250n {vs} 1051.310n 0
+ 1051.875n 0 1051.935n {vs} 1052.500n {vs} 1052.560n 0 1053.125n 0 1053.185n {vs}
+ 1053.750n {vs} 1053.810n 0 1054.375n 0 1054.435n {vs} 1055.000n {vs} 1055.060n 0
+ 1055.625n 0 1055.685n {vs})
rclkf clkf_src clkf 150
cslicer_f clkf 0 15f
cw_clkf clkf 0 10f

* slicer outputs, 150 to 300 ps after each clock rise, 200 ohm and 3 fF latch node
vdr dr_src 0 pwl(
+ 0.000n 0 3.155n 0 3.215n {vs} 4.555n {vs} 4.615n 0 5.705n 0 5.765n {vs} 8.180n {vs}
+ 8.240n 0 9.530n 0 9.590n {vs} 10.655n {vs} 10.715n 0 13.230n 0 13.290n {vs} 15.685n {vs}
+ 15.745n 0 17.085n 0 17.145n {vs} 19.535n {vs} 19.595n 0 20.710n 0 20.770n {vs}
+ 22.060n {vs} 22.120n 0 24.585n 0 24.645n {vs} 25.760n {vs} 25.820n 0 1030.155n 0
+ 1030.215n {vs} 1032.705n {vs} 1032.765n 0 1035.180n 0 1035.240n {vs} 1045.155n {vs}
+ 1045.215n 0 1047.705n 0 1047.765n {vs} 1049.005n {vs} 1049.065n 0 1050.180n 0
+ 1050.240n {vs} 1054.055n {vs} 1054.115n 0)
rdr dr_src dr 200
cdr dr 0 3f
vdf df_src 0 pwl(
+ 0.000n 0 5.210n 0 5.270n {vs} 10.185n {vs} 10.245n 0 16.280n 0 16.340n {vs} 17.680n {vs}
+ 17.740n 0 20.130n 0 20.190n {vs} 21.305n {vs} 21.365n 0 22.655n 0 22.715n {vs}
+ 25.180n {vs} 25.240n 0 26.355n 0 26.415n {vs} 1030.780n {vs} 1030.840n 0 1032.180n 0
+ 1032.240n {vs} 1033.330n {vs} 1033.390n 0 1034.630n 0 1034.690n {vs} 1048.330n {vs}
+ 1048.390n 0 1049.630n 0 1049.690n {vs} 1050.805n {vs} 1050.865n 0 1053.280n 0
+ 1053.340n {vs})
rdf df_src df 200
cdf df 0 3f

* frame from the logic, only in idle
vframe frame_src 0 pwl(
+ 0.000n {vs} 1.000n {vs} 1.060n 0 1038.000n 0 1038.060n {vs} 1040.000n {vs} 1040.060n 0)
rframe frame_src frame 200

xrise dr clkr_pin frame q3r q2r q1r q0r wclkr firstr vddr 0 demux4
xfall df clkf frame q3f q2f q1f q0f wclkf firstf vddf 0 demux4

* logic loads
cl_q3r q3r 0 10f
cl_q2r q2r 0 10f
cl_q1r q1r 0 10f
cl_q0r q0r 0 10f
cl_firstr firstr 0 10f
cl_wclkr wclkr 0 20f
cl_q3f q3f 0 10f
cl_q2f q2f 0 10f
cl_q1f q1f 0 10f
cl_q0f q0f 0 10f
cl_firstf firstf 0 10f
cl_wclkf wclkf 0 20f

.control
set num_threads=1
option noinit
* Gear with trtol 1 keeps crossings within a few ps at the 100 ps idle step
option method=gear trtol=1
tran 20p 1059.0n 0 100p
let vh = 0.5*v(vddr)[0]

* expected words, q3 q2 q1 q0 first, in the order they leave
compose exp_r values 1 1 0 1 1 0 0 1 0 0 0 1 1 0 1 1 0 0 1 0 0 0 1 1 1 0 1 0 0 1 0 1 1 1 0
compose exp_f values 1 1 1 0 1 0 0 0 1 0 1 0 0 1 1 0 1 1 0 0 1 0 1 0 1 1 0 1 1 1 1 1 0 0 0
* word 2 of burst 2, still held after 1 us of idle
compose held_r values 1 0 0 1 0
compose held_f values 0 1 1 0 0

* words read on wclk falling as the logic does
foreach s r f
  let errors_$s = 0
  let expv = exp_$s
  let heldv = held_$s
  let n = 1
  while n le 7
    let b = 0
    foreach q q3 q2 q1 q0 first
      let x = -10
      meas tran x find v($q$s) when v(wclk$s)=$&vh fall=$&n
      let want = expv[5*(n-1)+b]
      let errors_$s = errors_$s + (x lt -5) + (want gt 0.5)*(x lt vh) + (want lt 0.5)*(x gt vh)
      let b = b + 1
    end
    let n = n + 1
  end
  let b = 0
  foreach q q3 q2 q1 q0 first
    let x = -10
    meas tran x find v($q$s) at=1029.0n
    let want = heldv[b]
    let errors_$s = errors_$s + (x lt -5) + (want gt 0.5)*(x lt vh) + (want lt 0.5)*(x gt vh)
    let b = b + 1
  end
  let t = -1
  meas tran t when v(wclk$s)=$&vh rise=7
  let pulses_$s = (t gt 0)*7
  let t = -1
  meas tran t when v(wclk$s)=$&vh rise=8
  let pulses_$s = pulses_$s + (t gt 0)
end

* clk to wclk, wclk width and wclk to q, both demuxes
compose word_edge values 5 9 14 18 23 28 32
let cw_max = 0
let cw_min = 1
let width_min = 1
let width_max = 0
let wq_max = 0
let wq_min = 1
let next_min = 1
let release_min = 1
foreach s r f
  let n = 1
  while n le 7
    let e = word_edge[n-1]
    let t = 1
    meas tran t trig v(clk$s) val=$&vh rise=$&e targ v(wclk$s) val=$&vh rise=$&n
    let cw_max = max(cw_max, t)
    let cw_min = min(cw_min, t)
    let t = 0
    meas tran t trig v(wclk$s) val=$&vh rise=$&n targ v(wclk$s) val=$&vh fall=$&n
    let width_min = min(width_min, t)
    let width_max = max(width_max, t)
    let n = n + 1
  end
end

* wclk fall and pulse flop release against the clk edge of the next word, bursts 1 and 2
* The first fall of wreset is the end of frame at 1 ns, so pulse n releases on fall n + 1.
let xs = 0
foreach s r f
  let n = 1
  while n le 3
    let e = word_edge[n]
    let te = -1
    meas tran te when v(clk$s)=$&vh rise=$&e
    let tf = 1
    meas tran tf when v(wclk$s)=$&vh fall=$&n
    let next_min = min(next_min, te - tf)
    let m = n + 1
    let tr = 1
    if xs eq 0
      meas tran tr when v(xrise.wreset)=$&vh fall=$&m
    else
      meas tran tr when v(xfall.wreset)=$&vh fall=$&m
    end
    let release_min = min(release_min, te - tr)
    let n = n + 1
  end
  let xs = xs + 1
end

foreach s r f
  * every output toggles between the two words of burst 1
  let tw = 1
  meas tran tw when v(wclk$s)=$&vh rise=2
  foreach q q3 q2 q1 q0 first
    let t = 1
    meas tran t when v($q$s)=$&vh cross=1 td=$&tw
    let wq_max = max(wq_max, t - tw)
    let wq_min = min(wq_min, t - tw)
  end
end

* shift register settling against the word clock, rise demux, edges 3 and 4
let settle_max = 0
let te = 1
meas tran te when v(clkr)=$&vh rise=3
let t = 1
meas tran t trig v(clkr) val=$&vh rise=3 targ v(xrise.s0) val=$&vh cross=1 td=$&te
let settle_max = max(settle_max, t)
let te = 1
meas tran te when v(clkr)=$&vh rise=4
let t = 1
meas tran t trig v(clkr) val=$&vh rise=4 targ v(xrise.s0) val=$&vh cross=1 td=$&te
let settle_max = max(settle_max, t)

* internal phase skew, ckp against ckn, at burst 1 edge 3
let skew_max = 0
foreach x xrise xfall
  let t = 1
  meas tran t trig v({$x}.ckn) val=$&vh fall=3 targ v({$x}.ckp) val=$&vh rise=3
  let skew_max = max(skew_max, abs(t))
  let t = 1
  meas tran t trig v({$x}.ckn) val=$&vh rise=3 targ v({$x}.ckp) val=$&vh fall=3
  let skew_max = max(skew_max, abs(t))
end

* clock input capacitance, charge on one rising and one falling edge
let qr = 0
meas tran qr integ i(vclkr_pin) from=2.98n to=3.4n
let qf = 0
meas tran qf integ i(vclkr_pin) from=3.6n to=4.1n
let clk_cin = max(abs(qr), abs(qf))/v(vddr)[0]

* power of the rise demux: burst at 800 MHz, and idle
let ib = 0
meas tran ib avg i(vddr) from=3n to=14.25n
let ii = 0
meas tran ii avg i(vddr) from=100n to=1000n
let eb = 0
meas tran eb integ i(vddr) from=2.9n to=15.4n

echo
echo "bits_checked_each = 40"
echo "word_errors_rise = $&errors_r"
echo "word_errors_fall = $&errors_f"
echo "wclk_pulses_rise = $&pulses_r"
echo "wclk_pulses_fall = $&pulses_f"
let v1 = cw_min*1e12
let v2 = cw_max*1e12
echo "clk_to_wclk_min_ps = $&v1"
echo "clk_to_wclk_max_ps = $&v2"
let v1 = width_min*1e12
let v2 = width_max*1e12
echo "wclk_width_min_ps = $&v1"
echo "wclk_width_max_ps = $&v2"
let v1 = wq_min*1e12
let v2 = wq_max*1e12
echo "wclk_to_q_min_ps = $&v1"
echo "wclk_to_q_max_ps = $&v2"
let v1 = (width_min - wq_max)*1e12
echo "word_setup_ps = $&v1"
let v1 = next_min*1e12
let v2 = release_min*1e12
echo "wclk_fall_to_next_word_ps = $&v1"
echo "pulse_release_to_next_word_ps = $&v2"
let v1 = settle_max*1e12
let v2 = (cw_min - settle_max)*1e12
echo "clk_to_register_ps = $&v1"
echo "word_capture_margin_ps = $&v2"
let v1 = skew_max*1e12
echo "phase_skew_max_ps = $&v1"
let v1 = clk_cin*1e15
echo "clk_cin_ff = $&v1"
let v1 = -ib*v(vddr)[0]*1e6
echo "burst_power_uw = $&v1"
let v1 = -ii*v(vddr)[0]*1e9
echo "idle_power_nw = $&v1"
let v1 = -eb*v(vddr)[0]*1e12
echo "burst_energy_pj = $&v1"
rusage all
.endc
.end
