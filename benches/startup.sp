* startup: baseline settling after a 10 us supply ramp
.include circuits/channel.spice
.include benches/fixture.inc

* flat for the operating point, which may itself be a transient; ramped from zero after it
Vdd vdd 0 dc {vdd} pwl(0 {vdd} 10u {vdd})
Xdut in out vbl vdd 0 channel

.control
* dc methods first, then a 3 ms power-up as the operating point if they fail
optran 1 1 1 1u 3m 0
op
echo "out_op = $&v(out)"
let supply = v(vdd)
alter @Vdd[pwl] = [ 0 0 10u $&supply ]
save v(out)
tran 0.5u 3m 0 0.5u uic
wrdata startup.txt v(out)
.endc
.end
