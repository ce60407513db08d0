* power: supply power of the idle channel, bias included
.include circuits/channel.spice
.include benches/fixture.inc

Vdd vdd 0 dc {vdd}
Xdut in out vbl vdd 0 channel

.control
* dc methods first, then a 3 ms power-up as the operating point if they fail
optran 1 1 1 1u 3m 0
save i(Vdd) v(vdd)
tran 50n 20u 0 200n
wrdata power.txt i(Vdd) v(vdd)
.endc
.end
