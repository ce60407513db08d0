* train: baseline shift after 256 pulses of 10 fC at 500 kHz
.include circuits/channel.spice
.include benches/fixture.inc

Vdd vdd 0 dc {vdd}
Xdut in out vbl vdd 0 channel

* 100 us quiet from the settled operating point, then 256 pulses
Iq in 0 dc 0 pulse(0 {qin/10n} 100u 5n 5n 5n 2u 256)

* A 25 ns step limit agrees with 5 ns within 0.04 mV on the windows at a fifth of the time.
.control
* dc methods first, then a 3 ms power-up as the operating point if they fail
optran 1 1 1 1u 3m 0
save v(out)
tran 5n 614u 0 25n
wrdata train.txt v(out)
.endc
.end
