* noise: ENC at 6 pF and 1 nA, from .noise
.include circuits/channel.spice
.include benches/fixture.inc

Vdd vdd 0 dc {vdd}
Xdut in out vbl vdd 0 channel

* the charge in fC, for the measurement
Vcharge charge_fc 0 dc {qin * 1e15}

Iq in 0 dc 0 ac 1 pulse(0 {qin/10n} 2u 5n 5n 5n)

* shot noise of the leakage, 2 q I, from a resistor's thermal noise through a transconductor
* The resistor is held at 27 C, so its 4 k T R is known whatever the corner.
.param rshot=1meg
.param gshot={sqrt(2 * 1.602176634e-19 * ileak / (4 * 1.380649e-23 * 300.15 * rshot))}
Rshot shot 0 {rshot} temp=27
Gshot in 0 shot 0 {gshot}

* noise runs first, because a save list starves .noise of its vectors
.control
* dc methods first, then a 3 ms power-up as the operating point if they fail
optran 1 1 1 1u 3m 0
noise v(out) Iq dec 40 100 100meg
setplot noise1
wrdata noise.txt onoise_spectrum
save v(out) v(charge_fc)
tran 1n 4u
wrdata noise_pulse.txt v(out) v(charge_fc)
.endc
.end
