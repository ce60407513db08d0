* leakage: settled baseline as the detector leakage steps from 1 to 10 nA
.include circuits/channel.spice
.include benches/fixture.inc

Vdd vdd 0 dc {vdd}
Xdut in out vbl vdd 0 channel

* 9 nA more, ramped in over 100 us on top of the fixture's 1 nA
* A step would throw out 0.1 V high, and the holder's overshoot then takes a millisecond to
* leave, because vf falls only at Idn/C2. Detector leakage moves far slower than this ramp.
Ileak_ramp in 0 dc 0 pwl(0 0 20u 0 120u 9n)

.control
* dc methods first, then a 3 ms power-up as the operating point if they fail
optran 1 1 1 1u 3m 0
op
echo "out_op = $&v(out)"
echo "ve_op = $&v(xdut.xcore.xblh.ve)"
echo "vl_op = $&v(xdut.xcore.xblh.vl)"
echo "vf_op = $&v(xdut.xcore.xblh.vf)"
echo "vg_op = $&v(xdut.xcore.vg)"
echo "v1_op = $&v(xdut.xcore.v1)"
save v(out)
tran 100n 1m 0 1u
wrdata leakage.txt v(out)
.endc
.end
