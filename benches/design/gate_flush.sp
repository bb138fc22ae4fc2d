* Gate flush bench: a power-up pulse in coarse stage 0 against one frame reset of the logic
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../analog/gate.spice
.include ../../analog/gate_delay.spice

* frame_rst width in tCK: FrameCycles of taprill_command times four clk800 cycles
.param frame_tck=32
.param tck=1.25n
.param t_frame=2.05n

vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* logic output driver, sized as the kit's sg13g2_buf_4
.subckt bench_buf a y vdrv
xn0 m a 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xp0 m a vdrv vdrv sg13_lv_pmos w=1.68u l=0.13u ng=2 as=0.5712p ad=0.3192p ps=4.72u pd=2.44u
xn1 y m 0 0 sg13_lv_nmos w=2.96u l=0.13u ng=4 as=0.7844p ad=0.5624p ps=6.56u pd=4.48u
xp1 y m vdrv vdrv sg13_lv_pmos w=4.48u l=0.13u ng=4 as=1.187p ad=0.8512p ps=8.84u pd=6u
.ends

* clk800 runs throughout; the gate's own clock gate has stopped it
vck ck_src 0 pulse(0 {vdd} 0.5n 50p 50p 575p {tck})
xck ck_src clk800 vdrv bench_buf
cw_clk800 clk800 0 10f

* frame_rst from the logic, launched 0.3 ns after a clk800 edge
vfr fr_src 0 pwl(0 0 {t_frame} 0 {t_frame+50p} {vdd} {t_frame+frame_tck*tck} {vdd} {t_frame+frame_tck*tck+50p} 0)
xfr fr_src frame_rst vdrv bench_buf
cw_frame_rst frame_rst 0 10f

* no read and an idle strobe; the gate code is full scale, the longest fine delay
vlow low_src 0 0
vhigh high_src 0 {vdd}
r_dqs_in low_src dqs_in 150
r_rd_start low_src rd_start 150
r_rd_phase1 low_src rd_phase1 150
r_rd_phase0 low_src rd_phase0 150
r_coarse3 low_src coarse3 150
r_coarse2 low_src coarse2 150
r_coarse1 low_src coarse1 150
r_coarse0 low_src coarse0 150
r_gcode_in8 high_src gcode_in8 150
r_gcode_in7 high_src gcode_in7 150
r_gcode_in6 high_src gcode_in6 150
r_gcode_in5 high_src gcode_in5 150
r_gcode_in4 high_src gcode_in4 150
r_gcode_in3 high_src gcode_in3 150
r_gcode_in2 high_src gcode_in2 150
r_gcode_in1 high_src gcode_in1 150
r_gcode_in0 high_src gcode_in0 150
r_dcode_in7 low_src dcode_in7 150
r_dcode_in6 low_src dcode_in6 150
r_dcode_in5 low_src dcode_in5 150
r_dcode_in4 low_src dcode_in4 150
r_dcode_in3 low_src dcode_in3 150
r_dcode_in2 low_src dcode_in2 150
r_dcode_in1 low_src dcode_in1 150
r_dcode_in0 low_src dcode_in0 150
r_fcode_in3 low_src fcode_in3 150
r_fcode_in2 low_src fcode_in2 150
r_fcode_in1 low_src fcode_in1 150
r_fcode_in0 low_src fcode_in0 150
r_gate_train low_src gate_train 150
r_cal_en low_src cal_en 150

* the gate and its fine line as rx_top wires them
xdut dqs_in clk800 rd_start rd_phase1 rd_phase0 coarse3 coarse2 coarse1 coarse0
+ gcode_in8 gcode_in7 gcode_in6 gcode_in5 gcode_in4 gcode_in3 gcode_in2 gcode_in1 gcode_in0
+ dcode_in7 dcode_in6 dcode_in5 dcode_in4 dcode_in3 dcode_in2 dcode_in1 dcode_in0 fcode_in3 fcode_in2 fcode_in1 fcode_in0
+ gate_train frame_rst cal_en open_late open_early dqs_gated gate_sample missing
+ gcode8 gcode7 gcode6 gcode5 gcode4 gcode3 gcode2 gcode1 gcode0 dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 vdd 0 gate
xline open_early open_late gcode8 gcode7 gcode6 gcode5 gcode4 gcode3 gcode2 gcode1 gcode0 vdd 0 gate_delay
cw_open_early open_early 0 3f
cw_open_late open_late 0 3f
cw_dqs_gated dqs_gated 0 4f

* loads: dqs_delay input and code inputs as in the lane's loads.inc, logic inputs
cl_dqs_gated dqs_gated 0 10f
cl_dcode7 dcode7 0 3f
cl_dcode6 dcode6 0 3f
cl_dcode5 dcode5 0 3f
cl_dcode4 dcode4 0 3f
cl_dcode3 dcode3 0 3f
cl_dcode2 dcode2 0 3f
cl_dcode1 dcode1 0 3f
cl_dcode0 dcode0 0 3f
cl_gate_sample gate_sample 0 3f
cl_missing missing 0 3f

* power-up state at the nominal supply: a pulse in coarse stage 0, the rest of the register empty, the run counter
* at 24 so the placement clock is stopped, the latch closed and missing clear
.ic v(xdut.xc0.s)=1.2 v(xdut.xc0.sq)=0
.ic v(xdut.xc1.s)=0 v(xdut.xc1.sq)=1.2 v(xdut.xc2.s)=0 v(xdut.xc2.sq)=1.2
.ic v(xdut.xc3.s)=0 v(xdut.xc3.sq)=1.2 v(xdut.xc4.s)=0 v(xdut.xc4.sq)=1.2
.ic v(xdut.xc5.s)=0 v(xdut.xc5.sq)=1.2 v(xdut.xc6.s)=0 v(xdut.xc6.sq)=1.2
.ic v(xdut.xc7.s)=0 v(xdut.xc7.sq)=1.2 v(xdut.xc8.s)=0 v(xdut.xc8.sq)=1.2
.ic v(xdut.xc9.s)=0 v(xdut.xc9.sq)=1.2 v(xdut.xc10.s)=0 v(xdut.xc10.sq)=1.2
.ic v(xdut.xc11.s)=0 v(xdut.xc11.sq)=1.2 v(xdut.xc12.s)=0 v(xdut.xc12.sq)=1.2
.ic v(xdut.xc13.s)=0 v(xdut.xc13.sq)=1.2 v(xdut.xc14.s)=0 v(xdut.xc14.sq)=1.2
.ic v(xdut.xc15.s)=0 v(xdut.xc15.sq)=1.2 v(xdut.xc16.s)=1.2 v(xdut.xc16.sq)=0
.ic v(xdut.xcap1.s)=1.2 v(xdut.xcap1.sq)=0 v(xdut.xcap2.s)=1.2 v(xdut.xcap2.sq)=0
.ic v(xdut.xph1.s)=1.2 v(xdut.xph1.sq)=0 v(xdut.xph2.s)=1.2 v(xdut.xph2.sq)=0
.ic v(xdut.xph3.s)=1.2 v(xdut.xph3.sq)=0
.ic v(xdut.rs0)=1.2 v(xdut.xrun0.sq)=0 v(xdut.rs1)=1.2 v(xdut.xrun1.sq)=0
.ic v(xdut.rs2)=1.2 v(xdut.xrun2.sq)=0 v(xdut.rs3)=0 v(xdut.xrun3.sq)=1.2
.ic v(xdut.rs4)=0 v(xdut.xrun4.sq)=1.2
.ic v(xdut.ssn)=1.2 v(xdut.xls.sq)=0 v(xdut.msn)=1.2 v(xdut.xlm.sq)=0
.ic v(xdut.rsn)=1.2 v(xdut.xlr.sq)=0 v(xdut.rsp)=0

.options klu trtol=1
.tran 20p {t_frame + frame_tck*tck + 16n}
.control
set num_threads=1
run
let vm = 0.5*v(vdd)[0]

* the state that the operating point took
meas tran c0_start find v(xdut.c0) at=0.2n
meas tran run_start find v(xdut.run) at=0.2n
if c0_start < vm
  echo "error: no pulse in coarse stage 0 at the start"
  quit 1
end
if run_start > vm
  echo "error: the placement clock runs at the start"
  quit 1
end
meas tran closed_start find v(xdut.closed) at=0.2n
if closed_start < vm
  echo "error: the gate latch is open at the start"
  quit 1
end

meas tran frame_rise when v(frame_rst)=vm rise=1
meas tran frame_fall when v(frame_rst)=vm fall=1

* open_late rises before and after the end of frame_rst
let n = length(time)
let high = v(open_late) gt vm
let now = high[1,n-1]
let before = high[0,n-2]
let t = time[1,n-1]
let rises = now gt before
let after = rises and (t gt frame_fall)
let late = mean(after)*length(after)
let early = mean(rises)*length(rises) - late
let last_rise = vecmax(t*rises)
if last_rise <= 0
  echo "error: the power-up pulse never reached open_late"
  quit 1
end

* latch and missing at the end of the run
let closed_end = v(xdut.closed)[n-1]
let missing_end = v(missing)[n-1]
let latch_open = 0
if closed_end < vm
  let latch_open = 1
end
let missing_set = 0
if missing_end > vm
  let missing_set = 1
end

let width = (frame_fall - frame_rise)/1.25e-9
echo "frame_rst_tck = $&width"
echo "open_late_in_reset = $&early"
echo "open_late_after_reset = $&late"
echo "latch_open_after_reset = $&latch_open"
echo "missing_after_reset = $&missing_set"
let lead = (frame_fall - last_rise)*1e9
echo "flush_lead_ns = $&lead"
rusage all
.endc
.end
