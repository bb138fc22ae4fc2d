* Slicer design bench: trip point against trim code, resolution, clock load, kickback, power

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 25
.param vdd=1.2

.include ../../analog/slicer.spice

.param vcm=0.7 tclk=1.25n
.param apat=0 vofs=0
.param start=4.1n lo=0 hi=0 nup=1 ndn=1
.param t5=0 t4=0 t3=0 t2=0 t1=0 t0=0
.csparam vsup={vdd}
.csparam period={tclk}
.csparam tstart={start}

* supply and strobe
vsup vdd 0 {vdd}
vclk clksrc 0 PULSE(0 {vdd} {tclk} 50p 50p {tclk/2-50p} {tclk})
rclk clksrc clk 150

* CTLE stand-in, 500 ohm and 20 fF on each leg
* The input sums a common mode with an offset, a triangle ramp and a data pattern. The
* pattern changes in the middle of the precharge half and repeats every 4 cycles (++--).
vcmp cmp 0 {vcm+vofs/2}
vcmn cmn 0 {vcm-vofs/2}
vrampp rampp cmp PWL(0 {lo/2} {start} {lo/2} {start+nup*tclk} {hi/2} {start+(nup+ndn)*tclk} {lo/2})
vrampn rampn cmn PWL(0 {-lo/2} {start} {-lo/2} {start+nup*tclk} {-hi/2} {start+(nup+ndn)*tclk} {-lo/2})
vpatp insp rampp PULSE({-apat/2} {apat/2} {1.75*tclk} 50p 50p {2*tclk-50p} {4*tclk})
vpatn insn rampn PULSE({apat/2} {-apat/2} {1.75*tclk} 50p 50p {2*tclk-50p} {4*tclk})
rinp insp inp 500
rinn insn inn 500
cinp inp 0 20f
cinn inn 0 20f

* trim code from the logic, through a flip-flop output resistance
vtrim5 trimsrc5 0 {t5*vdd}
vtrim4 trimsrc4 0 {t4*vdd}
vtrim3 trimsrc3 0 {t3*vdd}
vtrim2 trimsrc2 0 {t2*vdd}
vtrim1 trimsrc1 0 {t1*vdd}
vtrim0 trimsrc0 0 {t0*vdd}
rtrim5 trimsrc5 trim5 2k
rtrim4 trimsrc4 trim4 2k
rtrim3 trimsrc3 trim3 2k
rtrim2 trimsrc2 trim2 2k
rtrim1 trimsrc1 trim1 2k
rtrim0 trimsrc0 trim0 2k

xdut inp inn clk trim5 trim4 trim3 trim2 trim1 trim0 q qb vdd 0 slicer

* flip-flop D input and its wire on each output
cq q 0 3f
cqb qb 0 3f
cw_q q 0 2f
cw_qb qb 0 2f

.control
set num_threads=1
let half = vsup/2

* 1: trip point of every code, reach at three common modes, resolution at full codes;
* 0: offset, reach and the best code at 0.7 V, resolution at code 0 (mismatch samples)
let codesweep = 1

* Codes are numbered n = 0..63: n < 32 is trim5 = 0 with magnitude n, n >= 32 is
* trim5 = 1 with magnitude n - 32. trim5 = 0 lowers the threshold. Results are stored at
* m = n + 64*c, where c = 0, 1, 2 stands for an input common mode of 0.7, 0.65 and 0.8 V.
let trips = vector(192)*0
let memories = vector(192)*0
let measured = vector(192)*0
let predicted = vector(192)*0
let guess = vector(192)*0
let offset_mv = 0
let memory_mv = 0
let trim_pos_mv = 0
let trim_neg_mv = 0
let trim_range_mv = 0
let lsb_mv = 0
let residual_mv = 0
let best_code = 0
let tres_ps = 0
let tres_trim_ps = 0
let tcq_min_ps = 0
let droop_mv = 0
let clk_cap_ff = 0
let kick_diff_mv = 0
let kick_cm_mv = 0
let kick_fc = 0
let power_mw = 0
let power_trim_mw = 0
* working values, kept in the constant plot so that every analysis sees them
foreach name m n c k sgn mag b4 b3 b2 b1 b0 bits fine centre attempt span step lo hi nramp
  let $name = 0
end
foreach name tstop tpeak edgeup edgedown valid tripup tripdown lsb best signed trip memory
  let $name = 0
end
let common = 0.7

* trip points
* A triangle ramp runs with the clock. The up ramp sets q at trip - memory and the down
* ramp clears it at trip + memory, where memory is how far the threshold moves against
* the previous decision. Each flip is referred to the ramp value at the clock edge before
* it, less half a step. A coarse ramp over +-160 mV at 6 mV a cycle finds the region, and
* a fine one at 1 mV a cycle over +-8 mV around it gives the value. In a sweep the fine
* ramp spans +-4 mV around the step from the code below.
alterparam apat = 0
alterparam vofs = 0
foreach pass 1 2 3
  if $pass = 1
    set codelist = ( 0 31 63 )
  end
  if $pass = 2
    if codesweep = 1
      set codelist = ( 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 )
      set codelist = ( $codelist 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 )
    else
      * three codes around the one that cancels the code-0 offset
      let lsb = (trips[63] - trips[31])/62
      let best = floor(trips[0]/lsb + 0.5)
      set codelist = ( )
      foreach offset -1 0 1
        let signed = best + $offset
        if signed > 31
          let signed = 31
        end
        if signed < -31
          let signed = -31
        end
        let n = signed
        if signed < 0
          let n = 32 - signed
        end
        set codelist = ( $codelist $&n )
      end
    end
    let guess[0] = trips[0]
    foreach entry $codelist
      let m = $entry
      let mag = m - 32*floor(m/32)
      if m < 32
        let guess[m] = trips[0] + (trips[31] - trips[0])*mag/31
      else
        let guess[m] = trips[0] + (trips[63] - trips[0])*mag/31
      end
      let predicted[m] = 1
    end
  end
  if $pass = 3
    * reach at both ends of the common-mode range
    set codelist = ( 64 95 127 128 159 191 )
    if codesweep = 0
      set codelist = ( )
    end
    foreach entry $codelist
      let m = $entry
      let guess[m] = trips[m - 64*floor(m/64)]
      let predicted[m] = 2
    end
  end
  foreach entry $codelist
    let m = $entry
    if measured[m] = 0
      let c = floor(m/64)
      let n = m - 64*c
      let common = 0.7
      if c = 1
        let common = 0.65
      end
      if c = 2
        let common = 0.8
      end
      alterparam vcm = $&common
      let sgn = floor(n/32)
      let mag = n - 32*sgn
      let b4 = floor(mag/16)
      let b3 = floor(mag/8) - 2*floor(mag/16)
      let b2 = floor(mag/4) - 2*floor(mag/8)
      let b1 = floor(mag/2) - 2*floor(mag/4)
      let b0 = mag - 2*floor(mag/2)
      alterparam t5 = $&sgn
      alterparam t4 = $&b4
      alterparam t3 = $&b3
      alterparam t2 = $&b2
      alterparam t1 = $&b1
      alterparam t0 = $&b0
      let fine = predicted[m]
      let centre = guess[m]/1000
      * in a sweep the code below is the better guess, one step away
      if c = 0
        if n > 0
          if n < 63
            if measured[m - 1] = 1
              if n = 32
                let centre = trips[0]/1000
              else
                let centre = (trips[m - 1] + (guess[m] - guess[m - 1]))/1000
              end
            end
          end
        end
      end
      let attempt = 0
      while attempt < 4
        if fine = 1
          let span = 0.004
          let step = 0.001
        end
        if fine = 2
          let span = 0.008
          let step = 0.001
        end
        if fine = 0
          let span = 0.16
          let step = 0.006
          let centre = 0
        end
        let lo = centre - span
        let hi = centre + span
        let nramp = floor(2*span/step + 0.5)
        alterparam lo = $&lo
        alterparam hi = $&hi
        alterparam nup = $&nramp
        alterparam ndn = $&nramp
        reset
        let tstop = tstart + (2*nramp + 2)*period
        tran 20p $&tstop
        let tpeak = tstart + nramp*period
        let tup = 0
        let tdown = 0
        meas tran tup when v(q)=half rise=1 from=$&tstart to=$&tpeak
        meas tran tdown when v(q)=half fall=1 from=$&tpeak
        let edgeup = floor((tup - 50p)/period)*period + 30p
        let edgedown = floor((tdown - 50p)/period)*period + 30p
        let valid = 1
        if tup = 0
          let valid = 0
        end
        if tdown = 0
          let valid = 0
        end
        if edgeup < tstart + 1.5*period
          let valid = 0
        end
        if edgedown < tpeak + 1.5*period
          let valid = 0
        end
        if valid = 1
          let tripup = lo + (hi - lo)*(edgeup - tstart)/(nramp*period) - step/2
          let tripdown = hi - (hi - lo)*(edgedown - tpeak)/(nramp*period) + step/2
          let trips[m] = 1000*(tripup + tripdown)/2
          let memories[m] = 1000*(tripdown - tripup)/2
          if fine > 0
            let measured[m] = 1
            let attempt = 4
          else
            let fine = 2
            let centre = trips[m]/1000
          end
        else
          let fine = 0
        end
        let attempt = attempt + 1
      end
      if measured[m] = 1
        let trip = trips[m]
        let memory = memories[m]
        echo common mode $&common code $&n trip $&trip memory $&memory
      else
        echo common mode $&common code $&n trip not found
      end
    end
  end
end

* offset, reach and the best code
* The reach is the smaller one over the three common modes.
let offset_mv[0] = trips[0]
let memory_mv[0] = memories[0]
let trim_pos_mv[0] = 1000
let trim_neg_mv[0] = 1000
set bases = ( 0 64 128 )
if codesweep = 0
  set bases = ( 0 )
end
foreach base $bases
  if trips[$base + 63] - trips[$base] < trim_pos_mv
    let trim_pos_mv[0] = trips[$base + 63] - trips[$base]
  end
  if trips[$base] - trips[$base + 31] < trim_neg_mv
    let trim_neg_mv[0] = trips[$base] - trips[$base + 31]
  end
end
let trim_range_mv[0] = trim_pos_mv
if trim_neg_mv < trim_pos_mv
  let trim_range_mv[0] = trim_neg_mv
end
let lsb_mv[0] = (trips[63] - trips[31])/62
let residual_mv[0] = 1000
let k = 0
while k < 64
  if measured[k] = 1
    if abs(trips[k]) < abs(residual_mv)
      let residual_mv[0] = trips[k]
      let best_code[0] = k
      if k > 31
        let best_code[0] = 32 - k
      end
    end
  end
  let k = k + 1
end
if codesweep = 1
  let k = 0
  while k < 32
    let trip = trips[k]
    echo "trip_p{$&k}_mv = $&trip"
    let trip = trips[k + 32]
    echo "trip_m{$&k}_mv = $&trip"
    let k = k + 1
  end
end

* resolution, clock load, kickback and power at both ends of the common-mode range,
* at code 0 and at both full codes with the input centred on their trip points
alterparam lo = 0
alterparam hi = 0
alterparam apat = 0.02
set settings = ( 0 31 63 )
if codesweep = 0
  set settings = ( 0 )
end
foreach setting $settings
  let m = $setting
  let sgn = floor(m/32)
  let bits = 0
  if m > 0
    let bits = 1
  end
  alterparam t5 = $&sgn
  alterparam t4 = $&bits
  alterparam t3 = $&bits
  alterparam t2 = $&bits
  alterparam t1 = $&bits
  alterparam t0 = $&bits
  let centre = trips[m]/1000
  alterparam vofs = $&centre
  foreach cm 0.65 0.8
    alterparam vcm = $cm
    reset
    tran 5p 14n
    let kick_diff = abs((v(inp) - v(inn)) - (v(insp) - v(insn)))
    let kick_cm = abs((v(inp) + v(inn))/2 - (v(insp) + v(insn))/2)
    let kick_current = ((v(insp) - v(inp)) - (v(insn) - v(inn)))/500
    let supply_current = -i(vsup)
    let clk_current = -i(vclk)
    foreach edge 4 6 8 10
      let tedge = $edge*period - 0.2n
      meas tran tclk when v(clk)=half rise=1 from=$&tedge
      let tq = 1
      let tqb = 1
      meas tran tq when v(q)=half cross=1 from=$&tclk
      meas tran tqb when v(qb)=half cross=1 from=$&tclk
      let tfirst = tq
      if tqb < tq
        let tfirst = tqb
      end
      let tres = (tfirst - tclk)*1e12
      if m = 0
        if tres > tres_ps
          let tres_ps[0] = tres
        end
      else
        if tres > tres_trim_ps
          let tres_trim_ps[0] = tres
        end
      end
      let tend = tclk + 0.3n
      meas tran kd max kick_diff from=$&tclk to=$&tend
      meas tran kc max kick_cm from=$&tclk to=$&tend
      meas tran kq integ kick_current from=$&tclk to=$&tend
      if kd*1000 > kick_diff_mv
        let kick_diff_mv[0] = kd*1000
      end
      if kc*1000 > kick_cm_mv
        let kick_cm_mv[0] = kc*1000
      end
      if abs(kq)*1e15 > kick_fc
        let kick_fc[0] = abs(kq)*1e15
      end
      let tpre = tclk - 0.15n
      let tpost = tclk + 0.15n
      meas tran qclk integ clk_current from=$&tpre to=$&tpost
      if qclk/vsup*1e15 > clk_cap_ff
        let clk_cap_ff[0] = qclk/vsup*1e15
      end
    end
    * the output that holds high must not dip on the edges that repeat the decision
    foreach edge 5 9
      let tfrom = $edge*period
      let tto = tfrom + 0.6n
      meas tran qlow min v(q) from=$&tfrom to=$&tto
      meas tran qblow min v(qb) from=$&tfrom to=$&tto
      let held = qlow
      if qblow > qlow
        let held = qblow
      end
      if (vsup - held)*1000 > droop_mv
        let droop_mv[0] = (vsup - held)*1000
      end
    end
    let tfrom = 4*period
    let tto = 12*period
    meas tran iavg avg supply_current from=$&tfrom to=$&tto
    if m = 0
      if iavg*vsup*1000 > power_mw
        let power_mw[0] = iavg*vsup*1000
      end
    else
      if iavg*vsup*1000 > power_trim_mw
        let power_trim_mw[0] = iavg*vsup*1000
      end
    end
  end
end

* shortest clock-to-output for hold, largest input at the upper common mode
alterparam t5 = 0
alterparam t4 = 0
alterparam t3 = 0
alterparam t2 = 0
alterparam t1 = 0
alterparam t0 = 0
alterparam vofs = 0
alterparam vcm = 0.8
alterparam apat = 0.4
reset
tran 5p 14n
let tcq_min_ps[0] = 1000
foreach edge 4 6 8 10
  let tedge = $edge*period - 0.2n
  meas tran tclk when v(clk)=half rise=1 from=$&tedge
  let tq = 1
  let tqb = 1
  meas tran tq when v(q)=half cross=1 from=$&tclk
  meas tran tqb when v(qb)=half cross=1 from=$&tclk
  let tfirst = tq
  if tqb < tq
    let tfirst = tqb
  end
  if (tfirst - tclk)*1e12 < tcq_min_ps
    let tcq_min_ps[0] = (tfirst - tclk)*1e12
  end
end

echo "offset_mv = $&offset_mv"
echo "memory_mv = $&memory_mv"
echo "trim_pos_mv = $&trim_pos_mv"
echo "trim_neg_mv = $&trim_neg_mv"
echo "trim_range_mv = $&trim_range_mv"
echo "lsb_mv = $&lsb_mv"
echo "best_code = $&best_code"
echo "residual_mv = $&residual_mv"
echo "tres_ps = $&tres_ps"
echo "tres_trim_ps = $&tres_trim_ps"
echo "tcq_min_ps = $&tcq_min_ps"
echo "droop_mv = $&droop_mv"
echo "clk_cap_ff = $&clk_cap_ff"
echo "kick_diff_mv = $&kick_diff_mv"
echo "kick_cm_mv = $&kick_cm_mv"
echo "kick_fc = $&kick_fc"
echo "power_mw = $&power_mw"
echo "power_trim_mw = $&power_trim_mw"
rusage cputime
.endc
.end
