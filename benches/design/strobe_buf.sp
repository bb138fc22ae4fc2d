* strobe_buf bench: one burst of 18 edges into both slicers and both demuxes

* corner (slow: mos_ss res_wcs cap_wcs 1.14 V 125 C, fast: mos_ff res_bcs cap_bcs 1.26 V -40 C)
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.include ../../analog/strobe_buf.spice
.include ../../analog/demux4.spice
.include ../../analog/slicer_pair.spice

vdd vdd 0 {vdd}
vddl vddl 0 {vdd}

* delay line output stage stand-in, 2.96u/4.48u inverter fed through 150 ohm
vsrc src 0 pwl(
+ 0.000n {vdd} 2.000n {vdd} 2.060n 0 2.625n 0 2.685n {vdd} 3.250n {vdd} 3.310n 0 3.875n 0
+ 3.935n {vdd} 4.500n {vdd} 4.560n 0 5.125n 0 5.185n {vdd} 5.750n {vdd} 5.810n 0 6.375n 0
+ 6.435n {vdd} 7.000n {vdd} 7.060n 0 7.625n 0 7.685n {vdd} 8.250n {vdd} 8.310n 0 8.875n 0
+ 8.935n {vdd} 9.500n {vdd} 9.560n 0 10.125n 0 10.185n {vdd} 10.750n {vdd} 10.810n 0 11.375n 0
+ 11.435n {vdd} 12.000n {vdd} 12.060n 0 12.625n 0 12.685n {vdd})
rsrc src drv 150
xdrvn in drv 0 0 sg13_lv_nmos w=2.96u l=0.13u ng=4 as=0.7844p ad=0.5624p ps=6.56u pd=4.48u
xdrvp in drv vddl vddl sg13_lv_pmos w=4.48u l=0.13u ng=4 as=1.1872p ad=0.8512p ps=8.84u pd=6u
vin_pin in in_pin 0

xbuf in_pin clk clkb vdd 0 strobe_buf

* loads: clock spine as in rx_top, the slicer pair deciding 20 mV, the two demuxes
cw_clk clk 0 10f
cw_clkb clkb 0 10f
vcommon common 0 0.9
vinp inp common 10m
vinn inn common -10m
xpair inp inn clk clkb 0 0 0 0 0 0 0 0 0 0 0 0 rise_q rise_qb fall_q fall_qb vdd 0 slicer_pair
cw_rise_q rise_q 0 3f
cw_fall_q fall_q 0 3f
vframe frame 0 0
xrise rise_q clk frame q3r q2r q1r q0r wclkr firstr vddl 0 demux4
xfall fall_q clkb frame q3f q2f q1f q0f wclkf firstf vddl 0 demux4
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
let vl = 0.2*v(vdd)[0]
let vu = 0.8*v(vdd)[0]
foreach name v1 v2 t1 t2 t3 t4 skew mismatch
  let $name = 0
end
let edges = vector(4)*0
let centres = vector(4)*0
let clock_edge_mismatch_ps = 0
let clock_skew_ps = 0

* every cycle of the burst: clk rise, clkb fall, clk fall, clkb rise
foreach k 1 2 3 4 5 6 7 8 9
  let t1 = -1
  let t2 = -1
  let t3 = -1
  let t4 = -1
  meas tran t1 when v(clk)=vl rise=$k
  meas tran t2 when v(clk)=vu rise=$k
  meas tran t3 when v(clkb)=vu fall=$k
  meas tran t4 when v(clkb)=vl fall=$k
  let edges[0] = (t2 - t1)*1e12
  let edges[1] = (t4 - t3)*1e12
  foreach name t1 t2 t3 t4
    if $name <= 0
      echo "error: clock edges of cycle $k missing"
      quit 1
    end
  end
  let t1 = -1
  let t2 = -1
  let t3 = -1
  let t4 = -1
  meas tran t1 when v(clk)=vu fall=$k
  meas tran t2 when v(clk)=vl fall=$k
  meas tran t3 when v(clkb)=vl rise=$k
  meas tran t4 when v(clkb)=vu rise=$k
  let edges[2] = (t2 - t1)*1e12
  let edges[3] = (t4 - t3)*1e12
  foreach name t1 t2 t3 t4
    if $name <= 0
      echo "error: clock edges of cycle $k missing"
      quit 1
    end
  end
  let t1 = -1
  let t2 = -1
  let t3 = -1
  let t4 = -1
  meas tran t1 when v(clk)=vh rise=$k
  meas tran t2 when v(clkb)=vh fall=$k
  meas tran t3 when v(clk)=vh fall=$k
  meas tran t4 when v(clkb)=vh rise=$k
  foreach name t1 t2 t3 t4
    if $name <= 0
      echo "error: clock edges of cycle $k missing"
      quit 1
    end
  end
  let mismatch = vecmax(edges) - vecmin(edges)
  if mismatch > clock_edge_mismatch_ps
    let clock_edge_mismatch_ps = mismatch
  end
  let skew = abs(t1 - t2)*1e12
  if skew > clock_skew_ps
    let clock_skew_ps = skew
  end
  let skew = abs(t3 - t4)*1e12
  if skew > clock_skew_ps
    let clock_skew_ps = skew
  end
  if $k = 5
    let v1 = edges[0]
    let v2 = edges[1]
    let t1 = edges[2]
    let t2 = edges[3]
    echo "clk_rise_edge_ps = $&v1"
    echo "clkb_fall_edge_ps = $&v2"
    echo "clk_fall_edge_ps = $&t1"
    echo "clkb_rise_edge_ps = $&t2"
  end
end

* delay from the buffer input at the middle of the burst
let t1 = -1
let t2 = -1
meas tran t1 trig v(in) val=$&vh rise=5 targ v(clk) val=$&vh rise=5
meas tran t2 trig v(in) val=$&vh fall=5 targ v(clkb) val=$&vh rise=5
if t1 <= 0
  echo "error: no clk delay"
  quit 1
end
if t2 <= 0
  echo "error: no clkb delay"
  quit 1
end
let v1 = t1*1e12
echo "clk_delay_ps = $&v1"
let v1 = t2*1e12
echo "clkb_delay_ps = $&v1"

* supply power over the burst
let v1 = 0
meas tran v1 avg i(vdd) from=2.000n to=13.250n
let v1 = -v1*v(vdd)[0]*1e6
echo "burst_power_uw = $&v1"

echo "clock_edge_mismatch_ps = $&clock_edge_mismatch_ps"
echo "clock_skew_ps = $&clock_skew_ps"
rusage all
.endc
.end
