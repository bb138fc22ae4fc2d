* Slicer bench: slicer_pair clocked from strobe_buf, trip points by bisection at a few trim codes

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.include ../../analog/slicer_pair.spice
.include ../../analog/strobe_buf.spice

.param common={vdd-0.15} every_code=0
.csparam vsup={vdd}
.csparam common_v={common}
.csparam every={every_code}

vsup vdd 0 {vdd}

* strobe from a stand-in of the dqs_delay output stage
vsrc src 0 pwl(0 {vdd} 0.3n {vdd} 0.36n 0)
rsrc src drive 150
xdrvn strobe drive 0 0 sg13_lv_nmos w=2.96u l=0.13u ng=4 as=0.7844p ad=0.5624p ps=6.56u pd=4.48u
xdrvp strobe drive vdd vdd sg13_lv_pmos w=4.48u l=0.13u ng=4 as=1.1872p ad=0.8512p ps=8.84u pd=6u
cw_strobe strobe 0 4f
xbuf strobe clk clkb vdd 0 strobe_buf
cw_clk clk 0 10f
cw_clkb clkb 0 10f

* CTLE outputs
* The CTLE's output common mode sits 0.15 V under the supply at every corner (1.054, 0.995 and
* 1.107 V at tt, slow and fast with the pad at its middle level). Its output impedance from an
* ac run at the middle level is 334 ohm at DC and 283 fF a side at 1 GHz at tt (354 ohm and
* 287 fF at slow, 310 ohm and 281 fF at fast). cw_ctle is the wire of rx_top.
vcommon cm 0 {common}
vdp srcp cm pwl(0 0 1n 0)
vdn srcn cm pwl(0 0 1n 0)
rctle_p srcp inp 334
rctle_n srcn inn 334
cctle_p inp 0 283f
cctle_n inn 0 283f
cw_ctle_p inp 0 8f
cw_ctle_n inn 0 8f

* trim codes from the logic, through a flip-flop output resistance
vtrim_r5 trim_src_r5 0 0
vtrim_r4 trim_src_r4 0 0
vtrim_r3 trim_src_r3 0 0
vtrim_r2 trim_src_r2 0 0
vtrim_r1 trim_src_r1 0 0
vtrim_r0 trim_src_r0 0 0
vtrim_f5 trim_src_f5 0 0
vtrim_f4 trim_src_f4 0 0
vtrim_f3 trim_src_f3 0 0
vtrim_f2 trim_src_f2 0 0
vtrim_f1 trim_src_f1 0 0
vtrim_f0 trim_src_f0 0 0
rtrim_r5 trim_src_r5 trim_r5 2k
rtrim_r4 trim_src_r4 trim_r4 2k
rtrim_r3 trim_src_r3 trim_r3 2k
rtrim_r2 trim_src_r2 trim_r2 2k
rtrim_r1 trim_src_r1 trim_r1 2k
rtrim_r0 trim_src_r0 trim_r0 2k
rtrim_f5 trim_src_f5 trim_f5 2k
rtrim_f4 trim_src_f4 trim_f4 2k
rtrim_f3 trim_src_f3 trim_f3 2k
rtrim_f2 trim_src_f2 trim_f2 2k
rtrim_f1 trim_src_f1 trim_f1 2k
rtrim_f0 trim_src_f0 trim_f0 2k

* The slicer in precharge holds the previous decision in its SR latch, which moves its
* threshold by up to 2.5 mV. Every search step starts it from a 0.
.ic v(rise_q)=0 v(rise_qb)=1.2 v(fall_q)=0 v(fall_qb)=1.2

xpair inp inn clk clkb trim_r5 trim_r4 trim_r3 trim_r2 trim_r1 trim_r0
+ trim_f5 trim_f4 trim_f3 trim_f2 trim_f1 trim_f0 rise_q rise_qb fall_q fall_qb vdd 0 slicer_pair

* demux4 clock and data inputs
* The two demuxes are their input capacitance here: with their 420 devices every step of the
* search cost three times as much. The strobe_buf bench runs them whole on the same clocks.
cdemux_clk_r clk 0 3.4f
cdemux_clk_f clkb 0 3.4f
cdemux_d_r rise_q 0 1.5f
cdemux_d_f fall_q 0 1.5f
cw_rise_q rise_q 0 3f
cw_fall_q fall_q 0 3f

.control
set num_threads=1
let half = vsup/2
foreach name n sgn mag b5 b4 b3 b2 b1 b0 k steps low_r high_r low_f high_f mid_r mid_f qr qf
  let $name = 0
end
foreach name trip_r trip_f level_r level_f start_low_r start_high_r start_low_f start_high_f
  let $name = 0
end
let trips_r = vector(64)*0
let trips_f = vector(64)*0
let measured = vector(64)*0

* Codes are n = 32*trim5 + magnitude, as the logic writes them. Code 0 is searched again at
* the end, so a sample whose mismatch changed during the run is caught.
set codes = ( 0 31 63 16 48 0 )
if every = 1
  set codes = ( 0 31 63 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 )
  set codes = ( $codes 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 0 )
end
echo "common_mode_v = $&common_v"

* trip points, both slicers on the same code
* Each step is one evaluation of each slicer from an operating point in which it precharges:
* the rise slicer on a clk edge, then the fall slicer on a clkb edge with the strobe inverted.
* Code 0 is searched over +-80 mV, the full codes over 320 mV on their own side and the codes
* between over +-10 mV around the line through code 0 and the full code, each to 0.16 mV.
* The wide searches cover a fall slicer whose untrimmed offset reached -52 mV in a mismatch
* sample at fast, with its trip point at code 31 at -166 mV.
* The output is read 0.55 ns after the clock edge at slow. At 0.26 ns the extracted pair at slow
* had often not decided yet, and the search put the trip point at code 0 31 mV off.
foreach code $codes
  let n = $code
  let sgn = floor(n/32)
  let mag = n - 32*sgn
  let b5 = sgn*vsup
  let b4 = (floor(mag/16) - 2*floor(mag/32))*vsup
  let b3 = (floor(mag/8) - 2*floor(mag/16))*vsup
  let b2 = (floor(mag/4) - 2*floor(mag/8))*vsup
  let b1 = (floor(mag/2) - 2*floor(mag/4))*vsup
  let b0 = (mag - 2*floor(mag/2))*vsup
  foreach side r f
    alter vtrim_{$side}5 dc = $&b5
    alter vtrim_{$side}4 dc = $&b4
    alter vtrim_{$side}3 dc = $&b3
    alter vtrim_{$side}2 dc = $&b2
    alter vtrim_{$side}1 dc = $&b1
    alter vtrim_{$side}0 dc = $&b0
  end
  if n = 0
    let low_r = -0.08
    let high_r = 0.08
    let low_f = -0.08
    let high_f = 0.08
    let steps = 10
    if measured[0] = 1
      let low_r = trips_r[0]/1000 - 0.0025
      let high_r = trips_r[0]/1000 + 0.0025
      let low_f = trips_f[0]/1000 - 0.0025
      let high_f = trips_f[0]/1000 + 0.0025
      let steps = 5
    end
  else
    if mag = 31
      let low_r = -0.32*(1 - sgn)
      let high_r = 0.32*sgn
      let low_f = low_r
      let high_f = high_r
      let steps = 11
    else
      let mid_r = (trips_r[0] + (trips_r[31 + 32*sgn] - trips_r[0])*mag/31)/1000
      let mid_f = (trips_f[0] + (trips_f[31 + 32*sgn] - trips_f[0])*mag/31)/1000
      let low_r = mid_r - 0.01
      let high_r = mid_r + 0.01
      let low_f = mid_f - 0.01
      let high_f = mid_f + 0.01
      let steps = 7
    end
  end
  let start_low_r = low_r
  let start_high_r = high_r
  let start_low_f = low_f
  let start_high_f = high_f
  let k = 0
  while k < steps
    let mid_r = (low_r + high_r)/2
    let mid_f = (low_f + high_f)/2
    let level_r = mid_r/2
    alter @vdp[pwl] = [ 0 $&level_r 1n $&level_r ]
    let level_r = -mid_r/2
    alter @vdn[pwl] = [ 0 $&level_r 1n $&level_r ]
    alter @vsrc[pwl] = [ 0 $&vsup 0.3n $&vsup 0.36n 0 ]
    tran 10p 1.1n
    let qr = -10
    meas tran qr find v(rise_q) at=1.08n
    destroy all
    let level_f = mid_f/2
    alter @vdp[pwl] = [ 0 $&level_f 1n $&level_f ]
    let level_f = -mid_f/2
    alter @vdn[pwl] = [ 0 $&level_f 1n $&level_f ]
    alter @vsrc[pwl] = [ 0 0 0.3n 0 0.36n $&vsup ]
    tran 10p 1.1n
    let qf = -10
    meas tran qf find v(fall_q) at=1.08n

    * A low output can read a fraction of a millivolt under ground, so only the unset -10 is a failed measure.
    if qr < -5
      echo "error: no rise decision at code $&n"
      rusage all
      quit 1
    end
    if qf < -5
      echo "error: no fall decision at code $&n"
      rusage all
      quit 1
    end
    if qr > half
      let high_r = mid_r
    else
      let low_r = mid_r
    end
    if qf > half
      let high_f = mid_f
    else
      let low_f = mid_f
    end
    destroy all
    let k = k + 1
  end
  if low_r = start_low_r
    echo "error: rise trip point below the search at code $&n"
  end
  if high_r = start_high_r
    echo "error: rise trip point above the search at code $&n"
  end
  if low_f = start_low_f
    echo "error: fall trip point below the search at code $&n"
  end
  if high_f = start_high_f
    echo "error: fall trip point above the search at code $&n"
  end
  let trip_r = 500*(low_r + high_r)
  let trip_f = 500*(low_f + high_f)
  echo "trip_rise $&n $&trip_r"
  echo "trip_fall $&n $&trip_f"
  let trips_r[n] = trip_r
  let trips_f[n] = trip_f
  let measured[n] = 1
end

* resolution of 20 mV, at code 0 and both full codes
* Two cycles a run: the first decides the opposite way, so the second moves q and qb.
* The run ends 0.9 ns after the last clkb edge, so the slower output of the fall slicer has crossed too.
alter @vsrc[pwl] = [ 0 $&vsup 0.3n $&vsup 0.36n 0 1.5n 0 1.56n $&vsup 2.7n $&vsup 2.76n 0 3.9n 0 3.96n $&vsup ]
let resolution_ps = 0
let resolution_earlier_ps = 0
foreach name t1 t2 t3 t4 early late tq tqb r1 r2 f1 f2
  let $name = 0
end
foreach code 0 31 63
  let n = $code
  let sgn = floor(n/32)
  let mag = n - 32*sgn
  let b5 = sgn*vsup
  let b4 = (floor(mag/16) - 2*floor(mag/32))*vsup
  let b3 = (floor(mag/8) - 2*floor(mag/16))*vsup
  let b2 = (floor(mag/4) - 2*floor(mag/8))*vsup
  let b1 = (floor(mag/2) - 2*floor(mag/4))*vsup
  let b0 = (mag - 2*floor(mag/2))*vsup
  foreach side r f
    alter vtrim_{$side}5 dc = $&b5
    alter vtrim_{$side}4 dc = $&b4
    alter vtrim_{$side}3 dc = $&b3
    alter vtrim_{$side}2 dc = $&b2
    alter vtrim_{$side}1 dc = $&b1
    alter vtrim_{$side}0 dc = $&b0
  end
  foreach polarity 1 -1
    let r1 = (trips_r[n]/1000 - $polarity*0.02)/2
    let f1 = (trips_f[n]/1000 - $polarity*0.02)/2
    let r2 = (trips_r[n]/1000 + $polarity*0.02)/2
    let f2 = (trips_f[n]/1000 + $polarity*0.02)/2
    alter @vdp[pwl] = [ 0 $&r1 0.9n $&r1 0.95n $&f1 2.1n $&f1 2.15n $&r2 3.3n $&r2 3.35n $&f2 ]
    let r1 = -r1
    let f1 = -f1
    let r2 = -r2
    let f2 = -f2
    alter @vdn[pwl] = [ 0 $&r1 0.9n $&r1 0.95n $&f1 2.1n $&f1 2.15n $&r2 3.3n $&r2 3.35n $&f2 ]
    tran 5p 5n

    * resolution, clock at 50% to the later of q and qb at 50%
    * The demux takes q, and a falling q or qb is the later one. The earlier output is printed
    * beside it as resolution_earlier_ps.
    let t1 = -1
    let tq = -1
    let tqb = -1
    meas tran t1 when v(clk)=half rise=1 from=2.6n
    if t1 > 0
      meas tran tq when v(rise_q)=half cross=1 from=$&t1
      meas tran tqb when v(rise_qb)=half cross=1 from=$&t1
    end
    let t2 = -1
    let t3 = -1
    let t4 = -1
    if tq > 0
      if tqb > 0
        let t3 = tq
        let t4 = tqb
        if tqb < tq
          let t3 = tqb
          let t4 = tq
        end
        let t3 = (t3 - t1)*1e12
        let t4 = (t4 - t1)*1e12
      end
    end
    let tq = -1
    let tqb = -1
    meas tran t2 when v(clkb)=half rise=1 from=3.8n
    if t2 > 0
      meas tran tq when v(fall_q)=half cross=1 from=$&t2
      meas tran tqb when v(fall_qb)=half cross=1 from=$&t2
    end
    if tq < 0
      let t3 = -1
    end
    if tqb < 0
      let t3 = -1
    end
    if t3 < 0
      echo "error: a slicer did not resolve 20 mV at code $&n"
      rusage all
      quit 1
    end
    let tq = (tq - t2)*1e12
    let tqb = (tqb - t2)*1e12
    let early = tq
    let late = tqb
    if tqb < tq
      let early = tqb
      let late = tq
    end
    if t3 > early
      let early = t3
    end
    if t4 > late
      let late = t4
    end
    if late > resolution_ps
      let resolution_ps = late
    end
    if early > resolution_earlier_ps
      let resolution_earlier_ps = early
    end

    destroy all
  end
end
echo "resolution_ps = $&resolution_ps"
echo "resolution_earlier_ps = $&resolution_earlier_ps"
rusage all
.endc
.end
