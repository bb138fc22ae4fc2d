* strobe_buf design bench: one burst of 18 edges into the real demux4 loads

* corner (slow: mos_ss res_wcs cap_wcs 1.14 V 125 C, fast: mos_ff res_bcs cap_bcs 1.26 V -40 C)
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vs=1.2
.temp 25

.include ../../analog/strobe_buf.spice
.include ../../analog/demux4.spice

vdd vdd 0 {vs}
vddl vddl 0 {vs}

* delay line output stage stand-in, 2.96u/4.48u inverter fed through 150 ohm
vsrc src 0 pwl(
+ 0.000n {vs} 2.000n {vs} 2.060n 0 2.625n 0 2.685n {vs} 3.250n {vs} 3.310n 0 3.875n 0
+ 3.935n {vs} 4.500n {vs} 4.560n 0 5.125n 0 5.185n {vs} 5.750n {vs} 5.810n 0 6.375n 0
+ 6.435n {vs} 7.000n {vs} 7.060n 0 7.625n 0 7.685n {vs} 8.250n {vs} 8.310n 0 8.875n 0
+ 8.935n {vs} 9.500n {vs} 9.560n 0 10.125n 0 10.185n {vs} 10.750n {vs} 10.810n 0 11.375n 0
+ 11.435n {vs} 12.000n {vs} 12.060n 0 12.625n 0 12.685n {vs})
rsrc src drv 150
xdrvn in drv 0 0 sg13_lv_nmos w=2.96u l=0.13u ng=4 as=0.7844p ad=0.5624p ps=6.56u pd=4.48u
xdrvp in drv vddl vddl sg13_lv_pmos w=4.48u l=0.13u ng=4 as=1.1872p ad=0.8512p ps=8.84u pd=6u
vin_pin in in_pin 0

xbuf in_pin clk clkb vdd 0 strobe_buf

* loads: clock spine as in rx_top, slicer clocks and the two demuxes
cw_clk clk 0 10f
cw_clkb clkb 0 10f
cslicer_r clk 0 15f
cslicer_f clkb 0 15f
vd d 0 0
vframe frame 0 0
xrise d clk frame q3r q2r q1r q0r wclkr firstr vddl 0 demux4
xfall d clkb frame q3f q2f q1f q0f wclkf firstf vddl 0 demux4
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
tran 5p 14.75n
let vh = 0.5*v(vdd)[0]

* delays at the first, middle and last edge pair of the burst
foreach k 1 5 9
  let clk_r$k = -1
  meas tran clk_r$k trig v(in) val=$&vh rise=$k targ v(clk) val=$&vh rise=$k
  let clk_f$k = -1
  meas tran clk_f$k trig v(in) val=$&vh fall=$k targ v(clk) val=$&vh fall=$k
  let clkb_f$k = -1
  meas tran clkb_f$k trig v(in) val=$&vh rise=$k targ v(clkb) val=$&vh fall=$k
  let clkb_r$k = -1
  meas tran clkb_r$k trig v(in) val=$&vh fall=$k targ v(clkb) val=$&vh rise=$k
end

let delay_max = max(max(clk_r5, clk_f5), max(clkb_f5, clkb_r5))
let delay_min = min(min(clk_r5, clk_f5), min(clkb_f5, clkb_r5))
let skew_rise = clk_r5 - clkb_f5
let skew_fall = clk_f5 - clkb_r5
let duty_clk = clk_f5 - clk_r5
let duty_clkb = clkb_r5 - clkb_f5
let first_edge = max(abs(clk_r1 - clk_r9), abs(clkb_f1 - clkb_f9))

* input capacitance from the charge of one rising edge
let qin = 0
meas tran qin integ i(vin_pin) from=6.950n to=7.400n

* supply power over the burst
let ib = 0
meas tran ib avg i(vdd) from=2.000n to=13.250n
let ii = 0
meas tran ii avg i(vdd) from=14.050n to=14.75n

echo
let v1 = clk_r5*1e12
echo "clk_rise_ps = $&v1"
let v1 = clk_f5*1e12
echo "clk_fall_ps = $&v1"
let v1 = clkb_f5*1e12
echo "clkb_fall_ps = $&v1"
let v1 = clkb_r5*1e12
echo "clkb_rise_ps = $&v1"
let v1 = delay_max*1e12
echo "delay_max_ps = $&v1"
let v1 = skew_rise*1e12
echo "skew_rise_ps = $&v1"
let v1 = skew_fall*1e12
echo "skew_fall_ps = $&v1"
let v1 = duty_clk*1e12
echo "duty_error_clk_ps = $&v1"
let v1 = duty_clkb*1e12
echo "duty_error_clkb_ps = $&v1"
let v1 = first_edge*1e12
echo "first_edge_shift_ps = $&v1"
let v1 = abs(qin)/v(vdd)[0]*1e15
echo "in_cap_ff = $&v1"
let v1 = -ib*v(vdd)[0]*1e6
echo "burst_power_uw = $&v1"
let v1 = -ii*v(vdd)[0]*1e9
echo "idle_power_nw = $&v1"
rusage time
.endc
.end
