* oppoint: holder and shaper levels at the operating point
.include circuits/channel.spice
.include benches/fixture.inc

Vdd vdd 0 dc {vdd}
Xdut in out vbl vdd 0 channel

* R1 current from the first of its five segments, as power over voltage
.control
* dc methods first, then a 3 ms power-up as the operating point if they fail
optran 1 1 1 1u 3m 0
op
let r1_v = @n.xdut.xcore.xshaper.xr1_1.nr1[v]
let i_r1_na = 1e9 * @n.xdut.xcore.xshaper.xr1_1.nr1[power] / r1_v
let rs_v = @n.xdut.xcore.xblh.xbuffer.xrs.nr1[v]
let i_mo_na = 1e9 * @n.xdut.xcore.xblh.xbuffer.xrs.nr1[power] / rs_v
let out_v = v(out)
let ve_v = v(xdut.xcore.xblh.ve)
let vl_v = v(xdut.xcore.xblh.vl)
let vf_v = v(xdut.xcore.xblh.vf)
let vg_v = v(xdut.xcore.vg)
let vgref_v = v(xdut.xcore.vgref)
let v1_v = v(xdut.xcore.v1)
echo "i_r1_na = $&i_r1_na"
echo "i_mo_na = $&i_mo_na"
echo "out_v = $&out_v"
echo "ve_v = $&ve_v"
echo "vl_v = $&vl_v"
echo "vf_v = $&vf_v"
echo "vg_v = $&vg_v"
echo "vgref_v = $&vgref_v"
echo "v1_v = $&v1_v"

* holder follower currents and the leakage on vl and vf
* Device probes name schematic instances, so this bench runs on the schematic only.
let idp_na = 1e9 * @n.xdut.xcore.xblh.xbuffer.xmidp.nsg13_lv_pmos[ids]
let idn_pa = 1e12 * @n.xdut.xcore.xblh.xbuffer.xmidn1.nsg13_lv_nmos[ids]
let idn_ref_pa = 1e12 * @n.xdut.xcore.xblh.xbuffer.xmdn1.nsg13_lv_nmos[ids]
let imn_pa = 1e12 * @n.xdut.xcore.xblh.xbuffer.xmn3.nsg13_lv_nmos[ids]
* MP's well is vl and its drain vss, so its drain junction leaks from vl too.
let vl_junction = abs(@n.xdut.xcore.xblh.xbuffer.xmidp.nsg13_lv_pmos[ijd]) + abs(@n.xdut.xcore.xblh.xbuffer.xmp.nsg13_lv_pmos[ijd])
let vl_gate = abs(@n.xdut.xcore.xblh.xbuffer.xmidp.nsg13_lv_pmos[igd]) + abs(@n.xdut.xcore.xblh.xbuffer.xmp.nsg13_lv_pmos[igs])
let vl_gate = vl_gate + abs(@n.xdut.xcore.xblh.xbuffer.xmn1.nsg13_lv_nmos[igs] + @n.xdut.xcore.xblh.xbuffer.xmn1.nsg13_lv_nmos[igd] + @n.xdut.xcore.xblh.xbuffer.xmn1.nsg13_lv_nmos[igb])
let vl_gate = vl_gate + abs(@n.xdut.xcore.xblh.xbuffer.xmn2.nsg13_lv_nmos[igs] + @n.xdut.xcore.xblh.xbuffer.xmn2.nsg13_lv_nmos[igd] + @n.xdut.xcore.xblh.xbuffer.xmn2.nsg13_lv_nmos[igb])
let vl_gate = vl_gate + abs(@n.xdut.xcore.xblh.xbuffer.xmn3.nsg13_lv_nmos[igs] + @n.xdut.xcore.xblh.xbuffer.xmn3.nsg13_lv_nmos[igd] + @n.xdut.xcore.xblh.xbuffer.xmn3.nsg13_lv_nmos[igb])
let vf_junction = abs(@n.xdut.xcore.xblh.xbuffer.xmn3.nsg13_lv_nmos[ijs]) + abs(@n.xdut.xcore.xblh.xbuffer.xmidn1.nsg13_lv_nmos[ijd])
let vf_gate = abs(@n.xdut.xcore.xblh.xbuffer.xmn3.nsg13_lv_nmos[igs]) + abs(@n.xdut.xcore.xblh.xbuffer.xmidn1.nsg13_lv_nmos[igd])
let vf_gate = vf_gate + abs(@n.xdut.xcore.xblh.xbuffer.xmo.nsg13_lv_nmos[igs] + @n.xdut.xcore.xblh.xbuffer.xmo.nsg13_lv_nmos[igd] + @n.xdut.xcore.xblh.xbuffer.xmo.nsg13_lv_nmos[igb])
let vl_leak_pa = 1e12 * (vl_junction + vl_gate)
let vf_leak_pa = 1e12 * (vf_junction + vf_gate)
echo "idp_na = $&idp_na"
echo "idn_pa = $&idn_pa"
echo "idn_ref_pa = $&idn_ref_pa"
echo "imn_pa = $&imn_pa"
echo "vl_leak_pa = $&vl_leak_pa"
echo "vf_leak_pa = $&vf_leak_pa"
.endc
.end
