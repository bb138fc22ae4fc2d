* Taprill DRAM driver: output impedance against leg count, and termination

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param supply=1.2
.temp 25
.param legs_on=7

.include ../../channel/dram.spice

v_vddq vddq 0 {supply}
v_on on 0 {supply}

* pull-down at half supply
v_pad_pd pad_pd 0 {supply/2}
x_pd pad_pd on on 0 vddq 0 dram_pod legs={legs_on}

* pull-up at half supply
v_pad_pu pad_pu 0 {supply/2}
x_pu pad_pu 0 0 0 vddq 0 dram_pod legs={legs_on}

* termination at half supply, drivers in Hi-Z
v_pad_odt pad_odt 0 {supply/2}
x_odt pad_odt on 0 on vddq 0 dram_pod legs={legs_on}

* Hi-Z leakage at the idle level
v_pad_off pad_off 0 {supply}
x_off pad_off on 0 0 vddq 0 dram_pod legs={legs_on}

.control
set num_threads=1
foreach n 5 6 7 8 9
  alterparam legs_on=$n
  reset
  op
  let z_pd = v(pad_pd)/abs(i(v_pad_pd))
  let z_pu = (v(vddq)-v(pad_pu))/abs(i(v_pad_pu))
  echo "z_pull_down_legs$n = $&z_pd"
  echo "z_pull_up_legs$n = $&z_pu"
end
let z_odt = (v(vddq)-v(pad_odt))/abs(i(v_pad_odt))
let leak_off_ua = abs(i(v_pad_off))*1e6
print z_odt leak_off_ua
.endc
.end
