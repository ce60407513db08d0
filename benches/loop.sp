* loop: baseline holder loop gain and phase margin, broken at the error amplifier input
.include circuits/channel.spice
.include benches/fixture.inc

Vdd vdd 0 dc {vdd}
Xdut in out sense vbl vdd 0 channel_core
Vinject sense out dc 0 ac 1

.control
* dc methods first, then a 3 ms power-up as the operating point if they fail
optran 1 1 1 1u 3m 0
op
echo "out_op = $&v(out)"
echo "ve_op = $&v(xdut.xblh.ve)"
echo "vl_op = $&v(xdut.xblh.vl)"
echo "vf_op = $&v(xdut.xblh.vf)"
save v(out) v(sense)
ac dec 20 0.1 10meg
let out_real = real(v(out))
let out_imag = imag(v(out))
let sense_real = real(v(sense))
let sense_imag = imag(v(sense))
wrdata loop.txt out_real out_imag sense_real sense_imag
.endc
.end
