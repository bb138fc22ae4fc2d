* Gate first-edge trim bench: one read burst a first-edge code, dqs_rx to the slicer clock
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../analog/dqs_rx.spice
.include ../../analog/gate.spice
.include ../../analog/dqs_delay.spice
.include ../../analog/strobe_buf.spice
.include ../../analog/slicer_pair.spice
.include ../../analog/demux4.spice

* The strobe path as rx_top wires it, at DQS code 0: dqs_rx, the gate, dqs_delay, strobe_buf,
* and as loads the slicer pair (its schematic, as in the lane) and both demuxes. For each first-edge code the gate opens
* 0.45 tCK before edge -2 of one DRAM read burst, and the bench counts the edges that reach clk.

* first-edge code of the run, set by alterparam in the loop below
.param fcode=0

* DRAM read burst: POD levels, DQS driven low 2 UI, a 1 tCK preamble pulse (edges -2 and -1),
* 16 edges, 1 UI driven-low postamble, then the idle bus (both lines at VDDQ)
.param vq={vddq}
.param lo={0.59*vddq}
.param ui=0.625n
.param hr=40p
.param te=2.125n
.param tl={te-2*ui}
.param tp={te+18*ui}
.param tol={te-0.5625n}
.csparam te={te}

vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* logic-side driver for open_late (a gate_delay stand-in) and frame_rst
.subckt bench_drive a y vdrv wn=2u wp=3u
xn y a 0 0 sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xp y a vdrv vdrv sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends

* DQS at the pads, 80 ps edges; edge k of the burst crosses at te + k*ui
vdqs_t dqs_t 0 pwl(
+ 0 {vq} {tl-hr} {vq} {tl+hr} {lo} {te-hr} {lo} {te+hr} {vq} {te+1*ui-hr} {vq} {te+1*ui+hr} {lo}
+ {te+2*ui-hr} {lo} {te+2*ui+hr} {vq} {te+3*ui-hr} {vq} {te+3*ui+hr} {lo} {te+4*ui-hr} {lo} {te+4*ui+hr} {vq}
+ {te+5*ui-hr} {vq} {te+5*ui+hr} {lo} {te+6*ui-hr} {lo} {te+6*ui+hr} {vq} {te+7*ui-hr} {vq} {te+7*ui+hr} {lo}
+ {te+8*ui-hr} {lo} {te+8*ui+hr} {vq} {te+9*ui-hr} {vq} {te+9*ui+hr} {lo} {te+10*ui-hr} {lo} {te+10*ui+hr} {vq}
+ {te+11*ui-hr} {vq} {te+11*ui+hr} {lo} {te+12*ui-hr} {lo} {te+12*ui+hr} {vq} {te+13*ui-hr} {vq}
+ {te+13*ui+hr} {lo} {te+14*ui-hr} {lo} {te+14*ui+hr} {vq} {te+15*ui-hr} {vq} {te+15*ui+hr} {lo}
+ {te+16*ui-hr} {lo} {te+16*ui+hr} {vq} {te+17*ui-hr} {vq} {te+17*ui+hr} {lo} {tp-hr} {lo} {tp+hr} {vq})
vdqs_c dqs_c 0 pwl(
+ 0 {vq} {te-hr} {vq} {te+hr} {lo} {te+1*ui-hr} {lo} {te+1*ui+hr} {vq} {te+2*ui-hr} {vq} {te+2*ui+hr} {lo}
+ {te+3*ui-hr} {lo} {te+3*ui+hr} {vq} {te+4*ui-hr} {vq} {te+4*ui+hr} {lo} {te+5*ui-hr} {lo} {te+5*ui+hr} {vq}
+ {te+6*ui-hr} {vq} {te+6*ui+hr} {lo} {te+7*ui-hr} {lo} {te+7*ui+hr} {vq} {te+8*ui-hr} {vq} {te+8*ui+hr} {lo}
+ {te+9*ui-hr} {lo} {te+9*ui+hr} {vq} {te+10*ui-hr} {vq} {te+10*ui+hr} {lo} {te+11*ui-hr} {lo}
+ {te+11*ui+hr} {vq} {te+12*ui-hr} {vq} {te+12*ui+hr} {lo} {te+13*ui-hr} {lo} {te+13*ui+hr} {vq}
+ {te+14*ui-hr} {vq} {te+14*ui+hr} {lo} {te+15*ui-hr} {lo} {te+15*ui+hr} {vq} {te+16*ui-hr} {vq}
+ {te+16*ui+hr} {lo} {te+17*ui-hr} {lo} {te+17*ui+hr} {vq})
cw_dqs_t dqs_t 0 15f
cw_dqs_c dqs_c 0 15f

* open_late: 1.2 ns wide, rising 0.45 tCK before edge -2
vol ol_src 0 pwl(0 {vdd} {tol} {vdd} {tol+50p} 0 {tol+1.2n} 0 {tol+1.25n} {vdd})
rol ol_src ol_drv 150
xol ol_drv open_late vdrv bench_drive
cw_open_late open_late 0 3f

* frame_rst: high from the start, released 0.4 ns in
vfr fr_src 0 pwl(0 0 0.4n 0 0.45n {vdd})
rfr fr_src fr_drv 150
xfr fr_drv frame_rst vdrv bench_drive

* first-edge code bits of fcode
vfc3 fc3_src 0 {vdd*floor(fcode/8)}
vfc2 fc2_src 0 {vdd*(floor(fcode/4) - 2*floor(fcode/8))}
vfc1 fc1_src 0 {vdd*(floor(fcode/2) - 2*floor(fcode/4))}
vfc0 fc0_src 0 {vdd*(fcode - 2*floor(fcode/2))}
rfc3 fc3_src fcode_in3 150
rfc2 fc2_src fcode_in2 150
rfc1 fc1_src fcode_in1 150
rfc0 fc0_src fcode_in0 150

* clk800 held low, the placement section idles; gate and DQS codes 0, no training, no cal_en
vlow low_src 0 0
rck low_src clk800 150
r_rd_start low_src rd_start 150
r_rd_phase1 low_src rd_phase1 150
r_rd_phase0 low_src rd_phase0 150
r_coarse3 low_src coarse3 150
r_coarse2 low_src coarse2 150
r_coarse1 low_src coarse1 150
r_coarse0 low_src coarse0 150
r_gate_train low_src gate_train 150
r_cal_en low_src cal_en 150
r_gcode_in8 low_src gcode_in8 150
r_gcode_in7 low_src gcode_in7 150
r_gcode_in6 low_src gcode_in6 150
r_gcode_in5 low_src gcode_in5 150
r_gcode_in4 low_src gcode_in4 150
r_gcode_in3 low_src gcode_in3 150
r_gcode_in2 low_src gcode_in2 150
r_gcode_in1 low_src gcode_in1 150
r_gcode_in0 low_src gcode_in0 150
r_dcode_in7 low_src dcode_in7 150
r_dcode_in6 low_src dcode_in6 150
r_dcode_in5 low_src dcode_in5 150
r_dcode_in4 low_src dcode_in4 150
r_dcode_in3 low_src dcode_in3 150
r_dcode_in2 low_src dcode_in2 150
r_dcode_in1 low_src dcode_in1 150
r_dcode_in0 low_src dcode_in0 150

* the strobe path as rx_top wires it
xdqs_rx dqs_t dqs_c dqs_rx vdd 0 dqs_rx
xdut dqs_rx clk800 rd_start rd_phase1 rd_phase0 coarse3 coarse2 coarse1 coarse0
+ gcode_in8 gcode_in7 gcode_in6 gcode_in5 gcode_in4 gcode_in3 gcode_in2 gcode_in1 gcode_in0
+ dcode_in7 dcode_in6 dcode_in5 dcode_in4 dcode_in3 dcode_in2 dcode_in1 dcode_in0 fcode_in3 fcode_in2 fcode_in1 fcode_in0
+ gate_train frame_rst cal_en open_late open_early dqs_gated gate_sample missing
+ gcode8 gcode7 gcode6 gcode5 gcode4 gcode3 gcode2 gcode1 gcode0 dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 vdd 0 gate
xdqs_delay dqs_gated strobe dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 vdd 0 dqs_delay
xstrobe_buf strobe clk clkb vdd 0 strobe_buf
vcommon common 0 0.9
vinp inp common 10m
vinn inn common -10m
xpair inp inn clk clkb 0 0 0 0 0 0 0 0 0 0 0 0 rise_q rise_qb fall_q fall_qb vdd 0 slicer_pair
xdemux_r rise_q clk frame_rst rq3 rq2 rq1 rq0 rwclk rfirst vdd 0 demux4
xdemux_f fall_q clkb frame_rst fq3 fq2 fq1 fq0 fwclk ffirst vdd 0 demux4

* wiring between blocks, as in rx_top
cw_dqs_rx dqs_rx 0 4f
cw_dqs_gated dqs_gated 0 4f
cw_open_early open_early 0 3f
cw_strobe strobe 0 4f
cw_clk clk 0 10f
cw_clkb clkb 0 10f
cw_rise_q rise_q 0 3f
cw_fall_q fall_q 0 3f

* loads of blocks left out: gate_delay's input and code inputs, the logic's inputs
cl_open_early open_early 0 10f
cl_gcode8 gcode8 0 3f
cl_gcode7 gcode7 0 3f
cl_gcode6 gcode6 0 3f
cl_gcode5 gcode5 0 3f
cl_gcode4 gcode4 0 3f
cl_gcode3 gcode3 0 3f
cl_gcode2 gcode2 0 3f
cl_gcode1 gcode1 0 3f
cl_gcode0 gcode0 0 3f
cl_gate_sample gate_sample 0 3f
cl_missing missing 0 3f
cl_rq3 rq3 0 10f
cl_rq2 rq2 0 10f
cl_rq1 rq1 0 10f
cl_rq0 rq0 0 10f
cl_rfirst rfirst 0 10f
cl_rwclk rwclk 0 20f
cl_fq3 fq3 0 10f
cl_fq2 fq2 0 10f
cl_fq1 fq1 0 10f
cl_fq0 fq0 0 10f
cl_ffirst ffirst 0 10f
cl_fwclk fwclk 0 20f

* The receiver holds its state at zero differential; every postamble leaves it low, so each
* run starts it low.
.ic v(dqs_rx)=0.2
* 1 Gohm from every node, as in the lane: without it, at slow (-40 and 125 C), the edge counts
* were the same and the first clock edges moved by at most 0.4 ps
.option rshunt=1e9
* KLU: with the default sparse solver, at slow (-40 and 125 C), the edge counts and first clock
* edges were the same to 0.01 ps, and a code took 141 to 191 s of analysis against 112 to 132 s
* with KLU (the two run side by side, the KLU run without rshunt)
.options klu trtol=1

.control
set num_threads=1
* first-edge codes of the run: the rows need 0 and 15; benches/trim_table.sh runs all sixteen
set codes = ( 0 15 )
let fe = vector(16)
let nedge = vector(16)
foreach k $codes
  alterparam fcode = $k
  reset
  * 15 ps maximum step: against 10 ps at slow and fast (-40 and 125 C) the edge counts were the same,
  * the first clock edges moved by at most 3.3 ps, and the analysis took 17% less time
  tran 10p 16n 0 15p
  * time points, iterations and seconds of this code's run
  rusage all
  let vm = 0.5*v(vdd)[0]
  let n = length(time)
  let high = v(clk) gt vm
  let turns = high[1,n-1] ne high[0,n-2]
  let e = mean(turns)*length(turns)
  if high[0] gt 0
    echo "error: clk high before the burst at first-edge code $k"
    quit 1
  end
  if high[n-1] gt 0
    echo "error: clk left high after the burst at first-edge code $k"
    quit 1
  end
  * time from edge -2 at the pads to the first rising edge of clk
  let f = -1
  if e gt 0
    meas tran t1 when v(clk)=vm rise=1
    let f = (t1 - te)*1e12
  end
  let fe[$k] = f
  let nedge[$k] = e
  echo "strobe_edges_code$k = $&e"
  echo "first_edge_ps_code$k = $&f"
end
* the trim's range, where both ends of it passed the whole burst
if nedge[0] gt 17.5 and nedge[15] gt 17.5
  let trim_range_ps = fe[15] - fe[0]
  echo "trim_range_ps = $&trim_range_ps"
end
* steps, where every code ran and passed the whole burst (benches/trim_table.sh)
if vecmin(nedge) gt 17.5
  let st = fe[1,15] - fe[0,14]
  let trim_step_min_ps = vecmin(st)
  let trim_step_max_ps = vecmax(st)
  echo "trim_step_min_ps = $&trim_step_min_ps"
  echo "trim_step_max_ps = $&trim_step_max_ps"
end
.endc
.end
