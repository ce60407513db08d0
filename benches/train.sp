* train: baseline shift after 256 pulses of 10 fC at 500 kHz
.include circuits/channel.spice
.include benches/fixture.inc

.param first_pulse=100u period=2u pulses=256
.csparam first_pulse={first_pulse}
.csparam period={period}
.csparam pulses={pulses}

Vdd vdd 0 dc {vdd}
Xdut in out vbl vdd 0 channel

* 100 us quiet from the settled operating point, then the pulses
Iq in 0 dc 0 pulse(0 {qin/10n} {first_pulse} 5n 5n 5n {period} {pulses})

* A marker with the charge's timing, so the measurement can count what the source did.
Vmarker marker 0 dc 0 pulse(0 1 {first_pulse} 5n 5n 5n {period} {pulses})

* A 25 ns step limit agrees with 5 ns within 0.04 mV on the windows at a fifth of the time.
.control
* dc methods first, then a 3 ms power-up as the operating point if they fail
optran 1 1 1 1u 3m 0
echo "train_first_s = $&first_pulse"
echo "train_period_s = $&period"
echo "train_pulses = $&pulses"
let stop = first_pulse + pulses * period + 2u
save v(out) v(marker)
tran 5n $&stop 0 25n
wrdata train.txt v(out) v(marker)
.endc
.end
