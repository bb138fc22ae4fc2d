* gm/ID sweep of sg13_lv_nmos and sg13_lv_pmos, W 1u, |VDS| 0.6 V
.lib cornerMOSlv.lib mos_tt
.temp 25
.param length=0.13

* devices under test
vdn dn 0 0.6
vgn gn 0 0.6
xn dn gn 0 0 sg13_lv_nmos w=1u l={length*1e-6} as=0.34p ad=0.34p ps=2.68u pd=2.68u

vdp dp 0 -0.6
vgp gp 0 -0.6
xp dp gp 0 0 sg13_lv_pmos w=1u l={length*1e-6} as=0.34p ad=0.34p ps=2.68u pd=2.68u

.control
set num_threads=1
set corner=tt
set wr_singlescale
set wr_vecnames
option numdgt=6

foreach l 0.13 0.2 0.3 0.5 1.0
  alterparam length = $l
  reset

  save @n.xn.nsg13_lv_nmos[ids] @n.xn.nsg13_lv_nmos[gm] @n.xn.nsg13_lv_nmos[gds]
  save @n.xn.nsg13_lv_nmos[cgg] @n.xn.nsg13_lv_nmos[cgsol] @n.xn.nsg13_lv_nmos[cgdol]
  save @n.xn.nsg13_lv_nmos[vth]
  dc vgn 0.2 1.2 0.05
  let ids = abs(@n.xn.nsg13_lv_nmos[ids])
  let gm = abs(@n.xn.nsg13_lv_nmos[gm])
  let gds = abs(@n.xn.nsg13_lv_nmos[gds])
  let cgate = @n.xn.nsg13_lv_nmos[cgg] + @n.xn.nsg13_lv_nmos[cgsol] + @n.xn.nsg13_lv_nmos[cgdol]
  let gm_id = gm/ids
  let id_w = ids*1e6
  let gm_gds = gm/gds
  let ft_ghz = gm/(2*pi*cgate)/1e9
  let cgg_ff = cgate*1e15
  let vth = abs(@n.xn.nsg13_lv_nmos[vth])
  wrdata gmid_nmos_{$corner}_$l gm_id id_w gm_gds ft_ghz cgg_ff vth

  save @n.xp.nsg13_lv_pmos[ids] @n.xp.nsg13_lv_pmos[gm] @n.xp.nsg13_lv_pmos[gds]
  save @n.xp.nsg13_lv_pmos[cgg] @n.xp.nsg13_lv_pmos[cgsol] @n.xp.nsg13_lv_pmos[cgdol]
  save @n.xp.nsg13_lv_pmos[vth]
  dc vgp -0.2 -1.2 -0.05
  let ids = abs(@n.xp.nsg13_lv_pmos[ids])
  let gm = abs(@n.xp.nsg13_lv_pmos[gm])
  let gds = abs(@n.xp.nsg13_lv_pmos[gds])
  let cgate = @n.xp.nsg13_lv_pmos[cgg] + @n.xp.nsg13_lv_pmos[cgsol] + @n.xp.nsg13_lv_pmos[cgdol]
  let gm_id = gm/ids
  let id_w = ids*1e6
  let gm_gds = gm/gds
  let ft_ghz = gm/(2*pi*cgate)/1e9
  let cgg_ff = cgate*1e15
  let vth = abs(@n.xp.nsg13_lv_pmos[vth])
  wrdata gmid_pmos_{$corner}_$l gm_id id_w gm_gds ft_ghz cgg_ff vth
end
.endc
.end
