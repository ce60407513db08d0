* pulse: gain, peaking time, tail and CSA headroom for one 10 fC event
.include circuits/channel.spice
.include benches/fixture.inc

Vdd vdd 0 dc {vdd}
Xdut in out vbl vdd 0 channel

* the charge in fC, for the measurement
Vcharge charge_fc 0 dc {qin * 1e15}

Iq in 0 dc 0 pulse(0 {qin/10n} 2u 5n 5n 5n)

.control
* dc methods first, then a 3 ms power-up as the operating point if they fail
optran 1 1 1 1u 3m 0
op

* supply and the saturation voltage of the CSA's output load at rest
let supply_v = v(vdd)
let load_vdss_v = @n.xdut.xcore.xcsa.xmpl.nsg13_lv_pmos[vdss]
echo "supply_v = $&supply_v"
echo "load_vdss_v = $&load_vdss_v"

* shaper time constants as built at this corner, from the shaper's own devices
let r1 = @n.xdut.xcore.xshaper.xr1_1.nr1[r_ac] + @n.xdut.xcore.xshaper.xr1_2.nr1[r_ac] + @n.xdut.xcore.xshaper.xr1_3.nr1[r_ac] + @n.xdut.xcore.xshaper.xr1_4.nr1[r_ac] + @n.xdut.xcore.xshaper.xr1_5.nr1[r_ac]
let rp = @n.xdut.xcore.xshaper.xrp_1.nr1[r_ac]
let ra = @n.xdut.xcore.xshaper.xra_1.nr1[r_ac]
let rb = @n.xdut.xcore.xshaper.xrb_1.nr1[r_ac] + @n.xdut.xcore.xshaper.xrb_2.nr1[r_ac] + @n.xdut.xcore.xshaper.xrb_3.nr1[r_ac] + @n.xdut.xcore.xshaper.xrb_4.nr1[r_ac]
let shaper_tau1_ns = 1e9 * r1 * @c.xdut.xcore.xshaper.xcs1.c1[capacitance]
let shaper_tau2_ns = 1e9 * (rp * ra / (rp + ra)) * @c.xdut.xcore.xshaper.xcp.c1[capacitance]
let shaper_tau3_ns = 1e9 * rb * @c.xdut.xcore.xshaper.xcb.c1[capacitance]
echo "shaper_tau1_ns = $&shaper_tau1_ns"
echo "shaper_tau2_ns = $&shaper_tau2_ns"
echo "shaper_tau3_ns = $&shaper_tau3_ns"

save v(out) v(xdut.xcore.csa_out) v(charge_fc)
tran 1n 4u
wrdata pulse.txt v(out) v(xdut.xcore.csa_out) v(charge_fc)
.endc
.end
