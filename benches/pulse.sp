* pulse: gain and peaking time for one 10 fC event
.include circuits/channel.spice
.include benches/fixture.inc

Vdd vdd 0 dc {vdd}
Xdut in out vbl vdd 0 channel

Iq in 0 dc 0 pulse(0 {qin/10n} 2u 5n 5n 5n)

.control
save v(out) v(xdut.xcore.csa_out)
tran 1n 4u
wrdata pulse.txt v(out) v(xdut.xcore.csa_out)
.endc
.end
