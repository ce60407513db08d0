* mismatch: baseline about V_BL and distance of the loop nodes from the rails
.include circuits/channel.spice
.include benches/fixture.inc

Vdd vdd 0 dc {vdd}
Xdut in out vbl vdd 0 channel

.control
* dc methods first, then a 3 ms power-up as the operating point if they fail
optran 1 1 1 1u 3m 0
op
echo "out_op = $&v(out)"
echo "ve_op = $&v(xdut.xcore.xblh.ve)"
echo "vl_op = $&v(xdut.xcore.xblh.vl)"
echo "vf_op = $&v(xdut.xcore.xblh.vf)"
echo "vdd_op = $&v(vdd)"
echo "vbl_op = $&v(vbl)"
save v(out)
tran 100n 50u 0 1u
wrdata levels.txt v(out)
.endc
.end
