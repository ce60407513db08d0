* power: supply power of the idle channel, bias included
.include circuits/channel.spice
.include benches/fixture.inc

Vdd vdd 0 dc {vdd}
Xdut in out vbl vdd 0 channel

.control
save i(Vdd) v(vdd)
tran 50n 20u 0 200n
wrdata power.txt i(Vdd) v(vdd)
.endc
.end
