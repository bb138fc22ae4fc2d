* Taprill channel: one-UI pulse from each rank through the DRAM drivers

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param supply=1.2
.temp 25

* legs on for 34 ohm: 7 at tt, 8 at slow, 6 at fast
.param legs_on=7

.include ../../channel/board.spice
.include ../../channel/dram.spice

v_vddq vddq 0 {supply}

* pre-driver nets, bit 1 from 5 ns to 5.625 ns on a run of zeros
v_pull_down pull_down_source 0 pwl(0 {supply} 5n {supply} 5.08n 0 5.625n 0 5.705n {supply})
v_pull_up pull_up_source 0 pwl(0 {supply} 5n {supply} 5.08n 0 5.625n 0 5.705n {supply})
r_pull_down_near pull_down_source pd_near 50
r_pull_up_near pull_up_source pu_near 50
r_pull_down_far pull_down_source pd_far 50
r_pull_up_far pull_up_source pu_far 50

* idle rank: drivers off, termination on
v_idle_off idle_off 0 0
r_idle_pd_near idle_off idle_pd_near 50
r_idle_pu_near vddq idle_pu_near 50
r_idle_pd_far idle_off idle_pd_far 50
r_idle_pu_far vddq idle_pu_far 50

* rank 0 driving
x_near ctrl_near dram0_near dram1_near board_dq
r_term_near ctrl_near vddq 40
x_near_rank0 dram0_near pu_near pd_near 0 vddq 0 dram_pod legs={legs_on}
x_near_rank1 dram1_near idle_pu_near idle_pd_near vddq vddq 0 dram_pod legs={legs_on}

* rank 1 driving
x_far ctrl_far dram0_far dram1_far board_dq
r_term_far ctrl_far vddq 40
x_far_rank0 dram0_far idle_pu_far idle_pd_far vddq vddq 0 dram_pod legs={legs_on}
x_far_rank1 dram1_far pu_far pd_far 0 vddq 0 dram_pod legs={legs_on}

.control
set num_threads=1
tran 5p 25n 0 2p
meas tran low_near find v(ctrl_near) at=4.9n
meas tran low_far find v(ctrl_far) at=4.9n
let pulse_near = v(ctrl_near) - low_near
let pulse_far = v(ctrl_far) - low_far
echo "low_level_near_v = $&low_near"
echo "low_level_far_v = $&low_far"

* peak and cursors on a 5 ps grid
* The main cursor sits at the phase, within one UI of the peak, that gives the
* largest main cursor less the sum of the others.
linearize pulse_near pulse_far
let step_ui = 125
foreach rank 0 1
  if $rank = 0
    let pulse = pulse_near
    set name = near
  else
    let pulse = pulse_far
    set name = far
  end
  let n = length(pulse)
  let top = 0
  let top_index = 0
  let index = 1000
  while index < n
    if pulse[index] > top
      let top = pulse[index]
      let top_index = index
    end
    let index = index + 1
  end
  let peak_mv = top*1000
  let peak_delay_ps = (top_index - 1062.5)*5
  echo "peak_{$name}_mv = $&peak_mv"
  echo "peak_delay_{$name}_ps = $&peak_delay_ps"

  let best = -1
  let best_index = 0
  let index = top_index - step_ui
  while index <= top_index + step_ui
    let spread = 0
    let k = -2
    while k <= 28
      let j = index + k*step_ui
      if k ne 0
        if j < n
          let spread = spread + abs(pulse[j])
        end
      end
      let k = k + 1
    end
    if pulse[index] - spread > best
      let best = pulse[index] - spread
      let best_index = index
    end
    let index = index + 1
  end
  let main_cursor_mv = pulse[best_index]*1000
  let main_delay_ps = (best_index - 1062.5)*5
  let pre_cursor_mv = pulse[best_index - step_ui]*1000
  let post_cursor1_mv = pulse[best_index + step_ui]*1000
  let post_cursor2_mv = pulse[best_index + 2*step_ui]*1000
  let eye_estimate_mv = best*1000
  echo "main_cursor_{$name}_mv = $&main_cursor_mv"
  echo "main_delay_{$name}_ps = $&main_delay_ps"
  echo "pre_cursor_{$name}_mv = $&pre_cursor_mv"
  echo "post_cursor1_{$name}_mv = $&post_cursor1_mv"
  echo "post_cursor2_{$name}_mv = $&post_cursor2_mv"
  echo "eye_estimate_{$name}_mv = $&eye_estimate_mv"
end
rusage time
.endc
.end
