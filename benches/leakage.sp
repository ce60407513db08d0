* leakage: settled baseline as the detector leakage steps from 1 to 10 nA
.include circuits/channel.spice
.include benches/fixture.inc

Vdd vdd 0 dc {vdd}
Xdut in out vbl vdd 0 channel

* 9 nA more from 20 us on, on top of the fixture's 1 nA
Ileak_step in 0 dc 0 pwl(0 0 20u 0 21u 9n)

.control
* dc methods first, then a 3 ms power-up as the operating point if they fail
optran 1 1 1 1u 3m 0
op
echo "out_op = $&v(out)"
echo "ve_op = $&v(xdut.xcore.xblh.ve)"
echo "vl_op = $&v(xdut.xcore.xblh.xbuffer.vl)"
echo "vf_op = $&v(xdut.xcore.xblh.xbuffer.vf)"
echo "vg_op = $&v(xdut.xcore.vg)"
echo "v1_op = $&v(xdut.xcore.v1)"
save v(out)
tran 100n 400u 0 1u
wrdata leakage.txt v(out)
.endc
.end
