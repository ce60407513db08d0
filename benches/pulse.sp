* pulse: gain and peaking time for one 10 fC event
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
save v(out) v(xdut.xcore.csa_out) v(charge_fc)
tran 1n 4u
wrdata pulse.txt v(out) v(xdut.xcore.csa_out) v(charge_fc)
.endc
.end
